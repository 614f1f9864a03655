Loop deck without an operating point
====================================

1. Failure
----------

The first loop deck computed an operating point with the ring held by
initial conditions. Gmin and source stepping failed (singular matrix at an
internal node of the pump) and the run stopped before its first step.

2. Cause
--------

The whole core has no DC solution: the ring is an oscillator and the TSPC
divider has dynamic nodes.

3. Fix
------

The loop bench first runs an operating point of the bias, pump, follower and
filter alone with vctrl held, and starts the loop from those node voltages
with uic. The pump is disabled and the divider held in reset for the first
3 ns, as the sequencer leaves them before the release.
