# ==============================================================================
# test_bands.py   Coverage, overlap and shape of bands
# ==============================================================================

import pytest

from minocta import bands
from minocta.measure import MeasureError

GHZ = 1e9


def test_coverage_unbroken_and_broken():
    edges = {0: (2.8 * GHZ, 3.3 * GHZ), 1: (3.2 * GHZ, 3.7 * GHZ), 2: (3.6 * GHZ, 4.3 * GHZ)}
    assert bands.coverage(edges, 4.0 * GHZ) == (2.8 * GHZ, 4.3 * GHZ)
    edges[1] = (3.35 * GHZ, 3.7 * GHZ)
    low, high = bands.coverage(edges, 4.0 * GHZ)
    assert (low, high) == (3.35 * GHZ, 4.3 * GHZ)


def test_overlap_known_and_either_order():
    edges = {0: (3.0 * GHZ, 3.5 * GHZ), 1: (3.4 * GHZ, 4.4 * GHZ)}
    # 0.1 GHz overlap of a 0.5 GHz narrower span
    assert bands.least_overlap(edges) == pytest.approx(20.0)
    edges[2] = (4.3 * GHZ, 4.5 * GHZ)
    assert bands.least_overlap(edges) == pytest.approx(20.0)
    edges[0] = (3.0 * GHZ, 3.9 * GHZ)
    # pairs now overlap by 50% and 50%; narrow the second pair to 25%
    edges[2] = (4.35 * GHZ, 4.55 * GHZ)
    assert bands.least_overlap(edges) == pytest.approx(25.0)
    swapped = {0: edges[2], 1: edges[1], 2: edges[0]}
    assert bands.least_overlap(swapped) == pytest.approx(25.0)


def test_gap_is_negative():
    edges = {0: (3.0 * GHZ, 3.5 * GHZ), 1: (3.6 * GHZ, 4.1 * GHZ)}
    assert bands.least_overlap(edges) == pytest.approx(-20.0)


def test_shape_known_answer():
    levels = [0.2, 0.3, 0.4, 0.5]
    freqs = [4.4 * GHZ, 4.2 * GHZ, 4.0 * GHZ, 3.9 * GHZ]
    shape = bands.band_shape(levels, freqs, middle_index=2)
    assert shape["gain_ratio"] == pytest.approx(2.0)
    assert shape["reach_above_pct"] == pytest.approx(10.0)
    assert shape["reach_below_pct"] == pytest.approx(2.5)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        bands.least_overlap({0: (3.0 * GHZ, 3.5 * GHZ)})
    with pytest.raises(MeasureError):
        bands.coverage({0: (3.5 * GHZ, 3.0 * GHZ)}, 4 * GHZ)
    with pytest.raises(MeasureError):
        bands.band_shape([0.2, 0.3], [1.0, 2.0], 1)
    with pytest.raises(MeasureError):
        bands.coverage({}, 4 * GHZ)
