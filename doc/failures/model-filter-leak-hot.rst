Filter fit stopped by leakage at hot crossings
==============================================

1. Failure
----------

The model bench stopped within its first seconds at the ff_hot_low (ff,
0.665 V, 125 C, rscale 0.8, cscale 0.9) and ss_fast_passives (ss, 0.665 V,
125 C, rscale 0.8, cscale 0.9) crossings with "admittance does not fit R
with C1 and C2 within 2%", schematic netlists, wire scale 1.

2. Cause
--------

The loop_filter cell's admittance at 10 kHz held a conductance of about 16
nS (ff_hot_low) and 8 nS (ss_fast_passives) from the open preset switches
on vctrl at 125 C, while the R-C1 branch itself gives 1.4 nS there. With
the smaller capacitors of cscale 0.9 the leak was 4% of the admittance at
10 kHz, over the fit's 2% tolerance. At ss (125 C, cscale 1.1) it stayed
within it, and at ff the cold devices do not leak.

3. Fix
------

The fit now carries a conductance across the filter and returns R, C1 and
C2 as before. The leak's corner must lie below the sweep's lowest
frequency (10 kHz), otherwise the fit fails. The leak found is under 1 kHz
of corner and 2 nA at 0.12 V, about 0.3 ps of static phase offset at a
23 uA pump, so the loop model leaves it out. Refitted from the stored runs
of the whole sign-off run of f365613, R, C1 and C2 move by under 0.1% at
tt, ss and ff.
