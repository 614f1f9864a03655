# ==============================================================================
# phasenoise.py   Noise fits, impulse sensitivity, phase noise and jitter
# ==============================================================================
"""Spectra here are one-sided: current noise in A^2/Hz, phase noise S_phi in
rad^2/Hz, and L(f) = S_phi / 2 where it is given in dBc/Hz.
"""

import numpy as np

from minocta.measure import MeasureError

BOLTZMANN = 1.380649e-23


def _array(values, name, positive=False):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D array")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a non-finite value")
    if positive and np.any(values <= 0):
        raise MeasureError(f"{name} must be positive")
    return values


# ------------------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------------------

def fit_flicker(freq, density):
    """Thermal floor A (A^2/Hz) and flicker B (A^2) of S(f) = A + B / f.

    DENSITY is the noise in A/sqrt(Hz) at FREQ.  The fit weights every point
    by its own level, so the floor and the corner both count.
    """
    freq = _array(freq, "frequency", positive=True)
    power = _array(density, "density", positive=True) ** 2
    if freq.size != power.size or freq.size < 3:
        raise MeasureError("need three or more frequencies with one density each")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    rows = np.column_stack([1 / power, 1 / (freq * power)])
    (floor, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(freq), rcond=None)
    if floor <= 0:
        raise MeasureError("fit gives no thermal floor")
    residual = np.max(np.abs((floor + max(flicker, 0.0) / freq) / power - 1))
    if residual > 0.25:
        raise MeasureError(f"spectrum is not A + B/f (worst misfit {residual:.0%})")
    return float(floor), float(max(flicker, 0.0))


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def isf_from_edges(plain_edges, kicked_edges, kicks, period, charge, q_max, settle):
    """Gamma at the phase of each kick from two runs' edge times.

    PLAIN_EDGES and KICKED_EDGES are the same crossings (one per period, the
    phase origin) of the unkicked and kicked runs.  Each kick's time shift is
    the step in (plain - kicked) edge time across it, read SETTLE seconds
    after the kick and just before it; a positive shift is an advance.
    Returns phases in [0, 2 pi) and Gamma, sorted by phase.
    """
    plain = _array(plain_edges, "plain edges")
    kicked = _array(kicked_edges, "kicked edges")
    kicks = _array(kicks, "kick times")
    if plain.size != kicked.size or plain.size < 4:
        raise MeasureError("runs must give the same four or more edges")
    if np.any(np.diff(plain) <= 0) or np.any(np.diff(kicked) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edge and kick times must rise")
    if np.max(np.abs(plain - kicked)) > period / 4:
        raise MeasureError("edges of the two runs do not pair up")
    for value, name in ((period, "period"), (q_max, "q_max"), (settle, "settle")):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive")
    if not np.isfinite(charge) or charge == 0:
        raise MeasureError("kick charge must be non-zero")
    offset = plain - kicked
    phases, gammas = [], []
    for index, kick in enumerate(kicks):
        before = kicked[kicked < kick]
        if before.size == 0:
            raise MeasureError(f"kick {index} comes before the first edge")
        last = index + 1 == kicks.size
        end = np.inf if last else kicks[index + 1]
        after = (kicked >= kick + settle) & (kicked < end)
        if not after.any():
            raise MeasureError(f"kick {index}: no edge after it has settled")
        shift = offset[after].mean() - offset[kicked < kick][-1]
        phases.append(2 * np.pi * ((kick - before[-1]) / period % 1.0))
        gammas.append(2 * np.pi * shift / period * q_max / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(gammas)[order]


def isf_from_kicked_run(edges, kicks, charge, q_max, settle, period):
    """Gamma at the phase of each kick from the edges of one kicked run.

    Between kicks the run is periodic with PERIOD, measured where it has
    settled before the first kick.  A kick's time shift is the gap between
    the last edge before it and the first edge SETTLE after it, less the
    whole periods in between; a positive shift is an advance.  Returns
    phases in [0, 2 pi) and Gamma, sorted by phase.
    """
    edges = _array(edges, "edges")
    kicks = _array(kicks, "kick times")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise MeasureError("edge and kick times must rise")
    for value, name in ((q_max, "q_max"), (settle, "settle"), (period, "period")):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive")
    if not np.isfinite(charge) or charge == 0:
        raise MeasureError("kick charge must be non-zero")
    phases, gammas = [], []
    for index, kick in enumerate(kicks):
        start = kicks[index - 1] + settle if index else -np.inf
        end = kicks[index + 1] if index + 1 < kicks.size else np.inf
        before = edges[(edges >= start) & (edges < kick)]
        after = edges[(edges >= kick + settle) & (edges < end)]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"kick {index}: no settled edge on one side")
        gap = after[0] - before[-1]
        shift = np.round(gap / period) * period - gap
        phases.append(2 * np.pi * ((kick - before[-1]) / period % 1.0))
        gammas.append(2 * np.pi * shift / period * q_max / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(gammas)[order]


def periodic_interp(phase, phases, values):
    """Values at PHASE from samples at PHASES over one cycle of 2 pi."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    wrapped = np.concatenate([phases - 2 * np.pi, phases, phases + 2 * np.pi])
    return np.interp(np.mod(phase, 2 * np.pi), wrapped, np.tile(values, 3))


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def ring_coefficients(isf_phases, isf, noise_phases, floors, flickers, shifts, q_max):
    """Coefficients c2, c3 of the free-running S_phi(f) = c2 / f^2 + c3 / f^3.

    ISF is Gamma of the reference node.  FLOORS and FLICKERS hold one row per
    node: the thermal density A (A^2/Hz) and flicker B (A^2) of the node's
    injected noise at NOISE_PHASES.  Node j's Gamma is the reference Gamma
    delayed by SHIFTS[j] radians.  Per node, the thermal part is <Gamma^2 A>
    and the flicker part <Gamma sqrt(B)>^2, because one device's flicker is a
    slow source whose strength follows the cycle.
    """
    isf_phases = _array(isf_phases, "ISF phases")
    isf = _array(isf, "ISF")
    noise_phases = _array(noise_phases, "noise phases")
    floors = np.asarray(floors, dtype=float)
    flickers = np.asarray(flickers, dtype=float)
    if isf.size != isf_phases.size or isf.size < 8:
        raise MeasureError("need eight or more ISF points")
    if floors.shape != flickers.shape or floors.ndim != 2 or floors.shape[1] != noise_phases.size:
        raise MeasureError("noise tables must hold one row per node, one column per phase")
    if len(shifts) != floors.shape[0]:
        raise MeasureError("need one phase shift per node")
    if np.any(floors < 0) or np.any(flickers < 0) or not np.all(np.isfinite(floors + flickers)):
        raise MeasureError("noise densities must be finite and non-negative")
    if not np.isfinite(q_max) or q_max <= 0:
        raise MeasureError("q_max must be positive")
    thermal = flicker = 0.0
    per_node = []
    for row_floor, row_flicker, shift in zip(floors, flickers, shifts):
        gamma = periodic_interp(noise_phases - shift, isf_phases, isf)
        node_thermal = np.mean(gamma ** 2 * row_floor)
        node_flicker = np.mean(gamma * np.sqrt(row_flicker)) ** 2
        per_node.append((node_thermal, node_flicker))
        thermal += node_thermal
        flicker += node_flicker
    scale = 1 / (4 * np.pi ** 2 * q_max ** 2)
    return thermal * scale, flicker * scale, [(a * scale, b * scale) for a, b in per_node]


# ------------------------------------------------------------------------------
# Jitter and spectra
# ------------------------------------------------------------------------------

def jitter(freq, s_phi, carrier, low, high):
    """RMS jitter (s) of one-sided phase noise S_PHI (rad^2/Hz) from LOW to HIGH.

    The integral is taken in log frequency over the given points, which must
    cover the band.
    """
    freq = _array(freq, "frequency", positive=True)
    s_phi = _array(s_phi, "phase noise")
    if freq.size != s_phi.size or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must rise with one value each")
    if np.any(s_phi < 0):
        raise MeasureError("phase noise can't be negative")
    if not (freq[0] <= low < high <= freq[-1]) or carrier <= 0:
        raise MeasureError("integration band outside the spectrum")
    inside = (freq > low) & (freq < high)
    f = np.concatenate([[low], freq[inside], [high]])
    log_f = np.log(f)
    positive = np.maximum(s_phi, 1e-300)
    s = np.exp(np.interp(log_f, np.log(freq), np.log(positive)))
    variance = np.trapezoid(s * f, log_f)
    return float(np.sqrt(variance) / (2 * np.pi * carrier))


def dbc(s_phi):
    """L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def crossing(x, first, second):
    """X (log-interpolated) where FIRST - SECOND changes sign once."""
    x = _array(x, "x", positive=True)
    first = _array(first, "first")
    second = _array(second, "second")
    if not x.size == first.size == second.size or np.any(np.diff(x) <= 0):
        raise MeasureError("x must rise with one value of each curve")
    difference = first - second
    change = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) <= 0)[0]
    if change.size == 0:
        raise MeasureError("the curves do not cross")
    if change.size > 1 and not np.all(difference[change[0] + 1:change[-1] + 1] == 0):
        raise MeasureError("the curves cross more than once")
    k = change[0]
    if difference[k] == difference[k + 1]:
        return float(x[k])
    fraction = difference[k] / (difference[k] - difference[k + 1])
    return float(np.exp(np.log(x[k]) + fraction * (np.log(x[k + 1]) - np.log(x[k]))))


def white_jitter_psd(sigma, rate):
    """One-sided S_phi (rad^2/Hz) of white timing jitter SIGMA sampled at RATE.

    The phase error 2 pi RATE SIGMA per sample spreads evenly up to RATE / 2.
    """
    if sigma < 0 or rate <= 0:
        raise MeasureError("jitter must be non-negative and the rate positive")
    return (2 * np.pi * rate * sigma) ** 2 / (rate / 2)


def edge_jitter(capacitances, slew_rates, temperature):
    """RMS timing noise (s) of a chain of edges, sqrt(sum kT/C / SR^2)."""
    caps = _array(capacitances, "capacitances", positive=True)
    rates = np.abs(_array(slew_rates, "slew rates", positive=False))
    if caps.size != rates.size or np.any(rates == 0):
        raise MeasureError("need one non-zero slew rate per capacitance")
    kelvin = temperature + 273.15
    return float(np.sqrt(np.sum(BOLTZMANN * kelvin / caps / rates ** 2)))
