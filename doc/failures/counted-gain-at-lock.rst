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

4. Status
---------

Not mended. A count fine enough for a span around the lock point needs a
clock faster than the divider output: the prescaler's output, at an eighth
of the ring's period in mode 0, would give eight times the counts in the same
window. That is a new port of the core and a new clock domain of the logic.
The row counted_gain is listed in signoff/pending with its figures. The trim
budget keeps local_gain at 0.90 to 1.10, widened to the measured values.
