# ==============================================================================
# vload.py   Whole vctrl load and the feedback delay
# ==============================================================================
"""Admittance of the vctrl node as the core loads it, the ring's share of it,
and the delay from a ring edge to the feedback edge at the PFD.

The ring's tuning gates are read with the ring running, because their
capacitance follows the swing.  vctrl is stepped by an ideal source, and the
charge that the source delivers is averaged over whole cycles of the vctrl
current at each level, so the current that the ring nodes couple into vctrl
cancels.  The eight ring phases load vctrl alike, so that current repeats
every eighth of a period, and any window between two rising phase edges
holds whole cycles of it.
"""

import pathlib

import numpy as np
from scipy.optimize import least_squares

from minocta import measure, ringsim, spice

ADMITTANCE_SWEEP = "dec 10 1e4 1e10"
SENSED = ringsim.SENSED

# Divider released after the ring has started; the first feedback edge
# comes within 0.6 ns of the release at every corner
DIVIDER_RELEASE = 0.5e-9
FEEDBACK_STOP = 1.5e-9
DIVIDE_SELECT = {16: (0, 0), 14: (0, 1), 12: (1, 0)}


# ------------------------------------------------------------------------------
# Filter fit
# ------------------------------------------------------------------------------

def filter_admittance(logs, omega):
    """Admittance at OMEGA of a leak, C2 and a series R-C1 branch, from the
    logs of (R, C1, C2, leak), with a series Rh-Ch branch beside them when
    LOGS holds (Rh, Ch) as well."""
    r, c1, c2, leak, *held = np.exp(logs)
    s = 1j * omega
    admittance = leak + s * c2 + s * c1 / (1 + s * r * c1)
    if held:
        rh, ch = held
        admittance = admittance + s * ch / (1 + s * rh * ch)
    return admittance


def fit_residual(logs, omega, admittance):
    """filter_admittance's error at each point, relative to the measured."""
    error = (filter_admittance(logs, omega) - admittance) / np.abs(admittance)
    return np.concatenate([error.real, error.imag])


def fit_filter(freq, admittance):
    """R, C1, C2 of a series R-C1 branch with C2 across it, from its admittance.

    The fit carries a conductance across the filter, because the off
    switches and the idle pump leak when hot.  It must lie below the sweep's
    lowest frequency, far under the loop's crossover, and is not returned.
    """
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.size < 4 or freq.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise measure.MeasureError("need four or more finite admittance points")
    omega = 2 * np.pi * freq
    total = float(np.median(admittance.imag[:3] / omega[:3]))
    high = float(admittance.imag[-1] / omega[-1])
    if total <= 0 or high <= 0 or high >= total:
        raise measure.MeasureError("admittance is not that of the loop filter")
    corner = freq[np.argmax(admittance.real > 0.5 * admittance.real.max())]
    leak = max(float(admittance.real[0]), 1e-3 * omega[0] * total)
    start = np.log([1 / (2 * np.pi * corner * (total - high)), total - high, high, leak])
    fit = least_squares(fit_residual, start, args=(omega, admittance), xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(fit_residual(fit.x, omega, admittance))) > 0.02:
        r, c1, c2, leak = held_fit(omega, admittance, fit.x)
    else:
        r, c1, c2, leak = (float(v) for v in np.exp(fit.x))
    if leak > omega[0] * (c1 + c2):
        raise measure.MeasureError(f"filter leaks {leak:.3g} S, a corner above {freq[0]:.3g} Hz")
    return r, c1, c2


def held_fit(omega, admittance, plain):
    """R, C1, C2 and leak with a switched hold capacitor on the node.

    The vctrl monitor's sampling switches put its hold capacitors on vctrl
    through their on-resistance, a series Rh-Ch branch whose pole lies far
    above the loop.  Below it the branch is part of C2, which is returned
    with it.  PLAIN is the fit without the branch, the start of this one.
    """
    r, c1, c2, leak = np.exp(plain)
    starts = [np.log([r, c1, c2 * fraction, leak, 1 / (2 * np.pi * 1e9 * c2 * (1 - fraction)),
                      c2 * (1 - fraction)]) for fraction in (0.7, 0.5)]
    fits = [least_squares(fit_residual, start, args=(omega, admittance), xtol=1e-12, ftol=1e-12)
            for start in starts]
    worst = [np.max(np.abs(fit_residual(found.x, omega, admittance))) for found in fits]
    fit = fits[int(np.argmin(worst))]
    if min(worst) > 0.02:
        raise measure.MeasureError("admittance does not fit R with C1 and C2 within 2%, "
                                   "with or without a held capacitor")
    r, c1, c2, leak, rh, ch = (float(v) for v in np.exp(fit.x))
    # The filter's own pole is R against the whole C2, the held part
    # included, where the loop gain is already about 20 dB down.  Five times
    # above it the branch's phase is under 0.2 rad, a few % of C2.
    if 1 / (rh * ch) < 5 / (r * (c2 + ch)):
        raise measure.MeasureError(f"held capacitor's pole at {1 / (2 * np.pi * rh * ch):.3g} Hz is not "
                                   "far above the filter's")
    return r, c1, c2 + ch, leak


def whole_filter(freq, admittance, ring):
    """R, C1, C2 fitted to the AC admittance with the ring's capacitance RING across it."""
    if not np.isfinite(ring) or ring < 0:
        raise measure.MeasureError(f"ring capacitance {ring} is not a capacitance")
    freq = np.asarray(freq, dtype=float)
    return fit_filter(freq, np.asarray(admittance, dtype=complex) + 2j * np.pi * freq * ring)


# ------------------------------------------------------------------------------
# AC admittance of filter, idle pump, follower and bias
# ------------------------------------------------------------------------------

def code_bits(code):
    """icp5 first."""
    if not 0 <= code < 64:
        raise ValueError(f"pump code {code} out of range")
    return tuple((code >> bit) & 1 for bit in range(5, -1, -1))


# The wires that spice/core.sp places between blocks on each deck's nets
ADMITTANCE_WIRES = ("ibias", "vrep", "ibias_follower", "vpreset2", "vpreset1", "vpreset0", "vtrack_hi",
                    "vtrack_lo", "vc_low", "vc_high")
FEEDBACK_WIRES = tuple(f"tap{k}" for k in range(8)) + ("divided", "fb", "up", "upb", "dn", "dnb")


def core_wires(nets):
    return "\n".join(f"Cwire_{net} {net} 0 {{1f*wire_scale}}" for net in nets)


# The monitor's nodes with mon_clk low, in vdd: its latches hold either
# state, and the operating point fails at ff without a start on one
MONITOR_CLOCK = {"clk_1": 1, "clk_2": 0, "clk_3": 1, "clk_late": 0, "eval_b": 1, "eval_s": 0, "eval": 0,
                 "sample_s": 1, "sample": 1, "sample_b": 0}
MONITOR_SIDE = {"tail": 1, "pair_p": 1, "pair_n": 1, "out_p": 1, "out_n": 1, "won_p": 0, "won_n": 0,
                "state": 0, "state_b": 1, "state_s": 1, "state_b_s": 1}
# The bias ladder's tracking taps, vtrack_lo and vtrack_hi, in vdd
MONITOR_TAPS = (0.38, 0.62)
# The hold capacitors that sample vctrl: the low comparator takes vctrl on
# its inn pin and the high one on its inp pin (spice/core.sp, vctrl_monitor).
# Between comparisons their switches are closed, so they sit at vctrl, and a
# restart that moves vctrl moves them with it.
MONITOR_VCTRL_HOLDS = ("xmonitor.xlow.hold_n", "xmonitor.xhigh.hold_p")


def monitor_nodeset(vdd, vctrl):
    """.nodeset of the monitor between comparisons, both outputs low."""
    values = {f"xmonitor.{net}": level * vdd for net, level in MONITOR_CLOCK.items()}
    for side in ("low", "high"):
        values.update({f"xmonitor.x{side}.{net}": level * vdd for net, level in MONITOR_SIDE.items()})
    low, high = (tap * vdd for tap in MONITOR_TAPS)
    values.update({"xmonitor.xlow.hold_p": low, "xmonitor.xhigh.hold_n": high, "vc_low": 0.0, "vc_high": 0.0})
    values.update(dict.fromkeys(MONITOR_VCTRL_HOLDS, vctrl))
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in values.items())


def admittance_deck(corner, folder, vctrl, code, name, shunt=False):
    """vctrl held by an AC source, the pump idle in lock at CODE.

    SHUNT puts 1 Tohm on every node, for an operating point that fails without.
    """
    vdd = corner.vdd
    bits = "\n".join(f"Vicp{5 - k} icp{5 - k} 0 {vdd if bit else 0:g}" for k, bit in enumerate(code_bits(code)))
    return f"""* vctrl admittance: filter, idle pump, follower, bias and monitor
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
Vt vctrl 0 dc {vctrl:.6g} ac 1
Vcp_en cp_en 0 {vdd:g}
Vup up 0 0
Vupb upb 0 {vdd:g}
Vdn dn 0 0
Vdnb dnb 0 {vdd:g}
{bits}
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xpump up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd 0 charge_pump
Xfollower vctrl vrep ibias_follower vdd 0 follower
Xbias ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd 0 bias
Xfilter vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd 0 loop_filter
* the monitor between comparisons: its sampling switches hold vctrl on its
* hold capacitors, mon_clk low
Xmonitor vctrl vtrack_lo vtrack_hi 0 vc_low vc_high vdd 0 vctrl_monitor
{monitor_nodeset(vdd, vctrl)}
{core_wires(ADMITTANCE_WIRES)}
* the monitor's latches take more Newton iterations at ff than the default
.option itl1=1000
{".option rshunt=1e12" if shunt else ""}
.control
set wr_singlescale
set wr_vecnames
ac {ADMITTANCE_SWEEP}
let yre = -real(i(Vt))
let yim = -imag(i(Vt))
wrdata {name}.dat yre yim
.endc
.end
"""


def admittance_run(corner, folder, vctrl, code, name, run=None):
    """Admittance run in FOLDER, again with 1 Tohm shunts where the first stops.

    The bias's operating point fails at ss, 0.665 V, -40 C for some codes
    and solves with the shunts, which carry under 1 pA against the pump's
    microamps and 1e-12 S against the filter's 3e-7 S at 10 kHz.
    Returns the data file.
    """
    run = run or spice.run
    try:
        run(admittance_deck(corner, folder, vctrl, code, name), folder, name)
    except spice.SimulationError:
        run(admittance_deck(corner, folder, vctrl, code, name, shunt=True), folder, name)
    return pathlib.Path(folder) / f"{name}.dat"


def read_admittance(path):
    """Frequency and complex admittance of an admittance run."""
    data = spice.read_data(path)
    names = list(data)
    if len(names) != 3 or "yre" not in data or "yim" not in data:
        raise spice.SimulationError(f"{path}: expected frequency, yre and yim")
    return data[names[0]], data["yre"] + 1j * data["yim"]


# ------------------------------------------------------------------------------
# Ring's tuning gates with the ring running
# ------------------------------------------------------------------------------

def _integral(time, value, start, end):
    """Integral of the sampled VALUE from START to END, ends interpolated."""
    inside = (time > start) & (time < end)
    t = np.concatenate([[start], time[inside], [end]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.trapezoid(v, t))


def window_charges(time, current, windows):
    """Mean charge, mean current and centre time over each (start, end) window.

    The charge is the running integral of CURRENT from the start of the run.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 3 or time.shape != current.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError("no usable vctrl source current")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time does not rise")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    result = []
    for start, end in windows:
        if not time[0] <= start < end <= time[-1]:
            raise measure.MeasureError(f"window {start:.4g} to {end:.4g} s outside the run")
        length = end - start
        mean = _integral(time, charge, start, end) / length
        flow = (np.interp(end, time, charge) - np.interp(start, time, charge)) / length
        result.append((mean, float(flow), (start + end) / 2))
    return result


def charge_capacitance(levels, charges):
    """dQ/dV over LEVELS from their window charges, gate leakage taken out.

    Between two windows the leakage is taken as the mean of the two
    windows' own mean currents.  The slope is a least-squares fit through
    the origin of the steps in charge against the steps in level.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size < 2 or levels.size != len(charges):
        raise measure.MeasureError("need two or more levels, each with its window charge")
    steps, moved = [], []
    for k in range(levels.size - 1):
        (q0, i0, t0), (q1, i1, t1) = charges[k], charges[k + 1]
        steps.append(levels[k + 1] - levels[k])
        moved.append(q1 - q0 - (i0 + i1) / 2 * (t1 - t0))
    steps, moved = np.array(steps), np.array(moved)
    if np.sum(steps ** 2) <= 0:
        raise measure.MeasureError("levels do not move")
    return float(np.sum(steps * moved) / np.sum(steps ** 2))


def whole_cycles(edges, start, end):
    """First and last of EDGES inside START to END, at least one interval apart."""
    inside = np.asarray(edges, dtype=float)
    inside = inside[(inside >= start) & (inside <= end)]
    if inside.size < 2:
        raise measure.MeasureError(f"{inside.size} edges between {start:.4g} and {end:.4g} s")
    return float(inside[0]), float(inside[-1])


def ring_capacitance(time, current, levels, windows, edges, guard=0.0):
    """Ring's capacitance on vctrl over LEVELS, each read over whole
    intervals of EDGES inside its (start, end) window.

    Each window ends GUARD early, clear of the edge of the next step.
    """
    spans = [whole_cycles(edges, start, end - guard) for start, end in windows]
    return charge_capacitance(levels, window_charges(time, current, spans))


def phase_edges(time, phases, vdd):
    """Rising mid-rail crossings of every phase, sorted."""
    found = [measure.crossings(time, wave, vdd / 2, "rise") for wave in phases]
    return np.sort(np.concatenate(found)) if found else np.array([])


def chord_capacitance(levels, capacitances, vctrl):
    """Capacitance at VCTRL from the chords between adjacent LEVELS.

    Each chord counts at its middle; between middles it is interpolated and
    beyond them held.
    """
    levels = np.asarray(levels, dtype=float)
    capacitances = np.asarray(capacitances, dtype=float)
    if levels.size < 2 or capacitances.size != levels.size - 1 or np.any(np.diff(levels) <= 0):
        raise measure.MeasureError("need rising levels and one capacitance between each pair")
    if not np.all(np.isfinite(capacitances)) or np.any(capacitances <= 0):
        raise measure.MeasureError(f"chord capacitances {capacitances} are not all positive")
    if not levels[0] <= vctrl <= levels[-1]:
        raise measure.MeasureError(f"vctrl {vctrl:.4g} V outside the levels {levels[0]:.4g} to {levels[-1]:.4g} V")
    middles = (levels[1:] + levels[:-1]) / 2
    return float(np.interp(vctrl, middles, capacitances))


# ------------------------------------------------------------------------------
# Feedback delay: ring edge to feedback edge at the PFD
# ------------------------------------------------------------------------------

def feedback_deck(corner, folder, band, vctrl, divide, name):
    """Clock generator at BAND and VCTRL with the core's feedback path on tap0 and tap7.

    The divider leaves reset once the ring runs; the retimer drives the
    PFD's feedback input, with the reference held low.
    """
    vdd = corner.vdd
    if divide not in DIVIDE_SELECT:
        raise ValueError(f"no divider select for {divide}")
    sel1, sel0 = DIVIDE_SELECT[divide]
    release = f"0.5*(1+tanh((time-{DIVIDER_RELEASE:.3e})/10p))"
    return f"""* feedback path from the ring to the PFD, band {band}
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
{ringsim.clockgen_body(corner, band, vctrl)}
Bdiv_rst div_rst 0 v={vdd:g}*(1-{release})
Vdiv_sel1 div_sel1 0 {vdd * sel1:g}
Vdiv_sel0 div_sel0 0 {vdd * sel0:g}
Xdivider tap0 div_rst div_sel1 div_sel0 divided vdd 0 divider
Xretimer divided tap7 fb vdd 0 retimer
Xfb_out fb fb_out vdd 0 phase_buffer
Xlogic_fb fb_out 0 logic_fb_load
Vref ref 0 0
Xpfd ref fb up upb dn dnb vdd 0 pfd
{core_wires(FEEDBACK_WIRES)}
{ringsim.ring_start(corner)}
.options klu
.save v(xclk.r7) v(xclk.r3) v(tap7) v(fb)
.tran {spice.MAX_STEP} {FEEDBACK_STOP:.4e} 0 {spice.MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(xclk.r7) v(xclk.r3) v(tap7) v(fb)
.endc
.end
"""


def feedback_delay(time, ring_p, ring_n, tap, fb, vdd, after=0.0):
    """Ring edge to the first rising feedback edge after AFTER.

    The feedback edge is launched by the last rising tap edge before it,
    and that by the last rising zero crossing of RING_P - RING_N before the
    tap edge.  Returns the whole delay and its part up to the tap edge.
    """
    time = np.asarray(time, dtype=float)
    rises = measure.crossings(time, np.asarray(fb, dtype=float), vdd / 2, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise measure.MeasureError("no rising feedback edge")
    taps = measure.crossings(time, np.asarray(tap, dtype=float), vdd / 2, "rise")
    taps = taps[taps < rises[0]]
    if taps.size == 0:
        raise measure.MeasureError("no tap edge before the feedback edge")
    ring = measure.crossings(time, np.asarray(ring_p, dtype=float) - np.asarray(ring_n, dtype=float),
                             0.0, "rise")
    ring = ring[ring < taps[-1]]
    if ring.size < 2:
        raise measure.MeasureError("no whole ring cycle before the tap edge")
    period = ring[-1] - ring[-2]
    delay = rises[0] - ring[-1]
    if not 0 < delay < 2 * period:
        raise measure.MeasureError(f"feedback delay {delay * 1e12:.1f} ps is not within two ring periods")
    return float(delay), float(taps[-1] - ring[-1])


def read_feedback_delay(path, vdd):
    data = spice.read_data(path)
    try:
        return feedback_delay(data["time"], data["v(xclk.r7)"], data["v(xclk.r3)"], data["v(tap7)"],
                              data["v(fb)"], vdd, DIVIDER_RELEASE)
    except KeyError as error:
        raise spice.SimulationError(f"{path}: no {error.args[0]}") from None


def curve_capacitance(corner, levels, points, data, vctrl):
    """Ring's capacitance on vctrl at VCTRL from a sensed tuning-curve run of one band.

    Each level is read over whole eighths of a period inside its reading
    window, the chords between adjacent levels are taken at their middles
    and interpolated at VCTRL.
    """
    if SENSED not in data:
        raise measure.MeasureError("the tuning run wrote no vctrl source current")
    phases = [data[f"v({node})"] for node in ringsim.output_nodes()]
    edges = phase_edges(data["time"], phases, corner.vdd)
    spans = {index: whole_cycles(edges, start, end - 4 * ringsim.EDGE) for _, index, start, end in points}
    if sorted(spans) != list(range(len(levels))):
        raise measure.MeasureError("the tuning run does not hold every level once")
    order = sorted(spans, key=lambda index: levels[index])
    charges = window_charges(data["time"], data[SENSED], [spans[index] for index in order])
    rising = [levels[index] for index in order]
    chords = [charge_capacitance(rising[k:k + 2], charges[k:k + 2]) for k in range(len(order) - 1)]
    return chord_capacitance(rising, chords, vctrl), chords
