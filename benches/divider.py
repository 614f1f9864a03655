#!/usr/bin/env python3
# ==============================================================================
# divider.py   Divider headroom, start and ratio-change bench
# ==============================================================================
import concurrent.futures
import math
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import deck, measure, ringsim, spice  # noqa: E402

# Decks, with the clock driver (a phase_buffer stand-in) and the loads of the
# divider and retimer that they share
DECKS = ROOT / "benches" / "divider"
DRIVE = DECKS / "drive.sp"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

RATIOS          = {16: (0, 0), 14: (0, 1), 12: (1, 0)}    # ratio: (sel1, sel0)
HEADROOM_PCT    = [0.0, 2.5, 5.0, 7.5, 10.0, 12.5]        # above the fastest band
STEP_CYCLES     = 1.0                                     # output cycles a step
RESET_CYCLES    = 4                                       # input cycles in reset
TEST_MARGIN     = 1.05                                    # starts and changes
EDGE            = 12e-12                                  # ideal source edges
JOBS            = 2

# Phase of the input period at which rst is released, then the ratio changes
# of each chain. "in" lands in the divider's capture window (first two counts
# of a cycle), "out" in the middle of the cycle.
CHAINS = {
    16: (0.25, [(14, "in"), (16, "out"), (12, "in"), (16, "out")]),
    14: (0.50, [(12, "in"), (14, "out"), (16, "in"), (14, "out")]),
    12: (0.75, [(16, "in"), (12, "out"), (14, "in"), (12, "out")]),
}

# Retimer clock: ring phases (45 degrees each) after the divider's clock phase
RETIMER_PHASES  = 7
RETIMER_HZ      = 4.0e9
RETIMER_CYCLES  = 2                                       # output cycles run


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} edges are garbled")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"{name} edges are not increasing")
    return values


def cycle_counts(input_edges, output_edges):
    """Input edges in each output cycle (e[i], e[i+1]], with the cycle end times."""
    inputs = _edges(input_edges, "input")
    outputs = _edges(output_edges, "output")
    if inputs.size < 2:
        raise measure.MeasureError("too few input edges")
    counts = np.searchsorted(inputs, outputs[1:], side="right") - \
        np.searchsorted(inputs, outputs[:-1], side="right")
    return counts.astype(int), outputs[1:]


def steps_passed(input_edges, output_edges, boundaries, ratio):
    """For each frequency step [b[k], b[k+1]), True when every output cycle that
    ends in it counts RATIO input edges and at least one cycle ends in it."""
    bounds = _edges(boundaries, "step boundary")
    if bounds.size < 2:
        raise measure.MeasureError("need two or more step boundaries")
    if len(output_edges) < 2:
        return [False] * (bounds.size - 1)
    counts, ends = cycle_counts(input_edges, output_edges)
    passed = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = (ends >= start) & (ends < stop)
        passed.append(bool(np.any(inside) and np.all(counts[inside] == ratio)))
    return passed


def headroom(points_pct, passed):
    """Highest sweep point below which every point divides correctly."""
    points = np.asarray(points_pct, dtype=float)
    if points.size == 0 or points.size != len(passed) or np.any(np.diff(points) <= 0):
        raise measure.MeasureError("sweep points and results do not match")
    if not passed[0]:
        raise measure.MeasureError(f"divides wrongly at the lowest point, {points[0]:g}%")
    best = points[0]
    for point, ok in zip(points, passed):
        if not ok:
            break
        best = point
    return float(best)


def event_passes(input_edges, output_edges, start, stop, ratio):
    """True when every output cycle from the second output edge after START
    (two cycles allowed to settle) to STOP counts RATIO input edges."""
    if not start < stop:
        raise measure.MeasureError("event window is empty")
    outputs = _edges(output_edges, "output") if len(output_edges) else np.array([])
    after = outputs[(outputs > start) & (outputs < stop)]
    if after.size < 3:
        return False
    counts, _ = cycle_counts(input_edges, after[1:])
    return bool(np.all(counts == ratio))


def edge_position(output_edges, time, period):
    """Input periods from the last output edge before TIME."""
    outputs = _edges(output_edges, "output")
    before = outputs[outputs < time]
    if before.size == 0:
        raise measure.MeasureError("no output edge before the event")
    return float((time - before[-1]) / period)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fastest_hz(corner, folder):
    """Highest frequency of the fastest band at this corner, from the ring."""
    ring = folder / "ring"
    ring.mkdir(exist_ok=True)
    return float(ringsim.fastest_frequency(corner, ring))


def pwl(points):
    lines, row = [], []
    for t, v in points:
        row.append(f"{t:.6e} {v:.4g}")
        if len(row) == 6:
            lines.append("+ " + " ".join(row))
            row = []
    if row:
        lines.append("+ " + " ".join(row))
    return "pwl(\n" + "\n".join(lines) + ")"


def clock_points(starts, vdd):
    """Square wave with a rising edge at each start time (the last one closes)."""
    points = [(0.0, 0.0)]
    for t0, t1 in zip(starts[:-1], starts[1:]):
        half = (t1 - t0) / 2
        points += [(t0, 0.0), (t0 + EDGE, vdd), (t0 + half, vdd), (t0 + half + EDGE, 0.0)]
    return points


def level_points(changes, vdd, initial):
    """Logic level with changes [(time, level)]."""
    points = [(0.0, initial * vdd)]
    level = initial
    for t, new in changes:
        if new != level:
            points += [(t, level * vdd), (t + EDGE, new * vdd)]
            level = new
    return points


def filled(name, params, files=None):
    """Deck NAME of benches/divider with PARAMS and FILES."""
    values = {"edge": f"{EDGE:g}", "max_step": spice.MAX_STEP, **params}
    return deck.fill(DECKS / f"{name}.cir", values, {"drive.sp": DRIVE, **(files or {})})


def stimulus(folder, name, sources):
    """Write SOURCES to FOLDER/NAME for a deck to include, and return its name."""
    (folder / name).write_text("\n".join(sources) + "\n")
    return name


def headroom_deck(corner, folder, ratio, f_fast):
    """Reset, then frequency steps of STEP_CYCLES output cycles each."""
    vdd = corner.vdd
    starts, boundaries = [], []
    first = f_fast * (1 + HEADROOM_PCT[0] / 100)
    t = 1 / first
    for _ in range(RESET_CYCLES):
        starts.append(t)
        t += 1 / first
    release = t - 0.5 / first

    # Two cycles before the first step, so the first output edge falls
    # before it and its first cycle ends inside it
    for _ in range(2):
        starts.append(t)
        t += 1 / first
    for pct in HEADROOM_PCT:
        period = 1 / (f_fast * (1 + pct / 100))
        boundaries.append(t)
        for _ in range(math.ceil(STEP_CYCLES * ratio)):
            starts.append(t)
            t += period
    boundaries.append(t)
    starts.append(t)
    sel1, sel0 = RATIOS[ratio]
    name = f"headroom_{ratio}"
    clock = stimulus(folder, f"{name}_clock.spice", [f"vsrc src 0 {pwl(clock_points(starts, vdd))}"])
    params = {"sel1": sel1, "sel0": sel0, "release": f"{release:.6e}", "stop": f"{t:.6e}"}
    return name, filled("headroom", params, {"headroom_clock.spice": clock}), t, boundaries


def chain_deck(corner, folder, ratio, frequency):
    """Release of rst, then ratio changes in and out of the capture window.
    Events are (label, start, stop, ratio) in seconds."""
    vdd = corner.vdd
    period = 1 / frequency
    phase, changes = CHAINS[ratio]

    # Times in input periods; the source rises on every whole number.  The
    # slack after each expected edge covers the divider's delay and one period.
    release = RESET_CYCLES + phase
    third = RESET_CYCLES + 1 + 2 * ratio
    events = [[f"start at {phase:g}", release, third + 2.5, ratio]]

    sel_changes = []
    old = ratio
    for new, where in changes:
        moment = third + (2.5 if where == "in" else old // 2 + 2.5)
        events[-1][2] = moment
        events.append([f"{old}->{new} {where}", moment, None, new])
        sel_changes.append((moment * period, new))
        first = third + (new if where == "in" else old)
        third = first + 2 * new
        old = new
    end = third + 3.5
    events[-1][2] = end
    events = [(label, start * period, stop * period, expected)
              for label, start, stop, expected in events]

    sel1 = level_points([(t, RATIOS[n][0]) for t, n in sel_changes], vdd, RATIOS[ratio][0])
    sel0 = level_points([(t, RATIOS[n][1]) for t, n in sel_changes], vdd, RATIOS[ratio][1])
    name = f"chain_{ratio}"
    selects = stimulus(folder, f"{name}_selects.spice",
                       [f"vsel1 sel1 0 {pwl(sel1)}", f"vsel0 sel0 0 {pwl(sel0)}"])
    params = {"period": f"{period:.6e}", "high": f"{period / 2 - EDGE:.6e}",
              "release": f"{release * period:.6e}", "stop": f"{end * period:.6e}"}
    return name, filled("chain", params, {"chain_selects.spice": selects}), end * period, events


def retimer_deck():
    """Mode 0 at 4 GHz with the retimer clocked RETIMER_PHASES phases later."""
    period = 1 / RETIMER_HZ
    delay = period + RETIMER_PHASES * period / 8        # after the divider's first edge
    release = (RESET_CYCLES + 0.5) * period
    end = (RESET_CYCLES + 3 + RETIMER_CYCLES * 16) * period
    params = {"period": f"{period:.6e}", "high": f"{period / 2 - EDGE:.6e}", "delay": f"{delay:.6e}",
              "release": f"{release:.6e}", "stop": f"{end:.6e}"}
    return "retimer", filled("retimer", params), end


# ------------------------------------------------------------------------------
# Retimer and power figures
# ------------------------------------------------------------------------------

def retimer_figures(data, vdd):
    """Divider settle delay, retimer setup and hold margins and power at 4 GHz."""
    t = data["time"]
    half = vdd / 2
    period = 1 / RETIMER_HZ
    clk = measure.crossings(t, data["v(clk)"], half, "rise")
    ck2 = measure.crossings(t, data["v(xd.ck2)"], half, "rise")
    rclk = measure.crossings(t, data["v(rclk)"], half, "rise")
    settle, start, setups, holds = [], [], [], []
    for edge, settled_level, begin_level in (("rise", 0.9, 0.1), ("fall", 0.1, 0.9)):
        for y_mid in measure.crossings(t, data["v(y)"], half, edge)[1:]:
            y_end = _next(measure.crossings(t, data["v(y)"], settled_level * vdd, edge), y_mid)
            y_begin = _last(measure.crossings(t, data["v(y)"], begin_level * vdd, edge), y_mid + 1e-15)
            trigger = _last(clk, _last(ck2, y_mid))
            settle.append(y_end - trigger)
            start.append(y_begin - trigger)
            sample = _next(rclk, y_mid)
            setups.append((sample - y_end) / period * 100)
            holds.append((y_begin - (sample - period)) / period * 100)
    q_rise = measure.crossings(t, data["v(q)"], half, "rise")
    q_rise = q_rise[q_rise > RESET_CYCLES * period]
    if q_rise.size < RETIMER_CYCLES + 1:
        raise measure.MeasureError("retimer output has too few edges")
    counts, _ = cycle_counts(rclk, q_rise)
    if np.any(counts != 16):
        raise measure.MeasureError(f"retimer output divides by {counts.tolist()}, not 16")
    stop = t[-1]
    begin = stop - 32 * period
    power = (measure.average_power(t, data["i(vdiv)"], vdd, begin, stop)
             + measure.average_power(t, data["i(vret)"], vdd, begin, stop))
    return {"divider_settle_ps": max(settle) * 1e12, "divider_start_ps": min(start) * 1e12,
            "retimer_setup_pct": min(setups), "retimer_hold_pct": min(holds),
            "power_mw": power * 1e3}


def _last(edges, time):
    before = edges[edges < time]
    if before.size == 0:
        raise measure.MeasureError("no edge before the given time")
    return float(before[-1])


def _next(edges, time):
    after = edges[edges > time]
    if after.size == 0:
        raise measure.MeasureError("no edge after the given time")
    return float(after[0])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner_from_env()
    folder = spice.run_dir("divider")
    record = spice.start_cpu_record(folder)
    spice.corner_file(folder, corner)
    f_fast = fastest_hz(corner, folder)
    vdd = corner.vdd
    half = vdd / 2

    # Decks
    jobs = []
    for ratio in RATIOS:
        name, text, end, boundaries = headroom_deck(corner, folder, ratio, f_fast)
        jobs.append(("headroom", ratio, name, text, end, boundaries))
    for ratio in RATIOS:
        name, text, end, events = chain_deck(corner, folder, ratio, f_fast * TEST_MARGIN)
        jobs.append(("chain", ratio, name, text, end, events))
    name, text, end = retimer_deck()
    jobs.append(("retimer", 16, name, text, end, None))

    # Runs, JOBS at a time
    def timed(job):
        begin = time.perf_counter()
        spice.run(job[3], folder, job[2], job[4])
        return time.perf_counter() - begin

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        seconds = list(pool.map(timed, jobs))

    # Headroom steps and event checks
    passed = np.ones(len(HEADROOM_PCT), dtype=bool)
    wrong = 0
    log = [f"{job[2]}: {second:.1f} s" for job, second in zip(jobs, seconds)]
    period = 1 / (f_fast * TEST_MARGIN)
    for kind, ratio, name, _, _, detail in jobs:
        if kind == "retimer":
            continue
        data = spice.read_data(folder / f"{name}.dat")
        t = data["time"]
        clk = measure.crossings(t, data["v(clk)"], half, "rise")
        out = measure.crossings(t, data["v(y)"], half, "rise")
        if kind == "headroom":
            steps = steps_passed(clk, out, detail, ratio)
            passed &= np.array(steps)
            log.append(f"{name}: " + " ".join(f"{p:g}%={'ok' if s else 'FAIL'}"
                                              for p, s in zip(HEADROOM_PCT, steps)))
            continue
        for label, moment, stop, expected in detail:
            ok = event_passes(clk, out, moment, stop, expected)
            if not ok:
                wrong += 1
            where = "" if label.startswith("start") else \
                f" at {edge_position(out, moment, period):.2f} input periods"
            log.append(f"{name}: {label}{where}: {'ok' if ok else 'WRONG'}")
    (folder / "divider_events.txt").write_text("\n".join(log) + "\n")
    print("\n".join(log), file=sys.stderr)

    # Figures
    figures = retimer_figures(spice.read_data(folder / "retimer.dat"), vdd)
    print(f"fastest_band_ghz = {f_fast / 1e9:.4f}")
    # A divider that fails at the lowest point has no headroom figure, and
    # its row fails for the missing figure; the start count is still printed.
    try:
        print(f"headroom_pct = {headroom(HEADROOM_PCT, passed):g}")
    except measure.MeasureError as error:
        print(f"no headroom figure: {error}", file=sys.stderr)
    print(f"wrong_ratio_starts = {wrong}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    spice.print_cpu(record)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
