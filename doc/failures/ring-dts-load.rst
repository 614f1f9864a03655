Band range after the wider phase converters
===========================================

1. Failure
----------

The model bench at ss on the merged ring, pump and phases repairs measured
band 63 at 3.97 GHz at the middle preset, where the ring bench of the ring
repair alone had put 4.29 GHz (build/runs/model/ss against the ring-repair
ring bench at ss). The same 8% loss held at tt (band 63 at 6.06 against 6.59
GHz at the middle preset). With doubled wires at ss the fastest band reached
only 4.16 GHz at the fast end of the window, against the 4.2 GHz that the
oscillator plan asks.

Raising the fastest band with smaller fixed node capacitors (6 fF in place
of 9 fF) then moved band 0 at ff to 3.12 GHz at the middle preset, so the
band search in mode 2 (3.0 GHz) ended on band 0 with band 0 still too fast,
and the model bench at ff stopped with "no band pair brackets the target".

2. Cause
--------

The phases repair made the dts converters four times wider, and they load
every ring node. The ring bench of the ring repair still had the narrow
converters, so the two benches ran different netlists.

The slowest band is set by the band bank and the fastest by the fixed and
parasitic capacitance. A fixed-capacitor change moves the fast end about
four times as much as the slow end, so it cannot mend both ends.

3. Fix
------

The fixed capacitors went from 9 to 6 fF, which brings the fastest band back
to 4.48 GHz at the middle preset and 4.92 GHz at the fast end at ss with
doubled wires. The bank unit went from 2.3 to 2.6 fF (half unit 1.3 fF),
which lowers band 0 at ff to 2.90 GHz at the middle preset and leaves band 63
unchanged (single-band ring runs of both ends at each capacitor value). The
model bench no longer stops when band 0 is still too fast: the mode fails
calibration, as the logic does.
