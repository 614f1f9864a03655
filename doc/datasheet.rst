.. ==============================================================================
.. datasheet.rst   Minocta clock PLL datasheet
.. ==============================================================================

Minocta datasheet
=================

1. Description
--------------

Minocta is an integer-N charge-pump PLL on ASAP7 at 0.7 V. It multiplies a
250 MHz reference by 16, 14 or 12 and delivers eight phases 45 degrees apart
at 4.0, 3.5 or 3.0 GHz. The oscillator is a four-stage ring of tail-less
pseudo-differential cells. Each ring output drives a differential-to-single
converter (dts) that restores 50% duty, and each converter drives one output
buffer and one tap buffer of the same size. Sixty-four bands of switched
capacitors set the coarse frequency and vctrl sets the fine frequency. A
current-steering pump with a unity-gain follower and a passive second-order
filter close the loop. The divider output is retimed by a flip-flop clocked
from a later ring phase, so the feedback edge is an oscillator edge.

All figures in this datasheet come from the xschem netlists with estimated
wire loads (schematic), from the same netlists with every wire load doubled
(doubled wires), or from the noise budget (model estimate). Each names its
run. No figure comes from an extracted layout, because nothing analog is
drawn.

2. Ports
--------

The core (spice/core.sp) has the ports in the following table. The control
inputs are static during a transistor loop run.

==============  =========  ===================================================
Port            Direction  Function
==============  =========  ===================================================
ref_in          in         250 MHz reference, fed through 50 ohm
band[5:0]       in         Oscillator band, 63 fastest
icp[5:0]        in         Pump code, current = code / 32 of nominal
cp_en           in         Pump enable; low steers both currents to the follower
preset          in         Holds vctrl at the level that psel picks
psel[1:0]       in         Preset level: 00 low, 01 middle, 10 high
div_rst         in         Divider reset, high while preset
div_sel[1:0]    in         Ratio: 00 16, 01 14, 10 12
ph[7:0]         out        Phases, ph(k) at 45k degrees, 10 fF load each
vctrl           inout      Control voltage, for observation
vdd, vss        supply     0.7 V plus or minus 5%
==============  =========  ===================================================

3. Blocks
---------

Each leaf is one xschem schematic, with the reason for each size beside the
device. The following table summarises the cells.

==============  =======  =====================================================
Cell            Devices  Design
==============  =======  =====================================================
ring_cell       22       NMOS input pair (48 fins), cross-coupled pair (32,
                         40 nm), fixed PMOS loads with their gates at vss
                         (24, 40 nm), slvt PMOS pull-up (8, 60 nm) and NMOS
                         current steal (8, 100 nm) on vctrl, 6 fF fixed and
                         six binary PMOS-switched capacitors (2.6 fF unit,
                         1.3 fF half unit) on each output
dts             12       Input inverters (8/16 fins) into a cross-coupled
                         pair (8/8), output inverter 9/24 with a dummy
phase_buffer    8        Four inverters, non-inverting, 4/4 fins first stage
                         and 32/28 fins last stage
divider         112      TSPC divide-by-2, then a self-correcting TSPC
                         Johnson counter by 8, 7 or 6 with latched select
retimer         11       TSPC flip-flop and output inverter, clocked on tap7
refbuf          4        Two inverters
pfd             62       Static flip-flops, reset through a NAND and three
                         inverters (about 40 ps)
charge_pump     75       Binary lvt legs, slvt steering switches, dummies
follower        23       Complementary input halves, class-A output stage
loop_filter     34       R, C1, C2 and three transmission-gate preset switches
bias            7        Pump current across a replica of two filter
                         resistors, set at a fraction of vdd; preset ladder
==============  =======  =====================================================

The vctrl part of the ring load is a slvt PMOS pull-up together with a long
NMOS current steal. No single device keeps strong inversion with 0.2 V of gate
drive at the top of the control window, but the two gains peak at opposite
ends. A band's gain varies by at most 1.43:1 at ss, 1.85:1 at tt and 2.29:1 at ff over the window (ring bench,
schematic), against the 2:1 of the oscillator plan
(doc/failures/ring-gain-ratio-ff.rst). The band capacitors are switched by
PMOS devices, so a higher band code is a faster band. The ring has no tail
source and no bias line, so no bias noise or settling reaches the frequency.

4. Loop parameters
------------------

The noise budget (doc/noise_budget.rst, ``make budget`` at tt, mode 0,
schematic) sized the filter in the following table. The values are written
to model/filter.spice, which the filter and the bias read.

=====================  ==============  =======================================
Parameter              Value           Source
=====================  ==============  =======================================
Band at 4.0 GHz        41              tt, middle-preset search
Kvco                   -2.88 GHz/V     tt, slope at the lock vctrl
Icp                    20 uA           code 32
R                      15.21 kohm      times rscale
C1                     5.695 pF        times cscale
C2                     293.6 fF        times cscale
Crossover              8.3 MHz         nominal loop gain
Phase margin           58.9 deg        with reference sampling and 40 ps delay
Jitter estimate        2.70 ps rms     10 kHz to 100 MHz, model estimate
=====================  ==============  =======================================

The budget sweeps the nominal crossover over the ends of the trim budget
(loop gain 0.79 to 1.24 of nominal) and the filter spreads of every corner.
Crossovers from 7.7 to 8.9 MHz keep 6 to 20 MHz and 55 degrees in every case.
The in-band noise meets the high-pass-shaped oscillator noise at 25 MHz,
above that range for any pump current from 10 to 59 uA, so the budget takes
the middle of the range, 8.3 MHz.

The bias sets the pump current so that Icp times filter_r is a fixed
fraction of vdd (0.30 V at 0.7 V), across a replica of two filter resistors.
The gain trim then sets the pump code from the measured oscillator gain,
so that Icp Kvco / N holds the value that TRIM gives (reset value 190, code
32 at tt in mode 0).

5. Results
----------

The following tables give the figures of the last whole sign-off run
(``signoff run signoff/minocta.toml``), except where a row names another run.
The loop bench uses the two-run form at every corner, because the whole loop
on transistors takes over 30 CPU minutes a corner (doc/failures/
loop-cpu-time.rst). Its settling run has the ring and dividers behavioural,
fitted to the corner's transistor tuning curve. Its transistor run starts in
lock with a 20 ps phase step and runs 32 reference cycles, and its last 16
cycles give the lock, frequency, spur and power figures. That run restarts
from the end state of a 70 ns pump-off run of the whole core, in which the
divider is held in reset and the reference low, so that the bias, the filter
and the ring have settled. Two short frequency runs from that state find the
lock point, and vctrl and C1 are moved there together before the release.
The two runs share no state and run side by side. A third thread measures
the blocks for the real-number model at the same corner, and the model then
runs from the transistor run's own start with the same phase step, so that
the two responses are compared edge by edge (model_agreement).

5.1 Closed loop
^^^^^^^^^^^^^^^

The closed-loop figures are given in the following table. All are from the
whole sign-off run of commit 85201a1 on the schematic netlists, the ss wire
scale 2 column from doubled wires. In that run the lock phase error at tt and
ss was paired with the wrong feedback edge at the end of the run
(doc/failures/loop-last-edge.rst). The tt and ss phase and frequency figures
below were read again from the same run's stored waveforms with the mended
measurement; the ff and ss wire scale 2 figures are those the run printed.

============================  ========  ========  ========  ==============  =======
Figure                        tt        ss        ff        ss, wires x2    Limit
============================  ========  ========  ========  ==============  =======
Band for 4.0 GHz              41        55        19        57
Settling run, phase error ps  1.84      6.44      2.77      8.23
Lock vctrl, transistors V     0.3676    0.3263    0.3652    0.3212
Transistor run, phase err ps  1.97      1.52      2.76      1.86            25
Frequency error ppm           24.8      18.2      39.7      14.3            100
Reference spur dBc            -71.5     -74.4     -67.7     -75.6           -32
Power mW                      2.95      1.93      4.82      1.97            12 (tt)
Model error, % of the step    2.52      4.20      13.07     14.50           20
============================  ========  ========  ========  ==============  =======

The settled pump-off state put the ring within 0.18% of 4.0 GHz at the vctrl
of the tuning curve, and after the move it ran within 10 ppm of 4.0 GHz with
the divider running. The lock transient at tt (vctrl and phase error at each
reference edge of both runs, with the model's phase error from the same
start) is in doc/plots/lock_transient.png. The converter output in that run
had 9 fins (section 5.3), which moves the output duty but not the loop.

``make loop-pullin`` ran the whole loop on transistors at tt for 100
reference cycles on the design of 85201a1, from the middle preset (0.350 V,
band 41, the ring at 4.051 GHz after a 70 ns pump-off run) with the
reference 250 ps after the first feedback edge. The phase error stayed
within 25 ps from 172 ns (43 cycles) after the step, and the last 16 cycles
gave 2.41 ps, 11.6 ppm, a spur of -79.6 dBc and 2.95 mW. The run took 111.8
CPU minutes on a machine shared with a whole sign-off run, and
doc/plots/lock_pullin.png gives its vctrl and phase error at each reference
edge.

5.2 Oscillator bands
^^^^^^^^^^^^^^^^^^^^

The ring bench runs every band at the two window ends and the three presets,
with the converters and buffers as loads. Its figures are given in the
following table (sign-off run of 85201a1, schematic, wire scale 1 and 2).
The tuning curves at tt, ss and ff are in doc/plots/tuning_curves.png.

=============  =========  ==========  ===========  ==========  ========  ==========  ========
Corner         Cover low  Cover high  Least        Overlap at  4.0 GHz   vctrl (V)   Largest
               (GHz)      (GHz)       overlap (%)  presets     band                  gain
                                                   (%)                               ratio
=============  =========  ==========  ===========  ==========  ========  ==========  ========
tt             1.47       7.90        86.7         84.1        41        0.370       1.85
tt, wires x2   1.44       7.48        86.8         84.3        42        0.349       1.79
ss             0.78       5.21        83.8         82.0        55        0.327       1.43
ss, wires x2   0.76       4.92        84.1         82.3        57        0.322       1.39
ff             2.65       11.99       88.3         85.3        19        0.365       2.29
ff, wires x2   2.59       11.41       88.4         85.3        21        0.384       2.18
=============  =========  ==========  ===========  ==========  ========  ==========  ========

The limits are a cover low of at most 3.0 GHz, a cover high of at least
4.0 GHz, an overlap of at least 10% and no start failure, and every corner
and wire scale had no start failure. At every corner 4.0 GHz lands in the
middle half of the control window. The largest step between adjacent bands
at the middle preset is 15.7 to 19.4% of the narrower band's span. The gain
ratio at ff misses the 2:1 of the oscillator plan (section 3).

5.3 Divider, phases and pump
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The following table gives the block benches' figures (schematic). The
divider figures come from the sign-off run of 85201a1. The phases figures
come from the phases bench at every corner and wire scale after the
converter output was set to 14 fins (doc/failures/phases-mismatch-fins.rst),
and the pump figures from the pfdcp bench at tt, ss and ff on the same
netlists.

===================================  ==================  ===================  =============
Figure                               Value               Run                  Limit
===================================  ==================  ===================  =============
Divider headroom                     at least 12.5%      divider, tt ss ff    at least 5%
Divider wrong-ratio starts           0                   divider, tt ss ff    0
Fastest band, fast window end        7.90, 5.21, 11.99   divider, tt ss ff
                                     GHz
Retimer setup, tap7                  49.9 to 65.9%       divider, tt ss ff    at least 25%
                                     period
Phase spacing, 30 samples            29.12 to 33.76 ps   phases, tt ss ff     28.25 to 34.25
Phase spacing, doubled wires         29.02 to 33.68 ps   phases, tt ss ff     28.25 to 34.25
Duty cycle, 30 samples               48.90 to 51.18%     phases, tt ss ff     48 to 52%
Duty cycle, doubled wires            48.66 to 50.94%     phases, tt ss ff     48 to 52%
Static phase error, 30 samples       10.11 to 14.67 ps   pfdcp, tt ss ff      at most 25
Code-32 pump current sigma           3.6 to 5.1%         pfdcp, tt ss ff
===================================  ==================  ===================  =============

The divider sweep stops at 12.5% above the fastest band, so its figure is a
lower bound. Static phase error is the worst sample: 11.75 ps at tt,
14.67 ps at ss and 10.11 ps at ff, with a sample sigma of 3.7 to 5.8 ps; the
nominal devices give at most 3.14 ps. With cp_en low the pump leaks at most
0.54 nA (ss). The code-32 current spreads 3.6 to 5.1% (one sigma over the
samples) against the 3% of the plan (doc/failures/pump-current-spread.rst).
Each pfdcp deck starts from a supply ramp held by .ic
(doc/failures/pfdcp-operating-point.rst).

5.4 Control logic and model
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The control logic (rtl/minocta_ctrl.sv, doc/control_logic.rst) is judged by
the logic bench, which closes the loop around the real-number model in
Icarus with the RTL as it is. The model bench (doc/model_bench.rst) measures
the blocks at its corner, applies the logic's search and trim, takes every
trim factor at its worst, and runs the noise budget and the model with the
logic in modes 0, 1 and 2. The following table gives their figures, each the
worst over the corners and modes it names, from one model-bench run at each
corner on commit 2cb64b6 (``signoff sim``).

===================================  =========================  ===============================  ============
Figure                               Value                      Run                              Limit
===================================  =========================  ===============================  ============
Logic bench failures                 0 of 44 cases              logic bench (RTL in the model)   0
Unknown outputs after reset          0                          logic bench, Icarus reset test   0
Crossover after trim                 6.57 to 10.65 MHz          model bench, tt ss ff, model     6 to 20
Phase margin after trim              55.5 deg (ss)              model bench, tt ss ff, model     at least 55
Jitter, worst mode                   2.93 ps (ss, mode 0)       model bench, model estimate      5, stretch 4
Cold start                           8.27 us                    model bench, model with the RTL  stretch 10
Relock after a 4-cycle kick          8.50 us                    model bench, model with the RTL  stretch 10
Mode change                          8.25 us                    model bench, model with the RTL  stretch 10
===================================  =========================  ===============================  ============

The following table gives the trim at each corner in mode 0. The count
difference is over 512 reference cycles between the low and the high preset.

======  ======  ===========  =========  =======  =================  ===========
Corner  Band    Count        Pump code  Icp uA   Nominal crossover  Jitter
                difference                       MHz                ps
======  ======  ===========  =========  =======  =================  ===========
tt      41      96           32         19.97    8.26               2.63
ss      56      93           33         16.10    8.12               2.93
ff      20      93           33         27.22    8.18               1.98
======  ======  ===========  =========  =======  =================  ===========

The pump current at code 32 follows vdd and the filter resistor's spread,
because the bias holds Icp times filter_r, so the loop gain holds. Every
mode calibrates at every corner, with count differences of 91 to 102. The
two gain windows take 4.2 us of each lock time and the loop settles in about
0.3 us after the release. The logic bench's lock times come from
tests/cases/model_tt.params, a parameter file of the first ring that the
logic bench keeps as its fixed test input; the model bench's come from each
corner's own measurements.

5.5 Planted faults
^^^^^^^^^^^^^^^^^^

Each planted fault is a patch in tests/faults that the sign-off applies to a
copy of the project, and the row named in the following table must fail on
that copy. The figures come from the fault runs of the sign-off run of
85201a1, at tt.

==============================  ====================================  ================  ==========================
Patch                           Slip                                  Row               Figure with the patch
==============================  ====================================  ================  ==========================
logic_window_short.patch        Lock window 63 reference cycles       logic_bench       35 of 44 cases fail
divider_select_swapped.patch    Second select latch wired to sel0     divider_start     11 wrong starts and
                                                                                        ratio changes
bias_pump_mirror_half.patch     Bias output mirror to the pump at     loop_bandwidth    lowest crossover 3.79 MHz,
                                32 fins in place of 64                                  Icp 10.2 uA at code 32
==============================  ====================================  ================  ==========================

6. Jitter budget
----------------

The model bench gives the jitter after trim at every corner and mode, with
the crossover that the trim sets. The following table gives its sources in
the worst mode of each corner, from one run of the bench at each corner on
commit 2cb64b6 (model estimate from device noise of the schematic netlists,
wire scale 1). The worst case is ss in mode 0, at 2.93 ps, and doc/plots/
phase_noise_by_source.png gives its phase noise by source.

================================  ==========  ==========  ==========
Source (ps rms)                   tt, mode 2  ss, mode 0  ff, mode 2
================================  ==========  ==========  ==========
Ring                              2.65        2.54        1.97
Charge pump, follower and bias    0.54        0.95        0.59
Filter resistor                   0.85        1.08        0.59
Reference                         0.12        0.12        0.13
Reference buffer and PFD          0.06        0.12        0.05
Retimer                           0.06        0.10        0.03
Converters and phase buffers      0.01        0.02        0.01
Total                             2.84        2.93        2.15
================================  ==========  ==========  ==========

The noise budget at tt, mode 0 (section 4, model estimate) gives 2.70 ps
with its crossover of 8.3 MHz, and doc/plots/noise_budget_sources.png gives
its spectrum. Against the architecture's jitter budget at tt in mode 0, the
ring gives 2.45 ps against its 1.8 ps share and the filter resistor 0.83 ps
against 0.6 ps. The pump side (0.78 ps with the reference buffer and PFD),
the retimer, the converters and buffers and the reference are inside their
shares. The total is inside the 5 ps limit and the 4 ps stretch at every
corner and mode, but above the budget's 2.2 ps. The ring would need about
1.9 times its power to reach its share, which the power budget allows
(section 7); this resize is not made.

7. Power
--------

The following table gives the power of each block at tt, 4.0 GHz, from the
phases bench (ring, converters and buffers, with the converter output at 14
fins) and the divider bench, schematic, wire scale 1. The whole loop's power
is the power row of section 5.1, 2.95 mW at tt and 4.82 mW at ff.

============================================  ==========  ===========
Block                                         Power (mW)  Share (mW)
============================================  ==========  ===========
Ring, 4 cells with band loads                 2.09        2.0
dts and phase buffers, 16 buffers             0.87        1.5
Divider and retimer                           0.006       0.2
refbuf, pfd, charge pump, follower, bias      not run     0.5
============================================  ==========  ===========

The ring is 4.5% over its 2.0 mW share of the architecture's budget, and
the converters, buffers and divider are under theirs. The pump side was not measured on its
own after the bias and pump repair. The whole loop at tt, 2.95 mW, is under
the 12 mW limit and the 8 mW stretch, and the ring's jitter share (section 6)
could take more of that margin.

8. CPU time
-----------

The following table gives the wall time of each bench in the last whole
sign-off run (``.ci/run`` on a clean clone of 85201a1), on 8 cores shared by
every bench and corner, with a load of 10 to 17 for most of the run, and the
ngspice CPU time that each bench prints. The maximum step is 1 ps, which the
ASAP7 models need (doc/failures/tool-asap7-timestep.rst). The spec check
took 130 minutes, and the whole run with the three planted faults 138
minutes. A make-loop-pullin run shared the machine throughout. The pfdcp
bench ran one ngspice process at a time then and timed out; run alone with
two at a time it took about 15 minutes a corner.

=========================  ================  ==================  ===========================
Bench and corner           Wall (min)        CPU (min)           Note
=========================  ================  ==================  ===========================
ring, tt / ss / ff         34 / 50 / 23      29.3 / 45.4 / 20.5  three runs at a time
ring, wires x2             25 / 29 / 15      25.7 / 39.5 / 18.6
phases, tt / ss / ff       22 / 20 / 23      13.3 / 12.6 / 13.6  30 samples, two at a time
phases, wires x2           11 / 12 / 9       10.6 / 11.0 / 10.9
divider, tt / ss / ff      6 / 8 / 4         5.5 / 6.8 / 3.8
pfdcp, tt / ss / ff        60 each           not printed         timed out at 27 of 31 runs
model, tt / ss / ff        8 each            7.0 / 7.4 / 7.5
loop, tt / ss / ff         118 / 113 / 119                       settling, transistor and
                                                                 model runs side by side
loop, ss wires x2          70                                    started 60 min into the run
logic                      under 1           0.4
=========================  ================  ==================  ===========================

The loop bench's transistor path is the longest: the band search, the 70 ns
pump-off run, the two frequency runs and the first-edge run, then the
32-cycle transistor run, about 70 CPU minutes at tt when it last ran alone
(on the first ring). The
whole transistor loop of the plan (80 cycles on transistors) would take over
an hour more a corner, which is why the two-run form is used. The run misses
the 75-minute bound and the 30-minute aim, which signoff/pending lists.

9. Bring-up
-----------

The loop was first closed with the oscillator and the dividers behavioural
(the settling run of the loop bench) and the reference buffer, PFD, pump,
follower, bias and filter on transistors. The transistor ring, converters,
buffers, divider and retimer were then added in one step. A first whole
transistor run of 20 reference cycles at tt, started from a band and vctrl
of an earlier ring sizing, ran at 3.5 GHz and pulled in toward 4.0 GHz with
vctrl driven below the window, which confirmed the loop's sign and the
feedback ratio. The blocks were not swapped in one at a time.
