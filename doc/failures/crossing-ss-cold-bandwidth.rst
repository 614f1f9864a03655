Loop bandwidth under 6 MHz at the slow and cold crossing
========================================================

1. Failure
----------

At the ss_cold crossing (ss, 0.665 V, -40 C, rscale 1.2, cscale 1.1,
schematic netlists, wire scale 1) the model bench gives a lowest crossover
after trim of 5.25 MHz in mode 1 (3.5 GHz), under the 6 MHz limit of
loop_bandwidth. Its nominal crossover in that mode is 5.85 MHz. Modes 0 and
2 give 6.04 and 6.10 MHz, and every other row of the model bench is met
there (phase margin 56.48 degrees, jitter 2.95 ps).

2. Cause
--------

The trim sets the pump code from the gain counts at the low and high
presets, which give the chord of the tuning curve between them. The loop
gain depends on the local slope at the lock point. At ss_cold the ring's
curves bend more than at any locked corner (largest gain ratio over the
window 2.44, against 1.37 at ss, 1.75 at tt and 2.22 at ff). Band 44, kept
in mode 1, runs 3.99, 3.59 and 3.36 GHz at the three presets, and the loop
locks at 0.380 V, 47 mV above the middle preset, where the local slope
(2046 MHz/V) is 0.76 of the counted chord. The trim budget holds the local
gain between 0.90 and 1.10 of the chord, so the low gain end falls under
the range that the filter and the crossover were chosen for. At ss, 125 C
the same mode locks at 0.343 V with a local slope 1.01 times the chord.

3. Status
---------

Mended by attempts 3 and 4 below. Before them, raising the trim's target current would lift every corner's
crossover but lower the phase margin, which keeps 0.8 degrees over the limit
at ss (55.79 degrees in the model bench at ss on aad5ce9, schematic
netlists).

At the middle preset band 43 runs at 3.492 GHz, 0.2% under the 3.5 GHz
target, and band 44 at 3.594 GHz, 2.7% over it. Their counts over 64
reference cycles are 63 and 65 (63.9 and 65.7 before the count drops its
fraction), so the two lie one count from the target and the tie keeps the
higher band.

4. Attempts
-----------

1. The noise budget was run again with the pump's charge slope in the gain
   trim budget (doc/failures/pump-slope-trim.rst), which moved the nominal
   crossover from 7.7 to 8.1 MHz. The lower pump gain end takes back what
   the higher crossover gives: the model bench at ss_cold on aad5ce9
   (schematic netlists) gives a lowest crossover of 5.18 MHz in mode 1, with
   56.02 degrees and 2.90 ps.
2. A tie that keeps the lower band was worked through the calibration model
   (calibration.keep and kept_bands, with every count read as itself or one
   more). It removes band 44 at ss_cold, where mode 1 would lock about 3 mV
   under the middle preset with a local slope near 0.9 of the chord, as
   modes 0 and 2 do (lowest crossovers 6.04 and 6.10 MHz before attempt 1).
   Where the lower band's count reads one more, though, the rule keeps the
   band farther from the target: of bands running 3.94 and 4.03 GHz in
   mode 0 (counts 62 and 64), the reading 63 and 65 would keep the lower
   band, 1.6% under the target, in place of the higher band, 0.8% over it.
   The change moves the problem to other pairs, so it was not made.

3. The bracketing pair is counted over 128 reference cycles in the logic
   and its calibration model (logic-bracket-resolution.rst), so band 43 is
   kept in mode 1 and lock lands 2.4 mV under the middle preset. The model
   bench at ss_cold on 9b5375c (schematic netlists) gave a lowest crossover
   of 5.99 MHz in mode 0, still under the limit, with the 65-degree filter.
4. The pump current's spread is measured and the noise budget sweeps C1/C2,
   taking C1/C2 = 40 at a nominal 10.2 MHz (Noise budget, section 3.2).
   The model bench at ss_cold on 8451ea8 (schematic netlists, wire scale 1)
   gives 7.03 to 13.11 MHz after trim, 62.13 degrees of margin and 2.56 ps
   of jitter.

A gain count at the lock point, which the case first asked for, is not
built (counted-gain-at-lock.rst).
