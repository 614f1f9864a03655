Preset source deck read the wrong plot
======================================

What failed
-----------

The first form of benches/preset/source.cir, which writes the admittance into
vctrl and the impedance into C1 to one data file, stopped with 'vector
ac1.yre is not available' at tt. Its second AC run fetched the first run's
results from the plot ac1.

Cause
-----

ngspice does not number the plots of each analysis type from 1. After the
deck's two operating points the AC runs were the plots ac2 and ac3, while a
small deck with one operating point, which the first form was tried on, had
given ac1 and ac2.

Fix
---

The deck keeps the name of the first AC run's plot (``$curplot``) in a
variable and fetches the admittance as ``{$admittance}.yre``, so the data
file no longer depends on what ran before.
