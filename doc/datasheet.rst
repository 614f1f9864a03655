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
ref_out         out        Reference to the logic's clk_ref, 132.9 fF load
fb_out          out        Retimed feedback to the logic's clk_fb, 12.6 fF load
vdd, vss        supply     0.7 V plus or minus 5%
==============  =========  ===================================================

ref_out and fb_out each come through a phase buffer of their own, so the
PFD's inputs see only that buffer's first stage. Their loads are the clock
pins of minocta_ctrl's flip-flops and 1 fF of route times wire_scale. A
yosys synthesis of rtl/ maps 285 flip-flops to clk_ref and 25 to clk_fb,
each a DFFASRHQNx1 with 0.463 fF on its clock pin in the ASAP7 RVT TT
Liberty. The loads in the table are at wire_scale 1. The pfdcp, divider and
loop figures of this datasheet were run with the 174 flip-flops (81.5 fF) of
the logic before its gain trim took three windows.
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
divider         116      TSPC divide-by-2, then a self-correcting TSPC
                         Johnson counter by 8, 7 or 6 with latched select,
                         whose spare code counts by 8
retimer         11       TSPC flip-flop and output inverter, clocked on tap7
refbuf          4        Two inverters
pfd             62       Static flip-flops, reset through a NAND and three
                         inverters (about 40 ps)
charge_pump     75       Binary lvt legs, slvt steering switches, dummies,
                         7 fF holding vrep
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
schematic, with the code of commit 56a5e03) sized the filter in the
following table. The values are written to model/filter.spice, which the
filter and the bias read. C2 is the sized value less the rest of the vctrl
node at the lock point (14.08 fF: 12.61 fF of the ring's tuning gates with
the ring running, 1.47 fF of the pump's switches, the follower input and the
filter's own switches).

=====================  ==============  =======================================
Parameter              Value           Source
=====================  ==============  =======================================
Band at 4.0 GHz        41              tt, middle-preset search
Kvco                   -2.88 GHz/V     tt, slope at the lock vctrl
Icp                    20 uA           code 32
R                      18.03 kohm      times rscale
C1                     4.262 pF        times cscale
C2                     51.3 fF         times cscale, 106.6 fF with the node
C1/C2                  40
Crossover              10.2 MHz        nominal loop gain
Largest phase lead     13.26 MHz       1.30 times the crossover
Phase margin           64.0 deg        with reference sampling and 99.5 ps
                                       delay (40.5 front end, 59.0 feedback)
Jitter estimate        2.44 ps rms     10 kHz to 100 MHz, model estimate
=====================  ==============  =======================================

The budget sweeps C1/C2, the filter centre and the nominal crossover over
the ends of the trim budget and the filter spreads of every corner, with the
whole vctrl node and the feedback delay in the loop, and aims at 56 degrees,
1 degree over the limit. The trim budget's pump-current factor comes from
the budget's own mismatch samples of the code-32 current (sigma 4.34%, so
0.888 to 1.112), and the loop gain after trim spans 0.702 to 1.279 of
nominal. The 65-degree filter (C1/C2 = 19.4) keeps 56 degrees at no
crossover over that spread. A wider ratio gives more phase lead for a
smaller C2, and the reference spur leaves room for the ripple. The bias
holds the pump within 2% of its nominal current only up to Icp R = 0.362 V
(the ff source current), which caps the crossover near 10.2 MHz at every
ratio. At that crossover C1/C2 = 40 keeps the most margin, 59.8 degrees at
worst (7.19 to 13.10 MHz), and the least jitter. The in-band noise meets the
high-pass-shaped oscillator noise at 24.8 MHz, above the cap.

The bias sets the pump current so that Icp times filter_r is a fixed
fraction of vdd (0.361 V at 0.7 V), across a replica of two filter resistors.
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

The loop figures of section 5.1 and the temperature figures of section 5.7
come from the whole sign-off run of 6fc9883 (``.ci/run`` on a clean clone,
empty HOME, 8 cores), in which all 46 items of the spec check were met; the
README gives every row's figure from that run. The other tables of this
section keep the whole sign-off run of cb6cb40, in which 38 of the 42 items
were met, or the run that each names; they were not redrawn from the run of
6fc9883. Since cb6cb40 the core gained the vctrl monitor and band tracking,
the trim counts the slope at the lock point, and the filter's capacitor is
sized with the monitor's hold capacitors, so the pfdcp, preset and model
figures of those tables are of the earlier design. Figures
from a make target outside CI name that target. The loop bench uses the
two-run form at every corner, because the whole loop on transistors takes
over 30 CPU minutes a corner (doc/failures/loop-cpu-time.rst). Both runs
start from the band and pump code that the logic's calibration ends on at
the corner, computed by the model bench's code in the loop bench itself.
The settling run has the ring and dividers behavioural, the ring following
the model's tuning law at 2 mV steps, and runs at a 2 ps maximum step
(doc/failures/loop-cpu-cut.rst). Its transistor run starts in lock with
a 20 ps phase step and runs 32 reference cycles, and its last 16 cycles give
the lock, frequency, spur and power figures.

The transistor run restarts from the end state of a pump-off run of the
whole core, in which the divider is held in reset and the reference low.
The ring first starts for 3 ns with vctrl held at the core's port, and the
pump-off run then goes on with vctrl free until no node outside the held
divider, PFD and switched-off stacks drifts faster than 2 uV/ns, averaged
over whole ring periods. The ring's frequency is read from the tail of that
run, one frequency run and the first-edge run find the lock point, and
vctrl, C1 and the monitor's two hold capacitors are moved there together
before the release (doc/failures/loop-monitor-hold-restart.rst). The
pump-off runs take a 1 ps maximum step; the restarts from their end state
and the transistor run take 2 ps, and a restart that stops on that step
runs again at 1 ps, as the restarts at ff do (doc/failures/loop-cpu-cut.rst,
section 7). The model compared with the transistor run starts at C1 plus
vctrl's mean over C1 in the pump-off run's last ring periods, not at the
restart's instant, which carries the ring's ripple of about 0.2 mV. The settling run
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
Pump code                     33        33        33        34
Pump-off run ns               24.4      26.4      21.8      26.4
Slowest drift at end uV/ns    1.73      1.41      1.50      1.46
Settling run, phase error ps  1.36      5.66      2.12      7.63
Settling table slope ratio    0.998     1.000     0.998     1.010
Lock vctrl, ring curve V      0.3715    0.3286    0.3661    0.3232
Ring on vctrl at lock fF      12.67     9.79      15.94     9.68
Transistor run, phase err ps  1.32      1.50      1.96      1.36            25
Frequency error ppm           18.0      8.1       35.3      5.5             100
Reference spur dBc            -64.6     -64.1     -62.2     -65.0           -32
Power mW                      3.02      1.98      4.91      2.03            12 (tt)
Pump side power mW            0.246     0.190     0.338     0.191
Pump slope at lock            0.942     0.956     0.923     0.936           0.92 to 1.00
Model error, % of the step    3.12      6.23      2.46      6.49            20
Model gain ratio              0.989     0.989     1.009     0.984           0.95 to 1.05
============================  ========  ========  ========  ==============  =======

The table comes from the whole sign-off run of 6fc9883 (schematic, the
last column doubled wires). The band and code equal the model bench's
band_mode0 and icp_code_mode0 at every corner and wire scale, and every row
is met. The model gain ratio, which read 1.37 at tt with the vctrl monitor
in the core, came back after two faults of the bench were mended: its
restarts left the monitor's hold capacitors behind when they moved vctrl,
and the model started at an instant of the ring's ripple on vctrl
(doc/failures/loop-monitor-hold-restart.rst). The spur stays about 30 dB
under its limit. The settling run is information only, and its table's
slope at the lock vctrl lies within 1% of the core ring's slope 20 mV
either side of lock, read in two restarts of the transistor path. The model error stays under its 20% limit at
every corner. The model's ring follows a monotone cubic through each band's
points, with the lock run's points in the loop's band, and its filter is
fitted to the whole vctrl node at lock. Its pump gives the net charge of one
comparison that the loop bench measures at 14 phase errors with the core's
feedback path into the loop filter (zero charge at 1.50 ps at tt, and 0.845
of Icp times a +20 ps error, in the run of 6fc9883). The pump side's power is the supply power of
the settling run's transistor blocks (reference buffer, PFD, ref_out
buffer, pump, follower, bias and filter) over its last 8 reference cycles,
and the pump slope is the charge curve's slope within 8 ps of its zero over
the DC current (doc/failures/pump-slope-trim.rst).
The lock transient at
tt (vctrl and phase error at each reference edge of both runs, with the
model's phase error from the same start) is in doc/plots/lock_transient.png,
drawn by scripts/plot_lock.py from the whole sign-off run of cb6cb40, before
the vctrl monitor; it was not drawn again from the run of 6fc9883.

``make loop-pullin`` ran the whole loop on transistors at tt for 100
reference cycles on the design of 85201a1, from the middle preset (0.350 V,
band 41, the ring at 4.051 GHz after a 70 ns pump-off run) with the
reference 250 ps after the first feedback edge, with the 65-degree filter
of that time. The phase error stayed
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
Divider starts run                   315                 divider, tt ss ff
Divider ratio changes run            96                  divider, tt ss ff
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

The divider rows come from ``make divider`` at tt, ss and ff on 3b85cf9
(schematic netlists, wire scale 1, 6.9, 9.0 and 5.5 CPU minutes), whose
bench starts from every state. No start or change counted a wrong ratio at
any corner. Its headroom, fastest band and retimer figures are those of the
sign-off run.

The divider bench starts the divider from every state of its divide-by-2,
counter and select latches in each ratio, 104 states a ratio because an
open latch has only one, and changes the ratio in every input cycle of each
counting cycle, 84 changes in all, at the fastest band plus 5%. Each run
holds its state for 40 ps with the clock stopped low, by sources that pull
the storage nodes of the flops and latches to their levels, so every other
node settles to that state from where the run before left it. The sources
then carry no current, and the run goes on for three input cycles from ck2
high. All runs of a deck form one transient. An operating point held by .ic
did not converge for many states at ff
(doc/failures/divider-held-operating-point.rst). A start with ck2 low is the state that the run from
the same counter and latches passes one cycle in. The bench follows each
start over the runs of the states that it reaches, until the divider has
gone twice round the cycle it ends in. A start's later cycles thus come
from runs that each begin from their own held state, and no start runs
two output cycles in one piece, which would take about ten times the CPU
time. The chains run from the releases of rst in one piece. A run must end with every level it
reads within 15% of vdd of a rail, and a start fails unless the divider
counts the ratio from the second output edge after the start on. A ratio
change starts from a state of the counting cycle and moves the selects half
a period after a rising clock edge. The 315 starts include the bench's
three releases of rst, and the 96 changes the twelve changes of its
chains. The first runs found that the select latches' spare code stopped
the divider, and it now counts as ratio 16
(doc/failures/divider-spare-select-code.rst).

The divider sweep stops at 12.5% above the fastest band, so its figure is a
lower bound. The divider bench's retimer drives the fb_out buffer with the
logic's clock load as well as the PFD's input. At tt every divider and
retimer figure is unchanged by that load (retimer setup 59.69% and hold
32.06% of a period, run of 1695146, schematic netlists), and the divider
and retimer draw 6.53 uW against 6.48 uW. Every phases sample is retuned to 4.0 GHz within 0.2% before
it is measured, which the bench did not do before, so the spacing figures
moved by up to 0.57 ps (doc/failures/phases-cpu-cut.rst). Static phase
error is the worst sample: 9.37 ps at tt, 12.22 ps at ss and 7.56 ps at
ff, and 8.11 ps at ff with the vrep capacitor (``make pfdcp CORNER=ff`` on
8703d43). With cp_en low the pump leaks at most 0.65 nA (ss). The code-32 current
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
bench of the sign-off run). The model bench (doc/model_bench.rst) measures
the blocks at its corner, applies the logic's search and trim, takes every
trim factor at its worst, and runs the noise budget and the model with the
logic in modes 0, 1 and 2. The following table gives their figures, each the
worst over the corners and modes it names.

===================================  =========================  ===============================  ============
Figure                               Value                      Run                              Limit
===================================  =========================  ===============================  ============
Logic bench failures                 0 of 48 cases              logic bench (RTL in the model)   0
Unknown outputs after reset          0                          logic bench, Icarus reset test   0
Route violations, logic's layout     0                          flow bench, stock OpenROAD flow  0
Setup slack, slow and fast           0.240 ns (slow)            flow bench, 5% derate            at least 0
Hold slack, slow and fast            0.020 ns (fast)            flow bench, 5% derate            at least 0
Crossover after trim                 7.46 to 13.83 MHz          model bench, tt ss ff, model     6 to 20
Phase margin after trim              59.91 deg (ff)             model bench, tt ss ff, model     at least 55
Model slope at lock over the ring's  1.0000                     model bench, tt ss ff, model     0.97 to 1.03
Jitter, worst mode                   2.69 ps (ss)               model bench, model estimate      5, stretch 4
Preset count error                   0.0003 counts              preset bench, tt ss ff and ss    at most 1
                                                                with doubled wires, schematic
Cold start                           8.78 us                    model bench, model with the RTL  stretch 10
Relock after a 4-cycle kick          9.01 us                    model bench, model with the RTL  stretch 10
Mode change                          8.76 us                    model bench, model with the RTL  stretch 10
===================================  =========================  ===============================  ============

The following table gives the trim at each corner in mode 0. The count
difference is over 512 reference cycles between the low and the high preset.

======  ======  ===========  =========  =======  =================  ===========
Corner  Band    Count        Pump code  Icp uA   Nominal crossover  Jitter
                difference                       MHz                ps
======  ======  ===========  =========  =======  =================  ===========
tt      41      96           32         20.15    10.33              2.37
ss      55      91           33         16.11    10.29              2.69
ff      19      91           33         27.54    10.90              1.73
======  ======  ===========  =========  =======  =================  ===========

The pump current at code 32 follows vdd and the filter resistor's spread,
because the bias holds Icp times filter_r, so the loop gain holds. Every
mode calibrates at every corner, with count differences of 91 to 102. The
band pair's two 128-cycle windows take 1.2 us and the two gain windows 4.2 us
of each lock time and the loop settles in about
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
tt      13.89              62.89               62.20
ss      11.48              80.80               62.34
ff      18.53              50.71               59.91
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
tt             0.0002       3.18      96.07       -1.56         443
ss             0.0003       5.05      91.31       -2.43         323
ff             0.0002       1.95      91.02       -1.18         644
ss, wires x2   0.0003       5.09      89.67       -2.43         323
=============  ===========  ========  ==========  ============  ===========

The time constants are shorter than with the 65-degree filter (6.08, 9.22
and 3.90 ns in the run of 4f19ecd) because C1 fell from 5.43 to 4.26 pF.

5.5 Planted faults
^^^^^^^^^^^^^^^^^^

Each planted fault is a patch in tests/faults that the sign-off applies to a
copy of the project, and the row named in the following table must fail on
that copy. The figures come from the fault runs of the same sign-off run.

==============================  ====================================  ================  ==========================
Patch                           Slip                                  Row               Figure with the patch
==============================  ====================================  ================  ==========================
logic_window_short.patch        Lock window 63 reference cycles       logic_bench       39 of 48 cases fail
divider_select_swapped.patch    Second select latch wired to sel0     divider_start     11 wrong starts and
                                                                                        ratio changes at every
                                                                                        corner
bias_pump_mirror_half.patch     Bias output mirror to the pump at     loop_bandwidth    lowest crossover 4.10,
                                32 fins in place of 64                                  3.99 and 4.26 MHz at tt,
                                                                                        ss and ff; Icp 10.3 uA at
                                                                                        code 32 (tt)
flow_gray_bound_ns.patch        Gray crossing's bound written in ns   flow_setup        setup slack -0.153 ns
                                (0.998) in the ps constraints                           slow, -0.066 fast (flow
                                                                                        bench on 605ec46)
==============================  ====================================  ================  ==========================

With the bias fault the model with the logic locks in every mode at every
corner.

5.6 Crossings
^^^^^^^^^^^^^

The following table gives each block bench's worst figure at the four
crossings of the specification's ranges against its row, beside the tt, ss
and ff figures of the whole sign-off run of 6fc9883 (make crossings on
499814c, whose circuits, logic and block benches are those of 6fc9883 but
for the temperature ramp of the model bench, 1 ms there against 250 us;
schematic netlists, wire scale 1, 202.2 CPU minutes of ngspice).

========================  ========================  ======  ======  ======  ===================  ===================  ===================  ===================
Row                       Limit                     tt      ss      ff      ss_cold              ff_hot_low           ss_fast_passives     ff_slow_passives
========================  ========================  ======  ======  ======  ===================  ===================  ===================  ===================
range_low                 <= 3 GHz                  1.468   0.7766  2.65    1.227 met            1.562 met            0.9115 met           2.3 met
range_high                >= 4 GHz                  7.906   5.211   12.01   6.24 met             8.556 met            5.606 met            11.3 met
band_overlap              >= 10 %                   86.63   83.75   88.17   85.6 met             84.56 met            84.36 met            87.71 met
phase_spacing             >= 28.25 and <= 34.25 ps  33.31   33.44   29.46   29.07 met            33.35 met            29.07 met            29.36 met
duty_cycle                >= 48 and <= 52 %         51.16   51.18   51.03   51.31 met            51.23 met            51.29 met            51.12 met
divider_headroom          >= 5 %                    12.5    12.5    12.5    12.5 met             12.5 met             12.5 met             12.5 met
divider_start             <= 0                      0       0       0       0 met                0 met                0 met                0 met
static_phase_error        <= 25 ps                  8.684   12.47   8.108   11.2 met             9.782 met            12.96 met            11.3 met
loop_bandwidth            >= 6 and <= 20 MHz        8.066   7.938   8.136   7.173 met            8.313 met            7.791 met            7.728 met
phase_margin              >= 55 deg                 62.77   63.11   60.4    62.81 met            60.58 met            60.24 met            61.48 met
jitter                    <= 5 ps                   2.475   2.69    1.856   2.533 met            2.807 met            2.824 met            1.999 met
jitter_stretch            <= 4 ps                   2.475   2.69    1.856   2.533 met (stretch)  2.807 met (stretch)  2.824 met (stretch)  1.999 met (stretch)
cold_start                <= 10 us                  9.214   9.214   9.47    9.47 met (stretch)   9.214 met (stretch)  9.47 met (stretch)   9.214 met (stretch)
relock                    <= 10 us                  9.448   9.704   9.704   9.704 met (stretch)  9.448 met (stretch)  9.448 met (stretch)  9.448 met (stretch)
mode_change               <= 10 us                  9.2     9.456   9.456   9.456 met (stretch)  9.2 met (stretch)    9.2 met (stretch)    9.2 met (stretch)
ring_start                <= 0                      0       0       0       0 met                0 met                0 met                0 met
temperature_windows       <= 0                      0       0       0       0 met                0 met                0 met                0 met
temperature_restarts      <= 0                      0       0       0       0 met                0 met                0 met                0 met
temperature_bandwidth     >= 6 and <= 20 MHz        6.221   6.477   7.151   6.237 met            6.3 met              6.337 met            6.481 met
temperature_phase_margin  >= 55 deg                 62.58   62.7    59.24   62.12 met            57.69 met            57.96 met            61.28 met
model_slope               >= 0.97 and <= 1.03       1.001   0.9965  0.9991  0.9954 met           1.002 met            0.9979 met           1.001 met
counted_gain              >= 0.97 and <= 1.03       0.9932  0.9873  1.016   1.081 missed         0.9952 met           0.9856 met           1.011 met
preset_count              <= 1 counts               0.0002  0.0002  0.0001  0.0001 met           0.0001 met           0.0006 met           0.0001 met
========================  ========================  ======  ======  ======  ===================  ===================  ===================  ===================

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
met there but counted_gain at ss_cold (1.081, mode 0), which signoff/pending
lists (doc/failures/counted-gain-at-lock.rst, section 5): the parabola
through the three gain counts misses the ring's slope at lock by about 7%
there, and the counts' truncation adds about 1%. The loop rows at ss_cold
hold with it (crossover 7.17 to 12.47 MHz, margin 62.8 degrees). The
tracking at the four crossings was run again over a 250 us ramp from the
same tables (run_model.py temperature), with no window off and no restart
and the same band steps. The lowest crossover after trim is 7.17 MHz at
ss_cold, where the former filter and 64-cycle band pair gave 5.25 MHz with
the ring locked 47 mV above the middle preset
(doc/failures/crossing-ss-cold-bandwidth.rst). In an earlier crossings run
the model bench's vctrl AC run at ss_cold needed the fallback of
doc/failures/model-vctrl-ac-operating-point.rst; the run of 499814c printed
no fallback.
Two bench faults were found on the way and mended without a change to any
circuit. The phases bench stopped at ss_cold on a sample whose rise fell on
the start of its window (doc/failures/phases-window-edge.rst), and the model
bench's filter fit stopped at the two hot crossings with fast passives on
the preset switches' leakage (doc/failures/model-filter-leak-hot.rst), both
in the crossings run of a857443.

5.7 Temperature tracking
^^^^^^^^^^^^^^^^^^^^^^^^

The part is calibrated once and then runs while its die moves across -40 to
125 C. At its lock band and the middle preset the ring runs 18 to 30%
slower at 125 C than at -40 C, while a band reaches only about 9% either
side of its lock point inside the control window. In LOCKED the logic
therefore clocks the vctrl monitor once a lock window (mon_clk, one
reference period from a falling reference edge in the middle of the
window). When vctrl lay under vtrack_lo (0.38 vdd) or over vtrack_hi (0.62
vdd) at that comparison, the logic steps the band by one toward the middle
of the control window at the window's end and counts the step in TRACK. A
step at band 0 or 63 is not taken and sets TRACK's end bit. After a step
the logic waits three windows for vctrl to settle, and a monitor that
still reads outside the band at the comparison after them sets the stuck
bit, which stops the steps. Tracking is off during calibration and band override, and
TRACK.enable turns it off.

The vctrl monitor's figures are given in the following table (make monitor
on 813e70c, schematic netlists, 30 mismatch samples; doc/vctrl_monitor.rst
has the whole table). The allowance is the room that the worst offset may
take before the band is no wider than vctrl's move for one band step or
reaches the control window's end.

===================================  ========  ========  ========
Figure                               tt        ss        ff
===================================  ========  ========  ========
Tracking band (V)                    0.266 to  0.253 to  0.279 to
                                     0.434     0.412     0.456
vctrl move of one band step (mV)     45.2      37.9      35.7
Offset sigma, worse side (mV)        5.77      5.87      5.72
Worst offset of 30 samples (mV)      10.62     11.38     10.62
Offset allowance (mV)                61.4      52.7      70.3
Kickback on vctrl, peak (mV)         0.170     0.128     0.231
Output phase of the kickback (fs)    10.4      10.7      8.0
Supply current, one a window (uA)    0.034     0.067     0.037
Decision delay (ps)                  123.5     162.2     95.5
===================================  ========  ========  ========

The monitor's power is under 0.05 uW at every corner, a negligible share
of the 12 mW budget. Its kickback lies far under the loop's own ripple, and
the loop bench's transistor runs clock it once in their counted window, so
the lock, spur and power rows include it. Between comparisons
its two 20 fF hold capacitors load vctrl, and the filter's capacitor is
sized with them (doc/failures/monitor-vctrl-load.rst).

The model through temperature is given in the following table (the model
bench in the whole sign-off run of 6fc9883, ring tables from schematic runs
of the corner's process and supply at -40 C and 125 C, mode 0). The model
calibrates on one end's table, the ring moves to the other end's table over
250 us and back, and the run is repeated from the other end. Over 1 ms
(model bench runs on e367c2c and 22d95ed) the band pairs, band steps,
crossovers and margins were the same and the excursion was 426.64, 446.00
and 322.03 ps.

=======================================  ========  ========  ========
Figure                                   tt        ss        ff
=======================================  ========  ========  ========
Band pair kept at -40 C                  35/36     48/49     19/20
Band pair kept at 125 C                  45/46     55/56     34/35
Band steps from -40 C, out and back      16        11        24
Band steps from 125 C, out and back      15        11        24
Feedback phase excursion (ps)            423.78    443.58    319.00
Windows not counting 64                  0         0         0
Restarts                                 0         0         0
TRACK end bit set                        0         0         0
Crossover at the ends, worst (MHz)       6.221     6.477     7.151
Phase margin at the ends, least (deg)    62.58     62.70     59.24
=======================================  ========  ========  ========

One band step in lock was run on transistors at tt (make loop-band-step on
54333f2, schematic netlists, a core without the monitor, 167.9 CPU minutes).
The whole core was locked on band 42 at 0.412 V, the neighbour of the
calibrated band 41 whose lock point lies nearest the tracking band's high
edge, and the band was stepped to 41 after one counted lock window. vctrl
moved to 0.369 V. The feedback and ph0 edges moved by at most 381 ps
against the reference, 32 ns after the step, and came back within 10 ps of
their place before the step 276 ns after it. The window that ended at the
step and the two after it each counted 64, so no window miscounted.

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
Kvco at lock, mode 0, MHz/V    model                    2875    2934 (+59)      3017    2970 (-47)       2735    2605 (-130)
Phase spacing, least ps        phases  at least 28.25   29.21   29.14 (-0.07)   29.14   28.93 (-0.21)    29.46   29.48 (+0.02)   yes
Phase spacing, greatest ps     phases  at most 34.25    33.31   33.29 (-0.02)   33.44   33.44 (+0.01)    33.01   33.02 (+0.01)   yes
Duty cycle, least %            phases  at least 48      48.90   48.72 (-0.18)   48.98   48.66 (-0.32)    49.03   48.94 (-0.09)   yes
Duty cycle, greatest %         phases  at most 52       51.16   50.94 (-0.23)   51.18   50.82 (-0.35)    51.03   50.95 (-0.08)   yes
Static phase error ps          pfdcp   at most 25       9.29    not run again   12.28   not run again    7.48    not run again   yes at x1
Lock phase error ps            loop    at most 25       1.57    not run again   1.93    0.92 (-1.01)     2.16    not run again   yes
Frequency error ppm            loop    at most 100      23.6    not run again   7.7     6.3 (-1.4)       38.5    not run again   yes
Reference spur dBc             loop    at most -32      -64.3   not run again   -64.0   -65.0 (-1.0)     -62.1   not run again   yes
Power mW                       loop    at most 12 (tt)  3.01    not run again   1.97    2.02 (+0.05)     4.90    not run again   yes
Model error, % of the step     loop    at most 20       4.21    not run again   7.12    7.36 (+0.24)     7.32    not run again   yes
Model gain ratio               loop    0.95 to 1.05     1.061   not run again   0.975   0.961 (-0.014)   0.948   not run again   no at tt, ff x1
Preset count error             preset  at most 1        0.0002  not run         0.0003  0.0003 (0.0000)  0.0002  not run         yes
Crossover, lowest MHz          model   at least 6       7.57    7.57 (0.00)     7.46    7.46 (0.00)      7.69    7.69 (0.00)     yes
Crossover, highest MHz         model   at most 20       13.31   13.31 (0.00)    12.70   12.69 (-0.02)    13.83   13.83 (0.00)    yes
Phase margin deg               model   at least 55      62.20   62.08 (-0.12)   62.34   62.21 (-0.13)    59.91   59.89 (-0.02)   yes
Jitter ps                      model   at most 5        2.48    2.46 (-0.01)    2.69    2.58 (-0.11)     1.89    1.86 (-0.03)    yes
Cold start us                  model   stretch 10       8.78    8.78 (0.00)     8.77    8.78 (+0.01)     8.78    8.78 (0.00)     yes, stretch
=============================  ======  ===============  ======  ==============  ======  ===============  ======  ==============  ============

The x1 figures come from the whole sign-off run of section 5 (cb6cb40,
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
again, so the crossovers move by 0.02 MHz at most. The phase margin loses
up to 0.13 degrees, because the longer feedback path adds to the loop delay
(the largest over the modes goes from 63 to 76 ps at tt, 81 to 99 ps at ss
and 51 to 59 ps at ff). These delays include the core's wires between
blocks (doc/failures/model-feedback-wires.rst). The jitter falls by up to
0.11 ps, mostly in the ring's part, and the lock times stay within 8.8 to
9.0 us. Every row in the table holds at wire scale 2 but the model gain
ratio, which is listed in signoff/pending, with the least margin left in the
duty cycle at ss (0.66%).

The model's ring table, measured with doubled wires, lies within 38 ppm of
the whole core's ring at the loop bench's lock point at every corner, as at
wire scale 1. The logic's counts start at any phase of the feedback clock,
so each reads as the bench's count or one more, and where a bracketing
pair's 128-cycle counts add up to 255 or 256 the logic can keep either band. The model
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
netlists, wire scale 1, whole sign-off run of cb6cb40). The worst case is ss
in mode 0 on band 55 with code 33, at 2.69 ps, and
doc/plots/phase_noise_by_source.png gives its phase noise by source, drawn
from this run's model bench at ss by scripts/plot_worst_jitter.py.

================================  ==========  ==========  ==========
Source (ps rms)                   tt, mode 2  ss, mode 0  ff, mode 2
                                  band 30     band 55     band 3
================================  ==========  ==========  ==========
Ring                              2.14        2.21        1.67
Charge pump, follower and bias    0.88        1.06        0.65
Filter resistor                   0.86        1.10        0.59
Reference                         0.14        0.13        0.14
Reference buffer and PFD          0.08        0.13        0.05
Retimer                           0.06        0.11        0.04
Converters and phase buffers      0.01        0.02        0.01
Total                             2.48        2.69        1.89
================================  ==========  ==========  ==========

The noise budget at tt, mode 0 (section 4, model estimate) gives 2.44 ps
with its crossover of 10.2 MHz, and doc/plots/noise_budget_sources.png gives
its spectrum. Against the architecture's jitter budget at tt in mode 0, the
ring gives 2.12 ps against its 1.8 ps share and the filter resistor 0.83 ps
against 0.6 ps. The pump side (0.85 ps, with the reference buffer and PFD
0.86 ps) is just over its 0.8 ps share at the higher crossover, and the
retimer, the converters and buffers and the reference are inside their
shares. The total is inside the 5 ps limit and the 4 ps stretch at every
corner and mode, but above the budget's 2.2 ps. The ring would need about
1.4 times its power to reach its share, which the power budget allows
(section 8); this resize is not made.

8. Power
--------

The following table gives the power of each block at tt, 4.0 GHz, from the
phases bench (ring, converters and buffers), the divider bench and the loop
bench's settling run (the pump side), schematic, wire scale 1, in the
sign-off run of section 5. The whole loop's power is the power row of
section 5.1, 3.01 mW at tt and 4.90 mW at ff.

==================================================  ==========  ===========
Block                                               Power (mW)  Share (mW)
==================================================  ==========  ===========
Ring, 4 cells with band loads                       2.09        2.0
dts and phase buffers, 16 buffers                   0.87        1.5
Divider and retimer                                 0.006       0.2
refbuf, pfd, ref_out buffer, pump, follower, bias   0.238       0.5
==================================================  ==========  ===========

The ring is 4.5% over its 2.0 mW share of the architecture's budget, and
the converters, buffers, divider and pump side are under theirs. The pump
side's figure includes the follower's doubled output source. The whole loop
at tt, 3.01 mW, is under the 12 mW limit and the 8 mW stretch, and the
ring's jitter share (section 7) could take more of that margin.

9. Area
-------

The area is given as information only. The logic's comes from the flow
bench, 370.9 um^2 of standard cells at 44.0% utilisation (``make flow`` on
1d79309, doc/control_logic.rst, section 7.3). Nothing analog is drawn, so the analog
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
divider        1          116      145     0.42             0.000        0.0           0.00
retimer        1          11       13      0.04             0.000        0.0           0.00
refbuf         1          4        15      0.04             0.000        0.0           0.00
pfd            1          62       138     0.41             0.000        0.0           0.00
charge_pump    1          75       1024    32.72            0.007        3.5           0.00
follower       1          23       280     1.12             0.020        10.0          3.00
loop_filter    1          71       709     3.26             4.354        2177.2        23.03
bias           1          7        224     8.01             0.050        25.0          168.06
Total                     697      7834    62.33            5.135        2567.3
=============  =========  =======  ======  ===============  ===========  ============  ===========

The loop filter's C1 (4.3 pF) takes nearly all of the estimate, about
2.1e3 um^2 at the assumed density, against about 62 um^2 of devices in all.

10. CPU time
------------

The whole sign-off run of 6fc9883 (``.ci/run`` on a clean clone, 8 cores,
empty HOME) ended SIGNOFF PASS and took 78.1 minutes and 519.7 CPU minutes,
as CI printed at its end: the spec check 58.7 minutes and the four planted
faults 19.0 minutes after it. That is over the plan's 60 minutes and 400
CPU minutes, and signoff/pending lists it (ci_time). During its first 25
minutes the machine also ran one loop bench at ss outside it, whose load
is in these times. The run of 4159893 took 75.6 minutes and 500.6 CPU
minutes; since then the loop's restarts take a 2 ps step and the
temperature drift a 250 us ramp (section 5.7), but at ff every restart
stops on the 2 ps step and runs again at 1 ps, so the loop bench at ff cost
more than before (53.0 CPU minutes). The run of cb6cb40, before the vctrl
monitor, the divider's every-state starts and the temperature runs, took
54.4 minutes and 331.1 CPU minutes.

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
and the loop's restarts of the core (2 ps, with a fall-back to 1 ps). Each cut is described in its own note: doc/failures/loop-cpu-cut.rst,
ring-cpu-cut.rst, phases-cpu-cut.rst and pfdcp-cpu-cut.rst.

The following table gives, for every bench run of the sign-off run of
6fc9883, the CPU minutes of its ngspice and Icarus runs (the figure
cpu_minutes that the bench prints) and its longest chain
(chain_cpu_minutes, the largest CPU sum over runs that ran one after
another). For a fault the chain is its longest corner. Wall and start
times of each bench were not collected for this run.

==============================  ======  =======
Bench and corner                CPU     Longest
                                (min)   chain
==============================  ======  =======
loop, tt                         38.60    27.17
loop, ss                         37.81    26.03
loop, ff                         53.02    42.05
loop, ss, wires x2               38.61    27.47
ring, tt                          9.17     4.82
ring, ss                         16.29     8.55
ring, ff                          6.34     3.36
ring, tt, wires x2               10.93     5.80
ring, ss, wires x2               16.19     8.52
ring, ff, wires x2                7.41     3.96
phases, tt                        5.41     3.54
phases, ss                        5.40     3.63
phases, ff                        6.44     4.18
phases, tt, wires x2              4.75     3.05
phases, ss, wires x2              5.02     3.26
phases, ff, wires x2              5.45     3.62
divider, tt                       7.57     3.87
divider, ss                      10.20     5.42
divider, ff                       6.24     3.17
pfdcp, tt                        11.93     6.27
pfdcp, ss                        11.60     5.97
pfdcp, ff                        12.06     6.27
preset, tt                        4.54     3.85
preset, ss                        5.26     4.21
preset, ff                        5.16     4.24
preset, ss, wires x2              5.24     4.26
model, tt                        15.09    14.94
model, ss                        16.16    15.58
model, ff                        16.07    15.67
model, tt, wires x2               7.72     4.81
model, ss, wires x2               7.56     4.96
model, ff, wires x2               8.90     5.36
logic                             1.80     1.80
flow                             15.76    15.76
fault, model ff / ss / tt        44.98    15.16
fault, divider ff / ss / tt      21.82     5.03
fault, flow bench                13.35    13.35
fault, logic bench                1.95     1.95
Total                            517.8
==============================  ======  =======

The loop bench's longest chain, its transistor path (the calibration's band
search and counts, bias point, ring start, pump-off runs, lock point, first
edge and the 32-cycle run), took 27.2, 26.0 and 42.1 CPU minutes at tt, ss
and ff and 27.5 at ss with doubled wires, under the 45 minutes of the plan.
The settling run and the model's blocks ran beside it at niceness 19, and
on the loaded machine they finished after the transistor path. The ring
bench at ss (16.3 CPU minutes at both wire scales) is over the 8 minutes of
the plan, because its 320 readings alone need about 250 ns of simulated
time at the 1 ps step (doc/failures/ring-cpu-cut.rst). The circuits of the ring, phases, divider,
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
benches/divider/start.cir     divider.py, held_deck           period, high, first, and the runs in
                                                              start_runs.spice, each with its held
                                                              levels, selects and change time
benches/preset/preset.cir     preset.py, preset_deck          low_at, high_at, middle_at, release_at,
                                                              stop, width, step
benches/preset/source.cir     minocta/preset.py, source_deck  nothing (the model bench runs it too)
============================  ==============================  ==========================================

The four divider decks include the clock driver and loads of
benches/divider/drive.sp. The clock steps and ratio changes that the decks
include by default, headroom_clock.spice and chain_selects.spice under
benches/divider, are those of ratio 16 at tt in the sign-off run of
297b07d, so headroom.cir and chain.cir run that case by hand. The runs of
start.cir are ngspice commands inside its .control section, each run an
alterparam of every held level, a reset and a tran, and the deck's own
start_runs.spice runs ratio 16 at tt from ck2 high, counter 0101 and the
spare select code.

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
