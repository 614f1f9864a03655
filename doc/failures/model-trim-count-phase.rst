Band and pump code of the model bench against the logic's
==========================================================

What failed
-----------

The model bench applies the logic's search and trim to the measured
frequencies (minocta/calibration.py) and gives the loop figures for the band
and pump code it finds. The model with the logic then picks its own. With
doubled wires the two differ in five of the nine corner and mode cases
(model bench with ``MINOCTA_WIRE_SCALE=2`` on commit 92be612, model with
the RTL), and at wire scale 1 in four (whole sign-off run of f365613).

The following table gives the cases that differ, as band and code.

=========  ======  ===============  ==================
Corner     Mode    Bench            Logic (cold start)
=========  ======  ===============  ==================
tt, x1     1       36, code 31      36, code 32
tt, x1     2       31, code 30      30, code 31
ff, x1     0       20, code 33      19, code 34
ff, x1     2       3, code 33       2, code 34
tt, x2     0       43, code 32      42, code 32
tt, x2     2       32, code 31      31, code 31
ss, x2     0       58, code 34      57, code 34
ss, x2     1       53, code 32      52, code 32
ss, x2     2       48, code 30      48, code 31
=========  ======  ===============  ==================

Every other case agrees, and the logic never keeps the faster band.

Cause
-----

The bench counts a window as the whole number of feedback periods in it,
with the first sample on a feedback edge. The logic samples its Gray counter
at whatever phase the window starts, so it reads that count or one more.
Where the bracketing pair's middle-preset counts lie one either side of 64
(63 and 65, a tie that keeps the faster band), a count of 64 on the slower
band makes the logic keep that one. The same one count moves a gain count,
and so the code, by one.

Status
------

Not mended. The code's one count lies inside the count-error factor of the
trim cases, but the band is not a trim factor, so the bench's bandwidth,
margin and jitter are those of its own band. The model's lock times are
those of the logic's band. The mode change from the same run can keep yet
another neighbour (tt, x2: band 37 with code 32 in mode 1 after mode 0,
against 38 with code 31 from a cold start). A fix would run the bench's loop
figures for both bands of a pair whose counts lie within one of the target.
