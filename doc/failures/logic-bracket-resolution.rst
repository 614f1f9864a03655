Band kept 2.7% off the target at the slow and cold crossing
============================================================

1. Failure
----------

At the ss_cold crossing (ss, 0.665 V, -40 C) the logic kept band 44 in mode
1, which runs 2.7% over 3.5 GHz at the middle preset, in place of band 43,
0.2% under it. The loop then locked 47 mV above the middle preset, where the
ring's local slope is 0.76 of the chord that the gain counts measure, and the
lowest crossover after trim fell under 6 MHz (Loop bandwidth under 6 MHz at
the slow and cold crossing, section 1).

2. Cause
--------

The two bracketing bands were counted over 64 reference cycles, as in the
search, where one count is 1.6% of the target. Bands 43 and 44 count 63 and
65 there, one count either side of 64, and the tie keeps the higher band.

3. Fix
------

The bracketing pair is counted over 128 reference cycles against a target of
128, and the search stays at 64 cycles (Control logic, section 4.2). The
calibration model of the model bench counts the pair the same way. The
following table gives the pairs of the model bench at ss_cold on f1f4cbe
(schematic netlists, wire scale 1), with their counts over 128 cycles.

====  ==========  ==========  ====  ===========  ==============
Mode  Pair        Counts      Kept  Lock vctrl   Kvco at lock
====  ==========  ==========  ====  ===========  ==============
0     48 and 49   129, 132    48    0.3489 V     -2612 MHz/V
1     43 and 44   127, 131    43    0.3301 V     -2531 MHz/V
2     38 and 39   128, 132    38    0.3434 V     -2074 MHz/V
====  ==========  ==========  ====  ===========  ==============

The middle preset is 0.3325 V, so mode 1 now locks 2.4 mV under it. At every
reading of the counts the logic can keep only the band in the table. The
extra 128 cycles lengthen the shortest cold start from 8.00 to 8.51 us.

4. Status
---------

The band choice is mended. The model bench at ss_cold on f1f4cbe stopped
after the calibration with an ngspice failure in the vctrl AC run of band 48
at pump code 33, mended since (model-vctrl-ac-operating-point.rst). On
9b5375c, with the 65-degree filter, the lowest crossover there rose from
5.21 MHz (mode 1) to 5.99 MHz (mode 0).
