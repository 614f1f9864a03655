Held-node noise deck without an operating point
===============================================

What failed
-----------

The first .noise deck of one ring cell, with its outputs held and the band
nodes left free, ran its operating point only through the transient fallback
and then stopped with "Too many iterations without convergence" and
"noise simulation(s) aborted" (build/runs/noise/scratch, t1).

Cause
-----

A bank whose switch is off leaves its node between an off PMOS and a
capacitor. Only leakage sets its voltage, and Newton steps do not converge.

Fix
---

Every node of the ring is held at its voltage from the transient, the ring
nodes through sense sources and the bank nodes through plain sources. The
operating point is then fixed, and each .noise run takes milliseconds. A
bank switch then puts its whole channel noise into the ring node at every
frequency, which overstates that part somewhat above a few GHz.
