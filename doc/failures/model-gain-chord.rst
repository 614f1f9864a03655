Model oscillator gain taken from a chord
========================================

1. Failure
----------

The real-number model's ring held three vctrl points a band, at the three
presets, and interpolated linearly between them. Lock lands near the middle
preset, so the model's gain at lock was the slope of one segment. At ff the
loop bench's band 19 gave 4.4176, 3.9954 and 3.7063 GHz at 0.2352, 0.3675
and 0.4998 V, so the segment below the middle preset had 3191 MHz/V against
a local gain of 2734 MHz/V at the lock point (0.3661 V), 1.17 times too
high. In the model bench at ff (run of 5632a7a, schematic) the chord at each
mode's lock point was 0.88, 0.83 and 0.88 of the local gain in modes 0, 1
and 2, because there lock lies above the middle preset.

2. Cause
--------

The ring's tuning curve bends, and its slope falls by about a third over the
window at ff. A straight line between presets 132 mV apart cannot hold the
slope at a point between them.

3. Fix
------

Each band now has its own vctrl points, and the lock run's points (lock and
20 mV either side) replace the preset points over their span in the kept
bands and in the loop bench's band. The model's ring takes a monotone cubic
through the points, with the slope at each point from the parabola through
it and its neighbours (doc/model_bench.rst, section 2.4). At a lock point
the model's slope is then the measured local gain: the model bench at ff
(run of 3bba988, schematic) printed ``model_slope_ratio`` 1.0000 in every
mode. Its lock times did not move (cold start 8.254 us, relock 8.500 us,
mode change 8.252 us, as before), because they are set by the logic's
counting windows.

4. What is left
---------------

The loop bench at ff (run of d0ddf14, schematic) gave a ``model_gain_ratio``
of 1.153 and a ``model_error_pct`` of 9.39. Run again from the same
transistor run with the three-point linear table, the model gave 1.284 and
17.11. The law removed about half of the excess, and the rest does not come
from the ring's slope (2737 MHz/V in the model at the start vctrl, 2734 in
the ring). The model's vctrl at reference edges 1 to 4 lies within 0.03 mV
of the transistors', so the pump and C1 agree. Between the edges, however,
the model's vctrl rises further above its start: over the first four
reference cycles its excess integrates to 19.7 mV ns against the
transistors' 18.0 mV ns. That accounts for about 10% of the 15%, and points
to the proportional path on the vctrl node, whose load the model's filter
leaves out. In the model, 50% more C2 moves the ratio only from 1.153 to
1.072, and 10% less pump current to 1.068. At ss (run of 3110f60) the ratio
went from 1.074 to 1.044 and model_error_pct from 3.68 to 2.77. At ss with
doubled wires (run of 03ced8a) the ratio went only from 1.245 to 1.220 and
model_error_pct from 15.70 to 15.15. There the model's vctrl excess over
the first four cycles integrates to 1.20 times the transistors' (14.7
against 12.2 mV ns), so nearly all of what is left lies on the vctrl node.
The rows model_gain (ff) and model_gain_wires2 are pending.

5. Second attempt
-----------------

The loop bench's parameter file now takes the filter fitted to the whole
vctrl node at its lock point: an AC run of the idle pump, follower and filter
with the ring's dQ/dV from the run around lock across it (320.1 fF of C2 at
tt against 306.3 fF of the filter cell, 347.7 against 336.9 at ss, 293.0
against 275.7 at ff). In the same change the noise budget re-centred the
filter (R 14.06 kohm, C1 6.206 pF, C2 306.0 fF, largest phase lead 1.07
times above a 7.7 MHz crossover). The whole sign-off run of f365613
(schematic, and doubled wires at ss) gave the following ratios.

==========================  ======  ======  ======  ==============
Figure                      tt      ss      ff      ss, wires x2
==========================  ======  ======  ======  ==============
model_gain_ratio            1.141   1.101   1.111   1.252
model_error_pct             7.52    4.98    6.31    17.87
==========================  ======  ======  ======  ==============

The ratio moved closer at ff (1.153 to 1.111) and away at ss (1.044 to
1.101), so the node's capacitance is not the cause. Both rows stay in
signoff/pending. A third attempt would compare the pump's charge per pulse
and its settling into vctrl in the transistor run with the model's ideal
pulse, edge by edge.
