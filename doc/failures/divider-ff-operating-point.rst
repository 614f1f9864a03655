Divider operating point at ff
=============================

What failed
-----------

Every divider deck at ff (0.735 V, -40 C) stopped at the initial time point
with "Timestep too small" and NaN on every node, after dynamic gmin, true gmin
and source stepping had failed (build/runs/divider/probe_ff_w1). The same
decks ran at tt and ss.

Cause
-----

The TSPC stages leave nodes between off transistors, and the mode latches
are bistable. At -40 C the leakage that ties those nodes down is smallest,
and the DC solution is nearly singular. An inverter alone solved at ff, and
the divider with its clock driver did not. A 1 Tohm shunt on every node
(``rshunt``) did not help.

Fix
---

Every divider deck starts with ``uic`` from zero volts with rst high for four
input cycles. rst forces the divide-by-2, the counter and, through the open
mode latches, the mode bits, so the state at release is the reset state at
every corner.
