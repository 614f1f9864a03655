# ==============================================================================
# calibration.py   Band search, gain counts and pump trim of minocta_ctrl
# ==============================================================================
"""The logic's counting and trim rules, applied to measured frequencies.

A window count is the number of feedback edges in a window of reference
cycles.  count() gives the whole number of feedback periods that fit the
window, as a first sample on a feedback edge would read it.  The Gray
counter is sampled on the falling reference edge at whatever phase of the
feedback clock the window starts, so the logic reads that count or one more
(readings()).  Every count of the search, the bracketing pair and the gain
windows is taken either way, and kept_bands() and gain_outcomes() give every
band and code the logic can end on.  The search counts over SEARCH_CYCLES,
the bracketing pair again over BRACKET_CYCLES, and the gain trim counts the
kept band over GAIN_CYCLES at the middle, the low and the high preset.
"""

import itertools

import numpy as np

from minocta.measure import MeasureError

F_REF = 250e6
SEARCH_CYCLES = 64
BRACKET_CYCLES = 128
GAIN_CYCLES = 384
GAIN_TARGET = 190
# 16 over the 512-cycle windows the gain target was set for
GAIN_SCALE = 12
CODE_LIMITS = (1, 63)
PRESET_SPAN = 0.36                      # high minus low preset, in vdd

# Trim factors as (low, high), multiplying the loop gain
TRIM_FACTORS = {
    "local_gain":   (0.90, 1.10),
    # The code-32 pump current over mismatch samples, 2.58 sigma either
    # side; the model bench widens it with the sigma it measures
    "pump_current": (0.92, 1.08),
    "rounding":     (0.985, 1.015),
    "count_error":  (0.97, 1.03),
    # The pump's charge slope within 8 ps of its zero against its DC
    # current; the loop bench prints it as pump_slope_at_lock
    "pump_slope":   (0.92, 1.00),
}


def count(frequency, divide, cycles, f_ref=F_REF):
    """Feedback edges of an oscillator at FREQUENCY in CYCLES reference cycles."""
    if not np.isfinite(frequency) or frequency < 0 or divide <= 0 or cycles <= 0:
        raise MeasureError(f"no count for {frequency} Hz, N {divide}, {cycles} cycles")
    return int(np.floor(frequency / divide * cycles / f_ref + 1e-9))


def bracket(mid_counts, top=None):
    """Band pair that the binary search leaves for a monotonic bank.

    MID_COUNTS maps band -> count at the middle preset over SEARCH_CYCLES.
    The search ends on the fastest band that counts SEARCH_CYCLES or less,
    paired with the next band up, or with the band below when it is TOP.
    Returns (lower, upper), or raises when the counts given do not settle
    the pair.
    """
    if not mid_counts:
        raise MeasureError("no band counts")
    bands = sorted(mid_counts)
    counts = [mid_counts[b] for b in bands]
    if any(later < earlier for earlier, later in zip(counts, counts[1:])):
        raise MeasureError("band counts do not rise with the band")
    slow = [b for b in bands if mid_counts[b] <= SEARCH_CYCLES]
    if not slow:
        raise MeasureError(f"band {bands[0]} already counts over {SEARCH_CYCLES}")
    lower = max(slow)

    # A search that ends on the top band measures it with the band below
    if top is not None and lower == top:
        lower = top - 1
        if lower not in mid_counts:
            raise MeasureError(f"band {lower} not counted")
        return lower, top
    if lower + 1 not in mid_counts:
        raise MeasureError(f"band {lower + 1} not counted")
    return lower, lower + 1


def whole(counted):
    """COUNTED as an int, or raises when it is no whole number of feedback edges."""
    if isinstance(counted, bool) or not isinstance(counted, (int, np.integer)) or counted < 0:
        raise MeasureError(f"count {counted!r} is not a whole number of feedback edges")
    return int(counted)


def readings(counted):
    """Counts the logic can read in a window where count() gives COUNTED."""
    counted = whole(counted)
    return counted, counted + 1


class Uncounted(MeasureError):
    """A band whose middle-preset count the band set needs."""

    def __init__(self, band):
        super().__init__(f"band {band} not counted")
        self.band = band


def search_ends(mid_counts, top):
    """Every band the six-step search can end on.

    The search ends on a band that read SEARCH_CYCLES or less with the band
    above it read over, so a band counting SEARCH_CYCLES exactly can read one
    more and end the search on the band below.  Raises Uncounted for a band
    that must be counted first.
    """
    lower, _ = bracket(mid_counts, top)
    if lower == top - 1 and mid_counts[top] <= SEARCH_CYCLES:
        lower = top
    ends = [lower]
    while ends[-1] > 0 and mid_counts[ends[-1]] == SEARCH_CYCLES:
        below = ends[-1] - 1
        if below not in mid_counts:
            raise Uncounted(below)
        ends.append(below)
    return sorted(ends)


def pair_count(search_counts, pair_counts, band):
    """Count of BAND over BRACKET_CYCLES, checked against its search count.

    Both counts come from one frequency, so the pair's count lies within a
    count of the search count scaled to the longer window.
    """
    if band not in pair_counts:
        raise MeasureError(f"band {band} has no count over {BRACKET_CYCLES} cycles")
    counted, searched = whole(pair_counts[band]), whole(search_counts[band])
    scale = BRACKET_CYCLES // SEARCH_CYCLES
    if not scale * searched - 1 <= counted <= scale * (searched + 1):
        raise MeasureError(f"band {band} counts {counted} over {BRACKET_CYCLES} cycles "
                           f"against {searched} over {SEARCH_CYCLES}")
    return counted


def kept_bands(search_counts, pair_counts, top):
    """Every band the logic can keep, and whether some readings fail the pair.

    SEARCH_COUNTS maps band -> count at the middle preset over SEARCH_CYCLES,
    and PAIR_COUNTS the same over BRACKET_CYCLES.  Each search end is
    measured with the band above (the band below at TOP) over
    BRACKET_CYCLES, each count read as itself or one more.  The bracket
    fails where TOP still reads under BRACKET_CYCLES or band 0 over it, as
    in the logic.
    """
    kept, failing = set(), False
    for end in search_ends(search_counts, top):
        lower, upper = (top - 1, top) if end == top else (end, end + 1)
        low_count = pair_count(search_counts, pair_counts, lower)
        high_count = pair_count(search_counts, pair_counts, upper)
        for low_read in readings(low_count):
            for high_read in readings(high_count):
                if (upper == top and high_read < BRACKET_CYCLES) or (upper == 1 and low_read > BRACKET_CYCLES):
                    failing = True
                    continue
                kept.add(keep({lower: low_read, upper: high_read}, (lower, upper)))
    return sorted(kept), failing


def keep(pair_counts, pair):
    """The band of PAIR whose count over BRACKET_CYCLES lies nearer
    BRACKET_CYCLES; a tie keeps the higher.

    PAIR_COUNTS holds the two bands of PAIR alone.
    """
    lower, upper = pair
    if upper != lower + 1 or set(pair_counts) != {lower, upper}:
        raise MeasureError(f"counts of bands {sorted(pair_counts)} given for the pair {pair}")
    low_distance = abs(whole(pair_counts[lower]) - BRACKET_CYCLES)
    high_distance = abs(whole(pair_counts[upper]) - BRACKET_CYCLES)
    return lower if low_distance < high_distance else upper


def brackets(low, high):
    """Whether gain counts LOW and HIGH leave a count of margin either side of the target."""
    return low >= GAIN_CYCLES + 1 and high <= GAIN_CYCLES - 1


def gain_counts(f_low_preset, f_middle_preset, f_high_preset, divide):
    """Counts over GAIN_CYCLES at the low, middle and high preset."""
    low, middle, high = (count(f, divide, GAIN_CYCLES) for f in (f_low_preset, f_middle_preset, f_high_preset))
    if not brackets(low, high):
        raise MeasureError(f"calibration fails: counts {low} and {high} do not bracket {GAIN_CYCLES}")
    return low, middle, high


def slope_terms(low, middle, high):
    """(delta, denominator) of the gain counts, as the logic forms them.

    delta = low - high is the chord over the presets, and the denominator
    delta^2 - 4 (low - 2 middle + high) (middle - GAIN_CYCLES) is delta times
    the slope, in counts over the presets' span, of the parabola through the
    three counts at the lock point.  Raises where either is not positive.
    """
    low, middle, high = whole(low), whole(middle), whole(high)
    delta = low - high
    curvature = low - 2 * middle + high
    offset = middle - GAIN_CYCLES
    denominator = delta * delta - 4 * curvature * offset
    if delta <= 0 or denominator <= 0:
        raise MeasureError(f"gain counts {low}, {middle} and {high} give no positive slope")
    return delta, denominator


def local_difference(low, middle, high):
    """Count difference over the presets' span at the lock point's slope.

    The counts may be whole, as the logic reads them, or exact.
    """
    values = np.asarray([low, middle, high], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasureError(f"gain counts {low}, {middle} and {high} are not counts")
    low, middle, high = values
    delta = low - high
    denominator = delta * delta - 4 * (low - 2 * middle + high) * (middle - GAIN_CYCLES)
    if delta <= 0 or denominator <= 0:
        raise MeasureError(f"gain counts {low:g}, {middle:g} and {high:g} give no positive slope")
    return float(denominator / delta)


def exact_counts(frequencies, divide):
    """Counts over GAIN_CYCLES of oscillators at FREQUENCIES, unrounded."""
    return [f / divide * GAIN_CYCLES / F_REF for f in frequencies]


def gain_outcomes(low, middle, high):
    """((low, middle, high), code) of every reading of the three gain counts
    LOW, MIDDLE and HIGH that calibrates, and whether some readings fail."""
    outcomes, failing = set(), False
    for low_read, middle_read, high_read in itertools.product(readings(low), readings(middle), readings(high)):
        if not brackets(low_read, high_read):
            failing = True
            continue
        read = (low_read, middle_read, high_read)
        outcomes.add((read, pump_code(*read)[0]))
    if not outcomes:
        raise MeasureError(f"calibration fails: counts {low} and {high} do not bracket {GAIN_CYCLES} "
                           "at any reading")
    return sorted(outcomes), failing


def pump_code(low, middle, high, gain_target=GAIN_TARGET):
    """icp = round(GAIN_SCALE gain_target delta / denominator), clamped to the code range."""
    delta, denominator = slope_terms(low, middle, high)
    exact = GAIN_SCALE * gain_target * delta / denominator
    # round half up in integers, as the logic's divider does
    code = (2 * GAIN_SCALE * gain_target * delta + denominator) // (2 * denominator)
    return min(max(code, CODE_LIMITS[0]), CODE_LIMITS[1]), exact


def count_error(low, middle, high):
    """Counted over true local difference, each count off by up to one either way.

    Returns the lowest and the highest ratio over every combination.
    """
    low, middle, high = whole(low), whole(middle), whole(high)
    counted = local_difference(low, middle, high)
    ratios = []
    for shifts in itertools.product((-1, 0, 1), repeat=3):
        moved = [value + shift for value, shift in zip((low, middle, high), shifts)]
        if min(moved) < 0:
            raise MeasureError(f"gain counts {low}, {middle} and {high} are too small to move by one")
        ratios.append(counted / local_difference(*moved))
    return [min(ratios), max(ratios)]


def counted_slope(difference, divide, vdd):
    """Oscillator gain magnitude in Hz/V that a count DIFFERENCE over the presets' span stands for."""
    return difference * divide * F_REF / GAIN_CYCLES / (PRESET_SPAN * vdd)


def factor_ranges(measured):
    """Each trim factor's range, widened to hold its measured value.

    MEASURED maps factor name -> value or list of values found in this run.
    """
    unknown = sorted(set(measured) - set(TRIM_FACTORS))
    if unknown:
        raise MeasureError(f"no trim factor named {', '.join(map(repr, unknown))} "
                           f"(known: {', '.join(TRIM_FACTORS)})")
    ranges = {}
    for name, (low, high) in TRIM_FACTORS.items():
        try:
            values = np.atleast_1d(np.asarray(measured.get(name, []), dtype=float))
        except (TypeError, ValueError):
            raise MeasureError(f"trim factor {name}: {measured[name]!r} is not a number") from None
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasureError(f"trim factor {name}: bad value {values}")
        ranges[name] = (min([low, *values]), max([high, *values]))
    return ranges


def gain_cases(ranges):
    """Loop-gain products of every combination of factor ends."""
    ends = [ranges[name] for name in TRIM_FACTORS]
    return sorted({float(np.prod(choice)) for choice in itertools.product(*ends)})


def worst_figures(cases):
    """Lowest and highest crossover and lowest margin over (crossover, margin) CASES."""
    worst = worst_cases([(None, crossover, margin) for crossover, margin in cases])
    return worst["low"][0], worst["high"][0], worst["margin"][0]


def worst_cases(cases):
    """Lowest and highest crossover and lowest margin over labelled cases.

    CASES is a list of (label, crossover, margin).  Returns a dict of
    "low", "high" and "margin", each (value, label); the first case wins a tie.
    """
    if not cases:
        raise MeasureError("no loop cases")
    for label, crossover, margin in cases:
        if not (np.isfinite(crossover) and np.isfinite(margin)):
            raise MeasureError(f"loop case {label} with a non-finite figure")
    low = min(cases, key=lambda case: case[1])
    high = max(cases, key=lambda case: case[1])
    margin = min(cases, key=lambda case: case[2])
    return {"low": (low[1], low[0]), "high": (high[1], high[0]), "margin": (margin[2], margin[0])}


def nearer_limit(low, high, limits):
    """Of LOW and HIGH, the crossover nearer its limit in log terms, and which."""
    floor, ceiling = limits
    if not 0 < low <= high or not 0 < floor < ceiling:
        raise MeasureError("crossovers and limits must be positive and ordered")
    if np.log(low / floor) <= np.log(ceiling / high):
        return low, "low"
    return high, "high"
