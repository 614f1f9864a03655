No crossover keeps the margin over the trim spread
==================================================

What failed
-----------

The budget found no nominal crossover that keeps 55 degrees of phase margin
and a crossover of 6 to 20 MHz for a loop gain of 0.56 to 1.8 times nominal
at every corner (model/noise_budget.py at tt, mode 0, build/runs/noise/tt).
The crossover limits alone allow 10.5 to 11.3 MHz, where the worst margin is
46 degrees.

Cause
-----

Reference sampling (exp(-s T/2) at 250 MHz) and the 40.5 ps loop delay take
0.73 degrees per MHz of crossover. At 1.8 times the gain the crossover moves
up 1.7 times, where the filter itself gives 62 degrees, so that case needs a
crossover under 9.5 MHz, which is a nominal crossover under 5.6 MHz. At 0.56
times the gain the crossover falls to 0.6 times, which needs a nominal
crossover of at least 10 MHz to stay above 6 MHz. The plan's range of about
9 to 12 MHz came from the margin without sampling.

Fix
---

Not fixed in the budget. The budget takes the crossover range that keeps the
crossover limits and reports its worst margin. With the same filter, a gain
spread of 0.77 to 1.3 leaves a range (7.9 to 8.1 MHz) that meets both
limits, so the trim factors must tighten to that, or the limits must change.
