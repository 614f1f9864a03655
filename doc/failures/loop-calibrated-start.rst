Loop bench runs on a pump code and band that the logic does not set
===================================================================

What failed
-----------

The loop bench ran its transistor run and its settling run at pump code 32
and on the band of its own search by frequency, while the logic's
calibration sets code 33 at ss and 34 at ff and kept band 56 at ss where the
bench ran 55. Lock, spur, pump slope and model gain at ss and ff were
therefore measured on a pump 3 to 6% weaker than the IP sets. The settling
run's ring was a piecewise-linear table of five points, whose slope at lock
is a chord (3.19 GHz/V under the middle preset at ff, band 19, against a
local slope of 2.52).

Cause
-----

The bench kept its own band search and code from before the logic existed,
and the settling deck took only the points of the ring's tuning curve at
the window ends and presets.

Fix
---

The loop bench computes the mode-0 calibration with the model bench's code
(measured_blocks) once on its transistor path, in place of its own search,
and runs both runs and the pump charge curve on that band and code. It
prints loop_band and loop_icp_code. The settling run's ring takes the
model's monotone cubic through the band's points, the lock run's among
them, tabulated at 2 mV. Its slope at the lock vctrl is compared with the
core ring's slope from two restarts 20 mV either side of the transistor lock
point (settling_slope_ratio). The lock-point secant run was not used for
this, because its span is only a few millivolts at tt.

In the whole sign-off run of cb6cb40 (schematic netlists) the bench ran band
41 with code 32 at tt, 55 with 33 at ss, 19 with 33 at ff and 57 with 34 at
ss with doubled wires, equal to the model bench's band_mode0 and
icp_code_mode0 at each, and settling_slope_ratio read 0.996 to 0.999. The
calibration on the transistor path takes about 0.9 CPU minutes against 0.8
for the former search, of which about 0.4 is the front-end run that the
transistor path does not use.

The Makefile's bench targets pipe the bench through tee, so a failing bench
left make at exit 0. The recipes now run under bash with pipefail.
