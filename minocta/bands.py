# ==============================================================================
# bands.py   Band coverage, overlap and tuning-curve shape
# ==============================================================================
"""Figures of a set of bands, each given as (lowest, highest) frequency."""

import numpy as np

from minocta.measure import MeasureError


def _checked(edges):
    if not edges:
        raise MeasureError("no bands")
    for band, (low, high) in edges.items():
        if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high < low:
            raise MeasureError(f"band {band}: bad range {low}..{high}")
    return edges


def coverage(edges, anchor):
    """Unbroken frequency range covered by the bands, around ANCHOR.

    The bands' ranges are merged; the merged range that holds ANCHOR is
    returned, or the widest in log frequency if none does.
    """
    spans = sorted(_checked(edges).values())
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= anchor <= high:
            return low, high
    low, high = max(merged, key=lambda span: np.log(span[1] / span[0]))
    return low, high


def least_overlap(edges):
    """Least overlap of adjacent bands, in % of the narrower band's span.

    Adjacent means adjacent codes.  Bands that do not touch give a negative
    overlap: the gap in % of the narrower span.
    """
    _checked(edges)
    bands = sorted(edges)
    if len(bands) < 2:
        raise MeasureError("need two or more bands for an overlap")
    worst = np.inf
    for first, second in zip(bands, bands[1:]):
        (low1, high1), (low2, high2) = edges[first], edges[second]
        narrower = min(high1 - low1, high2 - low2)
        if narrower <= 0:
            raise MeasureError(f"bands {first} and {second}: zero span")
        overlap = min(high1, high2) - max(low1, low2)
        worst = min(worst, 100.0 * overlap / narrower)
    return float(worst)


def band_shape(levels, freqs, middle_index):
    """Gain ratio over the window and reach above and below the middle level.

    The gain of each segment is |df/dv|; the ratio is the largest over the
    smallest.  Reach above is how far the frequency rises above its value at
    the middle level, in %, and reach below how far it falls.
    """
    levels = np.asarray(levels, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if levels.size < 3 or levels.shape != freqs.shape or not 0 < middle_index < levels.size - 1:
        raise MeasureError("need three or more levels with the middle inside")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise")
    gains = np.abs(np.diff(freqs) / np.diff(levels))
    if np.any(gains <= 0):
        raise MeasureError("flat segment in the tuning curve")
    middle = freqs[middle_index]
    return {"gain_ratio": float(gains.max() / gains.min()),
            "reach_above_pct": float(100.0 * (freqs.max() / middle - 1)),
            "reach_below_pct": float(100.0 * (1 - freqs.min() / middle))}
