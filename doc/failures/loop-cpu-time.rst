Transistor loop over 30 CPU minutes a corner
============================================

1. Failure
----------

The whole loop on transistors (about 630 devices) ran at 14 CPU seconds per
simulated nanosecond at tt on a loaded machine (a 14 ns first-edge run took
195 s, and 80 ns of the closed loop about 20 minutes). The 80 reference cycles
of the plan would take over an hour a corner.

2. Cause
--------

The 1 ps maximum step that the ASAP7 models need, on every device of the
ring, converters, buffers, divider, PFD and pump.

3. Fix
------

The loop bench uses the two-run form at every corner. The settling run keeps
the PFD, pump, follower, bias, filter and reference buffer on transistors,
with the oscillator and dividers behavioural and fitted to the corner's
transistor tuning curve. The transistor run starts in lock from the end
state of its own 70 ns pump-off run with a 20 ps phase step, and its last 16
of 32 cycles give the lock, frequency, spur and power figures. The two runs
share no state and run side by side.
