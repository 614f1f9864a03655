.. ==============================================================================
.. noise_budget.rst   Phase-noise budget and loop-filter sizing
.. ==============================================================================

1. Noise budget
===============

The loop bandwidth of Minocta is set by a phase-noise budget. Every block's
noise is estimated from device noise (ngspice .noise on the schematic
netlists) and, for the ring, from its impulse sensitivity function (ISF).
Each source is carried to the output through its own loop transfer, and the
jitter is integrated from 10 kHz to 100 MHz. The crossover is then chosen
within the range that the loop's stability limits allow. No figure here comes
from the jitter of a noiseless transient.

``model/noise_budget.py`` runs the whole budget at one corner and mode
(default tt, mode 0: N = 16, 4.0 GHz). It writes ``model/filter.spice``, which
the loop filter and bias read, ``model/budget.json``, and the two plots in
``doc/plots``. Its runs are kept in ``build/runs/noise/<corner>``.

The figures in section 3 are estimates from device noise of the schematic
netlists at tt (0.70 V, 25 C, wire scale 1), mode 0, from the run recorded in
``model/budget.json`` (``make budget`` with the code of commit ae216b4,
727 CPU seconds of ngspice, 420 s on two workers). That run wrote the present
``model/filter.spice``. It took the local gain and count error from the trim
of three 384-cycle windows at the lock point, the rule of the logic (Control
logic, section 4.3).

2. Method
=========

2.1 Oscillator
--------------

The band and lock vctrl are found as the calibration finds them: a binary
search on the frequency at the middle preset, then both bracketing bands over
the control window, each level a separate clock generator run. The oscillator
gain Kvco is the slope over plus and minus 20 mV about the lock vctrl.

One transient of the running clock generator at 4.0 GHz carries 32 charge
kicks into ring node r0, six periods apart and spread evenly over the cycle.
Each kick is a 4 ps current pulse of 2% of q_max, where q_max is the node's
small-signal capacitance at mid-swing times vdd. A second run, identical but
with zero kick charge, has the same source breakpoints and maximum step
(``MAX_STEP`` of minocta/spice.py). The step in edge time across each kick,
read three periods after it, gives Gamma = 2 pi dt / T q_max / dq.

At 32 points of one cycle of the unkicked run, every ring node and every bank
node is held at its instantaneous voltage. The ring nodes are held through
zero-volt sense sources, whose current a CCCS copies into a noiseless 1 ohm
resistor, so .noise reads each node's injected noise current directly. Each
spectrum is fitted as A + B/f (thermal floor and flicker). The eight nodes
are computed separately. Node k's Gamma is r0's, delayed by the lag of node k
behind r0 measured in the same run.

The free-running phase noise (one-sided S_phi, rad^2/Hz) then follows from

- thermal: S_phi(f) = sum over nodes of mean(Gamma^2 A) / (4 pi^2 q_max^2 f^2),
- flicker: S_phi(f) = sum over nodes of mean(Gamma sqrt(B))^2 / (4 pi^2 q_max^2 f^3),

where the mean is over one cycle. The flicker term treats each node's flicker
as one slow source whose strength follows the cycle, so only the part of
Gamma that it weights with a non-zero mean upconverts.

2.2 Other sources
-----------------

The following table lists the other sources and how each is obtained.

=================  =============================================================  ==========================
Source             Obtained from                                                  Transfer to output
=================  =============================================================  ==========================
Charge pump        .noise of the pump output current, both branches on, with      N^2 abs(H)^2 (2 pi / Icp)^2
                   follower and bias, vctrl held at the lock level; weighted by
                   the on-time of both branches in lock over the 4 ns period
Filter resistor    4kTR in series with R                                          through C1, C2 and the loop
Reference          -150 dBc/Hz floor at 250 MHz                                   N^2 abs(H)^2
Refbuf and PFD     kT/C over edge rate, every logic node from ref to up           N^2 abs(H)^2
Retimer            kT/C over edge rate, every logic node of the flip-flop         N^2 abs(H)^2
Converters and     kT/C over edge rate, every logic node from r0 to ph0           none, white at 4 GHz
phase buffers
=================  =============================================================  ==========================

The edge-rate estimates take each node's small-signal capacitance with every
node of the cell held at vdd/2, and its median slew at mid-rail in a
transient, and add sqrt(kT/C) / slew in quadrature. Only nodes that drive a
gate count. The divider is not included, because the retimer takes its edge
from a ring tap.

The pump on-time and the front end's delay come from one transient of the
reference buffer, PFD, pump, follower and bias: the width of the up and down
pulses with the edges aligned, and the time from the PFD's reference input to
half the pump current with the feedback edge 100 ps late. The loop delay is
that delay plus the feedback delay, from a rising zero crossing of r7 - r3 to
the fb edge at the PFD's input that it launches through dts7, the tap7 phase
buffer and the retimer. The feedback delay comes from a 1.5 ns run of the
clock generator at the lock point with the divider on tap0, the retimer on
tap7 and the PFD as the retimer's load, with the core's 1 fF times
wire_scale on every net between blocks.

2.3 The vctrl node
------------------

C2 is the only capacitor of the filter, but vctrl also carries the filter's
preset switches, the pump's switches and dummies, the follower's input and
the ring's tuning gates. Their sum is measured at the lock point in two
parts. An AC run holds vctrl at lock with the filter, the pump (enabled, idle,
code 32), the follower and the bias connected as in the core. The ring's part
comes from a run of the clock generator in which vctrl steps 20 mV either
side of lock and back, through a sense source. The charge that the source
delivers is averaged over whole ring periods at each level, and dQ/dV over
the steps, with the gate leakage between the readings taken out, is the
ring's capacitance. The C2 of a fit of R, C1 and C2 to the sum, less the
filter's own capacitor, is the rest of the node.

2.4 Loop
--------

The loop is type II and third order. With C1/C2 = b the filter's zero and
pole lie sqrt(1 + b) below and above the frequency of its largest phase lead,
fm, which is placed k times above the nominal crossover fc. With
w = 2 pi fc,

- R C1 = sqrt(1 + b) / (2 pi fm),
- C1 + C2 = Icp abs(Kvco) / (N w^2) sqrt(1 + (sqrt(1 + b) fc / fm)^2) / sqrt(1 + (fc / (sqrt(1 + b) fm))^2),

so that the continuous-time loop crosses exactly at fc. The 65-degree
filter has b = 19.4. A wider ratio gives more lead (72.3 degrees at 40) for a
smaller C2, whose cost is ripple on vctrl, and the reference spur of -67 to
-72 dBc against the -32 dBc limit leaves room for it.

C2 here is the whole capacitance of the vctrl node, and
``model/filter.spice`` gets C2 less the rest of the node (section 2.3). The
margin includes reference sampling as exp(-s T/2) with T = 4 ns and the
measured loop delay.

The crossover must stay within 6 to 20 MHz with 56 degrees of margin (the
55-degree limit and 1 degree for the error of the model's vctrl load and
delays) for a loop gain from the low to the high end of the trim budget's
product at every corner's rscale and cscale. The budget measures the
factors that it can at its corner, and each widens its range as in the
model bench (Model bench, section 2):

- the pump current over the 30 mismatch samples of the pfdcp bench's code-32
  current runs (same cells, seeds and settling), 2.58 sigma either side,
- the local gain, the lock point's slope over the slope that the gain rule
  gives from the unrounded counts at the three presets,
- rounding and count error from the counts of the budget's band.

The pump's charge slope at lock (0.92 to 1.00) is the loop bench's and
stays a budget range here.

The pump current follows 1/R through the bias block, so a corner's R spread
moves only the zero and pole. The trim holds Icp Kvco / N, so the modes add
no further spread. Icp R rises with the crossover, and the bias holds the
pump's current only while its replica keeps headroom. A run of the bias and
pump at every locked corner, at Icp R from 0.30 to 0.56 V with vctrl mid
window, gives the code-32 current against its nominal, and the budget takes
only filters whose Icp R lies under the point where one corner's sink or
source current leaves 2% of nominal.

The budget sweeps b over 19.4, 25, 30, 35 and 40, k from 0.80 to 1.30 in
steps of 0.01 and the nominal crossover in 0.1 MHz steps. Of the points that
keep the limits in every case it takes the one with the least jitter at
20 uA.

3. Results
==========

3.1 Oscillator and loop
-----------------------

The following table gives the oscillator and pump figures. The BSIM-CMG
models carry flicker noise: the ring nodes' 1/f corners lie between 14 kHz and
3.8 MHz over the cycle (median 1.1 MHz), and the pump's near 0.2 kHz.

==============================  =====================  =======================================
Figure                          Value                  Run (build/runs/noise/tt)
==============================  =====================  =======================================
Band, lock vctrl                41, 0.369 V            search, curves, slope
Ring frequency in the ISF run   3.9988 GHz             ring_plain
Kvco                            -2.88 GHz/V            slope
r0 capacitance, q_max           41.9 fF, 29.3 fC       ring_cap
Gamma rms, Gamma mean           0.796, 0.126           ring_plain, ring_kicked
Free-running L(1 MHz)           -81.4 dBc/Hz           ring_kicked, held00 to held31
Free-running 1/f^3 corner       32 kHz                 held00 to held31
Pump current (code 32)          20.15 uA               pump_20u_up, pump_20u_dn
Pump noise floor                8.56 pA/rtHz           pump_20u_noise
Pump on-time in lock            44.5 ps                front_end
Front end's delay               40.5 ps                front_end
Feedback delay (to tap7)        59.0 ps (39.1 ps)      feedback
Ring's capacitance on vctrl     12.61 fF               ring_charge
Monitor, switches, pump etc.    42.66 fF               vctrl_ac
==============================  =====================  =======================================

3.2 Crossover
-------------

The following table gives the measured trim factors. The code-32 current's
sigma is 4.27% sinking and 3.59% sourcing, so the pump factor spans 0.890
to 1.110, and the loop gain after trim 0.757 to 1.196 of nominal. The local
gain's budget is the counted_gain row's 0.97 to 1.03, since the trim counts
the band's slope at the lock point; a measured ratio outside it widens it.

==============================  ====================
Factor                          Range
==============================  ====================
Local gain                      0.97 to 1.03 (1.004)
Pump current                    0.890 to 1.110
Code rounding                   0.985 to 1.015
Count error                     0.968 to 1.030
Pump charge slope               0.92 to 1.00
Product                         0.757 to 1.196
==============================  ====================

The bias keeps the pump within 2% of nominal up to Icp R = 0.362 V, where
the ff corner's source current leaves it. The least jitter at each ratio
that keeps 56 degrees over that gain spread is given in the following table
(the 65-degree filter, C1/C2 = 19.4, keeps it only up to 8.6 MHz).

=====  ============  ======  ================  =============  ==========
C1/C2  Crossover     Centre  Worst crossover   Worst margin   Jitter
=====  ============  ======  ================  =============  ==========
19.4   8.6 MHz       1.04    6.51 to 10.42     56.03 deg      2.678 ps
25     10.1 MHz      1.22    7.65 to 12.22     56.09 deg      2.510 ps
30     10.1 MHz      1.30    7.65 to 12.21     57.29 deg      2.481 ps
35     10.2 MHz      1.30    7.73 to 12.31     58.95 deg      2.454 ps
40     10.2 MHz      1.30    7.73 to 12.30     60.38 deg      2.437 ps
=====  ============  ======  ================  =============  ==========

Every ratio reaches the replica's ceiling near 10.2 MHz, and the wider ratio
keeps more margin there, so C1/C2 = 40 at 10.2 MHz is taken. The jitter of
the oscillator's sources equals that of the low-pass group at 24.8 MHz, so a
pump with more headroom at a higher Icp R would lower the jitter further.
The following table gives the loop. C2 is the whole capacitance of the vctrl
node, of which the filter's capacitor is 51.3 fF. The vctrl monitor's two
20 fF hold capacitors, on vctrl through its sampling switches between
comparisons, take most of the rest (doc/failures/monitor-vctrl-load.rst).

==============================  ====================
Figure                          Value
==============================  ====================
Crossover fc                    10.2 MHz
Filter centre fm, k             13.26 MHz, 1.30
C1/C2                           40
Phase margin, nominal           63.96 degrees
Phase margin, worst case        60.38 degrees
Crossover, worst case           7.73 to 12.30 MHz
R                               18.03 kohm
C1, C2                          4.262 pF, 106.6 fF
Zero, pole                      2.07 MHz, 84.9 MHz
Icp, Icp R                      20 uA, 0.361 V
==============================  ====================

The bias sets Icp R as a fraction of vdd from the same file, so the pump
gives 20 uA at code 32 with this resistor.

3.3 Jitter by block
-------------------

The jitter of that run, integrated from 10 kHz to 100 MHz at fc = 10.2 MHz,
is 2.44 ps in total against the 5 ps limit (2.71 ps at the 8.3 MHz of the
65-degree filter before). Its sources are given in the following table.

================================  ==============
Source                            ps rms
================================  ==============
Ring (thermal and flicker)        2.12
Charge pump, follower and bias    0.85
Filter resistor                   0.83
Reference (-150 dBc/Hz floor)     0.14
Reference buffer and PFD          0.07
Retimer                           0.06
Converters and phase buffers      0.01
Total                             2.44
================================  ==============

The model bench gives the jitter after trim at every corner and mode
(Model bench). The plots below are of the budget's run.

.. image:: plots/noise_budget_sources.png

.. image:: plots/jitter_vs_crossover.png

4. Limitations
==============

- The ISF is taken at r0 only. The other nodes use it delayed by their
  measured lag, which holds for a ring of identical stages and loads.
- Holding the bank nodes puts each band switch's whole channel noise into the
  ring node, which overstates it above a few GHz.
- Edge-rate estimates count kT/C at every logic node of the path. They are
  estimates of the order of the result, not .noise results.
- The runs read a copy of build/spice taken when the budget starts, kept in
  the run folder as netlists.
- The supplies and the reference source are ideal. Supply noise is not in the
  budget.
