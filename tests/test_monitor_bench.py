# ==============================================================================
# test_monitor_bench.py   vctrl_monitor bench measurements and decks
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from minocta import deck, measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("monitor_bench", ROOT / "benches" / "monitor.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 0.7


# ------------------------------------------------------------------------------
# Trip search
# ------------------------------------------------------------------------------

def test_output_levels_read_as_sides_of_the_trip():
    # low is asserted under its trip, high over its trip
    assert bench.above_trip("low", 0.7, VDD) is False
    assert bench.above_trip("low", 0.0, VDD) is True
    assert bench.above_trip("high", 0.7, VDD) is True
    assert bench.above_trip("high", 0.0, VDD) is False


@pytest.mark.parametrize("side,output", [("low", float("nan")), ("high", 1.5), ("high", -0.3), ("middle", 0.7)])
def test_garbled_outputs_fail(side, output):
    with pytest.raises(measure.MeasureError):
        bench.above_trip(side, output, VDD)


def bisect(side, trip, start):
    """The bench's bisection against a comparator that trips exactly at TRIP."""
    bracket = start
    for _ in range(bench.SEARCH_STEPS):
        level = sum(bracket) / 2
        asserted = level > trip if side == "high" else level < trip
        output = VDD if asserted else 0.0
        bracket = bench.narrowed(bracket, bench.above_trip(side, output, VDD))
    return bench.trip_level(bracket, start)


@pytest.mark.parametrize("side", bench.SIDES)
@pytest.mark.parametrize("trip", [0.2513, 0.2660, 0.2897])
def test_bisection_finds_a_known_trip(side, trip):
    start = (0.266 - bench.SEARCH_SPAN, 0.266 + bench.SEARCH_SPAN)
    resolution = 2 * bench.SEARCH_SPAN / 2 ** bench.SEARCH_STEPS
    assert abs(bisect(side, trip, start) - trip) <= resolution / 2 + 1e-12


@pytest.mark.parametrize("side", bench.SIDES)
@pytest.mark.parametrize("trip", [0.19, 0.335])
def test_a_trip_outside_the_search_fails(side, trip):
    with pytest.raises(measure.MeasureError):
        bisect(side, trip, (0.266 - bench.SEARCH_SPAN, 0.266 + bench.SEARCH_SPAN))


def test_narrowing_keeps_the_half_with_the_trip():
    assert bench.narrowed((0.2, 0.3), True) == pytest.approx((0.2, 0.25))
    assert bench.narrowed((0.2, 0.3), False) == pytest.approx((0.25, 0.3))
    with pytest.raises(measure.MeasureError):
        bench.narrowed((0.3, 0.3), True)


def test_worst_offset_in_either_order():
    assert bench.worst([0.002, -0.005, 0.004]) == (1, -0.005)
    assert bench.worst([-0.005, 0.002, 0.004]) == (0, -0.005)
    assert bench.worst([0.004, 0.002, 0.0045]) == (2, 0.0045)
    for garbled in ([], [0.001, float("nan")]):
        with pytest.raises(measure.MeasureError):
            bench.worst(garbled)


# ------------------------------------------------------------------------------
# Tracking band
# ------------------------------------------------------------------------------

def linear_band(scale):
    """A band of frequency 4.4 GHz * SCALE * (1 - 0.8 vctrl)."""
    return lambda levels: [4.4e9 * scale * (1 - 0.8 * level) for level in levels]


def test_step_moves_of_a_known_law():
    # 3% up at the low edge and 2% down at the high edge, so that a swapped
    # edge or ratio gives other moves
    low, high = 0.266, 0.434
    band, faster, slower = linear_band(1.0), linear_band(1.03), linear_band(1 / 1.02)
    levels_low = [low + d for d in bench.MOVE_LEVELS]
    levels_high = [high - d for d in bench.MOVE_LEVELS]
    moves = bench.step_moves(levels_low, faster(levels_low), band([low])[0],
                             levels_high, slower(levels_high), band([high])[0])
    expected_low = (1 - 0.8 * low) * (1 - 1 / 1.03) / 0.8
    expected_high = (1 - 0.8 * high) * (1.02 - 1) / 0.8
    assert moves == pytest.approx((expected_low, expected_high), rel=1e-6)


def test_step_moves_refuse_garbled_curves():
    low, high = 0.266, 0.434
    levels_low = [low + d for d in bench.MOVE_LEVELS]
    levels_high = [high - d for d in bench.MOVE_LEVELS]
    band = linear_band(1.0)
    rising = list(reversed(linear_band(1.03)(levels_low)))
    with pytest.raises(measure.MeasureError):
        bench.step_moves(levels_low, rising, band([low])[0], levels_high, linear_band(0.98)(levels_high),
                         band([high])[0])
    with pytest.raises(measure.MeasureError):
        bench.step_moves(levels_low[:3], linear_band(1.03)(levels_low), band([low])[0], levels_high,
                         linear_band(0.98)(levels_high), band([high])[0])
    # a band too far away for the levels read
    with pytest.raises(measure.MeasureError):
        bench.step_moves(levels_low, linear_band(1.5)(levels_low), band([low])[0], levels_high,
                         linear_band(0.98)(levels_high), band([high])[0])


def test_allowance_takes_the_least_room():
    window = (0.2, 0.5)
    # half the band beyond the move: (0.168 - 0.045) / 2
    assert bench.allowance(0.266, 0.434, 0.045, window) == pytest.approx(0.0615)
    # the room under lo, then over hi, binds
    assert bench.allowance(0.21, 0.45, 0.045, window) == pytest.approx(0.01)
    assert bench.allowance(0.25, 0.48, 0.045, window) == pytest.approx(0.02)
    with pytest.raises(measure.MeasureError):
        bench.allowance(0.434, 0.266, 0.045, window)


def test_margins_of_each_sample():
    window = (0.2, 0.5)
    slack = bench.margins([0.266, 0.230, 0.270], [0.434, 0.440, 0.330], 0.045, window)
    assert slack == pytest.approx([0.066, 0.030, 0.015])
    with pytest.raises(measure.MeasureError):
        bench.margins([0.266], [0.434, 0.44], 0.045, window)


def test_misses_list_each_figure_outside_its_limit():
    samples = ["seed0", "seed1", "seed2"]
    assert bench.misses(0.010, 0.061, [0.05, 0.04, 0.06], samples, 120e-12) == []
    # offset over the allowance, either sign
    assert len(bench.misses(-0.07, 0.061, [0.05, 0.04, 0.06], samples, 120e-12)) == 1
    assert len(bench.misses(0.07, 0.061, [0.05, 0.04, 0.06], samples, 120e-12)) == 1
    # a short band names its sample, in either order
    assert "seed1" in bench.misses(0.01, 0.061, [0.05, -0.002, 0.06], samples, 120e-12)[0]
    assert "seed0" in bench.misses(0.01, 0.061, [-0.002, 0.05, 0.06], samples, 120e-12)[0]
    assert len(bench.misses(0.01, 0.061, [0.05, 0.04, 0.06], samples, 2.1e-9)) == 1
    assert bench.misses(0.01, 0.061, [0.05, 0.04, 0.06], samples, 1.9e-9) == []


def test_misses_refuse_missing_figures():
    with pytest.raises(measure.MeasureError):
        bench.misses(0.01, 0.061, [0.05, 0.04], ["seed0", "seed1", "seed2"], 120e-12)
    with pytest.raises(measure.MeasureError):
        bench.misses(float("nan"), 0.061, [0.05], ["seed0"], 120e-12)
    with pytest.raises(measure.MeasureError):
        bench.misses(0.01, 0.061, [0.05], ["seed0"], 0.0)


# ------------------------------------------------------------------------------
# Window run
# ------------------------------------------------------------------------------

CLOCK = 1e-9
STOP = 11e-9


def window_time():
    return np.linspace(0, STOP + 10e-12, 11201)


def test_kickback_of_a_known_dip():
    time_points = window_time()
    vctrl = np.full_like(time_points, 0.35)
    # 1 mV down while clk is high, then 0.01 mV up to the end
    vctrl[(time_points >= CLOCK) & (time_points < CLOCK + 2e-9)] -= 1e-3
    vctrl[time_points >= CLOCK + 2e-9] += 1e-5
    peak, final, area = bench.kickback(time_points, vctrl, CLOCK, STOP)
    assert peak == pytest.approx(1e-3, rel=1e-6)
    assert final == pytest.approx(1e-5, rel=1e-6)
    assert area == pytest.approx(-1e-3 * 2e-9 + 1e-5 * (STOP - CLOCK - 2e-9), rel=2e-3)


def test_kickback_needs_the_quiet_time_and_the_end():
    time_points = window_time()
    vctrl = np.full_like(time_points, 0.35)
    with pytest.raises(measure.MeasureError):
        bench.kickback(time_points, vctrl, 0.1e-9, STOP)
    with pytest.raises(measure.MeasureError):
        bench.kickback(time_points, vctrl, CLOCK, STOP + 1e-9)


def test_supply_current_of_one_comparison_a_window():
    time_points = window_time()
    # the source's branch current: 2 nA static, 10 uA for 1 ns after the clock
    current = np.full_like(time_points, -2e-9)
    current[(time_points >= CLOCK) & (time_points < CLOCK + 1e-9)] -= 10e-6
    supply, static = bench.supply_current(time_points, current, CLOCK, STOP, bench.WINDOW)
    assert static == pytest.approx(2e-9)
    assert supply == pytest.approx(2e-9 + 10e-6 * 1e-9 / bench.WINDOW, rel=2e-3)
    assert bench.WINDOW == pytest.approx(256e-9)
    with pytest.raises(measure.MeasureError):
        bench.supply_current(time_points, current, CLOCK, STOP, 5e-9)


def clock_and_output(output_at, rising):
    time_points = window_time()
    clock = np.where((time_points >= CLOCK) & (time_points < CLOCK + 2e-9), VDD, 0.0)
    switched = time_points >= output_at
    output = np.where(switched, VDD, 0.0) if rising else np.where(switched, 0.0, VDD)
    return time_points, clock, output


def test_decision_delay_from_the_clock_edge():
    time_points, clock, output = clock_and_output(CLOCK + 120e-12, False)
    assert bench.decision_delay(time_points, clock, output, VDD, "fall") == pytest.approx(120e-12, abs=2e-12)
    time_points, clock, output = clock_and_output(CLOCK + 310e-12, True)
    assert bench.decision_delay(time_points, clock, output, VDD, "rise") == pytest.approx(310e-12, abs=2e-12)


def test_decision_delay_fails_without_its_edge():
    time_points, clock, output = clock_and_output(CLOCK + 120e-12, False)
    with pytest.raises(measure.MeasureError):
        bench.decision_delay(time_points, clock, output, VDD, "rise")
    # an output that moved before the clock
    time_points, clock, output = clock_and_output(CLOCK - 120e-12, True)
    with pytest.raises(measure.MeasureError):
        bench.decision_delay(time_points, clock, output, VDD, "rise")
    twice = clock + np.where(time_points > 5e-9, VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        bench.decision_delay(time_points, twice, output, VDD, "rise")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["inside", "under", "over"])
def test_window_deck_takes_every_setting(case):
    text = deck.fill(bench.DECKS / "window.cir", bench.window_params(VDD, case, "2p"))
    level, low_start, high_start, edges = bench.window_cases(VDD)[case]
    assert f".param level={level:.6g}\n" in text
    assert f".param low_start={low_start}\n" in text and f".param high_start={high_start}\n" in text
    assert ".param clock_high=4.000000e-09\n" in text
    # each case toggles the outputs that it times
    for side, edge in edges.items():
        start = low_start if side == "low" else high_start
        assert (edge == "rise") == (start == 0)


def test_cases_lie_inside_and_outside_the_band():
    cases = bench.window_cases(VDD)
    assert bench.TRACK_LOW * VDD < cases["inside"][0] < bench.TRACK_HIGH * VDD
    assert cases["under"][0] == pytest.approx(bench.TRACK_LOW * VDD - bench.OVERDRIVE)
    assert cases["over"][0] == pytest.approx(bench.TRACK_HIGH * VDD + bench.OVERDRIVE)


BIAS = {"vset": 0.3606, "vr": 0.3575, "gate": 0.2685, "oa": 0.3305, "tail": 0.187, "ibias": 0.1035,
        "ibias_follower": 0.1036}


def test_search_deck_takes_every_setting(tmp_path):
    cells = tmp_path / "seed4_cells.spice"
    text = bench.search_deck(0.665, cells, BIAS, "1p")
    assert ".include seed4_cells.spice\n" in text and ".include sample.spice" not in text
    # each side centred on its tap at this supply
    assert ".param low_bottom=0.1887\n" in text and ".param low_top=0.3167\n" in text
    assert ".param high_bottom=0.3483\n" in text and ".param high_top=0.4763\n" in text
    assert f".param steps={bench.SEARCH_STEPS}\n" in text and ".param step=1p\n" in text
    assert ".param bias_gate=0.2685\n" in text and ".param bias_follower=0.1036\n" in text
    assert ".param bias_ibias=0.1035\n" in text


def search_log(trips, taps=(0.266, 0.434), inverted=(), stop=None):
    """A search log as the deck prints it for comparators that trip at TRIPS.

    A side in INVERTED has its output swapped, and STOP is the time each
    run reaches.
    """
    stop = bench.SEARCH_STOP if stop is None else stop
    lines = [f"tap low {taps[0]:g}", f"tap high {taps[1]:g}", "Reset re-loads circuit"]
    for side in bench.SIDES:
        bottom, top = bench.search_range(VDD, side)
        for _ in range(bench.SEARCH_STEPS):
            level = (bottom + top) / 2
            asserted = level < trips[side] if side == "low" else level > trips[side]
            output = VDD if asserted != (side in inverted) else 1.05e-7
            lines.append(f"search {side} {level:g} {output:g} {stop:g}")
            # the deck's own rule: low asserted keeps the upper half, high asserted the lower
            if (output > VDD / 2) == (side == "low"):
                bottom = level
            else:
                top = level
    return "\n".join(lines) + "\n"


def replayed(text, side):
    return bench.replay(bench.search_records(text, side), side, bench.search_range(VDD, side), VDD,
                        bench.SEARCH_STOP)


@pytest.mark.parametrize("trips", [{"low": 0.2573, "high": 0.4216}, {"low": 0.2791, "high": 0.4402}])
def test_search_log_gives_known_trips(trips):
    text = search_log(trips)
    resolution = 2 * bench.SEARCH_SPAN / 2 ** bench.SEARCH_STEPS
    for side in bench.SIDES:
        assert abs(replayed(text, side) - trips[side]) <= resolution / 2 + 2e-6
    assert bench.search_taps(text) == {"low": 0.266, "high": 0.434}


@pytest.mark.parametrize("side", bench.SIDES)
def test_search_log_with_a_swapped_output_fails(side):
    # a comparator of the wrong sense drives the bisection to an end of its range
    with pytest.raises(measure.MeasureError):
        replayed(search_log({"low": 0.2573, "high": 0.4216}, inverted=(side,)), side)


def test_search_log_read_otherwise_than_the_deck_fails():
    # an output flipped in the log leaves the later levels off the bench's bisection
    lines = search_log({"low": 0.2573, "high": 0.4216}).splitlines()
    first = next(number for number, line in enumerate(lines) if line.startswith("search low"))
    words = lines[first].split()
    words[3] = "1.05e-07" if float(words[3]) > VDD / 2 else "0.7"
    lines[first] = " ".join(words)
    with pytest.raises(measure.MeasureError):
        replayed("\n".join(lines), "low")


def test_search_log_garbled_or_short_fails():
    text = search_log({"low": 0.2573, "high": 0.4216})
    lines = text.splitlines()
    last_low = max(number for number, line in enumerate(lines) if line.startswith("search low"))
    with pytest.raises(measure.MeasureError):
        replayed("\n".join(lines[:last_low] + lines[last_low + 1:]), "low")
    with pytest.raises(measure.MeasureError):
        bench.search_records(text.replace("search low 0.266", "search low 0.266 nan?", 1), "low")
    with pytest.raises(measure.MeasureError):
        bench.search_records(text, "middle")
    with pytest.raises(measure.MeasureError):
        replayed(search_log({"low": 0.2573, "high": 0.4216}, stop=2.1e-10), "high")
    with pytest.raises(measure.MeasureError):
        bench.search_taps(text.replace("tap high 0.434\n", ""))
    with pytest.raises(measure.MeasureError):
        bench.search_taps(text.replace("tap high 0.434", "tap high"))
    with pytest.raises(measure.MeasureError):
        bench.search_taps(text + "tap low 0.27\n")


def test_samples_draw_fixed_shifts():
    text = (".subckt vctrl_monitor a b vdd vss\nN1 a b vss vss nmos_lvt nfin=16 l=20n\n"
            "N2 b a vss vss nmos_lvt nfin=1 l=20n\n.ends\n")
    corner = spice.locked_corners()["tt"]
    name, nominal = bench.sample_cells(corner, None, text)
    assert name == "nominal" and ".subckt vctrl_monitor_sample" in nominal
    assert nominal.count("delvtrand=0.000000e+00") == 2
    name, first = bench.sample_cells(corner, 3, text)
    assert name == "seed3" and ".subckt vctrl_monitor_sample" in first
    assert first.count("delvtrand=") == 2 and "delvtrand=0.000000e+00" not in first
    assert first == bench.sample_cells(corner, 3, text)[1]
    assert first != bench.sample_cells(corner, 4, text)[1]
