# ==============================================================================
# test_phases_sensitivity.py   Variance shares and bench log of the sensitivity run
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from minocta.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("phases_sensitivity",
                                              ROOT / "scripts" / "phases_sensitivity.py")
sensitivity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sensitivity)


def moves(index, value):
    result = np.zeros(8)
    result[index] = value
    return result


# ------------------------------------------------------------------------------
# Variance shares
# ------------------------------------------------------------------------------

def test_row_variances_rotate_with_the_instance():
    variances = sensitivity.row_variances(moves(0, 1.0) + moves(1, -2.0), [0, 3])
    assert variances == pytest.approx([1, 4, 0, 1, 4, 0, 0, 0])


def test_shares_known_answer():
    entries = {
        "dts.n1": (moves(0, 0.3) - moves(7, 0.3), moves(0, 0.1), list(range(8))),
        "dts.n2": (moves(0, 0.4) - moves(7, 0.4), moves(0, 0.2), list(range(8))),
    }
    rows, spacing_sigma, duty_sigma = sensitivity.shares(entries)
    # 0.3 and 0.4 ps at two indices from eight instances: sqrt(2 (0.09 + 0.16))
    assert spacing_sigma == pytest.approx(np.sqrt(0.5))
    assert duty_sigma == pytest.approx(np.sqrt(0.05))
    assert rows[0][0] == "dts.n2"
    assert rows[0][1] == pytest.approx(0.4 * np.sqrt(2))
    assert rows[0][2] == pytest.approx(0.64)
    assert rows[0][4] == pytest.approx(0.8)
    assert rows[1][2] == pytest.approx(0.36)


def test_shares_pick_the_worst_index_in_both_orders():
    # Four ring instances cover only half the indices
    ring = (moves(0, 1.0), moves(4, 0.5), [0, 1, 2, 3])
    _, spacing_sigma, duty_sigma = sensitivity.shares({"ring_cell.nin1": ring})
    assert spacing_sigma == pytest.approx(1.0)
    assert duty_sigma == pytest.approx(0.5)

    low = (moves(0, 0.2), moves(0, 0.2), [0])
    high = (moves(5, 0.6), moves(5, 0.6), [0])
    for entries in ({"a": low, "b": high}, {"b": high, "a": low}):
        rows, spacing_sigma, _ = sensitivity.shares(entries)
        assert spacing_sigma == pytest.approx(0.6)
        assert [row[0] for row in rows] == ["b", "a"]
        assert rows[0][2] == pytest.approx(1.0)
        assert rows[1][2] == pytest.approx(0.0)


def test_shares_fail_on_missing_or_garbled_moves():
    with pytest.raises(MeasureError):
        sensitivity.shares({})
    with pytest.raises(MeasureError):
        sensitivity.shares({"a": (np.zeros(7), np.zeros(8), [0])})
    with pytest.raises(MeasureError):
        sensitivity.shares({"a": (moves(0, np.nan), np.zeros(8), [0])})
    with pytest.raises(MeasureError):
        sensitivity.shares({"a": (np.zeros(8), np.zeros(8), [])})


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def test_extreme_factor_known_answer():
    assert sensitivity.extreme_factor(1) == pytest.approx(0.6745, abs=1e-3)
    assert sensitivity.extreme_factor(240) == pytest.approx(2.98, abs=0.02)
    with pytest.raises(MeasureError):
        sensitivity.extreme_factor(0)


def test_predicted_range_takes_the_outer_nominal_in_both_orders():
    for nominal in ([31.0, 31.5], [31.5, 31.0]):
        assert sensitivity.predicted_range(nominal, 1.0, 3.0) == pytest.approx((28.0, 34.5))
    with pytest.raises(MeasureError):
        sensitivity.predicted_range([], 1.0, 3.0)
    with pytest.raises(MeasureError):
        sensitivity.predicted_range([31.0], -1.0, 3.0)


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def test_bench_samples_and_spread_known_answer():
    spacings, duties = sensitivity.bench_samples((CASES / "phases_bench_two_samples.log").read_text())
    assert spacings.shape == (2, 8)
    assert spacings[1, 7] == pytest.approx(30.5)
    assert duties[0, 0] == pytest.approx(49.0)
    sigma, low, high = sensitivity.spread(spacings)
    assert sigma == pytest.approx(0.75)
    assert (low, high) == pytest.approx((30.5, 32.0))


@pytest.mark.parametrize("text", [
    "",
    "spacing_ps = 31.0\n",
    "* sample 1000\n" + "spacing_ps = 31.0\n" * 8 + "duty_pct = 50.0\n" * 7,
    "* sample 1000\n" + "spacing_ps = 31.0\n" * 7 + "spacing_ps = x\n" + "duty_pct = 50.0\n" * 8,
    "* sample 1000\n" + "spacing_ps = 31.0 ps\n" * 8 + "duty_pct = 50.0\n" * 8,
])
def test_bench_samples_fail_on_missing_or_garbled_log(text):
    with pytest.raises(MeasureError):
        sensitivity.bench_samples(text)
