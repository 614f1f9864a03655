Loop bench CPU time cut
=======================

1. Failure
----------

In the last whole sign-off run the loop bench took about 60 CPU minutes at
each corner. The run at ss with doubled wires starts about 15 minutes into
the sign-off, so its transistor path (band search, 70 ns pump-off run, two
frequency runs, first-edge run, 32-cycle run) was the critical path of the
whole run. The aims were a longest chain (``chain_cpu_minutes``) of at most
25 CPU minutes and a bench total (``cpu_minutes``) of at most 40 at ss with
doubled wires.

2. What the CPU goes to
-----------------------

The whole core on transistors runs at the 1 ps maximum step throughout (an
8 ns restart at ss, doubled wires, stored 8008 points), so its cost is
the device evaluation at every step, about 10 CPU seconds per simulated ns
at ss with doubled wires on the shared 8-core machine (load 5 to 8):

==========================================  ========  ==========
Run at ss, wires x2 (separate decks)        Length    CPU s/ns
==========================================  ========  ==========
Pump-off from the bias point, old form      10 ns     10.7
Same, ``.options klu``                      10 ns     10.2
Restart, divider and pump on, old form      8 ns      10.2
Same, KLU and ``.save`` of the 5 vectors    8 ns      9.8
32-cycle run, run 1 (823168b)               129.4 ns  9.7
32-cycle run, after (5a3bf70)               128.9 ns  9.2
32-cycle run at tt, after (5a3bf70)         128.8 ns  10.4
==========================================  ========  ==========

KLU with the saved vectors alone cut 3% and moved the edges of the 8 ns
restart by less than 1e-5 ps. They are kept: the 32-cycle run no longer
holds all 1646 vectors of every step in memory (about 1.7 GB before).

There is no recorded CPU split of the old bench (it printed no CPU record,
and no baseline run was made here). The old split below is estimated at ss
with doubled wires from the CPU per ns of the old deck form above, the
runs' lengths, about 7 s of set-up for each restart, and the clock-generator
runs of the new search (same decks):

==============================  ===================  ===================  ===================
Part (ss, wires x2)             Before (estimate)    Run 1 (823168b)      After (5a3bf70)
==============================  ===================  ===================  ===================
Band search                     1.5 (9 runs)         1.04 (8 runs)        0.87 (8 runs)
Pump-off                        12.5 (70 ns)         7.93 (46.5 ns)       5.99 (37.5 ns)
Lock point and first edge       2.8 (3.5+3.5+7 ns)   1.75 (2.5+7 ns)      1.03 (2.5+3.5 ns)
32-cycle transistor run         21.9                 20.97                19.72
Longest chain                   about 38.7           31.69                27.62
Settling run                    10.6 (1 ps)          10.64 (1 ps)         5.27 (2 ps)
Model block measurements        2.4 (three modes)    2.39 (three modes)   1.50 (mode 0)
Whole bench (cpu_minutes)       about 52             44.72                34.39
==============================  ===================  ===================  ===================

CPU minutes; the whole sign-off run's 60 minutes came on a more loaded
machine. Run 1 is ``make loop CORNER=ss WIRE_SCALE=2`` on commit 823168b
(the pump-off drift then counted the converters' dummy outputs, whose
step-placement noise of a few uV kept it running to its bound of four
extensions, 46.5 ns; the first-edge run was 7 ns and the settling run
1 ps), the After column the same on 5a3bf70 (e7cf5fd and later change
only comments, docstrings, tests and this note).

3. Changes
----------

* The band search is the loop's own (``search_band`` in benches/loop.py,
  with ringsim's public deck and reading functions): the six-step binary
  search at the middle preset, one run for the bracketing neighbours at the
  middle preset, and the window curve (ends and presets) of the kept band
  alone, which the settling run's behavioural ring and the lock-point slope
  need. The old search ran three window curves. Band and tuning curve are
  the same as before (band 57 at ss with doubled wires, 41 at tt).
* The pump-off run lasts as long as its slowest node needs. It runs 20 ns,
  stores every vector over its last 3 ns, and averages each node over the
  first and last four whole ring periods of that tail. While the fastest
  drift of a counted node exceeds 2 uV/ns, the run goes on from its end
  state, at most four times, the first extension 5 ns and later ones sized
  from the node's decay between the last two ends (within 2 to 20 ns).
  Counted are the nodes that do not oscillate and the ring's stage outputs;
  left out are the divider, retimer and PFD (held in reset or idle, started
  over by the release) and the nodes between two devices held off (the
  ring's capacitor plates, the filter's preset decoder, the pump's enable
  gates), which move by leakage alone. The slowest counted node was vrep
  (the follower output, tracking vctrl) at both corners: vctrl relaxes
  between C2 and C1 through R, 5.9 ns at ss with doubled wires and 4.4 ns
  at tt, after the start. The tolerance: the ring moves about 3 GHz/V with
  vctrl, so 2 uV/ns leaves about 12 uV, 9 ppm of the ring, of which a run
  in lock keeps about an eighth (doc/failures/loop-frequency-settling.rst),
  about 1 ppm against the 100 ppm row. The bench prints ``pump_off_ns``
  and ``pump_off_drift_uv_per_ns``.
* The ring's frequency at the settled state comes from the pump-off run's
  tail instead of a 3.5 ns run. The move to the lock point follows the
  tuning curve, a 2.5 ns frequency run there gives the secant, and the
  first-edge run at the secant's move checks the frequency with the divider
  running; beyond 20 ppm off 4.0 GHz it is corrected, at most twice. At
  both corners the first check was within 3 ppm. The first-edge run is
  3.5 ns instead of 7 ns: the first feedback edge comes 0.8 to 0.9 ns after
  the release.
* Every run of the transistor path (band search, bias point, pump-off,
  frequency, first-edge and 32-cycle runs) is urgent, and the path is
  submitted first. The settling run and then the model's block
  measurements run beside it at the yielding priority, one at a time, so
  the bench holds two ngspice processes.
* The settling run keeps only its five vectors and runs at a 2 ps maximum
  step; a run that stops early is run again at 1 ps. Architecture section 4
  asks for one maximum step in the ring, the blocks that feed the model and
  the loop, so that a step error does not show as model error. The settling
  run has no transistor ring and is not compared with the model: the model
  is compared edge by edge with the 32-cycle transistor run, which keeps
  1 ps, as do the ring runs and the model's block measurements. At ss with
  doubled wires the 2 ps settling run reached its end and its phase error
  stayed within 0.09 ps of the 1 ps run at every one of its 80 reference
  edges (vctrl within 3 uV), at about half the CPU (342 against 638 s).
  At tt the 1 ps settling run (588 CPU s against
  320 s at 2 ps) gave settling_phase_error_ps = 1.84, as in the sign-off
  run of 85201a1, against 1.97 at 2 ps: the history moved by a nearly
  constant 0.13 to 0.17 ps from cycle 16 on (vctrl within 10 uV), and the
  tail still crosses zero at tt, so the figure moved by 7%. No row holds
  the settling figure; the offset is a step error of the settling run
  alone, which the rule of one step exists to keep out of the model
  comparison, and the model comparison does not use this run. If the
  settling figure must keep its 1 ps value, SETTLE_STEP = spice.MAX_STEP
  brings it back for about 4.5 CPU minutes a corner (off the chain).
* The model's block measurements inside the loop bench search and trim
  mode 0 alone (``measured_blocks(..., modes=(0,))``); the comparison runs
  the model in mode 0 from the transistor start in the loop's band, whose
  measured row the parameter file keeps. The model bench itself still
  measures every mode.
* The bench records the CPU of every run and prints ``cpu_minutes`` and
  ``chain_cpu_minutes``, also with ``--pullin``.

4. Pump-off length
------------------

=================  =========  ============================  ==================
Corner             Length ns  Slowest node, drift at end    Run
=================  =========  ============================  ==================
ss, wires x2       37.5       vrep, 1.60 uV/ns              make loop, 5a3bf70
tt                 30.6       vrep, 1.79 uV/ns              make loop, 5a3bf70
=================  =========  ============================  ==================

ff was not run. With ff's smaller R and C1 (rscale 0.8, cscale 0.9) it is
expected near tt's.

Most of that length was the start. The first run started from uic, which
kicked vctrl by a few mV through the ring's tuning gates and left every
inner device node to settle, so vctrl relaxed through the filter (about
5.9 ns at ss with doubled wires) and the pump's code-32 mirror gates (gp5)
settled over about 20 ns. The ring now starts for 3 ns with vctrl held at
the core's port, from an operating point with the given nodes held, and
the pump-off runs restart from its end state with vctrl free. The first
pump-off run lasts 8 ns, and the drift rule and its extensions are
unchanged. At ff the operating point does not converge (the supply current
comes out at -49 kA), and in the whole sign-off run it did not converge at
tt either (vctrl 0.3715 V against the 0.3718 V of the run below), so the
start falls back to uic there and the mirror gates settle in the pump-off
run as before (25.6 ns at tt and 27.8 ns at ff in that run). The following lengths come from the
pump-off part of the bench alone (bias point, ring start and pump-off
runs), run at each corner.

=================  =========  ============================  ==========
Corner             Length ns  Slowest node, drift at end    CPU min
=================  =========  ============================  ==========
ss, wires x2       11.0       r7, 1.21 uV/ns                2.13
tt                 16.0       vrep, 0.69 uV/ns              3.01
ff (uic start)     32.8       fb, 1.43 uV/ns                5.43
=================  =========  ============================  ==========

The ring's frequency at the end of the pump-off run at ss with doubled
wires was 3.998597 GHz, against 3.998420 GHz after the 37.5 ns of the uic
start, 44 ppm apart. The lock point is measured from that state by the
frequency run that follows in either case.

5. Figures
----------

Before: the whole sign-off run of commit 85201a1 (schematic), read again
with the end-edge fix, settling from doc/datasheet.rst. After: ``make loop``
runs of the changed bench.

At tt the bench took 36.09 CPU minutes with a chain of 29.52 (band search
0.84, pump-off 5.42 for 30.6 ns, lock point and first edge 0.99, 32-cycle
run 22.26, settling 5.33, model blocks 1.24), on the same loaded machine.

===============================  ========  ========  ========  ========  ========
Figure                           tt        tt        ss x2     ss x2     ss x2
                                 before    after     before    run 1     after
===============================  ========  ========  ========  ========  ========
Pump-off run ns                  70        30.6      70        46.5      37.5
Slowest node drift uV/ns         --        1.79      --        4.18 (a)  1.60
Settling run, phase error ps     1.84      1.97 (b)  8.23      8.25      8.33 (b)
Lock vctrl, transistors V        0.3676    0.3690    0.3212    0.3230    0.3230
Transistor run, phase err ps     1.97      1.92      1.86      1.87      1.90
Frequency error ppm              24.8      22.2      14.3      13.9      13.7
Reference spur dBc               -71.5     -71.50    -75.6     -75.67    -75.87
Power mW                         2.95      2.97      1.97      1.98      1.98
Model error, % of the step       2.52      3.36      14.50     13.09     13.28
cpu_minutes                      about 60  36.09     about 60  44.72     34.39
chain_cpu_minutes                --        29.52     --        31.69     27.62
===============================  ========  ========  ========  ========  ========

(a) a converter dummy output, counted in run 1 only. (b) 2 ps maximum step.

The before columns are of commit 85201a1; the design has changed since
(the lock vctrl is 1.4 and 1.8 mV higher, far more than the pump-off
length moves it), so the like-for-like check is run
1 against after at ss with doubled wires (same design, pump-off 46.5 against
37.5 ns, settling step 1 against 2 ps, model blocks of three modes against
mode 0): the lock figures moved by 0.03 ps, 0.2 ppm, 0.2 dB and under
0.01 mW, and the model error by 0.19 points. At tt the model error with the
blocks of all three modes, from the same transistor run and start, was
3.35% against 3.36% with mode 0 alone (a run of the model blocks of every
mode on the same start, not kept), so the
rise from 2.52% is not the cut of the model blocks; it came with the
design, the new start or both, and no baseline run at tt was made to tell
which. Every lock figure stays well inside its row.

6. Not done
-----------

* The transistor path at ss with doubled wires is the critical path of the
  whole sign-off run (27.5 CPU minutes there, under the 45 of the plan).
  Its 32-cycle run alone takes about 21 CPU minutes at 9.7 s/ns, and KLU and
  the saved vectors were all that the CPU per ns gave.
* At ff, and at tt in the whole sign-off run, the ring start's operating
  point does not converge, so those corners keep the uic start and a
  pump-off run of 26 to 33 ns.
* The 32-cycle run still repeats the first 0.9 ns of the first-edge run.
* At ff the whole loop bench ran only in the whole sign-off run (datasheet
  section 5.1).

7. A 2 ps step for the core on transistors
------------------------------------------

The whole sign-off run of 4159893 took 75.6 minutes and 500.6 CPU minutes,
over the 60 minutes and 400 CPU minutes of the plan. The four loop benches
(tt, ss, ff and ss with doubled wires) were its longest chains, each with a
32-cycle transistor run of about 30 CPU minutes (1782 CPU seconds at tt in
the run of ae216b4). The core's decks (pump-off, restarts, the transistor
run) now take a 2 ps maximum step (``CORE_STEP`` in benches/loop.py); the
blocks that feed the model keep 1 ps. make loop at tt was run on 499814c
twice on the same loaded machine, once at each step (schematic netlists):

===================================  ==========  ==========
Figure (tt)                          1 ps        2 ps
===================================  ==========  ==========
Phase error at reference edge 1      15.889 ps   15.790 ps
Phase error at reference edge 4      5.746 ps    5.503 ps
Phase error at reference edge 11     -0.898 ps   -0.983 ps
phase_error_ps                       1.1482      1.1964
freq_error_ppm                       22.26       23.66
spur_dbc                             -64.38      -63.87
power_mw                             3.0207      3.0215
lock_local_slope_mhz_per_v           -2894.8     -2895.4
model_gain_ratio, model from C1      0.9958      0.9879
model_error_pct, model from C1       2.44        2.49
cpu_minutes                          39.94       28.39
chain_cpu_minutes                    30.74       19.16
===================================  ==========  ==========

The model rows are those of the model started at C1 plus vctrl's mean
offset (doc/failures/loop-monitor-hold-restart.rst), run again from each
run's parameter file and transistor start. The transistor run's phase
error moved by at most 0.25 ps at the first twelve reference edges, and
the model's gain ratio against it by 0.8%. The pump-off run at 2 ps took
16 ns to settle against 11 ns at 1 ps, as its drift fell just under the
tolerance at 11 ns in the one and just over it in the other.

The first runs at ss and at ss with doubled wires with every core deck at
2 ps (on 45e5f8f) did not settle their pump-off runs: a ring stage's mean
over four ring periods wandered by 5 to 8 uV/ns either way from one
extension to the next, over the 2 uV/ns tolerance, where at 1 ps it falls
under it. The pump-off runs, which give the state every restart starts
from, therefore keep the 1 ps step, and the restarts and the transistor
run take 2 ps.

At ff the first restart from the settled state (the lock point's frequency
run) stopped at 2 ps on the time step 6.6 ps after its start ("timestep too
small", node ref_in, make loop at ff on 78daad2). A restart that stops is
now run again under the same name at 1 ps (``run_core``), so a corner where
the coarser step fails keeps the former step and its CPU.

The whole sign-off run of 773cdaa then missed the lock rows at ss (27.1 ps,
212 ppm) and at ss with doubled wires (91.8 ps, 750 ppm). There the ring
runs slower in the restarts at 2 ps than in the pump-off run at 1 ps (284
ppm at the same state in make loop at ss on 6fc9883 below; in the run of
773cdaa the first restart, with vctrl 0.19 mV higher, read 3.99778 GHz
against 3.99942 GHz), and the lock point's secant took its base frequency from the
pump-off run and its second point from a restart: its slope came out with
the wrong sign, the corrections moved vctrl away from lock, and the
transistor run started 2146 ppm off 4.0 GHz. The lock point now takes its
base from a restart of the settled state at the restarts' step
(``lock_point0``), so every frequency of the secant comes from runs at one
step, at the cost of one 2.5 ns restart.
make loop at ss on 6fc9883 (schematic netlists) found the restart at
3.998286 GHz against 3.999420 GHz in the pump-off run, landed the lock
point at 3.999996 GHz on the first move, and gave a phase error of 1.50 ps,
8.1 ppm, model_gain_ratio 0.9888 and model_error_pct 6.23% in 32.5 CPU
minutes.
