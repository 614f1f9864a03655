Lock phase error of one reference period at ss
==============================================

1. Failure
----------

In the whole sign-off run of commit 85201a1 the loop bench at ss printed
phase_error_ps = 3999.5 with a frequency error of 17 ppm, from a
transistor run that was in lock.

2. Cause
--------

The transistor run stops on a reference edge. At ss the feedback edge
followed the reference by about 0.5 ps, so the last feedback edge lay past
the end of the run, and the last reference edge was paired with the
feedback edge one period earlier. At the other corners of the earlier
runs the feedback edge came first, which hid the fault.

3. Fix
------

The counted window leaves out any reference edge within half a period of
the end of the run, as the model comparison already did. A test in
tests/test_loop_figures.py stops a run just after a reference edge with
the feedback lagging and leading. Read again from the same run's stored
waveforms, the ss figures are 1.52 ps and 18.2 ppm.
