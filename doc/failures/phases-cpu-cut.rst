Phases bench CPU time
=====================

1. Failure
----------

The phases bench took 13 to 16 CPU minutes a run in the last whole sign-off
run, against 8 minutes a corner in the plan. Run alone with two ngspice
processes on commit 433b7db, it took the times in the following table, as
the CPU record of its ngspice runs gives them. Wires x1 are the schematic
netlists (wire_scale 1), and wires x2 the doubled wires (wire_scale 2).

==============  ===========  =================  ============
Run             cpu_minutes  chain_cpu_minutes  ngspice runs
==============  ===========  =================  ============
tt, wires x1    8.23         5.96               40
tt, wires x2    6.44         4.63               38
ss, wires x1    6.51         4.82               40
ss, wires x2    7.65         5.59               40
ff, wires x1    8.36         5.97               40
ff, wires x2    7.75         5.58               40
==============  ===========  =================  ============

2. Cause
--------

Every step of the band search and of the vctrl tuning was a 20-cycle
start-up run that wrote the state of every node, about 22 CPU seconds each,
and the last search point was run again as the first tuning step. In the
runs of section 1 these nine runs took 207 s at tt and 203 s at ss with
doubled wires, and the 30 samples, 7 cycles each, took 273 s and 249 s.

The ring does not need that long. A 20-cycle start-up at band 56 and
0.3325 V (ss, wires x2, 433b7db) gave periods of 191.5, 255.7 and 258.00 ps
for its first three cycles and 257.996 ps for every later one. In the
sample runs of a first, uncommitted version of this fix (ss, wires x2), the
period held within 0.02% from the first cycle after a restart from the
settled state with mismatch, also after a vctrl step of 20 mV, and the
spacings held within 0.01 ps from the second cycle.

The samples were also not retuned. Every sample ran at the nominal vctrl,
where its own frequency lay 1.2 to 1.6% below and 0.7 to 1.1% above
4.0 GHz at the six corners (0.5 to 0.7% sigma), from the sample readings of
the runs of section 4. The spacing and duty rows are judged at 4.0 GHz.

3. Fix
------

The search and the secant rule are unchanged, but each point is now a short
start-up reading of six cycles, longer for a band that the rough band guess
puts well below 4.0 GHz, and doubled until ph0 has five rising edges. Its
frequency comes from the last two periods of ph0, and each point is read
once. One 20-cycle settled run is made at the chosen band and vctrl only.
It gives the state that every sample restarts from, as before, and its
frequency must lie within the 0.2% tolerance whenever the reading did.

Each sample is then retuned to 4.0 GHz. A 2.5-cycle reading from the
settled state gives its frequency at the nominal vctrl. When that lies
0.2% or more from 4.0 GHz, vctrl moves by one step of the nominal tuning
slope, which a 2.5-cycle reading 10 mV above the settled point gives. The
measured run then holds 3.5 cycles, of which the last two periods are
measured (it was 7 cycles with the last 4.5 measured). Its own frequency
must lie within 0.2% of 4.0 GHz, or vctrl takes a further step, and a sample
that is still outside after three measured runs fails the bench. The same
seeds draw the same threshold shifts as before.

The nominal run (7 cycles, last 4 measured) is unchanged, and so are the
runs of the sensitivity script, which compare with it.

4. CPU time
-----------

The following table gives the CPU time of the bench after the fix, run
with two ngspice processes on a machine shared with other benches (load
average about 7.5 on 8 cores). With that load, runs of the same length
differed by up to a factor of two in CPU (six-cycle readings at ss took
6.0 to 11.9 s).

==============  ===========  =================  ============
Run             cpu_minutes  chain_cpu_minutes  ngspice runs
==============  ===========  =================  ============
tt, wires x1    5.44         3.69               71
tt, wires x2    4.96         3.17               69
ss, wires x1    4.91         3.32               71
ss, wires x2    5.18         3.52               71
ff, wires x1    5.22         3.55               71
ff, wires x2    5.79         3.90               72
==============  ===========  =================  ============

At tt with wires x1 the readings of the search took 71 s, the settled run
28 s, the nominal and slope runs 11 s, the sample readings 94 s and the
measured sample runs 122 s. The sample readings are the cost of retuning.

5. Figures that moved
---------------------

The readings agree with the 20-cycle runs of the same points within 50 ppm
as printed (four digits in GHz), so every run chose the same band, and the
same vctrl to 0.1 mV. The nominal spacing and duty, converter_power_mw and
buffer_edge_ps are unchanged, except that at ff converter_power_mw moved
from 1.0689 to 1.0688 mW (wires x1) and two nominal spacings by 0.01 ps
(wires x1 and x2). The worst samples are compared in the following table,
the figures before from the runs of section 1 and after from the runs of
section 4.

==============  ==================  ==================  ==================  ==================
Run             Spacing before      Spacing after       Duty before         Duty after
                (ps)                (ps)                (%)                 (%)
==============  ==================  ==================  ==================  ==================
tt, wires x1    29.12 to 33.73      29.21 to 33.31      48.90 to 51.16      48.90 to 51.16
tt, wires x2    29.02 to 33.68      29.14 to 33.29      48.73 to 50.94      48.72 to 50.94
ss, wires x1    29.24 to 33.76      29.14 to 33.44      48.98 to 51.18      48.98 to 51.18
ss, wires x2    29.02 to 33.67      28.93 to 33.44      48.66 to 50.82      48.66 to 50.82
ff, wires x1    29.48 to 33.27      29.46 to 33.01      49.02 to 51.03      49.03 to 51.03
ff, wires x2    29.54 to 33.15      29.48 to 33.02      48.94 to 50.94      48.94 to 50.95
==============  ==================  ==================  ==================  ==================

The shorter measured runs alone move a sample's figures by at most
0.023 ps and 0.013% (ff, wires x1), as the samples that needed no retuning
show. Retuning moves each spacing by up to 0.57 ps and each duty by up to
0.06%. The spacings of a sample scale with its period, so a slow sample
gets shorter spacings once it runs at 4.0 GHz, and a fast one longer. At
ss with wires x2 the lowest spacing (sample 1018, whose vctrl moved from
0.3557 V to 0.3514 V) fell from 29.025 to 28.930 ps, which leaves 0.68 ps
to the 28.25 ps limit. The duty hardly depends on the period, so its worst
samples moved by at most 0.01%.

6. Runs
-------

Every run is ``benches/phases.py`` at one corner with MINOCTA_CORNER,
MINOCTA_WIRE_SCALE for wires x2 and MINOCTA_JOBS=2, on the netlists of
``make netlist``. The runs before are on commit 433b7db, whose bench does not
start its own CPU record, so MINOCTA_CPU_RECORD named the record file. The
runs after are on commit bf15a5d, whose bench prints cpu_minutes and
chain_cpu_minutes itself.
