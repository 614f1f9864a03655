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
ref_out         out        Reference to the logic's clk_ref, 81.5 fF load
fb_out          out        Retimed feedback to the logic's clk_fb, 12.6 fF load
vdd, vss        supply     0.7 V plus or minus 5%
==============  =========  ===================================================

ref_out and fb_out each come through a phase buffer of their own, so the
PFD's inputs see only that buffer's first stage. Their loads are the clock
pins of minocta_ctrl's flip-flops and 1 fF of route times wire_scale. A
yosys synthesis of rtl/ maps 174 flip-flops to clk_ref and 25 to clk_fb,
each a DFFASRHQNx1 with 0.463 fF on its clock pin in the ASAP7 RVT TT
Liberty. The loads in the table are at wire_scale 1.
spice/logic_clock_load.sp holds them (written by ``make logic-clock-load``),
and the loop, divider and pfdcp benches carry them. The IP top
rtl/top/minocta.sv joins minocta_ctrl and the core, whose black box
rtl/top/minocta_core.sv has the ports of the table in the order of the SPICE
subcircuit. ``make lint`` checks that every input of the logic and of the
core is driven by the other block or by a port of the top, and that the
logic's clocks come from ref_out and fb_out.

3. Blocks
---------

Each leaf is one xschem schematic, drawn with its devices in their topology
and joined by wires, with the reason for each size beside the device. The
large cells (divider, pfd, charge_pump, loop_filter) are drawn from a few
sub-cells, each with its own schematic and symbol and named after its cell
(charge_pump_nor), and netlisted into the leaf's netlist. tests/test_drawn_netlists.py
netlists every cell and compares it with its reference netlist in
tests/cases/netlists, the netlist of the cell before it was drawn. A flat
cell must match it byte for byte, and a cell drawn from sub-cells must be the
same circuit once flattened (scripts/flatten.py). The following table
summarises the cells.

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
loop_filter     81       R, C1, C2; a series gate that takes C1 apart from R
                         during preset; tap switches onto vctrl; a C1 buffer
                         of two complementary single-stage halves, on only
                         during preset
bias            7        Pump current across a replica of two filter
                         resistors, set at a fraction of vdd; preset ladder
==============  =======  =====================================================

The vctrl part of the ring load is a slvt PMOS pull-up together with a long
NMOS current steal. No single device keeps strong inversion with 0.2 V of gate
drive at the top of the control window, but the two gains peak at opposite
ends. A band's gain varies by at most 1.37:1 at ss, 1.75:1 at tt and
2.22:1 at ff over the window (ring bench in the sign-off run of section 5,
schematic), against the 2:1 of the oscillator plan
(doc/failures/ring-gain-ratio-ff.rst). The band capacitors are switched by
PMOS devices, so a higher band code is a faster band. The ring has no tail
source and no bias line, so no bias noise or settling reaches the frequency.

4. Loop parameters
------------------

The noise budget (doc/noise_budget.rst, ``make budget`` at tt, mode 0,
schematic, on commit 89bef2d with the pump_slope factor from 0.92) sized the filter in the following table. The
values are written to model/filter.spice, which the filter and the bias read.
C2 is the sized value less the rest of the vctrl node at the lock point
(14.08 fF: 12.61 fF of the ring's tuning gates with the ring running, 1.47 fF
of the pump's switches, the follower input and the filter's own switches).

=====================  ==============  =======================================
Parameter              Value           Source
=====================  ==============  =======================================
Band at 4.0 GHz        41              tt, middle-preset search
Kvco                   -2.88 GHz/V     tt, slope at the lock vctrl
Icp                    20 uA           code 32
R                      15.18 kohm      times rscale
C1                     5.433 pF        times cscale
C2                     266.0 fF        times cscale, 280.1 fF with the node
Crossover              8.3 MHz         nominal loop gain
Largest phase lead     8.72 MHz        1.05 times the crossover
Phase margin           58.7 deg        with reference sampling and 99.5 ps
                                       delay (40.5 front end, 59.0 feedback)
Jitter estimate        2.71 ps rms     10 kHz to 100 MHz, model estimate
=====================  ==============  =======================================

The budget sweeps the nominal crossover over the ends of the trim budget
(loop gain 0.73 to 1.24 of nominal, with the pump's charge slope at lock
taken as 0.92 to 1.00 of its DC current) and the filter spreads of every corner,
with the whole vctrl node and the feedback delay in the loop. It aims at
56 degrees, 1 degree over the limit. With C1/C2 = 19.4 and the filter's
largest phase lead at the crossover, no crossover keeps 56 degrees while the
lowest case keeps 6 MHz (doc/failures/model-vctrl-load-margin.rst). The
filter's largest lead is therefore placed above the crossover, where the
high-gain case lies. With the pump's slope in the gain spread no crossover
keeps 56 degrees in every case, and crossovers from 8.3 to 15.9 MHz keep 6
to 20 MHz. At 1.05 times the crossover the budget keeps 55.81 degrees at
worst (6.07 to 10.42 MHz), 0.19 degrees short of the reserve. The in-band noise meets the high-pass-shaped oscillator noise at
25 MHz, above that range for any pump current, so the budget takes the
crossover with the most margin, 8.3 MHz.

The bias sets the pump current so that Icp times filter_r is a fixed
fraction of vdd (0.30 V at 0.7 V), across a replica of two filter resistors.
The gain trim then sets the pump code from the measured oscillator gain,
so that Icp Kvco / N holds the value that TRIM gives (reset value 190, code
32 at tt in mode 0).

While preset is high, a 64-fin transmission gate in series with R opens.
The ladder tap that psel selects drives vctrl through a 4-fin switch and,
through a 2-fin switch, the input of a buffer whose two complementary
single-stage halves drive C1, with C1 as their feedback. The gain windows
open 62 ns after psel changes, and vctrl and C1 settle well before that
(worst time constant 8.6 ns, C1 at ss), so the counts read the ring at the
preset level. The buffer draws 443 uA at tt (323 at ss, 644 at ff) during
calibration and nothing in lock, where its nodes sit at the rails and its
switches are open. In lock the series gate adds about 0.8% to R. The
preset bench runs the bias, filter, pump with cp_en low, follower and four
static ring cells through the logic's preset sequence, and section 5.4
gives its figures.

5. Results
----------

Every figure in this section comes from one whole sign-off run: ``.ci/run``
on a clean clone of commit 4f19ecd, with an empty HOME on 8 cores, in which
39 of the 40 items of the spec check were met and the model gain ratio at ff
was not (section 5.1). The ring, phases and divider figures are the same as
those of the run of 297b07d, because none of those benches' circuits
changed; the pfdcp, preset, loop and model figures moved with the follower's
output source and the noise budget's new filter (section 4). Figures from a make target outside CI name that
target. The loop bench uses the two-run form at every corner, because the
whole loop on transistors takes over 30 CPU minutes a corner (doc/failures/
loop-cpu-time.rst). Its settling run has the ring and dividers behavioural,
fitted to the corner's transistor tuning curve, and runs at a 2 ps maximum
step (doc/failures/loop-cpu-cut.rst). Its transistor run starts in lock with
a 20 ps phase step and runs 32 reference cycles, and its last 16 cycles give
the lock, frequency, spur and power figures.

The transistor run restarts from the end state of a pump-off run of the
whole core, in which the divider is held in reset and the reference low.
The ring first starts for 3 ns with vctrl held at the core's port, and the
pump-off run then goes on with vctrl free until no node outside the held
divider, PFD and switched-off stacks drifts faster than 2 uV/ns, averaged
over whole ring periods. The ring's frequency is read from the tail of that
run, one frequency run and the first-edge run find the lock point, and
vctrl and C1 are moved there together before the release. The settling run
and the model's block measurements run beside the transistor run, and the
model then runs from the transistor run's own start with the same phase
step, so that the two responses are compared edge by edge
(model_agreement).

5.1 Closed loop
^^^^^^^^^^^^^^^

The closed-loop figures of the loop bench are given in the following table
(schematic, the last column doubled wires).

============================  ========  ========  ========  ==============  =======
Figure                        tt        ss        ff        ss, wires x2    Limit
============================  ========  ========  ========  ==============  =======
Band for 4.0 GHz              41        55        19        57
Pump-off run ns               16.0      11.0      27.8      11.0
Slowest drift at end uV/ns    0.85      1.58      0.31      0.81
Settling run, phase error ps  1.64      8.60      2.14      10.27
Lock vctrl, ring curve V      0.3715    0.3286    0.3661    0.3232
Ring on vctrl at lock fF      12.67     9.79      15.95     9.68
Transistor run, phase err ps  1.93      2.40      2.67      0.57            25
Frequency error ppm           23.6      9.6       41.2      6.9             100
Reference spur dBc            -70.6     -71.5     -67.1     -72.4           -32
Power mW                      3.01      1.97      4.89      2.02            12 (tt)
Pump side power mW            0.234     0.181     0.322     0.182
Pump slope at lock            0.948     0.961     0.925     0.952           0.92 to 1.00
Model error, % of the step    0.75      5.40      3.71      4.78            20
Model gain ratio              1.011     0.992     1.052     1.002           0.95 to 1.05
============================  ========  ========  ========  ==============  =======

The model gain ratio at ff, 1.052, is over its limit, and signoff/pending
lists it with its figure. The settling run is information only. The model
error stays under its 20% limit at every corner. The model's ring follows a
monotone cubic through each band's points, with the lock run's points in the
loop's band, so its gain at lock is the ring's local gain, and its filter is
fitted to the whole vctrl node at lock. Its pump gives the net charge of one
comparison that the loop bench measures at 14 phase errors with the core's
feedback path into the loop filter (zero charge at 1.25 ps at tt, and 0.88
of Icp times a +20 ps error), so its phase error falls as the transistors'
over the first four edges after the step, within 5% at tt and ss and 5.2% at
ff (doc/failures/model-gain-chord.rst). The pump side's power is the supply
power of the settling run's transistor blocks (reference buffer, PFD,
ref_out buffer, pump, follower, bias and filter) over its last 8 reference
cycles, and the pump slope is the charge curve's slope within 8 ps of its
zero over the DC current (doc/failures/pump-slope-trim.rst).
The lock transient at
tt (vctrl and phase error at each reference edge of both runs, with the
model's phase error from the same start) is in doc/plots/lock_transient.png,
drawn from this run by scripts/plot_lock.py.

``make loop-pullin`` ran the whole loop on transistors at tt for 100
reference cycles on the design of 85201a1, from the middle preset (0.350 V,
band 41, the ring at 4.051 GHz after a 70 ns pump-off run) with the
reference 250 ps after the first feedback edge. The phase error stayed
within 25 ps from 172 ns (43 cycles) after the step, and the last 16 cycles
gave 2.41 ps, 11.6 ppm, a spur of -79.6 dBc and 2.95 mW. The run took 111.8
CPU minutes on a machine shared with a whole sign-off run, and
doc/plots/lock_pullin.png gives its vctrl and phase error at each reference
edge. It has not been run since.

5.2 Oscillator bands
^^^^^^^^^^^^^^^^^^^^

The ring bench runs every band at the two window ends and the three presets
in stepped runs, with the eight converters as the ring's load and the phase
buffers left out (doc/failures/ring-cpu-cut.rst), and starts the slowest and
fastest bands from both common-mode states and a supply ramp. Its figures
are given in the following table (schematic, wire scale 1 and 2). The
tuning curves at tt, ss and ff are in doc/plots/tuning_curves.png, drawn from
this run by scripts/plot_tuning.py.

=============  =========  ==========  ===========  ==========  ========  ==========  ========
Corner         Cover low  Cover high  Least        Overlap at  4.0 GHz   vctrl (V)   Largest
               (GHz)      (GHz)       overlap (%)  presets     band                  gain
                                                   (%)                               ratio
=============  =========  ==========  ===========  ==========  ========  ==========  ========
tt             1.47       7.91        86.6         84.1        41        0.372       1.75
tt, wires x2   1.44       7.49        86.8         84.2        42        0.350       1.75
ss             0.78       5.21        83.8         82.0        55        0.329       1.37
ss, wires x2   0.76       4.93        84.1         82.3        57        0.324       1.36
ff             2.65       12.01       88.2         85.1        19        0.366       2.22
ff, wires x2   2.59       11.42       88.4         85.2        21        0.385       2.19
=============  =========  ==========  ===========  ==========  ========  ==========  ========

The limits are a cover low of at most 3.0 GHz, a cover high of at least
4.0 GHz, an overlap of at least 10% and no start failure, and every corner
and wire scale had no start failure. At every corner 4.0 GHz lands in the
middle half of the control window. The largest step between adjacent bands
at the middle preset is 15.8 to 19.4% of the narrower band's span. The gain
ratio at ff misses the 2:1 of the oscillator plan (section 3).

5.3 Divider, phases and pump
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The following table gives the block benches' figures (schematic, and
doubled wires where named).

===================================  ==================  ===================  =============
Figure                               Value               Run                  Limit
===================================  ==================  ===================  =============
Divider headroom                     at least 12.5%      divider, tt ss ff    at least 5%
Divider wrong-ratio starts           0                   divider, tt ss ff    0
Fastest band, fast window end        7.90, 5.21, 12.01   divider, tt ss ff
                                     GHz
Retimer setup, tap7                  49.9 to 65.9%       divider, tt ss ff    at least 25%
                                     period
Phase spacing, 30 samples            29.14 to 33.44 ps   phases, tt ss ff     28.25 to 34.25
Phase spacing, doubled wires         28.93 to 33.44 ps   phases, tt ss ff     28.25 to 34.25
Duty cycle, 30 samples               48.90 to 51.18%     phases, tt ss ff     48 to 52%
Duty cycle, doubled wires            48.66 to 50.95%     phases, tt ss ff     48 to 52%
Static phase error, 30 samples       7.56 to 12.22 ps    pfdcp, tt ss ff      at most 25
Code-32 pump current sigma           3.6 to 5.1%         pfdcp, tt ss ff
===================================  ==================  ===================  =============

The divider sweep stops at 12.5% above the fastest band, so its figure is a
lower bound. The divider bench's retimer drives the fb_out buffer with the
logic's clock load as well as the PFD's input. At tt every divider and
retimer figure is unchanged by that load (retimer setup 59.69% and hold
32.06% of a period, run of 1695146, schematic netlists), and the divider
and retimer draw 6.53 uW against 6.48 uW. Every phases sample is retuned to 4.0 GHz within 0.2% before
it is measured, which the bench did not do before, so the spacing figures
moved by up to 0.57 ps (doc/failures/phases-cpu-cut.rst). Static phase
error is the worst sample: 9.37 ps at tt, 12.22 ps at ss and 7.56 ps at
ff. With cp_en low the pump leaks at most 0.65 nA (ss). The code-32 current
spreads 3.6 to 5.1% (one sigma over the samples) against the 3% of the plan
(doc/failures/pump-current-spread.rst). Each pfdcp deck settles from a short
supply ramp held by .ic, and every mismatch sample starts from the nominal
devices' settled state (doc/failures/pfdcp-cpu-cut.rst). In the code-32
current run of mismatch seed 11 the follower oscillated while the pump drew
from vrep, until its output source was doubled
(doc/failures/follower-sink-stability.rst).

The pfdcp bench now takes its feedback from a tap buffer and the retimer, as
in the core, where it took a second copy of the reference buffer, and both
PFD inputs drive their buffers to the logic with its clock load. Its offsets
are those at the PFD inputs, with the nominal devices' feedback path skew
(24.6 ps at tt, 33.2 at ss, 18.9 at ff) in place of the skew by which the
tap clock leads. The static phase error fell from 11.72 to 9.73 ps at tt
with it, and the bench takes 9.6 to 10.4 CPU minutes a corner against 8.4
before. Its supply ramp now ends with one clock cycle, so that every PFD starts
reset although the retimer powers up in any state (doc/failures/pfdcp-
retimer-ramp.rst).

5.4 Control logic and model
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The control logic (rtl/minocta_ctrl.sv, doc/control_logic.rst) is judged by
the logic bench, which closes the loop around the real-number model in
Icarus with the RTL as it is, and by the flow bench, which places and routes
it with the kit's stock OpenROAD flow and times the routed layout at the
kit's slow and fast Liberty corners (doc/control_logic.rst, section 7, flow
bench run by signoff sim on 832834f). The model bench (doc/model_bench.rst) measures
the blocks at its corner, applies the logic's search and trim, takes every
trim factor at its worst, and runs the noise budget and the model with the
logic in modes 0, 1 and 2. The following table gives their figures, each the
worst over the corners and modes it names.

===================================  =========================  ===============================  ============
Figure                               Value                      Run                              Limit
===================================  =========================  ===============================  ============
Logic bench failures                 0 of 44 cases              logic bench (RTL in the model)   0
Unknown outputs after reset          0                          logic bench, Icarus reset test   0
Route violations, logic's layout     0                          flow bench, stock OpenROAD flow  0
Setup slack, slow and fast           0.240 ns (slow)            flow bench, 5% derate            at least 0
Hold slack, slow and fast            0.021 ns (fast)            flow bench, 5% derate            at least 0
Crossover after trim                 6.16 to 10.72 MHz          model bench, tt ss ff, model     6 to 20
Phase margin after trim              55.53 deg (ss)             model bench, tt ss ff, model     at least 55
Model slope at lock over the ring's  1.0000                     model bench, tt ss ff, model     0.97 to 1.03
Jitter, worst mode                   2.95 ps (ss)               model bench, model estimate      5, stretch 4
Preset count error                   0.0003 counts              preset bench, tt ss ff and ss    at most 1
                                                                with doubled wires, schematic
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
tt      41      96           32         19.97    8.34               2.63
ss      56      93           33         16.10    8.22               2.92
ff      19      93           34         27.22    8.22               1.99
======  ======  ===========  =========  =======  =================  ===========

The pump current at code 32 follows vdd and the filter resistor's spread,
because the bias holds Icp times filter_r, so the loop gain holds. Every
mode calibrates at every corner, with count differences of 92 to 102. The
two gain windows take 4.2 us of each lock time and the loop settles in about
0.3 us after the release. The logic bench's lock times come from
tests/cases/model_tt.params, a parameter file of the first ring that the
logic bench keeps as its fixed test input; the model bench's come from each
corner's own measurements. The model bench fits each mode's filter to the whole vctrl admittance
at its lock point and adds the measured delay from the ring edge to fb at
the PFD to the loop delay. The following table gives them with the worst
margin at each corner, each the largest or the worst over the modes.

======  =================  ==================  ===============
Corner  vctrl beside the   Feedback delay ps   Worst margin
        filter cell fF                         deg
======  =================  ==================  ===============
tt      14.33              63.04               57.47
ss      11.70              80.80               56.24
ff      18.61              50.71               56.37
======  =================  ==================  ===============

The preset bench (benches/preset.py) runs the bias, loop_filter, pump with
cp_en low, follower and four static ring cells through the logic's preset
sequence and counts each gain window through the kept band's tuning curve.
The following table gives its figures (schematic, the last row doubled
wires).

=============  ===========  ========  ==========  ============  ===========
Corner         Count error  Time      Count       C1 at         Buffer
               (counts)     constant  difference  release (mV)  current
                            (ns)                                (uA)
=============  ===========  ========  ==========  ============  ===========
tt             0.0002       6.08      96.07       -1.56         443
ss             0.0002       9.22      93.16       -2.41         323
ff             0.0002       3.90      92.69       -1.18         644
ss, wires x2   0.0002       9.26      91.22       -2.41         323
=============  ===========  ========  ==========  ============  ===========

5.5 Planted faults
^^^^^^^^^^^^^^^^^^

Each planted fault is a patch in tests/faults that the sign-off applies to a
copy of the project, and the row named in the following table must fail on
that copy. The figures come from the fault runs of the same sign-off run.

==============================  ====================================  ================  ==========================
Patch                           Slip                                  Row               Figure with the patch
==============================  ====================================  ================  ==========================
logic_window_short.patch        Lock window 63 reference cycles       logic_bench       35 of 44 cases fail
divider_select_swapped.patch    Second select latch wired to sel0     divider_start     11 wrong starts and
                                                                                        ratio changes at every
                                                                                        corner
bias_pump_mirror_half.patch     Bias output mirror to the pump at     loop_bandwidth    lowest crossover 3.56,
                                32 fins in place of 64                                  3.41 and 3.81 MHz at tt,
                                                                                        ss and ff; Icp 10.2 uA at
                                                                                        code 32 (tt)
flow_gray_bound_ns.patch        Gray crossing's bound written in ns   flow_setup        setup slack -0.153 ns
                                (0.998) in the ps constraints                           slow, -0.066 fast (flow
                                                                                        bench on 605ec46)
==============================  ====================================  ================  ==========================

With the bias fault at ff the model with the logic declares no lock in any
mode, so that copy has no lock-time figures. The cause has not been
investigated.

5.6 Crossings
^^^^^^^^^^^^^

The following table gives each block bench's worst figure at the four
crossings of the specification's ranges against its row, beside the tt, ss
and ff figures of the whole sign-off run of f365613 (make crossings of
a857443, schematic netlists, wire scale 1). Its ring, divider, pfdcp and
preset runs were made on 08e7e83, whose benches and cells are the same.

==================  ========================  ======  ======  ======  ===================  ===================  ===================  ===================
Row                 Limit                     tt      ss      ff      ss_cold              ff_hot_low           ss_fast_passives     ff_slow_passives
==================  ========================  ======  ======  ======  ===================  ===================  ===================  ===================
range_low           <= 3 GHz                  1.468   0.7766  2.65    1.227 met            1.562 met            0.9115 met           2.3 met
range_high          >= 4 GHz                  7.906   5.211   12.01   6.24 met             8.556 met            5.606 met            11.3 met
band_overlap        >= 10 %                   86.63   83.75   88.17   85.6 met             84.56 met            84.36 met            87.71 met
phase_spacing       >= 28.25 and <= 34.25 ps  33.31   33.44   29.46   29.07 met            33.35 met            29.07 met            29.36 met
duty_cycle          >= 48 and <= 52 %         51.16   51.18   51.03   51.31 met            51.23 met            51.29 met            51.12 met
divider_headroom    >= 5 %                    12.5    12.5    12.5    12.5 met             12.5 met             12.5 met             12.5 met
divider_start       <= 0                      0       0       0       0 met                0 met                0 met                0 met
static_phase_error  <= 25 ps                  9.731   12.79   7.776   12.68 met            10.61 met            13.56 met            12.35 met
loop_bandwidth      >= 6 and <= 20 MHz        6.359   6.161   6.612   5.247 missed         6.587 met            6.262 met            6.306 met
phase_margin        >= 55 deg                 57.48   56.28   56.78   56.48 met            56.78 met            56.54 met            55.84 met
jitter              <= 5 ps                   2.914   2.976   2.207   2.945 met            3.226 met            3.104 met            2.306 met
jitter_stretch      <= 4 ps                   2.914   2.976   2.207   2.945 met (stretch)  3.226 met (stretch)  3.104 met (stretch)  2.306 met (stretch)
cold_start          <= 10 us                  8.266   8.01    8.266   8.01 met (stretch)   8.01 met (stretch)   8.266 met (stretch)  8.254 met (stretch)
relock              <= 10 us                  8.5     8.244   8.5     8.5 met (stretch)    8.5 met (stretch)    8.5 met (stretch)    8.5 met (stretch)
mode_change         <= 10 us                  8.252   7.996   8.252   7.996 met (stretch)  8.252 met (stretch)  8.252 met (stretch)  8.252 met (stretch)
ring_start          <= 0                      0       0       0       0 met                0 met                0 met                0 met
model_slope         >= 0.97 and <= 1.03       1       1       1       1 met                1 met                1 met                1 met
preset_count        <= 1 counts               0.0002  0.0002  0.0002  0.0002 met           0.0001 met           0.0006 met           0.0002 met
==================  ========================  ======  ======  ======  ===================  ===================  ===================  ===================

The crossings are defined in signoff/crossings.toml as given in the
following table. Each takes its wire scale, mismatch samples and phase step
from its base corner, and runs outside CI with MINOCTA_CORNER set to its
name.

================  =======  =======  ===========  ======  ======
Crossing          Process  vdd (V)  Temperature  rscale  cscale
================  =======  =======  ===========  ======  ======
ss_cold           ss       0.665    -40 C        1.2     1.1
ff_hot_low        ff       0.665    125 C        0.8     0.9
ss_fast_passives  ss       0.665    125 C        0.8     0.9
ff_slow_passives  ff       0.735    -40 C        1.2     1.1
================  =======  =======  ===========  ======  ======

The model bench stands for the loop, because the loop bench on transistors
is not a short bench. Every block works at every crossing, and every row is
met there but loop_bandwidth at ss_cold. Its lowest crossover after trim is
5.25 MHz in mode 1 in that table (make crossings of a857443), and 5.18 MHz
in the model bench run again at ss_cold on aad5ce9 with the present filter,
where the ring locks 47 mV above the middle preset on a tuning curve that
bends more in the cold than at any locked corner. signoff/pending lists it
(doc/failures/crossing-ss-cold-bandwidth.rst). The table's other figures
were not run again with the present filter and follower.
Two bench faults were found on the way and mended without a change to any
circuit. The phases bench stopped at ss_cold on a sample whose rise fell on
the start of its window (doc/failures/phases-window-edge.rst), and the model
bench's filter fit stopped at the two hot crossings with fast passives on
the preset switches' leakage (doc/failures/model-filter-leak-hot.rst). The
benches took 154.4 CPU minutes of ngspice for the 24 runs.

6. Doubled wires
----------------

Nothing analog is drawn, so the parasitic check runs the benches again with
every wire load doubled (wire_scale 2: 0.3 fF on every net inside a leaf and
2 fF on every net between blocks), and the following table gives each margin
at wire scale 1 (x1) and 2 (x2) at each corner, with the move of each figure
in parentheses and whether its row holds at wire scale 2.

=============================  ======  ===============  ======  ==============  ======  ===============  ======  ==============  ============
Figure                         Run     Limit            tt x1   tt x2           ss x1   ss x2            ff x1   ff x2           Holds
=============================  ======  ===============  ======  ==============  ======  ===============  ======  ==============  ============
Band for 4.0 GHz               ring                     41      42 (+1)         55      57 (+2)          19      21 (+2)
vctrl at 4.0 GHz, % of window  ring    25 to 75         57      50 (-7)         49      47 (-2)          50      55 (+6)         yes
Cover low GHz                  ring    at most 3.0      1.47    1.44 (-0.03)    0.78    0.76 (-0.01)     2.65    2.59 (-0.06)    yes
Cover high GHz                 ring    at least 4.0     7.91    7.49 (-0.42)    5.21    4.93 (-0.29)     12.01   11.42 (-0.60)   yes
Least overlap %                ring    at least 10      86.6    86.8 (+0.2)     83.8    84.1 (+0.3)      88.2    88.4 (+0.2)     yes
Kvco at lock, mode 0, MHz/V    model                    2875    2714 (-161)     2993    2958 (-35)       2517    2605 (+88)
Phase spacing, least ps        phases  at least 28.25   29.21   29.14 (-0.07)   29.14   28.93 (-0.21)    29.46   29.48 (+0.02)   yes
Phase spacing, greatest ps     phases  at most 34.25    33.31   33.29 (-0.02)   33.44   33.44 (+0.01)    33.01   33.02 (+0.01)   yes
Duty cycle, least %            phases  at least 48      48.90   48.72 (-0.18)   48.98   48.66 (-0.32)    49.03   48.94 (-0.09)   yes
Duty cycle, greatest %         phases  at most 52       51.16   50.94 (-0.23)   51.18   50.82 (-0.35)    51.03   50.95 (-0.08)   yes
Static phase error ps          pfdcp   at most 25       9.37    not run again   12.22   not run again    7.56    not run again   yes at x1
Lock phase error ps            loop    at most 25       1.93    not run again   2.40    0.57 (-1.83)     2.67    not run again   yes
Frequency error ppm            loop    at most 100      23.6    not run again   9.6     6.9 (-2.7)       41.2    not run again   yes
Reference spur dBc             loop    at most -32      -70.6   not run again   -71.5   -72.4 (-0.9)     -67.1   not run again   yes
Power mW                       loop    at most 12 (tt)  3.01    not run again   1.97    2.02 (+0.05)     4.89    not run again   yes
Model error, % of the step     loop    at most 20       0.75    not run again   5.40    4.78 (-0.62)     3.71    not run again   yes
Model gain ratio               loop    0.95 to 1.05     1.011   not run again   0.992   1.002 (+0.010)   1.052   not run again   no at ff x1
Preset count error             preset  at most 1        0.0002  not run         0.0003  0.0003 (0.0000)  0.0002  not run         yes
Crossover, lowest MHz          model   at least 6       6.38    6.38 (0.00)     6.16    6.16 (0.00)      6.31    6.26 (-0.05)    yes
Crossover, highest MHz         model   at most 20       10.38   10.38 (0.00)    10.03   10.02 (-0.01)    10.72   10.72 (0.00)    yes
Phase margin deg               model   at least 55      56.80   56.70 (-0.10)   55.53   55.42 (-0.11)    55.65   55.55 (-0.10)   yes
Jitter ps                      model   at most 5        2.83    2.63 (-0.20)    2.95    2.80 (-0.15)     2.23    2.10 (-0.13)    yes
Cold start us                  model   stretch 10       8.27    8.27 (0.00)     8.01    8.27 (+0.26)     8.27    8.27 (0.00)     yes, stretch
=============================  ======  ===============  ======  ==============  ======  ===============  ======  ==============  ============

The x1 figures come from the whole sign-off run of section 5 (4f19ecd,
schematic, and model for the model bench). The x2 figures of the ring,
phases, preset and model benches and of the loop bench at ss come from the
same run (doubled wires). The loop bench at tt and ff and the pfdcp bench
with doubled wires ran only on earlier circuits (``make wires2``, before the
follower's output source was doubled and the filter resized), so their x2
figures are not given here; the static phase error then grew by 1.9 ps at
tt, 3.5 at ss and 2.4 at ff. The divider bench is not run with doubled
wires. The vctrl window position is the ring bench's check that 4.0 GHz lies in the
middle half of the window. It is not a row.

Doubled wires slow the ring by about 5% at the top of its range and 2% at
the bottom, so 4.0 GHz lands one or two bands higher at each corner and
vctrl stays in the middle half of the window. The trim measures the gain
again, so the crossovers move by 0.04 MHz at most. The phase margin loses
0.09 degrees, because the longer feedback path adds to the loop delay (the
largest over the modes goes from 63 to 76 ps at tt, 81 to 99 ps at ss and 51
to 59 ps at ff). These delays include the core's wires between blocks, which
the delay deck of the earlier run of f365613 left out
(doc/failures/model-feedback-wires.rst). The jitter falls by 0.1 to 0.2 ps,
mostly in the ring's part, and the lock times stay within 8.0 to 8.5 us.
Every row in the table holds at wire scale 2, with the least margin left in
the phase margin at ss (1.15 degrees) and the duty cycle at ss (0.66%). The
model gain ratio at ss with doubled wires is 1.017.

The model's ring table, measured with doubled wires, lies within 38 ppm of
the whole core's ring at the loop bench's lock point at every corner, as at
wire scale 1. The logic's counts start at any phase of the feedback clock,
so each reads as the bench's count or one more, and where a bracketing
pair's counts add up to 127 or 128 the logic can keep either band. The model
bench therefore gives bandwidth, margin and jitter as the worst over every
band and code that the logic can end on, and it fails if the model with the
logic lands outside that set (doc/failures/model-trim-count-phase.rst).

The pfdcp bench's feedback path, through the tap buffer and the retimer,
takes 72 ps at ss with doubled wires, beyond what its edge check allowed
(doc/failures/pfdcp-feedback-path-guard.rst). Static phase error grows by
1.9 ps at tt, 3.5 at ss and 2.4 at ff. The worst sample at tt and ff is seed
11, whose follower oscillated in its code-32 current run in those runs,
before its output source was doubled (section 5.3).

7. Jitter budget
----------------

The model bench gives the jitter after trim at every corner and mode, with
the crossover that the trim sets, as the worst over every band and code that
the logic can end on. The following table gives its sources in the worst
case of each corner (model estimate from device noise of the schematic
netlists, wire scale 1, whole sign-off run of 4f19ecd). The worst case is ss
in mode 0 on band 56 with code 32, at 2.95 ps, and
doc/plots/phase_noise_by_source.png gives its phase noise by source, drawn
from this run's model bench at ss by scripts/plot_worst_jitter.py.

================================  ==========  ==========  ==========
Source (ps rms)                   tt, mode 2  ss, mode 0  ff, mode 2
                                  band 31     band 56     band 4
================================  ==========  ==========  ==========
Ring                              2.64        2.55        2.07
Charge pump, follower and bias    0.54        0.97        0.59
Filter resistor                   0.85        1.10        0.57
Reference                         0.12        0.12        0.12
Reference buffer and PFD          0.07        0.12        0.04
Retimer                           0.06        0.10        0.03
Converters and phase buffers      0.01        0.02        0.01
Total                             2.83        2.95        2.23
================================  ==========  ==========  ==========

The noise budget at tt, mode 0 (section 4, model estimate) gives 2.71 ps
with its crossover of 8.3 MHz, and doc/plots/noise_budget_sources.png gives
its spectrum. Against the architecture's jitter budget at tt in mode 0, the
ring gives 2.45 ps against its 1.8 ps share and the filter resistor 0.83 ps
against 0.6 ps. The pump side (0.79 ps with the reference buffer and PFD),
the retimer, the converters and buffers and the reference are inside their
shares. The total is inside the 5 ps limit and the 4 ps stretch at every
corner and mode, but above the budget's 2.2 ps. The ring would need about
1.9 times its power to reach its share, which the power budget allows
(section 8); this resize is not made.

8. Power
--------

The following table gives the power of each block at tt, 4.0 GHz, from the
phases bench (ring, converters and buffers), the divider bench and the loop
bench's settling run (the pump side), schematic, wire scale 1, in the
sign-off run of section 5. The whole loop's power is the power row of
section 5.1, 3.01 mW at tt and 4.89 mW at ff.

==================================================  ==========  ===========
Block                                               Power (mW)  Share (mW)
==================================================  ==========  ===========
Ring, 4 cells with band loads                       2.09        2.0
dts and phase buffers, 16 buffers                   0.87        1.5
Divider and retimer                                 0.006       0.2
refbuf, pfd, ref_out buffer, pump, follower, bias   0.234       0.5
==================================================  ==========  ===========

The ring is 4.5% over its 2.0 mW share of the architecture's budget, and
the converters, buffers, divider and pump side are under theirs. The pump
side's figure includes the follower's doubled output source. The whole loop
at tt, 3.01 mW, is under the 12 mW limit and the 8 mW stretch, and the
ring's jitter share (section 7) could take more of that margin.

9. Area
-------

The area is given as information only. The logic's comes from the flow
bench, 201.1 um^2 of standard cells in a routed core of 445.8 um^2
(doc/control_logic.rst, section 7.3). Nothing analog is drawn, so the analog
blocks' area is an estimate from their fins and capacitors, made by
scripts/block_area.py from the schematic netlists of the core at nominal
passives. Each fin takes one 27 nm fin pitch by twice its gate length plus a
34 nm contacted gap, and each capacitor 1 um^2 for every 2 fF, a density
assumed here because the kit has no capacitor device. Routing, wells and the
resistors are left out. The following table gives the estimate for every
leaf cell, times its instances in the core.

=============  =========  =======  ======  ===============  ===========  ============  ===========
Cell           Instances  Devices  Fins    Device area um2  C (pF)       C area um2    R (kohm)
=============  =========  =======  ======  ===============  ===========  ============  ===========
ring_cell      4          88       1968    6.64             0.703        351.6         0.00
dts            8          96       1248    3.64             0.000        0.0           0.00
phase_buffer   18         144      2070    6.04             0.000        0.0           0.00
divider        1          112      141     0.41             0.000        0.0           0.00
retimer        1          11       13      0.04             0.000        0.0           0.00
refbuf         1          4        15      0.04             0.000        0.0           0.00
pfd            1          62       138     0.41             0.000        0.0           0.00
charge_pump    1          75       1024    32.72            0.000        0.0           0.00
follower       1          23       280     1.12             0.020        10.0          3.00
loop_filter    1          71       709     3.26             5.933        2966.7        19.80
bias           1          7        224     8.01             0.050        25.0          161.60
Total                     693      7830    62.32            6.707        3353.3
=============  =========  =======  ======  ===============  ===========  ============  ===========

The loop filter's C1 (5.7 pF) takes nearly all of the estimate, about
2.8e3 um^2 at the assumed density, against about 62 um^2 of devices in all.

10. CPU time
------------

The whole sign-off run of section 5 (``.ci/run`` on a clean clone of
4f19ecd, 8 cores, empty HOME) took 64.6 minutes and 428.5 CPU minutes, as
CI printed at its end, against the budget of 60 minutes and 400 CPU minutes
and the aim of 300. The spec check took 54.0 minutes and the four planted
faults 10.2 minutes after it. Both are over the budget, though under the
75 minutes allowed for the flow's run, and the specification's aim of
30 minutes for CI is not met, which signoff/pending lists.

signoff runs eight bench runs at a time in the order of the rows, so the
loop bench at ss with doubled wires is dispatched only when twelve of the
runs at wire scale 1 have finished (21.2 minutes into the spec check in
the earlier whole run of f365613), and
its transistor path is the critical path of the whole run. Every bench
therefore runs its ngspice runs at niceness 10, except the loop bench's
transistor path, which runs at normal priority, and the loop bench's
settling run and model blocks, which run at niceness 19 beside it. The
maximum step is 1 ps, which the ASAP7 models need
(doc/failures/tool-asap7-timestep.rst), except in the loop's settling run
(2 ps). Each cut is described in its own note: doc/failures/loop-cpu-cut.rst,
ring-cpu-cut.rst, phases-cpu-cut.rst and pfdcp-cpu-cut.rst.

The following table gives, for every bench run of that sign-off run, the
CPU minutes of its ngspice and Icarus runs (the figure cpu_minutes that the
bench prints) and its longest chain (chain_cpu_minutes, the largest CPU sum
over runs that ran one after another). For a fault the chain is its longest
corner. Wall and start times were not collected for this run. CPU times are
inflated by the two threads of each core, which the loaded machine shares.

==============================  ======  =======
Bench and corner                CPU     Longest
                                (min)   chain
==============================  ======  =======
loop, tt                         43.32    35.76
loop, ss                         40.42    32.82
loop, ff                         46.24    38.75
loop, ss, wires x2               38.66    28.83
ring, tt                         10.08     5.27
ring, ss                         16.44     8.63
ring, ff                          6.89     3.67
ring, tt, wires x2                9.16     4.85
ring, ss, wires x2               14.89     7.87
ring, ff, wires x2                6.11     3.24
phases, tt                        6.25     4.09
phases, ss                        6.09     3.97
phases, ff                        6.11     4.00
phases, tt, wires x2              5.13     3.34
phases, ss, wires x2              5.27     3.59
phases, ff, wires x2              5.69     3.83
divider, tt                       3.61     1.96
divider, ss                       4.82     2.61
divider, ff                       2.93     1.51
pfdcp, tt                        12.00     6.22
pfdcp, ss                        11.80     6.11
pfdcp, ff                        12.23     6.41
preset, tt                        3.57     2.81
preset, ss                        3.62     2.78
preset, ff                        3.61     2.81
preset, ss, wires x2              3.79     2.97
model, tt                         7.69     4.93
model, ss                         8.16     4.97
model, ff                         8.27     4.77
model, tt, wires x2               7.55     4.47
model, ss, wires x2               7.17     4.72
model, ff, wires x2               9.58     5.45
logic                             1.05     1.05
flow                              6.39     6.39
fault, model tt / ss / ff        22.37     4.82
fault, divider tt / ss / ff      11.27     2.56
fault, flow bench                 6.98     6.98
fault, logic bench                1.56     1.56
Total                            426.8
==============================  ======  =======

The loop bench's longest chain, its transistor path (band search, bias
point, ring start, pump-off runs, lock point, first edge and the 32-cycle
run), took 35.8, 32.8 and 38.8 CPU minutes at tt, ss and ff and 28.8 at ss
with doubled wires, under the 45 minutes of the plan. The settling run and
the model's blocks ran beside it. The ring bench at ss
(16.4 and 14.9 CPU minutes) is over the 8 minutes of the plan, because its
320 readings alone need about 250 ns of simulated time at the 1 ps step
(doc/failures/ring-cpu-cut.rst). The circuits of the ring, phases, divider,
pfdcp and preset benches are plain decks (section 12), and Python runs them
because each bench passes values from one run to the next (band and vctrl
searches, the lock point, the retune of each sample).

11. Bring-up
------------

The loop was first closed with the oscillator and the dividers behavioural
(the settling run of the loop bench) and the reference buffer, PFD, pump,
follower, bias and filter on transistors. The transistor ring, converters,
buffers, divider and retimer were then added in one step. A first whole
transistor run of 20 reference cycles at tt, started from a band and vctrl
of an earlier ring sizing, ran at 3.5 GHz and pulled in toward 4.0 GHz with
vctrl driven below the window, which confirmed the loop's sign and the
feedback ratio. The blocks were not swapped in one at a time.

12. Bench decks
---------------

The circuit of each bench is a plain ngspice deck under benches/, which the
bench's Python fills and runs. A deck includes corner.spice from the folder
it runs in, which holds the corner's header, the filter parameters and the
cells. Its settings are .param lines whose values run by hand at tt. The
bench sets those values for its corner and run, and it may point a named
.include at a stimulus file that it writes in its run folder, but it changes
nothing else in the deck. Each deck writes its data to ``$data``, which the
bench names on the ngspice command line and which otherwise defaults to the
deck's own name.

A deck is run by hand from a folder that holds the corner's include file and
.spiceinit, which ``make decks`` writes:

.. code-block:: sh

   make decks CORNER=tt
   cd build/decks/tt && ngspice ../../../benches/divider/retimer.cir

12.1 Oscillator decks
^^^^^^^^^^^^^^^^^^^^^

The oscillator runs of the ring, preset, divider and loop benches and of the
noise budget are the ngspice decks in benches/ring given in the following
table. Each deck runs by hand at tt with the values of its .param lines, and
the bench sets those values for each of its runs.

=======================  ==============================================  ======================
Deck                     Circuit                                         Set by the bench
=======================  ==============================================  ======================
stepped_unbuffered.cir   Ring and converters, band and vctrl stepped     stop, steps
                         (the ring bench's tuning curves)
stepped.cir              clockgen with 10 fF on each phase, band and     stop, sense, steps
                         vctrl stepped (preset, divider and loop
                         benches, noise budget)
start.cir                Ring and converters from a common-mode state    stop, vctrl, bit5 to
                                                                         bit0, even, odd,
                                                                         offset
start_ramp.cir           Ring and converters on a supply ramp            stop, vctrl, bit5 to
                                                                         bit0
=======================  ==============================================  ======================

The steps are B sources of vctrl and the six band bits. A bench writes them
for each run as NAME_steps.sp in its run folder, and benches/ring/steps.sp
holds those of the band 63 anchor run at tt. clockgen_unbuffered.sp is
clockgen with its phase buffers left out, and a test compares it with the
clockgen netlist. A deck is run by hand as follows, and writes its data
(here start.dat) in build/decks/tt::

    make decks CORNER=tt
    cd build/decks/tt && ngspice ../../../benches/ring/start.cir

With their own values, stepped_unbuffered.cir and start.cir are the ring
bench's runs anchor63 and start_b00_224mv_common_mode_high_low at tt.

A value in braces reaches ngspice as numparam writes it, with 16 digits,
and can read back one bit away from the same number written out (vdd in a
supply source, the stop time of .tran). The runs of these decks therefore
differ from those of the decks that the benches wrote into their run
folders before, by about 1e-9 in a phase frequency and up to 5 uV on a
start-up waveform. Every figure of the ring and preset benches at tt
(schematic netlists, wire scale 1, commit f085f7b) is the same to its last
printed digit as in the sign-off run of section 5.

12.2 Divider and preset decks
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The following table gives the decks of the divider and preset benches and
what each bench sets in them.

============================  ==============================  ==========================================
Deck                          Filled by                       Set by the bench
============================  ==============================  ==========================================
benches/divider/headroom.cir  divider.py, headroom_deck       sel1, sel0, release, stop, and the clock
                                                              steps in headroom_clock.spice
benches/divider/chain.cir     divider.py, chain_deck          period, high, release, stop, and the ratio
                                                              changes in chain_selects.spice
benches/divider/retimer.cir   divider.py, retimer_deck        period, high, delay, release, stop
benches/preset/preset.cir     preset.py, preset_deck          low_at, high_at, middle_at, release_at,
                                                              stop, width, step
benches/preset/source.cir     minocta/preset.py, source_deck  nothing (the model bench runs it too)
============================  ==============================  ==========================================

The three divider decks include the clock driver and loads of
benches/divider/drive.sp. The clock steps and ratio changes that the decks
include by default, headroom_clock.spice and chain_selects.spice under
benches/divider, are those of ratio 16 at tt in the sign-off run of
297b07d, so headroom.cir and chain.cir run that case by hand.

The decks give ngspice the circuits, sources and analyses of the sign-off
run of 297b07d. ngspice substitutes a braced value one unit in the last
place away from its literal (0.7 V reads as 0.7 V less 1.1e-16 V), and the
divider's clocks and reset and the preset's sources now take braced values.
No figure of the divider and preset benches at tt moves apart from their CPU
minutes (divider bench on a48865c, preset bench on 10ff2f0, schematic
netlists). The preset's source conductance into vctrl moves by 1.3e-7 of its
value, from 71.3254316 uS to 71.3254325 uS, and the model's parameter file,
which keeps six digits, still reads 14020.2 ohm.

12.3 Pump and phase decks
^^^^^^^^^^^^^^^^^^^^^^^^^

The circuits of the pfdcp bench are plain ngspice decks under
benches/pfdcp, and the bench only sets their .param values and points
their includes at files of its run. Each deck includes corner.spice from
the folder it runs in and its devices under test, the _sample cells (the
nominal cells or one mismatch sample), from pfdcp_sample.spice. The
following table lists the decks and their shared pieces.

=================  ==========================================================
File               Contents
=================  ==========================================================
front.cir          Measured run: three copies at the window levels, one
                   feedback offset a cycle, from a held start (start.sp)
front_ramp.cir     Supply ramp with one clock cycle, end state as a raw file
front_settle.cir   Settling with the clocks parked, from a held start
icp_ramp.cir       Supply ramp of the code-32 pump held sinking and sourcing
icp_settle.cir     Settling of the same, whose end gives the pump currents
front.sp, icp.sp   The circuits, with their loads and wire capacitors
clocks.sp          Clock sources of the nominal run at tt (the bench writes
                   its own for each run)
start.sp           No held start (the bench writes the .ic lines of a run)
=================  ==========================================================

To run a deck by hand at tt, ``make decks CORNER=tt`` writes corner.spice
and the nominal cells to build/decks/tt, and then
``cd build/decks/tt && ngspice ../../../benches/pfdcp/front.cir`` runs it.
By hand the settling decks start from their operating point, from which
front_settle.cir stops on "timestep too small" at 2.7 ns. It runs when its
``.include start.sp`` names the start file a bench run wrote
(build/runs/pump/tt/pfdcp/nominal_settle_start.spice).

The phases bench runs two decks under benches/phases, startup.cir (from
one differential state, for the band search, the vctrl steps and the
settling run) and restart.cir (from the settled state held by .ic, for the
slope, nominal and sample runs). Both include clockgen.sp, which holds the
sources, the clock generator written one level down with the converters
and buffers on vconv, its wire capacitors and the 10 fF loads. Each
instance there is a cell of its own (dts_xdts0, for example), which
phases_sample.spice defines as the nominal cell or a mismatch copy. The
bench checks that clockgen.sp holds the clock generator of the netlists.
``make decks CORNER=tt`` writes the nominal cells, and
``cd build/decks/tt && ngspice ../../../benches/phases/startup.cir`` starts
the ring at band 40 and 0.3289 V. restart.cir starts from its operating
point by hand unless its ``.include start.sp`` names a start file of a
bench run (build/runs/phases/tt/nominal_start.spice).

The pfdcp and phases decks give ngspice the circuits, sources and analyses
of the decks built as text before them. A value that a bench sets as a
.param reaches ngspice through its expression parser, which need not give
the same double as the number written out (the window levels, vctrl and
the transient times). Node voltages then differ by about 1e-9 of their
value. In the runs at tt of 724749c (schematic netlists, wire scale 1)
every phases figure is unchanged (17 of
the 152 settled node voltages differ in their sixth digit), and so is every
pfdcp figure except the idle current, 0.01633 nA against 0.01631 nA.

12.4 Decks built by the benches
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The loop bench, the model bench's block runs and the noise budget still
write their decks from Python (benches/loop.py, benches/model.py,
minocta/noisesim.py and minocta/vload.py). Each of their runs starts from the
state or the operating point that the run before it ends in, or takes a
table that the run before it measured (the pump-off state, the lock point,
the tuning curve of the settling run, the skew of the charge run), so the
deck's text is made where those values are known. Their oscillator runs take
the decks of section 12.1.
