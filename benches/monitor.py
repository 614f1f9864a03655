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

from minocta import calibration, deck, measure, pump, ringsim, spice  # noqa: E402

DECKS = ROOT / "benches" / "monitor"

TARGET = 4.0e9
DIVIDE = 16
REF_PERIOD = 1 / calibration.F_REF
# One comparison in each 64-cycle lock window, clocked by the reference
# clock's high phase
LOCK_CYCLES = 64
WINDOW = LOCK_CYCLES * REF_PERIOD
CLOCK_HIGH = REF_PERIOD / 2
EDGE = 30e-12
WIDTH = EDGE / 2.197

# Tracking band taps of the bias ladder, in vdd, and the control window
TRACK_LOW = 0.38
TRACK_HIGH = 0.62
WINDOW_MARGIN = 0.20
TAP_TOLERANCE = 1e-3

# Trip search: a bisection of SEARCH_STEPS comparisons over the tap
# plus or minus SEARCH_SPAN, each from its own operating point
SEARCH_SPAN = 0.032
SEARCH_STEPS = 6
SEARCH_CLOCK = 50e-12
SEARCH_STOP = 400e-12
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

# Step moves: the neighbour band read from the band edge inward
MOVE_LEVELS = (0.0, 0.02, 0.04, 0.06, 0.08)

# The comparators need a shorter step than the 1 ps of the ring at no point,
# but a run that stops on the ASAP7 time step is run again at 1 ps
STEPS = ("2p", spice.MAX_STEP)
WORKERS = 2

# Node states with clk low and both outputs deasserted, in vdd.  Given as
# .nodeset they save the gmin stepping that each operating point needs
# otherwise, most of a search step's time.
PRECHARGED = {"clk_1": 1, "clk_2": 0, "clk_3": 1, "clk_late": 0, "eval_b": 1, "eval_s": 0, "eval": 0,
              "sample_s": 1, "sample": 1, "sample_b": 0}
PRECHARGED_SIDE = {"tail": 1, "pair_p": 1, "pair_n": 1, "out_p": 1, "out_n": 1, "won_p": 0, "won_n": 0,
                   "state": 0, "state_b": 1, "state_s": 1, "state_b_s": 1}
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


# ------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------

def sample_cells(corner, seed, text):
    """Name and text of one monitor copy; SEED None is the nominal cell."""
    if seed is None:
        name, rng, sigma = "nominal", np.random.default_rng(SEED_BASE), 0.0
    else:
        name, rng, sigma = f"seed{seed}", np.random.default_rng(SEED_BASE + seed), float(corner["sigma_vt_1fin"])
    return name, pump.with_mismatch(text, name, rng, sigma)


def nodesets(tag, vdd, levels, bias):
    """.nodeset of one copy with clk low.

    LEVELS maps (side, hold net) to volts and BIAS the bias cell's nodes
    and outputs to volts.
    """
    instance = f"xmonitor_{tag}"
    values = {f"{instance}.{net}": PRECHARGED[net] * vdd for net in PRECHARGED}
    for side in SIDES:
        for net, fraction in PRECHARGED_SIDE.items():
            values[f"{instance}.x{side}.{net}"] = fraction * vdd
        for net in ("hold_p", "hold_n"):
            values[f"{instance}.x{side}.{net}"] = levels[(side, net)]
    values.update({f"low_{tag}": 0.0, f"high_{tag}": 0.0})
    values.update({f"xbias_{tag}.{node}": bias[node] for node in BIAS_NODES})
    values.update({f"ibias_{tag}": bias["ibias"], f"ibf_{tag}": bias["ibias_follower"]})
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def copy_lines(name, side, level, vdd, bias, read_at, tap_at):
    """One monitor copy at vctrl LEVEL with its bias, filter and decision."""
    tag = f"{name}_{side}"
    low, high = TRACK_LOW * vdd, TRACK_HIGH * vdd
    holds = {("low", "hold_p"): low, ("low", "hold_n"): level, ("high", "hold_p"): level, ("high", "hold_n"): high}
    tap = "lo" if side == "low" else "hi"
    wires = [f"{net}_{tag}" for net in ("vctrl", "lo", "hi", "low", "high", "ibias", "ibf")]
    lines = [f"* {name}, {side} trip",
             f"Vlevel_{tag} level_{tag} 0 {level:.7g}",
             f"Rlevel_{tag} level_{tag} vctrl_{tag} 1meg",
             f"Rfilter_{tag} vctrl_{tag} vz_{tag} {{filter_r*rscale}}",
             f"C1_{tag} vz_{tag} 0 {{filter_c1*cscale}}",
             f"C2_{tag} vctrl_{tag} 0 {{filter_c2*cscale}}",
             f"Xbias_{tag} ibias_{tag} vp2_{tag} vp1_{tag} vp0_{tag} ibf_{tag} hi_{tag} lo_{tag} vdd 0 bias",
             f"Rpump_{tag} ibias_{tag} 0 5k",
             f"Rfollower_{tag} ibf_{tag} 0 10k",
             f"Xmonitor_{tag} vctrl_{tag} lo_{tag} hi_{tag} clk low_{tag} high_{tag} vdd 0 vctrl_monitor_{name}"]
    lines += [f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in wires]
    lines += [nodesets(tag, vdd, holds, bias),
              f".meas tran decision find v({side}_{tag}) at={read_at:.6e}",
              f".meas tran tap find v({tap}_{tag}) at={tap_at:.6e}"]
    return "\n".join(lines)


def search_deck(corner, folder, cells, sample, side, level, bias, step, name):
    """Deck of one comparison of SIDE of SAMPLE at vctrl LEVEL."""
    path = pathlib.Path(folder) / f"{name}_copy.spice"
    path.write_text(f"* {name}\n.include {cells.name}\n"
                    + copy_lines(sample, side, level, corner.vdd, bias, SEARCH_STOP - 10e-12, 0.0) + "\n")
    params = {"clock_at": f"{SEARCH_CLOCK:.6e}", "stop": f"{SEARCH_STOP:.6e}", "width": f"{WIDTH:.4e}",
              "step": step}
    return deck.fill(DECKS / "search.cir", params, {"copy.spice": path.name})


def run_step(corner, folder, cells, sample, side, level, bias, name):
    """Output and tap of one comparison, at the longest time step that runs."""
    for step in STEPS:
        try:
            text = spice.run(search_deck(corner, folder, cells, sample, side, level, bias, step, name), folder,
                             f"{name}_{step}", end_time=SEARCH_STOP)
            break
        except spice.SimulationError as error:
            if step == STEPS[-1]:
                raise
            note(f"{name} at a {step} step failed ({error}); again shorter")
    found = spice.measures(text)
    if "decision" not in found or "tap" not in found:
        raise measure.MeasureError(f"{name}: no decision of {sample}, {side}")
    return found["decision"], found["tap"]


def bias_point(corner, folder):
    """Operating point of the bias cell as the search copies load it."""
    spice.run(deck.fill(DECKS / "bias.cir"), folder, "bias", end_time=2e-12)
    data = spice.read_data(pathlib.Path(folder) / "bias.dat")
    point = {node: float(data[f"v(xbias.{node})"][0]) for node in BIAS_NODES}
    point.update({net: float(data[f"v({net})"][0]) for net in ("ibias", "ibias_follower", "vtrack_lo", "vtrack_hi")})
    return point


def search_sample(corner, folder, seed, text, bias):
    """Trips and taps of one monitor, nominal for SEED None, both sides.

    Each run holds one copy: two copies in a deck share their time steps,
    and their operating point fails at ff where each alone converges.
    """
    name, cells = sample_cells(corner, seed, text)
    path = pathlib.Path(folder) / f"{name}_cells.spice"
    path.write_text(cells)
    trips, taps = {}, {}
    for side in SIDES:
        centre = (TRACK_LOW if side == "low" else TRACK_HIGH) * corner.vdd
        start = (centre - SEARCH_SPAN, centre + SEARCH_SPAN)
        bracket = start
        for number in range(SEARCH_STEPS):
            output, taps[(name, side)] = run_step(corner, folder, path, name, side, sum(bracket) / 2, bias,
                                                  f"{name}_{side}{number}")
            bracket = narrowed(bracket, above_trip(side, output, corner.vdd))
        trips[(name, side)] = trip_level(bracket, start)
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
    taps = (data["v(vtrack_lo)"][0], data["v(vtrack_hi)"][0])
    return {"peak": peak, "final": final, "area": area, "supply": supply, "static": static, "delays": delays,
            "taps": taps}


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

    def ring_and_windows():
        step = band_step(corner, folder)
        return step, {case: window_run(corner, folder, case) for case in window_cases(corner.vdd)}

    text = pump.cell_text(["vctrl_monitor"])["vctrl_monitor"]
    bias = bias_point(corner, folder)
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as workers:
        ring = workers.submit(ring_and_windows)
        searches = [workers.submit(search_sample, corner, folder, seed, text, bias)
                    for seed in [None, *range(seeds)]]
        names, trips, taps = [], {}, {}
        for search in searches:
            name, found_trips, found_taps = search.result()
            names.append(name)
            trips.update(found_trips)
            taps.update(found_taps)
        (band, moves, slope), windows = ring.result()

    # Taps and trips
    window = (WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN)
    tap_low = float(np.mean([taps[(name, "low")] for name in names]))
    tap_high = float(np.mean([taps[(name, "high")] for name in names]))
    for value, fraction in ((tap_low, TRACK_LOW), (tap_high, TRACK_HIGH)):
        if abs(value - fraction * corner.vdd) > TAP_TOLERANCE:
            raise measure.MeasureError(f"tap at {value:.4f} V, not {fraction} of vdd")
    offsets = {side: np.array([trips[(name, side)] - taps[(name, side)] for name in names[1:]]) for side in SIDES}
    move = max(moves)
    room = allowance(tap_low, tap_high, move, window)
    slack = margins([trips[(n, "low")] for n in names[1:]], [trips[(n, "high")] for n in names[1:]], move, window)
    seed, offset = worst(np.concatenate([offsets["low"], offsets["high"]]))

    print(f"tracking_low_v = {tap_low:.4f}")
    print(f"tracking_high_v = {tap_high:.4f}")
    print(f"tracking_width_mv = {(tap_high - tap_low) * 1e3:.1f}")
    print(f"step_band = {band}")
    print(f"step_move_low_mv = {moves[0] * 1e3:.1f}")
    print(f"step_move_high_mv = {moves[1] * 1e3:.1f}")
    print(f"kvco_max_ghz_per_v = {slope / 1e9:.3f}")
    for side in SIDES:
        nominal = trips[("nominal", side)] - taps[("nominal", side)]
        index, value = worst(offsets[side])
        print(f"offset_{side}_nominal_mv = {nominal * 1e3:+.2f}")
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
    kick_case = max(found, key=lambda case: found[case]["peak"])
    area_case = max(found, key=lambda case: abs(found[case]["area"]))
    supply = max(figures["supply"] for figures in found.values())
    print(f"kickback_mv = {found[kick_case]['peak'] * 1e3:.4f}")
    print(f"kickback_residual_mv = {max(abs(f['final']) for f in found.values()) * 1e3:.4f}")
    print(f"kickback_area_mv_ps = {abs(found[area_case]['area']) * 1e15:.3f}")
    print(f"kickback_phase_ps = {slope * abs(found[area_case]['area']) / TARGET * 1e12:.4f}")
    print(f"static_na = {max(f['static'] for f in found.values()) * 1e9:.2f}")
    print(f"supply_ua = {supply * 1e6:.5f}")
    print(f"power_uw = {supply * corner.vdd * 1e6:.5f}")
    print(f"decision_delay_ps = {max(d for f in found.values() for d in f['delays'].values()) * 1e12:.1f}")
    spice.print_cpu(record)
    note(f"wall {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, FileNotFoundError, ValueError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        sys.exit(1)
