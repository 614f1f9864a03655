# ==============================================================================
# loopmodel.py   Type II third-order loop: filter, margin, transfers
# ==============================================================================
"""Charge-pump loop with a series R-C1 branch and C2 across it.

Kvco is given as a magnitude in Hz/V; the pump's polarity makes the loop
negative feedback.  Reference sampling enters as exp(-s T/2), the PFD and pump
as a pure delay.
"""

import numpy as np
from scipy.optimize import brentq

from minocta.measure import MeasureError

# Ratio for the largest margin of 65 degrees, zero and pole sqrt(1 + 19.4) from the centre
CAP_RATIO = 19.4
SPREAD = np.sqrt(1.0 + CAP_RATIO)


def largest_lead(ratio=CAP_RATIO):
    """Phase lead in degrees of a filter with C1/C2 = RATIO at its centre."""
    _positive(ratio=ratio)
    spread = np.sqrt(1.0 + ratio)
    return float(np.degrees(np.arctan(spread) - np.arctan(1 / spread)))


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be positive and finite, got {value}")


class Loop:
    """One loop: pump current, oscillator gain, divide ratio and filter."""

    def __init__(self, icp, kvco, n, r, c1, c2, t_ref=0.0, delay=0.0):
        _positive(icp=icp, kvco=kvco, n=n, r=r, c1=c1, c2=c2)
        if t_ref < 0 or delay < 0:
            raise MeasureError("reference period and delay can't be negative")
        self.icp, self.kvco, self.n = float(icp), float(kvco), float(n)
        self.r, self.c1, self.c2 = float(r), float(c1), float(c2)
        self.t_ref, self.delay = float(t_ref), float(delay)

    @classmethod
    def sized(cls, fc, icp, kvco, n, t_ref=0.0, delay=0.0, centre=1.0, ratio=CAP_RATIO):
        """Loop whose continuous-time crossover is FC, with the filter's
        largest margin at CENTRE times FC and C1/C2 at RATIO."""
        r, c1, c2 = filter_values(fc, icp, kvco, n, ratio=ratio, centre=centre)
        return cls(icp, kvco, n, r, c1, c2, t_ref, delay)

    def scaled(self, gain=1.0, rscale=1.0, cscale=1.0):
        """The same loop with the gain moved and the passives spread.

        The pump current follows 1/R (bias holds Icp R), so GAIN is the
        remaining change of Icp R Kvco.
        """
        return Loop(self.icp * gain / rscale, self.kvco, self.n, self.r * rscale,
                    self.c1 * cscale, self.c2 * cscale, self.t_ref, self.delay)

    @property
    def zero_hz(self):
        return 1.0 / (2 * np.pi * self.r * self.c1)

    @property
    def pole_hz(self):
        return (self.c1 + self.c2) / (2 * np.pi * self.r * self.c1 * self.c2)

    def impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2 + s * self.r * self.c1 * self.c2))

    def lag(self, f):
        """Phase lag of sampling and delay, in radians."""
        return 2 * np.pi * np.asarray(f, dtype=float) * (self.t_ref / 2 + self.delay)

    def open_loop(self, f):
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        return self.icp * self.kvco * self.impedance(f) / (self.n * s) * np.exp(-1j * self.lag(f))

    def crossover(self):
        """Frequency where |open loop| is one, in Hz."""
        def excess(log_f):
            return np.log(np.abs(self.open_loop(np.exp(log_f))))
        low, high = np.log(1e2), np.log(1e10)
        if excess(low) < 0 or excess(high) > 0:
            raise MeasureError("no unity-gain crossing between 100 Hz and 10 GHz")
        return float(np.exp(brentq(excess, low, high, xtol=1e-10)))

    def phase_margin(self, f=None):
        """180 degrees plus the open-loop phase at the crossover (or at F)."""
        f = self.crossover() if f is None else f
        phase = (-np.pi + np.arctan(f / self.zero_hz) - np.arctan(f / self.pole_hz)
                 - self.lag(f))
        return float(np.degrees(np.pi + phase))

    # Output phase per unit source, magnitude squared
    def reference_gain(self, f):
        """Reference (and pump, divider) phase to output phase: N |G / (1 + G)|."""
        g = self.open_loop(f)
        return np.abs(self.n * g / (1 + g)) ** 2

    def oscillator_gain(self, f):
        """Free-running oscillator phase to output phase: |1 / (1 + G)|."""
        return np.abs(1 / (1 + self.open_loop(f))) ** 2

    def resistor_gain(self, f):
        """Voltage in series with R to output phase, in rad per volt."""
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        at_vctrl = (self.c1 / (self.c1 + self.c2)) / (1 + s / (2 * np.pi * self.pole_hz))
        return np.abs(at_vctrl * 2 * np.pi * self.kvco / s / (1 + self.open_loop(f))) ** 2

    def pump_gain(self, f):
        """Pump noise current to output phase, in rad per ampere."""
        return self.reference_gain(f) * (2 * np.pi / self.icp) ** 2


def filter_values(fc, icp, kvco, n, ratio=CAP_RATIO, centre=1.0):
    """R, C1, C2 for crossover FC with the zero and pole sqrt(1 + ratio)
    either side of CENTRE times FC."""
    _positive(fc=fc, icp=icp, kvco=kvco, n=n, ratio=ratio, centre=centre)
    spread = np.sqrt(1.0 + ratio)
    omega = 2 * np.pi * fc
    zero = 2 * np.pi * centre * fc / spread
    pole = 2 * np.pi * centre * fc * spread

    # |Icp Kvco Z / (N s)| = 1 at FC
    total = icp * kvco / (n * omega ** 2) * np.hypot(1, omega / zero) / np.hypot(1, omega / pole)
    c1 = total * ratio / (1.0 + ratio)
    c2 = total - c1
    r = 1 / (zero * c1)
    return r, c1, c2


def worst_case(loop, gains, spreads):
    """Lowest and highest crossover and lowest margin over gains and spreads.

    SPREADS lists (rscale, cscale) pairs.
    """
    crossovers, margins = [], []
    for gain in gains:
        for rscale, cscale in spreads:
            moved = loop.scaled(gain, rscale, cscale)
            fc = moved.crossover()
            crossovers.append(fc)
            margins.append(moved.phase_margin(fc))
    return min(crossovers), max(crossovers), min(margins)


def allowed_range(candidates, build, gains, spreads, fc_limits, margin_min):
    """Candidate crossovers whose loop stays inside the limits in every case.

    BUILD maps a nominal crossover to a Loop.  Returns the passing candidates
    and, for every candidate, (lowest fc, highest fc, lowest margin).
    """
    passing, cases = [], []
    for fc in candidates:
        low, high, margin = worst_case(build(fc), gains, spreads)
        cases.append((low, high, margin))
        if low >= fc_limits[0] and high <= fc_limits[1] and margin >= margin_min:
            passing.append(fc)
    return passing, cases
