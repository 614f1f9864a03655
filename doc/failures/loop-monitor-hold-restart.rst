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

Result
------

RESULT_PLACEHOLDER
