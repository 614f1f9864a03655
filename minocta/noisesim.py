# ==============================================================================
# noisesim.py   ngspice decks for the noise budget
# ==============================================================================
"""Decks for oscillator kicks, held-node .noise, node capacitance and pump noise.

Held nodes are driven by a DC source through a zero-volt sense source.  A CCCS
copies the sense current into a noiseless 1 ohm resistor, so the noise voltage
there reads as the node's short-circuit noise current in A/sqrt(Hz).
"""

import numpy as np

from minocta import measure, pump, ringsim, spice

STAGES = 4
BANK_NODES = [f"bank{side}{bit}" for side in "np" for bit in range(ringsim.BAND_BITS)]
RING_NODES = [f"r{k}" for k in range(8)]
NOISE_SWEEP = "dec 3 1e3 1e10"


def ring_node(name):
    return f"xclk.{name}"


def bank_node(stage, name, prefix="xclk.xring"):
    return f"{prefix}.xstage{stage}.{name}"


def all_bank_nodes(prefix="xclk.xring"):
    return [bank_node(stage, name, prefix) for stage in range(1, STAGES + 1) for name in BANK_NODES]


def _sense(tag, node, level, ac=""):
    return (f"Vhold_{tag} hold_{tag} 0 dc {level:.6g}{ac}\n"
            f"Vsense_{tag} hold_{tag} {node} 0\n"
            f"Fcopy_{tag} 0 meas_{tag} Vsense_{tag} 1\n"
            f"Rcopy_{tag} meas_{tag} 0 1 noisy=0\n")


def _noise_control(tag, plot, filename):
    return (f"noise v(meas_{tag}) vvctrl {NOISE_SWEEP}\n"
            f"setplot noise{plot}\n"
            f"wrdata {filename} onoise_spectrum")


def noise_table(path):
    """Frequency and density columns of a noise wrdata file."""
    try:
        data = spice.read_data(path)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    names = list(data)
    if len(names) != 2:
        raise spice.SimulationError(f"{path}: expected frequency and one spectrum")
    return data[names[0]], data[names[1]]


# ------------------------------------------------------------------------------
# Oscillator transient with charge kicks
# ------------------------------------------------------------------------------

def kick_pwl(times, charge, width):
    """PWL of trapezoid current pulses of CHARGE each, WIDTH at half height."""
    edge = width / 4
    level = charge / width
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {level:.6e}",
                   f"{start + width:.6e} {level:.6e}", f"{start + width + edge:.6e} 0"]
    return " ".join(points)


def oscillator_deck(corner, folder, band, vctrl, stop, kicks, charge, width, node, name, saves,
                    sense=False):
    """Clock generator at BAND and VCTRL with current kicks into NODE.

    The kick source is present with zero charge in the unkicked run, so both
    runs share its breakpoints.  VCTRL can also be an expression of time
    from ringsim.stepped().  SENSE drives vctrl through a sense source and
    writes its current as well.
    """
    vdd = corner.vdd
    start = {"xclk.r0": vdd, "xclk.r4": 0.0, "xclk.r2": vdd, "xclk.r6": 0.0}
    initial = " ".join(f"v({n})={v:g}" for n, v in start.items())
    loads = "\n".join(f"Cph{k} ph{k} 0 {ringsim.SERIALIZER_LOAD}" for k in range(8))
    phases = " ".join(f"ph{k}" for k in range(8))
    taps = " ".join(f"tap{k}" for k in range(8))
    vectors = " ".join([f"v({n})" for n in saves] + ([ringsim.SENSED] if sense else []))
    driver = ringsim.sensed_source(vctrl) if sense else _level_source("vctrl", vctrl)
    return f"""* clock generator with charge kicks, band {band}
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
{driver}
{ringsim.band_sources(corner, band)}
Xclk vctrl band5 band4 band3 band2 band1 band0 {phases} {taps} vdd 0 clockgen
{loads}
Ikick 0 {node} pwl({kick_pwl(kicks, charge, width)})
.ic {initial}
.tran {spice.MAX_STEP} {stop:.6e} 0 {spice.MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat {vectors}
.endc
.end
"""


def _level_source(net, level):
    if isinstance(level, str):
        return f"B{net} {net} 0 v={level}"
    return f"V{net} {net} 0 {level:.6g}"


# ------------------------------------------------------------------------------
# Ring held at one point of its cycle
# ------------------------------------------------------------------------------

def _ring_fixture(corner, band, vctrl, ac=" ac 1"):
    return (f"Vdd vdd 0 {corner.vdd:g}\n"
            f"Vvctrl vctrl 0 dc {vctrl:.6g}{ac}\n"
            f"{ringsim.band_sources(corner, band)}\n"
            f"Xring vctrl band5 band4 band3 band2 band1 band0 {' '.join(RING_NODES)} vdd 0 ring\n")


def held_ring_deck(corner, folder, band, vctrl, levels, name):
    """.noise of the short-circuit current into each ring node at LEVELS.

    LEVELS maps every ring node (r0..r7) and every bank node (xring.xstageK.NAME)
    to its voltage.  Writes NAME_<node>.dat for each ring node.
    """
    lines = [f"* ring held at one point of its cycle", spice.includes(folder, corner),
             _ring_fixture(corner, band, vctrl)]
    for node in RING_NODES:
        lines.append(_sense(node, node, levels[node]))
    for index, node in enumerate(all_bank_nodes("xring")):
        lines.append(f"Vbank{index} {node} 0 {levels[node]:.6g}")
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, node in enumerate(RING_NODES):
        control.append(_noise_control(node, 2 * index + 1, f"{name}_{node}.dat"))
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def ring_capacitance_deck(corner, folder, band, vctrl, name):
    """Small-signal capacitance of r0 with every ring node at vdd/2.

    Banks switched in are left free, so their capacitors count; banks
    switched out are held, because a floating bank has no operating point.
    """
    mid = corner.vdd / 2
    lines = [f"* ring node capacitance at mid-swing", spice.includes(folder, corner),
             _ring_fixture(corner, band, vctrl, ac="")]
    for node in RING_NODES:
        lines.append(_sense(node, node, mid, " ac 1" if node == "r0" else ""))
    for index, node in enumerate(all_bank_nodes("xring")):
        if (band >> int(node[-1])) & 1:
            lines.append(f"Vbank{index} {node} 0 {mid:.6g}")
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 1e9 1e9\n"
                 f"let cap = imag(i(Vsense_r0)) / (2 * pi * 1e9)\n"
                 f"wrdata {name}.dat cap\n.endc\n.end\n")
    return "\n".join(lines)


def node_capacitance_deck(corner, folder, body, held, measured, name):
    """Capacitance of MEASURED with every node in HELD (name -> volts) driven."""
    lines = [f"* node capacitance", spice.includes(folder, corner), body]
    for index, (node, level) in enumerate(held.items()):
        if node == measured:
            lines.append(_sense("node", node, level, " ac 1"))
        else:
            lines.append(f"Vheld{index} {node} 0 {level:.6g}")
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\nac lin 1 1e9 1e9\n"
                 "let cap = imag(i(Vsense_node)) / (2 * pi * 1e9)\n"
                 f"wrdata {name}.dat cap\n.endc\n.end\n")
    return "\n".join(lines)


def read_capacitance(path):
    data = spice.read_data(path)
    cap = data.get("cap")
    if cap is None or cap.size != 1:
        raise spice.SimulationError(f"{path}: no capacitance")
    # The sense source's current flows into the node, so a capacitance reads
    # positive. A reading of the other sign comes from a wrong deck and is
    # not taken as a size.
    value = float(cap[0])
    if not np.isfinite(value) or value <= 0:
        raise spice.SimulationError(f"{path}: capacitance {value:.4g} F is not positive")
    return value


# ------------------------------------------------------------------------------
# Charge pump output noise
# ------------------------------------------------------------------------------

PUMP_CODE = (1, 0, 0, 0, 0, 0)


def pump_deck(corner, folder, vctrl, filter_r, up, dn, analysis, name, code=PUMP_CODE, icp_nominal=None):
    """Pump, follower and bias with vctrl held; UP and DN are static levels.

    ANALYSIS is "op" (writes the held source's current and the bias outputs)
    or "noise" (the pump's output current noise).  CODE lists icp5 first.
    ICP_NOMINAL, when given, replaces the filter file's code-32 current.
    """
    vdd = corner.vdd
    bits = " ".join("vdd" if bit else "0" for bit in code)
    lines = [
        "* charge pump with static steering",
        spice.includes(folder, corner),
        f".param filter_r={filter_r:.6g}",
        *([f".param icp_nominal={icp_nominal:.6g}"] if icp_nominal is not None else []),
        f"Vdd vdd 0 {vdd:g}",
        f"Vup up 0 {vdd if up else 0:g}",
        f"Vupb upb 0 {0 if up else vdd:g}",
        f"Vdn dn 0 {vdd if dn else 0:g}",
        f"Vdnb dnb 0 {0 if dn else vdd:g}",
        f"Vvctrl vin 0 dc {vctrl:.6g} ac 1",
        f"Rin vin 0 1 noisy=0",
        _sense("vctrl", "vctrl", vctrl),
        f"Xcp up upb dn dnb vdd {bits} ib vctrl vrep vdd 0 charge_pump",
        "Xf vctrl vrep ibf vdd 0 follower",
        "Xb ib vp2 vp1 vp0 ibf vtrack_hi vtrack_lo vdd 0 bias",
    ]
    for net in ("up", "upb", "dn", "dnb", "ib", "ibf", "vrep"):
        lines.append(f"Cw_{net} {net} 0 {{1f*wire_scale}}")
    control = ["set wr_singlescale", "set wr_vecnames"]
    if analysis == "op":
        control += ["op", "let current = i(Vsense_vctrl)", f"wrdata {name}.dat current",
                    f"wrdata {name}_bias.dat v(vp0) v(vp1) v(vp2) v(vtrack_lo) v(vtrack_hi)"]
    elif analysis == "noise":
        control.append(_noise_control("vctrl", 1, f"{name}.dat"))
    else:
        raise ValueError(f"unknown analysis {analysis}")
    lines.append(".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return "\n".join(lines)


def read_current(path):
    data = spice.read_data(path)
    current = data.get("current")
    if current is None or current.size != 1 or not np.isfinite(current[0]):
        raise spice.SimulationError(f"{path}: no current")
    return float(current[0])


def front_end_deck(corner, folder, vctrl, filter_r, offsets, name, saves=(), klu=False, shunt=False):
    """Reference buffer, PFD, pump, follower and bias for one cycle per offset.

    Each reference cycle has the feedback edge OFFSETS[k] later than the
    reference edge.  KLU selects the KLU solver, and SHUNT puts 1 Tohm on
    every node for the operating point.  Returns the deck and the reference
    edge times.
    """
    period = pump.REF_PERIOD
    ref = [(k + 0.5) * period for k in range(len(offsets))]
    fb = [r + o for r, o in zip(ref, offsets)]
    stop = len(offsets) * period
    vectors = " ".join(["v(ref_a) v(fb_a) v(up_a) v(dn_a) i(vc_a)"] + [f"v({n})" for n in saves])
    deck = f"""* reference buffer, PFD and pump, one offset per cycle
{spice.includes(folder, corner)}.param filter_r={filter_r:.6g}
Vsup vdd 0 {corner.vdd:g}
Vss vss 0 0
{pump.clock_pwl('ref_in', 'ref_in', ref, corner.vdd)}{pump.clock_pwl('fb_in', 'fb_in', fb, corner.vdd)}{pump.front_end('a', vctrl, corner.vdd)}
{".options klu" if klu else ""}
{".option rshunt=1e12" if shunt else ""}
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.6e} 0 {spice.MAX_STEP}
wrdata {name}.dat {vectors}
.endc
.end
"""
    return deck, ref, stop


def retimer_deck(corner, folder, name, stop, saves):
    """Retimer clocked at 4 GHz through a phase buffer, data toggling every 4 ns.

    The run starts from zero node voltages (uic), because the dynamic nodes of
    the flip-flop give ngspice no operating point.
    """
    vdd = corner.vdd
    clock = pump.clock_pwl("clk_in", "clk_in", [(k + 0.5) * 250e-12 for k in range(int(stop / 250e-12))],
                           vdd, period=250e-12)
    data = pump.clock_pwl("d_in", "d_in", [(k + 0.37) * 8e-9 for k in range(int(stop / 8e-9) + 1)],
                          vdd, period=8e-9)
    vectors = " ".join(f"v({n})" for n in saves)
    return f"""* retimer at 4 GHz
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
{clock}{data}Xcb clk_in clk vdd 0 phase_buffer
Xdb d_in d vdd 0 refbuf
Xrt d clk q vdd 0 retimer
Xload q qload vdd 0 refbuf
Cw_q q 0 {{1f*wire_scale}}
Cw_clk clk 0 {{1f*wire_scale}}
Cw_d d 0 {{1f*wire_scale}}
.control
set wr_singlescale
set wr_vecnames
tran 0.5p {stop:.6e} 0 {spice.MAX_STEP} uic
wrdata {name}.dat {vectors}
.endc
.end
"""


# ------------------------------------------------------------------------------
# Edge rates
# ------------------------------------------------------------------------------

def slew_rates(time, value, level, start=0.0):
    """|dV/dt| at every crossing of LEVEL after START, rising and falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    keep = time >= start
    time, value = time[keep], value[keep]
    above = value >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        raise measure.MeasureError("node never crosses the level")
    return np.abs((value[index + 1] - value[index]) / (time[index + 1] - time[index]))
