.. ==============================================================================
.. design_review.rst   Faults found in the plan and what covers them
.. ==============================================================================

1. Design review
================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
A second review of the plan added three cases. The table below gives, for each
fault, the failing case, its severity, the fix and the test or run that covers
it. A fault whose test is not built yet is written as not yet covered, and its
row in signoff/pending says so.

1.1 First review
----------------

The eleven faults of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fastest band reached only about 3.6 GHz at the middle preset at ss,
       less with doubled wires, and the divider was rated below the fastest
       band at ff.
     - critical
     - Bands span about 2 to 10 GHz at tt. The divider divides 5% above the
       fastest band at every corner.
     - ring bench at every corner and wire scale (rows range_low, range_high,
       band_overlap and their wires2 rows); divider bench at every corner and
       wire scale (row divider_headroom).
   * - 2
     - A plain binary search over 16 bands ended a band step off, and a
       2-count acceptance rejected good bands.
     - critical
     - 32 bands, both bracketing bands measured and the nearer kept,
       acceptance by bracketing with one count of margin.
     - Not yet covered: the logic and its bench are not built. The loop bench
       chooses its band by the same bracketing rule on transistor runs.
   * - 3
     - With PMOS loads on vctrl alone, the load left strong inversion at the
       top of the window, the band gain varied about 30:1, and a slipping loop
       could be called locked.
     - critical
     - The vctrl load is a slvt PMOS pull-up together with a long NMOS current
       steal, whose gains peak at opposite ends of the window. The fixed part
       sits on vload. Lock is lost on any window that is not exactly 64.
     - ring bench prints each band's gain ratio and reach above and below the
       middle preset. The logic case is not yet covered.
   * - 4
     - One trim code per band could not hold bandwidth and margin over
       corners (loop gain 0.45 to 2.06 of nominal).
     - major
     - Pump current set as a fraction of vdd across a replica of the filter
       resistor. Pump code from the measured gain.
     - bias and charge_pump schematics. The model rows loop_bandwidth and
       phase_margin are not yet covered.
   * - 5
     - The noise-optimal crossover sat at the top of the allowed range, and
       corner spread took it past 20 MHz with 48 degrees.
     - major
     - The noise budget sweeps only the crossovers that keep every corner
       inside 6 to 20 MHz and 55 degrees, and changes the pump current until
       the noise crossing lies there.
     - noise budget and its plots (doc/plots). The model rows are not yet
       covered.
   * - 6
     - CI time did not add up (about 320 CPU minutes).
     - major
     - Benches measure only what they need. The loop with doubled wires runs
       at ss alone. CPU time is recorded.
     - CPU time per bench in the datasheet.
   * - 7
     - Ten transistor cycles cannot give the lock rows after a 250 ps step.
     - major
     - 80 cycles from the phase step. Where the transistor loop takes over 30
       minutes, a behavioural settling run of 80 cycles and a transistor run
       of 32 cycles started in lock.
     - loop bench at every corner. Its log names the run of each figure.
   * - 8
     - The pump ran during band search and pulled vctrl toward the target.
     - major
     - cp_en low steers both pump currents into the follower branch.
     - charge_pump schematic and its development bench (no net current with
       cp_en low). The model's search check is not yet covered.
   * - 9
     - Writes before lock were never acted on.
     - major
     - Any write to CTRL, MODE, BAND_OVR or TRIM restarts the sequence, and a
       watchdog restarts it after 16 windows without lock.
     - Not yet covered: the logic is not built.
   * - 10
     - The multi-bit count crossing failed with a slow or stopped feedback
       clock.
     - major
     - Free-running Gray counter sampled through two flip-flops.
     - Not yet covered: the logic is not built.
   * - 11
     - The divider had no reset and could divide by 4. Its ratio changed
       mid-cycle.
     - major
     - Divider reset held during preset. The ratio select is latched and
       applied at the terminal count.
     - divider bench at every corner (row divider_start).

1.2 Second review
-----------------

The three cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - A loop held 0.3% slow with vctrl at its limit reads 63 in one window of
       about five, so neither loss rule ever fires and lock stays declared.
     - major
     - While locked, any single window that is not exactly 64 is a loss of
       lock (doc/control_logic.rst).
     - Not yet covered: the logic is not built. Listed in signoff/pending.
   * - A2
     - The tail-less ring can latch in a common-mode state at power-up, and
       no bench would show it.
     - major
     - The case held: at ff, -40 C with doubled wires and the low preset the
       ring stayed in both common-mode states. The cross-coupled pair was
       raised from 3 to 4 fins, which breaks them, so no start switch was
       needed.
     - ring bench row ring_start: the slowest and fastest bands at the low
       and high presets, started from both common-mode states and from a
       supply ramp, at every corner.
   * - A3
     - The gain trim budget omitted the count error of the gain measurement,
       so the product of factors could leave 0.56 to 1.8.
     - major
     - Count 512 cycles at each preset, presets at fixed fractions of vdd,
       and the worst count error included in the bandwidth and margin rows
       (doc/control_logic.rst). The bias block places the presets at 0.32,
       0.50 and 0.68 of vdd.
     - Not yet covered: the logic and model are not built. Listed in
       signoff/pending.
