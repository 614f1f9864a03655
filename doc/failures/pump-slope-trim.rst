Pump gain at lock outside the trim budget
=========================================

What failed
-----------

The loop bench's charge curve (net charge of one comparison against the
phase error, code 32, with the core's feedback path, runs of 9262a18 at tt
and at ss with doubled wires, schematic netlists) rises 0.95 to 0.97 times as
steeply as the pump's DC current over 8 ps either side of its zero. The
model bench and the noise budget took the DC current as the pump's gain, so
the loop crossover after trim was overstated by 3 to 5%. Its lowest case at
ss, 6.16 MHz in the sign-off run of 297b07d, would have been about 5.9 MHz,
under the 6 MHz limit of loop_bandwidth.

Cause
-----

Near zero error the up and down pulses overlap for most of their width, and
the pump's current into vctrl settles over 50 to 110 ps after the feedback
edge. A small error moves less charge than Icp times the error. The trim
counts the oscillator and not the pump, so it does not correct the loss.

Fix
---

The gain trim budget has a sixth factor, pump_slope, from 0.94 to 1.00, and
the loop bench prints the slope it measures as pump_slope_at_lock, which the
row pump_slope holds inside that range at every corner. With the wider gain
spread (0.74 to 1.24 of nominal) the noise budget, run again on 3400b6b,
finds one nominal crossover that keeps 6 to 20 MHz and 56 degrees at every
corner's filter spread, 8.1 MHz, with the filter centred 1.06 times above
it. The filter moved from 14.06 kohm, 6.206 pF and 305.8 fF to 14.80 kohm,
5.656 pF and 277.5 fF. The budget's worst cases are 6.04 to 10.17 MHz and
56.02 degrees. The loop now has no spare range: a further loss of gain in
any trim factor would move the lowest case under 6 MHz or the worst margin
under 56 degrees.
