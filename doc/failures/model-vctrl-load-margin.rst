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

Attempts
--------

The reserve asks for 56.0 degrees, the limit and 1 degree, at every corner
and mode. The attempts are numbered as they were made.

Attempt 1: the crossover choice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
the 1-degree reserve.

Attempt 2: the filter centred above the crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst cases sit at the two ends of the gain and filter spread. At the
low-gain end with the ff spread the crossover lies far below the filter's
zero, and at the high-gain end with the ss spread it lies near the pole,
where the loop delay and reference sampling (2.09 ns together at tt) also
take the most phase. A filter centred on the nominal crossover therefore
leaves the high end short. The filter keeps C1/C2 = 19.4, the 65-degree
filter, but its largest lead is placed k times above the nominal crossover,
and R and C1 + C2 are set so that the loop still crosses at fc. The budget
sweeps k from 0.80 to 1.30 with the crossover and keeps the pair whose worst
case has the most margin with the lowest crossover at 6 MHz or more.

``make budget`` on commit f9a6bad (tt, schematic netlists, 744 CPU seconds)
took k = 1.07 and fc = 7.7 MHz, with a worst case of 56.54 degrees and
crossovers of 6.08 to 9.67 MHz. Crossovers from 7.7 to 8.3 MHz keep
56 degrees at that k. The filter is R = 14.06 kohm, C1 = 6.206 pF and
C2 = 306.0 fF (319.9 fF with the rest of the node), its zero 1.82 MHz and
its pole 37.2 MHz.

The model bench on commit 3f8ebd2 (``MINOCTA_CORNER=<corner> python3
benches/model.py``, schematic netlists) then gives the figures in the
following table, each the worst over modes 0, 1 and 2 and every end of the
trim factors.

==============  ==================  ============  ==========
Corner          Crossover (MHz)     Margin (deg)  Jitter (ps)
==============  ==================  ============  ==========
ss              6.105 to 9.199      56.53         2.98
tt              6.313 to 9.526      57.60         2.92
ff              6.576 to 9.846      56.62         2.21
ss, wires x2    6.105 to 9.199      56.45         2.82
==============  ==================  ============  ==========

Every corner keeps the 1-degree reserve, so no third attempt was made. The
margin at ff fell from 57.38 to 56.62 degrees, because the ff spread puts
the low-gain end further below the zero of the raised filter. The lowest
crossover is the same as with attempt 1, because the crossover was not
moved.
