.. ==============================================================================
.. model_bench.rst   Model bench: trim, loop and jitter in every mode
.. ==============================================================================

1. Model bench
==============

The model bench, ``benches/model.py``, measures the blocks that the loop
model needs at one corner, applies the calibration of minocta_ctrl to them,
and gives the loop bandwidth, phase margin and jitter after trim in modes 0,
1 and 2. It writes the parameter file of the real-number model and runs the
model's lock times when ``model/run_model.py`` is present. Under sign-off it
reads the corner from the SIGNOFF variables and the cells from
$SIGNOFF_NETLIST, and works only in $SIGNOFF_DIR. By hand, ``make model
CORNER=tt`` runs it in ``build/runs/model/<corner>``. Sign-off also runs it
with every wire load doubled at each corner for the rows
loop_bandwidth_wires2, phase_margin_wires2, jitter_wires2 and
cold_start_wires2, and ``make model CORNER=tt WIRE_SCALE=2`` does so by hand
in ``build/runs/model/<corner>_w2``. Every figure comes from
transistor runs of the present netlists, and nothing is read from an earlier
run. Any failed run or measurement ends the bench with a non-zero exit,
except a mode that does not calibrate (section 2.1).

2. Method
=========

2.1 Oscillator and calibration
------------------------------

The presets and the pump current against code come from operating points of
the pump, follower and bias. Each oscillator run holds the clock generator at
one band and steps vctrl through a list of levels, with tanh edges of 20 ps.
Each level is held for 2.9 periods of a low guess of its frequency, and the
frequency is read from the last 2.1 periods, so every window holds at least
one whole period between rising edges of r0 - r4. The noiseless runs repeat a
period within a few femtoseconds, so one period is enough.

Band search is taken from its outcome. For a monotonic bank, the six-step
search of the logic ends on the fastest band that counts 64 or less in 64
reference cycles at the middle preset, and measures it with the next band
up. The ring has 64 bands, one for each code of band[5:0], so the search
runs over the codes themselves. The bench measures bands 32 and 63 at the
middle preset, predicts each mode's pair from them with the period straight
in the band, and measures more bands until both bands of every pair are
known. The pair is counted again over 128 reference cycles, the band whose
count lies nearer 128 is kept, and a tie keeps the higher band. This is the
bench's own band.

The bench counts a window as the whole number of feedback periods in it, as
a first sample on a feedback edge would. The logic samples its Gray counter
at whatever phase of the feedback clock a window starts, so it reads that
count or one more, and each window of the search, the pair and the gain
counts reads either way. The bench therefore also finds every band that the
logic can keep and every code that each such band's gain counts can give.
A band that counts exactly 64 can read 65, so the search can also end on
the band below it. A pair whose 128-cycle counts add up to 255 or 256 (127
and 129, or 126 and 130) can keep either band, because the logic keeps the
lower band of such a pair only where its two readings add up to more than
256. Each of the three gain counts is read as itself or one over, eight
readings in all, and each reading is a case with its own code. A reading
that fails the bracket or the gain counts is left out, because the logic
restarts on it, and a band whose gain counts fail at every reading fails
the mode.

Every band that the logic can keep is run at the low and high preset, and
its middle-preset run gives the third count. The counts l, m and h of the
bench's own band over 384 reference cycles give delta = l - h and the pump
code icp = round(12 gain_target delta / (delta^2 - 4 (l - 2m + h)(m - 384))),
clamped to 1 to 63, with gain_target = 190, the rule of the logic (Control
logic, section 4.3). A mode calibrates only if the low-preset count is at
least 385 and the high-preset count at most 383, and a search that ends on
band 0 with band 0 still too fast fails it, as in the logic. The counted
slope of counted_gain is the rule's local difference
(delta^2 - 4 (l - 2m + h)(m - 384)) / delta, and the count error of each
case is that difference against the one of its counts each moved by one
either way. Where a mode does not, the bench goes on
with the other modes and prints their figures, but it leaves out
``bandwidth_mhz`` and ``phase_margin_deg``, names the jitter
``jitter_calibrated_modes_ps``. Those rows then fail for the missing
figure. The bench still exits 0, because no run failed.

The lock vctrl is interpolated from the three preset points. A second run of
each band that the logic can keep steps vctrl 20 mV either side of lock,
then holds lock. The
steps give the local oscillator gain, and all three points go into the
model's parameter file (section 2.4).

2.2 Noise
---------

The noise sources are those of ``model/noise_budget.py`` (doc/noise_budget.rst),
with these differences. The impulse sensitivity is measured once, in the
first mode that calibrates (mode 0 where it does), from 16 kicks of 2% of
q_max in the hold at lock. The kicks lie 3.25 periods apart and step by a
sixteenth of a cycle, so they sample the cycle evenly. Each kick's time
shift is the gap between the last edge before it and the first edge two
periods after it, less whole periods of the settled period measured before
the first kick. The noiseless run holds its period within a few femtoseconds
between kicks, so no unkicked run is needed. The other modes use the same
impulse sensitivity with their own node capacitance, held-node noise and
node lags, and each band that the logic can keep has its own. The pump
noise is taken at each code and lock vctrl. The
edge jitter of the converters, buffers, front end and retimer is taken in
the kicked mode and used in every mode.

2.3 Loop after trim
-------------------

The filter of each mode is fitted to the whole admittance of the vctrl node
at that mode's lock point, from 10 kHz to 10 GHz. It is the sum of two
parts:

- an AC run of loop_filter, charge_pump, follower and bias as the core
  connects them, with vctrl held at lock by the AC source, the pump enabled
  and idle (up and dn low) at the mode's code, and the preset switches open,
- the ring's tuning gates, read from the lock run's vctrl steps with the
  ring running. vctrl is driven through a sense source, and the charge that
  it delivers is averaged over whole ring periods at each level, up to four
  step edges before the next step. C is the least-squares dQ/dV over the
  two steps, with the gate leakage between the windows (under 1 nA) taken
  out. The eight ring phases load vctrl alike, so the current they couple
  into it cancels over whole periods.

The fit carries a conductance across the node for the leakage of the open
preset switches when hot. Its corner must lie below 10 kHz, and it is left
out of the loop.

``vctrl_capacitance_ff_mode<M>`` is the fitted C2 less that of the
loop_filter cell alone, so it holds the pump, follower and ring, and
``ring_vctrl_capacitance_ff_mode<M>`` is the ring's part. The
real-number model's parameter file takes the whole fit of the first mode
that calibrates.

The loop delay is the front end's delay (reference input of the PFD to half
the pump current) plus the feedback delay. The front end's delay, the pump
on-time and the static offset come from one transient of the reference
buffer, PFD, pump, follower and bias. The feedback delay
(``feedback_delay_ps_mode<M>``, and its largest over the modes as
``feedback_delay_ps``) is the time from a rising zero crossing of r7 - r3 to
the rising fb edge at the PFD's input that it launches through dts7, the
tap7 phase buffer and the retimer. It comes from a 1.5 ns run of the clock
generator at the mode's band and lock vctrl with the divider on tap0 (out of
reset at 0.5 ns), the retimer on tap7 and the PFD as the retimer's load. It
is run at the bench's own band and serves every band of the mode, because it
moved by under 0.2 ps between the two bands of a mode (model bench on
bfcb5ab at tt with doubled wires, model). The nominal loop of each band and
code uses the measured pump current at the code, the local gain at lock, the
whole filter at that lock point and code, the reference sampling and the
loop delay.

The worst cases multiply the gain that the trim intends (the unit current
times the unrounded code, with the counted slope) by every combination of
the ends of the trim factors in the following table. Where a factor's value
in this run lies outside its budget, its range is widened to hold it.
The pump current's sigma is measured by the bench at its corner, over the
mismatch samples of the pfdcp bench's icp decks (the same cells and seeds,
code 32, vctrl mid window), and the larger of sink and source is taken
(``pump_current_sigma_pct``, ``pump_factor_low``, ``pump_factor_high``).
``pump_code32_over_nominal`` is the nominal devices' code-32 current over
vdd / 0.7 V times 20 uA over rscale, the current that the bias intends.

==========================================  ==============  ==================================
Factor                                      Budget          Value in this run
==========================================  ==============  ==================================
Local gain against the counted slope        0.90 to 1.10    local gain / counted slope
Code-32 pump current over mismatch          0.92 to 1.08    1 +- 2.58 sigma of the samples
Code rounding                               0.985 to 1.015  code / unrounded code
Count error                                 0.97 to 1.03    delta / (delta +- 2)
==========================================  ==============  ==================================

The rscale and cscale of the corner are in the measured filter and pump
current. Each gain count difference that the logic can read is a case of
its own, with its own code rounding and counted slope. The bench prints the
lowest and highest crossover over every mode, band, code and trim case, and
gives as ``bandwidth_mhz`` the one nearer its limit of 6 or 20 MHz in log
terms. ``phase_margin_deg`` is the lowest margin, and ``jitter_ps`` the
highest jitter of the nominal loops of every mode, band and code, with its
sources. The mode, band and code of each worst figure are printed as
``bandwidth_low_case_<mode|band|code>``, ``bandwidth_high_case_...``,
``phase_margin_case_...`` and ``jitter_case_...``, and the figures of the
bench's own band and code alone are printed as a note. The per-mode figures
(``band_mode<M>``, ``icp_code_mode<M>`` and the rest) are those of the
bench's own band and code. The noise crossing of each mode is found as in the noise budget,
with the filter resized for each crossover, and the pump current that puts
it at 8.23 MHz (the geometric middle of 7.75 to 8.75 MHz) is interpolated
from a sweep over the measured range of pump currents. The pump current at
which each mode's nominal loop, with the built filter, would cross at
8.23 MHz is given as well.

2.4 Parameter file
------------------

The parameter file ``model_<corner>.params`` in the run folder follows the
model's format. The ring table gives the 64 codes at the three presets, each
code being the band of that number. Bands that the bench has not measured are
fitted. At the middle preset the period is taken as straight in the band
between measured bands and beyond them, as a bank of switched capacitors makes
it. At the low and high preset each band takes a ratio to the middle preset,
interpolated between the kept bands and held beyond them. Each kept band
also holds the three points of its run around lock, which take the place of
its preset points between lock - 20 mV and lock + 20 mV. Every band thus has
its own rising vctrl points, two to sixteen of them. The file's comments
list the measured bands.

The model's ring (``model/ring.sv``, mirrored by ``minocta/modelfile.py``)
takes a band's frequency as a cubic Hermite curve in vctrl through its
points, held at the end frequencies beyond them. The slope at each point is
that of the parabola through the point and its two neighbours, or through
the three end points at an end, limited to three times the smaller
neighbouring chord and set to zero where the chords change sign, so the
curve never turns back between points. A curved band is then followed to
second order: at lock, with the run's points 20 mV either side, the
model's slope is the measured local gain, where the straight line between
presets of the earlier table was 12 to 17% off at ff (section 3). The bench
reads the file back and prints the model's slope at each mode's lock vctrl
over the local gain as ``model_slope_ratio_mode<M>``, and the ratio farthest
from 1 as ``model_slope_ratio_worst`` (row model_slope, 0.97 to 1.03).

``model/run_model.py`` is run with the file in each mode. Each of
``cold_start_us``, ``relock_us`` and ``mode_change_us`` is the longest of
the three modes. The band and code that the model with the logic holds after
a cold start are printed as ``cold_start_band_mode<M>`` and
``cold_start_code_mode<M>``. One that is not among the cases of section 2.3
fails the bench. The band and code after a mode change are printed as a note,
with whether they are among the new mode's cases, and are not checked. A mode in which the model with the logic ends in cal_fail
or without lock is counted in ``model_unlocked_modes``, and the three times
are then left out, so their rows fail, while the bench still prints its
other figures.

2.5 Agreement with the transistor loop
--------------------------------------

The loop bench, ``benches/loop.py``, makes the block measurements of
sections 2.1 and 2.3 with the functions of the model bench, without the noise
runs, and writes its own parameter file. Its own band is measured at the
three presets beside the kept bands, and once more 20 mV either side of its
lock vctrl and at lock, whose points enter the file as in section 2.4. These
runs go beside the transistor runs. After the transistor run, which starts in lock with a small phase step,
the model's ring, divider, PFD and pump, and filter are run in Icarus
without the logic (``model/step_bench.sv``, the command ``step`` of
``model/run_model.py``). The logic's outputs are static, as in the
transistor run. The following table lists how the model's start is set.

====================  ================================================================
Model input           Value
====================  ================================================================
band, icp, div_sel    The loop bench's band, code 32 and divide by 16
preset, cp_en         Low and high
vctrl, C1 voltage     vctrl and vz of the transistor run's restart state
Ring frequency        Frequency of ph0 from that state with the pump off. The band's
                      table is scaled to give it at the start vctrl.
Divider               One count before its output edge, so the first feedback cycle
                      is a whole one
First reference edge  After the first feedback edge by the step, the transistor run's
                      phase error at its first reference edge
====================  ================================================================

In both runs the phase error e(k) at reference edge k is the reference edge
time minus that of the nearest feedback edge, with k = 0 at the edge of the
step. Edge k of the model is compared with edge k of the transistor run, and
their times from edge 0 must agree within 100 ps. The figure is taken over
k >= 1, because edge 0 is equal in both by construction::

    model_error_pct = 100 max |e_model(k) - e_transistor(k)| / |e_transistor(0)|

A transistor edge within half a reference period of the end of the run is
left out, because its feedback edge can lie after the run.

The loop gain of the two runs is compared through the fall of the phase
error over the first four edges after the step. The figure is printed
beside ``model_error_pct`` (row model_gain, 0.95 to 1.05)::

    model_gain_ratio = (e_model(0) - e_model(4)) / (e_transistor(0) - e_transistor(4))

The loop bench's parameter file also holds the pump's net charge of one
comparison against the phase error (``charge`` lines), measured at 14 errors
from -40 to +40 ps at code 32 and the lock vctrl, with the feedback through
the tap buffer and retimer as in the core and the pump's output into the
loop filter with the ring's measured capacitance. The model's pump delays
the edge that leads at zero charge by the curve's zero and gives the rest of
the curve's charge while both branches are on. Without a curve,
``pump_offset_s`` delays the reference edge, so that at zero charge the
feedback edge lags by it. ``python3 benches/loop.py --stages FOLDER`` gives
the charge into vctrl, the vctrl area, the ring's shift and the feedback lag
of the first cycles after the step from a finished run, without simulating.

3. Results
==========

The bench's figures are given in the following table, from the whole
sign-off run of cb6cb40 (schematic netlists, the C1/C2 = 40 filter at a
nominal 10.2 MHz, the band pair counted over 128 cycles, the pump-current
factor from the bench's own mismatch samples) and, for ss_cold, from the
bench run at that crossing on 8451ea8. Each is the worst over modes 0, 1
and 2 and, for the crossover and margin, over every band and code that the
logic can end on and every end of the trim factors. The counted gain is the
trim's counted slope over the ring's slope 10 mV either side of lock, the
mode farthest from 1.

==============  ==================  ============  ======  =========  ========  ==========  ======
Corner          Crossover (MHz)     Margin (deg)  Jitter  Pump       Counted   Cold start  Relock
                                                  (ps)    sigma (%)  gain      (us)        (us)
==============  ==================  ============  ======  =========  ========  ==========  ======
tt              7.57 to 13.31       62.20         2.48    4.27       1.036     8.78        9.01
ss              7.46 to 12.70       62.34         2.69    3.52       0.984     8.77        9.01
ff              7.69 to 13.83       59.91         1.89    5.04       1.075     8.78        9.01
tt, wires x2    7.57 to 13.31       62.08         2.46    4.27       0.975     8.78        9.01
ss, wires x2    7.46 to 12.69       62.21         2.58    3.52       0.989     8.78        9.01
ff, wires x2    7.69 to 13.83       59.89         1.86    5.03       1.043     8.78        9.01
ss_cold         7.03 to 13.11       62.13         2.56    4.95       1.119     8.78        9.01
==============  ==================  ============  ======  =========  ========  ==========  ======

The pump sigma equals the pfdcp bench's icp_sigma_pct at every corner of
that run, since both run the same samples. The counted gain misses its
0.97 to 1.03 row at tt and ff (doc/failures/counted-gain-at-lock.rst). The
figures below this point come from earlier runs, on the 65-degree filter,
and are kept for the history of the vctrl node and the model's agreement.

The figures of the run on commit 3f8ebd2 (filter centred 1.07 times above
the 7.7 MHz crossover) were these. The figures of its last run on the
32-band ring are kept in doc/failures/model-jitter-32-band-ring.rst.

=============  ==================  ============  ==========  ==========  ==========  ===========
Corner         Crossover (MHz)     Margin (deg)  Jitter      Cold start  Relock      Mode change
                                                 (ps)        (us)        (us)        (us)
=============  ==================  ============  ==========  ==========  ==========  ===========
tt             6.31 to 9.53        57.60         2.92        8.27        8.50        8.25
ss             6.11 to 9.20        56.53         2.98        8.01        8.24        8.00
ff             6.58 to 9.85        56.62         2.21        8.25        8.50        8.25
ss, wires x2   6.11 to 9.20        56.45         2.82        8.01        8.24        8.25
=============  ==================  ============  ==========  ==========  ==========  ===========

The vctrl node and the loop delay of the same runs are given in the
following table, over the three modes. The delay is the front end's and the
feedback path's.

=============  ===============  ===============  ==============  ==============
Corner         Ring on vctrl    Beside the       Feedback        Loop delay
               (fF)             filter (fF)      delay (ps)      (ps)
=============  ===============  ===============  ==============  ==============
tt             12.1 to 13.1     13.3 to 14.3     50.0 to 54.0    90.5 to 94.6
ss             10.1 to 10.6     11.2 to 11.7     63.8 to 67.7    118.6 to 122.5
ff             16.5 to 17.2     17.8 to 18.6     41.0 to 44.4    71.6 to 75.0
ss, wires x2   9.9 to 10.4      11.0 to 11.5     72.1 to 75.9    145.6 to 149.4
=============  ===============  ===============  ==============  ==============

Before the whole node and the feedback delay were in, the ss margin read
55.48 degrees on the filter of the earlier budget (R = 15.21 kohm, C1 =
5.695 pF, C2 = 293.6 fF). With them on that filter it read 54.72 degrees, so
the budget re-sized the filter (doc/failures/model-vctrl-load-margin.rst).
With the filter centred at the nominal crossover the ss margin read 55.93
degrees. With the filter centred above it, every corner keeps the 1-degree
reserve over its limit (56.45 degrees at ss with doubled wires at least), and
the lowest crossover keeps 6.11 MHz against 6 MHz.

In the whole sign-off run of 85201a1 the loop bench's comparison gave
``model_error_pct`` of 2.52 at tt, 4.20 at ss, 13.07 at ff and 14.50 at ss
with doubled wires, against the limit of 20. doc/plots/lock_transient.png
shows both responses at tt. The model's step runs were first run in Icarus only,
from made-up starts in tests/test_model_agreement.py, with the filter and
pump of tests/cases/model_tt.params and a bank of 1 GHz/V. There, a start in
lock with no step holds a phase error of zero, and the response to a 20 ps
step differs from that of the continuous-time loop by at most 1.5 ps (7.5%
of the step).

The tuning law of section 2.4 was run at ff and, in the loop bench, at ss,
with the results in the following table (schematic, and doubled wires where
named). The
earlier table's figures come from the model bench on 5632a7a and, for the
loop, from the model run again with the three-point linear table from the
same transistor run. The model bench ran on 3bba988, and the loop bench on
d0ddf14 at ff, 3110f60 at ss and 03ced8a at ss with doubled wires, all with
the same bench code. The model bench's lock times are set by the logic's counting
windows and did not move.

==================================  ===================  ====================
Figure                              Three-point table    Tuning law
==================================  ===================  ====================
Model slope at lock / local, ff     0.88, 0.83, 0.88     1.0000 in every mode
Cold start, relock, mode change     8.254, 8.500,        8.254, 8.500,
(us), ff                            8.252                8.252
model_error_pct, ff                 17.11                9.39
model_gain_ratio, ff                1.284                1.153
model_error_pct, ss                 3.68                 2.77
model_gain_ratio, ss                1.074                1.044
model_error_pct, ss doubled wires   15.70                15.15
model_gain_ratio, ss doubled wires  1.245                1.220
==================================  ===================  ====================

At ff and at ss with doubled wires the loop's gain ratio was still above
1.05. The pump's measured charge curve brought it to 1.009 at tt and 1.012
at ss with doubled wires (loop bench of 9262a18, schematic and doubled
wires), because the pump gives 0.83 (tt) and 0.76 (ss, doubled wires) of
Icp times a 20 ps error in the first cycle (doc/failures/model-gain-chord.rst).

With every band and code that the logic can end on (section 2.1), the bench
was run at tt and ss at both wire scales and at ff (model bench on b9115c4
and 7b16c73, model). The logic can keep two bands in one to three of the
modes at tt and ss, and two or three bands in every mode at ff. The model
with the logic landed on a band and code of the set in all fifteen corner
and mode cases. The rows change by at most 0.34 MHz of crossover, 0.40
degrees of margin and 0.08 ps of jitter, and all hold. The lowest crossover
and margin at ff now come from band 4 in mode 2, one above the bench's own
band, whose local gain at lock lies 14 to 15% under its counted slope. The
figures and the CPU of each run are given in the note "Band and pump code of
the model bench against the logic's".

4. Limitations
==============

- One impulse sensitivity, from one mode, serves every mode. It has 16
  points over the cycle against 32 in the noise budget, and its narrow peaks
  make the ring's noise the least certain figure.
- The converters' and buffers' edge jitter is taken in one mode and used in
  every mode.
- The search is taken from its outcome on a monotonic bank, not stepped
  through.
- Every count is taken as the bench's count or one more, which holds while
  the ring's frequency is steady over the window. The count-error factor
  is still applied on top of the explicit readings (note "Band and pump
  code of the model bench against the logic's").
- The other bands of a mode take the feedback delay of the bench's own band.
- In the step run the ring's table is scaled at the start only, so its gain
  there is the law's slope times that factor.
- The law holds the local gain of the kept bands and of the loop bench's
  band only. Every other band follows its fitted preset points.
- The loop bench's parameter file takes the filter fitted to the whole
  vctrl node at its lock point, from its own run around lock and an AC run
  of the idle pump, follower and filter.
- The real-number model has no feedback delay. Its divider delays the
  divided clock by the fixed RETIME_S (seven eighths of a 4.0 GHz period),
  and its pump has no delay from the reference edge, so the model's loop
  leaves out about 90 to 125 ps that the bench's margin counts.
