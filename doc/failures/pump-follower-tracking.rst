Follower tracking error at the window edges
===========================================

What failed
-----------

The first follower, an NMOS-input and a PMOS-input five-transistor amplifier
in parallel and in unity feedback, tracked its input within 2 mV in the
middle of the control window but was 15 to 30 mV off at the edges at ss
(DC sweep of inp from 0.15 V to vdd - 0.15 V, build/runs/pump/ss/fol). A
second cut with a common-source output stage after the same input halves
reached 13 mV at 0.20 V at ss.

Cause
-----

In a five-transistor amplifier the two input devices and the two mirror
devices work at different drain voltages, and at 0.7 V the gain is too low
to hide the difference. In the second cut both halves drove one node, which
must sit low for the PMOS half near 0.20 V and high for the NMOS half near
vdd - 0.20 V, so one half ran in triode at each edge.

Fix
---

Each input half now loads its pair with two slvt diodes and mirrors both
currents onto a shared node (o1), so the pair drains no longer depend on o1.
A common-source stage with Miller compensation drives vrep. The tracking
error is under 3 mV over the window at tt, ss and ff.
