Counted gain more than 3% from the ring's slope at lock
=======================================================

1. Failure
----------

The gain trim counts the kept band over 512 reference cycles at the low and
the high preset, 0.18 vdd either side of the middle, and sets the pump code
from the chord between them. The loop's gain follows the ring's local slope
where it locks. The row counted_gain holds the counted slope within 3% of the
local slope, which the model bench reads 10 mV either side of each mode's
lock vctrl in a run of its own. The model bench on 9b5375c (schematic
netlists, wire scale 1, band pair counted over 128 cycles) gave the
following ratios.

=========  ======  ======  ======
Corner     Mode 0  Mode 1  Mode 2
=========  ======  ======  ======
tt         1.036   1.004   0.992
ss_cold    1.119   1.028   1.100
=========  ======  ======  ======

2. Cause
--------

The ring's gain falls steeply with vctrl over the window. At ss_cold the
slope of band 48 falls by a factor of about 1.7 over the 0.24 V between the
presets (about 4.6 per volt in log terms), so the chord runs about 6% above
the slope at the middle, and each millivolt that lock lies from the middle
moves the local slope a further 0.46%. Mode 0 locks 16 mV above the middle
there.

A chord within 3% of the local slope needs two levels within about 6 mV of
the lock point on average, or a span of under 60 mV around a centre known
to a few millivolts. The counts cannot resolve either within the cold-start
time. Over a window of W reference cycles the difference of two counts of
feedback cycles is about 95 (W / 512) (span / 0.36 vdd) at the lock bands,
and each count can be off by almost one. A 60 mV span needs W of about 2300
cycles (9.2 us) a window for a 3% count error, and two such windows exceed the
10 us stretch limit of cold start by themselves. The lock point itself is
known from a 128-cycle count to about 0.8%, about 10 mV.

3. Attempts
-----------

1. The bracketing pair is counted over 128 cycles (Band kept 2.7% off the
   target at the slow and cold crossing), so lock lands within about 16 mV of
   the middle preset at every corner and crossing run. This moved the worst
   ratio at ss_cold from 1.31 (mode 1, band 44) to 1.12 (mode 0) and the
   lowest crossover there from 5.21 to 5.99 MHz.

2. The trim counts the kept band over 384 reference cycles at the middle,
   the low and the high preset and takes the slope of the parabola through
   the three counts at the lock point that the middle count gives
   (Control logic, section 4.3). The middle count places the lock point to
   first order, which the 128-cycle bracketing pair already keeps within
   about 16 mV of the middle, and the curvature of the three counts carries
   the chord's slope there. A serial unit forms the rule's numerator and
   denominator and one 27-bit division sets the code, so the logic grows
   from 199 to 310 registers and from 200.2 to 370.9 um^2, and its clock
   load on ref_out from 174 to 285 flip-flop clock pins. The shortest cold
   start grows from 8.5 to 9.2 us.

   The model bench on 1d79309 (``make model``, schematic netlists, wire
   scale 1) gave the following ratios, against 1.036 at tt and 1.075 at ff
   in the whole sign-off run of cb6cb40.

   =========  ======  ======  ======  ======
   Corner     Mode 0  Mode 1  Mode 2  Worst
   =========  ======  ======  ======  ======
   tt         1.0036  0.9932  1.0021  0.9932
   ff         1.0049  0.9919  1.0160  1.0160
   =========  ======  ======  ======  ======

   The same runs gave the following figures of the loop and of the model
   with the logic.

   ==========================  ==============  ==============
   Figure                      tt              ff
   ==========================  ==============  ==============
   Pump codes, modes 0 1 2     33, 32, 31      33, 34, 35
   Crossover, worst case       7.52-13.39 MHz  7.61-13.99 MHz
   Phase margin, worst case    62.17 deg       59.85 deg
   Jitter, worst mode          2.4754 ps       1.8554 ps
   Cold start                  9.214 us        9.470 us
   Relock                      9.448 us        9.704 us
   Mode change                 9.200 us        9.456 us
   ==========================  ==============  ==============

   The ss corner, the corners with doubled wires and the crossings were not
   run with this rule. The rule applied to the ring tables and check slopes
   of the whole sign-off run of cb6cb40 gives the figures of the two runs
   above to the fourth digit, and 0.9873 at ss and 0.9837 at ss with doubled
   wires (worst mode). These two are estimates from that run's tables, not
   runs. Over every reading of the three counts the ratio spans 0.9675 to
   1.0280 there.

4. Status
---------

Met at tt and ff in the model bench runs of attempt 2. The row stays in
signoff/pending until a whole sign-off run and the crossings measure it at
every corner. The noise budget (model/budget.json) still holds the local gain
and count error of the two-window trim, and the trim budget keeps local_gain
at 0.90 to 1.10.

5. Crossings with the three-window trim
---------------------------------------

make crossings on 499814c (schematic netlists, wire scale 1; the circuits,
logic and model bench are those of the later commits) gave the following
ratios. Every other row was met at every crossing (datasheet section 5.6).

================  ======  ======  ======  ======
Crossing          Mode 0  Mode 1  Mode 2  Worst
================  ======  ======  ======  ======
ss_cold           1.0807  1.0381  1.0715  1.0807
ff_hot_low                                0.9952
ss_fast_passives                          0.9856
ff_slow_passives                          1.011
================  ======  ======  ======  ======

At ss_cold, mode 0, band 48 runs at 4.4756, 4.0365 and 3.7694 GHz at the
three presets, whose counts over 384 reference cycles are 429.66, 387.50
and 361.86, read as 429, 387 and 361. The parabola through the exact counts
gives a count difference of 64.38 over the presets' span at the lock point,
and through the whole counts 65.18, against the ring's local slope of
2612 MHz/V. So about 7% of the 8% comes from the parabola itself, whose
slope at a point 16 mV from the middle misses the ring's by the curve's
third-order part over the 0.24 V between the presets, and about 1% from
the counts' truncation. A narrower span between the side presets would cut
the first with the square of the span and raise the second in proportion
to its inverse; the presets serve the cold start and the band search as
well, so this was not tried. The row stays open at ss_cold
(signoff/pending, crossings_final).

