Band and pump code of the model bench against the logic's
==========================================================

What failed
-----------

The model bench applies the logic's search and trim to the measured
frequencies (minocta/calibration.py) and gave the loop figures for the band
and pump code it found. The model with the logic then picks its own. With
doubled wires the two differed in five of the nine corner and mode cases
(model bench with ``MINOCTA_WIRE_SCALE=2`` on commit 92be612, model with
the RTL), and at wire scale 1 in four (whole sign-off run of f365613).

The following table gives the cases that differed, as band and code.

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

Cause
-----

The bench counts a window as the whole number of feedback periods in it,
with the first sample on a feedback edge. The logic samples its Gray counter
at whatever phase the window starts, so it reads that count or one more.
Where the bracketing pair's middle-preset counts lie one either side of 64
(63 and 65, a tie that keeps the faster band), a count of 64 on the slower
band makes the logic keep that one. The same one count moves a gain count,
and so the code, by one.

Fix
---

The bench now reads every count of the search, the pair and the gain windows
as its own count or one more (Model bench, section 2.1). A band that counts
exactly 64 can end the search on the band below it, and a pair whose counts
add up to 127 or 128 can keep either band. Every band in that set is run at
the three presets and around lock, with its own ring noise, and each of its
gain readings gives a code. Bandwidth, phase margin and jitter are the worst
over every mode, band, code and trim case. The band and code that the model
with the logic holds after a cold start must be in the set, or the bench
fails.

The following table gives the runs (model bench, model), the bands and
codes that the logic can end on and where the cold start of the model with
the logic landed. The bench's own band and code are marked with an
asterisk. The runs at tt and ss with doubled wires and at ff were made on
commit b9115c4, and those at tt and ss at wire scale 1 on 7b16c73, whose
bench only adds a check for a mode whose own band fails at every reading.

=========  ======  ==============================  ===============
Corner     Mode    Bands (codes)                   Cold start
=========  ======  ==============================  ===============
tt, x1     0       41* (31, 32*)                   41, code 32
tt, x1     1       36* (31*, 32)                   36, code 32
tt, x1     2       30 (31, 32), 31* (30*, 31)      30, code 31
ss, x1     0       55 (33, 34), 56* (32, 33*)      56, code 33
ss, x1     1       51* (31*, 32)                   51, code 31
ss, x1     2       46 (30, 31), 47* (30*)          47, code 30
tt, x2     0       42 (32, 33), 43* (31, 32*)      42, code 32
tt, x2     1       37 (32), 38* (31*)              38, code 31
tt, x2     2       31 (31, 32), 32* (31*)          31, code 32
ss, x2     0       57 (33, 34), 58* (33, 34*)      57, code 34
ss, x2     1       52 (32, 33), 53* (32*)          52, code 32
ss, x2     2       48* (30*, 31)                   48, code 30
ff, x1     0       19 (33, 34), 20* (32, 33*)      19, code 34
ff, x1     1       11 (33, 34), 12* (33*), 13      12, code 33
                   (32, 33)
ff, x1     2       2 (33, 34), 3* (33*), 4 (32,    2, code 34
                   33)
=========  ======  ==============================  ===============

Every cold start lies in its set. The following table gives the figures of
the bench's own band and code alone, as the bench gave them before, against
the worst over every case, from the same runs.

=========  ================  ================  =============  =============  ============  ============
Corner     Crossover (MHz),  Crossover (MHz),  Margin (deg),  Margin (deg),  Jitter (ps),  Jitter (ps),
           own               every case        own            every case     own           every case
=========  ================  ================  =============  =============  ============  ============
tt, x1     6.359 to 9.598    6.359 to 9.598    57.46          57.46          2.915         2.915
ss, x1     6.161 to 9.281    6.159 to 9.292    56.25          56.23          2.977         3.010
tt, x2     6.360 to 9.599    6.359 to 9.599    57.38          57.38          2.644         2.688
ss, x2     6.161 to 9.279    6.159 to 9.279    56.14          56.14          2.817         2.847
ff, x1     6.612 to 9.906    6.272 to 9.907    56.77          56.37          2.207         2.289
=========  ================  ================  =============  =============  ============  ============

Every row still holds. The largest change is at ff, where the logic can keep
band 4 in mode 2 (and band 13 in mode 1), one above the bench's own. Band 4
locks at 0.419 V, high in its curve, where its local gain is 0.85 to 0.86 of
the slope that its counts stand for (0.93 for band 3). The local-gain
factor's range is widened to hold it, so the lowest crossover falls from
6.612 to 6.272 MHz and the margin from 56.77 to 56.37 degrees. In four of
the five runs the worst jitter comes from a band or code other than the
bench's own, and is up to 0.08 ps higher. The cold starts read 8.266 (tt),
8.010 (ss), 8.254 (tt, x2), 8.266 (ss, x2) and 8.266 us (ff), against 8.27,
8.01, 8.27, 8.01 and 8.27 us before. The time moves with the band and code
the logic lands on and with the parameter file, which now holds every band
of the set.

Cost
----

Each further band costs a run at the low and high preset, a run around lock
and the held-node noise runs, about 0.4 to 0.7 CPU minutes on this machine
while it was shared. The feedback delay is run at the bench's own band only,
because it moved by under 0.2 ps between the two bands of a mode (model
bench on bfcb5ab at tt with doubled wires, model). The following table gives
the CPU of the added runs and of the whole bench against the runs before the
fix.

=========  ===========  ================  ===================  =====================
Corner     Bands added  Added runs (CPU   CPU after (minutes)  CPU before (minutes)
                        minutes)
=========  ===========  ================  ===================  =====================
tt, x1     1            0.59              6.15                 5.60
ss, x1     2            0.88              6.23                 5.59
tt, x2     3            1.61              7.44                 5.8 to 6.1
ss, x2     2            1.06              8.31                 5.8 to 6.1
ff, x1     5            3.39              10.89                6.11
=========  ===========  ================  ===================  =====================

The CPU before at wire scale 2 is the range over the three corners from the
runs on 92be612, and at wire scale 1 the whole sign-off run of f365613. The
runs beside the added bands also took longer than the same runs there,
because three benches shared the machine.

Status
------

Mended. The bench's figures cover every band and code that the logic's
counting lets it end on, and the model with the logic landed inside that set
at every corner run. The band and code after a mode change are printed and
lay inside the new mode's set in every run, but they are not checked.
