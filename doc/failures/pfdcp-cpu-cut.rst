PFD and pump bench over its CPU budget
======================================

1. Failure
----------

The pfdcp bench took about 30 CPU minutes a corner in the last whole
sign-off run and timed out on the loaded machine, against the 6 CPU minutes
of the plan. Run alone at ss on 433b7db with two ngspice processes at a time,
it took 24.57 CPU minutes, with a longest chain of 12.82 minutes. That
bench does not print its CPU time, so its runs were recorded with
spice.start_cpu_record around its main function.

2. Cause
--------

Every one of the 31 decks (the nominal devices and 30 mismatch samples) ran
three times, and the idle deck twice. The following table gives the CPU time
of each kind of run in that ss run.

=========================  ====  ===================  ==============  =============
Run                        Runs  Simulated time       CPU each (s)    CPU (min)
=========================  ====  ===================  ==============  =============
Code-32 current            31    40 ns at 10 ps       8.2             4.23
Supply ramp                32    20 ns at 10 ps       11.9            6.33
Measured, samples          31    4 ns at 1 ps         26.4            13.64
Measured, idle             1     4 ns at 1 ps         22.6            0.38
=========================  ====  ===================  ==============  =============

The supply ramp and the current run spent most of their steps at 10 ps on
mirrors that settle over 15 to 20 ns. In the measured run, a settle cycle
and three 1 ns cycles held mostly quiet time after the pump pulse. The quiet
current of the rest of each 4 ns period came from the last quarter of its
own cycle, where the tail of the pulse was still present, so the cycles
could not be made shorter without moving the figure.

3. Fix
------

The start of every deck is split in two. The supply ramp with both clocks
low now lasts 1.5 ns at a 10 ps maximum step. Its end state is then held by
.ic and the deck settles with the clocks low at a 50 ps step (20 ps for the
code-32 current runs). The nominal front-end deck and the idle deck settle
for 20 ns, and the nominal current run for 30 ns. Each mismatch sample
starts from the nominal devices' settled state and settles for 12 ns, both
its front-end deck and its current run, so no sample ramps up on its own.

The measured deck rests for 50 ps from its held start before any clock
edge. The mean current into each vctrl source over that time is the quiet
current that stands for the rest of every 4 ns period. Three cycles follow,
0.4 ns apart, with the feedback edge 40 ps early, on time and 40 ps late.
Each cycle is integrated from 75 ps before its reference edge. The settle
cycle is gone, so every PFD copy must start with up and dn below half the
supply, or the sample fails. The idle deck has the same start and three 1 ns
cycles, so that its 200 ps offsets and their clock edges lie inside the
cycles. The code-32 current is still the last point of its run.

The following values were measured at ss (schematic netlists, wire_scale 1)
to set these times.

- The pump's code-32 mirror gates (gp5) settle last. From the nominal
  ramp they are within 1 uV of their final value 20 ns into the settle run.
  The 50 ps settle run agrees with the 10 ps ramp of 433b7db within 3 uV
  at 10, 15 and 20 ns.
- Seed 17 started from the nominal state is within about 0.1 mV on every
  node after 10 ns (the slowest is a stack node of the PFD, s1_dn), and its
  code-32 currents are within 0.003 uA of their final value.
- The pump current into vctrl is back to within 0.5 aC of its final charge
  0.3 ns after the reference edge. The quiet current over the first 50 ps
  of the run equals the current over the last nanosecond of a 4 ns cycle
  within 0.001 nA (nominal and seed 17).

At a 50 ps step the bias node vset of the current run stopped on "timestep
too small" at tt on seed 11, whose sourcing follower oscillates (section 5),
so the current runs use 20 ps. At 20 ps and 10 ps the currents of seed 3
at ss agree within 0.0001 uA.

4. Figures
----------

The zero-charge offsets were checked against decks with their three cycles
a whole reference period (4 ns) apart, where nothing is extrapolated, for the
nominal devices and seed 17 at ss (433b7db with the cycle spacing set to
4 ns, schematic netlists, wire_scale 1). The following table gives the
offsets in ps at the low, middle and high control voltage.

===============================  ========================  ========================
Deck                             Nominal                   Seed 17
===============================  ========================  ========================
Cycles 4 ns apart                3.139, 1.360, 0.309       10.797, 8.238, 7.609
433b7db, 1 ns cycles             3.136, 1.330, 0.247       10.795, 8.207, 7.538
b422750, 0.4 ns cycles           3.237, 1.388, 0.359       10.925, 8.281, 7.657
===============================  ========================  ========================

With cycles 4 ns apart from the new start the offsets agree with the first
row within 0.002 ps. The 0.4 ns cycles read 0.03 to 0.13 ps high, because
the pump has not quite recovered from the pulse of the cycle before. Cycles
0.5 ns apart with the quiet current taken from the end of each cycle, as
before, read up to 0.35 ps low. Over the 31 decks at ss every offset of
b422750 lies 0.04 to 0.19 ps above that of 433b7db, against a margin of
10 ps to the 25 ps limit.

The following table gives the figures of the bench (schematic netlists,
wire_scale 1). The 433b7db figures at ss and tt come from that bench run
alone as in section 1, and the one at ff from the datasheet (section 5.3).
The worst sample is seed 3 at ss and tt in both.

=====================================  ========================  ========================
Figure                                 433b7db                   b422750
=====================================  ========================  ========================
static_phase_error_ps, ss              14.67                     14.82
static_phase_error_ps, tt              11.75                     11.72
static_phase_error_ps, ff              10.11                     10.06
static_phase_error_nominal_ps, ss      3.136, 1.33, 0.2472       3.237, 1.388, 0.3592
static_phase_error_nominal_ps, tt      2.268, 0.6957, 1.291      2.318, 0.7307, 1.287
static_phase_error_sigma_ps, ss, tt    5.839, 4.416              5.837, 4.414
icp_up_ua_nominal, ss, tt              15.55, 19.92              15.55, 19.9
icp_dn_ua_nominal, ss, tt              15.73, 20.05              15.72, 19.97
icp_up_sigma_pct, ss, tt               3.61, 4.34                3.62, 4.34
icp_dn_sigma_pct, ss, tt               2.99, 3.69                2.95, 3.67
idle_current_na, ss, tt                0.5392, 0.02392           0.5531, 0.01693
=====================================  ========================  ========================

Over the 31 decks at tt every offset of b422750 lies within -0.03 to
+0.09 ps of that of 433b7db.

The code-32 currents of the samples move by at most 0.02 uA at ss and
0.07 uA at tt, apart from seed 11 (section 5), because the end state is
read after a different time. Trap integration rings on these source
currents from one step to the next. The nominal source current at tt
alternates between 19.97 and 20.07 uA over a 60 ns run at the 20 ps step,
so the last point of either bench can be 0.05 uA off its mean, and its
last printed digit moves with the stop time. Gear integration removed the
ringing, but at a 50 ps step it stopped the nominal current run at ff, so
it was not kept.

The idle current is now the leakage with the pump off, from the quiet start
(0.550 nA for the nominal devices at the top of the window at ss). The old
reading took the quiet current from the last quarter of each 1 ns cycle,
which still held part of the clock-edge tail, and gave 0.539 nA at ss and
0.024 nA at tt, where the new reading gives 0.017 nA.

The following table gives the CPU time of each kind of run of b422750 at
ss, against section 2.

=========================  ====  ======================  ==============  =============
Run                        Runs  Simulated time          CPU each (s)    CPU (min)
=========================  ====  ======================  ==============  =============
Supply ramp                3     1.5 ns at 10 ps         0.9             0.05
Settle, front end          32    12 or 20 ns at 50 ps    1.5             0.80
Settle, code-32 current    31    12 or 30 ns at 20 ps    1.3             0.65
Measured, samples          31    1.25 ns at 1 ps         9.2             4.75
Measured, idle             1     3.05 ns at 1 ps         18.8            0.31
=========================  ====  ======================  ==============  =============

The following table gives the CPU time that the bench prints at each
corner, on a machine shared with other benches (a load of 7 to 8 on 8
cores). The same measured decks took 4 to 8% less CPU time in a run at a
load of about 5.

==========  =====================  =====================
Corner      433b7db CPU, chain     b422750 CPU, chain
            (min)                  (min)
==========  =====================  =====================
ss          24.57, 12.82           6.56, 3.35
tt          21.84, 11.44           7.14, 3.63
ff          not run                6.30, 3.21
==========  =====================  =====================

About three quarters of the remaining time is in the measured runs, whose
cost is set by device evaluation at the 1 ps step (about 2.8 Newton
iterations a step). At tt the two nominal settle runs took 5.8 s each,
against 2.1 and 2.8 s at ss.

5. Seed 11 source current
-------------------------

In the code-32 current run the sourcing follower of seed 11 oscillates at
ss. In a 6 ns run at a 1 ps step, vrep_dn swings from 224 to 407 mV with a
period of about 0.87 ns, and the source current from 15.11 to 15.85 uA. The
swing lasted to the end of a 60 ns run at a 50 ps step. Its printed
icp_dn_ua_seed11 is a point on that swing, so it depends on the stop time
(15.45 uA at 40 ns in 433b7db, 15.63 uA at 12 ns in b422750). At tt the
source current of seed 11 read 19.51 and 19.64 uA at the end of 12 ns runs
at 10 and 20 ps steps, while the sink currents agreed within 0.002 uA, which
points to the same swing. In the front-end decks of seed 11, where the
pump's switches are open between pulses, the current over the quiet start
is steady within 0.002 nA. The swing concerns the follower's design and is
not fixed here.
