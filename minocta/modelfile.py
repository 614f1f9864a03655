# ==============================================================================
# modelfile.py   Band table and parameter file of the real-number model
# ==============================================================================

import numpy as np

from minocta.measure import MeasureError

CODES = 64
SCALARS = ("vdd", "fref_hz", "filter_r", "filter_c1", "filter_c2", "icp_unit_a", "pump_offset_s",
           "pfd_reset_s", "preset_low_v", "preset_mid_v", "preset_high_v", "preset_r_ohm", "preset_c1_r_ohm")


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
# Parameter file
# ------------------------------------------------------------------------------

def write(path, scalars, levels, codes, notes):
    missing = [name for name in SCALARS if name not in scalars]
    if missing:
        raise MeasureError(f"parameter file lacks {', '.join(missing)}")
    codes = np.asarray(codes, dtype=float)
    if codes.shape != (CODES, len(levels)):
        raise MeasureError(f"ring table must be {CODES} codes by {len(levels)} levels")
    if not np.all(np.isfinite(codes)) or np.any(codes <= 0):
        raise MeasureError("ring table holds a frequency that is not positive")
    lines = [f"# {line}" for line in notes]
    lines += [f"{name:<14} {scalars[name]:.6g}" for name in SCALARS]
    lines.append("# ring <band> <vctrl_V> <freq_Hz>")
    for code in range(CODES):
        for level, freq in zip(levels, codes[code]):
            lines.append(f"ring {code:2d} {level:.4f} {freq:.6e}")
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """Scalars and the ring table (code -> list of (vctrl, Hz)) of a parameter file."""
    scalars, ring = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "ring" and len(words) == 4:
                ring.setdefault(int(words[1]), []).append((float(words[2]), float(words[3])))
            elif words[0] in SCALARS and len(words) == 2:
                scalars[words[0]] = float(words[1])
            else:
                raise ValueError(line)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from None
    missing = [name for name in SCALARS if name not in scalars]
    if missing or sorted(ring) != list(range(CODES)):
        raise MeasureError(f"{path}: incomplete ({', '.join(missing) or 'ring table'})")
    points = {len(v) for v in ring.values()}
    if len(points) != 1:
        raise MeasureError(f"{path}: codes differ in their vctrl points")
    return scalars, ring
