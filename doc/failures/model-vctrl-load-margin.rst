Phase margin with the whole vctrl load and the feedback delay
=============================================================

What failed
-----------

The model bench's worst trim case at ss read 55.48 degrees while its loop
carried only the loop_filter cell on vctrl and only the front end's delay.
With the whole vctrl node (ring, pump, follower and the filter's switches)
fitted at each mode's lock point and the measured feedback delay added, the
same filter gave 54.72 degrees at ss in mode 2 (``MINOCTA_CORNER=ss
python3 benches/model.py`` on commit 9af88ea, schematic netlists, wire scale
1), under the 55-degree limit.

The measured load and delay at ss were the following.

=====================================  =========  =========  =========
Figure (ss)                            Mode 0     Mode 1     Mode 2
=====================================  =========  =========  =========
Ring's capacitance on vctrl (fF)       10.60      10.07      10.37
vctrl beside the filter cell (fF)      11.69      11.16      11.46
Feedback delay, r7 - r3 to fb (ps)     63.8       65.3       67.7
=====================================  =========  =========  =========

The front end's delay at ss is 54.8 ps, so the loop delay is 119 to 123 ps
against the 54.8 ps that the bench had counted.

Cause
-----

The noise budget sized C2 (293.6 fF) as the whole capacitance of the node,
and the 12 to 14 fF of the rest of the node put the pole 4 to 5% lower. The
feedback path adds about 65 ps of delay at ss, 0.2 degrees at 9 MHz.

Fix
---

The noise budget now measures the rest of the node at the lock point (13.95 fF
at tt) and writes C2 less it, and takes the feedback delay (50.0 ps at tt)
into the loop delay. It also sizes for 56 degrees, the limit and 1 degree of
reserve. With a loop delay of 90.5 ps at tt no nominal crossover keeps
56 degrees over the trim budget's gain ends (0.79 to 1.24) at every corner's
rscale and cscale while the lowest crossover keeps 6 MHz. The margin rises
as the crossover falls, so the budget takes 7.7 MHz, the lowest crossover
that keeps 6 MHz, where the worst case is 55.95 degrees (8.3 MHz before).
The filter is R = 14.15 kohm, C1 = 6.599 pF and C2 = 326.2 fF.

The model bench at ss on commit 7858da3 then gives 55.93 degrees and a
lowest crossover of 6.106 MHz. The margin passes its limit but does not keep
the 1-degree reserve. More margin needs a change outside the crossover
choice, for example a larger C1/C2 (21 gives 56.95 degrees at 7.6 MHz in the
budget's cases at the price of a pole 4.7 times above fc instead of 4.5),
a narrower trim budget, or a shorter loop delay.
