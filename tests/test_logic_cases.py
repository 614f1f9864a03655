# ==============================================================================
# test_logic_cases.py   Bands and codes the logic can end on
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from minocta import calibration, spice  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402

TOP = 63


def reversed_dict(counts):
    return dict(reversed(list(counts.items())))


# ------------------------------------------------------------------------------
# Readings and band set
# ------------------------------------------------------------------------------

def test_a_count_reads_as_itself_or_one_more():
    assert calibration.readings(64) == (64, 65)
    assert calibration.readings(0) == (0, 1)
    for garbled in (63.5, "64", None, -1, True):
        with pytest.raises(MeasureError):
            calibration.readings(garbled)


def test_a_pair_one_either_side_of_the_target_keeps_either_band():
    search = {29: 62, 30: 63, 31: 65, 40: 90}
    bracket = {29: 124, 30: 127, 31: 129, 40: 180}
    for order in (search, reversed_dict(search)):
        assert calibration.kept_bands(order, bracket, TOP) == ([30, 31], False)
        assert calibration.kept_bands(order, reversed_dict(bracket), TOP) == ([30, 31], False)


def test_the_sum_of_the_pair_decides_whether_both_bands_can_be_kept():
    # 126 and 130 tie at the bench's count and keep 31, but 127 against 130 keeps 30
    search = {30: 63, 31: 65}
    assert calibration.kept_bands(search, {30: 126, 31: 130}, TOP) == ([30, 31], False)
    assert calibration.kept_bands(search, {30: 125, 31: 129}, TOP) == ([31], False)
    assert calibration.kept_bands(search, {30: 126, 31: 131}, TOP) == ([30], False)


def test_the_slow_cold_pair_keeps_the_lower_band_at_every_reading():
    mid = {43: 3.492e9, 44: 3.594e9}
    search = {band: calibration.count(f, 14, calibration.SEARCH_CYCLES) for band, f in mid.items()}
    bracket = model.pair_counts(mid, 14)
    assert (search, bracket) == ({43: 63, 44: 65}, {43: 127, 44: 131})
    assert calibration.kept_bands(search, bracket, TOP) == ([43], False)


def test_a_band_counting_the_target_can_end_the_search_below_it():
    search = {32: 50, 39: 62, 40: 64, 41: 66}
    bracket = {32: 100, 39: 125, 40: 129, 41: 133}
    assert calibration.search_ends(search, TOP) == [39, 40]
    assert calibration.kept_bands(search, bracket, TOP) == ([40], False)
    with pytest.raises(calibration.Uncounted) as missing:
        calibration.kept_bands({32: 50, 40: 64, 41: 66}, bracket, TOP)
    assert missing.value.band == 39
    del bracket[39]
    with pytest.raises(MeasureError, match="band 39"):
        calibration.kept_bands(search, bracket, TOP)


def test_the_top_band_and_band_zero_fail_on_the_bracket_count():
    assert calibration.kept_bands({62: 63, 63: 64}, {62: 127, 63: 129}, TOP) == ([62, 63], False)
    # band 63 counts 64 in the search but can read 127 over the pair's window
    assert calibration.kept_bands({62: 63, 63: 64}, {62: 126, 63: 127}, TOP) == ([63], True)
    assert calibration.kept_bands({62: 61, 63: 62}, {62: 123, 63: 125}, TOP) == ([], True)
    assert calibration.kept_bands({0: 64, 1: 66}, {0: 128, 1: 133}, TOP) == ([0], True)


def test_garbled_band_counts_fail():
    with pytest.raises(MeasureError):
        calibration.kept_bands({30: 63, 31: 65.0}, {30: 127, 31: 130}, TOP)
    with pytest.raises(MeasureError):
        calibration.kept_bands({30: 63, 31: 65}, {30: 127, 31: 130.0}, TOP)
    with pytest.raises(MeasureError):
        calibration.kept_bands({30: 66, 31: 63}, {30: 132, 31: 126}, TOP)
    with pytest.raises(MeasureError):
        calibration.kept_bands({}, {}, TOP)


def test_pair_counts_over_the_search_window_fail():
    search = {30: 63, 31: 65}
    with pytest.raises(MeasureError, match="over 128"):
        calibration.kept_bands(search, search, TOP)
    with pytest.raises(MeasureError, match="over 128"):
        calibration.kept_bands(search, {30: 127, 31: 2 * 65 + 3}, TOP)
    assert calibration.kept_bands(search, {30: 2 * 63 - 1, 31: 2 * 65 + 2}, TOP) == ([30], False)


# ------------------------------------------------------------------------------
# Gain readings and codes
# ------------------------------------------------------------------------------

def test_gain_readings_give_every_code():
    # At the target in the middle the chord rules: 70 and 71 round to 33 and 32
    outcomes, failing = calibration.gain_outcomes(420, 384, 349)
    assert not failing and len(outcomes) == 8
    assert ((420, 384, 349), 32) in outcomes and ((420, 384, 350), 33) in outcomes
    assert ((421, 384, 349), 32) in outcomes
    # 385 in the middle: no curvature at 420 and 350, and 2280 x 71 / 5045 = 32.09 at 420 and 349
    assert ((420, 385, 350), 33) in outcomes and ((420, 385, 349), 32) in outcomes
    assert {code for _, code in outcomes} == {32, 33}


def test_a_reading_that_fails_calibration_is_left_out():
    outcomes, failing = calibration.gain_outcomes(384, 384, 313)
    assert failing
    assert outcomes == [((385, 384, 313), 32), ((385, 384, 314), 32), ((385, 385, 313), 30), ((385, 385, 314), 30)]
    with pytest.raises(MeasureError):
        calibration.gain_outcomes(383, 384, 300)
    for garbled in ((420.0, 384, 349), (420, None, 349), (420, 384, "349")):
        with pytest.raises(MeasureError):
            calibration.gain_outcomes(*garbled)


def test_logic_cases_list_each_band_and_code(capsys):
    presets = (0.224, 0.35, 0.476)
    scale = 16 * 250e6 / 384
    # counts of 420, 384 and 349 in mode 0 in band 31, 430, 384 and 358 in band 30
    curves = {31: {presets[0]: 420.5 * scale, presets[1]: 384.5 * scale, presets[2]: 349.5 * scale},
              30: {presets[0]: 430.5 * scale, presets[1]: 384.5 * scale, presets[2]: 358.5 * scale}}
    cases = model.logic_cases(curves, presets, 0, [30, 31], 0.7)
    assert len(cases) == 16
    assert {(case["band"], case["code"]) for case in cases} == {(30, 31), (30, 32), (30, 33), (31, 32), (31, 33)}
    assert {"band": 30, "code": 31, "counts": (431, 384, 358, 0.7)} in cases
    assert {"band": 30, "code": 33, "counts": (430, 385, 359, 0.7)} in cases
    assert {"band": 31, "code": 32, "counts": (420, 384, 349, 0.7)} in cases
    curves[30][presets[0]] = 380 * scale
    with pytest.raises(MeasureError, match="band 30"):
        model.logic_cases(curves, presets, 0, [30, 31], 0.7)


# ------------------------------------------------------------------------------
# Worst case and its label
# ------------------------------------------------------------------------------

def test_worst_cases_in_both_orders():
    cases = [((0, 41, 32), 6.5e6, 57.0), ((2, 30, 31), 9.0e6, 56.0), ((1, 36, 31), 7.0e6, 58.0)]
    for order in (cases, cases[::-1]):
        worst = calibration.worst_cases(order)
        assert worst["low"] == (6.5e6, (0, 41, 32))
        assert worst["high"] == (9.0e6, (2, 30, 31))
        assert worst["margin"] == (56.0, (2, 30, 31))
    with pytest.raises(MeasureError):
        calibration.worst_cases([])
    with pytest.raises(MeasureError):
        calibration.worst_cases([((0, 41, 32), float("nan"), 57.0)])


# ------------------------------------------------------------------------------
# Search runs and the model's cold start
# ------------------------------------------------------------------------------

def test_every_case_search_counts_the_band_below_a_target_count(monkeypatch, tmp_path):
    calls = []

    def run(corner, folder, name, band, levels, guess, *rest):
        calls.append(band)
        return [1 / (500e-12 - 6e-12 * band) for _ in levels], {}
    monkeypatch.setattr(model, "stepped_run", run)
    corner = spice.locked_corners()["tt"]
    presets = (0.224, 0.35, 0.476)
    mid, pairs = model.search_bands(corner, tmp_path, presets, (42, 43), modes=(0,))
    assert pairs[0] == (42, 43) and sorted(mid) == [32, 42, 43, 63]
    # band 42 counts 64 in mode 0, so the search can end on band 41 as well
    mid, pairs = model.search_bands(corner, tmp_path, presets, (42, 43), modes=(0,), every_case=True)
    assert pairs[0] == (42, 43) and sorted(mid) == [32, 41, 42, 43, 63]
    counts = {band: calibration.count(frequency, 16, 64) for band, frequency in mid.items()}
    assert calibration.kept_bands(counts, model.pair_counts(mid, 16), TOP) == ([42], False)


FAKE_COLD_START = """import sys
mode = sys.argv[sys.argv.index("--mode") + 1]
print("* cold start: band {band}, icp {code}, vctrl 0.3700 V")
print("* mode change from " + mode + " to 1: band 36, icp 31")
print("cold_start_us = 8.0")
print("relock_us = 8.5")
print("mode_change_us = 8.2")
"""


def cold_start_run(tmp_path, monkeypatch, band, code, line=True):
    script = tmp_path / "run_model.py"
    text = FAKE_COLD_START.format(band=band, code=code)
    if not line:
        text = "\n".join(row for row in text.splitlines() if "cold start:" not in row)
    script.write_text(text)
    monkeypatch.setattr(model, "RUN_MODEL", script)
    params = tmp_path / "model_tt.params"
    params.write_text("")
    return params


def test_a_cold_start_inside_the_cases_passes(tmp_path, monkeypatch, capsys):
    allowed = {mode: {(41, 32), (40, 33)} for mode in (0, 1, 2)}
    assert model.run_model(cold_start_run(tmp_path, monkeypatch, 40, 33), allowed) == 0
    out = capsys.readouterr().out
    assert "cold_start_band_mode2 = 40" in out and "cold_start_code_mode2 = 33" in out


def test_a_cold_start_outside_the_cases_fails(tmp_path, monkeypatch, capsys):
    allowed = {mode: {(41, 32)} for mode in (0, 1, 2)}
    assert model.run_model(cold_start_run(tmp_path, monkeypatch, 41, 31), allowed) == 1
    assert "outside the logic's cases" in capsys.readouterr().err
    assert model.run_model(cold_start_run(tmp_path, monkeypatch, 41, 32, line=False), allowed) == 1
