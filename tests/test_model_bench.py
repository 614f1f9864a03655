# ==============================================================================
# test_model_bench.py   Known answers for the model bench and the trim rules
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from minocta import calibration, modelfile, noisesim, phasenoise, pump, ringsim, spice  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402


# ------------------------------------------------------------------------------
# Counts, search and pump code
# ------------------------------------------------------------------------------

def test_count_is_whole_feedback_periods_in_the_window():
    assert calibration.count(4.0e9, 16, 64) == 64
    assert calibration.count(3.99e9, 16, 64) == 63
    assert calibration.count(4.0e9, 16, 1024) == 1024
    assert calibration.count(4.4e9, 16, 1024) == 1126
    assert calibration.count(3.5e9, 14, 1024) == 1024
    with pytest.raises(MeasureError):
        calibration.count(float("nan"), 16, 64)


def test_bracket_is_the_fastest_slow_band_and_the_next():
    counts = {10: 58, 11: 61, 12: 64, 13: 67, 20: 90}
    assert calibration.bracket(counts) == (12, 13)
    assert calibration.bracket({4: 60, 5: 65}) == (4, 5)
    with pytest.raises(MeasureError):
        calibration.bracket({4: 60, 6: 70})
    with pytest.raises(MeasureError):
        calibration.bracket({4: 66, 5: 70})
    with pytest.raises(MeasureError):
        calibration.bracket({4: 65, 5: 60})


def test_bracket_at_the_top_band_takes_the_band_below():
    assert calibration.bracket({61: 58, 62: 61, 63: 63}, 63) == (62, 63)
    assert calibration.bracket({62: 60, 63: 66}, 63) == (62, 63)
    with pytest.raises(MeasureError):
        calibration.bracket({60: 58, 63: 63}, 63)


def test_keep_takes_the_nearer_count_and_the_higher_band_on_a_tie():
    assert calibration.keep({19: 124, 20: 130}, (19, 20)) == 20
    assert calibration.keep({19: 127, 20: 130}, (19, 20)) == 19
    assert calibration.keep({20: 130, 19: 127}, (19, 20)) == 19
    assert calibration.keep({19: 125, 20: 131}, (19, 20)) == 20
    # both above the target, as where the lower band reads one more
    assert calibration.keep({19: 129, 20: 131}, (19, 20)) == 19


def test_keep_tells_the_slow_cold_pair_apart_over_the_bracket_window():
    # 3.492 and 3.594 GHz in mode 1 count 63 and 65 over the search window, a tie
    assert [calibration.count(f, 14, calibration.SEARCH_CYCLES) for f in (3.492e9, 3.594e9)] == [63, 65]
    counts = {43: calibration.count(3.492e9, 14, calibration.BRACKET_CYCLES),
              44: calibration.count(3.594e9, 14, calibration.BRACKET_CYCLES)}
    assert counts == {43: 127, 44: 131}
    assert calibration.keep(counts, (43, 44)) == 43


def test_keep_with_garbled_counts_fails():
    for counts, pair in (({19: 127}, (19, 20)), ({19: 127, 20: 130, 21: 133}, (19, 20)),
                         ({19: 127, 21: 130}, (19, 21)), ({19: 127.0, 20: 130}, (19, 20)),
                         ({19: 127, 20: None}, (19, 20))):
        with pytest.raises(MeasureError):
            calibration.keep(counts, pair)


def test_gain_counts_and_code_of_the_contract_example():
    gain = calibration.gain_counts(4.25e9, 4.0e9, 3.78125e9, 16)
    assert gain == (408, 384, 363)
    # delta 45, curvature 3 and offset 0: 12 x 190 x 45 / 2025 = 50.67
    assert calibration.pump_code(*gain)[0] == 51
    assert calibration.pump_code(422, 384, 346) == (30, 30.0)
    assert calibration.pump_code(408, 384, 360) == (48, 47.5)
    assert calibration.pump_code(385, 384, 383)[0] == 63
    assert calibration.pump_code(422, 384, 346, gain_target=1)[0] == 1
    for garbled in ((384, 384, 384), (360, 384, 408), (422, 384.0, 346), (422, None, 346)):
        with pytest.raises(MeasureError):
            calibration.pump_code(*garbled)


def test_gain_counts_fail_when_the_target_is_not_bracketed():
    with pytest.raises(MeasureError):
        calibration.gain_counts(4.3e9, 4.1e9, 4.01e9, 16)
    with pytest.raises(MeasureError):
        calibration.gain_counts(3.875e9, 4.0e9, 4.125e9, 16)


def test_local_difference_is_the_parabola_slope_at_the_lock_point():
    # Counts 389 - 40 u + 5 u^2 at u = -1, 0 and 1 half-spans: the count
    # falls to 384 near u = 0.125, where the slope is -38.75 a half-span
    assert calibration.local_difference(434, 389, 354) == pytest.approx(77.5, rel=1e-12)
    assert calibration.pump_code(434, 389, 354) == (29, pytest.approx(2280 / 77.5))
    # With the middle 5 counts slow the lock point is u = -0.125, slope -41.25
    assert calibration.local_difference(424, 379, 344) == pytest.approx(82.5, rel=1e-12)
    assert calibration.pump_code(424, 379, 344) == (28, pytest.approx(2280 / 82.5))
    # A straight law gives the chord, and the middle count at the target the chord too
    assert calibration.local_difference(434, 394, 354) == pytest.approx(80.0)
    assert calibration.local_difference(434, 384, 354) == pytest.approx(80.0)
    # Exact counts of the same law
    assert calibration.local_difference(434.0, 389.0, 354.0) == pytest.approx(77.5)
    for garbled in ((354, 389, 434), (434, float("nan"), 354), (434, -1, 354)):
        with pytest.raises(MeasureError):
            calibration.local_difference(*garbled)


def test_the_bracketed_counts_keep_the_denominator_above_half_the_chord_squared():
    # The logic has no check of its own on the denominator
    generator = np.random.default_rng(5)
    for _ in range(20000):
        low = int(generator.integers(385, 4096))
        high = int(generator.integers(0, 384))
        middle = int(generator.integers(0, 4096))
        delta, denominator = calibration.slope_terms(low, middle, high)
        assert 2 * denominator > delta * delta
    # the shortest chord
    assert calibration.slope_terms(385, 384, 383) == (2, 4)


def test_count_error_moves_each_count_by_one_either_way():
    # Counted 49.  Truest highest: 409, 385, 358 give 2613 / 51, lowest 407, 384, 360 give 47
    assert calibration.count_error(408, 384, 359) == [pytest.approx(49 * 51 / 2613), pytest.approx(49 / 47)]
    for garbled in ((408, 384.5, 359), (408, 384, 0), (359, 384, 408)):
        with pytest.raises(MeasureError):
            calibration.count_error(*garbled)


def test_counted_slope_holds_icp_kvco_over_n_in_every_mode():
    products = []
    for divide in (16, 14, 12):
        for delta in (40, 64, 100):
            code = 12 * 128 / delta
            products.append(code * calibration.counted_slope(delta, divide, 0.7) / divide)
    assert np.allclose(products, products[0])
    # 48 counts of 384 at 0.36 vdd is 4.0 GHz * 48/384 over 0.252 V
    assert calibration.counted_slope(48, 16, 0.7) == pytest.approx(500e6 / 0.252, rel=1e-9)


# ------------------------------------------------------------------------------
# Trim factors and worst figures
# ------------------------------------------------------------------------------

def test_gain_cases_span_the_budgeted_product():
    ranges = calibration.factor_ranges({})
    cases = calibration.gain_cases(ranges)
    assert cases[0] == pytest.approx(0.9 * 0.92 * 0.985 * 0.97 * 0.92)
    assert cases[-1] == pytest.approx(1.1 * 1.08 * 1.015 * 1.03 * 1.00)
    assert 0.72 < cases[0] < 0.74 and 1.24 < cases[-1] < 1.25


def test_a_measured_factor_outside_the_budget_widens_its_range():
    ranges = calibration.factor_ranges({"rounding": 0.976, "local_gain": [1.0, 1.2]})
    assert ranges["rounding"] == (0.976, 1.015)
    assert ranges["local_gain"] == (0.9, 1.2)
    with pytest.raises(MeasureError):
        calibration.factor_ranges({"count_error": -1.0})


def test_pump_factor_of_a_known_sigma_widens_the_budget():
    # 5% sigma: 2.58 sigma is 12.9% either side, past the 8% of the budget
    low, high = pump.current_factor(5.0)
    assert (low, high) == (pytest.approx(0.871), pytest.approx(1.129))
    ranges = calibration.factor_ranges({"pump_current": [low, high]})
    assert ranges["pump_current"] == (pytest.approx(0.871), pytest.approx(1.129))
    assert calibration.factor_ranges({"pump_current": [high, low]})["pump_current"] == ranges["pump_current"]
    cases = calibration.gain_cases(ranges)
    assert cases[0] == pytest.approx(0.9 * 0.871 * 0.985 * 0.97 * 0.92)
    assert cases[-1] == pytest.approx(1.1 * 1.129 * 1.015 * 1.03 * 1.00)
    # 2% sigma stays inside the budget's 0.92 to 1.08
    narrow = pump.current_factor(2.0)
    assert narrow == (pytest.approx(0.9484), pytest.approx(1.0516))
    assert calibration.factor_ranges({"pump_current": list(narrow)})["pump_current"] == (0.92, 1.08)


@pytest.mark.parametrize("sigma", [-1.0, float("nan"), float("inf"), "4.4", None, True, 40.0])
def test_pump_factor_of_a_garbled_or_negative_sigma_fails(sigma):
    with pytest.raises(MeasureError):
        pump.current_factor(sigma)


@pytest.mark.parametrize("value", [-0.9, 0.0, float("nan"), "low", [[0.9, 1.1]], None])
def test_a_garbled_or_negative_factor_fails(value):
    with pytest.raises(MeasureError):
        calibration.factor_ranges({"pump_current": value})


def test_an_unknown_factor_name_fails():
    with pytest.raises(MeasureError, match="bias_offset"):
        calibration.factor_ranges({"bias_offset": 1.02})
    with pytest.raises(MeasureError, match="pump_curent"):
        calibration.factor_ranges({"local_gain": 1.0, "pump_curent": [0.9, 1.1]})


def test_worst_figures_in_both_orders():
    cases = [(7e6, 60.0), (12e6, 56.0), (9e6, 62.0)]
    assert calibration.worst_figures(cases) == (7e6, 12e6, 56.0)
    assert calibration.worst_figures(cases[::-1]) == (7e6, 12e6, 56.0)
    with pytest.raises(MeasureError):
        calibration.worst_figures([])
    with pytest.raises(MeasureError):
        calibration.worst_figures([(float("nan"), 50.0)])


def test_nearer_limit_in_log_terms_both_ways():
    assert calibration.nearer_limit(6.6e6, 16e6, (6e6, 20e6)) == (6.6e6, "low")
    assert calibration.nearer_limit(9e6, 19e6, (6e6, 20e6)) == (19e6, "high")
    assert calibration.nearer_limit(5e6, 25e6, (6e6, 20e6)) == (25e6, "high")
    assert calibration.nearer_limit(4e6, 21e6, (6e6, 20e6)) == (4e6, "low")
    with pytest.raises(MeasureError):
        calibration.nearer_limit(10e6, 8e6, (6e6, 20e6))


def test_trimmed_loop_of_a_linear_band_lands_on_the_design_gain():
    # delta 76 at the target gives code 30 exactly with the reset gain target
    unit = 20e-6 / 30
    slope = calibration.counted_slope(76, 16, 0.7)
    r, c1, c2 = model.loopmodel.filter_values(8e6, 30 * unit, slope, 16)
    counts = (422, 384, 346, 0.7)
    nominal, cases, measured, _ = model.trimmed_loop(0, counts, 30 * unit, unit, -slope, (r, c1, c2), 0.0,
                                                     (0.92, 1.08))
    assert measured["local_gain"] == pytest.approx(1.0)
    assert measured["rounding"] == pytest.approx(1.0)
    # no sampling lag at t_ref = 4 ns is left out, so the crossover moves a little
    assert nominal.crossover() == pytest.approx(8e6, rel=0.05)
    crossovers = [fc for fc, _ in cases]
    assert min(crossovers) < 0.85 * 8e6 and max(crossovers) > 1.18 * 8e6
    # a doubled pump current doubles the gain
    doubled, _, _, _ = model.trimmed_loop(0, counts, 60 * unit, unit, -slope, (r, c1, c2), 0.0, (0.92, 1.08))
    assert doubled.crossover() > 1.6 * nominal.crossover()
    # a wider pump spread widens the trim cases, and the nominal loop stays
    wide, wider, measured, ranges = model.trimmed_loop(0, counts, 30 * unit, unit, -slope, (r, c1, c2), 0.0,
                                                       (0.8, 1.2))
    assert measured["pump_current"] == [0.8, 1.2] and ranges["pump_current"] == (0.8, 1.2)
    assert wide.crossover() == pytest.approx(nominal.crossover())
    assert min(fc for fc, _ in wider) < 0.97 * min(crossovers)
    assert max(fc for fc, _ in wider) > 1.03 * max(crossovers)


# ------------------------------------------------------------------------------
# Impulse sensitivity from one kicked run
# ------------------------------------------------------------------------------

def kicked_edges(period, kicks, shifts, count):
    edges = np.arange(count) * period
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] -= shift
    return edges


def test_isf_of_one_run_recovers_known_shifts_and_sign():
    period, q_max, charge = 250e-12, 4e-15, 0.08e-15
    kicks = np.array([(1.5 + 3.25 * k + k / 16) * period for k in range(16)])
    gamma = 0.5 * np.sin(2 * np.pi * np.arange(16) / 16) + 0.1
    shifts = gamma * period / (2 * np.pi) * charge / q_max
    edges = kicked_edges(period, kicks, shifts, 60)
    phases, found = phasenoise.isf_from_kicked_run(edges, kicks, charge, q_max, 2 * period, period)
    expected = [2 * np.pi * (kick - edges[edges < kick][-1]) / period for kick in kicks]
    assert np.sort(phases) == pytest.approx(np.sort(np.mod(expected, 2 * np.pi)), abs=1e-6)
    order = np.argsort(np.mod(expected, 2 * np.pi))
    assert found == pytest.approx(gamma[order], abs=1e-6)
    _, negative = phasenoise.isf_from_kicked_run(edges, kicks, -charge, q_max, 2 * period, period)
    assert negative == pytest.approx(-gamma[order], abs=1e-6)


def test_isf_of_one_run_needs_settled_edges_on_each_side():
    period = 250e-12
    edges = np.arange(20) * period
    with pytest.raises(MeasureError):
        phasenoise.isf_from_kicked_run(edges, np.array([4.5, 5.5]) * period, 1e-16, 4e-15, 2 * period, period)
    with pytest.raises(MeasureError):
        phasenoise.isf_from_kicked_run(edges[::-1], np.array([4.5]) * period, 1e-16, 4e-15, 2 * period, period)
    with pytest.raises(MeasureError):
        phasenoise.isf_from_kicked_run(edges, np.array([4.5]) * period, 1e-16, 4e-15, 2 * period, 0.0)


# ------------------------------------------------------------------------------
# Stepped runs, filter and pump
# ------------------------------------------------------------------------------

def test_segment_frequencies_of_a_stepped_tone():
    time = np.linspace(0, 6e-9, 60001)
    freq = np.where(time < 3e-9, 4e9, 3.5e9)
    phase = 2 * np.pi * np.cumsum(freq) * (time[1] - time[0])
    found = ringsim.segment_frequencies(time, np.sin(phase), [(0.5e-9, 3e-9), (3.5e-9, 6e-9)])
    assert found[0] == pytest.approx(4e9, rel=1e-3)
    assert found[1] == pytest.approx(3.5e9, rel=1e-3)
    with pytest.raises(MeasureError):
        ringsim.segment_frequencies(time, np.sin(phase), [(1e-9, 1.2e-9)])


def test_segment_plan_gives_each_setting_its_window():
    starts, windows, stop = model.segment_plan([0.3, 0.35, 0.4], 4e9, hold=2)
    period = 250e-12
    assert starts == pytest.approx([0, 3.9 * period, 6.8 * period])
    assert [w[1] for w in windows] == pytest.approx([3.9 * period, 6.8 * period, 9.7 * period])
    assert all(end - start == pytest.approx(2.1 * period) for start, end in windows)
    assert stop == pytest.approx(11.7 * period)


def test_stepped_expression_reaches_each_level():
    text = ringsim.stepped(0.3, [(1e-9, 0.35), (2e-9, 0.25), (3e-9, 0.25)], model.STEP_EDGE)

    def value(t):
        return eval(text.replace("tanh", "np.tanh").replace("time", repr(t)))
    assert value(0.0) == pytest.approx(0.3, abs=1e-9)
    assert value(1.5e-9) == pytest.approx(0.35, abs=1e-9)
    assert value(3.5e-9) == pytest.approx(0.25, abs=1e-9)
    # the 20 ps edge is half way at its step time, and an unchanged level adds no edge
    assert value(1e-9) == pytest.approx(0.325, abs=1e-9)
    assert text.count("tanh") == 2 and "/2.000e-11" in text
    assert ringsim.stepped(0.35, []) == "0.35"


def test_kick_deck_drives_only_vdd_vctrl_and_the_band(tmp_path):
    corner = spice.locked_corners()["tt"]
    vctrl = ringsim.stepped(0.3, [(1e-9, 0.35)], model.STEP_EDGE)
    deck = noisesim.oscillator_deck(corner, tmp_path, 40, vctrl, 2e-9, [1e-9], 0.0, 4e-12,
                                    noisesim.ring_node("r0"), "lock", [noisesim.ring_node("r0")])
    assert f"Bvctrl vctrl 0 v={vctrl}" in deck
    assert "Vband5 band5 0 0.7" in deck and "Vband3 band3 0 0.7" in deck and "Vband0 band0 0 0" in deck
    assert "Xclk vctrl band5 band4 band3 band2 band1 band0 " in deck
    driven = {line.split()[1] for line in deck.splitlines() if line and line[0] in "VBE"}
    assert driven == {"vdd", "vctrl", *(f"band{bit}" for bit in range(ringsim.BAND_BITS))}


def test_preset_levels_from_the_bias_outputs():
    bias = {"v(vp0)": 0.224, "v(vp1)": 0.35, "v(vp2)": 0.476}
    assert model.preset_levels(bias, 0.7) == pytest.approx((0.224, 0.35, 0.476))
    with pytest.raises(MeasureError):
        model.preset_levels({"v(vp0)": 0.224, "v(vp2)": 0.476}, 0.7)
    with pytest.raises(MeasureError):
        model.preset_levels({"v(vp0)": 0.476, "v(vp1)": 0.35, "v(vp2)": 0.224}, 0.7)
    with pytest.raises(MeasureError):
        model.preset_levels({"v(vp0)": 0.224, "v(vp1)": 0.35, "v(vp2)": 0.75}, 0.7)


def test_filter_fit_recovers_r_c1_c2():
    r, c1, c2 = 37.47e3, 1.698e-12, 87.5e-15
    freq = np.logspace(4, 10, 61)
    s = 2j * np.pi * freq
    admittance = s * c2 + s * c1 / (1 + s * r * c1)
    assert model.fit_filter(freq, admittance) == pytest.approx((r, c1, c2), rel=1e-4)
    swapped = s * c1 + s * c2 / (1 + s * r * c2)
    assert model.fit_filter(freq, swapped)[1] == pytest.approx(c2, rel=1e-4)
    with pytest.raises(MeasureError):
        model.fit_filter(freq, s * 1e-12)
    with pytest.raises(MeasureError):
        model.fit_filter(freq[:3], admittance[:3])


def test_unit_current_and_line_zero():
    table = [{"code": c, "icp": 0.625e-6 * c} for c in (8, 16, 32, 63)]
    assert model.unit_current(table) == pytest.approx(0.625e-6)
    with pytest.raises(MeasureError):
        model.unit_current(table[:1])
    assert pump.line_zero([0.0, 100e-12], [-2e-15, 18e-15]) == pytest.approx(10e-12)
    assert pump.line_zero([0.0, 100e-12], [2e-15, 22e-15]) == pytest.approx(-10e-12)
    with pytest.raises(MeasureError):
        pump.line_zero([0.0, 0.0], [1e-15, 2e-15])


def test_current_for_interpolates_in_both_directions():
    rising = [(10e-6, 4e6), (20e-6, 8e6), (40e-6, 16e6)]
    assert model.current_for(rising, 8e6) == pytest.approx(20e-6)
    assert model.current_for(rising[::-1], 5.657e6) == pytest.approx(14.14e-6, rel=1e-3)
    falling = [(10e-6, 16e6), (20e-6, 8e6), (40e-6, None)]
    assert model.current_for(falling, 11.31e6) == pytest.approx(14.14e-6, rel=1e-3)
    assert model.current_for(rising, 30e6) is None


def test_current_for_crossover_of_a_sized_loop():
    loop = model.loopmodel.Loop.sized(8e6, 20e-6, 1e9, 16)
    assert model.current_for_crossover(loop, 8e6) == pytest.approx(20e-6, rel=1e-6)
    higher = model.current_for_crossover(loop, 10e6)
    assert 1.2 * 20e-6 < higher < 1.6 * 20e-6
    with pytest.raises(MeasureError):
        model.current_for_crossover(loop, 1e9)


def test_code_bits_list_icp5_first():
    assert model.code_bits(32) == (1, 0, 0, 0, 0, 0)
    assert model.code_bits(1) == (0, 0, 0, 0, 0, 1)
    assert model.code_bits(20) == (0, 1, 0, 1, 0, 0)


# ------------------------------------------------------------------------------
# Band table and parameter file
# ------------------------------------------------------------------------------

LEVELS = [0.2, 0.224, 0.35, 0.476, 0.5]


def bank(band, level):
    return 1 / (500e-12 - 6e-12 * band) * (1 - 0.4 * (level - 0.35))


def test_period_line_interpolates_and_extends_the_period():
    assert modelfile.period_line([10, 20], [2e9, 4e9], 15) == pytest.approx(1 / 375e-12)
    assert modelfile.period_line([10, 20], [2e9, 4e9], 0) == pytest.approx(1 / 750e-12)
    assert modelfile.period_line([10, 20], [2e9, 4e9], 25) == pytest.approx(8e9)
    with pytest.raises(MeasureError):
        modelfile.period_line([10, 20], [2e9, 4e9], 30)
    with pytest.raises(MeasureError):
        modelfile.period_line([20, 10], [2e9, 4e9], 15)


def test_bank_fit_is_exact_for_a_linear_period_bank():
    # the bands that the search measures first (32, 63) and one kept pair
    measured = {b: {0.35: bank(b, 0.35)} for b in (32, 40, 41, 63)}
    for b in (40, 41):
        measured[b].update({v: bank(b, v) for v in LEVELS})
    table, complete = modelfile.fit_bank(measured, LEVELS, 0.35, ringsim.BANDS)
    expected = np.array([[bank(b, v) for v in LEVELS] for b in range(64)])
    assert table.shape == (modelfile.CODES, len(LEVELS))
    assert table == pytest.approx(expected, rel=1e-9)
    assert table[0, 2] == pytest.approx(2e9) and table[63, 2] == pytest.approx(1 / 122e-12)
    assert complete == {40, 41}


def fake_bank(calls):
    def run(corner, folder, name, band, levels, guess, *rest):
        calls.append(band)
        return [bank(band, level) for level in levels], {}
    return run


def test_band_search_over_64_codes_finds_each_mode_pair(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model, "stepped_run", fake_bank(calls))
    corner = spice.locked_corners()["tt"]
    mid, pairs = model.search_bands(corner, tmp_path, (0.224, 0.35, 0.476))
    assert calls[:2] == [32, 63]
    assert len(calls) == len(set(calls)) < 16
    for mode, divide in model.MODES.items():
        counts = {b: calibration.count(bank(b, 0.35), divide, calibration.SEARCH_CYCLES) for b in range(64)}
        assert pairs[mode] == calibration.bracket(counts, 63)
    # 4.0 GHz lies between bands 41 (3.94 GHz) and 43 (4.13 GHz); band 42 counts 64
    assert pairs[0] == (42, 43)
    assert mid[42] == pytest.approx(1 / 248e-12)


def test_blocks_and_parameter_file_hold_an_extra_band(monkeypatch, tmp_path):
    calls, fronts = [], []
    monkeypatch.setattr(model, "stepped_run", fake_bank(calls))
    table = [{"code": code, "icp": code * 0.625e-6} for code in model.PUMP_CODES]
    bias = {"v(vp0)": 0.224, "v(vp1)": 0.35, "v(vp2)": 0.476}
    monkeypatch.setattr(model, "pump_currents", lambda *args, **kwargs: (table, bias))
    freq = np.geomspace(1e4, 1e10, 61)
    s = 2j * np.pi * freq
    admittance = s * 87.5e-15 + s * 1.698e-12 / (1 + s * 37.47e3 * 1.698e-12)
    monkeypatch.setattr(model.spice, "run", lambda *args, **kwargs: "")

    # the preset's source resistance: 14 kohm into vctrl, 350 ohm into C1
    def read_data(path):
        if path.name == "preset_source.dat":
            return {"yre": np.array([1 / 14e3]), "yim": np.array([2e-7]),
                    "zre": np.array([350.0]), "zim": np.array([-1.0])}
        return {"frequency": freq, "yre": admittance.real, "yim": admittance.imag}
    monkeypatch.setattr(model.spice, "read_data", read_data)

    def front_end(corner, folder, vctrl, icp, filter_r):
        fronts.append((vctrl, icp))
        return {"on_time": 44e-12, "delay": 60e-12, "offset": 2e-12}
    monkeypatch.setattr(model, "front_end", front_end)
    corner = spice.locked_corners()["tt"]

    blocks = model.measured_blocks(corner, tmp_path, noise=False, bands=(20,))
    assert calls[:3] == [20, 32, 63]
    assert blocks["kept"][0] == 42
    assert sorted(blocks["curves"]) == sorted({20} | set(blocks["kept"].values()))
    # band 42 gives 4.0 GHz at 0.37 V, and the front end runs at code 32
    assert fronts == [(pytest.approx(0.37, abs=1e-9), pytest.approx(20e-6))]

    path = model.parameter_file(corner, tmp_path, blocks)
    values, ring = modelfile.read(path)
    assert values["pump_offset_s"] == pytest.approx(2e-12)
    assert values["filter_c1"] == pytest.approx(1.698e-12, rel=1e-3)
    assert values["preset_r_ohm"] == pytest.approx(14e3)
    assert values["preset_c1_r_ohm"] == pytest.approx(350.0, rel=1e-4)
    assert [v for v, _ in ring[20]] == pytest.approx([0.224, 0.35, 0.476])
    assert [f for _, f in ring[20]] == pytest.approx([bank(20, v) for v in (0.224, 0.35, 0.476)], rel=1e-6)
    every = next(line for line in path.read_text().splitlines() if "measured at every level" in line)
    assert "20" in every.split(":")[1].split()

    # band 42 counts 64 in mode 0, so the logic can end on band 41 as well
    calls.clear()
    every = model.measured_blocks(corner, tmp_path, noise=False, every_case=True)
    assert {case["band"] for case in every["cases"][0]} == {42}
    assert 41 in every["mid"] and 42 in every["curves"]
    for mode, band in every["calibrated"].items():
        assert any(case["band"] == band and case["counts"] == every["counts"][mode] for case in every["cases"][mode])
    assert not every["failures"]

    # The lock run's points replace the middle preset of band 42
    lock = {v: bank(42, v) * (1 + 0.01 * (v - 0.37)) for v in (0.35, 0.39, 0.37)}
    path = model.parameter_file(corner, tmp_path, blocks, {42: [lock]})
    _, ring = modelfile.read(path)
    assert [v for v, _ in ring[42]] == pytest.approx([0.224, 0.35, 0.37, 0.39, 0.476])
    assert ring[42][2][1] == pytest.approx(lock[0.37], rel=1e-7)
    assert ring[42][1][1] == pytest.approx(lock[0.35], rel=1e-7)
    assert len(ring[41]) == 3
    assert "bands also measured around lock: 42" in path.read_text()


def test_lock_run_keeps_its_three_points(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model, "stepped_run", fake_bank(calls))
    presets = (0.224, 0.35, 0.476)
    curves = {42: {v: bank(42, v) for v in presets}}
    locks = model.lock_runs(spice.locked_corners()["tt"], tmp_path, {0: 42}, curves, presets, {}, None)
    vctrl = locks[0]["vctrl"]
    assert bank(42, vctrl) == pytest.approx(4e9, rel=1e-6)
    assert sorted(locks[0]["points"]) == pytest.approx([vctrl - 0.02, vctrl, vctrl + 0.02])
    assert locks[0]["points"][vctrl] == pytest.approx(bank(42, vctrl))
    assert locks[0]["kvco"] == pytest.approx(-0.4 * bank(42, 0.35))


def test_slope_ratios_print_each_mode_and_the_farthest_from_one(tmp_path, capsys):
    levels = [0.224, 0.35, 0.476]
    table = [[bank(b, v) for v in levels] for b in range(64)]
    runs = {42: [{v: bank(42, v) for v in (0.35, 0.37, 0.39)}], 30: [{v: bank(30, v) for v in (0.3, 0.32, 0.34)}]}
    path = tmp_path / "model.params"
    modelfile.write(path, scalars(), modelfile.bank_points(levels, table, runs), [])
    # bank() is linear in vctrl, so the law's slope is -0.4 of the middle-preset frequency a volt
    slope = {b: -0.4 * bank(b, 0.35) for b in (42, 30)}
    vctrls = {0: 0.37, 1: 0.32}
    for order in ((0, 1), (1, 0)):
        model.slope_ratios(path, {mode: {0: 42, 1: 30}[mode] for mode in order}, vctrls,
                           {0: slope[42] / 1.02, 1: slope[30] * 1.025})
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["model_slope_ratio_mode0"]) == pytest.approx(1.02, abs=1e-4)
        assert float(printed["model_slope_ratio_mode1"]) == pytest.approx(1 / 1.025, abs=1e-4)
        assert float(printed["model_slope_ratio_worst"]) == pytest.approx(1 / 1.025, abs=1e-4)
    with pytest.raises(MeasureError):
        model.slope_ratios(path, {0: 42}, {0: 0.37}, {0: 0.0})
    with pytest.raises(KeyError):
        model.slope_ratios(path, {0: 42}, {0: 0.37}, {})


def test_model_slope_on_a_curved_law_differs_from_one(tmp_path, capsys):
    # f = f0 exp(-k v): the table holds the lock point and 20 mV either side,
    # whose inner knot takes the 40 mV chord; the check spans 10 mV either side
    f0, k, lock, step, check = 8e9, 15.0, 0.37, 0.02, 0.01

    def law(v):
        return f0 * np.exp(-k * v)

    levels = [0.224, 0.35, 0.476]
    table = [[law(v) * (1 + 0.03 * b) for v in levels] for b in range(64)]
    runs = {0: [{v: law(v) for v in (lock - step, lock, lock + step)}]}
    path = tmp_path / "model.params"
    modelfile.write(path, scalars(), modelfile.bank_points(levels, table, runs), [])
    measured = (law(lock + check) - law(lock - check)) / (2 * check)
    model.slope_ratios(path, {0: 0}, {0: lock}, {0: measured})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = (np.sinh(k * step) / (k * step)) / (np.sinh(k * check) / (k * check))
    assert expected == pytest.approx(1.0113, abs=1e-4)
    assert float(printed["model_slope_ratio_mode0"]) == pytest.approx(expected, abs=2e-4)


def test_every_band_is_a_code_of_the_model():
    assert modelfile.CODES == ringsim.BANDS == 2 ** ringsim.BAND_BITS


def test_bank_fit_rejects_missing_or_bad_points():
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}}, LEVELS, 0.35, 32)
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}, 4: {0.224: 3e9}}, LEVELS, 0.35, 32)
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}, 4: {0.35: -1.0}}, LEVELS, 0.35, 32)
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}, 4: {0.35: 3.1e9}}, LEVELS[::-1], 0.35, 32)


def scalars():
    return {"vdd": 0.7, "fref_hz": 250e6, "filter_r": 37.47e3, "filter_c1": 1.698e-12, "filter_c2": 87.5e-15,
            "icp_unit_a": 0.625e-6, "pump_offset_s": 2e-12, "pfd_reset_s": 44e-12, "preset_low_v": 0.224,
            "preset_mid_v": 0.35, "preset_high_v": 0.476, "preset_r_ohm": 14.0e3, "preset_c1_r_ohm": 350.0}


def test_parameter_file_reads_back(tmp_path):
    codes = np.array([[bank(b, v) for v in LEVELS] for b in range(64)])
    path = tmp_path / "model.params"
    modelfile.write(path, scalars(), modelfile.bank_points(LEVELS, codes), ["test table"])
    values, ring = modelfile.read(path)
    assert values["filter_r"] == pytest.approx(37.47e3)
    assert values["pump_offset_s"] == pytest.approx(2e-12)
    assert [v for v, _ in ring[63]] == pytest.approx(LEVELS)
    assert ring[40][2][1] == pytest.approx(bank(40, 0.35), rel=1e-6)
    assert ring[41][2][1] == pytest.approx(bank(41, 0.35), rel=1e-6)
    lines = path.read_text().splitlines()
    assert lines[1].split() == ["vdd", "0.7"]


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    ring = modelfile.bank_points(LEVELS, np.ones((64, len(LEVELS))) * 4e9)
    incomplete = scalars()
    del incomplete["icp_unit_a"]
    with pytest.raises(MeasureError):
        modelfile.write(tmp_path / "a.params", incomplete, ring, [])
    with pytest.raises(MeasureError):
        modelfile.write(tmp_path / "a.params", scalars(), {c: ring[c] for c in range(32)}, [])
    too_many = [(0.2 + 0.01 * k, 4e9 - 1e7 * k) for k in range(modelfile.POINTS + 1)]
    for bad in ([(0.2, 4e9)], [(0.3, 4e9), (0.2, 4.1e9)], [(0.2, 4e9), (0.3, 0.0)],
                [(0.2, 4e9), (0.3, np.nan)], too_many):
        with pytest.raises(MeasureError):
            modelfile.write(tmp_path / "a.params", scalars(), {**ring, 17: bad}, [])
    path = tmp_path / "b.params"
    modelfile.write(path, scalars(), ring, [])
    text = path.read_text()
    path.write_text(text.replace("ring 12 0.224000", "ring 12 zero"))
    with pytest.raises(MeasureError):
        modelfile.read(path)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("ring 63")))
    with pytest.raises(MeasureError):
        modelfile.read(path)
    path.write_text(text.replace("ring  5 0.350000", "ring  5 0.150000"))
    with pytest.raises(MeasureError):
        modelfile.read(path)
    lone = [line for line in text.splitlines() if not line.startswith("ring  9 ") or "0.500000" in line]
    path.write_text("\n".join(lone))
    with pytest.raises(MeasureError):
        modelfile.read(path)


# ------------------------------------------------------------------------------
# Lock times of the model with the logic
# ------------------------------------------------------------------------------

FAKE_RUN = """import sys
mode = sys.argv[sys.argv.index("--mode") + 1]
if mode in {unlocked!r}:
    print("run_model failed: timing bench: cold start: cal_fail", file=sys.stderr)
    sys.exit(1)
if mode in {broken!r}:
    print("run_model failed: iverilog for timing_bench failed", file=sys.stderr)
    sys.exit(1)
print("cold_start_us = " + str(8.0 + int(mode)))
print("relock_us = 8.5")
print("mode_change_us = " + str(9.0 - int(mode)))
"""


def fake_runs(tmp_path, monkeypatch, unlocked=(), broken=()):
    script = tmp_path / "run_model.py"
    script.write_text(FAKE_RUN.format(unlocked=set(unlocked), broken=set(broken)))
    monkeypatch.setattr(model, "RUN_MODEL", script)
    params = tmp_path / "model_tt.params"
    params.write_text("")
    return params


def test_model_lock_times_take_the_longest_mode(tmp_path, monkeypatch, capsys):
    assert model.run_model(fake_runs(tmp_path, monkeypatch)) == 0
    out = capsys.readouterr().out
    assert "cold_start_us = 10.000" in out
    assert "mode_change_us = 9.000" in out
    assert "model_unlocked_modes = 0" in out


def test_a_mode_without_lock_leaves_the_times_out(tmp_path, monkeypatch, capsys):
    assert model.run_model(fake_runs(tmp_path, monkeypatch, unlocked={"1"})) == 0
    out = capsys.readouterr().out
    assert "model_unlocked_modes = 1" in out
    assert "cold_start_us =" not in out
    assert "cold_start_us_mode2 = 10.000" in out


def test_a_model_run_that_breaks_fails_the_bench(tmp_path, monkeypatch):
    assert model.run_model(fake_runs(tmp_path, monkeypatch, broken={"2"})) == 1


def lock_with_ring(capacitance, vctrl=0.37, period=250e-12):
    """A lock run's data with the ring drawing CAPACITANCE from the vctrl steps."""
    levels = [vctrl - model.SLOPE_STEP, vctrl + model.SLOPE_STEP, vctrl]
    _, windows, stop = model.segment_plan(levels, 1 / period)
    time = np.arange(0, stop, 0.25e-12)
    level = np.full_like(time, levels[0])
    for end, (before, after) in zip([w[1] for w in windows[:-1]], zip(levels, levels[1:])):
        level += (after - before) * 0.5 * (1 + np.tanh((time - end) / model.STEP_EDGE))
    phase = 2 * np.pi * time / period
    data = {"time": time, f"v({noisesim.ring_node('r0')})": 0.35 + 0.3 * np.sin(phase),
            f"v({noisesim.ring_node('r4')})": 0.35 - 0.3 * np.sin(phase),
            ringsim.SENSED: capacitance * np.gradient(level, time) + 5e-6 * np.sin(8 * phase)}
    return {"vctrl": vctrl, "data": data, "levels": levels, "windows": windows}


def test_vctrl_loads_add_the_ring_to_the_admittance_in_each_mode(monkeypatch, tmp_path):
    r, c1, c2 = 15.21e3, 5.695e-12, 293.6e-15
    freq = np.geomspace(1e4, 1e10, 61)
    s = 2j * np.pi * freq
    # the pump and follower add 1.5 fF in mode 0 and 3 fF in mode 2
    extra = {0: 1.5e-15, 2: 3e-15}
    monkeypatch.setattr(model.budget, "run_all", lambda folder, decks: {name: tmp_path / name for name in decks})
    monkeypatch.setattr(model.vload, "admittance_run",
                        lambda corner, folder, vctrl, code, name: folder / f"{name}.dat")
    monkeypatch.setattr(model.vload, "read_admittance",
                        lambda path: (freq, s * (c2 + extra[int(path.stem[-1])]) + s * c1 / (1 + s * r * c1)))
    monkeypatch.setattr(model.vload, "read_feedback_delay",
                        lambda path, vdd: ((60e-12, 45e-12) if path.stem.endswith("0") else (70e-12, 50e-12)))
    corner = spice.locked_corners()["tt"]
    locks = {0: lock_with_ring(12e-15), 2: lock_with_ring(20e-15, 0.33)}
    loads = model.vctrl_loads(corner, tmp_path, (r, c1, c2), locks, {0: 32, 2: 30}, {0: 41, 2: 27})
    assert loads[0]["ring"] == pytest.approx(12e-15, rel=0.01)
    assert loads[2]["ring"] == pytest.approx(20e-15, rel=0.01)
    assert loads[0]["extra"] == pytest.approx(13.5e-15, rel=0.02)
    assert loads[2]["extra"] == pytest.approx(23e-15, rel=0.02)
    assert loads[2]["filter"][:2] == pytest.approx((r, c1), rel=0.01)
    assert (loads[0]["delay"], loads[2]["delay"]) == (60e-12, 70e-12)
    # a lock run without the source current fails
    del locks[2]["data"][ringsim.SENSED]
    with pytest.raises(MeasureError):
        model.vctrl_loads(corner, tmp_path, (r, c1, c2), locks, {0: 32, 2: 30}, {0: 41, 2: 27})


def test_counted_gain_ratio_is_the_counted_slope_over_the_local_one():
    counted = 71 * 16 * 250e6 / 384 / (0.36 * 0.7)
    assert model.counted_gain_ratio((420, 384, 349, 0.7), 16, -counted / 1.25) == pytest.approx(1.25, rel=1e-9)
    assert model.counted_gain_ratio((420, 384, 349, 0.7), 16, -counted * 1.25) == pytest.approx(0.8, rel=1e-9)
    # the lock point's slope, 77.5 counts, and not the chord of 80
    local = 77.5 * 16 * 250e6 / 384 / (0.36 * 0.7)
    assert model.counted_gain_ratio((434, 389, 354, 0.7), 16, -local) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(MeasureError):
        model.counted_gain_ratio((420, 384, 349, 0.7), 16, counted)
    with pytest.raises(MeasureError):
        model.counted_gain_ratio((384, 384, 384, 0.7), 16, -counted)
    with pytest.raises(MeasureError):
        model.counted_gain_ratio((420, 384, 349, 0.7), 16, float("nan"))


def test_check_slopes_read_the_local_slope_from_runs_of_their_own(monkeypatch, tmp_path):
    def law(vctrl):
        return 4e9 * np.exp(-3.0 * (vctrl - 0.35))

    names = []

    def stepped(corner, folder, name, band, levels, guess, *rest, **options):
        names.append(name)
        assert guess <= min(law(v) for v in levels)
        return [law(v) for v in levels], {}

    monkeypatch.setattr(model, "stepped_run", stepped)
    corner = spice.locked_corners()["tt"]
    locks = {(0, 41): {"vctrl": 0.37, "points": {0.35: law(0.35), 0.39: law(0.39), 0.37: law(0.37)}},
             (2, 30): {"vctrl": 0.33, "points": {0.31: law(0.31), 0.35: law(0.35), 0.33: law(0.33)}}}
    slopes = model.check_slopes(corner, tmp_path, {(0, 41): 41, (2, 30): 30}, locks)
    assert slopes[(0, 41)] == pytest.approx(-3.0 * law(0.37), rel=1e-3)
    assert slopes[(2, 30)] == pytest.approx(-3.0 * law(0.33), rel=1e-3)
    assert len(names) == 2 and all(name.startswith("check_") for name in names)

    # a ring that speeds up with vctrl fails
    monkeypatch.setattr(model, "stepped_run", lambda *args, **options: ([3.9e9, 4.1e9], {}))
    with pytest.raises(MeasureError):
        model.check_slopes(corner, tmp_path, {(0, 41): 41}, locks)
