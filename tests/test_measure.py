# ==============================================================================
# test_measure.py   Known answers for the shared measurements
# ==============================================================================

import numpy as np
import pytest

from minocta import measure
from minocta.measure import MeasureError


def square(frequency, duration, vdd=0.7, delay=0.0, points_per_cycle=200):
    time = np.linspace(0, duration, int(duration * frequency * points_per_cycle) + 1)
    phase = (time - delay) * frequency
    value = np.where((phase % 1.0) < 0.5, vdd, 0.0)
    # finite edges keep the interpolation honest
    return time, np.convolve(value, np.ones(5) / 5, mode="same")


def test_crossings_rise_and_fall_differ_by_half_period():
    time, value = square(4e9, 5e-9)
    rises = measure.crossings(time, value, 0.35, "rise")
    falls = measure.crossings(time, value, 0.35, "fall")
    assert np.allclose(np.diff(rises), 250e-12, rtol=1e-3)
    offset = (falls[1] - rises[1]) % 250e-12
    assert offset == pytest.approx(125e-12, abs=2e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 0.5], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, np.nan], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_mean_frequency_known_answer():
    edges = np.arange(17) * 250e-12 + 3e-9
    assert measure.mean_frequency(edges) == pytest.approx(4.0e9, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency([1e-9])


def test_ppm_error_catches_factor_of_two():
    assert measure.ppm_error(4.0004e9, 4.0e9) == pytest.approx(100.0)
    assert measure.ppm_error(2.0e9, 4.0e9) == pytest.approx(5e5)


def test_phase_error_sign_and_pairing():
    reference = np.arange(10) * 4e-9 + 1e-9
    feedback = reference - 30e-12
    errors = measure.phase_errors(reference, feedback)
    assert np.allclose(errors, 30e-12)
    errors = measure.phase_errors(reference, reference + 20e-12)
    assert np.allclose(errors, -20e-12)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], feedback)


def test_worst_abs_either_order():
    assert measure.worst_abs([3.0, -7.0]) == 7.0
    assert measure.worst_abs([-7.0, 3.0]) == 7.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([3.0, float("nan")])


def test_spur_known_modulation():
    # 4 GHz clock, 250 MHz sinusoidal timing modulation of 0.2 ps peak
    period, ref = 250e-12, 4e-9
    index = np.arange(16 * 16 + 1)
    ideal = index * period
    amplitude = 0.2e-12
    edges = ideal + amplitude * np.sin(2 * np.pi * ideal / ref)
    beta = 2 * np.pi * 4e9 * amplitude
    expected = 20 * np.log10(beta / 2)
    assert measure.spur_dbc(edges, ref) == pytest.approx(expected, abs=0.1)
    # twice the modulation reads 6 dB higher
    edges2 = ideal + 2 * amplitude * np.sin(2 * np.pi * ideal / ref)
    assert measure.spur_dbc(edges2, ref) == pytest.approx(expected + 6.02, abs=0.1)
    # a second harmonic alone is found too
    edges3 = ideal + amplitude * np.sin(4 * np.pi * ideal / ref)
    assert measure.spur_dbc(edges3, ref) == pytest.approx(expected, abs=0.1)


def test_spur_rejects_partial_window():
    edges = np.arange(100) * 250e-12
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(edges, 4e-9)


def test_average_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.full_like(time, -1e-3)
    assert measure.average_power(time, current, 0.7, 2e-9, 8e-9) == pytest.approx(0.7e-3)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.7, 8e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.7, 2e-9, 20e-9)


def test_window_mean_rejects_a_window_outside_the_waveform():
    time = np.linspace(0, 1e-9, 11)
    assert measure.window_mean(time, 3 + 0 * time, 0.2e-9, 0.7e-9) == pytest.approx(3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.5e-9, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, time, 0.7e-9, 0.2e-9)


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

FILTER = (14e3, 6e-12, 0.3e-12)


def test_filter_charge_of_a_constant_current_is_current_times_time():
    r, c1, c2 = FILTER
    total, current = c1 + c2, 20e-6
    tau = r * c1 * c2 / total
    time = np.arange(0, 20e-9, 1e-12)
    vctrl = 0.35 + current * time / total + current * r * (c1 / total) ** 2 * (1 - np.exp(-time / tau))
    charge = measure.filter_charge(time, vctrl, r, c1, c2, 0.35)
    assert charge[[5000, -1]] == pytest.approx(current * time[[5000, -1]], rel=1e-6)
    # the same voltage read as if C2 were twice as large gives more charge
    assert measure.filter_charge(time, vctrl, r, c1, 2 * c2, 0.35)[-1] > 1.05 * current * time[-1]


def test_filter_charge_held_node_with_c1_apart_gives_its_current_through_r():
    r, c1, c2 = FILTER
    time = np.linspace(0, 1e-9, 1001)
    charge = measure.filter_charge(time, np.full_like(time, 0.35), r, c1, c2, 0.34)
    # 10 mV across R for 1 ns, with C1 charging by about 1/84000 of it
    assert charge[-1] == pytest.approx(0.01 / r * 1e-9, rel=0.01)


@pytest.mark.parametrize("time, vctrl, values", [
    ([0.0, 1e-9, 0.5e-9], [0.3, 0.3, 0.3], FILTER),
    ([0.0, 1e-9], [0.3, float("nan")], FILTER),
    ([0.0, 1e-9], [0.3, 0.3], (14e3, -6e-12, 0.3e-12)),
    ([0.0], [0.3], FILTER),
])
def test_filter_charge_bad_input_fails(time, vctrl, values):
    with pytest.raises(MeasureError):
        measure.filter_charge(time, vctrl, *values, 0.3)


def test_filter_kicks_jump_by_charge_over_c2_and_settle_over_the_sum():
    r, c1, c2 = FILTER
    time = np.array([0.999e-9, 1e-9, 1e-9 + 1e-6])
    voltage = measure.filter_kicks(time, [(1e-9, 1e-15)], r, c1, c2)
    assert voltage == pytest.approx([0.0, 1e-15 / c2, 1e-15 / (c1 + c2)], rel=1e-9)
    two = measure.filter_kicks(time, [(1e-9, 1e-15), (-1e-6, -1e-15)], r, c1, c2)
    assert two[0] == pytest.approx(-1e-15 / (c1 + c2), rel=1e-3)
    with pytest.raises(MeasureError):
        measure.filter_kicks(time, [(float("nan"), 1e-15)], r, c1, c2)
