Retimer transient without an operating point
============================================

What failed
-----------

The retimer run for its edge rates stopped at the operating point with
"Transient op failed, timestep too small" after gmin and source stepping had
failed (build/runs/noise/scratch/pp, retimer).

Cause
-----

The flip-flop's dynamic nodes are left between off transistors while the
clock is static, so the DC solution is nearly singular.

Fix
---

The run starts from zero volts (``uic``) and the edge rates are read after
the first nanosecond, once every node is driven by the clock.
