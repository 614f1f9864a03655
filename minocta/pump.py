# ==============================================================================
# pump.py   Phase detector, pump and follower measurements
# ==============================================================================
"""Measurements and deck helpers shared by the pfdcp and pump_dev benches."""

import importlib.util
import os
import pathlib
import re

import numpy as np

from minocta import spice
from minocta.measure import MeasureError, crossings

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Pump and filter nominal values
NOMINAL_CURRENT = 20e-6
NOMINAL_VDD = 0.70
WINDOW_MARGIN = 0.20
REF_PERIOD = 4e-9


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------

def pulse_widths(time, value, level):
    """Widths of the high pulses of VALUE that start and end inside the record."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for start in rises:
        later = falls[falls > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise MeasureError("no complete high pulse")
    return np.array(widths)


def charge(time, current, start, stop):
    """Integral of CURRENT over [start, stop]."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays")
    if not np.all(np.isfinite(current)):
        raise MeasureError("current holds a non-finite value")
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("charge window lies outside the waveform")
    mask = (time > start) & (time < stop)
    t = np.concatenate([[start], time[mask], [stop]])
    return float(np.trapezoid(np.interp(t, time, current), t))


def zero_offset(offsets, charges):
    """Offset at which the charge crosses zero, by linear interpolation.

    OFFSETS must increase.  The charge must change sign exactly once over
    them, else the zero is not bracketed and the figure can't be given.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasureError("need two or more offsets with one charge each")
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("offsets must increase")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("charge holds a non-finite value")
    sign = np.sign(charges)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if change.size != 1:
        raise MeasureError("zero charge is not bracketed once by the offsets")
    k = change[0]
    if charges[k] == charges[k + 1]:
        return float(offsets[k])
    return float(offsets[k] - charges[k] * (offsets[k + 1] - offsets[k]) / (charges[k + 1] - charges[k]))


def line_zero(offsets, charges):
    """Offset at which the least-squares line through the charges is zero.

    Unlike zero_offset, the zero may lie outside the offsets, because the
    charge of a pump with both branches on is linear on both sides of it.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape or np.unique(offsets).size < 2:
        raise MeasureError("need two or more distinct offsets with one charge each")
    if not np.all(np.isfinite(charges)):
        raise MeasureError("charge holds a non-finite value")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0:
        raise MeasureError("charge does not change with the offset")
    return float(-intercept / slope)


def worst_deviation(values, nominal):
    """Largest |value / nominal - 1| of a set of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no values or a non-finite value")
    if nominal <= 0:
        raise MeasureError("nominal must be positive")
    return float(np.max(np.abs(values / nominal - 1)))


def sigma_percent(values, nominal):
    """Standard deviation of VALUES in percent of NOMINAL."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("need two or more values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    if not np.isfinite(nominal) or nominal <= 0:
        raise MeasureError("nominal must be positive")
    return float(100 * np.std(values) / nominal)


# Two-sided 99% of a normal spread
FACTOR_SIGMAS = 2.58


def current_factor(sigma_pct, sigmas=FACTOR_SIGMAS):
    """Low and high end of the pump current, as a gain factor, SIGMAS either
    side of nominal for a spread of SIGMA_PCT percent."""
    if isinstance(sigma_pct, bool) or not isinstance(sigma_pct, (int, float, np.floating, np.integer)):
        raise MeasureError(f"pump current sigma {sigma_pct!r} is not a number")
    if not np.isfinite(sigma_pct) or sigma_pct < 0:
        raise MeasureError(f"pump current sigma {sigma_pct} % is not a positive finite number")
    half = sigmas * float(sigma_pct) / 100
    if half >= 1:
        raise MeasureError(f"pump current sigma {sigma_pct} % leaves no current at its low end")
    return 1 - half, 1 + half


def bandwidth(frequency, magnitude):
    """First frequency at which MAGNITUDE falls 3 dB below its first point."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise MeasureError("frequency and magnitude must be equal arrays")
    if np.any(np.diff(frequency) <= 0) or np.any(magnitude <= 0):
        raise MeasureError("frequency must increase and magnitude be positive")
    level = magnitude[0] / np.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("magnitude never falls 3 dB")
    k = below[0]
    if k == 0:
        raise MeasureError("magnitude starts below its own 3 dB level")
    # interpolate in log frequency
    f0, f1 = np.log10(frequency[k - 1]), np.log10(frequency[k])
    m0, m1 = magnitude[k - 1], magnitude[k]
    return float(10 ** (f0 + (level - m0) * (f1 - f0) / (m1 - m0)))


# ------------------------------------------------------------------------------
# Corner and window
# ------------------------------------------------------------------------------

def window(vdd):
    """Low, middle and high control voltages of the window."""
    return (WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN)


def nominal_current(corner):
    """Pump current that bias sets at this corner: I R holds with vdd."""
    return NOMINAL_CURRENT * (corner.vdd / NOMINAL_VDD) / float(corner.params.get("rscale", 1))


# ------------------------------------------------------------------------------
# Mismatch copies of cell netlists
# ------------------------------------------------------------------------------

SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", re.S | re.M | re.I)


def cell_text(cells):
    """Subcircuit text of CELLS from the signoff netlist or build/spice.

    A cell drawn from sub-cells comes first, then every subcircuit below it
    that the same netlist defines, each once.
    """
    if "SIGNOFF_NETLIST" in os.environ:
        sources = [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
    else:
        sources = [spice.SPICE_BUILD / f"{cell}.sp" for cell in cells]
    found = {}
    for source in sources:
        if not source.exists():
            raise FileNotFoundError(f"no netlist {source}")
        text = spice.netlist_text(source)
        for match in SUBCKT.finditer(text):
            found[match.group(1).lower()] = match.group(0)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise ValueError(f"netlist lacks {', '.join(missing)}")
    texts = {}
    for cell in cells:
        names = [cell]
        for name in names:
            for line in found[name].splitlines():
                words = line.split()
                if words and words[0][0].lower() == "x":
                    child = instance_cell(words)
                    if child in found and child not in names:
                        names.append(child)
        texts[cell] = "\n".join(found[name] for name in names)
    return texts


# ------------------------------------------------------------------------------
# Subcircuit hierarchy
# ------------------------------------------------------------------------------

def instance_cell(words):
    """Lower-case subcircuit name of an X line split into WORDS."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise ValueError(f"instance without nets or subcircuit: {' '.join(words)}")
    return names[-1].lower()


def subcircuit_parts(text):
    """Header words and element lines of every subcircuit in TEXT, in order."""
    parts = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"misplaced .subckt: {line}")
            current = words[1].lower()
            parts[current] = (words, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            parts[current][1].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} not closed")
    if not parts:
        raise ValueError("no subcircuit")
    return parts


def flat_elements(text):
    """Kind and nets of every device and passive of the first subcircuit in TEXT.

    Instances of the subcircuits that TEXT defines are expanded in netlist
    order, and the nets inside them are named by instance path as ngspice
    names them (xmaster_up.mb).
    """
    flatten = _flattener()
    cells = flatten.subcircuits(text)
    if not cells:
        raise ValueError("no subcircuit")
    devices, _ = flatten.flatten(text, next(iter(cells)))
    return [(device.kind, [net.lower() for net in device.nets])
            for device in devices if device.kind in ("n", "r", "c")]


def _flattener():
    spec = importlib.util.spec_from_file_location("flatten", ROOT / "scripts" / "flatten.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def with_mismatch(text, suffix, rng, sigma_1fin):
    """Copy of one subcircuit renamed CELL_SUFFIX, with delvtrand on every device.

    TEXT holds the subcircuit first, then any sub-cells below it.  Every
    instance of a sub-cell gets a copy of its own, CHILD_SUFFIX_INSTANCE,
    and the draws follow netlist order as if the cell were flat.  Each
    device gets a threshold shift drawn from RNG with a standard deviation
    of sigma_1fin / sqrt(nfin).
    """
    parts = subcircuit_parts(text)
    copies = []
    devices = 0

    def copy(name, new, path):
        nonlocal devices
        header, body = parts[name]
        slot = len(copies)
        copies.append(None)
        lines = [" ".join([header[0], new] + header[2:])]
        for line in body:
            words = line.split()
            kind = words[0][0].lower()
            if kind == "n":
                fins = re.search(r"\bnfin=([0-9.eE+-]+)", line)
                if fins is None:
                    raise ValueError(f"device without nfin: {line}")
                shift = rng.normal(0.0, sigma_1fin / np.sqrt(float(fins.group(1))))
                line = f"{line} delvtrand={shift:.6e}"
                devices += 1
            elif kind == "x" and instance_cell(words) in parts:
                child = instance_cell(words)
                instance = f"{path}{words[0].lower()}"
                child_copy = f"{child}_{suffix}_{instance}"
                position = max(i for i, word in enumerate(words) if word.lower() == child)
                words[position] = child_copy
                line = " ".join(words)
                copy(child, child_copy, instance + "_")
            lines.append(line)
        lines.append(".ends")
        copies[slot] = "\n".join(lines)

    top = next(iter(parts))
    copy(top, f"{top}_{suffix}", "")
    if devices == 0:
        raise ValueError("subcircuit holds no device")
    return "\n".join(copies) + "\n"


# ------------------------------------------------------------------------------
# Front-end decks
# ------------------------------------------------------------------------------

FRONT_CELLS = ["refbuf", "pfd", "charge_pump", "follower", "bias"]
FEEDBACK_CELLS = ["phase_buffer", "retimer"]
EDGE = 30e-12
SOURCE_OHMS = 50

# Tap clock of a retimer fed as in the core: low for about half a period of
# the fastest band (7.9 GHz at tt) before each rising edge, which keeps the
# pfdcp decks short, with the divider output rising as it falls, a quarter
# of a 4 GHz period before the capture, and falling DATA_HOLD after it.  The
# clock rests high, because the retimer then drives its output stage from
# yn; resting low leaves qb floating, and it leaks towards mid-rail over a
# settling run.
TAP_LOW = 60e-12
DATA_HOLD = 40e-12


def clock_pwl(name, node, edges, vdd, period=REF_PERIOD):
    """PWL clock through SOURCE_OHMS: rising at each edge, high for half a period."""
    points = [(0.0, 0.0)]
    for edge in edges:
        for t, v in ((edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                     (edge + period / 2 - EDGE / 2, vdd), (edge + period / 2 + EDGE / 2, 0.0)):
            points.append((t, v))
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {name}_src 0 pwl({body})\nr{name} {name}_src {node} {SOURCE_OHMS}\n"


def retimer_pwl(edges, vdd, period=REF_PERIOD, wake=None):
    """Tap clock and divider output through SOURCE_OHMS for a retimer at fb.

    The tap clock (net fb_clk) rises at each edge, after TAP_LOW low, and
    again half a period later, when the divider output (net fb_d) is low
    again, so the retimer's output is high for half a period as in clock_pwl.
    With WAKE, the tap clock starts low and first rises at WAKE.
    """
    edges = sorted(edges)
    if not edges or edges[0] - TAP_LOW - EDGE / 2 <= (wake or 0.0) + EDGE / 2:
        raise ValueError("the first tap clock edge needs TAP_LOW before it")
    if DATA_HOLD + EDGE >= period / 2 - TAP_LOW:
        raise ValueError("the period is too short for the tap clock and data")
    clock = [(0.0, vdd)]
    if wake is not None:
        if wake - EDGE / 2 <= 0:
            raise ValueError("the tap clock wakes before time zero")
        clock = [(0.0, 0.0), (wake - EDGE / 2, 0.0), (wake + EDGE / 2, vdd)]
    data = [(0.0, 0.0)]
    for edge in edges:
        for rise in (edge, edge + period / 2):
            fall = rise - TAP_LOW
            clock += [(fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0),
                      (rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd)]
        start, stop = edge - TAP_LOW, edge + DATA_HOLD
        data += [(start - EDGE / 2, 0.0), (start + EDGE / 2, vdd),
                 (stop - EDGE / 2, vdd), (stop + EDGE / 2, 0.0)]
    for points in (clock, data):
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise ValueError("tap clock or data edges overlap")
    text = ""
    for name, points in (("fb_clk", clock), ("fb_d", data)):
        body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
        text += f"v{name} {name}_src 0 pwl({body})\nr{name} {name}_src {name} {SOURCE_OHMS}\n"
    return text


def front_end(tag, vctrl, vdd, suffix="", enable="vdd", code=(1, 0, 0, 0, 0, 0), supplies=None,
              fb_suffix=None, core_clocks=False):
    """One reference buffer, PFD, pump, follower and bias copy holding vctrl.

    Clocks come from the nets ref_in and fb_in, fb through a second reference
    buffer in place of the retimer, on vdd.  With CORE_CLOCKS, fb comes as
    in the core instead: a tap buffer from fb_clk clocks a retimer whose data
    is fb_d (retimer_pwl), and ref and fb each drive their buffer to the
    logic with its clock load.  vctrl is held by the source vc_TAG, whose
    branch current is the pump's output.  VDD sets the PFD start state.
    CODE lists icp5 first.  Cell names take _SUFFIX, and the fb path's
    _FB_SUFFIX where given.
    """
    s = f"_{suffix}" if suffix else ""
    fb = f"_{fb_suffix}" if fb_suffix else s
    supply = {cell: "vdd" for cell in FRONT_CELLS}
    supply.update(supplies or {})
    bits = " ".join("vdd" if bit else "vss" for bit in code)
    lines = [
        f"vc_{tag} vctrl_{tag} 0 {vctrl:.6g}",
        f"xra_{tag} ref_in ref_{tag} {supply['refbuf']} vss refbuf{s}",
    ]
    nets = ["ref", "fb", "up", "upb", "dn", "dnb", "ib", "ibf", "vrep"]
    if core_clocks:
        lines += [
            f"xtap_{tag} fb_clk tap_{tag} vdd vss phase_buffer{fb}",
            f"xrt_{tag} fb_d tap_{tag} fb_{tag} vdd vss retimer{fb}",
            f"xro_{tag} ref_{tag} ref_out_{tag} vdd vss phase_buffer",
            f"xfo_{tag} fb_{tag} fb_out_{tag} vdd vss phase_buffer",
            f"xlr_{tag} ref_out_{tag} vss logic_ref_load",
            f"xlf_{tag} fb_out_{tag} vss logic_fb_load",
        ]
        nets.append("tap")
    else:
        lines.append(f"xrb_{tag} fb_in fb_{tag} vdd vss refbuf{fb}")
    lines += [
        f"xpfd_{tag} ref_{tag} fb_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} {supply['pfd']} vss pfd{s}",
        f"xcp_{tag} up_{tag} upb_{tag} dn_{tag} dnb_{tag} {enable} {bits} ib_{tag} vctrl_{tag} vrep_{tag} "
        f"{supply['charge_pump']} vss charge_pump{s}",
        f"xf_{tag} vctrl_{tag} vrep_{tag} ibf_{tag} {supply['follower']} vss follower{s}",
        f"xb_{tag} ib_{tag} vp2_{tag} vp1_{tag} vp0_{tag} ibf_{tag} vth_{tag} vtl_{tag} {supply['bias']} vss bias{s}",
    ]
    for net in nets:
        lines.append(f"cw_{net}_{tag} {net}_{tag} vss {{1f*wire_scale}}")

    # With both clocks low, one PFD output high is also a DC solution, so
    # the operating point is steered to the reset state.
    lines.append(f".nodeset v(xpfd_{tag}.q_up)=0 v(xpfd_{tag}.q_dn)=0 "
                 f"v(xpfd_{tag}.x_up)={vdd:g} v(xpfd_{tag}.x_dn)={vdd:g}")
    return "\n".join(lines) + "\n"
