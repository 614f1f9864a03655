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

The gain trim budget has a sixth factor, pump_slope, and the loop bench
prints the slope it measures as pump_slope_at_lock, which the row
pump_slope holds inside the factor's range at every corner.

The factor was first taken as 0.94 to 1.00 from the runs at tt and at ss
with doubled wires. The noise budget then found one nominal crossover that
kept 6 to 20 MHz and 56 degrees, 8.1 MHz. The whole sign-off run of 89bef2d
measured the slope as 0.949 at tt, 0.962 at ss, 0.953 at ss with doubled
wires and 0.926 at ff, so the row failed at ff. The pump's pulses are
shortest at ff (34 ps on-time against 44 ps at tt), and the part of them
that overlaps is larger.

The factor is now 0.92 to 1.00, and the row's bound follows it. With the
gain spread at 0.73 to 1.24 of nominal the noise budget, run again on
89bef2d, finds no crossover that keeps 56 degrees at every corner's filter
spread. It takes 8.3 MHz, with the filter centred 1.05 times above it, which
keeps 55.81 degrees and 6.07 to 10.42 MHz at worst, 0.19 degrees short of the
1-degree reserve. The filter moved from 14.06 kohm, 6.206 pF and 305.8 fF to
15.18 kohm, 5.433 pF and 266.0 fF.

The loop has no spare range left. The reference spur, -71 dBc at tt against
the -32 dBc limit, leaves room for a wider C1/C2 ratio than the 19.4 of the
65-degree filter, which would return the reserve; that change is not made
here.

With the C1/C2 = 40 filter
--------------------------

The loop bench at ff on 8451ea8 (schematic netlists, calibrated code 33,
83.5 fF of filter C2 at ff) measured the slope at 0.893, under the row's
0.92. The charge curve gives 0.974 and 0.883 of Icp times the error at
-20 and +20 ps, against 1.013 and 0.911 with the 266 fF C2 of the 65-degree
filter. A pump pulse now moves vctrl by about 11 mV, against about 4 mV
before, which the follower must track on the idle branch. That this is
the cause has not been shown by a run that changes C2 alone. The row is
listed in signoff/pending with its figure. The noise budget's pump_slope
range stays 0.92 to 1.00, so its low gain end is about 3% optimistic at ff.
The model bench's lowest crossover at ff, 7.69 MHz, lies far enough above
6 MHz to hold it.
