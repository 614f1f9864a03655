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
(doc/failures/model-vctrl-load-margin.rst). A mend lies in the ring (less
curvature at low temperature) or in the trim (a band kept nearer the middle
preset, or a code from the slope at the lock point). The case is listed in
signoff/pending with its figure.
