# ==============================================================================
# test_divider_bench.py   Decisions and figures of the divider bench
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from minocta.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

PERIOD = 100e-12


def divided(ratio, cycles, delay=30e-12):
    """Input edges every PERIOD and an output edge every RATIO of them."""
    inputs = np.arange(cycles) * PERIOD
    outputs = inputs[::ratio] + delay
    return inputs, outputs


# ------------------------------------------------------------------------------
# Cycle counts
# ------------------------------------------------------------------------------

def test_counts_known_ratio():
    inputs, outputs = divided(16, 100)
    counts, ends = bench.cycle_counts(inputs, outputs)
    assert counts.tolist() == [16] * 6
    assert ends[0] == pytest.approx(16 * PERIOD + 30e-12)


def test_counts_catch_half_ratio():
    inputs, outputs = divided(8, 100)
    counts, _ = bench.cycle_counts(inputs, outputs)
    assert np.all(counts == 8)


def test_counts_swapped_inputs_do_not_pass():
    inputs, outputs = divided(14, 100)
    counts, _ = bench.cycle_counts(outputs, inputs)
    assert not np.any(counts == 14)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0, 1.0, np.nan, 3.0], [0.5, 2.5]),
    ([0.0, 2.0, 1.0, 3.0], [0.5, 2.5]),
    ([0.0], [0.5, 2.5]),
])
def test_counts_garbled(inputs, outputs):
    with pytest.raises(MeasureError):
        bench.cycle_counts(inputs, outputs)


# ------------------------------------------------------------------------------
# Frequency steps and headroom
# ------------------------------------------------------------------------------

def test_steps_find_the_failing_step():
    inputs, outputs = divided(12, 120)
    # A slipped count in the third step (output edge after 13 inputs)
    outputs = np.concatenate([outputs[:6], outputs[6:] + PERIOD])
    bounds = [0.0, 40 * PERIOD, 80 * PERIOD, 121 * PERIOD]
    assert bench.steps_passed(inputs, outputs, bounds, 12) == [True, False, True]


def test_steps_without_output_fail():
    inputs, _ = divided(12, 120)
    bounds = [0.0, 60 * PERIOD, 120 * PERIOD]
    assert bench.steps_passed(inputs, [5e-12], bounds, 12) == [False, False]


def test_steps_without_edges_in_a_step_fail():
    inputs, outputs = divided(16, 120)
    bounds = [0.0, 90 * PERIOD, 95 * PERIOD]
    assert bench.steps_passed(inputs, outputs, bounds, 16) == [True, False]


def test_headroom_stops_at_first_failure():
    assert bench.headroom([0, 2.5, 5, 7.5], [True, True, False, True]) == 2.5
    assert bench.headroom([0, 2.5, 5, 7.5], [True, False, True, True]) == 0
    assert bench.headroom([0, 2.5, 5, 7.5], [True, True, True, True]) == 7.5


@pytest.mark.parametrize("points, passed", [
    ([0, 2.5], [False, True]),
    ([0, 2.5], [True]),
    ([2.5, 0], [True, True]),
    ([], []),
])
def test_headroom_garbled(points, passed):
    with pytest.raises(MeasureError):
        bench.headroom(points, passed)


# ------------------------------------------------------------------------------
# Starts and ratio changes
# ------------------------------------------------------------------------------

def test_event_allows_two_settling_cycles():
    inputs = np.arange(200) * PERIOD
    # The event falls in a cycle of 5 inputs, the next has 9, then 14 each
    edges = np.concatenate([[0, 5, 14], 14 + 14 * np.arange(1, 10)])
    outputs = inputs[edges] + 30e-12
    assert bench.event_passes(inputs, outputs, 40e-12, 160 * PERIOD, 14)
    assert not bench.event_passes(inputs, outputs, 40e-12, 160 * PERIOD, 16)
    assert not bench.event_passes(inputs, outputs, -1e-12, 160 * PERIOD, 14)


def test_event_third_cycle_wrong():
    inputs = np.arange(200) * PERIOD
    edges = np.array([0, 14, 28, 40, 54, 68])
    outputs = inputs[edges] + 30e-12
    assert not bench.event_passes(inputs, outputs, -1e-12, 80 * PERIOD, 14)


def test_event_stopped_output_fails():
    inputs = np.arange(200) * PERIOD
    assert not bench.event_passes(inputs, [], 0.0, 150 * PERIOD, 14)
    assert not bench.event_passes(inputs, [1e-12, 15e-10], 0.0, 150 * PERIOD, 14)


def test_event_garbled():
    inputs = np.arange(200) * PERIOD
    with pytest.raises(MeasureError):
        bench.event_passes(inputs, [1e-12, np.nan, 3e-9], 0.0, 150 * PERIOD, 14)
    with pytest.raises(MeasureError):
        bench.event_passes(inputs, [1e-12, 2e-9], 150 * PERIOD, 0.0, 14)


def test_edge_position():
    outputs = np.array([0.0, 1.6e-9, 3.2e-9])
    assert bench.edge_position(outputs, 2.0e-9, PERIOD) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        bench.edge_position(outputs, -1e-9, PERIOD)


def test_verdict_takes_the_worst_ratio_at_each_point():
    steps = {ratio: [True] * 6 for ratio in bench.RATIOS}
    steps[14] = [True, True, True, False, True, True]
    passed, wrong = bench.verdict(steps, [True, False, True, False, True])
    assert passed.tolist() == [True, True, True, False, True, True]
    assert bench.headroom(bench.HEADROOM_PCT, passed) == 5.0
    assert wrong == 2


def test_verdict_in_either_order():
    first = {16: [True, True, False, True, True, True], 14: [True] * 6,
             12: [True, True, True, True, False, True]}
    second = {12: first[12], 14: first[14], 16: first[16]}
    for steps in (first, second):
        passed, wrong = bench.verdict(steps, [True])
        assert bench.headroom(bench.HEADROOM_PCT, passed) == 2.5
        assert wrong == 0


@pytest.mark.parametrize("steps, outcomes", [
    ({16: [True] * 6, 14: [True] * 6}, [True]),
    ({16: [True] * 6, 14: [True] * 6, 12: [True] * 5}, [True]),
    ({16: [True] * 6, 14: [True] * 6, 12: [True] * 5 + [None]}, [True]),
    ({16: [True] * 6, 14: [True] * 6, 12: [1] * 6}, [True]),
    ({16: [True] * 6, 14: [True] * 6, 12: [True] * 6}, []),
    ({16: [True] * 6, 14: [True] * 6, 12: [True] * 6}, [True, "ok"]),
])
def test_verdict_missing_or_garbled(steps, outcomes):
    with pytest.raises(MeasureError):
        bench.verdict(steps, outcomes)


# ------------------------------------------------------------------------------
# Held states
# ------------------------------------------------------------------------------

def counting_cycle(latch):
    """Counter states from the reset state under LATCH, until one repeats."""
    counter, seen = (1, 0, 1, 0), []
    while counter not in seen:
        seen.append(counter)
        inputs = bench.flop_inputs(counter, latch)
        counter = tuple(1 - bit for bit in inputs)
    return seen[seen.index(counter):]


def test_latch_levels_of_each_ratio():
    assert {ratio: bench.latch_levels(ratio) for ratio in bench.RATIOS} == \
        {16: (0, 1), 14: (1, 1), 12: (1, 0)}


def test_counter_cycle_of_each_ratio():
    # The flops invert, so a counter bit takes the inverse of its input
    for ratio in bench.RATIOS:
        assert 2 * len(counting_cycle(bench.latch_levels(ratio))) == ratio
    assert counting_cycle((0, 0)) == counting_cycle((0, 1))


def test_every_state_once():
    for ratio in bench.RATIOS:
        states = bench.held_states(ratio)
        assert len(states) == len(set(states)) == 104
        assert sum(1 for state in states if state.latch == (0, 0)) == 24
    assert bench.State(1, (0, 1, 1, 0), (0, 0)) not in bench.held_states(16)


def test_held_levels_follow_the_clock():
    # With ck2 high a flop holds its bit on y, and x has fallen where the
    # input is high
    high = bench.held_levels(bench.State(1, (1, 1, 0, 1), (0, 1)))
    assert (high["pre_q"], high["pre_x"], high["pre_y"]) == (1, 0, 1)
    assert (high["x1"], high["y1"], high["q1"]) == (1, 0, 1)
    assert (high["x2"], high["y2"], high["q2"]) == (0, 0, 1)
    assert (high["x3"], high["y3"], high["q3"]) == (0, 1, 0)
    assert (high["x4"], high["y4"], high["q4"]) == (1, 0, 1)
    low = bench.held_levels(bench.State(0, (1, 0, 0, 1), (1, 0)))
    assert (low["x2"], low["y2"], low["q2"]) == (0, 1, 0)
    assert (low["x4"], low["y4"], low["q4"]) == (1, 1, 1)
    assert (low["m_a"], low["m_b"]) == (0, 1)


VDD = 0.7


def levels(ck2, counter, x, latch, sen, y):
    bits = [ck2, *counter, *x, *latch, sen, y]
    return [VDD * bit for bit in bits]


def test_end_state_known_levels():
    closed = levels(1, (1, 0, 1, 1), (0, 0, 1, 0), (1, 0), 0, 0)
    assert bench.end_state(closed, VDD, 16) == bench.State(1, (1, 0, 1, 1), (1, 0))
    # An open latch takes the levels of the selected ratio
    opened = levels(0, (0, 1, 1, 0), (0, 0, 1, 0), (1, 0), 1, 1)
    assert bench.end_state(opened, VDD, 14) == bench.State(0, (0, 1, 1, 0), (1, 1))


def test_end_state_between_rails():
    values = levels(1, (1, 0, 1, 1), (0, 0, 1, 0), (1, 0), 0, 0)
    values[6] = 0.3
    assert bench.end_state(values, VDD, 16) is None


@pytest.mark.parametrize("values", [
    levels(1, (1, 0, 1, 1), (0, 0, 1, 0), (1, 0), 1, 0),
    levels(1, (1, 0, 1, 1), (0, 0, 1, 0), (1, 0), 0, 1),
    levels(1, (1, 0, 1, 1), (0, 0, 1, 0), (1, 0), 0, 0)[:-1],
    levels(1, (1, 0, 1, 1), (0, 0, 1, 0), (1, 0), 0, 0)[:-1] + [np.nan],
])
def test_end_state_garbled(values):
    with pytest.raises(MeasureError):
        bench.end_state(values, VDD, 16)


def ring(ratio, length=2 * PERIOD):
    """Table of RATIO / 2 steps of two input cycles, with an output edge
    in the first; states are plain numbers."""
    count = ratio // 2
    return {state: bench.Step(np.array([0.1, 1.1]) * PERIOD,
                              np.array([0.6 * PERIOD]) if state == 0 else np.array([]),
                              (state + 1) % count, length) for state in range(count)}


def test_trajectory_of_a_clean_start():
    table = ring(14)
    first = bench.Step(np.array([0.1, 1.1, 2.1]) * PERIOD, np.array([]), 3, 3 * PERIOD)
    assert bench.start_passes(first, table, 14, 0.0)
    assert not bench.start_passes(first, table, 16, 0.0)
    clock, output, stop = bench.trajectory(first, table, 0.0)
    assert np.all(np.diff(clock) > 0) and output.size >= 4
    assert stop == pytest.approx(3 * PERIOD + 2 * PERIOD * (len(clock) - 3) / 2)


def test_trajectory_allows_two_cycles_to_settle():
    table = ring(12)
    # A wrong cycle of 4 inputs, then a cycle of 10, then the cycle of 12
    table["a"] = bench.Step(np.array([0.1, 1.1]) * PERIOD, np.array([0.6 * PERIOD]), "b", 2 * PERIOD)
    table["b"] = bench.Step(np.array([0.1, 1.1]) * PERIOD, np.array([]), 1, 2 * PERIOD)
    assert bench.start_passes(table["a"], table, 12, 0.0)
    # One more output edge leaves a third wrong cycle
    table["c"] = bench.Step(np.array([0.1, 1.1]) * PERIOD, np.array([0.6 * PERIOD]), "a", 2 * PERIOD)
    assert not bench.start_passes(table["c"], table, 12, 0.0)


def test_trajectory_goes_twice_round_the_cycle():
    # Four cycles of 12 inputs, then one of 8 where the cycle closes
    table = {state: bench.Step(np.array([0.1, 1.1]) * PERIOD,
                               np.array([0.6 * PERIOD]) if state in (3, 9, 15, 21) else np.array([]),
                               (state + 1) % 22, 2 * PERIOD) for state in range(22)}
    assert not bench.start_passes(table[0], table, 12, 0.0)


def test_trajectory_fails_unsettled_lost_or_stopped():
    table = ring(16)
    unsettled = bench.Step(np.array([0.1]) * PERIOD, np.array([]), None, PERIOD)
    lost = bench.Step(np.array([0.1]) * PERIOD, np.array([]), "nowhere", PERIOD)
    assert not bench.start_passes(unsettled, table, 16, 0.0)
    assert not bench.start_passes(lost, table, 16, 0.0)
    stopped = {0: bench.Step(np.array([0.1, 1.1]) * PERIOD, np.array([]), 0, 2 * PERIOD)}
    assert not bench.start_passes(stopped[0], stopped, 16, 0.0)


def state_ring(ratio):
    """ring() with States: counters numbered in binary, the latch of RATIO."""
    count = ratio // 2
    states = [bench.State(0, tuple(int(bit) for bit in f"{k + 1:04b}"), bench.latch_levels(ratio))
              for k in range(count)]
    table = {}
    for k, step in ring(ratio).items():
        table[states[k]] = step._replace(end=states[step.end])
    return table, states


def test_cycle_changes_cover_every_input_cycle():
    table, states = state_ring(16)
    # The reset state leads into the cycle
    reset = bench.State(0, (1, 0, 1, 0), bench.latch_levels(16))
    table[reset] = table[states[3]]
    runs = bench.cycle_changes(table, 16, PERIOD)
    assert sorted(phase for _, _, phase in runs) == list(range(16))
    assert all(state.ck2 == 1 for state, _, _ in runs)
    # The cycle in which the output rises is phase 0: the second cycle of the
    # run that leads to the state with the output edge
    assert (states[0]._replace(ck2=1), 1, 0) in runs


def test_cycle_changes_of_a_wrong_cycle_fail():
    table, states = state_ring(12)
    reset = bench.State(0, (1, 0, 1, 0), bench.latch_levels(16))
    table[reset] = table[states[0]]
    with pytest.raises(MeasureError):
        bench.cycle_changes(table, 16, PERIOD)
    with pytest.raises(MeasureError):
        bench.cycle_changes({}, 16, PERIOD)


def test_held_times():
    starts, stop = bench.held_times(PERIOD, 3)
    hold, first = bench.HOLD, bench.FIRST_HOLD
    length = bench.HELD_CYCLES * PERIOD
    assert starts == pytest.approx([first, first + length + hold, first + 2 * (length + hold)])
    assert stop == pytest.approx(starts[-1] + length)


def pwl_sources(path):
    """Name -> (time, value) pairs of each PWL source in the file at PATH."""
    words = {}
    for line in path.read_text().splitlines():
        if line.startswith("+"):
            words[name] += line[1:].replace(")", " ").split()
        else:
            name = line.split()[0]
            words[name] = []
    return {name: list(zip(map(float, values[::2]), map(float, values[1::2])))
            for name, values in words.items()}


def level_at(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_held_deck_holds_then_runs(tmp_path):
    runs = [(bench.State(1, (0, 1, 0, 1), (0, 0)), 16, 16, 0),
            (bench.State(1, (1, 1, 1, 0), (1, 1)), 14, 12, 1)]
    text, starts, stop = bench.held_deck(tmp_path, "held", 1 / PERIOD, VDD, runs)
    assert f".param stop={stop:.6e}\n" in text and ".include held_sources.spice\n" in text
    assert stop == pytest.approx(starts[-1] + bench.HELD_CYCLES * PERIOD + bench.EDGE)
    sources = pwl_sources(tmp_path / "held_sources.spice")
    second = starts[1]
    # Held, clock low, until the second run starts; sel moves in its second cycle
    assert level_at(sources["vhold"], second - bench.HOLD / 2) == 1
    assert level_at(sources["vhold"], second) == 0
    assert level_at(sources["vsrc"], second - 1e-12) == 0
    assert level_at(sources["vsrc"], second + 0.4 * PERIOD) == VDD
    assert level_at(sources["vsrc"], second + 0.9 * PERIOD) == 0
    assert level_at(sources["vsel0"], second + 1.5 * PERIOD) == VDD
    assert level_at(sources["vsel0"], second + 1.8 * PERIOD) == 0
    assert level_at(sources["vsel1"], second + 1.8 * PERIOD) == VDD
    assert level_at(sources["vl_m_a"], second - 1e-12) == 0
    assert level_at(sources["vl_m_a"], starts[0] - 1e-12) == VDD
    reads = (tmp_path / "held_reads.spice").read_text().splitlines()
    assert f"meas tran p1_0 find v(xd.ck2) at={second + PERIOD:.6e}" in reads
    assert f"meas tran e1_12 find v(y) at={second + 3 * PERIOD:.6e}" in reads
    assert sum(line.startswith("echo held ") for line in reads) == 2


def test_read_ends():
    count = 2 * len(bench.END_NODES)
    log = "Note: noise\nheld 1" + " 0.7" * count + "\nheld 0" + " 0" * count + "\n"
    ends = bench.read_ends(log, 2)
    assert ends[0][0] == 0 and ends[1][0] == 0.7
    with pytest.raises(bench.spice.SimulationError):
        bench.read_ends(log, 3)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_ends(log.replace("held 0 0", "held 0 $&p0_0"), 2)


def test_held_steps_split_at_the_passed_state():
    start = 200e-12
    time = np.linspace(0, start + 3 * PERIOD, 501)
    rises = start + np.array([0.1, 1.1, 2.1]) * PERIOD
    clock = ramp(time, rises, rises + PERIOD / 2, 10e-12)
    # An output edge in the hold, which does not count, and one in the run
    output = ramp(time, [50e-12, start + 1.5 * PERIOD], [100e-12, start + 4 * PERIOD], 10e-12)
    passed = levels(0, (0, 1, 1, 0), (1, 0, 0, 0), (0, 1), 1, 1)
    final = levels(0, (1, 1, 0, 0), (0, 0, 1, 1), (0, 1), 0, 0)
    runs = [(bench.State(1, (0, 1, 1, 0), (0, 1)), 16, 16, 0)]
    data = {"time": time, "v(clk)": clock, "v(y)": output}
    [(state, whole, rest)] = bench.held_steps(data, [passed + final], [start], PERIOD, VDD, runs)
    assert state == bench.State(0, (0, 1, 1, 0), (0, 1))
    assert whole.end == rest.end == bench.State(0, (1, 1, 0, 0), (0, 1))
    assert whole.clock.size == 3 and rest.clock.size == 2
    assert whole.output.tolist() == pytest.approx([1.5 * PERIOD + 5e-12])
    assert rest.output.tolist() == pytest.approx([0.5 * PERIOD + 5e-12])
    assert (whole.length, rest.length) == pytest.approx((3 * PERIOD, 2 * PERIOD))
    with pytest.raises(bench.spice.SimulationError):
        bench.held_steps(data, [passed + final], [start + PERIOD], PERIOD, VDD, runs)


# ------------------------------------------------------------------------------
# Retimer margins and power
# ------------------------------------------------------------------------------

def ramp(time, rise_at, fall_at, width=20e-12, vdd=0.7):
    """Waveform rising over WIDTH from each rise time, falling from each fall time."""
    value = np.zeros_like(time)
    for up, down in zip(rise_at, fall_at):
        value += np.clip((time - up) / width, 0, 1) - np.clip((time - down) / width, 0, 1)
    return value * vdd


def retimer_data(sample_delay, q_edges=True):
    period = 1 / bench.RETIMER_HZ
    cycles = 16 * (bench.RETIMER_CYCLES + 1) + bench.RESET_CYCLES + 2
    time = np.arange(0, cycles * period, 0.5e-12)
    count = np.arange(cycles)
    clk = ramp(time, count * period - 10e-12, count * period + period / 2 - 10e-12)
    even = count[::2] * period
    ck2 = ramp(time, even, even + period)
    starts = count[::16] * period
    y = ramp(time, starts + 50e-12, starts + 8 * period + 50e-12)
    rclk_rise = count * period + sample_delay
    rclk = ramp(time, rclk_rise - 10e-12, rclk_rise + period / 2 - 10e-12)
    q_rise = starts + (sample_delay if sample_delay > 60e-12 else sample_delay + period)
    q = ramp(time, q_rise + 10e-12, q_rise + 8 * period + 10e-12)
    if not q_edges:
        q = np.zeros_like(time)
    return {"time": time, "v(clk)": clk, "v(xd.ck2)": ck2, "v(y)": y, "v(rclk)": rclk,
            "v(q)": q, "i(vdiv)": np.full_like(time, -100e-6),
            "i(vret)": np.full_like(time, -20e-6)}


def test_retimer_known_margins():
    figures = bench.retimer_figures(retimer_data(150e-12), 0.7)
    assert figures["divider_settle_ps"] == pytest.approx(68, abs=0.5)
    assert figures["divider_start_ps"] == pytest.approx(52, abs=0.5)
    assert figures["retimer_setup_pct"] == pytest.approx(32.8, abs=0.3)
    assert figures["retimer_hold_pct"] == pytest.approx(60.8, abs=0.3)
    assert figures["power_mw"] == pytest.approx(0.084, rel=1e-6)


def test_retimer_early_clock_swaps_margins():
    figures = bench.retimer_figures(retimer_data(30e-12), 0.7)
    assert figures["retimer_setup_pct"] == pytest.approx(84.8, abs=0.3)
    assert figures["retimer_hold_pct"] == pytest.approx(8.8, abs=0.3)


def test_retimer_dead_output_fails():
    with pytest.raises(MeasureError):
        bench.retimer_figures(retimer_data(150e-12, q_edges=False), 0.7)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.fixture
def corner():
    from minocta import spice
    return spice.locked_corners()["tt"]


def test_headroom_deck_takes_the_ratio_and_its_clock(corner, tmp_path):
    name, text, end, boundaries = bench.headroom_deck(corner, tmp_path, 12, 8e9)
    assert name == "headroom_12"
    assert ".param sel1=1\n" in text and ".param sel0=0\n" in text
    assert f".param stop={end:.6e}\n" in text
    assert ".include headroom_12_clock.spice\n" in text and f".include {bench.DRIVE}\n" in text
    clock = (tmp_path / "headroom_12_clock.spice").read_text()
    assert clock.startswith("vsrc src 0 pwl(")
    assert len(boundaries) == len(bench.HEADROOM_PCT) + 1


def test_chain_deck_takes_the_period_and_its_ratio_changes(corner, tmp_path):
    name, text, end, events = bench.chain_deck(corner, tmp_path, 14, 8e9)
    assert ".param period=1.250000e-10\n" in text
    assert ".param high=5.050000e-11\n" in text
    # rst is released half a period after the fourth rising edge
    assert ".param release=5.625000e-10\n" in text
    assert ".include chain_14_selects.spice\n" in text
    selects = (tmp_path / "chain_14_selects.spice").read_text()
    assert selects.startswith("vsel1 sel1 0 pwl(") and "\nvsel0 sel0 0 pwl(" in selects
    assert [label for label, *_ in events][:2] == ["start at 0.5", "14->12 in"]


def test_retimer_deck_takes_the_retimer_clock():
    name, text, end = bench.retimer_deck()
    assert ".param period=2.500000e-10\n" in text
    assert ".param delay=4.687500e-10\n" in text
    assert f".param stop={end:.6e}\n" in text and f".param max_step={bench.spice.MAX_STEP}\n" in text


def test_a_renamed_setting_fails(tmp_path, monkeypatch):
    copy = tmp_path / "decks"
    copy.mkdir()
    text = (bench.DECKS / "retimer.cir").read_text()
    (copy / "retimer.cir").write_text(text.replace(".param delay=", ".param rdelay="))
    monkeypatch.setattr(bench, "DECKS", copy)
    with pytest.raises(bench.deck.DeckError):
        bench.retimer_deck()
