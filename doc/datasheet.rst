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
buffer and one tap buffer of the same size. Thirty-two bands of switched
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
band[4:0]       in         Oscillator band, 31 fastest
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
ring_cell       20       NMOS input pair (6 fins), cross-coupled pair (4),
                         fixed PMOS loads on vload (6), slvt PMOS pull-up and
                         long NMOS current steal on vctrl, five binary PMOS
                         switches with 0.4 fF unit capacitors on each output
dts             12       Input inverters into a weak cross-coupled pair
phase_buffer    8        Four inverters, non-inverting, 32/28 fins last stage
divider         112      TSPC divide-by-2, then a self-correcting TSPC
                         Johnson counter by 8, 7 or 6 with latched select
retimer         11       TSPC flip-flop and output inverter, clocked on tap7
refbuf          4        Two inverters
pfd             62       Static flip-flops, reset through a NAND and three
                         inverters (about 40 ps)
charge_pump     75       Binary lvt legs, slvt steering switches, dummies
follower        23       Complementary input halves, class-A output stage
loop_filter     34       R, C1, C2 and three transmission-gate preset switches
bias            8        Pump current across a replica of R/4, vload and
                         preset ladders
==============  =======  =====================================================

The vctrl part of the ring load is a slvt PMOS pull-up together with a long
NMOS current steal. No single device keeps strong inversion with 0.2 V of gate
drive at the top of the control window, but the two gains peak at opposite
ends, so a band's gain stays within 1.4:1 over the window (ring bench at tt and
ff, schematic). The band capacitors are switched by PMOS devices, so a higher
band code is a faster band.

4. Loop parameters
------------------

The noise budget (doc/noise_budget.rst, run ``make budget`` at tt, mode 0,
schematic) sized the filter in the following table. The values are written
to model/filter.spice, which the filter and the bias read. The bias block
sets the pump current from the same file.

=====================  ==============  =======================================
Parameter              Value           Source
=====================  ==============  =======================================
Band at 4.0 GHz        19              tt, middle-preset search
Kvco                   -1.59 GHz/V     tt, slope at the lock vctrl
Icp                    20 uA           code 32
R                      37.47 kohm      times rscale
C1                     1.698 pF        times cscale
C2                     87.5 fF         times cscale
Crossover              11.3 MHz        nominal loop gain
Phase margin           56.7 deg        with reference sampling and 40 ps delay
Jitter estimate        5.69 ps rms     10 kHz to 100 MHz, model estimate
=====================  ==============  =======================================

The budget found that no nominal crossover keeps 55 degrees over the whole
0.56 to 1.8 loop-gain spread once reference sampling is counted. It sized the
filter at the top of the range that keeps 6 to 20 MHz (10.5 to 11.3 MHz),
where the worst margin is 45 degrees. The in-band noise meets the
high-pass-shaped oscillator noise at 55 MHz, outside that range for any pump
current the pump can give. Both are unmet and listed in signoff/pending.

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
divider is held in reset and the reference low, so that vload, the bias and
the ring have settled. Two short frequency runs from that state find the
lock point, and vctrl and C1 are moved there together before the release.
The two runs share no state and run side by side.

5.1 Closed loop
^^^^^^^^^^^^^^^

The closed-loop figures are given in the following table. All are from the
schematic netlists, the ss wire scale 2 column from doubled wires.

============================  ========  ========  ========  ==============  =======
Figure                        tt        ss        ff        ss, wires x2    Limit
============================  ========  ========  ========  ==============  =======
Band for 4.0 GHz              19        25        9         29
Settling run, phase error ps  2.91      1.34      3.72      1.85
Lock vctrl, transistors V     0.2999    0.2362    0.3581    0.4145
Transistor run, phase err ps  1.12      2.19      1.38      3.19            25
Frequency error ppm           25.9      20.6      37.1      14.2            100
Reference spur dBc            -70.0     -72.7     -67.8     -73.9           -32
Power mW                      1.16      0.86      1.64      0.89            12 (tt)
============================  ========  ========  ========  ==============  =======

The settled pump-off state put the ring 0.26 to 0.35% above 4.0 GHz at the
vctrl of the tuning curve. The curve's runs last a few cycles from vload's DC
value, while the running ring pulls vload about 0.5 mV lower, which at
16.8 GHz/V accounts for about 0.2% of the difference. After the move the
ring ran within 5 ppm of 4.0 GHz with the divider running, and vload moved by
less than 14 uV over each transistor run. The lock transient at tt (vctrl and
phase error at each reference edge of both runs) is in
doc/plots/lock_transient.png. Before this start was used, the transistor run
began at a lock point measured while vload was settling and missed the
frequency rows by 256 to 296 ppm (doc/failures/loop-frequency-settling.rst).

5.2 Oscillator bands
^^^^^^^^^^^^^^^^^^^^

The ring bench runs every band at the two window ends and the middle preset,
with the converters and buffers as loads. Its figures are given in the
following table (schematic, wire scale 1 and 2).

=============  ===========  ============  ===========  ========  ============
Corner         Cover low    Cover high    Least        Largest   Start
               (GHz)        (GHz)         overlap (%)  gain      failures
                                                       ratio
=============  ===========  ============  ===========  ========  ============
tt             1.66         9.74          14.4         1.24      0
tt, wires x2   1.50         7.17          21.3         1.23      0
ss             0.98         4.42          -9.3         1.07      0
ss, wires x2   3.92         5.01          -0.1         1.07      0
ff             2.79         13.80         30.9         1.40      0
ff, wires x2   2.50         10.41         35.5         1.40      0
=============  ===========  ============  ===========  ========  ============

The limits are a cover low of at most 3.0 GHz, a cover high of at least
4.0 GHz, an overlap of at least 10% and no start failure. At ss the bands
span only 9 to 10% and a gap opens at the fast end of the code
(doc/failures/ring-band-overlap-ss.rst). With doubled wires at ss the gap
falls at 3.92 GHz, so coverage down to 3.0 GHz is broken there. Each band's
gain ratio and reach above and below the middle preset are printed in the
bench log.

5.3 Divider, phases and pump
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The following table gives the block benches' figures (schematic).

===================================  ==================  ===================  =============
Figure                               Value               Run                  Limit
===================================  ==================  ===================  =============
Divider headroom                     at least 12.5%      divider, tt ss ff    at least 5%
Divider wrong-ratio starts           0                   divider, tt ss ff    0
Fastest band, low window end         9.74, 6.93, 13.8    divider, tt ss ff
                                     GHz
Retimer setup, tap7                  50 to 66% period    divider, tt ss ff    at least 25%
Phase spacing, 30 samples            26.1 to 38.2 ps     phases, tt ss ff     28.25 to 34.25
Phase spacing, doubled wires         26.5 to 37.7 ps     phases, tt ss ff     28.25 to 34.25
Duty cycle, 30 samples               46.1 to 53.0%       phases, tt ss ff     48 to 52%
Duty cycle, doubled wires            44.3 to 52.3%       phases, tt ss ff     48 to 52%
Static phase error, 30 samples       15.7 to 20.45 ps    pfdcp, tt ss ff      at most 25
===================================  ==================  ===================  =============

The divider sweep stops at 12.5% above the fastest band, so its figure is a
lower bound. Static phase error is the worst sample: 17.69 ps at tt,
20.45 ps at ss and 15.73 ps at ff (sample 17 at each), with a sample sigma of
5.2 to 6.5 ps; the nominal devices give at most 4.09 ps. With cp_en low the
pump leaks at most 0.57 nA (ss). Each pfdcp deck starts from a supply ramp
held by .ic (doc/failures/pfdcp-operating-point.rst).

5.4 Control logic and model
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The control logic (rtl/minocta_ctrl.sv, doc/control_logic.rst) is judged by
the logic bench, which closes the loop around the real-number model in
Icarus with the RTL as it is. The following table gives its figures and the
model's lock times.

===================================  ==================  ===================================  ============
Figure                               Value               Run                                  Limit
===================================  ==================  ===================================  ============
Logic bench failures                 0 of 44 cases       logic bench (RTL in the model)       0
Unknown outputs after reset          0                   logic bench, Icarus reset test       0
Cold start                           12.09 us            model/run_model.py, model_tt.params  stretch 10
Relock after a 4-cycle kick          12.34 us            model/run_model.py, model_tt.params  stretch 10
Mode change                          12.09 us            model/run_model.py, model_tt.params  stretch 10
===================================  ==================  ===================================  ============

The model's parameters for these times come from tests/cases/model_tt.params,
whose ring table is typed from the ring bench at tt (32 bands mapped onto the
even codes of the 64-band logic). They are model figures, not yet fitted at
every corner by a model bench. The two gain windows of 1024 reference cycles
take 8.3 us of each time, so the stretch limit is missed by the calibration
sequence itself. The loop settles in about 0.3 us after the release. With
the planted fault that shortens the lock window to 63 cycles, 35 of the 44
cases fail.

5.5 Planted faults
^^^^^^^^^^^^^^^^^^

Each planted fault is a patch in tests/faults that the sign-off applies to a
copy of the project, and the row named in the following table must fail on
that copy. The figures come from one bench run on a patched copy at tt.

==============================  ====================================  ================  ==========================
Patch                           Slip                                  Row               Figure with the patch
==============================  ====================================  ================  ==========================
logic_window_short.patch        Lock window 63 reference cycles       logic_bench       35 of 44 cases fail
divider_select_swapped.patch    Second select latch wired to sel0     divider_start     11 wrong starts and ratio
                                                                                        changes
==============================  ====================================  ================  ==========================

6. Jitter budget
----------------

The following table gives the jitter of each source at tt in mode 0, from the
noise budget (model estimate from device noise and impulse sensitivity of the
schematic netlists, crossover 11.3 MHz).

================================  ==============
Source                            ps rms
================================  ==============
Ring (thermal and flicker)        4.71
vload from the bias divider       2.97
Charge pump, follower and bias    0.96
Filter resistor                   0.63
Reference (-150 dBc/Hz floor)     0.15
Reference buffer and PFD          0.08
Retimer                           0.07
Converters and phase buffers      0.02
Total                             5.69
================================  ==============

Against the jitter budget of the architecture (typical corner, mode 0), the
ring misses its 1.8 ps share with 4.71 ps, and vload, which the budget no
longer has, adds 2.97 ps. The pump side (charge pump, follower, bias,
reference buffer and PFD) gives 0.96 ps as a root sum of squares against
0.8 ps, and the filter
resistor 0.63 ps against 0.6 ps. The divider and retimer, the converters and
buffers, and the reference are inside their shares. The vload divider
(85 kohm and 15 kohm, 1 pF) passes its noise above the loop bandwidth, and
the ring's frequency moves 16.8 GHz/V with vload. The budget's repair is a
ring of about 2 mW with its load gates on vss and no vload net, which is not
built yet.

The model bench (doc/model_bench.rst) gives the jitter after trim at every
corner and mode, with the crossover that the trim sets rather than the
noise budget's. The following table gives its sources in the worst mode of
each corner, from one run of the bench at each corner (model estimate from
device noise of the schematic netlists, wire scale 1). The worst case is ss
in mode 2, at 9.16 ps.

================================  ==========  ==========  ==========
Source (ps rms)                   tt, mode 0  ss, mode 2  ff, mode 1
================================  ==========  ==========  ==========
Ring                              5.87        7.81        4.91
vload                             4.64        4.61        3.69
Charge pump, follower and bias    0.66        0.83        0.52
Filter resistor                   0.71        0.91        0.52
Reference                         0.11        0.12        0.12
Reference buffer and PFD          0.06        0.12        0.04
Retimer                           0.05        0.10        0.04
Total                             7.54        9.16        6.19
================================  ==========  ==========  ==========

The bench's ring figure is above the noise budget's at tt because the trim
sets a lower crossover (6.6 to 7.6 MHz nominal against 11.3 MHz), so more
of the ring's noise reaches the output. Its impulse sensitivity has 16
points against the budget's 32.

7. Power
--------

The following table gives the power of each block at tt, 4.0 GHz. The pump
side figures come from benches/pump_dev.py, the converter and buffer figure
from benches/phases.py, and the divider figure from benches/divider.py, all
schematic, wire scale 1, with the first ring sizing. The whole loop's power is
the power row of section 5.

============================================  ==========
Block                                         Power (mW)
============================================  ==========
Ring, 4 cells with band loads                 0.25
dts and phase buffers, 16 buffers             0.66
Divider and retimer                           0.007
refbuf, pfd, charge pump, follower, bias      0.18
============================================  ==========

Every block is under its power share of the architecture's budget (ring
2.0 mW, converters and buffers 1.5, divider and retimer 0.2, pump side 0.5).
The ring's 0.25 mW is far under its share, and that shortfall is the cause
of its jitter miss in section 6.

8. CPU time
-----------

The following table gives the wall time and time points of each bench in the
last whole sign-off run (``.ci/run`` on a clean clone), on 8 cores shared by
every bench and corner, with a load of 10 to 16 for most of the run. Time
points are the stored data rows of all the bench's transient runs. The loop
bench's pump-off run stores only its last points, so its 70 000 or more
steps are not counted. The maximum step is 1 ps, which the ASAP7 models need
(doc/failures/tool-asap7-timestep.rst). The whole run took 112 minutes and
798 CPU minutes.

The last whole run, with the model and logic benches and the two planted
faults added, took 140 minutes and 842 CPU minutes, on a machine that other
simulations shared for its first 40 minutes. Its spec check took 136
minutes, the model bench 6.7 to 8.3 CPU minutes a corner, the logic bench
under a minute, and the two faults 194 s. The loop bench at ss with doubled
wires was again the last bench to finish. Its bench walls were not recorded
one by one, so the table above is that of the run before.

=========================  ============  =====================  ==========================
Bench and corner           Wall (min)    Time points            Note
=========================  ============  =====================  ==========================
ring, tt / ss / ff         42 / 48 / 36  0.35M / 0.51M / 0.27M  two parallel runs each
ring, wires x2             33 / 37 / 25  0.40M / 0.58M / 0.30M
phases, tt / ss / ff       13 / 13 / 20  0.10M each             30 samples
phases, wires x2           11 / 10 / 10  0.10M each
divider, tt / ss / ff      6 / 7 / 3     0.11M / 0.15M / 0.08M
pfdcp, tt / ss / ff        36 / 35 / 35  0.13M each             32 runs, ramp starts
loop, tt / ss / ff         97 / 95 / 101 0.51M each             settling and transistor
                                                                runs side by side
loop, ss wires x2          70            0.51M                  started 42 min into the run
=========================  ============  =====================  ==========================

The loop bench's transistor path at tt, run alone with the other corners
(``make loop``, 8 runs on 8 cores), took 4.5 minutes for the band search,
19.5 for the 70 ns pump-off run, 5 for the two frequency runs and the
first-edge run, and 42 for the 32-cycle transistor run. Its settling run took
17 minutes beside it. The whole transistor loop of the plan (80 cycles on
transistors) would take over an hour a corner, which is why the two-run form
is used.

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
