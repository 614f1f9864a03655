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

The whole sign-off run of cb6cb40 (schematic netlists, calibrated codes,
filter R 18.03 kohm, C1 4.262 pF and C2 92.47 fF) measured the slope at
0.915 at tt, 0.923 at ss, 0.893 at ff and 0.911 at ss with doubled wires,
under the row's 0.92 at three of them. At ff the charge curve gives 0.974
and 0.883 of Icp times the error at -20 and +20 ps, against 1.013 and 0.911
with the 266 fF C2 of the 65-degree filter (loop bench at ff on 8451ea8).

Cause of the loss with the smaller C2
-------------------------------------

``make loop-charge`` runs the loop bench's charge curve alone, at the code,
lock vctrl and ring load that the calibration gives. At ff on e0a9a48
(schematic netlists, code 33, vctrl 0.3661 V, 15.94 fF of ring on vctrl) it
was run with the filter cell's C2 replaced and everything else equal. The
following table gives the results.

==========  ==========  ===============  ===============
C2 (fF)     Slope       -20 ps           +20 ps
==========  ==========  ===============  ===============
92.5        0.8928      0.974            0.883
266         0.9241      1.012            0.913
2000        0.9506      1.041            0.935
==========  ==========  ===============  ===============

C2 alone moves the slope by 0.031 at ff, the whole change since the
65-degree filter. Each steering node (ns under the sink switches, ps above
the source switches) carries about 3.5 fF, mostly the drains of the code
mirrors (1.55 fF for 128 fins at 640 nm, AC run at ff). While a branch is on,
its node follows vctrl, and the charge that this takes comes from vctrl. The
idle switch then restores the node from vrep, so that charge never reaches
the filter. Near lock the branch that switches first moves vctrl by its
whole net charge, and the loss grows as C2 shrinks.

A second loss does not depend on C2. When the first branch leaves vrep, the
follower is left with the other branch's whole current, and vrep kicks by 10
to 25 mV within a few ps (23 mV above vctrl when the source switch turned on
10 ps after the sink switch at ff). The second branch then joins vctrl with
its node off by that kick, which cancels part of the net charge. Scratch
runs of the same charge curve at ff, outside the repository, gave these
ratios against the design. An ideal follower (vrep driven from vctrl by a
controlled source) raised the slope by 12.7% at 92.5 fF and 12.2% at 2 pF,
and 3.6 fF added on ns and on ps lowered it by 9.5% and 5.1%.

Attempts
--------

Attempts 1 and 2 are the two ranges of the trim factor above (0.94 to 1.00,
then 0.92 to 1.00 with the filter retuned). Both changed the budget and
not the pump. The following attempts change the pump and leave the
filter and the row as they are.

3. A capacitor from vrep to vss, not scaled by cscale, added to the charge
   pump netlist of 2044310 by hand. The loop bench's charge measurement
   (pump_charges) ran at each corner's calibrated code, lock vctrl and ring
   load from the loop-charge runs of e0a9a48, schematic. The following table
   gives the slope.

   ==========  ==========  ==========  ==========  ==========
   Cap (fF)    tt          ss          ff          ss, wires 2
   ==========  ==========  ==========  ==========  ==========
   0           0.9147      0.9232      0.8928      0.9114
   5           0.9575      0.9695      0.9371      0.9500
   7           0.9656      0.9781      0.9461      0.9582
   10          0.9739      0.9869      0.9556      0.9668
   20          0.9873      1.0010      0.9714      0.9816
   40          0.9961      1.0111      0.9823      0.9931
   ==========  ==========  ==========  ==========  ==========

   Every value from 5 fF up meets the row at ff. From 20 fF up ss reaches
   1.00, where the slope levels off at the PFD's and drivers' own gain near
   zero error, and 7 fF leaves about 2% to either bound.

4. 7 fF times cscale in the charge pump schematic (C1 of charge_pump,
   8703d43). ``make loop-charge`` at each corner, schematic netlists, gave
   the following figures, with the calibration unchanged.

   ============  ====  ==========  ==========  ==========
   Corner        Code  Slope       -20 ps      +20 ps
   ============  ====  ==========  ==========  ==========
   tt            32    0.9655      0.960       0.866
   ss            33    0.9806      0.946       0.908
   ff            33    0.9434      0.958       0.876
   ss, wires 2   34    0.9604      1.033       0.807
   ============  ====  ==========  ==========  ==========

Fix in the pump
---------------

The charge pump holds vrep with 7 fF (times cscale) to vss. The kick at ff
in the case above fell from 23 to 13 mV. The capacitor draws no current, so
the pump side's power is unchanged, and the whole vctrl node fitted at lock
is unchanged (100.80 against 100.83 fF at ff).

The follower stays stable with it. Scratch AC runs at vctrl = vdd/2 and code
32, with the loop broken at the feedback gates of both pairs as in the note
"Follower oscillation while the pump sinks from vrep", covered the nominal
devices and the pfdcp bench's 30 mismatch seeds with the pump idle, sinking,
sourcing and disabled. The least phase margin is 89.6 degrees at tt, 85.7
at ss and 72.2 at ff (seed 28, sinking), against 98.6, 93.6 and 79.9
without the capacitor. ``make pfdcp CORNER=ff`` on 8703d43 gave a static
phase error of 8.11 ps in its worst sample (7.56 ps in the sign-off run of
cb6cb40, limit 25), a code-32 current sigma of 5.02% (up) and 4.33% (down),
and 0.038 nA with cp_en low.

Status
------

The loop bench as a whole, the pfdcp bench at tt and ss, the doubled-wire
runs other than ss, the noise budget and the whole sign-off run have not
run on 8703d43. The row stays in signoff/pending until a whole sign-off run
reads it.
