Gain counts taken before C1 followed the preset
===============================================

1. Failure
----------

The logic opens each search and gain window 16 reference cycles (64 ns)
after a change of preset. The first loop_filter reached vctrl from a ladder
tap (about 8.7 kohm, 10.4 kohm at ss) through a 2-fin transmission gate,
while C1 (6.26 pF at ss) sat behind R and held the previous level, so vctrl
settled with a time constant of 180 to 270 ns. A run of the bias and
loop_filter cells at ss, with 20 fF on vctrl for the ring's gates and psel
stepped as the logic steps it (64 ns, then a 2048 ns window), left vctrl
46 mV above the low preset when its window opened. Over the windows vctrl
averaged 5.2 mV above the low preset and 13.0 mV below the high one, so the
gain count difference read 7.6% short and the pump code came out about 8%
high. No bench counted through a preset change, and the model set C1 and
C2 to the preset at once, so nothing showed it.

2. Cause
--------

The preset drove only vctrl, and through a source of about 15 kohm, while
C1 could only follow through R. The tap's impedance times C1 alone gives
about 65 ns, so a larger switch does not mend it either.

3. Fix
------

C1 is taken out of the loop while preset is high. A 64-fin transmission gate
in series with R opens, so the tap switches (now 4-fin) drive only C2 and
the rest of the vctrl node. C1 is driven to the same level by its own
buffer, two complementary single-stage amplifiers fed from the selected tap
through a second set of tap switches, with C1 as feedback, so that C1 sits
at the middle preset when the loop is released. The buffer and its bias run
only while preset is high and hold every node at a rail in lock. In lock the
series gate adds about 0.8% to R (the model bench's admittance fit at tt
gave 15.33 kohm against 15.21 kohm, and C2 within 0.1% of its value).

The preset bench (benches/preset.py, schematic) runs the bias, loop_filter,
pump, follower and four static ring cells through the sequence as the logic
steps it. With the buffer fed from vctrl, C1 followed vctrl in cascade and
its time constant reached 10.5 ns at ss. With the buffer on its own tap
switches the worst time constant over vctrl and C1 (preset_tau_ns) is
5.7 ns at tt, 8.6 ns at ss, 3.7 ns at ff and 8.6 ns at ss with doubled
wires, and every gain count reads within 0.0002 count of the ideal preset.
C1 sits 1.6 mV (tt) to 2.4 mV (ss) below the middle preset at the release.
The same bench on the first loop_filter stops at tt with vctrl still moving
191 mV/us at the end of the simulated part of the low window, about 70
counts over the rest of it, so a preset this slow fails the row.
