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
