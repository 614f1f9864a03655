Monitor's hold capacitors left behind on the loop bench's restarts
===================================================================

What failed
-----------

With the vctrl monitor in the core, the loop bench's model_gain_ratio read
1.306 at tt, 1.098 at ff and 1.088 at ss with doubled wires (make loop on
62a4f37, schematic netlists), and 1.367 at tt after the filter was refitted
with the monitor's load (make loop on e367c2c). The whole sign-off run of
4159893 read 1.3665 at tt and 1.1015 at ss with doubled wires, and
model_error_pct 23.83% at tt against 20%. Before the monitor the row read
1.061 at tt. In the same runs the core's ring slope at the lock point, from
two restarts with vctrl and C1 moved 20 mV either side, fell to 2264 MHz/V
at tt against 2884 MHz/V in the model's table (settling_slope_ratio 1.274),
where it had agreed within 0.4% before.

Cause
-----

Every transistor run of the loop bench restarts from a settled state with
vctrl and C1 moved: to the lock point, by the phase step's start, and 20 mV
either side for the slope. The move set vctrl and C1 but left the
monitor's two 20 fF hold capacitors at the old vctrl. Between comparisons
their sampling switches are closed, so at the restart the hold capacitors
shared charge with vctrl's C2 and pulled vctrl back by about a quarter of
the move for a few nanoseconds, until R and C1 restored it. The slope
restarts therefore read about 0.78 of the move, and the transistor run
started with a vctrl disturbance of the same kind, which the model, started
at the moved vctrl, does not have. The settling run, started with uic,
left the hold capacitors at 0 V.

Fix
---

The loop bench moves every node that stores vctrl's level (vctrl, C1 and
the monitor's two hold capacitors, benches/loop.py ``VCTRL_STORES``) on
each restart, fails when the state lacks one of them, and starts the
settling run's hold capacitors at vctrl. A test ties the hold capacitors'
names to the drawn monitor's netlist.

With the fix, make loop at tt on 499814c (schematic netlists) read the
core's slope at lock as 2894.8 MHz/V against the table's 2883.5
(settling_slope_ratio 0.9961), and the lock point landed within 4 ppm of
4.0 GHz on the first move. model_gain_ratio then read 0.8978, and 1.1055 in
a second run at a 2 ps step, so a second cause remained.

Second cause
------------

The model started at the state's vctrl, the value at the restart's
instant. The ring's switching ripples vctrl by about 0.2 to 0.24 mV each
period, while C1 behind R is smooth, and over the pump-off run's last four
ring periods vctrl's mean lay within 2 uV of C1. The two runs' starts
caught the ripple at +0.20 mV and -0.24 mV from C1, and the model, which
has no ripple, took each as a real vctrl step through R, so the model's
phase error moved by up to 3 ps at the fourth reference edge between the
two runs while the transistor runs' moved by 0.25 ps.

Second fix
----------

The pump-off run's tail gives vctrl's mean less C1 over its last four ring
periods (``c2_offset`` in benches/loop.py), and the model starts at C1 plus
that offset. The transistor restarts keep the state's own values. The
model was run again from each run's parameter file and transistor start
with the new start: model_gain_ratio 0.9958 and model_error_pct 2.44% at
1 ps, 0.9879 and 2.49% at 2 ps, against 0.95 to 1.05 and 20%.

Runs with both fixes
--------------------

The loop bench was then run whole at each corner (make loop, schematic
netlists; ss and ss with doubled wires on 45e5f8f with every core deck at
2 ps, tt on 78daad2 and ff on f664071 with the pump-off runs at 1 ps, where
every restart at ff fell back to 1 ps):

==========================  ======  ======  ======  ==============
Figure                      tt      ss      ff      ss, wires x2
==========================  ======  ======  ======  ==============
model_gain_ratio            0.9896  0.9888  1.0088  0.9812
model_error_pct             3.20    6.22    2.48    6.61
settling_slope_ratio        0.9981  0.9997  0.9980  1.0001
phase_error_ps              1.28    1.47    1.96    1.25
freq_error_ppm              17.5    7.9     35.2    6.8
spur_dbc                    -64.8   -64.2   -62.2   -64.8
==========================  ======  ======  ======  ==============

The row model_gain is met at every corner and with doubled wires in these
runs, and is no longer listed in signoff/pending.
