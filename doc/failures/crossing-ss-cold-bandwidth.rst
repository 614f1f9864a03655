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

Not mended. Raising the trim's target current would lift every corner's
crossover but lower the phase margin, which keeps only 1.3 degrees at ss
(doc/failures/model-vctrl-load-margin.rst).

The band choice points to a mend in the calibration. At the middle preset
band 43 runs at 3.492 GHz, 0.2% under the 3.5 GHz target, and band 44 at
3.594 GHz, 2.7% over it. Their counts over 64 reference cycles are 63 and
65 (63.9 and 65.7 before the count drops its fraction), so the two lie one
count from the target and the tie keeps the higher band. Because a count
drops its fraction, the lower band of a tied pair always lies at least as
near the target. A tie that keeps the lower band would lock mode 1 about
3 mV under the middle preset. Modes 0 and 2 lock near it (0.349 and
0.343 V) with local slopes 0.89 and 0.91 of the chord and lowest crossovers
of 6.04 and 6.10 MHz, so that change would bring mode 1 to about the same
thin margin, not a clear pass. It belongs to the control logic and its
calibration model together, so it is not made here. The case is listed in signoff/pending with its figure.
