# ==============================================================================
# measure.py   Edge, frequency, phase, spur and power measurements
# ==============================================================================
"""Measurements on sampled waveforms, shared by every bench."""

import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the asked figure."""


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _checked(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_frequency(edges):
    """Mean frequency from a run of same-direction edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("need two or more edges for a frequency")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasureError("edges are not increasing")
    return (edges.size - 1) / span


def ppm_error(frequency, target):
    """|frequency - target| in parts per million of target."""
    if target <= 0:
        raise MeasureError("target frequency must be positive")
    return abs(frequency - target) / target * 1e6


def phase_errors(reference, feedback):
    """Reference minus feedback edge time, for each reference edge.

    Each reference edge is paired with the nearest feedback edge.  A positive
    value means the feedback edge comes first (reference lagging).
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size == 0 or feedback.size == 0:
        raise MeasureError("no reference or feedback edges")
    index = np.searchsorted(feedback, reference)
    before = feedback[np.clip(index - 1, 0, feedback.size - 1)]
    after = feedback[np.clip(index, 0, feedback.size - 1)]
    nearest = np.where(np.abs(reference - before) <= np.abs(after - reference), before, after)
    return reference - nearest


def worst_abs(values):
    """Largest magnitude of a set of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return float(np.max(np.abs(values)))


def edge_pairs(pairs, name):
    """(time, error) pairs at reference edges as an n x 2 array, times rising."""
    try:
        pairs = np.asarray(pairs, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} edges are not (time, error) numbers") from None
    if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] < 2:
        raise MeasureError(f"{name} needs two or more (time, error) pairs")
    if not np.all(np.isfinite(pairs)) or np.any(np.diff(pairs[:, 0]) <= 0):
        raise MeasureError(f"{name} edges are not finite and rising in time")
    return pairs


def _paired(model, transistor, tolerance):
    """Model and transistor edges, edge k of one against edge k of the other."""
    model = edge_pairs(model, "model")
    transistor = edge_pairs(transistor, "transistor")
    if model.shape != transistor.shape:
        raise MeasureError(f"{len(model)} model edges against {len(transistor)} transistor edges")
    slip = np.abs((model[:, 0] - model[0, 0]) - (transistor[:, 0] - transistor[0, 0]))
    if np.max(slip) > tolerance:
        edge = int(np.argmax(slip > tolerance))
        raise MeasureError(f"reference edge {edge} lies {slip[edge] * 1e12:.1f} ps apart in the two runs")
    return model, transistor


def model_error_pct(model, transistor, step, tolerance=100e-12):
    """Largest |model - transistor| phase error after a phase step, in % of STEP.

    MODEL and TRANSISTOR hold (time, error) at every reference edge from the
    edge of the step on, so edge k of one is edge k of the other.  Each
    sequence's times from its own first edge must agree within TOLERANCE.
    The edge of the step itself is left out.
    """
    if not np.isfinite(step) or step == 0:
        raise MeasureError(f"step {step} is not a finite, non-zero time")
    model, transistor = _paired(model, transistor, tolerance)
    return float(100 * np.max(np.abs(model[1:, 1] - transistor[1:, 1])) / abs(step))


def gain_ratio(model, transistor, edges=4, tolerance=100e-12):
    """Model's phase-error drop over the first EDGES reference edges after a
    phase step, over the transistors' drop: (e(0) - e(EDGES)) of one over the
    other, with edge 0 that of the step.  The pairs are those of model_error_pct.
    """
    model, transistor = _paired(model, transistor, tolerance)
    if len(model) <= edges:
        raise MeasureError(f"{len(model)} edges, the drop needs {edges + 1}")
    drop = transistor[0, 1] - transistor[edges, 1]
    if drop == 0:
        raise MeasureError("the transistor run's phase error does not move over the first edges")
    return float((model[0, 1] - model[edges, 1]) / drop)


def farthest_from_one(ratios):
    """The ratio of RATIOS farthest from 1, the first of a tie."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise MeasureError("no ratios, or one that is not finite")
    return float(ratios[np.argmax(np.abs(ratios - 1))])


def spur_dbc(edges, ref_period, harmonics=4):
    """Largest reference spur of a clock, in dBc, from its rising-edge times.

    The edges must span a whole number of reference periods.  Each edge's
    deviation from a straight line is a sample of the phase modulation; its
    component at k / ref_period (k = 1..harmonics) of amplitude A seconds
    gives a peak phase deviation beta = 2 pi f0 A and a spur of 20 log10(beta/2).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 8:
        raise MeasureError("too few edges for a spur")
    period = (edges[-1] - edges[0]) / (edges.size - 1)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    deviation = edges - (slope * index + offset)
    cycles = (edges[-1] - edges[0]) / ref_period
    if abs(cycles - round(cycles)) > 0.05 or round(cycles) < 1:
        raise MeasureError("edges do not span a whole number of reference periods")
    f0 = 1.0 / period
    times = edges - edges[0]
    worst = -np.inf
    for k in range(1, harmonics + 1):
        phase = 2 * np.pi * k * times / ref_period
        # Least-squares sine and cosine fit at this offset frequency
        basis = np.column_stack([np.cos(phase), np.sin(phase)])
        coeff, *_ = np.linalg.lstsq(basis, deviation, rcond=None)
        amplitude = float(np.hypot(*coeff))
        beta = 2 * np.pi * f0 * amplitude
        level = 20 * np.log10(max(beta / 2, 1e-12))
        worst = max(worst, level)
    return float(worst)


def window_mean(time, values, start, stop):
    """Mean of VALUES over [start, stop], trapezoidal, with the ends interpolated."""
    time, values = _checked(time, values)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("window lies outside the waveform")
    mask = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[mask], [stop]])
    return float(np.trapezoid(np.interp(t, time, values), t) / (stop - start))


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply of VDD over [start, stop].

    CURRENT is the supply source's branch current, which ngspice gives as
    negative when the source delivers power.
    """
    return -window_mean(time, current, start, stop) * vdd


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def _filter_values(r, c1, c2):
    values = np.array([r, c1, c2], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("filter R, C1 and C2 must be finite and positive")
    return values


def filter_charge(time, vctrl, r, c1, c2, c1_start):
    """Charge delivered into a filter node (C2, and R in series with C1)
    since the first sample, from its voltage VCTRL.

    C1 starts at C1_START volts and follows vctrl through R, exactly for a
    vctrl straight between samples.  Returns the charge at every sample.
    """
    time, vctrl = _checked(time, vctrl)
    r, c1, c2 = _filter_values(r, c1, c2)
    tau = r * c1
    plate = np.empty_like(vctrl)
    plate[0] = c1_start
    for k in range(1, vctrl.size):
        dt = time[k] - time[k - 1]
        if dt == 0:
            plate[k] = plate[k - 1]
            continue
        decay = np.exp(-dt / tau)
        slope = (vctrl[k] - vctrl[k - 1]) / dt
        # C1 tracking a ramp through R lags it by slope * tau
        plate[k] = (vctrl[k] - slope * tau + (plate[k - 1] - vctrl[k - 1] + slope * tau) * decay)
    return c2 * (vctrl - vctrl[0]) + c1 * (plate - plate[0])


def filter_kicks(time, kicks, r, c1, c2):
    """Voltage on a filter node at TIME from charges put on it at once,
    KICKS being (time, charge) pairs, from rest at zero."""
    time = np.asarray(time, dtype=float)
    r, c1, c2 = _filter_values(r, c1, c2)
    total = c1 + c2
    tau = r * c1 * c2 / total
    voltage = np.zeros_like(time)
    for at, charge in kicks:
        if not np.isfinite(at) or not np.isfinite(charge):
            raise MeasureError("a kick is not finite")
        after = time >= at
        voltage[after] += charge / total * (1 + c1 / c2 * np.exp(-(time[after] - at) / tau))
    return voltage
