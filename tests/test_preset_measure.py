# ==============================================================================
# test_preset_measure.py   Known answers for the gain-window counts
# ==============================================================================

import numpy as np
import pytest

from minocta import preset, spice
from minocta.measure import MeasureError

# Falling tuning curve, -3 GHz/V, 4.0 GHz at 0.35 V
CURVE = ([0.224, 0.35, 0.476], [4.378e9, 4.0e9, 3.622e9])
SLOPE = -3.0e9
WINDOW = 512 * 4e-9


def settling(level, step, tau, start=0.0, stop=300e-9, points=30001):
    time = np.linspace(start, stop, points)
    return time, level + step * np.exp(-(time - start) / tau)


def test_held_level_counts_frequency_over_ratio():
    time = np.linspace(0, 100e-9, 101)
    vctrl = np.full_like(time, 0.35)
    count = preset.window_count(CURVE, time, vctrl, 20e-9, WINDOW, 16)
    assert count == pytest.approx(4.0e9 / 16 * WINDOW, rel=1e-12)
    assert count == pytest.approx(512.0)
    assert preset.ideal_count(CURVE, 0.35, 16, WINDOW) == pytest.approx(512.0)


def test_divide_ratio_halves_the_count():
    time = np.linspace(0, 100e-9, 101)
    vctrl = np.full_like(time, 0.224)
    by16 = preset.window_count(CURVE, time, vctrl, 0.0, WINDOW, 16)
    by8 = preset.window_count(CURVE, time, vctrl, 0.0, WINDOW, 8)
    assert by8 == pytest.approx(2 * by16)
    assert by16 == pytest.approx(4.378e9 / 16 * WINDOW)


def test_settling_error_is_slope_times_area():
    # vctrl 10 mV above the level with a 20 ns time constant at the window's start
    time, vctrl = settling(0.35, 0.010, 20e-9)
    count = preset.window_count(CURVE, time, vctrl, 0.0, WINDOW, 16)
    ideal = preset.ideal_count(CURVE, 0.35, 16, WINDOW)
    expected = SLOPE / 16 * 0.010 * 20e-9
    assert count - ideal == pytest.approx(expected, rel=2e-3)
    # above the level the falling curve reads fewer counts
    assert count < ideal


def test_settling_from_below_reads_more():
    time, vctrl = settling(0.35, -0.010, 20e-9)
    count = preset.window_count(CURVE, time, vctrl, 0.0, WINDOW, 16)
    assert count - preset.ideal_count(CURVE, 0.35, 16, WINDOW) == pytest.approx(-SLOPE / 16 * 0.010 * 20e-9,
                                                                               rel=2e-3)


def test_window_start_late_sees_less_error():
    time, vctrl = settling(0.35, 0.010, 20e-9)
    early = preset.window_count(CURVE, time, vctrl, 0.0, WINDOW, 16)
    late = preset.window_count(CURVE, time, vctrl, 40e-9, WINDOW, 16)
    ideal = preset.ideal_count(CURVE, 0.35, 16, WINDOW)
    assert (late - ideal) == pytest.approx((early - ideal) * np.exp(-2), rel=5e-3)


def test_moving_end_is_not_held():
    time = np.linspace(0, 100e-9, 1001)
    vctrl = 0.35 + 0.05 * time / 100e-9
    with pytest.raises(MeasureError, match="still moves"):
        preset.window_count(CURVE, time, vctrl, 20e-9, WINDOW, 16)


def test_count_errors_pick_the_largest_in_either_order():
    errors, worst = preset.count_errors((560.4, 469.0), (560.0, 470.0))
    assert errors["low"] == pytest.approx(0.4)
    assert errors["high"] == pytest.approx(-1.0)
    assert errors["difference"] == pytest.approx(1.4)
    assert worst == pytest.approx(1.4)
    errors, worst = preset.count_errors((559.0, 470.3), (560.0, 470.0))
    assert errors["difference"] == pytest.approx(-1.3)
    assert worst == pytest.approx(1.3)
    _, worst = preset.count_errors((560.0, 467.5), (560.0, 470.0))
    assert worst == pytest.approx(2.5)


def test_area_time_constant_of_one_pole():
    time, vctrl = settling(0.224, 0.126, 5e-9, stop=100e-9)
    assert preset.area_time_constant(time, vctrl, 0.0, 100e-9) == pytest.approx(5e-9, rel=2e-3)
    time, vctrl = settling(0.476, -0.25, 2e-9, stop=100e-9)
    assert preset.area_time_constant(time, vctrl, 0.0, 100e-9) == pytest.approx(2e-9, rel=2e-3)


def test_area_time_constant_of_a_ramp_is_half_its_length():
    time = np.linspace(0, 100e-9, 10001)
    vctrl = np.clip(0.476 - 0.25 * time / 20e-9, 0.226, None)
    assert preset.area_time_constant(time, vctrl, 0.0, 100e-9) == pytest.approx(10e-9, rel=1e-3)


@pytest.mark.parametrize("time, values", [
    ([0, 1e-9], [0.3, 0.3]),
    ([0, 2e-9, 1e-9], [0.3, 0.3, 0.3]),
    ([0, 1e-9, 2e-9], [0.3, np.nan, 0.3]),
    ([0, 1e-9, 2e-9], [0.3, 0.3]),
])
def test_garbled_trajectory_fails(time, values):
    with pytest.raises(MeasureError):
        preset.window_count(CURVE, time, values, 0.0, 1e-9, 16)
    with pytest.raises(MeasureError):
        preset.area_time_constant(time, values, 0.0, 1e-9)


def test_bad_curve_and_window_fail():
    time = np.linspace(0, 100e-9, 101)
    vctrl = np.full_like(time, 0.35)
    with pytest.raises(MeasureError):
        preset.window_count(([0.35, 0.224], [4.0e9, 4.378e9]), time, vctrl, 0.0, WINDOW, 16)
    with pytest.raises(MeasureError):
        preset.window_count(([0.224, 0.35], [4.378e9, -1.0]), time, vctrl, 0.0, WINDOW, 16)
    with pytest.raises(MeasureError):
        preset.window_count(CURVE, time, vctrl, 200e-9, WINDOW, 16)
    with pytest.raises(MeasureError):
        preset.window_count(CURVE, time, vctrl, 0.0, WINDOW, 0)
    with pytest.raises(MeasureError):
        preset.count_errors((560.0,), (560.0, 470.0))
    with pytest.raises(MeasureError):
        preset.count_errors((560.0, float("nan")), (560.0, 470.0))
    with pytest.raises(MeasureError, match="no step"):
        preset.area_time_constant(time, vctrl, 0.0, 50e-9)


def test_parallel_resistance_of_r_with_c():
    omega = 2 * np.pi * preset.RESISTANCE_FREQUENCY
    assert preset.parallel_resistance(1 / 14e3 + 1j * omega * 0.3e-12) == pytest.approx(14e3)
    impedance = 1 / (1 / 350.0 + 1j * omega * 6e-12)
    assert preset.parallel_resistance(1 / impedance) == pytest.approx(350.0)


@pytest.mark.parametrize("admittance", [0.0, -1e-4, complex(np.nan, 0.0), 1j * 1e-6])
def test_parallel_resistance_needs_a_conductance(admittance):
    with pytest.raises(MeasureError):
        preset.parallel_resistance(admittance)


# ------------------------------------------------------------------------------
# Source deck
# ------------------------------------------------------------------------------

def test_source_deck_runs_at_the_resistance_frequency():
    text = preset.source_deck()
    sweeps = [line.split() for line in text.splitlines() if line.startswith("ac ")]
    assert len(sweeps) == 2
    for words in sweeps:
        assert words[:3] == ["ac", "lin", "1"] and words[3] == words[4] == "100k"
    assert preset.RESISTANCE_FREQUENCY == 100e3


def test_source_resistances_from_one_data_file(tmp_path):
    runs = []

    def read(path):
        assert path == tmp_path / "preset_source.dat"
        return {"yre": np.array([1 / 14e3]), "yim": np.array([2e-7]),
                "zre": np.array([350.0]), "zim": np.array([-1.0])}
    corner = spice.locked_corners()["tt"]
    vctrl, c1 = preset.source_resistances(corner, tmp_path, lambda *args: runs.append(args), read)
    assert vctrl == pytest.approx(14e3)
    assert c1 == pytest.approx(350.0, rel=1e-4)
    assert runs[0][2] == "preset_source" and (tmp_path / "corner.spice").exists()
    with pytest.raises(MeasureError):
        preset.source_resistances(corner, tmp_path, lambda *args: None, lambda path: {"yre": np.array([1e-4])})
