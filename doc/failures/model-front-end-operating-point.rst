Front end run at ff with the re-sized filter
============================================

What failed
-----------

With the filter re-sized for the whole vctrl node (filter_r = 14.15 kohm),
the model bench at ff stopped in its front end run (reference buffer, PFD,
pump, follower and bias) with "Timestep too small" at the initial time
point. The operating point had put the bias amplifier's gate at 53 V.

Cause
-----

The operating point of that deck lands on a false solution for this one
value of filter_r. The same deck at 14.0, 14.3 and 15.0 kohm solves, and so
does 14.15 kohm with KLU, a gmin of 1e-13 or a reltol of 1e-4. The bias
points of the loop bench at tt, ss and ff solve at 14.15 kohm.

Fix
---

The front end run is run again with KLU when it fails. KLU moved the loop
bench's edges by under 1e-5 ps, so the first run is kept wherever it solves.
