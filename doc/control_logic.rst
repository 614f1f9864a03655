.. ==============================================================================
.. control_logic.rst   Control logic minocta_ctrl
.. ==============================================================================

Control logic
=============

1. Description
--------------

The control logic, minocta_ctrl, finds the oscillator band, measures the gain
of that band, sets the pump current from it and watches lock. It is
synthesisable SystemVerilog in rtl/ (minocta_ctrl.sv and its parts
rtl/ctrl_*.sv) and has two clock domains. Everything runs on the reference
clock clk_ref except a free-running 12-bit Gray counter, which is clocked by
the retimed divider output clk_fb. The Gray code is sampled through two
flip-flops on the falling edge of clk_ref, because in lock that edge lies half
a reference period from every feedback edge. Nothing else crosses between the
domains.

A window count is the difference of two samples of the converted count, modulo
4096, so the counter needs no reset or enable from the reference domain and a
stopped feedback clock reads as a count of zero. Windows that follow one
another share their boundary sample and leave no gap. Each domain has its
own reset synchroniser, which asserts asynchronously with rst_n and releases on
its own clock. Every flip-flop has an asynchronous active-low reset, and every
output is registered or a multiplexer of registered values.

2. Ports
--------

The following table lists the ports of minocta_ctrl.

================  =========  ====================================================
Port              Direction  Function
================  =========  ====================================================
clk_ref           in         Reference clock, 250 MHz, from the core's ref_out
rst_n             in         Asynchronous reset, active low
clk_fb            in         Retimed divider output from fb_out, may stop
reg_we            in         Register write strobe, sampled on the rising clk_ref
reg_addr[2:0]     in         Register address
reg_wdata[15:0]   in         Write data
reg_rdata[15:0]   out        Read data of reg_addr
band[5:0]         out        Oscillator band, higher code faster
icp[5:0]          out        Pump current code, current = code x unit
div_sel[1:0]      out        Ratio: 00 16, 01 14, 10 12
div_rst           out        Divider reset, high while asserted
preset            out        Holds vctrl at the level that psel picks
psel[1:0]         out        Preset: 0 low (0.32 vdd), 1 middle, 2 high (0.68 vdd)
cp_en             out        Pump enable
lock              out        Lock detected
cal_fail          out        Calibration failed after three restarts
================  =========  ====================================================

The IP top rtl/top/minocta.sv connects these ports to the core. Its clock
load on the core is 285 flip-flop clock pins on clk_ref and 25 on clk_fb
(spice/logic_clock_load.sp).

3. Registers
------------

The register port is synchronous to clk_ref. The following table lists the
registers. Read data is a multiplexer of registered values, and addresses 5 to
7 read as zero.

=======  ========  ==========  =======  ============================================
Address  Register  Bits        Reset    Function
=======  ========  ==========  =======  ============================================
0        CTRL      [0]         1        enable, so the loop calibrates out of reset
0        CTRL      [1]         0        restart, clears itself in the next cycle
1        MODE      [1:0]       0        Mode 0, 1 or 2 (divide by 16, 14, 12)
2        BAND_OVR  [6]         0        Band override enable
2        BAND_OVR  [5:0]       0        Override band
3        TRIM      [7:0]       190      gain_target, the design value of
                                        Icp Kvco / N as a code
4        STATUS    [15]        0        lock (read only)
4        STATUS    [14]        0        cal_fail (read only)
4        STATUS    [13:8]      32       band (read only)
4        STATUS    [5:0]       32       icp (read only)
=======  ========  ==========  =======  ============================================

A write of 3 to MODE is stored as 0. Any write to CTRL, MODE, BAND_OVR or
TRIM restarts the sequence, clears cal_fail and the restart count, and drives
div_sel from the new MODE at once. Writes to STATUS and to addresses 5 to 7
are ignored.

4. Sequence
-----------

4.1 Start
~~~~~~~~~

After reset and after every restart, div_rst is high for 8 reference cycles,
cp_en is low, preset is high with psel at the middle level, and band is 32.
The sequencer then waits 16 reference cycles before its first count, and it
waits 16 cycles again after every change of band or preset. With CTRL enable
low it stays in the idle state at these outputs with lock low.

4.2 Band search
~~~~~~~~~~~~~~~

The band search is a six-step binary search at the middle preset over the 64
bands, starting at band 32. Each step counts feedback cycles over a window of
64 reference cycles. A step clears its bit when the count is above 64, which
means that the band is too fast, and keeps it otherwise. The search ends on the
highest band that counted 64 or less. That band and the one above it (bands 62
and 63 when the search ends at 63) bracket the target, and both are counted
again at the middle preset over 128 reference cycles, where the target count
is 128. The band whose count lies nearer 128 is kept, and on a tie the higher
band is kept. The pair fails the calibration where band 0 of the pair 0 and 1
counts over 128, or band 63 of the pair 62 and 63 counts under 128.

The pair is counted over twice the search window because one count of 64 is
1.6% of the target, too coarse to tell which band lies nearer. At the slow
and cold crossing in mode 1, bands 43 and 44 run at 3.492 and 3.594 GHz at the
middle preset, 0.2% under and 2.7% over 3.5 GHz. They count 63 and 65 over
64 cycles, a tie that keeps band 44 and puts lock 47 mV above the middle
preset, and 127 and 131 over 128 cycles, which keeps band 43. Lock then lands
near the middle of the control window, where the gain counts of section 4.3
stand for the local slope.

With BAND_OVR enabled the search is skipped and the override band is used. The
gain measurement and lock detection run as usual.

4.3 Gain measurement and pump code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kept band is counted over 384 reference cycles three times: at the
middle preset (count_middle), which the bracketing pair has already left on,
then at the low preset (count_low) and at the high preset (count_high). The
target over 384 cycles is 384. Calibration succeeds only if count_high is at
most 383 and count_low is at least 385, which leaves one count of margin at
each end.

The presets are fixed fractions of vdd, so their spacing is known and the
counts trace the band's tuning curve at three points a half-span apart.
Because the counts are of feedback cycles, they already include the divide
ratio. The loop's gain follows the ring's slope where it locks, which can
lie tens of millivolts from the middle preset, and the chord between the
outer presets differs from that slope by several percent where the ring's
gain changes with vctrl. The logic therefore takes the slope of the parabola
through the three counts at the lock point. With

    delta     = count_low - count_high
    curvature = count_low - 2 x count_middle + count_high
    offset    = count_middle - 384

the lock point lies 2 x offset / delta half-spans above the middle preset to
first order, and the parabola's slope there, in counts over the span of the
outer presets, is delta_local = delta - 4 x curvature x offset / delta. One
rule then holds Icp Kvco / N in every mode:

    icp = round(12 x gain_target x delta / (delta^2 - 4 x curvature x offset)),
    limited to 1 ... 63

The factor 12 is 16 x 384 / 512, so that gain_target keeps the meaning it had
with windows of 512 cycles. With the reset gain_target of 190 a local
difference of 71.25 counts gives 32, the middle of the code range, so code
rounding stays within 1.6%.

A serial unit (rtl/ctrl_slope.sv) forms the denominator
delta^2 - 4 x curvature x offset and the numerator 24 x gain_target x delta
plus the denominator by Horner's rule, one bit of delta, offset and
gain_target a cycle over 13 cycles, in place of three multipliers. A
restoring divider of 27 quotient bits (rtl/ctrl_divider.sv) then divides the
numerator by twice the denominator in 27 cycles, which rounds halves up.
Both are exact for every count the windows can read. The bracket check
keeps the denominator above delta^2 / 2, so it is never zero or negative and
needs no check of its own: with count_low - 384 = a and 384 - count_high = b,
both at least 1, the curvature term can lower delta^2 by at most
(a - b)^2 / 2, which is less than (a + b)^2 / 2.

The loop-gain budget allows the count error of the gain measurement only
0.97 to 1.03. Each count can be off by almost one, which moves delta_local
by about 2 counts. The ring's lock bands span about 18% between the presets,
which gives delta_local of 65 to 74 counts over 384 cycles at tt and ff in
every mode (model bench on 1d79309), where 2 counts are 2.7 to 3.1%, at the
edge of the budget. The model bench takes the count error of each case from
its own counts, every count moved by one either way, and widens the budget
where it reaches further. A band that spanned only the 8% minimum of the
oscillator plan would give about 31 counts and a 6.5% error, so the windows
must grow if the ring's gain falls that far.

4.4 Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~~~~~

After the pump code is set, preset goes low and cp_en high. Lock is declared
after four consecutive gapless windows of 64 reference cycles that each count
exactly 64. While lock is declared, any window that does not count exactly 64
clears lock and restarts the sequence. This catches a loop that slips one
cycle in several hundred, such as a ring held 0.3% slow with vctrl at its
limit, which reads 63 in only one window of about five.

A watchdog restarts the sequence if lock is not declared within 16 windows of
the release. A failed calibration, in the band search or in the gain
measurement, restarts the sequence in the same way. The restart count is
cleared when lock is declared, and a loss of lock restarts without adding to
it. When an attempt fails after three restarts, cal_fail is set and the
sequencer stops with cp_en low and preset high at the middle level. A failing
part therefore makes four attempts in all. Lock is never declared while cal_fail
is set, and cal_fail clears only on reset or on a write to CTRL, MODE,
BAND_OVR or TRIM.

5. States
---------

The sequencer has the states in the following table. Its outputs are
registered from the next state and change on the clock edge that enters the
state.

==============  ======  =====  =============  ==========================================
State           band    cp_en  preset, psel   Leaves when
==============  ======  =====  =============  ==========================================
DIVIDER_RESET   32      0      1, middle      8 cycles with div_rst high have passed
IDLE            32      0      1, middle      a register write
SEARCH          trial   0      1, middle      the sixth window is counted
BRACKET_LOW     lower   0      1, middle      its window is counted
BRACKET_HIGH    upper   0      1, middle      its window is counted
GAIN_MIDDLE     kept    0      1, middle      its window is counted
GAIN_LOW        kept    0      1, low         its window is counted
GAIN_HIGH       kept    0      1, high        its window is counted
PUMP_CODE       kept    0      1, middle      the slope unit and the divider are done
TRACK           kept    1      0, middle      lock, or the 16th window without it
LOCKED          kept    1      0, middle      a window that does not count 64
FAILED          last    0      1, middle      a register write
==============  ======  =====  =============  ==========================================

A register write leads from every state to DIVIDER_RESET. A failed
calibration leaves BRACKET_HIGH or GAIN_HIGH, and the watchdog leaves TRACK,
for DIVIDER_RESET or, after three restarts, for FAILED.

The following table gives the length of each step in reference cycles. A
window step holds 16 settle cycles, one cycle to take the start sample, the
window and one cycle to act on the count. The lock windows follow the
release with no settle cycles.

=============================  ======  ==========
Step                           Cycles  Time (us)
=============================  ======  ==========
Reset synchroniser             2       0.01
Divider reset                  8       0.03
Band search, 6 windows         492     1.97
Bracketing pair, 2 windows     292     1.17
Gain, 3 windows                1206    4.82
Pump code                      42      0.17
Four lock windows              258     1.03
Total, reset release to lock   2300    9.20
=============================  ======  ==========

The pump code takes 13 cycles of the slope unit, one to start the divider,
27 of division and one to act on the quotient. The shortest time from reset
release to lock is therefore 9.2 us, inside the specification's stretch
limit of 10 us for cold start. The three gain windows take 4.8 us of it, and
the bracketing pair 1.2 us.

The following table gives the times of the model with the logic on the tt
parameter file of the tests (tests/cases/model_tt.params), from
model/run_model.py in each mode on 1d79309. A cold start in mode 1 or 2
includes the MODE write four cycles after the reset release. Where one lock
window after the release does not yet count 64, lock comes a window
(0.26 us) later than in the step table. That parameter file holds the ring
of an earlier, slower-tuning design, so its lock bands take pump codes near
63.

====  ===============  ===========  ================  =========
Mode  Cold start (us)  Relock (us)  Mode change (us)  Next mode
====  ===============  ===========  ================  =========
0     9.458            9.704        9.200             1
1     9.214            9.448        9.456             2
2     9.214            9.704        9.456             0
====  ===============  ===========  ================  =========

6. Verification
---------------

The logic bench (benches/logic.py) runs the self-checking loop bench
benches/logic/tb_loop.sv, which closes the real-number model around
minocta_ctrl with the tt parameter file, and the reset test
benches/logic/tb_reset.sv in Icarus. The reset test holds rst_n low for four
reference cycles with every input known, releases it and checks every output
bit, with reg_rdata read at all eight addresses, both in reset and four cycles
after the release. It prints the number of bits that were unknown (x or z) at
either check, and it must print 0. The lint is ``verilator --lint-only -Wall``
with no waiver other than the unused upper write bits of the register block.
tests/test_logic_rtl.py runs the lint and the reset test.

The following table lists the cases that the loop bench holds, the first seven
as they were set before the logic was built. The bench has only the tt
parameter file, so the cases at the top edge of the fastest band scale its ring
table until the target lies just inside or just outside band 63, in place of a
run at ss.

=========================================================  =============================  ================================
Case                                                       Expected                       Bench case
=========================================================  =============================  ================================
Constant 0.3% frequency error after lock                   lock lost, sequence restarts   frequency_error_0p3pct
Target midway between the two most widely spaced bands     nearer band kept, lock         band_midway
Target near either band of the widest step                 nearer band kept, lock         band_near_lower,
                                                                                          band_near_upper
Target at the top edge of the fastest band                 lock, or cal_fail if outside   top_edge_inside, top_edge_outside
MODE write in every sequencer state                        sequence restarts              mode_write_* (12 cases)
Stopped feedback clock                                     count zero, lock lost          stopped_feedback
Counts stuck at 63 and at 65                               no lock, cal_fail after 3      stuck_63, stuck_65
Calibration that cannot succeed                            cal_fail, no lock              calibration_impossible,
                                                                                          calibration_slow_override
Lock in every mode and at other TRIM codes                 lock, pump code by the rule    lock_mode0 to lock_mode2,
                                                                                          pump_code_trim200,
                                                                                          pump_code_trim60
Band override                                              override band kept, lock       band_override_38
Phase step of four feedback cycles in lock                 lock lost                      phase_kick
No lock within 16 windows                                  restart, cal_fail after 3      watchdog
CTRL enable cleared and set again                          idle outputs, then lock        ctrl_disable
Bracketing pair with a tie and with either band nearer     tie keeps the higher band      bracket_tie_keeps_higher,
                                                                                          bracket_nearer_lower,
                                                                                          bracket_nearer_upper
Pairs that only the 128-cycle count tells apart (the slow  nearer band kept, tie keeps    bracket_slow_cold_keeps_lower,
and cold crossing, distances under one 64-cycle count      the higher band                bracket_fine_nearer_lower,
apart either way) and a tie at 128                                                        bracket_fine_nearer_upper,
                                                                                          bracket_tie_128_keeps_higher
Pump code exact, rounded, limited at 63 and at 1           icp by the rule                pump_code_*
Gain counts at 385/383 and one count short at each end     lock, or cal_fail              gain_margin_*
Middle count 6 over and 6 under the target, with either    icp of the lock point's        gain_local_fast_middle,
sign of curvature                                          slope, not the chord's         gain_local_slow_middle,
                                                                                          gain_local_concave
One feedback edge dropped at each cycle of a window        lock lost                      windows_gapless
Lock while cal_fail is set, lock with vctrl off window     never                          assert_*
=========================================================  =============================  ================================

The planted fault tests/faults/logic_window_short.patch shortens the
lock-detect window to 63 cycles, so the feedback counts 63 in every window in
lock. With it applied to a copy of the repository at 1d79309, the loop bench
failed 43 of its 52 cases, every case that expects lock among them.

The gain_local cases give delta 64 and curvature 16 (-16 in the concave
case), with the middle count at 390 or 378. The rule gives 39, 33 and 39,
where the chord alone gives 36 and a correction of the wrong sign 33, 39 and
33. With the sign of the correction swapped in ctrl_slope on a copy of
1d79309, the loop bench failed 10 cases, the three gain_local cases among
them.

7. Layout flow
--------------

7.1 Constraints
~~~~~~~~~~~~~~~

minocta_ctrl is placed and routed by the stock OpenROAD flow of the ASAP7 kit
(flow/Makefile, flow/config.mk and flow/constraint.sdc). The flow bench
(benches/flow.py) runs it from the RTL on three cores and reads the flow's own
reports. The constraints are listed in the following table.

===========================  ==================================================
Constraint                   Value
===========================  ==================================================
clk_ref                      4000 ps (250 MHz)
clk_fb                       998 ps, the fastest band at ff divided by 12
Derate                       0.95 early, 1.05 late, on cells and nets
Register port                input and output delay 800 ps (20%) max, 0 min,
                             from the mean clk_ref arrival at the registers
Outputs                      2 fF load
Inputs                       driven by BUFx2_ASAP7_75t_R
rst_n                        250 ps from the port, no hold check
Gray count into clk_ref      998 ps, clock latency ignored, no hold check
===========================  ==================================================

The feedback period comes from the highest frequency of the fastest band at
ff, 12.01 GHz in the ring bench of the whole sign-off run of 3bb6d01
(schematic netlists), divided by 12 as in the band search. The Gray count is
the only path from clk_fb to clk_ref. It is bounded by a maximum delay of one
feedback period rather than cut by asynchronous clock groups, because the
bits' skew must stay within one count for the two-flop synchroniser to read
a neighbouring code.

The port delays count from the clock's source until the tree is built and
from the register nearest the tree's mean arrival after it. The flow's own
repair after the tree is therefore skipped, and the constraints are read again
before the same repair runs (flow/post_cts.tcl).

7.2 Corners
~~~~~~~~~~~

Synthesis maps at the kit's slow Liberty corner (SS, 0.63 V, 100 C). Every
repair step and the final report time the slow and the fast corner (FF,
0.77 V, 0 C) in one session, so that hold is repaired where it is shortest.
Hold repair works to a margin of 20 ps. The flow's final report gives the
worst slack over both corners, so a step after it writes each corner's worst
setup and hold slack to a report of its own (flow/corner_report.tcl).

7.3 Result
~~~~~~~~~~

The following table gives the result of the flow bench on the logic with
the three gain windows and the serial slope unit (``make flow`` on 1d79309,
RTL through the stock flow, slack after extraction of the routed layout).

=============================  ==========
Figure                         Value
=============================  ==========
Standard cells, fill aside     3277
Registers                      310
Cell area                      370.9 um^2
Core area                      not read in this run
Utilisation                    44.0%
Detailed-route violations      0
Setup slack, slow              0.240 ns
Setup slack, fast              0.244 ns
Hold slack, slow               0.049 ns
Hold slack, fast               0.022 ns
Run time                       5.7 min
CPU time                       10.9 min
=============================  ==========

The worst setup slack at the slow corner is that of the reset's 250 ps bound,
with the feedback counter's carry chain 6 ps behind it. Every register is a
flip-flop with asynchronous set and reset (DFFASRHQNx1_ASAP7_75t_R), the kit's
only one with a reset, so the cell count includes a tie cell on each unused
set input, 312 tie cells in all. It also holds 268 tap cells and 108 buffers
of timing repair. The logic with the two 512-cycle gain windows and a 14-bit
divider (``make flow`` on f8557f8) held 199 registers in 200.2 um^2, so the
gain rule at the lock point adds 111 registers and 171 um^2. Its slope
unit and the 27-bit divider take 121 of the registers. Three multipliers in
place of the slope unit gave 406 um^2 against 267 um^2 for the serial unit
in a yosys synthesis at the kit's slow corner. The routed layout is drawn in doc/plots/layout.png
(scripts/plot_layout.py).

7.4 Planted fault
~~~~~~~~~~~~~~~~~

The planted fault tests/faults/flow_gray_bound_ns.patch writes the bound of
the Gray-counter crossing in ns (0.998) in the SDC, which is in ps on ASAP7.
With it applied to a copy of 605ec46, the flow bench gave a worst setup slack
of -0.153 ns at the slow corner and -0.066 ns at the fast corner, which fails
the row flow_setup.

A hold margin of -100 ps in place of +20 ps is not caught. With the port
delays counted from the tree's mean arrival the routed layout needs almost no
hold repair, and that run ended with 2 ps of hold slack at the fast corner.
