Converter and buffer mismatch larger than the spacing row allows
================================================================

1. Failure
----------

With the real ring at tt (band 19, 3.98 GHz), the first sizing (input inverters 1-fin PMOS and
2-fin NMOS, 1-fin cross-coupled pair, 1-fin buffer input) gave these spreads over six mismatch
samples, each with mismatch on one group only.

============================  ====================  ================
Group with mismatch           Spacing sigma (ps)    Duty sigma (%)
============================  ====================  ================
Converters and buffers        1.81                  0.87
Converters alone              1.47                  0.73
Buffers alone                 0.95                  0.43
Ring alone                    1.73                  1.13
============================  ====================  ================

The nominal duty was also 51.5%, against 49.9% with the PWL stand-in.

2. Cause
--------

The ring edges are slower than the stand-in. Its outputs swing from 0.09 V to 0.69 V with a 20-80
rise of 45 ps and fall of 29 ps, so the rising slope at mid-swing is 7.9 mV/ps. A threshold offset
of 15 mV on a 1-fin device then moves an edge by about 2 ps. The converter's response to the input
edge shape also differs from the stand-in, which moved the nominal duty.

3. Fix
------

The input inverters were sized to 2-fin PMOS and 4-fin NMOS, the cross-coupled pair to 2 fins and
the buffer input stage to 2 fins, with the later buffer stages scaled to keep a fan-out of 2.5. The
output inverter of the converter was skewed (3-fin PMOS, 5-fin NMOS) to centre the duty on the
ring's edges, which gave 50.0% nominal. Each converter input now has 6 fins of gate, about 0.3 fF,
which is small against the ring's 1 fF wire and band loads. The converter spacing sigma fell to
1.03 ps and the buffer spacing sigma to 0.45 ps. The ring's own mismatch is unchanged by this fix.

4. Runs
-------

The group runs were made at tt with ``build/runs/phases/gen/diag.py``, which runs the bench's
settle and sample steps with mismatch on one group of instances.

5. Sensitivity of each device
-----------------------------

The first fix still left 30 samples at tt spanning 26.62 to 38.21 ps and 46.72 to 52.75%. A
sensitivity run (``make phases-sensitivity``, ``scripts/phases_sensitivity.py``) then shifted the
threshold of one device at a time by its own one-sigma (15 mV divided by the square root of its
fins) in one instance of each cell, from the bench's settled state at 4.0 GHz. Because the ring,
the converters and the buffers repeat with the eight phases, the move of each spacing and duty is
carried to every other instance by rotating the phase index. Each device's sigma below is the root
sum of squares over all its instances at the worst phase index. The devices that set the spread at
the sizing of section 3 are listed in the following table.

=====================  =======  ==================  ===========  ==============  ==========
Device                 Fins     Spacing sigma (ps)  Share        Duty sigma (%)  Share
=====================  =======  ==================  ===========  ==============  ==========
ring_cell Nin1         6        0.980               22.0%        0.385           9.8%
dts N2                 4        0.954               20.9%        0.275           5.0%
ring_cell Npl2         6        0.900               18.6%        0.556           20.6%
ring_cell Nx2          4        0.653               9.8%         0.384           9.8%
phase_buffer N2        2        0.495               5.6%         0.141           1.3%
ring_cell Npl1         6        0.447               4.6%         0.531           18.7%
dts N9                 3        0.441               4.5%         0.131           1.1%
dts N7                 2        0.399               3.6%         0.176           2.1%
ring_cell Nin2         6        0.047               0.1%         0.398           10.5%
ring_cell Nx1          4        0.316               2.3%         0.363           8.7%
dts N3                 2        0.328               2.5%         0.096           0.6%
dts N4                 4        0.030               0.0%         0.198           2.6%
=====================  =======  ==================  ===========  ==============  ==========

The spacing is taken between rising edges, so only the devices on the path of a rising output edge
move it. In the converter these are the input NMOS on the slow ring rise (N2), the cross-coupled
PMOS that holds an against it (N7), the PMOS on the other input (N3) and the output PMOS (N9). The
fall path (N1, N4) moves only the duty. The two halves of a ring cell act on different spacing
indices, so one of each pair (Nin2, Nx1) is small at the worst index. The band switches, the vctrl devices and every tap buffer
device are each below 1.5% of either variance.

The groups and their sum are compared with the bench in the following table. The prediction takes
the median of the largest of 240 normal draws, 2.98 sigma, about the nominal figures.

==================================  ==================  ==============  ==================
Source                              Spacing sigma (ps)  Duty sigma (%)  30 samples
==================================  ==================  ==============  ==================
Ring cells                          1.630               1.113
Converters                          1.177               0.465
Phase buffers                       0.565               0.221
Tap buffers                         0.031               0.005
Predicted, all devices              2.088               1.226           25.05 to 37.50 ps,
                                                                        45.98 to 53.29%
Phases bench, sign-off run at tt    1.973               1.162           26.62 to 38.21 ps,
                                                                        46.72 to 52.75%
==================================  ==================  ==============  ==================

The prediction is 6% above the bench in both sigmas, so a linear sum of single-device moves is
good enough to size from.

6. Second fix
-------------

The converter devices were made four times wider, and the buffer input stage twice, with the later
buffer stages at a fan-out of 2. The wider converter drives the buffers with a faster edge, so the
buffer's own terms fell by more than the square root of the fins. The output pair of the converter
was then skewed further (N9 9 fins, N10 24 fins) to bring the nominal duty from 50.77% back to
49.99% on the slower ring edges that the wider converter inputs cause. The new sizes are listed in
the following table.

===================  =====================  ==========
Device               Fins, first fix        Fins now
===================  =====================  ==========
dts N1, N3           2                      8
dts N2, N4           4                      16
dts N5 to N8         2                      8
dts N9, N11          3                      9
dts N10, N12         5                      24
phase_buffer N1, N2  2                      4
phase_buffer N3, N4  5                      8
phase_buffer N5, N6  13, 12                 16, 15
phase_buffer N7, N8  32, 28                 32, 28
===================  =====================  ==========

Before the final skew (N9 12 fins, N10 20 fins) the sensitivity run gave the converters 0.497 ps
and 0.208%, and the buffers 0.261 ps and 0.111%, against 0.5 ps and 0.3% each in the plan.

Each ring node now carries 48 fins of converter input instead of 12, about 1.8 fF more. At tt the
ring moved from band 20 to band 26 for 4.0 GHz, and band 16 at the middle preset fell from 3.26 to
2.54 GHz. With the present ring the slow corner is likely to run short of bands, so the ring resize
must count this load.

7. Result
---------

With the new sizes the phases bench and the sensitivity run at tt gave the figures in the
following table. The converters and buffers draw 0.872 mW against 1.5 mW in the plan, and the
slowest 20-80 output edge is 6.62 ps. The converters' spacing sigma is slightly above the plan's
0.5 ps because the weaker N9 gives a slower output rise.

==================================  ==================  ==============  ==================
Source                              Spacing sigma (ps)  Duty sigma (%)  30 samples
==================================  ==================  ==============  ==================
Ring cells                          1.482               1.017
Converters                          0.514               0.211
Phase buffers                       0.285               0.118
Predicted, all devices              1.594               1.045           26.51 to 36.02 ps,
                                                                        46.87 to 53.10%
Phases bench at tt                  1.596               0.996           27.33 to 36.77 ps,
                                                                        47.73 to 52.57%
==================================  ==================  ==============  ==================

The nominal spacing is 31.27 ps and the nominal duty 49.99%. Both rows still fail at tt, now
because of the ring alone, whose largest terms are the input pair (Nin1, Nin2), the load PMOS
(Npl1, Npl2) and the cross-coupled pair (Nx1, Nx2). The vctrl devices and the band switches are
each near 1% of either variance. For both rows to hold at tt with 0.5 ps and 0.5% of margin, the
ring's own sigma must fall below 0.59 ps and 0.44%. The ring resize to about eight times the fins
and band capacitance would give 0.52 ps and 0.36% if its edges keep their shape, which predicts
28.92 to 33.62 ps and 48.70 to 51.28%. That figure is a projection, not a run. The converter output
skew was set on the present ring's edges, so the nominal duty must be centred again on the resized
ring.

At ss the bench tuned to band 31, the top band, at vctrl 0.366 V. Its 30 samples span 28.04 to
36.31 ps (sigma 1.49 ps) and 47.62 to 52.01% (sigma 0.89%), with 0.724 mW in the converters and
buffers and a slowest edge of 10.13 ps. No band is left above it, so ss with doubled wires will
not reach 4.0 GHz on the present ring. The ff corner and the doubled wires were not run.

This is the second recorded attempt on phase_spacing and duty_cycle.

8. Runs of the second attempt
-----------------------------

Every run used one ngspice process (MINOCTA_JOBS=1), at tt unless the table says ss. The runs are
listed in the following table. LOG is the phases output of the last sign-off run at tt, and
build/phases_tt.log is the output of the bench run at tt.

=====================================================================================================  =======================
Command                                                                                                Sizing
=====================================================================================================  =======================
``scripts/phases_sensitivity.py --bench-log LOG``                                                      first fix, every group
``scripts/phases_sensitivity.py --groups dts,phase_buffer``                                            N9 12 fins, N10 20 fins
``benches/phases.py``                                                                                  final
``benches/phases.py`` at ss                                                                            final
``scripts/phases_sensitivity.py --groups ring_cell,dts,phase_buffer --bench-log build/phases_tt.log``  final
=====================================================================================================  =======================

The output skew was chosen from 7-cycle nominal runs at band 26 and the tuned vctrl, started from
the settled state with N9 at 12 and N10 at 20 fins, and with the new sizes (the dummy pair alike)
in the deck only. The
trials are listed in the following table.

==========  ===========  ==============
N9 fins     N10 fins     Duty (%)
==========  ===========  ==============
12          20           50.77
12          28           50.48
9           20           50.16
8           20           49.88
9           24           49.99
==========  ===========  ==============

9. Third attempt: the resized ring
----------------------------------

On the resized ring (48-fin input pair, 2.09 mW for the four cells at tt) the whole sign-off run
of commit 85201a1 gave the phases figures in the following table, 30 samples at each corner, wire
scale 1, with the converter output at 9 fins.

======  ==================  ==============  ===============
Corner  Spacing (ps)        Duty (%)        Nominal duty (%)
======  ==================  ==============  ===============
tt      29.07 to 33.66      48.05 to 50.36  49.16
ss      29.00 to 33.72      47.76 to 49.98  48.74
ff      29.50 to 33.30      48.47 to 50.48  49.32
======  ==================  ==============  ===============

The spacing row was met at every corner. The duty row missed at ss by 0.24%, because the
converter's output skew had been set on the first ring's edges and left the nominal duty at
48.74%. Nominal runs at tt, ss and ff (the bench's tune and nominal steps, with the converter
output PMOS and its dummy changed in the deck only) gave the duties in the following table.

==========  ==========  ==========  ==========
N9 fins     tt (%)      ss (%)      ff (%)
==========  ==========  ==========  ==========
9           49.16       48.74       49.32
12          49.73       49.58       49.71
13          49.87       49.79       49.80
14          50.00       49.98       49.89
==========  ==========  ==========  ==========

N9 and N11 went to 14 fins. The phases bench on that sizing gave the figures in the following
table, 30 samples at each corner and wire scale (benches/phases.py, one ngspice process each).

=============  ==================  ==============  ===============
Corner         Spacing (ps)        Duty (%)        Nominal duty (%)
=============  ==================  ==============  ===============
tt             29.12 to 33.73      48.90 to 51.16  50.00
tt, wires x2   29.02 to 33.68      48.73 to 50.94  49.77
ss             29.24 to 33.76      48.98 to 51.18  49.98
ss, wires x2   29.02 to 33.67      48.66 to 50.82  49.65
ff             29.48 to 33.27      49.02 to 51.03  49.89
ff, wires x2   29.54 to 33.15      48.94 to 50.94  49.81
=============  ==================  ==============  ===============

Both rows are met at every corner and wire scale, the closest at 29.02 ps (tt and ss with doubled
wires) against 28.25 ps and 48.66% (ss with doubled wires) against 48%. The converters and
buffers draw 0.87 mW at tt.
