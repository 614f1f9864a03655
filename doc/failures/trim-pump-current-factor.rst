Pump current spread outside the gain trim budget
================================================

What failed
-----------

The gain trim budget carried the pump current's error as two constants,
bias_offset (0.95 to 1.05) and pump_mirrors (0.97 to 1.03), about 2.6 sigma
of a 3% spread. The pfdcp bench measures the code-32 current's sigma under
mismatch at 3.1 to 5.1% (4.38/3.75% at tt, 3.67/3.08% at ss and 5.13/4.46%
at ff, sink/source). At the same confidence the low end of the loop gain
after trim falls from 0.729 to about 0.686 of nominal, and the lowest
crossover at ff to about 5.99 MHz, under the 6 MHz limit. With the
65-degree filter (C1/C2 = 19.4) the noise budget already found no crossover
that kept 56 degrees over the old gain spread.

Cause
-----

The constants stood for a spread that the bias and pump do not reach
(Pump current spread above 3% sigma). No bench measured the factor, so the
model bench's worst cases did not follow the measured spread.

Fix
---

The two factors are replaced by one, pump_current, with a budget of 0.92 to
1.08. The model bench and the noise budget measure the code-32 current's
sigma at their own corner over the pfdcp bench's mismatch samples (its
cells, seeds and 12 ns settling, about 33 CPU seconds for 30 samples) and
widen the factor to 1 +- 2.58 sigma of the larger of sink and source. The
noise budget builds its gain ends from the factors it measures and sweeps
C1/C2 from 19.4 to 40 with the filter centre and the crossover, keeping the
point of least jitter that keeps 6 to 20 MHz and 56 degrees in every case.

Attempt 1: the widest ratio at the highest crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the budget's data and no other bound, the least jitter lies at the
widest ratio and the highest crossover that keeps the margin (C1/C2 = 35,
14.9 MHz, 2.29 ps, and 40, 15.5 MHz, 2.27 ps). Icp R rises with the
crossover, to 0.53 V at 35 and 0.55 V at 40. A run of the bias, follower
and pump at code 32 with vctrl mid window (a design study, schematic
netlists on commit c0c314f) showed that the replica does not hold the
pump's current there. The code-32 current fell to 0.93 of nominal at tt and
0.89 at ss at 0.53 V. The gain trim counts the oscillator and not the pump,
so such a loss would move the loop gain at ss outside the trim factors. This
filter was not built.

Attempt 2: Icp R held under the replica's ceiling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The noise budget now runs the same operating points at every corner for
Icp R from 0.30 to 0.56 V and takes only filters whose Icp R keeps every
corner's code-32 current within 2% of nominal, as at the 0.30 V of the
former filter (1.8% low at ss). The ceiling is 0.362 V, where the ff source
current reaches 1.02 of nominal.

``make budget`` on commit 56a5e03 (tt, schematic netlists) measured 4.34%
and 3.68% on the former filter and took C1/C2 = 40, k = 1.30 and 10.2 MHz:
R = 18.03 kohm, C1 = 4.262 pF and C2 = 92.5 fF (106.6 fF with the rest of
the node), Icp R = 0.361 V, 2.44 ps, and a worst case of 7.19 to 13.10 MHz
and 59.78 degrees over a loop gain of 0.702 to 1.279. These are the
committed filter and budget. Run again with that filter it measured 4.27%
and 3.59% and gave the same filter within 0.01 fF of C2.

The model bench on commit 8451ea8, which also counts the band pair over 128
cycles (``python3 benches/model.py`` at each corner, schematic netlists,
wire scale 1), then gives the figures in the following table, each the worst
over modes 0, 1 and 2, every band and code the logic can end on and every
end of the trim factors. The last column is the nominal devices' code-32
current over its nominal.

========  ==========  ==================  ============  ===========  =======
Corner    Pump sigma  Crossover (MHz)     Margin (deg)  Jitter (ps)  Code 32
========  ==========  ==================  ============  ===========  =======
tt        4.27%       7.573 to 13.305     62.20         2.48         1.008
ss        3.52%       7.461 to 12.704     62.34         2.69         0.987
ff        5.04%       7.691 to 13.829     59.91         1.89         1.018
ss_cold   4.95%       7.028 to 13.111     62.13         2.56         0.986
========  ==========  ==================  ============  ===========  =======

Every corner keeps the 1-degree reserve, and the pump gives its nominal
current within 2%, so no further attempt was made. The filter has no room
for a higher crossover until the bias replica is given more headroom.
