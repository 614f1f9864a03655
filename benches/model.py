#!/usr/bin/env python3
# ==============================================================================
# model.py   Block measurements, trim and noise budget in every mode
# ==============================================================================

import argparse
import concurrent.futures
import json
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import brentq

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

# No compiled copies in the source tree
sys.dont_write_bytecode = True

import noise_budget as budget  # noqa: E402
from minocta import (calibration, loopmodel, measure, modelfile, noisesim, phasenoise,  # noqa: E402
                     preset, pump, ringsim, spice, vload)

MODES = {0: 16, 1: 14, 2: 12}
F_REF = calibration.F_REF
FC_LIMITS = (6e6, 20e6)
MARGIN_MIN = 55.0
NOMINAL_WINDOW = (7.75e6, 8.75e6)
RUN_MODEL = ROOT / "model" / "run_model.py"
MODEL_FIGURES = ("cold_start_us", "relock_us", "mode_change_us")
# A model run that ends without lock is a result of the design, not a failed run
NO_LOCK = re.compile(r"^run_model failed: timing bench: (.+): (cal_fail|no lock in [0-9.]+ us)$", re.MULTILINE)
COLD_START = re.compile(r"^\* cold start: band (\d+), icp (\d+)\b", re.MULTILINE)
MODE_CHANGE = re.compile(r"^\* mode change from (\d) to (\d): band (\d+), icp (\d+)", re.MULTILINE)

# Stepped oscillator runs, in periods of the guessed frequency
START_PERIODS = 1.0
SETTLE_PERIODS = 0.8
SEGMENT_PERIODS = 2.9
STEP_EDGE = 20e-12
SLOPE_STEP = 0.02                       # V of vctrl either side of lock
CHECK_STEP = 0.01                       # V either side of lock, a span the model's table does not hold
# The ring's charge is read until four step edges before the next step,
# where the tanh edge has moved under 0.1% of its step
CHARGE_GUARD = 4 * STEP_EDGE

# Kicks for the impulse sensitivity, in one mode
KICKS = 16
KICK_SPACING = 3.25
KICK_SETTLE = 2
KICK_WARMUP = 1

PUMP_CODES = (8, 16, 32, 63)
WORKERS = 2


def note(text):
    print(f"* {text}", flush=True)


def case_mode(key):
    """The mode of a run key: a mode, or a (mode, band) or (mode, band, code) case."""
    return key[0] if isinstance(key, tuple) else key


def case_tag(key):
    """Run name part of a mode or of a (mode, band) or (mode, band, code) case."""
    if not isinstance(key, tuple):
        return f"m{key}"
    return "_".join([f"m{key[0]}", f"b{key[1]:02d}", *(f"c{code:02d}" for code in key[2:])])


# ------------------------------------------------------------------------------
# Stepped oscillator runs
# ------------------------------------------------------------------------------

def segment_plan(levels, guess, hold=0.0):
    """Step times, measuring windows and stop time of a stepped run."""
    period = 1 / guess
    starts = [0.0] + [(START_PERIODS + k * SEGMENT_PERIODS) * period for k in range(1, len(levels))]
    ends = [(START_PERIODS + (k + 1) * SEGMENT_PERIODS) * period for k in range(len(levels))]
    windows = [(end - (SEGMENT_PERIODS - SETTLE_PERIODS) * period, end) for end in ends]
    return starts, windows, ends[-1] + hold * period


def stepped_run(corner, folder, name, band, levels, guess, hold=0.0, kicks=None, saves=(), sense=False):
    """Frequency at each vctrl of LEVELS, one run.

    GUESS must not lie above the slowest level's frequency.  KICKS is
    (times, charge) for kicks into r0 during the HOLD periods after the
    last level, with times in seconds from the start of the hold.  A run
    too short for its band is repeated once at half the guess.  SENSE
    writes the vctrl source's current too.
    """
    place = folder / name
    place.mkdir(exist_ok=True)
    for attempt in range(2):
        starts, windows, stop = segment_plan(levels, guess, hold)
        vctrl = ringsim.stepped(levels[0], list(zip(starts[1:], levels[1:])), STEP_EDGE)
        hold_start = windows[-1][1]
        settled = windows[-1][0]
        times, charge = [2 * stop], 0.0
        if kicks is not None:
            times = [hold_start + t for t in kicks[0]]
            charge = kicks[1]
        vectors = [noisesim.ring_node("r0"), noisesim.ring_node("r4"), *saves]
        deck = noisesim.oscillator_deck(corner, place, band, vctrl, stop, times, charge,
                                        budget.KICK_WIDTH, noisesim.ring_node("r0"), name,
                                        list(dict.fromkeys(vectors)), sense)
        spice.run(deck, place, name, stop)
        data = spice.read_data(place / f"{name}.dat")
        try:
            freqs = ringsim.segment_frequencies(data["time"], ring_difference(data), windows)
            break
        except measure.MeasureError:
            if attempt:
                raise
            guess /= 2
    return freqs, {"data": data, "settled": settled, "stop": stop, "kicks": times, "guess": guess,
                   "levels": list(levels), "windows": windows}


def ring_difference(data):
    return data[f"v({noisesim.ring_node('r0')})"] - data[f"v({noisesim.ring_node('r4')})"]


def parallel(jobs):
    """Run each (function, args) of JOBS, two at a time; results in order."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as workers:
        futures = [workers.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Bias, pump and filter
# ------------------------------------------------------------------------------

def design_filter():
    """filter_r of the design, from the filter parameters that the decks include."""
    for line in spice.FILTER.read_text().splitlines():
        for word in line.split():
            if word.lower().startswith("filter_r="):
                return budget.spice_number(word.split("=", 1)[1])
    raise measure.MeasureError(f"no filter_r in {spice.FILTER}")


def code_bits(code):
    return tuple((code >> bit) & 1 for bit in range(5, -1, -1))


def pump_currents(corner, folder, vctrl, codes, filter_r, noise=False):
    """Sink, source and mean current of each pump code with vctrl held.

    With NOISE, each code's output noise floor and flicker are added, as
    model/noise_budget.py tables them.  The bias outputs are those of the
    first code's sinking run.
    """
    tags = {code: f"code{code:02d}_{vctrl * 1000:.0f}mv" for code in codes}
    decks = {}
    for code, tag in tags.items():
        decks.update(budget.pump_decks(corner, folder, vctrl, filter_r, tag, code_bits(code), noise))
    places = budget.run_all(folder, decks)
    table = [{"code": code, **budget.pump_point(places, tag, noise)} for code, tag in tags.items()]
    for row in table:
        row["set_current"] = row["icp"]
    first = tags[codes[0]]
    bias = spice.read_data(places[f"{first}_up"] / f"{first}_up_bias.dat")
    return table, {name: float(values[-1]) for name, values in bias.items()}


def preset_levels(bias, vdd):
    """Low, middle and high preset from the bias outputs of an operating point."""
    try:
        levels = tuple(float(bias[f"v(vp{k})"]) for k in range(3))
    except KeyError as error:
        raise measure.MeasureError(f"bias point gave no {error.args[0]}") from None
    if not 0 < levels[0] < levels[1] < levels[2] < vdd:
        raise measure.MeasureError("presets " + " ".join(f"{v:.4g}" for v in levels)
                                   + f" V do not rise inside 0 to {vdd:g} V")
    return levels


def track_levels(bias, presets):
    """Low and high level of the tracking band from the bias outputs."""
    try:
        levels = tuple(float(bias[f"v({name})"]) for name in ("vtrack_lo", "vtrack_hi"))
    except KeyError as error:
        raise measure.MeasureError(f"bias point gave no {error.args[0]}") from None
    if not presets[0] < levels[0] < presets[1] < levels[1] < presets[2]:
        raise measure.MeasureError("tracking levels " + " ".join(f"{v:.4g}" for v in levels)
                                   + " V do not lie inside the presets either side of the middle")
    return levels


def unit_current(table):
    """Pump current per code, a least-squares line through the origin."""
    codes = np.array([row["code"] for row in table], dtype=float)
    currents = np.array([row["icp"] for row in table])
    if codes.size < 2 or np.any(currents <= 0):
        raise measure.MeasureError("need two or more codes with positive currents")
    return float(np.sum(codes * currents) / np.sum(codes ** 2))


def filter_deck(corner, folder, presets, name):
    vdd = corner.vdd
    return f"""* loop filter admittance with the preset switch open
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
Vt vctrl 0 dc {presets[1]:.6g} ac 1
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Vp2 vp2 0 {presets[2]:.6g}
Vp1 vp1 0 {presets[1]:.6g}
Vp0 vp0 0 {presets[0]:.6g}
Xfilter vctrl preset psel1 psel0 vp2 vp1 vp0 vdd 0 loop_filter
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1e4 1e10
let yre = -real(i(Vt))
let yim = -imag(i(Vt))
wrdata {name}.dat yre yim
.endc
.end
"""


fit_filter = vload.fit_filter


# ------------------------------------------------------------------------------
# Whole vctrl load and feedback delay at each mode's lock point
# ------------------------------------------------------------------------------

def whole_load(lock, admittance_file, label):
    """Filter fitted to the AC admittance in ADMITTANCE_FILE with the ring's
    dQ/dV from the sensed stepped run LOCK across it, and the ring's part."""
    data = lock["data"]
    if vload.SENSED not in data:
        raise measure.MeasureError(f"{label}: the lock run wrote no vctrl source current")
    edges = measure.crossings(data["time"], ring_difference(data), 0.0, "rise")
    ring = vload.ring_capacitance(data["time"], data[vload.SENSED], lock["levels"], lock["windows"], edges,
                                  CHARGE_GUARD)
    freq, admittance = vload.read_admittance(admittance_file)
    return vload.whole_filter(freq, admittance, ring), ring


def vctrl_loads(corner, folder, filter_values, locks, codes, kept, delay_points=None):
    """Filter fitted to the whole vctrl admittance, and the feedback delay, in each mode.

    LOCKS, CODES and KEPT are keyed alike, by mode or by a (mode, band,
    code) case.  The AC part holds vctrl at lock with the pump idle at the
    key's code; the ring's part is dQ/dV of the lock run's vctrl steps.
    DELAY_POINTS maps a key to the (band, vctrl) of its feedback delay run,
    by default its own; each such run is made once.
    """
    decks, names, points = {}, {}, {}
    for key, lock in locks.items():
        mode = case_mode(key)
        band, vctrl = (delay_points or {}).get(key, (kept[key], lock["vctrl"]))
        delay_key = (mode, band) if isinstance(key, tuple) else key
        names[key] = (f"vctrl_{case_tag(key)}", f"feedback_{case_tag(delay_key)}")
        admittance, feedback = names[key]
        points[admittance] = (lock["vctrl"], codes[key])
        decks[feedback] = vload.feedback_deck(corner, folder, band, vctrl, MODES[mode], feedback)
    places = budget.run_all(folder, decks)

    # Admittance runs, each with its own fallback
    for admittance in points:
        places[admittance] = folder / admittance
        places[admittance].mkdir(exist_ok=True)
    files = parallel([(vload.admittance_run, (corner, places[name], *point, name)) for name, point in points.items()])
    files = dict(zip(points, files))
    loads = {}
    for key, lock in locks.items():
        admittance, feedback = names[key]
        whole, ring = whole_load(lock, files[admittance], f"mode {case_mode(key)}")
        delay, to_tap = vload.read_feedback_delay(places[feedback] / f"{feedback}.dat", corner.vdd)
        loads[key] = {"filter": whole, "ring": ring, "extra": whole[2] - filter_values[2],
                      "delay": delay, "to_tap": to_tap}
        note(f"{admittance[6:]}: ring on vctrl {ring * 1e15:.2f} fF, whole C2 {whole[2] * 1e15:.2f} fF "
             f"({loads[key]['extra'] * 1e15:.2f} fF beside the filter), feedback delay "
             f"{delay * 1e12:.1f} ps ({to_tap * 1e12:.1f} ps to tap7)")
    return loads


# ------------------------------------------------------------------------------
# Oscillator: bands, counts and lock in each mode
# ------------------------------------------------------------------------------

def predicted(mid, band):
    """Frequency of BAND at the middle preset, from the bands measured so far."""
    bands = sorted(mid)
    return float(modelfile.period_line(bands, [mid[b] for b in bands], band))


def pair_counts(mid, divide):
    """Middle-preset counts of every band of MID over the bracketing pair's window."""
    return {b: calibration.count(f, divide, calibration.BRACKET_CYCLES) for b, f in mid.items()}


def search_bands(corner, folder, presets, extra=(), modes=tuple(MODES), every_case=False):
    """Middle-preset frequency of the bands the search needs in each of
    MODES, and of the bands in EXTRA.  EVERY_CASE adds the bands that every
    reading of the logic's counts needs (calibration.kept_bands)."""
    middle = presets[1]
    mid = {}

    def measure_mid(bands):
        jobs = []
        for band in bands:
            guess = 0.9 * predicted(mid, band) if len(mid) >= 2 else ringsim.rough_frequency(band, corner)
            jobs.append((stepped_run, (corner, folder, f"mid_b{band:02d}", band, [middle], guess)))
        for band, (freqs, _) in zip(bands, parallel(jobs)):
            mid[band] = freqs[0]
            note(f"band {band:2d} at {middle:.3f} V: {freqs[0] / 1e9:.4f} GHz")

    measure_mid(sorted({ringsim.BANDS // 2, ringsim.BANDS - 1} | set(extra)))
    pairs = {}
    for _ in range(6):
        wanted = set()
        for mode in modes:
            divide = MODES[mode]
            counts = {b: calibration.count(f, divide, calibration.SEARCH_CYCLES) for b, f in mid.items()}
            # The logic fails a search that ends on band 0 with band 0 still too fast
            if counts.get(0, 0) > calibration.SEARCH_CYCLES:
                pairs[mode] = None
                continue
            try:
                pairs[mode] = calibration.bracket(counts, ringsim.BANDS - 1)
                if every_case:
                    calibration.kept_bands(counts, pair_counts(mid, divide), ringsim.BANDS - 1)
                continue
            except calibration.Uncounted as error:
                wanted.add(error.band)
                continue
            except measure.MeasureError:
                pass
            target = divide * F_REF
            guess = max([b for b in range(ringsim.BANDS) if predicted(mid, b) <= target] or [0])
            guess = min(guess, ringsim.BANDS - 2)
            missing = {guess, guess + 1} - set(mid)
            if not missing:
                lower = max([b for b in mid if counts[b] <= calibration.SEARCH_CYCLES] or [0])
                missing = {lower - 1 if lower == ringsim.BANDS - 1 else lower + 1} - set(mid)
            if not missing:
                raise measure.MeasureError(f"mode {mode}: no band pair brackets the target")
            wanted |= missing
        if not wanted:
            return mid, pairs
        measure_mid(sorted(wanted))
    raise measure.MeasureError("band search did not settle")


def kept_curves(corner, folder, presets, mid, kept, extra=()):
    """Frequency of each kept band and each band of EXTRA at the three presets."""
    levels = list(presets)
    outer = [presets[0], presets[2]]
    bands = sorted(set(kept.values()) | set(extra))
    jobs = []
    for band in bands:
        guess = 0.92 * mid[band]
        jobs.append((stepped_run, (corner, folder, f"curve_b{band:02d}", band, outer, guess)))
    curves = {}
    for band, (freqs, _) in zip(bands, parallel(jobs)):
        curves[band] = dict(zip(outer, freqs))
        curves[band][presets[1]] = mid[band]
        note(f"band {band:2d} GHz: " + " ".join(f"{curves[band][v] / 1e9:.4f}" for v in levels))
    return curves


def lock_vctrl(presets, curves, band, mode):
    """vctrl at which BAND gives MODE's target, from its three preset points."""
    return ringsim.vctrl_for(list(presets), [curves[band][v] for v in presets], MODES[mode] * F_REF)


def lock_runs(corner, folder, kept, curves, presets, q_max, kicked):
    """Local gain from vctrl at lock, then a hold at lock.

    KEPT maps a mode, or a (mode, band) case, to its band.  The hold of the
    key KICKED carries the kicks for the impulse sensitivity.
    """
    levels = list(presets)
    jobs, stepped = [], {}
    for key, band in kept.items():
        mode = case_mode(key)
        target = MODES[mode] * F_REF
        freqs = [curves[band][v] for v in levels]
        vctrl = lock_vctrl(presets, curves, band, mode)
        settings = [vctrl - SLOPE_STEP, vctrl + SLOPE_STEP, vctrl]
        guess = 0.9 * min(target, float(np.interp(vctrl + SLOPE_STEP, levels, freqs)))
        saves = ([noisesim.ring_node(n) for n in noisesim.RING_NODES] + noisesim.all_bank_nodes())
        hold, kicks = 0.0, None
        if key == kicked:
            hold = KICK_WARMUP + KICKS * KICK_SPACING + 1
            # evenly over the cycle, at the target period that lock holds within 0.5%
            times = [(KICK_WARMUP + k * KICK_SPACING + k / KICKS) / target for k in range(KICKS)]
            kicks = (times, budget.KICK_FRACTION * q_max[key])
            saves += budget.buffer_path_nodes()
        stepped[key] = settings
        jobs.append((stepped_run, (corner, folder, f"lock_{case_tag(key)}", band, settings, guess, hold, kicks,
                                   saves, True)))
    result = {}
    for key, (freqs, run) in zip(kept, parallel(jobs)):
        mode = case_mode(key)
        settings = stepped[key]
        vctrl = settings[2]
        kvco = (freqs[1] - freqs[0]) / (2 * SLOPE_STEP)
        if kvco >= 0:
            raise measure.MeasureError(f"mode {mode}: oscillator gain {kvco:.3g} Hz/V is not negative")
        result[key] = {"vctrl": vctrl, "kvco": kvco, "frequency": freqs[2],
                       "points": dict(zip(settings, freqs)), **run}
        note(f"mode {mode}: band {kept[key]}, vctrl {vctrl:.4f} V, {freqs[2] / 1e9:.4f} GHz, "
             f"Kvco {kvco / 1e6:.0f} MHz/V")
    return result


def check_slopes(corner, folder, kept, locks):
    """Ring's slope at each lock vctrl over CHECK_STEP either side, each from a run of its own.

    KEPT maps a (mode, band) key to its band and LOCKS holds the key's lock
    run.  None of these points enters the model's table.
    """
    jobs = []
    for key, band in kept.items():
        vctrl = locks[key]["vctrl"]
        # the lock run's highest level runs slower than both levels here
        points = locks[key]["points"]
        slowest = points[max(points)]
        guess = 0.9 * min(MODES[case_mode(key)] * F_REF, slowest)
        jobs.append((stepped_run, (corner, folder, f"check_{case_tag(key)}", band,
                                   [vctrl - CHECK_STEP, vctrl + CHECK_STEP], guess)))
    slopes = {}
    for key, (freqs, _) in zip(kept, parallel(jobs)):
        slopes[key] = (freqs[1] - freqs[0]) / (2 * CHECK_STEP)
        if not slopes[key] < 0:
            raise measure.MeasureError(f"{case_tag(key)}: ring slope {slopes[key]:.4g} Hz/V at lock is not negative")
    return slopes


def counted_gain_ratio(counts, divide, slope):
    """The gain trim's counted slope over the ring's SLOPE at lock.

    COUNTS is (low, middle, high, vdd) of the gain windows.
    """
    low, middle, high, vdd = counts
    if not np.isfinite(slope) or slope >= 0:
        raise measure.MeasureError(f"ring slope {slope} Hz/V is not negative")
    difference = calibration.local_difference(low, middle, high)
    return calibration.counted_slope(difference, divide, vdd) / abs(slope)


def ring_capacitance(corner, folder, band, vctrl, name):
    place = folder / name
    place.mkdir(exist_ok=True)
    spice.run(noisesim.ring_capacitance_deck(corner, place, band, vctrl, name), place, name)
    return noisesim.read_capacitance(place / f"{name}.dat")


def ring_noise(corner, folder, mode, band, lock, tag=None):
    """Free-running phase noise coefficients of the ring at lock in MODE.

    The impulse sensitivity is measured in mode 0 and used in every mode;
    the node noise, capacitance and lags are each mode's own.  TAG names
    the run folder, by default after the mode.
    """
    # Only the settled lock segment, so no lag is read across a step
    keep = lock["data"]["time"] >= lock["settled"]
    data = {name: values[keep] for name, values in lock["data"].items()}
    period = 1 / lock["frequency"]
    settled = measure.crossings(data["time"], ring_difference(data), 0.0, "rise")
    if settled.size < 2 or settled[0] + period > lock["stop"]:
        raise measure.MeasureError(f"mode {mode}: no settled cycle at lock")
    origin = float(settled[0])
    place = folder / f"noise_{tag or case_tag(mode)}"
    place.mkdir(exist_ok=True)
    phases, floors, flickers = budget.held_noise(corner, place, band, lock["vctrl"], data, origin, period)
    shifts = budget.node_shifts(data, origin, period, corner.vdd)
    return {"origin": origin, "noise_phases": phases, "floors": floors, "flickers": flickers, "shifts": shifts}


def impulse_sensitivity(lock, q_max):
    data = lock["data"]
    edges = measure.crossings(data["time"], ring_difference(data), 0.0, "rise")
    edges = edges[edges > lock["settled"]]
    period = 1 / measure.mean_frequency(edges[edges < lock["kicks"][0]])
    charge = budget.KICK_FRACTION * q_max
    return phasenoise.isf_from_kicked_run(edges, lock["kicks"], charge, q_max, KICK_SETTLE * period, period)


# ------------------------------------------------------------------------------
# Front end: delay, on-time and static offset
# ------------------------------------------------------------------------------

def front_end(corner, folder, vctrl, icp, filter_r):
    front = budget.front_end_runs(corner, folder, vctrl, icp, filter_r)
    data = front["data"]
    charges = []
    for cycle in (1, 2):
        start = (cycle + 0.25) * pump.REF_PERIOD
        charges.append(pump.charge(data["time"], data["i(vc_a)"], start, start + pump.REF_PERIOD))
    front["offset"] = pump.line_zero([0.0, 100e-12], charges)
    return front


# ------------------------------------------------------------------------------
# Loop after trim
# ------------------------------------------------------------------------------

def trimmed_loop(mode, counts, icp, unit, kvco, filter_values, delay, pump_factor):
    """The nominal loop after trim, and the loops of every trim-factor case.

    PUMP_FACTOR is the (low, high) pump current over mismatch, as
    pump.current_factor gives it from the measured spread.
    """
    divide = MODES[mode]
    r, c1, c2 = filter_values
    *gain, vdd = counts
    code, exact = calibration.pump_code(*gain)
    slope = calibration.counted_slope(calibration.local_difference(*gain), divide, vdd)
    nominal = loopmodel.Loop(icp, abs(kvco), divide, r, c1, c2, 1 / F_REF, delay)
    measured = {"local_gain": abs(kvco) / slope, "rounding": code / exact,
                "count_error": calibration.count_error(*gain),
                "pump_current": list(pump_factor)}
    ranges = calibration.factor_ranges(measured)
    cases = [(nominal.crossover(), nominal.phase_margin())]
    for gain in calibration.gain_cases(ranges):
        loop = loopmodel.Loop(unit * exact * gain, slope, divide, r, c1, c2, 1 / F_REF, delay)
        fc = loop.crossover()
        cases.append((fc, loop.phase_margin(fc)))
    return nominal, cases, measured, ranges


def noise_crossing(loop, ring, pump_table, edges, carrier, temperature, on_fraction, icp):
    """Nominal crossover where the low-pass sources' jitter meets the ring's at ICP.

    The filter is resized for each crossover with LOOP's own C1/C2.
    """
    grid = np.geomspace(1e6, 60e6, 40)
    low_pass, ring_part = [], []
    for fc in grid:
        sized = loopmodel.Loop.sized(fc, icp, loop.kvco, loop.n, loop.t_ref, loop.delay, ratio=loop.c1 / loop.c2)
        part = budget.jitters(budget.source_spectra(sized, ring, pump_table, edges, carrier, temperature,
                                                    on_fraction), carrier)
        low_pass.append(part["low_pass"])
        ring_part.append(part["oscillator"])
    try:
        return phasenoise.crossing(grid, np.array(low_pass), np.array(ring_part))
    except measure.MeasureError:
        return None


def current_for_crossover(loop, crossover):
    """Pump current at which LOOP, with its filter and gain, crosses at CROSSOVER."""
    def excess(log_icp):
        moved = loopmodel.Loop(np.exp(log_icp), loop.kvco, loop.n, loop.r, loop.c1, loop.c2, loop.t_ref,
                               loop.delay)
        return np.log(moved.crossover() / crossover)
    low, high = np.log(loop.icp / 20), np.log(loop.icp * 20)
    if excess(low) > 0 or excess(high) < 0:
        raise measure.MeasureError(f"no pump current within 20 times {loop.icp:.3g} A crosses at {crossover:.3g} Hz")
    return float(np.exp(brentq(excess, low, high, xtol=1e-9)))


def current_for(sweep, crossover):
    """Pump current whose noise crossing lies at CROSSOVER, from (current, crossing) pairs.

    Log interpolation between the two neighbouring pairs that bracket it;
    None where no pair of the sweep does.
    """
    points = sorted((i, fc) for i, fc in sweep if fc is not None)
    for (i0, f0), (i1, f1) in zip(points, points[1:]):
        if min(f0, f1) <= crossover <= max(f0, f1):
            if f0 == f1:
                return float(i0)
            fraction = np.log(crossover / f0) / np.log(f1 / f0)
            return float(np.exp(np.log(i0) + fraction * np.log(i1 / i0)))
    return None


# ------------------------------------------------------------------------------
# Blocks and parameter file of the real-number model
# ------------------------------------------------------------------------------

def measured_blocks(corner, folder, noise=True, bands=(), modes=tuple(MODES), every_case=False):
    """Blocks measured at the corner for the model, and the trim in each mode.

    NOISE adds each pump code's output noise for the budget.  BANDS are
    measured at the three presets beside the kept ones.  The front end is
    run at the lock vctrl of the first mode that calibrates.  MODES are the
    modes searched and trimmed; the loop bench, which compares one mode,
    asks for that one alone.  EVERY_CASE adds, in "cases", every band and
    code that the logic can end on in each mode, each band measured at the
    three presets.
    """
    filter_r = design_filter()

    # Bias, presets and pump current against code
    common = folder / "blocks"
    common.mkdir(exist_ok=True)
    code_table, bias = pump_currents(corner, common, corner.vdd / 2, PUMP_CODES, filter_r, noise=noise)
    presets = preset_levels(bias, corner.vdd)
    track = track_levels(bias, presets)
    unit = unit_current(code_table)
    note("presets " + " ".join(f"{v:.4f}" for v in presets) + f" V, pump {unit * 1e6:.4f} uA per code")
    spice.run(filter_deck(corner, common, presets, "filter"), common, "filter")
    admittance = spice.read_data(common / "filter.dat")
    frequency_column = next(iter(admittance))
    filter_values = fit_filter(admittance[frequency_column], admittance["yre"] + 1j * admittance["yim"])
    note("filter R {:.4g} ohm, C1 {:.4g} F, C2 {:.4g} F".format(*filter_values))

    # Band search, gain counts and trim code in each mode
    mid, pairs = search_bands(corner, folder, presets, bands, modes, every_case)
    kept, reachable = {}, {}
    counts = {}
    codes, calibrated, failures, cases = {}, {}, {}, {}
    for mode in modes:
        divide = MODES[mode]
        search = {b: calibration.count(f, divide, calibration.SEARCH_CYCLES) for b, f in mid.items()}
        if pairs[mode] is None:
            failures[mode] = f"band 0 counts {search[0]} at the middle preset, over {calibration.SEARCH_CYCLES}"
            note(f"mode {mode}: {failures[mode]}")
            continue
        bracket = pair_counts(mid, divide)
        kept[mode] = calibration.keep({b: bracket[b] for b in pairs[mode]}, pairs[mode])
        note(f"mode {mode}: bands {pairs[mode]} count {[bracket[b] for b in pairs[mode]]}, band {kept[mode]} kept")
        if every_case:
            reachable[mode], failing = calibration.kept_bands(search, bracket, ringsim.BANDS - 1)
            note(f"mode {mode}: the logic can keep band {' or '.join(map(str, reachable[mode]))}"
                 + (", and some readings fail the pair" if failing else ""))
    extra = set(bands).union(*reachable.values())
    curves = kept_curves(corner, folder, presets, mid, kept, sorted(extra))
    for mode, band in kept.items():
        try:
            gain = calibration.gain_counts(*(curves[band][level] for level in presets), MODES[mode])
        except measure.MeasureError as error:
            failures[mode] = str(error)
            note(f"mode {mode}: {error}")
            continue
        calibrated[mode] = band
        counts[mode] = (*gain, corner.vdd)
        codes[mode] = calibration.pump_code(*gain)[0]
        note(f"mode {mode}: counts {gain[0]}, {gain[1]} and {gain[2]}, local difference "
             f"{calibration.local_difference(*gain):.2f}, pump code {codes[mode]}")
    for mode in list(calibrated) if every_case else []:
        try:
            cases[mode] = logic_cases(curves, presets, mode, reachable[mode], corner.vdd)
            if not any(case["band"] == calibrated[mode] and case["counts"] == counts[mode] for case in cases[mode]):
                raise measure.MeasureError(f"band {calibrated[mode]} fails the pair at every reading")
        except measure.MeasureError as error:
            failures[mode] = str(error)
            note(f"mode {mode}: {error}")
            del calibrated[mode]
    if not calibrated:
        raise measure.MeasureError("no mode calibrates")

    # Front end at the first calibrated mode's lock point
    first = min(calibrated)
    icp32 = next(row["icp"] for row in code_table if row["code"] == 32)
    front = front_end(corner, common, lock_vctrl(presets, curves, kept[first], first), icp32, filter_r)
    note(f"pump on-time {front['on_time'] * 1e12:.1f} ps, front end delay {front['delay'] * 1e12:.1f} ps, "
         f"offset {front['offset'] * 1e12:.2f} ps")
    return {"common": common, "filter_r": filter_r, "code_table": code_table, "presets": presets, "track": track,
            "unit": unit, "filter": filter_values, "mid": mid, "kept": kept, "curves": curves,
            "codes": codes, "counts": counts, "calibrated": calibrated, "failures": failures,
            "front": front, "cases": cases}


def logic_cases(curves, presets, mode, bands, vdd):
    """Every (band, code) that the logic can end on in MODE, over BANDS.

    Each is a dict of band, code and the gain counts that give it.  A band
    whose gain counts calibrate at no reading fails the mode.
    """
    divide = MODES[mode]
    found = []
    for band in bands:
        low, middle, high = (calibration.count(curves[band][level], divide, calibration.GAIN_CYCLES)
                             for level in presets)
        try:
            outcomes, failing = calibration.gain_outcomes(low, middle, high)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"band {band}: {error}") from None
        for read, code in outcomes:
            found.append({"band": band, "code": code, "counts": (*read, vdd)})
        note(f"mode {mode}: band {band} counts {low}, {middle} and {high}, codes "
             + " ".join(str(code) for code in sorted({code for _, code in outcomes}))
             + (", some readings fail" if failing else ""))
    return found


def parameter_file(corner, folder, blocks, runs=None):
    """Write the model's parameter file from BLOCKS into FOLDER and return its path.

    RUNS maps a band to its runs around lock ({vctrl: Hz}), whose points
    take the place of the band's preset points over their span.
    """
    runs = runs or {}
    presets, mid, curves = blocks["presets"], blocks["mid"], blocks["curves"]
    filter_values, front = blocks["filter"], blocks["front"]
    levels = list(presets)
    measured_bands = {b: {presets[1]: f} for b, f in mid.items()}
    for band, curve in curves.items():
        measured_bands[band].update(curve)
    table, complete = modelfile.fit_bank(measured_bands, levels, presets[1], ringsim.BANDS)
    into_vctrl, into_c1 = preset.source_resistances(corner, blocks["common"], spice.run, spice.read_data)
    note(f"preset source resistance {into_vctrl:.4g} ohm into vctrl, {into_c1:.4g} ohm into C1")
    scalars = {"vdd": corner.vdd, "fref_hz": F_REF, "filter_r": filter_values[0],
               "filter_c1": filter_values[1], "filter_c2": filter_values[2], "icp_unit_a": blocks["unit"],
               "pump_offset_s": front["offset"], "pfd_reset_s": front["on_time"],
               "preset_low_v": presets[0], "preset_mid_v": presets[1], "preset_high_v": presets[2],
               "preset_r_ohm": into_vctrl, "preset_c1_r_ohm": into_c1,
               "track_low_v": blocks["track"][0], "track_high_v": blocks["track"][1]}
    notes = [f"Minocta model parameters, corner {corner.name}, wire scale {corner.wire_scale:g}, "
             "written by benches/model.py",
             "filter values at this corner fitted to the admittance at vctrl; pump_offset_s is the",
             "feedback edge delay for zero net pump charge; pfd_reset_s the up and down width in lock",
             "preset_r_ohm and preset_c1_r_ohm: the preset's source resistance into vctrl and C1 at the middle preset",
             f"ring: {ringsim.BANDS} bands, band b is code b",
             "bands measured at the middle preset: " + " ".join(str(b) for b in sorted(mid)),
             "bands measured at every level: " + " ".join(str(b) for b in sorted(complete)),
             "other points fitted: period straight in band between measured bands at the middle",
             "preset, and each level's ratio to the middle preset between the bands measured there",
             "bands also measured around lock: " + (" ".join(str(b) for b in sorted(runs)) or "none"),
             "the model's ring takes a monotone cubic through each band's points"]
    params = folder / f"model_{corner.name}.params"
    modelfile.write(params, scalars, modelfile.bank_points(levels, table, runs), notes)
    modelfile.read(params)
    note(f"model parameters in {params}")
    return params


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Model bench at one corner")
    parser.parse_args()
    started = time.time()
    corner = spice.corner_from_env()
    folder = spice.run_dir("model")
    record = spice.start_cpu_record(folder)
    note(f"corner {corner.name}, wire scale {corner.wire_scale:g}, runs in {folder}")
    budget.freeze_netlists(folder)
    blocks = measured_blocks(corner, folder, noise=True, every_case=True)
    common, filter_r, code_table = blocks["common"], blocks["filter_r"], blocks["code_table"]
    presets, unit, filter_values = blocks["presets"], blocks["unit"], blocks["filter"]
    kept, curves, front = blocks["kept"], blocks["curves"], blocks["front"]
    codes, counts, calibrated, failures = blocks["codes"], blocks["counts"], blocks["calibrated"], blocks["failures"]
    first = min(calibrated)

    # Pump current over the corner's mismatch samples, as a trim factor
    spread = budget.pump_spread(corner, folder / "pump_spread")
    pump_factor = pump.current_factor(spread["icp_sigma_pct"])
    icp32 = next(row["icp"] for row in code_table if row["code"] == 32)
    print(f"pump_current_sigma_pct = {spread['icp_sigma_pct']:.3f}")
    print(f"pump_factor_low = {pump_factor[0]:.4f}")
    print(f"pump_factor_high = {pump_factor[1]:.4f}")
    print(f"pump_code32_over_nominal = {icp32 / pump.nominal_current(corner):.4f}")

    # Every band and code the logic can end on, the bench's own among them
    own = {mode: (mode, band, codes[mode]) for mode, band in calibrated.items()}
    trims = {}
    for mode in calibrated:
        for case in blocks["cases"][mode]:
            trims.setdefault((mode, case["band"], case["code"]), []).append(case["counts"])
        if counts[mode] not in trims.get(own[mode], []):
            raise measure.MeasureError(f"mode {mode}: the bench's own band and code are not among the logic's")
    settled = {(mode, band): band for mode, band, _ in trims}
    kicked = (first, calibrated[first])

    # Lock point, gains and ring noise of every band
    q_max = {}
    caps = parallel([(ring_capacitance, (corner, folder, band, lock_vctrl(presets, curves, band, mode),
                                         f"ring_cap_{case_tag((mode, band))}"))
                     for mode, band in settled])
    for key, capacitance in zip(settled, caps):
        q_max[key] = capacitance * corner.vdd
    locks = lock_runs(corner, folder, settled, curves, presets, q_max, kicked)
    checked = check_slopes(corner, folder, {(mode, band): band for mode, band in calibrated.items()}, locks)
    isf_phases, isf = impulse_sensitivity(locks[kicked], q_max[kicked])
    note(f"Gamma rms {np.sqrt(np.mean(isf ** 2)):.3f}, mean {np.mean(isf):.3f}")
    rings = {}
    for key, band in settled.items():
        held = ring_noise(corner, folder, key[0], band, locks[key], case_tag(key))
        c2, c3, _ = phasenoise.ring_coefficients(isf_phases, isf, held["noise_phases"], held["floors"],
                                                 held["flickers"], held["shifts"], q_max[key])
        rings[key] = {"c2": c2, "c3": c3}

    # Pump at each code and lock point, retimer
    pumps = {}
    for mode, band, code in trims:
        table, _ = pump_currents(corner, common, locks[(mode, band)]["vctrl"], [code], filter_r, noise=True)
        pumps[(mode, band, code)] = table
    # The feedback delay moved by under 0.2 ps between the two bands of a
    # mode (tt, doubled wires), so only the bench's own band is run for it
    delay_points = {key: (calibrated[key[0]], locks[(key[0], calibrated[key[0]])]["vctrl"]) for key in trims}
    loads = vctrl_loads(corner, common, filter_values, {key: locks[key[:2]] for key in trims},
                        {key: key[2] for key in trims}, {key: key[1] for key in trims}, delay_points)
    retimer = budget.retimer_run(corner, common)
    edges = budget.edge_estimates(corner, common, {"plain": locks[kicked]["data"],
                                                   "frequency": locks[kicked]["frequency"]}, front, retimer)

    # Loop and jitter of every case
    on_fraction = front["on_time"] / pump.REF_PERIOD
    every_case, own_cases, figures = [], [], {}
    for key, trim_counts in trims.items():
        mode, band, code = key
        icp = pumps[key][0]["icp"]
        carrier = MODES[mode] * F_REF
        for case_counts in trim_counts:
            nominal, cases, measured, _ = trimmed_loop(mode, case_counts, icp, unit, locks[key[:2]]["kvco"],
                                                       loads[key]["filter"], front["delay"] + loads[key]["delay"],
                                                       pump_factor)
            every_case += [(key, fc, pm) for fc, pm in cases]
            if key == own[mode] and case_counts == counts[mode]:
                own_cases += [(key, fc, pm) for fc, pm in cases]
                figures[key] = {"nominal": cases[0], "measured": measured, "cases": cases, "loop": nominal}
        if key not in figures:
            figures[key] = {"nominal": cases[0], "loop": nominal}
        spectra = budget.source_spectra(figures[key]["loop"], rings[key[:2]], pumps[key], edges, carrier,
                                        corner.temp, on_fraction)
        figures[key].update(jitter=budget.jitters(spectra, carrier), spectra=spectra)
        worst_here = calibration.worst_cases([(key, fc, pm) for k, fc, pm in every_case if k == key])
        note(f"mode {mode}, band {band}, code {code}: crossover {worst_here['low'][0] / 1e6:.3f} to "
             f"{worst_here['high'][0] / 1e6:.3f} MHz, margin {worst_here['margin'][0]:.2f} deg, "
             f"jitter {figures[key]['jitter']['total'] * 1e12:.4f} ps")

    counted_ratios = {}
    for mode in calibrated:
        key = own[mode]
        figure, measured, cases = figures[key], figures[key]["measured"], figures[key]["cases"]
        nominal, jitter, icp = figure["loop"], figure["jitter"], pumps[key][0]["icp"]
        carrier = MODES[mode] * F_REF
        crossing = noise_crossing(nominal, rings[key[:2]], pumps[key], edges, carrier, corner.temp, on_fraction,
                                  icp)
        currents = [row["icp"] for row in code_table]
        sweep = [(i, noise_crossing(nominal, rings[key[:2]], code_table, edges, carrier, corner.temp, on_fraction,
                                    i))
                 for i in np.geomspace(min(currents), max(currents), 9)]
        centre = current_for(sweep, np.sqrt(NOMINAL_WINDOW[0] * NOMINAL_WINDOW[1]))
        low, high, margin = calibration.worst_figures(cases)
        figure["crossing"] = crossing
        print(f"band_mode{mode} = {kept[mode]}")
        print(f"vctrl_capacitance_ff_mode{mode} = {loads[key]['extra'] * 1e15:.2f}")
        print(f"ring_vctrl_capacitance_ff_mode{mode} = {loads[key]['ring'] * 1e15:.2f}")
        print(f"feedback_delay_ps_mode{mode} = {loads[key]['delay'] * 1e12:.2f}")
        print(f"icp_code_mode{mode} = {codes[mode]}")
        print(f"gain_count_difference_mode{mode} = {counts[mode][0] - counts[mode][2]}")
        print(f"gain_count_local_difference_mode{mode} = {calibration.local_difference(*counts[mode][:3]):.3f}")
        print(f"icp_ua_mode{mode} = {icp * 1e6:.3f}")
        print(f"kvco_local_mhz_per_v_mode{mode} = {abs(locks[key[:2]]['kvco']) / 1e6:.1f}")
        print(f"local_to_counted_gain_mode{mode} = {measured['local_gain']:.4f}")
        slope = checked[key[:2]]
        counted_ratios[mode] = counted_gain_ratio(counts[mode], MODES[mode], slope)
        print(f"kvco_check_mhz_per_v_mode{mode} = {abs(slope) / 1e6:.1f}")
        print(f"counted_gain_ratio_mode{mode} = {counted_ratios[mode]:.4f}")
        print(f"code_rounding_mode{mode} = {measured['rounding']:.4f}")
        print(f"crossover_nominal_mhz_mode{mode} = {cases[0][0] / 1e6:.3f}")
        centre_fc = np.sqrt(NOMINAL_WINDOW[0] * NOMINAL_WINDOW[1])
        print(f"icp_for_window_centre_ua_mode{mode} = {current_for_crossover(nominal, centre_fc) * 1e6:.3f}")
        print(f"phase_margin_nominal_deg_mode{mode} = {cases[0][1]:.2f}")
        print(f"crossover_low_mhz_mode{mode} = {low / 1e6:.3f}")
        print(f"crossover_high_mhz_mode{mode} = {high / 1e6:.3f}")
        print(f"phase_margin_worst_deg_mode{mode} = {margin:.2f}")
        print(f"jitter_ps_mode{mode} = {jitter['total'] * 1e12:.4f}")
        print(f"logic_cases_mode{mode} = {sum(1 for m, _, _ in trims if m == mode)}")
        if crossing is None:
            note(f"mode {mode}: the noise crossing lies outside 1 to 60 MHz")
        else:
            print(f"noise_crossing_mhz_mode{mode} = {crossing / 1e6:.2f}")
        note(f"mode {mode} noise crossing against pump current: "
             + ", ".join(f"{i * 1e6:.1f} uA {'-' if fc is None else f'{fc / 1e6:.1f} MHz'}" for i, fc in sweep))
        if centre is None:
            note(f"mode {mode}: no pump current from {min(currents) * 1e6:.1f} to {max(currents) * 1e6:.1f} uA "
                 f"puts the noise crossing at {np.sqrt(NOMINAL_WINDOW[0] * NOMINAL_WINDOW[1]) / 1e6:.2f} MHz")
        else:
            print(f"noise_crossing_icp_ua_mode{mode} = {centre * 1e6:.2f}")

    print(f"counted_gain_ratio_worst{'' if not failures else '_calibrated_modes'} = "
          f"{measure.farthest_from_one(list(counted_ratios.values())):.4f}")

    # The bench's own band and code alone, as the bench gave them before
    alone = calibration.worst_cases(own_cases)
    alone_jitter = max(figures[key]["jitter"]["total"] for key in own.values())
    note(f"the bench's own band and code alone: crossover {alone['low'][0] / 1e6:.3f} to "
         f"{alone['high'][0] / 1e6:.3f} MHz, margin {alone['margin'][0]:.2f} deg, jitter {alone_jitter * 1e12:.4f} ps")

    # Figures over modes, bands, codes and trim cases, only where every mode calibrates
    worst = calibration.worst_cases(every_case)
    low, high, margin = worst["low"][0], worst["high"][0], worst["margin"][0]
    worst_jitter = max(figures, key=lambda key: figures[key]["jitter"]["total"])
    jitter = figures[worst_jitter]["jitter"]
    worst_plot(folder, corner, worst_jitter[0], figures[worst_jitter])
    for name, key in (("bandwidth_low", worst["low"][1]), ("bandwidth_high", worst["high"][1]),
                      ("phase_margin", worst["margin"][1]), ("jitter", worst_jitter)):
        for part, value in zip(("mode", "band", "code"), key):
            print(f"{name}_case_{part} = {value}")
    print(f"calibration_failures = {len(failures)}")
    label = "" if not failures else "_calibrated_modes"
    print(f"bandwidth_low_mhz{label} = {low / 1e6:.3f}")
    print(f"bandwidth_high_mhz{label} = {high / 1e6:.3f}")
    if not failures:
        bandwidth, side = calibration.nearer_limit(low, high, FC_LIMITS)
        note(f"bandwidth_mhz is the {side} end, the one nearer its limit")
        print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
    print(f"jitter_worst_mode = {worst_jitter[0]}")
    names = {"ring": "ring", "pump": "pump", "reference": "reference",
             "front_end": "front_end", "retimer": "retimer", "resistor": "filter_resistor", "buffers": "buffers"}
    for key, name in names.items():
        print(f"jitter_{name}_ps = {jitter[key] * 1e12:.4f}")
    print(f"jitter{label}_ps = {jitter['total'] * 1e12:.4f}")

    print(f"feedback_delay_ps = {max(load['delay'] for load in loads.values()) * 1e12:.2f}")
    print(f"vctrl_capacitance_ff = {max(load['extra'] for load in loads.values()) * 1e15:.2f}")

    # Parameter file of the real-number model, its slope at lock against the ring's
    runs = {}
    for (mode, band), lock in locks.items():
        runs.setdefault(band, []).append(lock["points"])
    params = parameter_file(corner, folder, {**blocks, "filter": loads[own[first]]["filter"]}, runs)
    slope_ratios(params, calibrated, {mode: locks[(mode, band)]["vctrl"] for mode, band in calibrated.items()},
                 {mode: checked[(mode, band)] for mode, band in calibrated.items()}, label)
    allowed = {mode: {(band, code) for m, band, code in trims if m == mode} for mode in calibrated}
    # A mode that does not calibrate is a result, not a failed run: its rows
    # lose their figures and fail, and the bench still exits 0
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = run_model(params, allowed)
    for mode, reason in failures.items():
        print(f"mode {mode} does not calibrate: {reason}", file=sys.stderr)

    # Temperature drift on the mode's own filter, delay and pump spread, at wire scale 1
    if corner.wire_scale == 1 and TEMPERATURE_MODE in calibrated:
        key = own[TEMPERATURE_MODE]
        temperature_drift(corner, folder, presets, params,
                          {"unit": unit, "filter": loads[key]["filter"],
                           "delay": front["delay"] + loads[key]["delay"], "pump_factor": pump_factor,
                           "vdd": corner.vdd})

    # The model runs follow the ngspice runs one after another
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench = resource.getrusage(resource.RUSAGE_SELF)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime + bench.ru_utime + bench.ru_stime
    model_seconds = cpu.ru_utime + cpu.ru_stime - before.ru_utime - before.ru_stime
    _, spice_chain = spice.cpu_figures(record)
    print(f"cpu_minutes = {cpu_seconds / 60:.2f}")
    print(f"chain_cpu_minutes = {spice_chain + model_seconds / 60:.2f}")
    note(f"wall {time.time() - started:.0f} s")
    return status


# ------------------------------------------------------------------------------
# Ring drift over temperature
# ------------------------------------------------------------------------------

TEMPERATURE_ENDS = (-40.0, 125.0)
TEMPERATURE_MODE = 0
# The ring moves from one end's table to the other's over RAMP_US and back.
# A die does not cross 165 C in a millisecond, so any ramp this short is
# faster than the die, and a faster one is a harder test of the tracking: it
# leaves fewer lock windows for each band step.  At 250 us against 1000 us
# the tracking at tt and at the four crossings gave no window off and no
# restart, with the same band steps (run_model.py temperature on the tables
# of the model bench at tt on 88b1b46 and of make crossings on 499814c), at
# about 0.4 of the Icarus time.
RAMP_US = 250


def end_corner(corner, temp):
    """CORNER's process and supply at temperature TEMP."""
    tag = f"m{-temp:g}c" if temp < 0 else f"p{temp:g}c"
    return spice.Corner(f"{corner.name}_{tag}", corner.process, corner.vdd, temp, corner.params)


def temperature_tables(corner, folder, presets, params):
    """Parameter files with the ring table at each end of the temperature range.

    The scalars are those of PARAMS at the corner.  Each end counts the band
    search of TEMPERATURE_MODE; the bands between the two ends' pairs, which
    tracking passes through, are measured at the middle preset at both ends,
    and the pairs' bands and the one midway at every preset.
    """
    scalars, _ = modelfile.read(params)
    ends = {temp: end_corner(corner, temp) for temp in TEMPERATURE_ENDS}
    places, mids, pairs = {}, {}, {}
    for temp, end in ends.items():
        places[temp] = folder / f"temperature_{end.name}"
        places[temp].mkdir(exist_ok=True)
        mids[temp], found = search_bands(end, places[temp], presets, modes=(TEMPERATURE_MODE,))
        if found[TEMPERATURE_MODE] is None:
            raise measure.MeasureError(f"{end.name}: mode {TEMPERATURE_MODE} finds no band pair")
        pairs[temp] = found[TEMPERATURE_MODE]
    lower = min(pair[0] for pair in pairs.values())
    upper = max(pair[1] for pair in pairs.values())
    spanned = set(range(max(lower - 1, 0), min(upper + 1, ringsim.BANDS - 1) + 1, 2)) | {lower, upper}
    curved = {lower, upper, (lower + upper) // 2} | {band for pair in pairs.values() for band in pair}
    files = {}
    for temp, end in ends.items():
        missing = sorted((spanned | curved) - set(mids[temp]))
        jobs = [(stepped_run, (end, places[temp], f"mid_b{band:02d}", band, [presets[1]],
                               0.9 * predicted(mids[temp], band))) for band in missing]
        for band, (freqs, _) in zip(missing, parallel(jobs)):
            mids[temp][band] = freqs[0]
        curves = kept_curves(end, places[temp], presets, mids[temp], {}, sorted(curved))
        measured_bands = {b: {presets[1]: f} for b, f in mids[temp].items()}
        for band, curve in curves.items():
            measured_bands[band].update(curve)
        table, _ = modelfile.fit_bank(measured_bands, list(presets), presets[1], ringsim.BANDS)
        files[temp] = folder / f"model_{end.name}.params"
        notes = [f"Minocta model parameters, {end.name}: the scalars of corner {corner.name} and the ring at "
                 f"{temp:g} C, written by benches/model.py",
                 "bands measured at the middle preset: " + " ".join(str(b) for b in sorted(mids[temp])),
                 "bands measured at every level: " + " ".join(str(b) for b in sorted(curves))]
        modelfile.write(files[temp], scalars, modelfile.bank_points(list(presets), table), notes)
        note(f"{end.name}: mode {TEMPERATURE_MODE} pair {pairs[temp]}, ring table in {files[temp]}")
    return files


def drift_run(files, start, folder):
    """The model calibrated at temperature START, drifted to the other end and back."""
    other = next(temp for temp in files if temp != start)
    place = folder / f"drift_from_{'cold' if start < 0 else 'hot'}"
    result = subprocess.run([sys.executable, str(RUN_MODEL), "temperature", "--params", str(files[start]),
                             "--hot", str(files[other]), "--mode", str(TEMPERATURE_MODE),
                             "--ramp-us", str(RAMP_US), "--folder", str(place)],
                            capture_output=True, text=True, check=False)
    place.mkdir(parents=True, exist_ok=True)
    (place / "run_model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"temperature run from {start:g} C failed, see {place / 'run_model.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


def end_loops(files, start, figures, loop_inputs):
    """(crossover, margin) cases at each end of one drift run, on the code
    that the calibration at START set.

    LOOP_INPUTS holds unit, filter, delay, pump_factor and vdd.
    """
    other = next(temp for temp in files if temp != start)
    _, start_ring = modelfile.read(files[start])
    band, code = int(figures["band_start"]), int(figures["icp_start"])
    presets = loop_inputs["presets"]
    divide = MODES[TEMPERATURE_MODE]
    volts, freqs = zip(*start_ring[band])
    levels = (calibration.count(float(modelfile.tuning(volts, freqs, level)), divide, calibration.GAIN_CYCLES)
              for level in presets)
    outcomes, _ = calibration.gain_outcomes(*levels)
    reads = sorted(read for read, found in outcomes if found == code)
    if not reads:
        raise measure.MeasureError(f"code {code} at {start:g} C is none of the calibration's {sorted(outcomes)}")
    counts = (*reads[0], loop_inputs["vdd"])
    cases = []
    for end, temp in (("start", start), ("far", other), ("back", start)):
        _, ring = modelfile.read(files[temp])
        end_band, vctrl = int(figures[f"band_{end}"]), figures[f"vctrl_{end}"]
        volts, freqs = zip(*ring[end_band])
        kvco = float(modelfile.tuning_slope(volts, freqs, vctrl))
        _, found, _, _ = trimmed_loop(TEMPERATURE_MODE, counts, loop_inputs["unit"] * code, loop_inputs["unit"], kvco,
                                      loop_inputs["filter"], loop_inputs["delay"], loop_inputs["pump_factor"])
        cases += [((start, end), fc, pm) for fc, pm in found]
    return cases


def temperature_drift(corner, folder, presets, params, loop_inputs):
    """Band tracking while the ring drifts over the temperature range, and the
    loop after trim at both ends."""
    place = folder / "temperature"
    place.mkdir(exist_ok=True)
    files = temperature_tables(corner, place, presets, params)
    starts = list(files)
    runs = dict(zip(starts, parallel([(drift_run, (files, start, place)) for start in starts])))
    cases = []
    for start, figures in runs.items():
        label = "cold" if start < 0 else "hot"
        for name in ("band_start", "band_far", "band_back", "steps_far", "steps_back"):
            print(f"temperature_{label}_start_{name} = {int(figures[name])}")
        print(f"temperature_{label}_start_phase_excursion_ps = {figures['phase_excursion_ps']:.2f}")
        cases += end_loops(files, start, figures, {**loop_inputs, "presets": presets})
    for name in ("windows_off", "restarts", "lock_losses", "track_end", "track_stuck", "assertions"):
        print(f"temperature_{name} = {int(sum(figures[name] for figures in runs.values()))}")
    print(f"temperature_steps = {int(sum(figures['steps_back'] for figures in runs.values()))}")
    print(f"temperature_phase_excursion_ps = {max(f['phase_excursion_ps'] for f in runs.values()):.2f}")
    worst = calibration.worst_cases(cases)
    bandwidth, side = calibration.nearer_limit(worst["low"][0], worst["high"][0], FC_LIMITS)
    note(f"temperature ends: crossover {worst['low'][0] / 1e6:.3f} to {worst['high'][0] / 1e6:.3f} MHz, "
         f"margin {worst['margin'][0]:.2f} deg at {worst['margin'][1]}, {side} end nearer its limit")
    print(f"temperature_bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"temperature_phase_margin_deg = {worst['margin'][0]:.2f}")


def worst_plot(folder, corner, mode, figure):
    """Phase noise by source in the worst mode, and its jitter, in FOLDER."""
    result = {"spectra": figure["spectra"], "jitter": figure["jitter"], "fc": figure["nominal"][0]}
    budget.plot_sources(result, folder / "phase_noise_by_source.png", corner.name, mode)
    summary = {"generated_by": "benches/model.py", "corner": corner.name, "wire_scale": corner.wire_scale,
               "mode": mode, "jitter_ps": figure["jitter"]["total"] * 1e12}
    (folder / "jitter_worst.json").write_text(json.dumps(summary, indent=1))


def slope_ratios(params, bands, vctrls, slopes, label=""):
    """The model's gain at each mode's lock vctrl over the ring's slope there.

    SLOPES come from check_slopes, a span of their own whose points the
    model's table does not hold.
    """
    _, ring = modelfile.read(params)
    ratios = {}
    for mode, band in bands.items():
        ratios[mode] = modelfile.slope_ratio(ring[band], vctrls[mode], slopes[mode])
        print(f"model_slope_ratio_mode{mode} = {ratios[mode]:.4f}")
    print(f"model_slope_ratio_worst{label} = {measure.farthest_from_one(list(ratios.values())):.4f}")


def run_model(params, allowed=None):
    """Cold start, relock and mode change of the real-number model with the logic.

    Each figure is the longest over the modes.  ALLOWED maps each mode to
    the (band, code) pairs that the logic can end on; a cold start on any
    other fails the bench.
    """
    if not RUN_MODEL.exists():
        note(f"no {RUN_MODEL.relative_to(ROOT)}: the model's lock times are not run")
        return 0
    longest, unlocked, outside = {}, [], []
    for mode in MODES:
        place = params.parent / f"run_model_m{mode}"
        result = subprocess.run([sys.executable, str(RUN_MODEL), "--params", str(params), "--mode", str(mode),
                                 "--folder", str(place)], capture_output=True, text=True, check=False)
        place.mkdir(exist_ok=True)
        (place / "run_model.log").write_text(result.stdout + result.stderr)
        no_lock = NO_LOCK.search(result.stderr)
        if result.returncode != 0 and no_lock:
            note(f"mode {mode}: the model with the logic ends in {no_lock.group(2)} at {no_lock.group(1)}")
            unlocked.append(mode)
            continue
        found = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if len(words) == 3 and words[0] in MODEL_FIGURES and words[1] == "=":
                found[words[0]] = float(words[2])
        if result.returncode != 0 or set(found) != set(MODEL_FIGURES):
            print(f"model run in mode {mode} failed (exit {result.returncode}), see {place / 'run_model.log'}",
                  file=sys.stderr)
            return 1
        for name, value in found.items():
            print(f"{name}_mode{mode} = {value:.3f}")
            longest[name] = max(longest.get(name, 0.0), value)
        if allowed is not None and mode in allowed:
            landed = COLD_START.search(result.stdout)
            if not landed:
                print(f"model run in mode {mode} gave no band and code at cold start", file=sys.stderr)
                return 1
            band, code = int(landed.group(1)), int(landed.group(2))
            print(f"cold_start_band_mode{mode} = {band}")
            print(f"cold_start_code_mode{mode} = {code}")
            if (band, code) not in allowed[mode]:
                outside.append(mode)
                print(f"model run in mode {mode}: cold start on band {band}, code {code}, outside the logic's "
                      f"cases {sorted(allowed[mode])}", file=sys.stderr)
        changed = MODE_CHANGE.search(result.stdout)
        if changed:
            after = int(changed.group(2))
            pair = (int(changed.group(3)), int(changed.group(4)))
            where = "" if allowed is None or after not in allowed else (
                ", one of the cold-start cases" if pair in allowed[after] else ", outside the cold-start cases")
            note(f"mode change from {changed.group(1)} to {after}: band {pair[0]}, code {pair[1]}{where}")
    print(f"model_unlocked_modes = {len(unlocked)}")
    # The longest time is not known while a mode has no lock, so its rows get no figure
    if not unlocked:
        for name in MODEL_FIGURES:
            print(f"{name} = {longest[name]:.3f}")
    return 1 if outside else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, FileNotFoundError, ValueError,
            subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
