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

6. Third attempt
----------------

The first four reference cycles after the step were taken apart stage by
stage, from the transistor runs of the whole sign-off run of 3bb6d01
(schematic at tt, doubled wires at ss) and the model's parameter files of
the same run (``benches/loop.py --stages``). The charge into vctrl in each
cycle is read from the run's vctrl through the model's filter (R, C1 and
the whole C2), from half a nanosecond before one reference edge to the same
point of the next. The ring's shift is its mean frequency over the ring
periods of the cycle less its start frequency, measured and from the
model's tuning law on the run's own vctrl. The feedback lag is the time from
the last ph0 edge to each feedback edge at the PFD. The following table
gives them (charge in fC, area in mV ns, shift in MHz, lag in ps).

=======  =====  ==========  ==========  ==========  ==========  ============  ============  ======
Corner   Cycle  Error (ps)  Charge,     Icp times   Area,       Area, Icp     Ring shift,   Lag
                            transistor  the error   transistor  times error   run / law
=======  =====  ==========  ==========  ==========  ==========  ============  ============  ======
tt       0      20.00       0.3304      0.3964      2.569       3.037         -1.924 /      234.58
                                                                              -1.971
tt       1      18.03       0.2986      0.3573      3.669       4.346         -2.692 /      234.65
                                                                              -2.725
tt       2      15.35       0.2604      0.3043      3.858       4.565         -2.866 /      234.68
                                                                              -2.890
tt       3      12.57       0.2209      0.2492      3.668       4.308         -2.648 /      234.69
                                                                              -2.684
ss, x2   0      20.00       0.2373      0.3105      1.851       2.368         -1.392 /      3.42
                                                                              -1.455
ss, x2   1      18.58       0.2191      0.2884      2.857       3.681         -2.121 /      3.40
                                                                              -2.181
ss, x2   2      16.46       0.1931      0.2555      3.193       4.142         -2.359 /      3.40
                                                                              -2.414
ss, x2   3      14.12       0.1634      0.2192      3.153       4.140         -2.317 /      3.40
                                                                              -2.372
=======  =====  ==========  ==========  ==========  ==========  ============  ============  ======

The feedback path holds its lag within 0.1 ps. The ring's shift is 1.2 to
2.4% below the law's on its own vctrl at tt and 2.3 to 4.3% below at ss with
doubled wires, so its response to the step's vctrl is a little slower than
its static law. The excess, however, is in the charge. The pump puts 0.83
(tt) and 0.76 (ss, doubled wires) of Icp times the error into vctrl in the
first cycle, and the vctrl area follows the charge. Short runs of the
reference buffer, PFD, pump, follower and bias at tt (schematic) with vctrl
held, one comparison at each error, gave 0.95 of Icp times a 20 ps error
with the feedback through a second reference buffer, as the model bench's
front-end run has it. With the feedback through the tap buffer and
retimer, and both PFD inputs driving their buffers to the logic, they gave
0.85. The charge is not straight in the error within about 10 ps of zero,
where the two branches' edges overlap, and zero charge lies at a phase error of
1.6 ps at tt and 4.0 ps at ss with doubled wires (reference after
feedback). The model took Icp times the error less 0.59 ps at tt, because
it delayed the feedback edge by the front-end run's zero-charge feedback
delay instead of the reference edge, so its sign was turned as well. Into
the loop filter with the ring's capacitance beside it, the charge at 20 ps
is a further 2% below that into a held vctrl, as the pump's inner nodes
share charge with a vctrl that moves.

The loop bench now measures the pump's net charge of one comparison at 14
phase errors from -40 to +40 ps (``CHARGE_ERRORS``), at code 32 and the lock
vctrl, with the feedback path as in the core and the pump's output sensed
into the loop filter with the ring's measured capacitance. The comparisons
lie 0.4 ns apart from a start settled with vctrl held, as in the pfdcp
bench. One comparison at zero error first measures the feedback path's
skew, which lies 19 ps beyond the pfdcp bench's guess at ss with doubled
wires, and the comparisons are placed with it. The curve goes into the
parameter file (``charge`` lines). The model's pump delays the edge that
leads at zero charge by the curve's zero, so both branches switch together
in lock, and makes up the rest of the curve's charge while both branches
are on. Without a curve, the static offset is now taken as the feedback
edge's delay for zero charge, as the front-end run measures it. The model
bench's lock times at tt did not move (the model run again from its
parameter file of 3bb6d01: cold start 7.998, 8.266 and 8.010 us in modes 0,
1 and 2, as before).

The model was first run again against the transistor runs of 3bb6d01, with
the curve measured by the new runs at each corner's lock vctrl (schematic,
and doubled wires at ss). The following table gives the figures before and
after.

==========================  ======  ======  ======  ==============
Figure                      tt      ss      ff      ss, wires x2
==========================  ======  ======  ======  ==============
model_gain_ratio, before    1.141   1.101   1.111   1.252
model_gain_ratio, after     1.009   1.012   0.980   1.012
model_error_pct, before     7.52    4.98    6.31    17.87
model_error_pct, after      0.65    4.25    2.67    4.08
Zero-charge error (ps)      1.62    1.92    1.19    4.04
==========================  ======  ======  ======  ==============

With the curve into a held vctrl instead, the ratio was 1.027 at tt and
1.030 at ss with doubled wires.

The loop bench was then run whole, on a0bb852 and, with the skew measured by
one comparison, on 9262a18 (``MINOCTA_CORNER=tt python3 benches/loop.py``,
schematic, and ``MINOCTA_CORNER=ss MINOCTA_WIRE_SCALE=2`` with its runs one
at a time). Their transistor figures are those of 3bb6d01 to the last
digit. The following table gives their figures against those of 3bb6d01.

===============================  ==============  ==============
Figure                           tt              ss, wires x2
===============================  ==============  ==============
model_gain_ratio, 3bb6d01        1.1405          1.2521
model_gain_ratio, a0bb852        1.0099          1.0124
model_gain_ratio, 9262a18        1.0094          1.0124
model_error_pct, 3bb6d01         7.52            17.87
model_error_pct, a0bb852         0.70            4.09
model_error_pct, 9262a18         0.67            4.08
Zero-charge error (ps), 9262a18  1.63            4.04
Charge at +20 ps over Icp e      0.829           0.760
Charge at -20 ps over Icp e      0.993           1.066
Charge runs (CPU s), a0bb852     26              50
Charge runs (CPU s), 9262a18     28              25
cpu_minutes, 3bb6d01             38.46           35.23
cpu_minutes, a0bb852             39.64           36.35
cpu_minutes, 9262a18             44.74           42.09
===============================  ==============  ==============

On a0bb852 the whole set of comparisons ran a second time at ss with
doubled wires for the feedback skew. The rest of the cpu_minutes
difference is the load of the machine, which ran other benches beside
these: the same transistor run took 1502, 1513 and 1845 CPU seconds at tt,
and 1380, 1350 and 1764 at ss with doubled wires.
doc/plots/gain_stages_tt.png and doc/plots/gain_stages_ss_w2.png show the
stages of the runs of a0bb852, with the curve's charge at each cycle's
error beside the transistor run's.

7. What is left
---------------

The ratio is 1.009 at tt and 1.012 at ss with doubled wires in the loop
bench, and 0.980 at ff and 1.012 at ss from the model run alone. The ring's
response to the step's vctrl stays 1 to 4% below its static law over the
first cycles, and the curve's charge, taken at comparisons 0.4 ns apart,
lies up to 6% below the transistor run's in the third and fourth cycles.
Both are within the row's limits and are not modelled.

8. Fourth attempt
-----------------

The loop bench now starts both of its runs from the band and pump code that
the logic's calibration ends on at the corner, and the settling run's ring
follows the model's tuning law at 2 mV steps. At the same time the noise
budget moved the filter to C1/C2 = 40 at a nominal 10.2 MHz. The whole
sign-off run of cb6cb40 (schematic netlists) gave the following figures.

==========================  ======  ======  ======  ==============
Figure                      tt      ss      ff      ss, wires x2
==========================  ======  ======  ======  ==============
Band, pump code             41, 32  55, 33  19, 33  57, 34
model_gain_ratio            1.0607  0.9754  0.9481  0.9605
model_error_pct             4.21    7.12    7.32    7.36
pump_slope_at_lock          0.9147  0.9232  0.8928  0.9114
settling_slope_ratio        0.9962  0.9992  0.9985  0.9988
==========================  ======  ======  ======  ==============

The run of the loop bench at tt on 48a94ee, with the calibrated band and code
and the former filter, gave 1.0152. The ratio has moved apart at tt and ff
with the wider filter, whose 92 fF C2 lets vctrl move about 11 mV in a pump
pulse and whose higher crossover moves more phase in the first four
cycles. The pump's charge slope fell at the same time, and the model takes
its pump from that same curve, so the remaining error lies in the first
cycles' vctrl waveform rather than in the ring's law (settling_slope_ratio
within 0.4%). The rows model_gain and pump_slope are listed in
signoff/pending with these figures. No further attempt was made.

9. Cause of the later excess
----------------------------

With the vctrl monitor in the core the ratio rose to 1.37 at tt. Its causes
were the loop bench's own: its restarts moved vctrl and C1 but not the
monitor's hold capacitors, and the model started at the restart's
instantaneous vctrl, which carries the ring's ripple of about 0.2 mV
(doc/failures/loop-monitor-hold-restart.rst). The second of these was
there before the monitor too, and would have moved the ratios of the
tables above by an amount set by where each run's start caught the ripple;
those runs were not repeated.
