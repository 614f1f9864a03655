.. ==============================================================================
.. design_review.rst   Faults found in the plan and what covers them
.. ==============================================================================

1. Design review
================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults they could show.
A second review of the plan added three cases, a review of the first loop
as built added five, a review of the loop with its logic, model and
corners added five more, and a review of the repaired loop seven. The table below gives, for each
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
     - 32 bands (64 since finding 14), both bracketing bands measured and
       the nearer kept, acceptance by bracketing with one count of margin.
     - logic bench (row logic_bench): cases band_midway, band_near_lower,
       band_near_upper, bracket_tie_keeps_higher and the exact gain-margin
       cases, and the bracket cases over 128 cycles (finding 27). The loop
       bench runs the band that the calibration keeps.
   * - 3
     - With PMOS loads on vctrl alone, the load left strong inversion at the
       top of the window, the band gain varied about 30:1, and a slipping loop
       could be called locked.
     - critical
     - The vctrl load is a slvt PMOS pull-up together with a long NMOS current
       steal, whose gains peak at opposite ends of the window. The fixed part
       sat on vload, and its gates are on vss since finding 13. Lock is lost
       on any window that is not exactly 64.
     - ring bench prints each band's gain ratio and reach above and below the
       middle preset. The logic bench's frequency_error_0p3pct case covers
       the loss rule.
   * - 4
     - One trim code per band could not hold bandwidth and margin over
       corners (loop gain 0.45 to 2.06 of nominal).
     - major
     - Pump current set as a fraction of vdd across a replica of the filter
       resistor. Pump code from the measured gain.
     - model bench at tt, ss and ff, every mode and every trim-factor end
       (rows loop_bandwidth and phase_margin: lowest crossover 6.57 MHz and
       lowest margin 55.5 degrees, both at ss). The planted fault
       bias_pump_mirror_half.patch must fail loop_bandwidth.
   * - 5
     - The noise-optimal crossover sat at the top of the allowed range, and
       corner spread took it past 20 MHz with 48 degrees.
     - major
     - The noise budget sweeps only the crossovers that keep every corner
       inside 6 to 20 MHz and 55 degrees, and changes the pump current until
       the noise crossing lies there.
     - noise budget and its plots (doc/plots). It sweeps the trim budget's
       gain ends (0.73 to 1.24, with the pump's charge slope at lock) over
       the filter spreads of every corner and takes the crossover with the
       most margin, 8.3 MHz, because the noise crossing (25 MHz) lies above
       the allowed range. The model bench's rows
       loop_bandwidth and phase_margin cover the result.
   * - 6
     - CI time did not add up (about 320 CPU minutes).
     - major
     - Benches measure only what they need. The loop with doubled wires runs
       at ss alone. CPU time is recorded.
     - CPU time per bench in the datasheet (section 10). A whole clean-clone
       run of b60e30d took 56.5 minutes and 349.8 CPU minutes on 8 cores
       (finding 20). With the flow bench, the model bench with doubled wires
       and the fourth fault, the run of 297b07d took 60.9 minutes and 398.2
       CPU minutes, and the run of 4f19ecd, with the charge-slope runs and
       the ff fallbacks, 64.6 minutes and 428.5 CPU minutes, and the run of
       6fc9883, with the vctrl monitor, every-state divider starts and the
       temperature runs, 78.1 minutes and 519.7 CPU minutes, over the budget
       (signoff/pending, ci_time).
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
     - logic bench: a MODE write in each of the eleven sequencer states, and
       the watchdog case.
   * - 10
     - The multi-bit count crossing failed with a slow or stopped feedback
       clock.
     - major
     - Free-running Gray counter sampled through two flip-flops.
     - logic bench cases stopped_feedback, stuck_63 and stuck_65. The
       crossing's timing in the flow is not run yet.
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
     - logic bench case frequency_error_0p3pct (a ring 0.3% slow after
       lock loses lock and restarts), and the planted fault that shortens
       the lock window to 63 cycles.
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
     - On the resized ring the count difference over 512 cycles is 91 to
       102 at tt, ss and ff in every mode (model bench), so 2 counts are at
       most 2.2%. The logic bench checks the acceptance margins and the
       pump-code rounding, and the model bench takes the count error at its
       worst in rows loop_bandwidth and phase_margin.

1.3 Review of the first loop
----------------------------

The five faults found in the first closed loop as built are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The four ring cells draw 0.25 mW and give 4.71 ps of the 5.69 ps
       jitter estimate at tt, and most of the spacing and duty spread under
       mismatch.
     - critical
     - Ring resized for noise (about 2 mW), converters and buffers for
       matching.
     - model bench (row jitter: 2.93 ps worst, ss mode 0, with the ring at
       2.5 ps) and noise budget at tt (ring 2.45 ps against its 1.8 ps
       share); phases bench at every corner and wire scale (rows
       phase_spacing and duty_cycle: 28.93 to 33.44 ps and 48.66 to 51.18%
       over 30 samples at every corner and wire scale, met).
   * - 13
     - vload is a resistive tap with 1 pF that the ring follows at
       16.8 GHz/V. Its noise gives 3.0 ps at tt, and its slow settling was
       the whole lock-frequency miss.
     - critical
     - Load gates to vss and the vload net removed.
     - The vload net, its ladder and its port are gone from ring_cell, ring,
       clockgen, bias and core; tests/test_deck_ports.py checks every bench
       deck's instances against the ports. The loop bench's frequency rows
       (16.9 to 39.5 ppm at tt, ss and ff, 13.6 ppm at ss with doubled wires) cover the lock frequency without it.
   * - 14
     - At ss the binary band step is as large as a band's span, so only one
       band brackets 4.0 GHz and a slightly slow die has none.
     - major
     - A half-unit sixth band bit (64 bands), overlap checked at the presets
       as well as at the window ends.
     - ring bench at every corner and wire scale: rows band_overlap and
       band_overlap_wires2 (83.8 to 88.4%, 82.0 to 85.2% at the presets), range_low, range_high and their
       wires2 rows; the bench prints the overlap at the presets and where
       4.0 GHz lands in the window.
   * - 15
     - The filter leaves 45 degrees at the worst gain of the trim budget,
       and the pump mirrors take most of the static phase error at ss.
     - major
     - Crossover 7.75 to 8.75 MHz, trim factors budgeted to 0.8 to 1.25,
       larger bias replica voltage and mirrors, wider pump mirrors.
     - model bench at tt, ss and ff with every trim factor at its worst:
       rows loop_bandwidth (lowest 6.57 MHz, ss) and phase_margin (lowest
       55.5 degrees, ss). pfdcp bench at every corner: row
       static_phase_error (worst 14.82 ps at ss) and the printed code-32
       current sigma (3.6 to 5.1%, against the 3% of the plan, listed in
       doc/failures/pump-current-spread.rst).
   * - 16
     - The 32-cycle transistor run started from a lock point measured while
       vload was still settling, so its frequency figure measured the
       bench's start, not lock.
     - major
     - The transistor run restarts from the end state of a pump-off run of
       the whole core that lasts until no node drifts faster than 2 uV/ns,
       with vctrl and C1 moved to the lock point found from its tail, a
       frequency run and the first-edge run.
     - loop bench rows lock_typical, lock_typical_frequency, lock,
       lock_frequency and the wires2 rows at ss. ``make loop-pullin`` runs
       the whole loop on transistors at tt from the middle preset with the
       250 ps step for 100 reference cycles: within 25 ps from 172 ns after
       the step, 2.41 ps and 11.6 ppm over the last 16 cycles, 112 CPU
       minutes.

1.4 Review of the loop with its logic, model and corners
--------------------------------------------------------

The loop with its logic, model and corners was reviewed as built, from the
netlists, benches, logic, model, noise budget and datasheet and from the log
of a clean-clone CI run. The five faults it found are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The ss phase margin (55.48 degrees) is met only by a model that leaves
       out the ring's tuning gates on vctrl (about 13 to 23 fF) and the
       feedback path's delay. With 15 fF more on vctrl the margin is about
       54.8 degrees.
     - critical
     - C2 is the sized value less the rest of the vctrl node measured at the
       lock point (14.08 fF at tt). The model's filter is fitted to the whole
       admittance at each mode's lock point, and the measured ring-to-fb delay
       is added to the loop delay. The filter is centred 1.05 times above the
       8.3 MHz crossover. With the pump's slope in the trim budget the worst
       case keeps 0.81 degrees over the limit in the budget, 0.19 short of
       the 1-degree reserve.
     - The model bench's phase_margin and loop_bandwidth rows at every
       corner, mode and trim case, with vctrl_capacitance_ff,
       ring_vctrl_capacitance_ff and feedback_delay_ps printed beside them;
       tests/test_vload.py (a known extra capacitance recovered within
       2%). The loop bench's model and settling deck take the same
       measurement.
   * - 18
     - Calibration counts while C1 still follows the preset (time constant
       180 to 270 ns), so the count difference reads 3 to 8% short and the
       pump code comes out high.
     - critical
     - While preset is high a series gate takes C1 apart from R, the
       selected tap drives vctrl alone, and a buffer on only during preset
       drives C1 to the same level. The model settles vctrl and C1 through
       the measured source resistances and starts from 0 V.
     - The preset bench (rows preset_count and preset_count_wires2): the
       gain-window counts through the preset sequence on transistors against
       an ideal preset, and preset_tau_ns; the model's cold start from 0 V in
       every mode.
   * - 19
     - The core gives the logic no feedback or reference clock, so the IP as
       assembled counts zero and sets cal_fail.
     - critical as built
     - Ports fb_out and ref_out through phase buffers of their own, loaded by
       spice/logic_clock_load.sp (174 and 25 flip-flop clock pins from a
       synthesis of the logic, and 1 fF times wire_scale).
     - tests/test_logic_ports.py checks the IP top rtl/top/minocta.sv (every
       input of minocta_ctrl driven by a core port or a top-level input) and
       catches two planted clk_fb faults. The loop, divider and pfdcp benches
       carry the clock load, and pfdcp takes fb from a tap buffer and the
       retimer.
   * - 20
     - A whole sign-off run took 140.5 minutes and 875 CPU minutes on 8
       cores, against CI's hard limit of 120 minutes.
     - major
     - Each bench measures only what its figures need. The loop's pump-off
       run lasts as long as its slowest node, measured. The loop's transistor
       path runs at normal priority and every other run yields, so the
       longest chain keeps a core on a loaded machine.
     - CI's own log, which prints the whole run's wall and CPU time, and the
       CPU minutes and longest chain that every bench prints (datasheet
       section 10).
   * - 21
     - The model's ring table holds three points a band, so its gain at lock
       is a segment's chord, up to 36% above the transistors' slope (ff).
     - major
     - Each band has its own vctrl points, with the lock run's three among
       them, and a monotone cubic through them, so the model's slope at lock
       is the ring's local slope. The model's pump gives the net charge of
       one comparison against the phase error, which the loop bench measures
       with the core's feedback path into the loop filter, and its static
       offset delays the reference edge, no longer the feedback edge
       (doc/failures/model-gain-chord.rst, third attempt).
     - Rows model_slope (model bench), model_gain and model_gain_wires2 (loop
       bench, the model's phase-error drop over the first four edges against
       the transistors'); tests/test_ring_law.py in Python and Icarus,
       tests/test_pump_charge.py.

1.5 Review of the repaired loop
-------------------------------

The loop with the repairs of findings 17 to 21 was reviewed as built, from
its netlists, benches, logic, model, noise budget, datasheet and pending list,
with the project's own loop model and a clean-clone CI run beside it. The
seven faults it found are listed in the following table, each with the
runs and tests that now cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At its lock band and the middle preset the ring runs 18 to 30% slower
       at 125 C than at -40 C, while a band reaches about 9% either side of
       its lock point inside the window, so a part calibrated at one end of
       the temperature range loses lock at the other and restarts.
     - major
     - A vctrl_monitor cell compares vctrl with the bias ladder's
       tracking taps (0.38 and 0.62 vdd) once a lock window, and in LOCKED
       the logic steps the band by one toward the middle when vctrl stays
       outside them, counting the steps in TRACK.
     - vctrl monitor bench (make monitor at tt, ss and ff): offset over 30
       mismatch samples against the band's allowance, kickback and supply
       current (Datasheet, section on temperature tracking). Loop bench:
       the monitor clocked once in the counted window of every transistor
       run, so the lock, spur and power rows include it. Logic bench cases
       track_drift_slower, track_drift_faster, track_monitor_stuck_high,
       track_monitor_stuck_low, track_write, track_window_end,
       track_top_end and track_off_in_override. Model bench rows
       temperature_windows, temperature_restarts, temperature_bandwidth and
       temperature_phase_margin at tt, ss and ff (tests/test_temperature.py).
       One band step on transistors at tt (make loop-band-step,
       tests/test_band_step.py).
   * - 23
     - The trim budget held the pump current to about 3% sigma as two
       constants, while the pfdcp bench measures 3.6 to 5.1%, which at the
       same confidence put the lowest crossover after trim near 5.99 MHz at
       ff.
     - major
     - The factor pump_current spans 2.58 sigma of the code-32 current over
       the corner's mismatch samples, measured by the model bench and the
       noise budget at their own corner. The noise budget sweeps C1/C2 up to
       40, whose extra phase lead holds the margin over the wider spread
       (C1/C2 = 40 at 10.2 MHz, filter centre 1.30).
     - Model bench: pump_current_sigma_pct, pump_factor_low and
       pump_factor_high beside the pfdcp bench's icp_sigma_pct, and the rows
       loop_bandwidth and phase_margin at every corner and wire scale with
       the measured factor; tests/test_model_bench.py and
       tests/test_noise_budget.py (factor from a known sigma, an unknown
       factor name and a garbled sigma fail).
   * - 24
     - The loop bench ran code 32 and its own band, not the band and code
       that the logic sets, and its settling run's ring was a five-point
       table whose gain at lock is a chord (1.27 times the local slope at
       ff).
     - major
     - Both runs start from the band and code of the calibration that the
       model bench's code computes at the corner, and the settling run's
       ring follows the model's monotone cubic at 2 mV steps.
     - Loop bench: loop_band and loop_icp_code beside the model bench's
       band_mode0 and icp_code_mode0, and settling_slope_ratio (the
       settling table's slope at lock over the core ring's slope 20 mV
       either side in a run of the transistor path);
       tests/test_loop_figures.py.
   * - 25
     - divider_start ran three starts from reset and two phases of each
       ratio change, not every state and phase.
     - major
     - Starts from every state of the divide-by-2, counter and select
       latches in each ratio, each held on the storage nodes with the clock
       stopped, and ratio changes in every input cycle of each counting
       cycle, at the fastest band plus 5%. The first runs found the latches'
       spare code stopping the divider, and it now counts as ratio 16
       (doc/failures/divider-spare-select-code.rst).
     - Divider bench: start_cases and change_cases beside
       wrong_ratio_starts (row divider_start) at every corner;
       tests/test_divider_bench.py.
   * - 26
     - model_slope compared the model's slope with the chord that its own
       table holds, so it read 1.0000 by construction, and two figures of
       the README and datasheet disagreed with the run they named.
     - major
     - model_slope divides the model's slope at lock by the ring's slope
       10 mV either side of lock from the check_slopes run, whose points
       the model's table does not hold. The README and datasheet take their
       figures from the one sign-off run that they name.
     - Model bench: model_slope at every corner, mode and wire scale.
       tests/test_model_bench.py:
       test_model_slope_on_a_curved_law_differs_from_one (a table without
       the check's points reads 1.0113 on a known curved law, so a ratio
       taken from the table's own points, which reads 1, fails it) and
       test_slope_ratios_print_each_mode_and_the_farthest_from_one (the
       farthest ratio from 1 is printed, not the first or the nearest).
   * - 27
     - The trim counted the chord between presets 126 mV either side of the
       middle and chose the band on 64-cycle counts, so at ss_cold the logic
       kept a band 2.7% off the target, lock landed 47 mV above the middle
       where the local slope is 0.76 of the chord, and the crossover fell to
       5.18 MHz.
     - major
     - The bracketing pair is counted over 128 reference cycles, so the
       nearer band is kept and lock lands within about 16 mV of the middle.
       The trim then counts three 384-cycle windows at the presets either
       side of the middle, fits their parabola, and sets the code from its
       slope at the lock point that the middle count gives (GAIN_MIDDLE,
       GAIN_LOW and GAIN_HIGH states of the sequencer, rtl/ctrl_slope.sv;
       doc/failures/counted-gain-at-lock.rst). The trim budget's local
       gain factor is the counted_gain row's 0.97 to 1.03.
     - Logic bench cases bracket_slow_cold_keeps_lower,
       bracket_fine_nearer_lower, bracket_fine_nearer_upper and
       bracket_tie_128_keeps_higher; the model bench's kept bands at
       ss_cold; the row counted_gain (the trim's counted slope over the
       ring's slope at lock from a run outside the model's table) at every
       corner, mode and wire scale; loop_bandwidth and phase_margin at the
       four crossings (make crossings); tests/test_model_bench.py and
       tests/test_noise_budget.py on the slope of a curved law at the lock
       point.
   * - 28
     - Six measurements that print signed-off figures had tests that a
       factor of 2, a swapped sign or a best for a worst passes.
     - major
     - A test with a known answer for each, and the measurements moved
       into functions of their own where they were inline.
     - Each mutation of the finding was applied to a copy of the project,
       and the test named beside it failed. Loop bench:
       test_figures_count_the_worst_edge_of_the_last_sixteen_cycles
       (tests/test_loop_figures.py) fails for the best edge for the worst,
       the window from the run's start and power over the whole run. Pump
       charge slope: test_charge_slope_of_the_asymmetric_curve
       (tests/test_pump_charge.py) fails for the slope about zero, a 4 ps
       span and one side only. Noise budget (tests/test_noise_budget.py):
       test_ring_part_is_the_free_running_ring_far_above_the_loop fails for
       the ring term doubled, test_pump_part_is_linear_in_its_on_time for
       the on-time dropped, and
       test_total_jitter_is_the_root_sum_of_squares_of_the_parts for the
       largest source as the total. pfdcp bench:
       test_static_error_takes_the_worst_sample_in_a_later_seed
       (tests/test_pfdcp_figures.py) fails for min for max. Divider bench:
       test_verdict_takes_the_worst_ratio_at_each_point
       (tests/test_divider_bench.py) fails for \|= for &=. Ring noise:
       test_ring_coefficients_follow_each_node_lag fails for the lag's sign
       in the ring coefficients, and
       test_node_shifts_read_each_node_lag_behind_r0 for the lag read the
       wrong way. A negative capacitance reading fails in
       test_capacitance_reading_keeps_its_sign (tests/test_noise_budget.py)
       and an unknown trim factor
       name in test_an_unknown_factor_name_fails
       (tests/test_model_bench.py); these two were not run as mutations.
