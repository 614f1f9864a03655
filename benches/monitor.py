#!/usr/bin/env python3
# ==============================================================================
# monitor.py   vctrl window comparators against the tracking band
# ==============================================================================

import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import calibration, deck, measure, pump, ringsim, spice, vload  # noqa: E402

DECKS = ROOT / "benches" / "monitor"

TARGET = 4.0e9
DIVIDE = 16
REF_PERIOD = 1 / calibration.F_REF
# The logic raises mon_clk on a falling reference edge in the middle of a
# 64-cycle lock window and holds it for one reference period
LOCK_CYCLES = 64
WINDOW = LOCK_CYCLES * REF_PERIOD
CLOCK_HIGH = REF_PERIOD
EDGE = 30e-12
WIDTH = EDGE / 2.197

# Tracking band taps of the bias ladder, in vdd, and the control window
TRACK_LOW, TRACK_HIGH = vload.MONITOR_TAPS
WINDOW_MARGIN = 0.20
TAP_TOLERANCE = 1e-3

# Trip search: a bisection of SEARCH_STEPS comparisons over the tap plus
# or minus SEARCH_SPAN, each from its own operating point, 0.25 mV apart
# at the end
SEARCH_SPAN = 0.064
SEARCH_STEPS = 9
SEARCH_CLOCK = 50e-12
SEARCH_STOP = 400e-12
# echo in the search deck keeps six digits
LEVEL_TOLERANCE = 2e-6
SEED_BASE = 7100
SIDES = ("low", "high")

# Window runs: vctrl inside the band, under lo and over hi, nominal devices
OVERDRIVE = 0.005
WINDOW_CLOCK = 1e-9
WINDOW_STOP = WINDOW_CLOCK + CLOCK_HIGH + 8e-9
WINDOW_READ = WINDOW_STOP - 10e-12
QUIET = 0.2e-9
# The tanh clock edge starts to move nodes 50 ps before its middle
LEAD = 3 * EDGE

# The first synchroniser flop samples vc_low and vc_high on the rising
# reference edge half a period after mon_clk rises
DECISION_LIMIT = REF_PERIOD / 2

# Step moves: the neighbour band read from the band edge inward
MOVE_LEVELS = (0.0, 0.02, 0.04, 0.06, 0.08)

# The comparators need a shorter step than the 1 ps of the ring at no point,
# but a run that stops on the ASAP7 time step is run again at 1 ps
STEPS = ("2p", spice.MAX_STEP)
WORKERS = 2

# The bias cell's own nodes, from its operating point in bias.cir
BIAS_NODES = ("vset", "vr", "gate", "oa", "tail")


def note(text):
    print(f"* {text}", flush=True)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def above_trip(side, output, vdd):
    """Whether a level lay above the trip, from the output after the comparison.

    low is asserted under its trip and high over its trip.
    """
    if side not in SIDES:
        raise measure.MeasureError(f"no comparator {side!r}")
    if not np.isfinite(output) or not -0.1 * vdd < output < 1.1 * vdd:
        raise measure.MeasureError(f"{side} output {output} V is not a logic level")
    asserted = output > vdd / 2
    return asserted if side == "high" else not asserted


def narrowed(bracket, above):
    """The half of BRACKET (bottom, top) that holds the trip."""
    bottom, top = bracket
    if not top > bottom:
        raise measure.MeasureError(f"bracket {bracket} is empty")
    middle = (bottom + top) / 2
    return (bottom, middle) if above else (middle, top)


def trip_level(bracket, start):
    """Trip from the last bracket of a bisection that began at START.

    A trip within the last bracket's width of either end of START lies
    outside the searched range.
    """
    bottom, top = bracket
    if not start[0] <= bottom < top <= start[1]:
        raise measure.MeasureError(f"bracket {bracket} is not inside {start}")
    width = top - bottom
    if bottom <= start[0] + width / 2 or top >= start[1] - width / 2:
        raise measure.MeasureError(f"trip at the end of the search range {start}")
    return (bottom + top) / 2


def search_records(text, side):
    """Level, output and time reached of each comparison of SIDE in a search log."""
    if side not in SIDES:
        raise measure.MeasureError(f"no comparator {side!r}")
    records = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] != ["search", side]:
            continue
        try:
            level, output, reached = (float(word) for word in words[2:])
        except ValueError:
            raise measure.MeasureError(f"garbled search line: {line.strip()}") from None
        records.append((level, output, reached))
    return records


def search_taps(text):
    """The low and high tap voltages that a search log prints once each."""
    taps = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["tap"]:
            continue
        if len(words) != 3 or words[1] not in SIDES or words[1] in taps:
            raise measure.MeasureError(f"garbled or repeated tap line: {line.strip()}")
        try:
            taps[words[1]] = float(words[2])
        except ValueError:
            raise measure.MeasureError(f"garbled tap line: {line.strip()}") from None
    if set(taps) != set(SIDES):
        raise measure.MeasureError("a tap voltage is missing from the search log")
    return taps


def replay(records, side, start, vdd, stop):
    """Trip of SIDE from the comparisons a search deck ran, each checked.

    Every level must be the middle of the bracket that the outputs before
    it leave, and every run must reach STOP.
    """
    if len(records) != SEARCH_STEPS:
        raise measure.MeasureError(f"{len(records)} {side} comparisons, {SEARCH_STEPS} expected")
    bracket = start
    for level, output, reached in records:
        if abs(level - sum(bracket) / 2) > LEVEL_TOLERANCE:
            raise measure.MeasureError(f"{side} comparison at {level} V, not in the middle of {bracket}")
        if reached < stop - 1e-12:
            raise measure.MeasureError(f"{side} comparison at {level} V stopped at {reached:.4g} s")
        bracket = narrowed(bracket, above_trip(side, output, vdd))
    return trip_level(bracket, start)


def worst(values):
    """Index and value of the largest magnitude; the first of a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no values, or one that is not finite")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def step_moves(levels_low, faster, at_low, levels_high, slower, at_high):
    """vctrl moves of a band step from each edge of the tracking band.

    At the low edge the loop moves to the faster band (FASTER over
    LEVELS_LOW, rising from the edge) and vctrl rises until that band runs
    at AT_LOW, the kept band's frequency at the edge.  At the high edge the
    slower band (SLOWER over LEVELS_HIGH) takes vctrl down to AT_HIGH.
    """
    for levels, freqs in ((levels_low, faster), (levels_high, slower)):
        if len(levels) != len(freqs) or len(levels) < 2:
            raise measure.MeasureError("a band's levels and frequencies do not pair")
        if np.any(np.diff(freqs) * np.sign(np.diff(levels)) >= 0):
            raise measure.MeasureError("a band's frequency does not fall as vctrl rises")
    low, high = min(levels_low), max(levels_high)
    move_low = ringsim.vctrl_for(levels_low, faster, at_low) - low
    move_high = high - ringsim.vctrl_for(levels_high, slower, at_high)
    if move_low <= 0 or move_high <= 0:
        raise measure.MeasureError("a band step moves vctrl outward")
    return move_low, move_high


def allowance(tap_low, tap_high, move, window):
    """How far either trip may move: half the band beyond a step's move, or
    the room to the control window's end, whichever is less."""
    if not window[0] < tap_low < tap_high < window[1] or move <= 0:
        raise measure.MeasureError("taps outside the window, or no step move")
    return min((tap_high - tap_low - move) / 2, tap_low - window[0], window[1] - tap_high)


def margins(trips_low, trips_high, move, window):
    """Each sample's least slack: its band beyond a step's move, and the
    room from each trip to the control window's end."""
    trips_low = np.asarray(trips_low, dtype=float)
    trips_high = np.asarray(trips_high, dtype=float)
    if trips_low.shape != trips_high.shape or trips_low.size == 0:
        raise measure.MeasureError("one low and one high trip a sample")
    return np.minimum.reduce([trips_high - trips_low - move, trips_low - window[0], window[1] - trips_high])


def kickback(time_points, vctrl, clock_at, stop):
    """Peak and final move of vctrl from one comparison, and its area.

    The reference is vctrl over the QUIET before the clock edge; the area
    runs from the edge to STOP.
    """
    before = measure.window_mean(time_points, vctrl, clock_at - QUIET - LEAD, clock_at - LEAD)
    time_points, vctrl = np.asarray(time_points, dtype=float), np.asarray(vctrl, dtype=float)
    if not time_points[0] <= clock_at - QUIET - LEAD or stop > time_points[-1] or stop <= clock_at + LEAD:
        raise measure.MeasureError("the run does not hold the comparison and its quiet time")
    after = time_points >= clock_at - LEAD
    moved = vctrl[after] - before
    spans = np.concatenate([[clock_at - LEAD], time_points[after & (time_points < stop)], [stop]])
    area = float(np.trapezoid(np.interp(spans, time_points, vctrl) - before, spans))
    final = np.interp(stop, time_points, vctrl) - before
    return float(np.max(np.abs(moved[time_points[after] <= stop]))), float(final), area


def supply_current(time_points, current, clock_at, stop, window):
    """Mean supply current over a WINDOW that holds one comparison.

    CURRENT is the supply source's branch current (negative while it
    delivers).  The circuit draws its current over the QUIET before the
    clock edge for the rest of the window.
    """
    drawn = -np.asarray(current, dtype=float)
    static = measure.window_mean(time_points, drawn, clock_at - QUIET - LEAD, clock_at - LEAD)
    span = stop - (clock_at - LEAD)
    if span >= window:
        raise measure.MeasureError("the run is longer than the window")
    charge = measure.window_mean(time_points, drawn, clock_at - LEAD, stop) * span
    return static + (charge - static * span) / window, static


def decision_delay(time_points, clock, output, vdd, edge):
    """Clock's rising edge to the output's EDGE at half vdd, the first after it."""
    clocks = measure.crossings(time_points, clock, vdd / 2, "rise")
    if clocks.size != 1:
        raise measure.MeasureError(f"{clocks.size} rising clock edges, one expected")
    edges = measure.crossings(time_points, output, vdd / 2, edge)
    edges = edges[edges > clocks[0]]
    if edges.size == 0:
        raise measure.MeasureError(f"the output does not {edge} after the clock")
    return float(edges[0] - clocks[0])


def misses(offset, room, slack, samples, delay):
    """Each figure outside its limit, as text: the worst offset against the
    allowance, each sample's band slack and the decision delay."""
    slack = np.asarray(slack, dtype=float)
    if slack.shape != (len(samples),) or not np.all(np.isfinite(slack)):
        raise measure.MeasureError("one slack a sample")
    if not all(np.isfinite(value) for value in (offset, room, delay)) or room <= 0 or delay <= 0:
        raise measure.MeasureError("offset, allowance or delay missing")
    found = []
    if abs(offset) >= room:
        found.append(f"worst offset {abs(offset) * 1e3:.2f} mV over the {room * 1e3:.1f} mV allowance")
    for index in np.flatnonzero(slack <= 0):
        found.append(f"{samples[index]}: band {slack[index] * 1e3:.1f} mV short of a step move or the window")
    if delay >= DECISION_LIMIT:
        found.append(f"decision delay {delay * 1e12:.1f} ps over {DECISION_LIMIT * 1e12:.0f} ps")
    return found


# ------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------

def sample_cells(corner, seed, text):
    """Name of one monitor sample and its cells as vctrl_monitor_sample;
    SEED None is the nominal cell."""
    if seed is None:
        name, rng, sigma = "nominal", np.random.default_rng(SEED_BASE), 0.0
    else:
        name, rng, sigma = f"seed{seed}", np.random.default_rng(SEED_BASE + seed), float(corner["sigma_vt_1fin"])
    return name, pump.with_mismatch(text, "sample", rng, sigma)


def search_range(vdd, side):
    centre = (TRACK_LOW if side == "low" else TRACK_HIGH) * vdd
    return centre - SEARCH_SPAN, centre + SEARCH_SPAN


def search_params(vdd, bias, step):
    params = {}
    for side in SIDES:
        bottom, top = search_range(vdd, side)
        params[f"{side}_bottom"] = f"{bottom:.6g}"
        params[f"{side}_top"] = f"{top:.6g}"
    params.update({"steps": SEARCH_STEPS, "level": f"{TRACK_LOW * vdd:.6g}", "clock_at": f"{SEARCH_CLOCK:.6e}",
                   "stop": f"{SEARCH_STOP:.6e}", "width": f"{WIDTH:.4e}", "step": step})
    params.update({f"bias_{node}": f"{bias[node]:.6g}" for node in BIAS_NODES})
    params.update({"bias_ibias": f"{bias['ibias']:.6g}", "bias_follower": f"{bias['ibias_follower']:.6g}"})
    return params


def search_deck(vdd, cells, bias, step):
    """Deck of the bisection of both comparators of the sample in CELLS."""
    return deck.fill(DECKS / "search.cir", search_params(vdd, bias, step), {"sample.spice": pathlib.Path(cells).name})


def bias_point(corner, folder):
    """Operating point of the bias cell as the search deck loads it."""
    spice.run(deck.fill(DECKS / "bias.cir"), folder, "bias", end_time=2e-12)
    data = spice.read_data(pathlib.Path(folder) / "bias.dat")
    point = {node: float(data[f"v(xbias.{node})"][0]) for node in BIAS_NODES}
    point.update({net: float(data[f"v({net})"][0]) for net in ("ibias", "ibias_follower", "vtrack_lo", "vtrack_hi")})
    return point


def search_sample(corner, folder, seed, text, bias):
    """Trips and taps of one monitor sample, nominal for SEED None.

    Each deck holds one sample: two in a deck share their time steps, and
    their operating point fails at ff where each alone converges.
    """
    name, cells = sample_cells(corner, seed, text)
    path = pathlib.Path(folder) / f"{name}_cells.spice"
    path.write_text(cells)
    for step in STEPS:
        try:
            log = spice.run(search_deck(corner.vdd, path, bias, step), folder, f"{name}_search_{step}")
            break
        except spice.SimulationError as error:
            if step == STEPS[-1]:
                raise
            note(f"{name} search at a {step} step failed ({error}); again shorter")
    taps = search_taps(log)
    trips = {side: replay(search_records(log, side), side, search_range(corner.vdd, side), corner.vdd, SEARCH_STOP)
             for side in SIDES}
    return name, trips, taps


# ------------------------------------------------------------------------------
# Window runs
# ------------------------------------------------------------------------------

def window_cases(vdd):
    """vctrl and the outputs' states before the comparison, each case
    toggling the outputs that it checks."""
    return {"inside": (0.5 * vdd, 1, 1, {"low": "fall", "high": "fall"}),
            "under": (TRACK_LOW * vdd - OVERDRIVE, 0, 0, {"low": "rise"}),
            "over": (TRACK_HIGH * vdd + OVERDRIVE, 0, 0, {"high": "rise"})}


def window_params(vdd, case, step):
    level, low_start, high_start, _ = window_cases(vdd)[case]
    return {"level": f"{level:.6g}", "low_start": low_start, "high_start": high_start,
            "clock_at": f"{WINDOW_CLOCK:.6e}", "clock_high": f"{CLOCK_HIGH:.6e}",
            "stop": f"{WINDOW_STOP:.6e}", "width": f"{WIDTH:.4e}", "step": step}


def window_run(corner, folder, case):
    for step in STEPS:
        name = f"window_{case}_{step}"
        try:
            spice.run(deck.fill(DECKS / "window.cir", window_params(corner.vdd, case, step)), folder, name,
                      end_time=WINDOW_STOP)
            return spice.read_data(pathlib.Path(folder) / f"{name}.dat")
        except spice.SimulationError as error:
            if step == STEPS[-1]:
                raise
            note(f"window run {case} at a {step} step failed ({error}); again shorter")


def window_figures(corner, data, case):
    _, _, _, edges = window_cases(corner.vdd)[case]
    time_points = data["time"]
    peak, final, area = kickback(time_points, data["v(vctrl)"], WINDOW_CLOCK, WINDOW_READ)
    supply, static = supply_current(time_points, data["i(Vmonitor)"], WINDOW_CLOCK, WINDOW_READ, WINDOW)
    delays = {side: decision_delay(time_points, data["v(clk)"], data[f"v({side})"], corner.vdd, edge)
              for side, edge in edges.items()}
    return {"peak": peak, "final": final, "area": area, "supply": supply, "static": static, "delays": delays}


# ------------------------------------------------------------------------------
# Ring: the vctrl move of one band step
# ------------------------------------------------------------------------------

def search_band(corner, folder):
    """Band that the logic's six-step search ends on at the middle preset."""
    middle = ringsim.presets(corner)[1]
    counts = {}
    band, bit = ringsim.BANDS // 2, ringsim.BANDS // 2
    while bit:
        frequency = ringsim.tuning_curve(corner, folder, band, [middle])[0]
        counts[band] = calibration.count(frequency, DIVIDE, calibration.SEARCH_CYCLES)
        if counts[band] > calibration.SEARCH_CYCLES:
            band &= ~bit
        bit >>= 1
        band |= bit
    lower = max([b for b in counts if counts[b] <= calibration.SEARCH_CYCLES] or [0])
    note("band search: " + ", ".join(f"{b} {counts[b]}" for b in sorted(counts)) + f" counts; band {lower}")
    if not 0 < lower < ringsim.BANDS - 1:
        raise measure.MeasureError(f"band {lower} has no neighbour on both sides")
    return lower


def band_step(corner, folder):
    """Search band, step moves at the tracking taps and the largest tuning slope."""
    band = search_band(corner, folder)
    low, high = TRACK_LOW * corner.vdd, TRACK_HIGH * corner.vdd
    levels_low = [low + d for d in MOVE_LEVELS]
    levels_high = [high - d for d in MOVE_LEVELS]
    at_edges = ringsim.tuning_curve(corner, folder, band, [low, high])
    faster = ringsim.tuning_curve(corner, folder, band + 1, levels_low)
    slower = ringsim.tuning_curve(corner, folder, band - 1, levels_high)
    moves = step_moves(levels_low, faster, at_edges[0], levels_high, slower, at_edges[1])
    slopes = np.concatenate([np.diff(faster) / np.diff(levels_low), np.diff(slower) / np.diff(levels_high)])
    note(f"band {band}: {at_edges[0] / 1e9:.4f} GHz at lo, {at_edges[1] / 1e9:.4f} GHz at hi; band {band + 1} "
         + ", ".join(f"{f / 1e9:.4f}" for f in faster) + f"; band {band - 1} "
         + ", ".join(f"{f / 1e9:.4f}" for f in slower) + " GHz")
    return band, moves, float(np.max(np.abs(slopes)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="vctrl_monitor bench at one corner")
    parser.parse_args()
    started = time.time()
    corner = spice.corner_from_env()
    folder = spice.run_dir("monitor")
    record = spice.start_cpu_record(folder)
    spice.corner_file(folder, corner)
    seeds = int(float(corner["mismatch_seeds"]))
    if seeds < 1:
        raise ValueError("mismatch_seeds must be one or more")
    note(f"corner {corner.name}, wire scale {corner.wire_scale:g}, {seeds} samples, runs in {folder}")

    text = pump.cell_text(["vctrl_monitor"])["vctrl_monitor"]
    bias = bias_point(corner, folder)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as workers:
        ring = workers.submit(band_step, corner, folder)
        runs = {case: workers.submit(window_run, corner, folder, case) for case in window_cases(corner.vdd)}
        searches = [workers.submit(search_sample, corner, folder, seed, text, bias)
                    for seed in [None, *range(seeds)]]
        names, trips, taps = [], {}, {}
        for search in searches:
            name, trips[name], taps[name] = search.result()
            names.append(name)
        windows = {case: run.result() for case, run in runs.items()}
        band, moves, slope = ring.result()
    samples = names[1:]

    # Taps and trips
    window = (WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN)
    tap_low = float(np.mean([taps[name]["low"] for name in names]))
    tap_high = float(np.mean([taps[name]["high"] for name in names]))
    for value, fraction in ((tap_low, TRACK_LOW), (tap_high, TRACK_HIGH)):
        if abs(value - fraction * corner.vdd) > TAP_TOLERANCE:
            raise measure.MeasureError(f"tap at {value:.4f} V, not {fraction} of vdd")
    offsets = {side: np.array([trips[name][side] - taps[name][side] for name in samples]) for side in SIDES}
    move = max(moves)
    room = allowance(tap_low, tap_high, move, window)
    slack = margins([trips[name]["low"] for name in samples], [trips[name]["high"] for name in samples], move,
                    window)
    _, offset = worst(np.concatenate([offsets["low"], offsets["high"]]))

    print(f"tracking_low_v = {tap_low:.4f}")
    print(f"tracking_high_v = {tap_high:.4f}")
    print(f"tracking_width_mv = {(tap_high - tap_low) * 1e3:.1f}")
    print(f"step_band = {band}")
    print(f"step_move_low_mv = {moves[0] * 1e3:.1f}")
    print(f"step_move_high_mv = {moves[1] * 1e3:.1f}")
    print(f"kvco_max_ghz_per_v = {slope / 1e9:.3f}")
    for side in SIDES:
        nominal = trips["nominal"][side] - taps["nominal"][side]
        index, value = worst(offsets[side])
        print(f"offset_{side}_nominal_mv = {nominal * 1e3:+.2f}")
        print(f"offset_{side}_mean_mv = {np.mean(offsets[side]) * 1e3:+.2f}")
        print(f"offset_{side}_sigma_mv = {np.std(offsets[side]) * 1e3:.2f}")
        print(f"offset_{side}_worst_mv = {value * 1e3:+.2f}")
        print(f"offset_{side}_worst_seed = {index}")
    print(f"offset_worst_mv = {abs(offset) * 1e3:.2f}")
    print(f"offset_allowance_mv = {room * 1e3:.1f}")
    print(f"offset_share = {abs(offset) / room:.3f}")
    print(f"tracking_margin_mv = {np.min(slack) * 1e3:.1f}")

    # Window runs
    found = {case: window_figures(corner, data, case) for case, data in windows.items()}
    for case, figures in found.items():
        note(f"{case}: kickback {figures['peak'] * 1e3:.3f} mV peak, {figures['final'] * 1e3:+.4f} mV after, "
             f"area {figures['area'] * 1e15:+.2f} mV ps, supply {figures['supply'] * 1e9:.2f} nA, "
             + ", ".join(f"{side} {edge * 1e12:.1f} ps" for side, edge in figures["delays"].items()))
    peak = max(f["peak"] for f in found.values())
    residual = max(abs(f["final"]) for f in found.values())
    area = max(abs(f["area"]) for f in found.values())
    supply = max(f["supply"] for f in found.values())
    delay = max(d for f in found.values() for d in f["delays"].values())
    print(f"kickback_mv = {peak * 1e3:.4f}")
    print(f"kickback_residual_mv = {residual * 1e3:.4f}")
    print(f"kickback_area_mv_ps = {area * 1e15:.3f}")
    print(f"kickback_phase_fs = {slope * area / TARGET * 1e15:.3f}")
    print(f"kickback_residual_fs_per_cycle = {slope * residual * REF_PERIOD / TARGET * 1e15:.4f}")
    print(f"static_na = {max(f['static'] for f in found.values()) * 1e9:.2f}")
    print(f"supply_ua = {supply * 1e6:.5f}")
    print(f"power_uw = {supply * corner.vdd * 1e6:.5f}")
    print(f"decision_delay_ps = {delay * 1e12:.1f}")
    print(f"decision_limit_ps = {DECISION_LIMIT * 1e12:.0f}")
    found = misses(offset, room, slack, samples, delay)
    for miss in found:
        print(f"miss: {miss}")
    print(f"misses = {len(found)}")
    spice.print_cpu(record)
    note(f"wall {time.time() - started:.0f} s")
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, FileNotFoundError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
