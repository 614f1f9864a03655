# ==============================================================================
# preset.py   Gain-window counts from a vctrl trajectory
# ==============================================================================
"""Counts that the logic's gain windows read from a settling vctrl.

A window count is the number of feedback edges over the window, the time
integral of the ring frequency divided by the feedback ratio.  The ring
frequency follows vctrl through a tuning curve measured at a few levels.
"""

import pathlib

import numpy as np

from minocta import deck, spice
from minocta.measure import MeasureError

# Largest count that the held end of a trajectory may still be moving by
HELD_DRIFT_COUNTS = 0.05


def _trajectory(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasureError("a trajectory needs matching time and value arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("trajectory holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("trajectory time does not rise")
    return time, values


def tuning(levels, frequencies):
    """A tuning curve as rising vctrl levels and their frequencies in Hz."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if levels.shape != frequencies.shape or levels.size < 2:
        raise MeasureError("a tuning curve needs two or more levels, each with a frequency")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(frequencies))) or np.any(frequencies <= 0):
        raise MeasureError("tuning curve holds a level or frequency that is not positive and finite")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("tuning curve levels do not rise")
    return levels, frequencies


def frequency(curve, vctrl):
    """Ring frequency at VCTRL, straight between the curve's levels and beyond its ends."""
    levels, frequencies = tuning(*curve)
    vctrl = np.asarray(vctrl, dtype=float)
    slopes = np.diff(frequencies) / np.diff(levels)
    below = frequencies[0] + (vctrl - levels[0]) * slopes[0]
    above = frequencies[-1] + (vctrl - levels[-1]) * slopes[-1]
    inside = np.interp(vctrl, levels, frequencies)
    return np.where(vctrl < levels[0], below, np.where(vctrl > levels[-1], above, inside))


def ideal_count(curve, level, divide, length):
    """Count of a window of LENGTH seconds with vctrl held at LEVEL."""
    if divide <= 0 or length <= 0:
        raise MeasureError(f"no count for divide ratio {divide} over {length} s")
    return float(frequency(curve, level)) / divide * length


def window_count(curve, time, vctrl, start, length, divide, held=10e-9):
    """Count of the window from START for LENGTH seconds along a vctrl trajectory.

    Where the window runs past the trajectory's end, vctrl is held at its
    last value.  The trajectory must then be still: its slope over the last
    HELD seconds, carried over the held part, may move the count by at most
    HELD_DRIFT_COUNTS.
    """
    time, vctrl = _trajectory(time, vctrl)
    if divide <= 0 or length <= 0:
        raise MeasureError(f"no count for divide ratio {divide} over {length} s")
    stop = start + length
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"window start {start:.4g} s lies outside the trajectory")
    inside = (time > start) & (time < min(stop, time[-1]))
    points = np.concatenate([[start], time[inside], [min(stop, time[-1])]])
    rates = frequency(curve, np.interp(points, time, vctrl)) / divide
    count = float(np.sum(np.diff(points) * (rates[1:] + rates[:-1]) / 2))
    if stop > time[-1]:
        tail = time >= time[-1] - held
        if np.count_nonzero(tail) < 2 or time[-1] - held < start:
            raise MeasureError("the simulated part of the window is too short to hold its end")
        slope = np.polyfit(time[tail], vctrl[tail], 1)[0]
        remaining = stop - time[-1]
        last = float(frequency(curve, vctrl[-1])) / divide
        moved = abs(float(frequency(curve, vctrl[-1] + slope * remaining)) / divide - last) * remaining / 2
        if moved > HELD_DRIFT_COUNTS:
            raise MeasureError(f"vctrl still moves {slope * 1e-3:.3g} mV/us at the end of the run, "
                               f"{moved:.3f} counts over the held part of the window")
        count += last * remaining
    return count


def count_errors(path, ideal):
    """Errors of the low and high window counts and of their difference.

    PATH and IDEAL are (low, high) counts along the vctrl trajectory and at
    the ideal preset.  Returns the three signed errors and the largest
    magnitude among them.
    """
    if len(path) != 2 or len(ideal) != 2:
        raise MeasureError("need a low and a high count from each source")
    values = np.asarray([*path, *ideal], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("a count is not finite")
    low, high = path[0] - ideal[0], path[1] - ideal[1]
    difference = (path[0] - path[1]) - (ideal[0] - ideal[1])
    errors = {"low": float(low), "high": float(high), "difference": float(difference)}
    return errors, max(abs(value) for value in errors.values())


def area_time_constant(time, values, start, stop, final=None):
    """Settling time constant of a step at START, from the area of its error.

    The area between the trajectory and its FINAL value (by default its
    value at STOP) from START to STOP, over the step's size at START.  For a
    single-pole settling this is the time constant; for a slewed or
    cascaded one it is the delay that a count sees.
    """
    time, values = _trajectory(time, values)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"step window {start:.4g} to {stop:.4g} s lies outside the trajectory")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    level = np.interp(points, time, values)
    final = level[-1] if final is None else float(final)
    step = level[0] - final
    if abs(step) < 1e-6:
        raise MeasureError(f"no step at {start:.4g} s to time")
    error = np.abs(level - final)
    return float(np.sum(np.diff(points) * (error[1:] + error[:-1]) / 2) / abs(step))


# ------------------------------------------------------------------------------
# Source resistance of the preset into vctrl and C1
# ------------------------------------------------------------------------------

# The AC runs of the source deck
RESISTANCE_FREQUENCY = 1e5
SOURCE_DECK = pathlib.Path(__file__).resolve().parent.parent / "benches" / "preset" / "source.cir"


def source_deck():
    """AC runs of the bias and loop_filter cells at the middle preset.

    vctrl is held at the middle tap by a source whose current gives the
    admittance into vctrl, then a current into C1 gives its impedance.
    """
    return deck.fill(SOURCE_DECK)


def parallel_resistance(admittance):
    """Resistance of the real part of an admittance, which must be positive."""
    admittance = complex(admittance)
    if not np.isfinite(admittance.real) or not np.isfinite(admittance.imag) or admittance.real <= 0:
        raise MeasureError(f"admittance {admittance} has no positive conductance")
    return 1 / admittance.real


def source_resistances(corner, folder, run, read):
    """Source resistance of the preset into vctrl and into C1, in ohm.

    RUN(deck, folder, name) runs a deck and READ(path) reads a wrdata file.
    """
    name = "preset_source"
    spice.corner_file(folder, corner)
    run(source_deck(), folder, name)
    data = read(folder / f"{name}.dat")
    try:
        vctrl = parallel_resistance(complex(data["yre"][0], data["yim"][0]))
        c1 = parallel_resistance(1 / complex(data["zre"][0], data["zim"][0]))
    except (KeyError, IndexError, ZeroDivisionError):
        raise MeasureError(f"{name}: garbled source resistance data") from None
    return vctrl, c1
