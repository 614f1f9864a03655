.. ==============================================================================
.. vctrl_monitor.rst   vctrl window comparators for band tracking
.. ==============================================================================

1. Function
===========

The vctrl monitor tells the control logic whether vctrl lies under the
tracking band or over it. The band runs from the bias ladder's vtrack_lo tap
(0.38 vdd) to its vtrack_hi tap (0.62 vdd). In lock, minocta_ctrl raises
mon_clk on a falling reference edge in the middle of every 64-cycle lock
window and holds it for one reference period. Each rising edge of mon_clk
makes one comparison on each side, and the result is held on low and high
until the next one. When vctrl stays outside the band, the logic steps the
ring's band by one (a faster band for low, a slower band for high) and waits
for vctrl to settle before it reads the monitor again.

The cell has the following ports.

=======  =========  ==========================================================
Port     Direction  Function
=======  =========  ==========================================================
vctrl    in         control voltage, sampled while clk is low
lo       in         vtrack_lo of the bias cell
hi       in         vtrack_hi of the bias cell
clk      in         mon_clk, one comparison on each rising edge
low      out        asserted when vctrl lay under lo at the last comparison
high     out        asserted when vctrl lay over hi at the last comparison
vdd      supply     0.7 V
vss      supply     ground
=======  =========  ==========================================================

2. Design
=========

2.1 Clock phases
----------------

Four minimum inverters delay clk by about four gate delays into clk_late.
The sample phase is the NOR of clk and clk_late, so the sampling switches
are closed while clk is low and open as soon as clk rises. The evaluate
phase is the AND of clk and clk_late, so the latches fire only after the
switches have opened and the held levels no longer connect to vctrl or the
taps. The evaluate buffer has 2 fins because it drives the tail and
precharge gates of both comparators.

2.2 Comparators
---------------

Each side is one sampled StrongARM comparator. The low comparator compares
lo with vctrl and the high comparator compares vctrl with hi, so each output
is asserted for vctrl outside its tap. Every input passes through a
transmission gate of one nmos_lvt and one pmos_lvt fin onto a 20 fF hold
capacitor. The complementary pair of equal size cancels most of the charge
injection, and the pmos fin passes the top of the control window. The hold
capacitors keep the sample while the latch kicks the input pair's gates.

The input pair has 16 slvt fins a side, which sets an offset sigma of about
5.3 mV from the kit's 15 mV one-fin threshold spread and keeps enough
overdrive at inputs of 0.25 V. The cross-coupled nmos and pmos devices have
8 lvt fins each, so their offset is divided by the gain of the pair. The
tail has 4 fins to keep its drop small under the pair. Five 1-fin pmos
devices precharge out_p, out_n, both pair nodes and the tail while clk is
low.

A minimum inverter buffers each latch output, and a NOR latch holds the
decision through the precharge phase. A minimum inverter drives low or high
into the logic's synchroniser.

2.3 Size
--------

The cell holds 204 fins (91 in each comparator and 22 in the clock phases)
and four 20 fF hold capacitors. Between comparisons it draws only leakage,
because every node is precharged to a rail.

3. Testbench
============

3.1 Setup
---------

``make monitor CORNER=<corner>`` runs ``benches/monitor.py`` in
``build/runs/monitor/<corner>`` and writes the log to
``build/monitor_<corner>.log``. The monitor sees the bias cell's taps, with
the pump and follower loads replaced by resistors, and the loop filter with
its preset released. vctrl is set through 1 Mohm, which is open over a
comparison, so the kickback lands on the filter alone. Every net between
blocks carries 1 fF times wire_scale. The bench uses two workers, and every
ngspice run uses one thread. A run that stops on the ASAP7 time step at a
2 ps maximum step is run again at 1 ps.

3.2 Offset
----------

The trip of each comparator is found by a bisection of nine comparisons over
the tap plus or minus 64 mV, so the trip is known to 0.125 mV. Every
comparison starts from its own operating point with clk low and makes one
decision 50 ps into the run, which ends at 400 ps. The nominal cell and 30
mismatch samples are searched. Each sample shifts the threshold of every
device by a draw of sigma_vt_1fin / sqrt(nfin) from a fixed seed
(7100 + sample). One ngspice deck runs the bisection of both sides of a
sample, and the bench replays it from the deck's log. Every level must lie
in the middle of the bracket that the outputs before it leave, and every
run must reach its stop time.

The offset of a sample is its trip minus its tap. A band step moves vctrl
by the difference between the kept band and its neighbour. The bench finds
the band that the logic's search ends on at the middle preset, measures the
neighbour band at five levels from each tap inward, and takes the vctrl at
which the neighbour runs at the kept band's frequency at the tap. The
allowance of an offset is the least of half the band beyond the larger step
move, the room from lo down to the control window (0.20 V), and the room from
hi up to vdd - 0.20 V. For each sample the band margin is the least of its
own band (high trip minus low trip) beyond the step move and the room from
each trip to the window's end. A worst offset at or over the allowance, or a
margin at or under zero, is a miss.

3.3 Kickback, supply current and decision delay
-----------------------------------------------

Three runs of the nominal cell make one comparison with mon_clk high for
4 ns. vctrl sits in the middle of the band with both outputs asserted
before, 5 mV under lo with both deasserted, or 5 mV over hi with both
deasserted, so every run switches the outputs that it times. The kickback
is the move of vctrl from its mean over the 0.2 ns before the clock edge.
The peak is the largest move, the residual is the move 8 ns after mon_clk
falls, and the area is the move integrated over the run. The output phase
that the area amounts to is the area times the largest tuning slope of the
band step, divided by 4 GHz. The residual shifts the output phase at a
steady rate until the loop takes it out, and that rate is given per
reference cycle.

The supply current is the mean over a 256 ns lock window with one
comparison, which is the static current plus the charge of the comparison
spread over the window. The decision delay runs from mon_clk's rising edge
to low or high crossing vdd / 2. It must stay under 2 ns, because the
logic's first synchroniser flop samples low and high on the rising reference
edge half a period after mon_clk rises.

4. Results
==========

The figures below come from ``make monitor`` at tt, ss and ff, at commit
813e70c, on the schematic netlists (wire_scale 1). Every corner ran with
no miss. The CPU minutes are those the bench printed, over all runs and over
its longest chain of runs.

=====================================  ========  ========  ========
Figure                                 tt        ss        ff
=====================================  ========  ========  ========
vtrack_lo (V)                          0.2660    0.2527    0.2793
vtrack_hi (V)                          0.4340    0.4123    0.4557
Band width (mV)                        168.0     159.6     176.4
Band at the middle preset              41        55        19
Step move at lo (mV)                   37.4      36.8      22.9
Step move at hi (mV)                   45.2      37.9      35.7
Largest tuning slope (GHz/V)           3.517     3.219     3.355
Offset sigma, low (mV)                 5.77      5.87      5.72
Offset sigma, high (mV)                4.75      5.16      4.64
Worst offset, low (mV)                 -10.38    -10.87    -10.38
Worst offset, high (mV)                +10.62    +11.38    +10.62
Offset allowance (mV)                  61.4      52.7      70.3
Worst offset over allowance            0.173     0.216     0.151
Least band margin (mV)                 55.4      41.3      68.7
Kickback peak (mV)                     0.170     0.128     0.231
Kickback residual (mV)                 0.0012    0.0023    0.0005
Kickback area (mV ps)                  11.85     13.26     9.51
Output phase of the kickback (fs)      10.4      10.7      8.0
Residual phase rate (fs per cycle)     4.3       7.5       1.8
Static current (nA)                    1.75      35.12     0.64
Supply current, one a window (uA)      0.0341    0.0671    0.0374
Power (uW)                             0.0239    0.0446    0.0275
Decision delay (ps)                    123.5     162.2     95.5
CPU minutes, all runs                  3.39      3.66      3.39
CPU minutes, longest chain             1.70      1.85      1.70
=====================================  ========  ========  ========

The nominal cell trips within the search's resolution of both taps at every
corner. The worst low offset comes from sample 18 at tt and ff and from
sample 2 at ss, and the worst high offset from sample 6 at every corner. The
largest kickback peak and the longest decision delay both come from the run
under lo, and the largest area from the run over hi. At ss the static
current is leakage at 125 C.

5. Limits of the results
========================

The following was not run or is not covered.

- The doubled-wire netlists (WIRE_SCALE=2) were not run.
- The kickback, supply and delay runs use the nominal cell at 5 mV of
  overdrive. A decision close to the trip takes longer, and the logic's
  two-flop synchroniser covers it.
- The ladder's resistors are ideal, as the kit has no resistor or mismatch
  model, so the taps carry no mismatch of their own.
- The bench is not a sign-off row, and no loop run with band tracking is
  reported here.
- At ff the search's operating point needs more than the default Newton
  iterations, and the deck raises the limit (failure note
  "Monitor trip search without an operating point at ff").
