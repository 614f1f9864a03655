# ==============================================================================
# modelfile.py   Band table and parameter file of the real-number model
# ==============================================================================

import numpy as np

from minocta.measure import MeasureError

CODES = 64
POINTS = 16                             # vctrl points a band, as model/ring.sv holds them
SCALARS = ("vdd", "fref_hz", "filter_r", "filter_c1", "filter_c2", "icp_unit_a", "pump_offset_s",
           "pfd_reset_s", "preset_low_v", "preset_mid_v", "preset_high_v", "preset_r_ohm", "preset_c1_r_ohm",
           "track_low_v", "track_high_v")


# ------------------------------------------------------------------------------
# Band table
# ------------------------------------------------------------------------------

def period_line(bands, freqs, at):
    """Frequency at band AT, with the period straight between measured bands
    and beyond the ends, as a bank of switched capacitors gives it."""
    bands = np.asarray(bands, dtype=float)
    periods = 1 / np.asarray(freqs, dtype=float)
    if bands.size < 2 or np.any(np.diff(bands) <= 0):
        raise MeasureError("need two or more rising bands")
    at = np.asarray(at, dtype=float)
    inside = np.interp(at, bands, periods)
    below = periods[0] + (at - bands[0]) * (periods[1] - periods[0]) / (bands[1] - bands[0])
    above = periods[-1] + (at - bands[-1]) * (periods[-1] - periods[-2]) / (bands[-1] - bands[-2])
    period = np.where(at < bands[0], below, np.where(at > bands[-1], above, inside))
    if np.any(period <= 0):
        raise MeasureError("the band line runs to a period of zero")
    return 1 / period


def fit_bank(measured, levels, middle, bands):
    """Frequency of every ring band at every level, from the bands measured.

    MEASURED maps band -> {level: Hz}.  Every measured band holds MIDDLE.  The
    middle-level frequency follows period_line, and each other level a ratio
    to the middle level, interpolated between the bands measured there and
    held beyond them.  Returns an array [band, level] and the set of bands
    measured at every level.
    """
    levels = list(levels)
    if middle not in levels or any(b >= a for a, b in zip(levels[1:], levels)):
        raise MeasureError("levels must rise and hold the middle level")
    for band, points in measured.items():
        if middle not in points:
            raise MeasureError(f"band {band} lacks the middle level")
        if any(not np.isfinite(f) or f <= 0 for f in points.values()):
            raise MeasureError(f"band {band}: bad frequency")
    mids = sorted(measured)
    if len(mids) < 2:
        raise MeasureError("need two or more measured bands")
    every = np.arange(bands)
    at_middle = period_line(mids, [measured[b][middle] for b in mids], every)
    table = np.empty((bands, len(levels)))
    for column, level in enumerate(levels):
        known = sorted(b for b in measured if level in measured[b])
        if not known:
            raise MeasureError(f"no band measured at {level:.3f} V")
        ratios = [measured[b][level] / measured[b][middle] for b in known]
        table[:, column] = at_middle * np.interp(every, known, ratios)
    for band, points in measured.items():
        for level, freq in points.items():
            table[band, levels.index(level)] = freq
    complete = {b for b in measured if all(level in measured[b] for level in levels)}
    return table, complete


# ------------------------------------------------------------------------------
# Tuning law of a band
# ------------------------------------------------------------------------------

def _band(volts, freqs):
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or not 2 <= volts.size <= POINTS:
        raise MeasureError(f"a band needs 2 to {POINTS} (vctrl, Hz) points")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise MeasureError("a band holds a point that is not finite or a frequency that is not positive")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("a band's vctrl points do not rise")
    return volts, freqs


def knot_slopes(volts, freqs):
    """Hz/V at every point of a band, as model/ring.sv takes them.

    Each inner point takes the slope of the parabola through it and its two
    neighbours, and each end point that of the parabola through the three
    points at its end.  A slope is then limited to three times the smaller
    chord beside it, and set to zero where the chords change sign, so the
    cubic between two points never turns back.
    """
    volts, freqs = _band(volts, freqs)
    widths = np.diff(volts)
    chords = np.diff(freqs) / widths
    if chords.size == 1:
        return np.array([chords[0], chords[0]])
    inner = (widths[1:] * chords[:-1] + widths[:-1] * chords[1:]) / (widths[:-1] + widths[1:])
    first = ((2 * widths[0] + widths[1]) * chords[0] - widths[0] * chords[1]) / (widths[0] + widths[1])
    last = (((2 * widths[-1] + widths[-2]) * chords[-1] - widths[-1] * chords[-2])
            / (widths[-2] + widths[-1]))
    slopes = np.concatenate([[first], inner, [last]])
    left = np.concatenate([[chords[0]], chords])
    right = np.concatenate([chords, [chords[-1]]])
    bound = 3 * np.minimum(np.abs(left), np.abs(right))
    turning = (left * right <= 0) | (slopes * left <= 0)
    return np.where(turning, 0.0, np.clip(slopes, -bound, bound))


def _segment(volts, at):
    """Segment index and position 0..1 in it, with AT held inside the points."""
    at = np.clip(np.asarray(at, dtype=float), volts[0], volts[-1])
    index = np.clip(np.searchsorted(volts, at) - 1, 0, volts.size - 2)
    return index, (at - volts[index]) / (volts[index + 1] - volts[index])


def tuning(volts, freqs, at):
    """Frequency of a band at vctrl AT: a cubic through the points with the
    knot_slopes there, held at the end frequencies outside them."""
    volts, freqs = _band(volts, freqs)
    slopes = knot_slopes(volts, freqs)
    k, t = _segment(volts, at)
    width = volts[k + 1] - volts[k]
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * freqs[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
            + (3 * t ** 2 - 2 * t ** 3) * freqs[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])


def tuning_slope(volts, freqs, at):
    """Hz/V of tuning at AT, zero outside the points."""
    volts, freqs = _band(volts, freqs)
    slopes = knot_slopes(volts, freqs)
    k, t = _segment(volts, at)
    width = volts[k + 1] - volts[k]
    slope = ((6 * t ** 2 - 6 * t) * (freqs[k] - freqs[k + 1]) / width
             + (3 * t ** 2 - 4 * t + 1) * slopes[k] + (3 * t ** 2 - 2 * t) * slopes[k + 1])
    at = np.asarray(at, dtype=float)
    return np.where((at < volts[0]) | (at > volts[-1]), 0.0, slope)


def band_points(levels, freqs, runs=()):
    """(vctrl, Hz) points of a band: the table at LEVELS, and each run of RUNS
    ({vctrl: Hz}) in place of the table's points over its own span."""
    points = dict(zip(levels, freqs))
    for run in runs:
        if len(run) < 2:
            raise MeasureError("a run needs two or more points")
        low, high = min(run), max(run)
        points = {v: f for v, f in points.items() if not low <= v <= high}
        points.update(run)
    volts = sorted(points)
    _band(volts, [points[v] for v in volts])
    return [(float(v), float(points[v])) for v in volts]


def bank_points(levels, table, runs=None):
    """The ring of a parameter file, code -> points, from a table [code, level]
    and the runs of some bands ({band: [{vctrl: Hz}, ...]})."""
    runs = runs or {}
    if set(runs) - set(range(len(table))):
        raise MeasureError(f"runs of a band outside 0 to {len(table) - 1}")
    return {code: band_points(levels, row, runs.get(code, ())) for code, row in enumerate(table)}


def slope_ratio(points, vctrl, measured):
    """The law's slope at VCTRL over a MEASURED slope, both Hz/V."""
    if not np.isfinite(measured) or measured == 0:
        raise MeasureError(f"measured slope {measured} Hz/V is not finite and non-zero")
    volts, freqs = zip(*points)
    return float(tuning_slope(volts, freqs, vctrl)) / measured


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def _check_ring(ring, where):
    if sorted(ring) != list(range(CODES)):
        raise MeasureError(f"{where}: the ring table must hold codes 0 to {CODES - 1}")
    for code, points in ring.items():
        try:
            _band([v for v, _ in points], [f for _, f in points])
        except MeasureError as error:
            raise MeasureError(f"{where}: code {code}: {error}") from None


def write(path, scalars, ring, notes):
    """Parameter file of SCALARS and RING (code -> list of (vctrl, Hz))."""
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"parameter file lacks {', '.join(missing)}")
    _check_ring(ring, path)
    lines = [f"# {line}" for line in notes]
    lines += [f"{name:<14} {scalars[name]:.6g}" for name in SCALARS]
    lines.append("# ring <band> <vctrl_V> <freq_Hz>, each band at its own rising vctrl points")
    for code in range(CODES):
        for vctrl, freq in ring[code]:
            lines.append(f"ring {code:2d} {vctrl:.6f} {freq:.7e}")
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """Scalars and the ring table (code -> list of (vctrl, Hz)) of a parameter
    file.  Its charge curve, if any, is read_charge's."""
    scalars, ring = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "ring" and len(words) == 4:
                ring.setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
            elif words[0] == "charge":
                continue
            elif words[0] in SCALARS and len(words) == 2:
                scalars[words[0]] = float(words[1])
            else:
                raise ValueError(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"{path}: incomplete ({', '.join(missing)})")
    _check_ring(ring, path)
    return scalars, ring


# ------------------------------------------------------------------------------
# Pump charge against the phase error
# ------------------------------------------------------------------------------

CHARGE_POINTS = 32                      # as model/pfd_pump.sv holds them


def _curve(errors, charges):
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or not 2 <= errors.size <= CHARGE_POINTS:
        raise MeasureError(f"a charge curve needs 2 to {CHARGE_POINTS} (error, charge) points")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(charges)):
        raise MeasureError("a charge curve holds a point that is not finite")
    if np.any(np.diff(errors) <= 0):
        raise MeasureError("the charge curve's phase errors do not rise")
    return errors, charges


def add_charge(path, errors, charges, notes):
    """Append the pump's net charge per comparison against the phase error
    (reference less feedback edge, s; C) to the parameter file at PATH."""
    errors, charges = _curve(errors, charges)
    if read_charge(path) is not None:
        raise MeasureError(f"{path} already holds a charge curve")
    lines = [f"# {line}" for line in notes]
    lines.append("# charge <phase_error_s> <net_charge_C>, straight between points and beyond the ends")
    lines += [f"charge {error:.6e} {charge:.6e}" for error, charge in zip(errors, charges)]
    with open(path, "a") as handle:
        handle.write("\n".join(lines) + "\n")


def read_charge(path):
    """(errors, charges) of the parameter file's charge curve, or None without one."""
    points = []
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] == "charge":
            try:
                if len(words) != 3:
                    raise ValueError
                points.append((float(words[1]), float(words[2])))
            except ValueError:
                raise MeasureError(f"{path}: garbled charge line {line!r}") from None
    if not points:
        return None
    return _curve(*zip(*points))


def charge_at(errors, charges, error):
    """Net charge at ERROR from the curve, straight beyond its end points."""
    errors, charges = _curve(errors, charges)
    error = np.asarray(error, dtype=float)
    k = np.clip(np.searchsorted(errors, error) - 1, 0, errors.size - 2)
    return charges[k] + (error - errors[k]) * (charges[k + 1] - charges[k]) / (errors[k + 1] - errors[k])


def charge_slope(errors, charges, current, span=8e-12):
    """Slope of the curve over SPAN either side of its zero, over CURRENT.

    The pump's small-signal gain at lock against its DC current.
    """
    if not np.isfinite(current) or current <= 0:
        raise MeasureError(f"no slope against a pump current of {current}")
    zero = charge_zero(errors, charges)
    rise = charge_at(errors, charges, zero + span) - charge_at(errors, charges, zero - span)
    return float(rise / (2 * span * current))


def charge_zero(errors, charges):
    """Phase error at which the curve first rises through zero charge, as
    model/pfd_pump.sv takes it for the pump's lock."""
    errors, charges = _curve(errors, charges)
    rising = np.nonzero((charges[:-1] <= 0) & (charges[1:] > 0))[0]
    if rising.size == 0:
        raise MeasureError("the charge curve does not rise through zero")
    k = rising[0]
    return float(errors[k] - charges[k] * (errors[k + 1] - errors[k]) / (charges[k + 1] - charges[k]))
