# ==============================================================================
# test_pfdcp_figures.py   Known answers for the pfdcp bench's static phase error
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pfdcp  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402

PS = 1e-12
CURRENTS = (20e-6, 20e-6)
# Nominal path skews a level, 2, 1 and 3 ps over the first guess
SKEWS = [27 * PS, 26 * PS, 28 * PS]


def result(at_pfd_ps):
    """run_sample's result for zero-charge offsets AT_PFD_PS at the PFD inputs."""
    zeros = [value * PS + pfdcp.FB_SKEW - skew for value, skew in zip(at_pfd_ps, SKEWS)]
    return zeros, CURRENTS, SKEWS


def test_static_error_takes_the_worst_sample_in_a_later_seed():
    nominal = result([0.5, -0.5, 1.0])
    samples = [result([3, -1, 3.5]), result([-1, 3, 4]), result([-6, 1, 2]), result([2, 2, -2])]
    static = pfdcp.static_errors([nominal, *samples])
    assert np.array(static["nominal"]) / PS == pytest.approx([0.5, -0.5, 1.0])
    assert static["worst"] / PS == pytest.approx(6.0)
    assert static["worst_seed"] == 2
    values = np.array([3, -1, 3.5, -1, 3, 4, -6, 1, 2, 2, 2, -2])
    assert static["sigma"] / PS == pytest.approx(np.std(values))


def test_static_error_of_unequal_samples_in_both_orders():
    early, late = result([-7, 1, 1]), result([1, 5, 1])
    first = pfdcp.static_errors([result([0, 0, 0]), early, late])
    second = pfdcp.static_errors([result([0, 0, 0]), late, early])
    assert first["worst"] / PS == pytest.approx(7.0)
    assert second["worst"] == first["worst"]
    assert (first["worst_seed"], second["worst_seed"]) == (0, 1)
    late = pfdcp.static_errors([result([0, 0, 0]), result([1, 5, 1]), result([1, 1, 4])])
    assert late["worst"] / PS == pytest.approx(5.0)


def test_static_error_without_samples_or_with_a_garbled_one_fails():
    nominal = result([0, 0, 0])
    with pytest.raises(MeasureError):
        pfdcp.static_errors([nominal])
    with pytest.raises(MeasureError):
        pfdcp.static_errors([nominal, result([1, float("nan"), 1])])
    zeros, currents, skews = result([1, 2, 3])
    with pytest.raises(MeasureError):
        pfdcp.static_errors([nominal, (zeros[:2], currents, skews)])
