#!/usr/bin/env python3
# ==============================================================================
# divider.py   Divider headroom, start and ratio-change bench
# ==============================================================================
import collections
import concurrent.futures
import itertools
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

# Held starts and ratio changes.  Each run holds a state with ck2 high and
# the input clock stopped low, then runs HELD_CYCLES input cycles, the clock
# rising FIRST_EDGE periods into each.  It passes the state with ck2 low one
# cycle in, and ends in a state with ck2 low when every level has settled.
# A ratio change moves the selects half a period after a rising clock edge.
HELD_CYCLES     = 3
HOLD            = 40e-12                                  # s, clock stopped
FIRST_HOLD      = 200e-12                                 # s, from zero volts
FIRST_EDGE      = 0.1
CHANGE_AT       = 0.6                                     # of its input cycle
CLEAN           = 0.15                                    # of vdd, from a rail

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


def verdict(steps_by_ratio, outcomes):
    """Sweep points that divide correctly in every ratio, and the count of
    starts and ratio changes that do not divide correctly.

    STEPS_BY_RATIO maps each ratio to a pass or fail at each HEADROOM_PCT
    point; OUTCOMES holds one pass or fail for each start and change.
    """
    if sorted(steps_by_ratio) != sorted(RATIOS):
        raise measure.MeasureError(f"headroom results for ratios {sorted(steps_by_ratio)}, "
                                   f"not {sorted(RATIOS)}")
    passed = np.ones(len(HEADROOM_PCT), dtype=bool)
    for ratio in RATIOS:
        steps = list(steps_by_ratio[ratio])
        if len(steps) != len(HEADROOM_PCT) or not all(isinstance(s, (bool, np.bool_)) for s in steps):
            raise measure.MeasureError(f"ratio {ratio}: garbled headroom results {steps}")
        passed &= np.array(steps, dtype=bool)
    outcomes = list(outcomes)
    if not outcomes or not all(isinstance(ok, (bool, np.bool_)) for ok in outcomes):
        raise measure.MeasureError("no start or change results, or garbled ones")
    return passed, sum(1 for ok in outcomes if not ok)


# ------------------------------------------------------------------------------
# Held states
# ------------------------------------------------------------------------------

# A state at a low input clock: the divide-by-2 output, the counter outputs
# o1 to o4 and the select latch outputs (a, b)
State = collections.namedtuple("State", "ck2 counter latch")

# Input cycles from a state: input and output edges from its start, the state
# they end in (None when a level is not settled) and their length
Step = collections.namedtuple("Step", "clock output end length")


def state_name(state):
    counter = "".join(str(bit) for bit in state.counter)
    return f"ck2 {state.ck2}, counter {counter}, select latch {state.latch[0]}{state.latch[1]}"


def latch_levels(ratio):
    """Select latch outputs (a, b) for a ratio's select levels."""
    sel1, sel0 = RATIOS[ratio]
    return (int(sel1 or sel0), int(not sel1))


def latch_open(counter):
    """The select latches follow sel at the terminal count (y and o3 high)."""
    return bool(not counter[0] and counter[2])


def flop_inputs(counter, latch):
    """Inputs of the four counter flops, as the divider's gates form them."""
    o1, o2, o3, o4 = counter
    a, b = latch
    i1 = not ((not o3 and a) or (o4 and (b or not a)))
    i3 = o2 and not (o1 and o3)
    return (int(i1), o1, int(i3), o3)


def held_states(ratio):
    """Every state of the divider with RATIO selected.  An open latch holds
    nothing of its own, so it has one state there."""
    states = []
    for ck2 in (0, 1):
        for counter in itertools.product((0, 1), repeat=4):
            latches = [latch_levels(ratio)] if latch_open(counter) else itertools.product((0, 1), repeat=2)
            states += [State(ck2, counter, tuple(latch)) for latch in latches]
    return states


def held_levels(state):
    """Levels of the .ic nodes in STATE.  Each flop holds its bit on q while
    its clock is low and on y while it is high; x then can only have fallen."""
    inputs = flop_inputs(state.counter, state.latch)
    levels = {"pre_q": state.ck2, "pre_x": 1 - state.ck2, "pre_y": 1}
    for index, (bit, data) in enumerate(zip(state.counter, inputs), 1):
        if state.ck2:
            x, y = bit & (1 - data), 1 - bit
        else:
            x, y = 1 - data, 1
        levels.update({f"x{index}": x, f"y{index}": y, f"q{index}": bit})
    levels["m_a"], levels["m_b"] = 1 - state.latch[0], 1 - state.latch[1]
    return levels


# Nodes read where a run passes a state and at its end: the state's bits, the
# counter flops' first stages, which must have settled to their inputs, and
# the latch enable and the divider output, which the logic fixes
END_NODES = ["v(xd.ck2)", "v(xd.o1)", "v(xd.o2)", "v(xd.o3)", "v(xd.o4)",
             "v(xd.xflop1.x)", "v(xd.xflop2.x)", "v(xd.xflop3.x)", "v(xd.xflop4.x)",
             "v(xd.a)", "v(xd.b)", "v(xd.sen)", "v(y)"]


def end_state(levels, vdd, ratio):
    """State from the END_NODES levels of a run with RATIO selected, or None
    when a level lies between the rails."""
    levels = list(levels)
    if len(levels) != len(END_NODES) or not all(np.isfinite(levels)):
        raise measure.MeasureError(f"garbled levels {levels}")
    bits = []
    for value in levels:
        if abs(value - vdd / 2) < (0.5 - CLEAN) * vdd:
            return None
        bits.append(int(value > vdd / 2))
    ck2, o1, o2, o3, o4 = bits[:5]
    a, b, sen, y = bits[9:]
    counter = (o1, o2, o3, o4)
    if sen != latch_open(counter) or y == o1:
        raise measure.MeasureError(f"levels {bits} disagree with the divider's logic")
    latch = latch_levels(ratio) if sen else (a, b)
    return State(ck2, counter, latch)


def trajectory(first, table, start):
    """Input and output edges from the start of FIRST, which is followed by
    the steps of TABLE (state -> Step), until the divider has gone twice
    round the cycle it ends in and given four output edges after START.

    Returns the edges and the time of the last step's end, or None for the
    end time when a step ends unsettled or in a state without a step.
    """
    clock, output, seen = [], [], {}
    step, count, offset, stop_at = first, 0, 0.0, None
    limit = 2 * len(table) + 5 * max(RATIOS)
    while True:
        clock += list(np.asarray(step.clock) + offset)
        output += list(np.asarray(step.output) + offset)
        offset += step.length
        count += 1
        if step.end is None or step.end not in table:
            return np.array(clock), np.array(output), None
        if stop_at is None:
            if step.end in seen:
                stop_at = 2 * count - seen[step.end]
            else:
                seen[step.end] = count
        later = sum(1 for edge in output if edge > start)
        if (stop_at is not None and count >= stop_at and later >= 4) or count >= limit:
            break
        step = table[step.end]
    return np.array(clock), np.array(output), offset


def start_passes(first, table, ratio, start):
    """True when the trajectory from FIRST divides by RATIO from the second
    output edge after START on."""
    clock, output, stop = trajectory(first, table, start)
    if stop is None:
        return False
    return event_passes(clock, output, start, stop, ratio)


def cycle_changes(table, ratio, period):
    """Held runs that change the ratio in each input cycle of RATIO's counting
    cycle, reached from the reset state, as (state, cycle of the change,
    input cycles after the output edge).  Each run starts in the state with
    ck2 high that leads to a state of the cycle, and changes the ratio in its
    first or its second input cycle."""
    state = State(0, (1, 0, 1, 0), latch_levels(ratio))
    order, seen = [], {}
    while state not in seen:
        seen[state] = len(order)
        order.append(state)
        if state not in table or table[state].end is None:
            raise measure.MeasureError(f"ratio {ratio}: no settled step from {state_name(state)}")
        state = table[state].end
    cycle = order[seen[state]:]
    edges = [(index, edge) for index, held in enumerate(cycle) for edge in table[held].output]
    if 2 * len(cycle) != ratio or len(edges) != 1:
        raise measure.MeasureError(f"ratio {ratio}: counting cycle of {len(cycle)} steps "
                                   f"with {len(edges)} output edges")
    index, edge = edges[0]
    edge_cycle = 2 * index + int(edge // period)
    runs = []
    for index, held in enumerate(cycle):
        for change in (0, 1):
            runs.append((held._replace(ck2=1), change, (2 * index - 1 + change - edge_cycle) % ratio))
    return runs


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


def held_times(period, count):
    """Start of the free run of each of COUNT held runs, and the end of the last."""
    starts, time = [], 0.0
    for index in range(count):
        time += FIRST_HOLD if index == 0 else HOLD
        starts.append(time)
        time += HELD_CYCLES * period
    return starts, time


def held_deck(folder, name, frequency, vdd, runs):
    """Deck NAME that holds each state of RUNS, a list of (state, ratio
    before, ratio after, input cycle of the change), and runs HELD_CYCLES
    input cycles from it.  Returns the deck, the start of each free run and
    the end of the last."""
    period = 1 / frequency
    starts, stop = held_times(period, len(runs))
    levels = {key: [] for key in held_levels(runs[0][0])}
    clock, hold, sel1, sel0, reads = [(0.0, 0.0)], [], [], [], []
    for index, ((state, before, after, change), start) in enumerate(zip(runs, starts)):
        held = start - (FIRST_HOLD if index == 0 else HOLD)
        for key, level in held_levels(state).items():
            levels[key].append((held, level))
        hold += [(held, 1), (start - EDGE, 0)]
        moment = start + (change + CHANGE_AT) * period
        sel1 += [(held, RATIOS[before][0]), (moment, RATIOS[after][0])]
        sel0 += [(held, RATIOS[before][1]), (moment, RATIOS[after][1])]
        for cycle in range(HELD_CYCLES):
            rise = start + (cycle + FIRST_EDGE) * period
            clock += [(rise, 0.0), (rise + EDGE, vdd), (rise + period / 2, vdd),
                      (rise + period / 2 + EDGE, 0.0)]
        for mark, moment in (("p", start + period), ("e", start + HELD_CYCLES * period)):
            reads += [f"meas tran {mark}{index}_{number} find {vector} at={moment:.6e}"
                      for number, vector in enumerate(END_NODES)]
        reads.append(f"echo held {index} " + " ".join(f"$&{mark}{index}_{number}" for mark in "pe"
                                                      for number in range(len(END_NODES))))

    def source(name, nodes, changes, scale):
        return f"{name} {nodes} 0 {pwl(level_points(changes[1:], scale, changes[0][1]))}"

    sources = [f"vsrc src 0 {pwl(clock)}", source("vhold", "hold", hold, 1),
               source("vsel1", "sel1", sel1, vdd), source("vsel0", "sel0", sel0, vdd)]
    sources += [source(f"vl_{key}", f"l_{key}", changes, vdd) for key, changes in levels.items()]
    files = {"start_sources.spice": stimulus(folder, f"{name}_sources.spice", sources),
             "start_reads.spice": stimulus(folder, f"{name}_reads.spice", reads)}
    # One edge past the last read, which a rounded stop time would cut off
    params = {"max_step": spice.MAX_STEP, "stop": f"{stop + EDGE:.6e}"}
    text = deck.fill(DECKS / "start.cir", params, {"drive.sp": DRIVE, **files})
    return text, starts, stop + EDGE


def read_ends(log, count):
    """The END_NODES levels where each of COUNT runs passes a state and at its
    end, from the "held" lines of LOG."""
    ends = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 * len(END_NODES) + 2 and words[0] == "held":
            try:
                ends[int(words[1])] = [float(word) for word in words[2:]]
            except ValueError:
                raise spice.SimulationError(f"garbled end line {line!r}") from None
    if sorted(ends) != list(range(count)):
        raise spice.SimulationError(f"levels of {len(ends)} runs, not {count}")
    return [ends[index] for index in range(count)]


def held_steps(data, ends, starts, period, vdd, runs):
    """For each of RUNS, from its free run at STARTS, the state with ck2 low
    that it passes, its whole Step and the Step from that state on."""
    t = data["time"]
    clock = measure.crossings(t, data["v(clk)"], vdd / 2, "rise")
    output = measure.crossings(t, data["v(y)"], vdd / 2, "rise")
    length = HELD_CYCLES * period
    if t[-1] < starts[-1] + length * (1 - 1e-5):
        raise spice.SimulationError(f"the held runs stopped at {t[-1]:.4g} s")
    count = len(END_NODES)
    results = []
    for end, start, (_, before, after, _) in zip(ends, starts, runs):
        rises, outputs = (edges[(edges > start) & (edges <= start + length)] - start
                          for edges in (clock, output))
        final = end_state(end[count:], vdd, after)
        whole = Step(rises, outputs, final, length)
        rest = Step(rises[rises > period] - period, outputs[outputs > period] - period, final,
                    length - period)
        results.append((end_state(end[:count], vdd, before), whole, rest))
    return results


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

def run_all(jobs, folder):
    """Run the (name, deck text, end time) JOBS, JOBS at a time, and return
    the wall seconds of each."""
    def timed(job):
        begin = time.perf_counter()
        spice.run(job[1], folder, job[0], job[2])
        return time.perf_counter() - begin

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(timed, jobs))


def held_jobs(folder, prefix, frequency, vdd, runs):
    """RUNS split over JOBS decks, as (name, text, end, runs of the deck, start
    of each free run)."""
    jobs = []
    for part in range(JOBS):
        share = runs[part::JOBS]
        if share:
            name = f"{prefix}_{part}"
            text, starts, stop = held_deck(folder, name, frequency, vdd, share)
            jobs.append((name, text, stop, share, starts))
    return jobs


def held_results(folder, jobs, period, vdd):
    """held_steps of every run of the held JOBS, in the order of their runs."""
    results = []
    for name, _, _, runs, starts in jobs:
        data = spice.read_data(folder / f"{name}.dat")
        ends = read_ends((folder / f"{name}.log").read_text(errors="replace"), len(runs))
        results += held_steps(data, ends, starts, period, vdd, runs)
    return results


def main():
    corner = spice.corner_from_env()
    folder = spice.run_dir("divider")
    record = spice.start_cpu_record(folder)
    spice.corner_file(folder, corner)
    f_fast = fastest_hz(corner, folder)
    vdd = corner.vdd
    half = vdd / 2
    period = 1 / (f_fast * TEST_MARGIN)

    # Decks
    sweeps = []
    for ratio in RATIOS:
        name, text, end, boundaries = headroom_deck(corner, folder, ratio, f_fast)
        sweeps.append(("headroom", ratio, name, text, end, boundaries))
    for ratio in RATIOS:
        name, text, end, events = chain_deck(corner, folder, ratio, f_fast * TEST_MARGIN)
        sweeps.append(("chain", ratio, name, text, end, events))
    name, text, end = retimer_deck()
    sweeps.append(("retimer", 16, name, text, end, None))
    starts = [(state, ratio, ratio, 0) for ratio in RATIOS for state in held_states(ratio) if state.ck2]
    start_jobs = held_jobs(folder, "starts", f_fast * TEST_MARGIN, vdd, starts)

    # Held starts first, as they are the longest runs
    jobs = [job[:3] for job in start_jobs] + [(job[2], job[3], job[4]) for job in sweeps]
    seconds = run_all(jobs, folder)
    log = [f"{job[0]}: {second:.1f} s" for job, second in zip(jobs, seconds)]

    # Headroom steps and the chains' events
    steps_by_ratio, outcomes, chain_starts = {}, [], 0
    for kind, ratio, name, _, _, detail in sweeps:
        if kind == "retimer":
            continue
        data = spice.read_data(folder / f"{name}.dat")
        t = data["time"]
        clk = measure.crossings(t, data["v(clk)"], half, "rise")
        out = measure.crossings(t, data["v(y)"], half, "rise")
        if kind == "headroom":
            steps = steps_passed(clk, out, detail, ratio)
            steps_by_ratio[ratio] = steps
            log.append(f"{name}: " + " ".join(f"{p:g}%={'ok' if s else 'FAIL'}"
                                              for p, s in zip(HEADROOM_PCT, steps)))
            continue
        for label, moment, stop, expected in detail:
            ok = event_passes(clk, out, moment, stop, expected)
            outcomes.append(ok)
            if label.startswith("start"):
                chain_starts += 1
            where = "" if label.startswith("start") else \
                f" at {edge_position(out, moment, period):.2f} input periods"
            log.append(f"{name}: {label}{where}: {'ok' if ok else 'WRONG'}")
    chain_changes = len(outcomes) - chain_starts

    # Starts from every state, followed over the steps of their ratio.  A
    # state with ck2 low starts where the run from ck2 high passes it.
    tables = {ratio: {} for ratio in RATIOS}
    firsts = {ratio: {} for ratio in RATIOS}
    for (state, ratio, _, _), (passing, whole, rest) in zip([run for job in start_jobs for run in job[3]],
                                                            held_results(folder, start_jobs, period, vdd)):
        firsts[ratio][state] = whole
        if passing == state._replace(ck2=0):
            tables[ratio][passing] = firsts[ratio][passing] = rest
    start_count = wrong_starts = 0
    for ratio in RATIOS:
        for state in held_states(ratio):
            start_count += 1
            ok = state in firsts[ratio] and start_passes(firsts[ratio][state], tables[ratio], ratio, 0.0)
            outcomes.append(ok)
            if not ok:
                wrong_starts += 1
                note = "" if state in firsts[ratio] else " (no run passes it)"
                log.append(f"ratio {ratio} from {state_name(state)}{note}: WRONG")
    log.append(f"held starts: {start_count}, {wrong_starts} wrong")

    # Ratio changes in every input cycle of each counting cycle
    changes, labels, broken = [], {}, 0
    for old in RATIOS:
        try:
            cycle = cycle_changes(tables[old], old, period)
        except measure.MeasureError as error:
            broken += old * (len(RATIOS) - 1)
            log.append(f"no ratio changes from {old}: {error}: WRONG")
            continue
        for new in RATIOS:
            for state, change, phase in cycle:
                if new != old:
                    changes.append((state, old, new, change))
                    labels[changes[-1]] = f"{old}->{new} in input cycle {phase} after the output edge"
    outcomes += [False] * broken
    wrong_changes = broken
    if changes:
        change_jobs = held_jobs(folder, "changes", f_fast * TEST_MARGIN, vdd, changes)
        seconds = run_all([job[:3] for job in change_jobs], folder)
        log += [f"{job[0]}: {second:.1f} s" for job, second in zip(change_jobs, seconds)]
        ordered = [run for job in change_jobs for run in job[3]]
        for run, (_, whole, _) in zip(ordered, held_results(folder, change_jobs, period, vdd)):
            ok = start_passes(whole, tables[run[2]], run[2], (run[3] + CHANGE_AT) * period)
            outcomes.append(ok)
            if not ok:
                wrong_changes += 1
                log.append(f"{labels[run]}: WRONG")
    log.append(f"ratio changes: {len(changes) + broken}, {wrong_changes} wrong")
    (folder / "divider_events.txt").write_text("\n".join(log) + "\n")
    print("\n".join(log), file=sys.stderr)

    # Figures
    passed, wrong = verdict(steps_by_ratio, outcomes)
    figures = retimer_figures(spice.read_data(folder / "retimer.dat"), vdd)
    print(f"fastest_band_ghz = {f_fast / 1e9:.4f}")
    # A divider that fails at the lowest point has no headroom figure, and
    # its row fails for the missing figure; the start count is still printed.
    try:
        print(f"headroom_pct = {headroom(HEADROOM_PCT, passed):g}")
    except measure.MeasureError as error:
        print(f"no headroom figure: {error}", file=sys.stderr)
    print(f"wrong_ratio_starts = {wrong}")
    print(f"start_cases = {chain_starts + start_count}")
    print(f"change_cases = {chain_changes + len(changes) + broken}")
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
