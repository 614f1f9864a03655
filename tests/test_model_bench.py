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
from minocta import calibration, modelfile, noisesim, phasenoise, pump, ringsim  # noqa: E402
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
    assert calibration.bracket({29: 58, 30: 61, 31: 63}, 31) == (30, 31)
    assert calibration.bracket({30: 60, 31: 66}, 31) == (30, 31)
    with pytest.raises(MeasureError):
        calibration.bracket({28: 58, 31: 63}, 31)


def test_keep_takes_the_nearer_count_and_the_higher_band_on_a_tie():
    assert calibration.keep({19: 62, 20: 65}, (19, 20)) == 20
    assert calibration.keep({19: 63, 20: 66}, (19, 20)) == 19
    assert calibration.keep({19: 63, 20: 65}, (19, 20)) == 20


def test_gain_counts_and_code_of_the_contract_example():
    low, high, delta = calibration.gain_counts(4.125e9, 3.875e9, 16)
    assert (low, high, delta) == (1056, 992, 64)
    assert calibration.pump_code(delta) == (32, 32.0)
    assert calibration.pump_code(100)[0] == 20
    assert calibration.pump_code(2)[0] == 63
    assert calibration.pump_code(5000)[0] == 1
    with pytest.raises(MeasureError):
        calibration.pump_code(0)


def test_gain_counts_fail_when_the_target_is_not_bracketed():
    with pytest.raises(MeasureError):
        calibration.gain_counts(4.3e9, 4.01e9, 16)
    with pytest.raises(MeasureError):
        calibration.gain_counts(3.875e9, 4.125e9, 16)


def test_counted_slope_holds_icp_kvco_over_n_in_every_mode():
    products = []
    for divide in (16, 14, 12):
        for delta in (40, 64, 100):
            code = 16 * 128 / delta
            products.append(code * calibration.counted_slope(delta, divide, 0.7) / divide)
    assert np.allclose(products, products[0])
    # 64 counts of 1024 at 0.36 vdd is 4.0 GHz * 64/1024 over 0.252 V
    assert calibration.counted_slope(64, 16, 0.7) == pytest.approx(250e6 / 0.252, rel=1e-9)


# ------------------------------------------------------------------------------
# Trim factors and worst figures
# ------------------------------------------------------------------------------

def test_gain_cases_span_the_budgeted_product():
    ranges = calibration.factor_ranges({})
    cases = calibration.gain_cases(ranges)
    assert cases[0] == pytest.approx(0.9 * 0.95 * 0.97 * 0.985 * 0.97)
    assert cases[-1] == pytest.approx(1.1 * 1.05 * 1.03 * 1.015 * 1.03)
    assert 0.79 < cases[0] < 0.80 and 1.24 < cases[-1] < 1.25


def test_a_measured_factor_outside_the_budget_widens_its_range():
    ranges = calibration.factor_ranges({"rounding": 0.976, "local_gain": [1.0, 1.2]})
    assert ranges["rounding"] == (0.976, 1.015)
    assert ranges["local_gain"] == (0.9, 1.2)
    with pytest.raises(MeasureError):
        calibration.factor_ranges({"count_error": -1.0})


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
    r, c1, c2 = model.loopmodel.filter_values(8e6, 20e-6, 1.0e9 * 0.25 / 0.252, 16)
    counts = (1056, 992, 64, 0.7)
    slope = calibration.counted_slope(64, 16, 0.7)
    nominal, cases, measured, _ = model.trimmed_loop(0, counts, 20e-6, 20e-6 / 32, -slope, (r, c1, c2), 0.0)
    assert measured["local_gain"] == pytest.approx(1.0)
    assert measured["rounding"] == pytest.approx(1.0)
    # no sampling lag at t_ref = 4 ns is left out, so the crossover moves a little
    assert nominal.crossover() == pytest.approx(8e6, rel=0.05)
    crossovers = [fc for fc, _ in cases]
    assert min(crossovers) < 0.85 * 8e6 and max(crossovers) > 1.18 * 8e6
    # a doubled pump current doubles the gain
    doubled, _, _, _ = model.trimmed_loop(0, counts, 40e-6, 20e-6 / 32, -slope, (r, c1, c2), 0.0)
    assert doubled.crossover() > 1.6 * nominal.crossover()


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
    starts, windows, stop = model.segment_plan([(0.3, 0.15), (0.35, 0.15), (0.4, 0.15)], 4e9, hold=2)
    period = 250e-12
    assert starts == pytest.approx([0, 3.9 * period, 6.8 * period])
    assert [w[1] for w in windows] == pytest.approx([3.9 * period, 6.8 * period, 9.7 * period])
    assert all(end - start == pytest.approx(2.1 * period) for start, end in windows)
    assert stop == pytest.approx(11.7 * period)


def test_stepped_expression_reaches_each_level():
    text = noisesim.stepped(0.3, [(1e-9, 0.35), (2e-9, 0.25)])

    def value(t):
        return eval(text.replace("tanh", "np.tanh").replace("time", repr(t)))
    assert value(0.0) == pytest.approx(0.3, abs=1e-9)
    assert value(1.5e-9) == pytest.approx(0.35, abs=1e-9)
    assert value(3e-9) == pytest.approx(0.25, abs=1e-9)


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
    return 1 / (500e-12 - 12e-12 * band) * (1 - 0.4 * (level - 0.35))


def test_period_line_interpolates_and_extends_the_period():
    assert modelfile.period_line([10, 20], [2e9, 4e9], 15) == pytest.approx(1 / 375e-12)
    assert modelfile.period_line([10, 20], [2e9, 4e9], 0) == pytest.approx(1 / 750e-12)
    assert modelfile.period_line([10, 20], [2e9, 4e9], 25) == pytest.approx(8e9)
    with pytest.raises(MeasureError):
        modelfile.period_line([10, 20], [2e9, 4e9], 30)
    with pytest.raises(MeasureError):
        modelfile.period_line([20, 10], [2e9, 4e9], 15)


def test_bank_fit_is_exact_for_a_linear_period_bank():
    measured = {b: {0.35: bank(b, 0.35)} for b in (0, 16, 19, 20, 31)}
    for b in (19, 20):
        measured[b].update({v: bank(b, v) for v in LEVELS})
    table, complete = modelfile.fit_bank(measured, LEVELS, 0.35, 32)
    expected = np.array([[bank(b, v) for v in LEVELS] for b in range(32)])
    assert table == pytest.approx(expected, rel=1e-9)
    assert complete == {19, 20}


def test_bank_fit_rejects_missing_or_bad_points():
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}}, LEVELS, 0.35, 32)
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}, 4: {0.224: 3e9}}, LEVELS, 0.35, 32)
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}, 4: {0.35: -1.0}}, LEVELS, 0.35, 32)
    with pytest.raises(MeasureError):
        modelfile.fit_bank({3: {0.35: 3e9}, 4: {0.35: 3.1e9}}, LEVELS[::-1], 0.35, 32)


def test_codes_put_bands_on_even_codes_and_halves_between():
    table = np.array([[1e9 * 1.04 ** b] for b in range(32)])
    codes = modelfile.codes_from_bands(table)
    assert codes.shape == (64, 1)
    assert codes[40, 0] == pytest.approx(table[20, 0])
    assert codes[41, 0] == pytest.approx(1e9 * 1.04 ** 20.5)
    assert codes[63, 0] == pytest.approx(1e9 * 1.04 ** 31.5)
    with pytest.raises(MeasureError):
        modelfile.codes_from_bands(table[:16])


def scalars():
    return {"vdd": 0.7, "fref_hz": 250e6, "filter_r": 37.47e3, "filter_c1": 1.698e-12, "filter_c2": 87.5e-15,
            "icp_unit_a": 0.625e-6, "pump_offset_s": 2e-12, "pfd_reset_s": 44e-12, "preset_low_v": 0.224,
            "preset_mid_v": 0.35, "preset_high_v": 0.476}


def test_parameter_file_reads_back(tmp_path):
    codes = np.array([[bank(b / 2, v) for v in LEVELS] for b in range(64)])
    path = tmp_path / "model.params"
    modelfile.write(path, scalars(), LEVELS, codes, ["test table"])
    values, ring = modelfile.read(path)
    assert values["filter_r"] == pytest.approx(37.47e3)
    assert values["pump_offset_s"] == pytest.approx(2e-12)
    assert [v for v, _ in ring[63]] == pytest.approx(LEVELS)
    assert ring[40][2][1] == pytest.approx(bank(20, 0.35), rel=1e-6)
    lines = path.read_text().splitlines()
    assert lines[1].split() == ["vdd", "0.7"]


def test_parameter_file_missing_or_garbled_fails(tmp_path):
    codes = np.ones((64, len(LEVELS))) * 4e9
    incomplete = scalars()
    del incomplete["icp_unit_a"]
    with pytest.raises(MeasureError):
        modelfile.write(tmp_path / "a.params", incomplete, LEVELS, codes, [])
    path = tmp_path / "b.params"
    modelfile.write(path, scalars(), LEVELS, codes, [])
    path.write_text(path.read_text().replace("ring 12 0.2240", "ring 12 zero"))
    with pytest.raises(MeasureError):
        modelfile.read(path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("ring 63")))
    with pytest.raises(MeasureError):
        modelfile.read(path)
