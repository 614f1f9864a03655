Monitor trip search without an operating point at ff
====================================================

1. Failure
----------

In a trial of the monitor bench's trip search at ff (-40 C, 0.735 V),
mismatch sample 2 stopped on its seventh comparison of the low side, at
vctrl = 0.2698 V. ngspice found no operating point ("Transient op failed,
timestep too small", trouble with node vctrl) at the 2 ps step and again at
1 ps, so the bench stopped. The levels before and after it converged, and
the nominal cell and samples 0 and 1 ran at ff.

2. Cause
--------

Every comparison starts from an operating point that is found from the
.nodeset of the precharged comparators and the bias cell. At cold ff the
Newton iteration from that start needs more than the default 100 iterations
(itl1) at a few levels, and ngspice then falls back on gmin and source
stepping, which fail on this circuit. The same deck with itl1 = 1000, with
KLU or with noopiter converged on its own. The cell itself is not at fault.

3. Fix
------

The search deck sets ``.options itl1=1000``. With it the whole bench ran at
ff (make monitor, 30 samples and the nominal cell) with no comparison
retried at the shorter step, and the sample gives offsets of -9.63 mV (low)
and +2.88 mV (high).
