#!/usr/bin/env python3
# ==============================================================================
# noise_budget.py   Phase-noise budget and loop-filter sizing
# ==============================================================================

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pfdcp  # noqa: E402
from minocta import calibration, loopmodel, measure, noisesim, phasenoise, pump, ringsim, spice, vload  # noqa: E402

# ------------------------------------------------------------------------------
# Plan values
# ------------------------------------------------------------------------------

F_REF = 250e6
DIVIDE = {0: 16, 1: 14, 2: 12}
DIVIDE_FOR = {F_REF * n: n for n in DIVIDE.values()}
BAND = (10e3, 100e6)
REFERENCE_DBC = -150.0
FC_LIMITS = (6e6, 20e6)
MARGIN_MIN = 55.0
# The filter is sized to keep this much over the limit in the worst trim
# case, because the model's vctrl load and delays carry about that error
MARGIN_RESERVE = 1.0
# The filter's largest margin is placed this many times above the nominal
# crossover, because the delay takes more phase at the high-gain end
CENTRES = np.round(np.arange(0.80, 1.30 + 1e-9, 0.01), 2)
# C1/C2 from the 65-degree filter up; the reference spur leaves room for the
# smaller C2 of a wider ratio
RATIOS = (19.4, 25.0, 30.0, 35.0, 40.0)
PUMP_NOMINAL = 20e-6

# The bias sets Icp R across a replica of the filter resistor, which leaves
# the pump's nominal current as Icp R rises.  The code-32 current at every
# corner must stay within PUMP_LAW_TOLERANCE of vdd / 0.7 V times 20 uA over
# rscale, as it did at the 0.30 V of the 65-degree filter (1.8% low at ss),
# where the points start.
PUMP_LAW_TOLERANCE = 0.02
PUMP_LAW_POINTS = np.round(np.arange(0.30, 0.56 + 1e-9, 0.02), 2)

NOISE_POINTS = 32
KICKS = 32
KICK_SPACING = 6                        # periods between kicks
KICK_SETTLE = 3                         # periods before the shift is read
KICK_FRACTION = 0.02                    # of q_max
KICK_WIDTH = 4e-12
WARMUP = 16                             # periods before the first kick
SLOPE_STEP = 0.02                       # V either side of the lock vctrl
FREQUENCY_CYCLES = 32                   # per frequency run; the second half is counted
# Ring's charge on vctrl: each level of the stepped run is held this many
# periods (the first LOAD_START more, while the ring starts) and read over
# its settled part, clear of the next step's edge
LOAD_START = 1
LOAD_PERIODS = 3
LOAD_SETTLE = 1.2
LOAD_EDGE = 20e-12

PUMP_CURRENTS = (10e-6, 20e-6, 40e-6, 80e-6)
RING_FIT_MAX = 1e10

# The 640 nm pump mirrors and the bias filter roll the pump's noise off from
# about 50 MHz, which A + B/f cannot follow. The fit stops at 30 MHz, well
# above the crossover, and so overstates the pump's noise above it.
PUMP_FIT_MAX = 3e7

SPECTRUM = np.logspace(3, np.log10(2e9), 500)
OUTPUT = ROOT / "model"
PLOTS = ROOT / "doc" / "plots"
GENERATED = "model/noise_budget.py"

WORKERS = 2


def pool():
    return concurrent.futures.ThreadPoolExecutor(WORKERS)


def note(text):
    print(f"* {text}", flush=True)


def run_all(folder, decks, stop=None):
    """Run DECKS (name -> text, or a function of the run's folder and name)
    two at a time, each in FOLDER/name.

    Every run gets its own folder because spice.run rewrites .spiceinit where
    it runs, which a run starting beside it may be reading.
    """
    places = {}
    for name in decks:
        places[name] = folder / name
        places[name].mkdir(exist_ok=True)
    with pool() as workers:
        jobs = [workers.submit(deck, places[name], name) if callable(deck)
                else workers.submit(spice.run, deck, places[name], name, stop) for name, deck in decks.items()]
        for job in jobs:
            job.result()
    return places


# ------------------------------------------------------------------------------
# Oscillator: band, lock vctrl and gain
# ------------------------------------------------------------------------------

def oscillator(corner, folder, target):
    low, high = ringsim.window(corner)
    middle = ringsim.presets(corner)[1]
    search = folder / "search"
    search.mkdir(exist_ok=True)

    # Binary search at the middle preset, as the logic does
    lowest, highest = 0, ringsim.BANDS - 1
    while highest - lowest > 1:
        band = (lowest + highest) // 2
        freq = ringsim.tuning_curve(corner, search, band, [middle])[0]
        note(f"band {band:2d} at {middle:.3f} V: {freq / 1e9:.4f} GHz")
        if freq <= target:
            lowest = band
        else:
            highest = band

    # Both bracketing bands over the window
    curves_folder = folder / "curves"
    curves_folder.mkdir(exist_ok=True)
    levels = [low, *ringsim.presets(corner), high]
    places = {band: curves_folder / f"band{band:02d}" for band in (lowest, highest)}
    for place in places.values():
        place.mkdir(exist_ok=True)
    with pool() as workers:
        jobs = {band: workers.submit(ringsim.tuning_curve, corner, places[band], band, levels)
                for band in (lowest, highest)}
        curves = {band: (levels, job.result()) for band, job in jobs.items()}
    for band, (_, freqs) in curves.items():
        note(f"band {band:2d} GHz: " + " ".join(f"{f / 1e9:.4f}" for f in freqs))
    band = ringsim.band_for(curves, target, corner)
    vctrl = ringsim.vctrl_for(*curves[band], target)

    # Local slope at the lock point, in the deck of the kick runs
    slope_folder = folder / "slope"
    slope_folder.mkdir(exist_ok=True)
    freqs = ring_frequencies(corner, slope_folder, band, target,
                             {"slope_low": vctrl - SLOPE_STEP, "slope_high": vctrl + SLOPE_STEP})
    kvco = (freqs["slope_high"] - freqs["slope_low"]) / (2 * SLOPE_STEP)
    if kvco >= 0:
        raise measure.MeasureError(f"band {band}: oscillator gain {kvco:.3g} Hz/V is not negative")
    vctrl += (target - (freqs["slope_high"] + freqs["slope_low"]) / 2) / kvco
    note(f"band {band}, vctrl {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V")
    return {"band": band, "vctrl": vctrl, "kvco": kvco, "curve": curves[band],
            "curve_runs": [str(places[b]) for b in curves],
            "slope_run": str(slope_folder)}


# ------------------------------------------------------------------------------
# Ring: impulse sensitivity and held-node noise
# ------------------------------------------------------------------------------

def subckt_nodes(cell, gates_only=False):
    """Ports and internal nodes of CELL's subcircuit in build/spice.

    With GATES_ONLY, only internal nodes that drive a transistor gate are
    given: the logic nodes, not the nodes inside series stacks.  Nodes
    inside a sub-cell are named by instance path (xmaster_up.mb).
    """
    text = pump.cell_text([cell])[cell]
    ports = pump.subcircuit_parts(text)[cell][0][2:]
    nodes, gates = [], set()
    for kind, found in pump.flat_elements(text):
        if kind == "n":
            gates.add(found[1])
        for node in found:
            if node not in ports and node not in nodes:
                nodes.append(node)
    if gates_only:
        nodes = [node for node in nodes if node in gates]
    return ports, nodes


def up_side(node):
    """Whether a PFD node is on the ref (up) side, by name or instance path."""
    return node.endswith("_up") or "_up." in node


def buffer_path_nodes():
    """Switching nodes from ring node r0 to ph0, as named in the clock generator."""
    _, dts_inner = subckt_nodes("dts", gates_only=True)
    _, buffer_inner = subckt_nodes("phase_buffer", gates_only=True)
    return ([f"xclk.xdts0.{n}" for n in dts_inner] + ["xclk.d0"]
            + [f"xclk.xout0.{n}" for n in buffer_inner] + ["ph0"])


def ring_runs(corner, folder, osc, target):
    vdd = corner.vdd
    period = 1 / target
    band, vctrl = osc["band"], osc["vctrl"]

    # Node capacitance sets the kick size
    spice.run(noisesim.ring_capacitance_deck(corner, folder, band, vctrl, "ring_cap"),
              folder, "ring_cap")
    capacitance = noisesim.read_capacitance(folder / "ring_cap.dat")
    q_max = capacitance * vdd
    charge = KICK_FRACTION * q_max

    kicks = np.array([(WARMUP + k * KICK_SPACING + k / KICKS) * period for k in range(KICKS)])
    stop = kicks[-1] + KICK_SPACING * period
    node = noisesim.ring_node("r0")
    plain_saves = ([noisesim.ring_node(n) for n in noisesim.RING_NODES]
                   + noisesim.all_bank_nodes() + buffer_path_nodes())
    kicked_saves = [noisesim.ring_node("r0"), noisesim.ring_node("r4")]
    decks = {
        "ring_plain": noisesim.oscillator_deck(corner, folder, band, vctrl, stop, kicks, 0.0,
                                               KICK_WIDTH, node, "ring_plain", plain_saves),
        "ring_kicked": noisesim.oscillator_deck(corner, folder, band, vctrl, stop, kicks, charge,
                                                KICK_WIDTH, node, "ring_kicked", kicked_saves),
    }
    run_all(folder, decks, stop)
    plain = spice.read_data(folder / "ring_plain" / "ring_plain.dat")
    kicked = spice.read_data(folder / "ring_kicked" / "ring_kicked.dat")

    def edges(data):
        diff = data["v(xclk.r0)"] - data["v(xclk.r4)"]
        found = measure.crossings(data["time"], diff, 0.0, "rise")
        return found[found > (WARMUP - 4) * period]

    plain_edges, kicked_edges = edges(plain), edges(kicked)
    count = min(plain_edges.size, kicked_edges.size)
    if count < KICKS * KICK_SPACING:
        raise measure.MeasureError(f"only {count} ring periods in the kick run")
    plain_edges, kicked_edges = plain_edges[:count], kicked_edges[:count]
    measured_period = float(np.mean(np.diff(plain_edges)))
    frequency = 1 / measured_period
    note(f"ring at {frequency / 1e9:.4f} GHz, r0 capacitance {capacitance * 1e15:.2f} fF, "
         f"kick {charge * 1e15:.3f} fC")
    isf_phases, isf = phasenoise.isf_from_edges(plain_edges, kicked_edges, kicks, measured_period,
                                                charge, q_max, KICK_SETTLE * measured_period)

    origin = plain_edges[plain_edges > kicks[KICKS // 2]][0]
    noise_phases, floors, flickers = held_noise(corner, folder, band, vctrl, plain, origin, measured_period)
    shifts = node_shifts(plain, origin, measured_period, vdd)
    c2, c3, per_node = phasenoise.ring_coefficients(isf_phases, isf, noise_phases, floors, flickers,
                                                    shifts, q_max)
    swing = plain["v(xclk.r0)"][plain["time"] > WARMUP * period]
    gamma_dc = float(np.mean(phasenoise.periodic_interp(noise_phases, isf_phases, isf)))
    return {
        "frequency": frequency, "capacitance": capacitance, "q_max": q_max, "charge": charge,
        "swing": (float(swing.min()), float(swing.max())),
        "isf_phases": isf_phases, "isf": isf, "gamma_rms": float(np.sqrt(np.mean(isf ** 2))),
        "gamma_dc": gamma_dc, "noise_phases": noise_phases, "floors": floors, "flickers": flickers,
        "c2": c2, "c3": c3, "per_node": per_node, "plain": plain, "shifts": shifts,
        "runs": {"capacitance": "ring_cap", "plain": "ring_plain", "kicked": "ring_kicked",
                 "held": f"held00..held{NOISE_POINTS - 1:02d}"},
    }


def held_noise(corner, folder, band, vctrl, data, origin, period, points=NOISE_POINTS):
    """Floor and flicker of each ring node's noise at POINTS instants of the
    cycle that starts at ORIGIN in the transient DATA."""
    instants = origin + period * np.arange(points) / points
    noise_phases = 2 * np.pi * np.arange(points) / points
    decks = {}
    for index, instant in enumerate(instants):
        levels = {}
        for name in noisesim.RING_NODES:
            levels[name] = float(np.interp(instant, data["time"], data[f"v({noisesim.ring_node(name)})"]))
        for full, local in zip(noisesim.all_bank_nodes(), noisesim.all_bank_nodes("xring")):
            levels[local] = float(np.interp(instant, data["time"], data[f"v({full})"]))
        name = f"held{index:02d}"
        decks[name] = noisesim.held_ring_deck(corner, folder, band, vctrl, levels, name)
    places = run_all(folder, decks)
    floors = np.zeros((len(noisesim.RING_NODES), points))
    flickers = np.zeros_like(floors)
    for index in range(points):
        for row, name in enumerate(noisesim.RING_NODES):
            freq, density = noisesim.noise_table(places[f"held{index:02d}"] / f"held{index:02d}_{name}.dat")
            keep = freq <= RING_FIT_MAX
            floors[row, index], flickers[row, index] = phasenoise.fit_flicker(freq[keep], density[keep])
    if not np.any(flickers > 0):
        note("the models give no flicker noise at any ring node")
    else:
        corners = flickers / floors
        note(f"ring node flicker corners {corners.min() / 1e3:.3g} kHz to {corners.max() / 1e6:.3g} MHz, "
             f"median {np.median(corners) / 1e6:.3g} MHz")
    return noise_phases, floors, flickers


def node_shifts(data, origin, period, vdd):
    """Lag of each ring node behind r0 in radians, near ORIGIN.

    Node k's Gamma is r0's delayed by this lag.
    """
    cycle = (data["time"] > origin - 2 * period) & (data["time"] < origin + 2 * period)
    zero = measure.crossings(data["time"][cycle], data["v(xclk.r0)"][cycle], vdd / 2, "rise")
    if zero.size == 0:
        raise measure.MeasureError("r0 does not rise near the noise cycle")
    shifts = []
    for name in noisesim.RING_NODES:
        rises = measure.crossings(data["time"][cycle], data[f"v({noisesim.ring_node(name)})"][cycle],
                                  vdd / 2, "rise")
        if rises.size == 0:
            raise measure.MeasureError(f"{name} does not rise near the noise cycle")
        lag = (rises - zero[0]) % period
        shifts.append(float(2 * np.pi * lag.min() / period))
    note("node lags behind r0 (deg): " + " ".join(f"{np.degrees(v):.1f}" for v in shifts))
    return shifts


def ring_frequencies(corner, folder, band, target, settings):
    """Ring frequency for each name -> vctrl, from r0 - r4 edges."""
    period = 1 / target
    stop = FREQUENCY_CYCLES * period
    node = noisesim.ring_node("r0")
    saves = [noisesim.ring_node("r0"), noisesim.ring_node("r4")]
    decks = {name: noisesim.oscillator_deck(corner, folder, band, vctrl, stop, [2 * stop], 0.0,
                                            KICK_WIDTH, node, name, saves)
             for name, vctrl in settings.items()}
    places = run_all(folder, decks, stop)
    freqs = {}
    for name in decks:
        data = spice.read_data(places[name] / f"{name}.dat")
        diff = data["v(xclk.r0)"] - data["v(xclk.r4)"]
        edges = measure.crossings(data["time"], diff, 0.0, "rise")
        freqs[name] = measure.mean_frequency(edges[edges > stop / 2])
    return freqs


# ------------------------------------------------------------------------------
# Pump, reference front end, retimer and buffers
# ------------------------------------------------------------------------------

def pump_decks(corner, folder, vctrl, filter_r, tag, code=noisesim.PUMP_CODE, noise=True, icp_nominal=None):
    """Sink and source operating points of one pump point, and its noise with NOISE."""
    decks = {f"{tag}_up": noisesim.pump_deck(corner, folder, vctrl, filter_r, True, False, "op",
                                             f"{tag}_up", code, icp_nominal),
             f"{tag}_dn": noisesim.pump_deck(corner, folder, vctrl, filter_r, False, True, "op",
                                             f"{tag}_dn", code, icp_nominal)}
    if noise:
        decks[f"{tag}_noise"] = noisesim.pump_deck(corner, folder, vctrl, filter_r, True, True, "noise",
                                                   f"{tag}_noise", code, icp_nominal)
    return decks


def pump_point(places, tag, noise=True):
    """Sink, source and mean current of one pump point, and with NOISE its
    output noise floor and flicker."""
    sink = noisesim.read_current(places[f"{tag}_up"] / f"{tag}_up.dat")
    source = -noisesim.read_current(places[f"{tag}_dn"] / f"{tag}_dn.dat")
    if sink <= 0 or source <= 0:
        raise measure.MeasureError(f"{tag}: pump currents {sink:.3g} A, {source:.3g} A have the wrong sign")
    point = {"sink": sink, "source": source, "icp": (sink + source) / 2}
    if noise:
        freq, density = noisesim.noise_table(places[f"{tag}_noise"] / f"{tag}_noise.dat")
        keep = freq <= PUMP_FIT_MAX
        point["floor"], point["flicker"] = phasenoise.fit_flicker(freq[keep], density[keep])
    return point


def pump_runs(corner, folder, vctrl, icp_r):
    """Pump noise at each of PUMP_CURRENTS, with the resistor moved against
    the current so that the bias keeps ICP_R."""
    decks = {}
    for current in PUMP_CURRENTS:
        filter_r = icp_r / current
        decks.update(pump_decks(corner, folder, vctrl, filter_r, f"pump_{current * 1e6:.0f}u",
                                icp_nominal=current))
    places = run_all(folder, decks)
    table = []
    for current in PUMP_CURRENTS:
        tag = f"pump_{current * 1e6:.0f}u"
        point = pump_point(places, tag)
        table.append({"set_current": current, **point, "run": f"{tag}_noise"})
        note(f"pump {point['icp'] * 1e6:.2f} uA (sink {point['sink'] * 1e6:.2f}, "
             f"source {point['source'] * 1e6:.2f}): {np.sqrt(point['floor']) * 1e12:.3f} pA/rtHz floor, "
             f"flicker corner {point['flicker'] / point['floor'] / 1e3:.1f} kHz")
    return table


def pump_noise_at(table, icp):
    """Floor and flicker of the pump output noise at ICP, from the measured table."""
    currents = np.array([row["icp"] for row in table])
    order = np.argsort(currents)
    currents = currents[order]
    if not currents[0] * 0.999 <= icp <= currents[-1] * 1.001:
        raise measure.MeasureError(f"pump current {icp * 1e6:.1f} uA outside the measured "
                                   f"{currents[0] * 1e6:.1f}..{currents[-1] * 1e6:.1f} uA")
    floors = np.array([table[k]["floor"] for k in order])
    flickers = np.array([max(table[k]["flicker"], 1e-40) for k in order])
    x = np.log(icp)
    floor = np.exp(np.interp(x, np.log(currents), np.log(floors)))
    flicker = np.exp(np.interp(x, np.log(currents), np.log(flickers)))
    return float(floor), float(flicker)


def pump_spread(corner, folder):
    """Sigma of the code-32 pump current over the corner's mismatch samples.

    The samples are those of the pfdcp bench's icp decks (its cells, seeds
    and settling), each settling from the nominal devices' end state.
    Returns the nominal and sample (sink, source) currents and their sigma
    in percent, the larger in icp_sigma_pct.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.corner_file(folder, corner)
    seeds = int(float(corner["mismatch_seeds"]))
    if seeds < 2:
        raise measure.MeasureError(f"mismatch_seeds is {seeds}: a spread needs two samples or more")
    texts = pump.cell_text(pfdcp.SAMPLE_CELLS)
    settings = pfdcp.icp_settings(corner.vdd)
    _, cells = pfdcp.sample_file(corner, folder, None, texts)
    start = pfdcp.start_state("icp", settings, cells, folder, "nominal_icp", pfdcp.ICP_TIME, pfdcp.ICP_STEP)
    nominal = pfdcp.pump_currents(start)

    def sample(seed):
        name, path = pfdcp.sample_file(corner, folder, seed, texts)
        state = pfdcp.start_state("icp", settings, path, folder, f"{name}_icp", pfdcp.SAMPLE_SETTLE_TIME,
                                  pfdcp.ICP_STEP, start)
        return pfdcp.pump_currents(state, pfdcp.SAMPLE_SETTLE_TIME)

    with pool() as workers:
        samples = list(workers.map(sample, range(seeds)))
    spread = pfdcp.icp_spread(nominal, samples)
    note(f"code-32 pump current over {seeds} samples: sigma {spread['icp_up_sigma_pct']:.2f}% sinking "
         f"({nominal[0] * 1e6:.2f} uA), {spread['icp_dn_sigma_pct']:.2f}% sourcing ({nominal[1] * 1e6:.2f} uA)")
    return {"nominal": list(nominal), "samples": [list(pair) for pair in samples], **spread}


def pump_law(folder, points=PUMP_LAW_POINTS):
    """Code-32 sink and source current against its nominal at each Icp R of
    POINTS, at every locked corner, with vctrl mid window."""
    law = {}
    for name, corner in spice.locked_corners().items():
        place = pathlib.Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        tags = {icp_r: f"law_{icp_r * 1000:.0f}mv" for icp_r in points}
        decks = {}
        for icp_r, tag in tags.items():
            decks.update(pump_decks(corner, place, corner.vdd / 2, icp_r / PUMP_NOMINAL, tag, noise=False,
                                    icp_nominal=PUMP_NOMINAL))
        places = run_all(place, decks)
        nominal = pump.nominal_current(corner)
        law[name] = []
        for icp_r, tag in tags.items():
            point = pump_point(places, tag, noise=False)
            law[name].append((float(icp_r), point["sink"] / nominal, point["source"] / nominal))
    return law


def law_ceiling(law, tolerance=PUMP_LAW_TOLERANCE):
    """Highest Icp R up to which every corner's pump current, sink and
    source, stays within TOLERANCE of nominal.

    LAW maps a corner to (Icp R, sink ratio, source ratio) rows, as
    pump_law gives them.  The crossing is interpolated between rows.
    """
    if not law:
        raise measure.MeasureError("no corner in the pump law")
    ceiling = np.inf
    for name, rows in law.items():
        rows = sorted(rows)
        if len(rows) < 2:
            raise measure.MeasureError(f"{name}: the pump law needs two Icp R points or more")
        icp_r = np.array([row[0] for row in rows], dtype=float)
        error = np.array([max(abs(row[1] - 1), abs(row[2] - 1)) for row in rows], dtype=float)
        if not (np.all(np.isfinite(icp_r)) and np.all(np.isfinite(error))):
            raise measure.MeasureError(f"{name}: a pump law point is not finite")
        if error[0] > tolerance:
            raise measure.MeasureError(f"{name}: the pump is {100 * error[0]:.2f}% off nominal at "
                                       f"{icp_r[0]:.2f} V, over {100 * tolerance:g}%")
        outside = np.nonzero(error > tolerance)[0]
        if outside.size:
            k = outside[0]
            fraction = (tolerance - error[k - 1]) / (error[k] - error[k - 1])
            ceiling = min(ceiling, icp_r[k - 1] + fraction * (icp_r[k] - icp_r[k - 1]))
        else:
            ceiling = min(ceiling, icp_r[-1])
    return float(ceiling)


def front_end_runs(corner, folder, vctrl, icp, filter_r):
    """On-time of both pump branches in lock, loop delay and PFD edge rates."""
    offsets = [0.0, 0.0, 100e-12, 100e-12]
    nodes = (["xra_a.mid", "ref_a"]
             + [f"xpfd_a.{n}" for n in subckt_nodes("pfd", gates_only=True)[1] if up_side(n)]
             + ["up_a"])
    saves = [n for n in nodes if n not in ("ref_a", "up_a")]
    deck, ref, stop = noisesim.front_end_deck(corner, folder, vctrl, filter_r, offsets, "front_end", saves)
    try:
        spice.run(deck, folder, "front_end", stop)
        run = "front_end"
    except spice.SimulationError as error:
        # The operating point of this deck can land on a false solution for
        # one value of filter_r and not for its neighbours (ff at 14.15 kohm,
        # while 14.0 and 14.3 kohm solve), and the KLU solver finds the true one
        note(f"front end run failed ({error}); again with KLU")
        run = "front_end_klu"
        deck, ref, stop = noisesim.front_end_deck(corner, folder, vctrl, filter_r, offsets, run, saves, klu=True)
        try:
            spice.run(deck, folder, run, stop)
        except spice.SimulationError as again:
            # At ff with doubled wires and 15.18 kohm neither solver found
            # the operating point, and 1 Tohm on every node (0.7 pA at most,
            # against the pump's 20 uA) lets it converge
            note(f"front end run failed with KLU ({again}); again with 1 Tohm on every node")
            run = "front_end_shunt"
            deck, ref, stop = noisesim.front_end_deck(corner, folder, vctrl, filter_r, offsets, run, saves,
                                                      shunt=True)
            spice.run(deck, folder, run, stop)
    data = spice.read_data(folder / f"{run}.dat")
    t = data["time"]
    period = pump.REF_PERIOD
    half = corner.vdd / 2

    window = (t > ref[1] - period / 4) & (t < ref[1] + period / 2)
    up = pump.pulse_widths(t[window], data["v(up_a)"][window], half)
    dn = pump.pulse_widths(t[window], data["v(dn_a)"][window], half)
    on_time = float(np.mean([up[0], dn[0]]))

    edge = measure.crossings(t, data["v(ref_a)"], half, "rise")
    edge = edge[(edge > ref[3] - period / 4) & (edge < ref[3] + period / 4)]
    if edge.size != 1:
        raise measure.MeasureError("no single reference edge in the delay cycle")
    current = data["i(vc_a)"]
    before = (t > edge[0] - 150e-12) & (t < edge[0] - 50e-12)
    baseline = float(np.mean(current[before]))
    moved = np.nonzero((t > edge[0]) & (np.abs(current - baseline) >= icp / 2))[0]
    if moved.size == 0:
        raise measure.MeasureError("pump current never reaches half its step")
    delay = float(t[moved[0]] - edge[0])

    return {"on_time": on_time, "up_width": float(up[0]), "dn_width": float(dn[0]), "delay": delay,
            "data": data, "nodes": nodes, "run": run}


def design_value(name):
    """A value of the filter parameters that the decks include."""
    for line in spice.FILTER.read_text().splitlines():
        for word in line.split():
            if word.lower().startswith(f"{name}="):
                return spice_number(word.split("=", 1)[1])
    raise measure.MeasureError(f"no {name} in {spice.FILTER}")


def vctrl_load(corner, folder, osc, target, code=32):
    """The rest of the vctrl node beside C2, and the feedback delay, at the lock point.

    The AC admittance of the filter with the idle pump, follower and bias
    and the ring's dQ/dV over vctrl steps with the ring running make up the
    whole admittance.  Its fitted C2 less the filter's own capacitor is the
    part that C2 is sized without.
    """
    band, vctrl = osc["band"], osc["vctrl"]
    period = 1 / target
    levels = [vctrl - SLOPE_STEP, vctrl + SLOPE_STEP, vctrl]
    ends = [(LOAD_START + (k + 1) * LOAD_PERIODS) * period for k in range(len(levels))]
    starts = [0.0] + ends[:-1]
    windows = [(end - (LOAD_PERIODS - LOAD_SETTLE) * period, end) for end in ends]
    stop = ends[-1]
    stepped = ringsim.stepped(levels[0], list(zip(starts[1:], levels[1:])), LOAD_EDGE)
    saves = [noisesim.ring_node("r0"), noisesim.ring_node("r4")]
    decks = {
        "vctrl_ac": lambda place, name: vload.admittance_run(corner, place, vctrl, code, name),
        "ring_charge": noisesim.oscillator_deck(corner, folder, band, stepped, stop, [2 * stop], 0.0, KICK_WIDTH,
                                                noisesim.ring_node("r0"), "ring_charge", saves, sense=True),
        "feedback": vload.feedback_deck(corner, folder, band, vctrl, DIVIDE_FOR[target], "feedback"),
    }
    places = run_all(folder, decks)

    data = spice.read_data(places["ring_charge"] / "ring_charge.dat")
    edges = measure.crossings(data["time"], data["v(xclk.r0)"] - data["v(xclk.r4)"], 0.0, "rise")
    ring = vload.ring_capacitance(data["time"], data[vload.SENSED], levels, windows, edges, 4 * LOAD_EDGE)
    freq, admittance = vload.read_admittance(places["vctrl_ac"] / "vctrl_ac.dat")
    alone = vload.fit_filter(freq, admittance)[2]
    whole = vload.whole_filter(freq, admittance, ring)
    capacitor = design_value("filter_c2") * float(corner["cscale"])
    delay, to_tap = vload.read_feedback_delay(places["feedback"] / "feedback.dat", corner.vdd)
    parasitic = whole[2] - capacitor
    note(f"vctrl load beside C2 {parasitic * 1e15:.2f} fF (ring {ring * 1e15:.2f} fF, filter switches, pump "
         f"and follower {(alone - capacitor) * 1e15:.2f} fF); feedback delay {delay * 1e12:.1f} ps "
         f"({to_tap * 1e12:.1f} ps to tap7)")
    return {"parasitic": parasitic, "ring": ring, "ac": alone - capacitor, "whole": whole, "delay": delay,
            "to_tap": to_tap, "runs": ["vctrl_ac", "ring_charge", "feedback"]}


def retimer_run(corner, folder):
    stop = 16e-9
    _, inner = subckt_nodes("retimer", gates_only=True)
    nodes = [f"xrt.{n}" for n in inner] + ["q"]
    spice.run(noisesim.retimer_deck(corner, folder, "retimer", stop, nodes), folder, "retimer", stop)
    return spice.read_data(folder / "retimer.dat"), nodes


def capacitances(corner, folder, fixtures):
    """Node capacitance of every (fixture, node) with all of the fixture's nodes at vdd/2."""
    decks = {}
    for fixture, (body, held, nodes) in fixtures.items():
        for node in nodes:
            name = "cap_" + re.sub(r"[^a-z0-9]+", "_", f"{fixture}_{node}".lower())
            decks[(fixture, node)] = (name, noisesim.node_capacitance_deck(corner, folder, body, held, node, name))
    places = run_all(folder, dict(decks.values()))
    return {key: noisesim.read_capacitance(places[name] / f"{name}.dat") for key, (name, _) in decks.items()}


def held_fixture(corner, instances):
    """Deck body of INSTANCES (name, cell, port nets) with every net held at vdd/2."""
    vdd = corner.vdd
    lines, held = [f"Vdd vdd 0 {vdd:g}"], {}
    for name, cell, nets in instances:
        lines.append(f"{name} {' '.join(nets)} vdd 0 {cell}")
        ports, inner = subckt_nodes(cell)
        for net in nets:
            held.setdefault(net, vdd / 2)
        for node in inner:
            held[f"{name.lower()}.{node}"] = vdd / 2
    return "\n".join(lines) + "\n", held


def edge_estimates(corner, folder, ring, front, retimer):
    """White timing noise per edge of the buffers, reference front end and retimer."""
    period = 1 / ring["frequency"]
    start = WARMUP * period

    # Fixtures with the nets named as in the transients
    buffer_nodes = buffer_path_nodes()
    _, dts_inner = subckt_nodes("dts", gates_only=True)
    _, buffer_inner = subckt_nodes("phase_buffer", gates_only=True)
    body, held = held_fixture(corner, [("Xdts0", "dts", ["r0", "r4", "d0"]),
                                       ("Xout0", "phase_buffer", ["d0", "ph0"]),
                                       ("Xtap0", "phase_buffer", ["d0", "tap0"])])
    body += f"Cph0 ph0 0 {ringsim.SERIALIZER_LOAD}\n"
    buffer_local = [f"xdts0.{n}" for n in dts_inner] + ["d0"] + [f"xout0.{n}" for n in buffer_inner] + ["ph0"]
    fixtures = {"buffer": (body, held, buffer_local)}

    _, pfd_inner = subckt_nodes("pfd", gates_only=True)
    body, held = held_fixture(corner, [("Xra", "refbuf", ["ref_in", "ref_a"]),
                                       ("Xpfd", "pfd", ["ref_a", "fb_a", "up_a", "upb_a", "dn_a", "dnb_a"])])
    front_local = ["xra.mid", "ref_a"] + [f"xpfd.{n}" for n in pfd_inner if up_side(n)] + ["up_a"]
    fixtures["front"] = (body, held, front_local)

    _, retimer_inner = subckt_nodes("retimer", gates_only=True)
    body, held = held_fixture(corner, [("Xrt", "retimer", ["d", "clk", "q"]),
                                       ("Xload", "refbuf", ["q", "qload"])])
    retimer_local = [f"xrt.{n}" for n in retimer_inner] + ["q"]
    fixtures["retimer"] = (body, held, retimer_local)

    caps = capacitances(corner, folder, fixtures)
    half = corner.vdd / 2
    result = {}
    sources = {
        "buffer": (ring["plain"], buffer_nodes, buffer_local, start),
        "front": (front["data"], front["nodes"], front_local, 0.0),
        "retimer": (retimer[0], retimer[1], retimer_local, 1e-9),
    }
    for fixture, (data, run_nodes, local_nodes, begin) in sources.items():
        caps_used, rates = [], []
        for run_node, local in zip(run_nodes, local_nodes):
            key = f"v({run_node})"
            if key not in data:
                raise measure.MeasureError(f"{fixture}: node {run_node} not saved")
            try:
                slew = noisesim.slew_rates(data["time"], data[key], half, begin)
            except measure.MeasureError:
                continue
            caps_used.append(caps[(fixture, local)])
            rates.append(float(np.median(slew)))
        if not rates:
            raise measure.MeasureError(f"{fixture}: no switching node")
        sigma = phasenoise.edge_jitter(caps_used, rates, corner.temp)
        result[fixture] = {"sigma": sigma, "nodes": len(rates),
                           "capacitance_ff": [c * 1e15 for c in caps_used],
                           "slew_v_per_ps": [r * 1e-12 for r in rates]}
        note(f"{fixture}: {len(rates)} switching nodes, {sigma * 1e15:.1f} fs rms per edge")
    return result


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def source_spectra(loop, ring, pump_table, edges, carrier, temperature, on_fraction, f=SPECTRUM):
    """Output phase noise S_phi (rad^2/Hz) of each source at F."""
    kelvin = temperature + 273.15
    floor, flicker = pump_noise_at(pump_table, loop.icp)
    reference_gain = loop.reference_gain(f)
    oscillator_gain = loop.oscillator_gain(f)
    reference = 2 * 10 ** (REFERENCE_DBC / 10)
    return {
        "ring": (ring["c2"] / f ** 2 + ring["c3"] / f ** 3) * oscillator_gain,
        "pump": (floor + flicker / f) * on_fraction * loop.pump_gain(f),
        "resistor": 4 * phasenoise.BOLTZMANN * kelvin * loop.r * loop.resistor_gain(f),
        "reference": reference * reference_gain,
        "front_end": phasenoise.white_jitter_psd(edges["front"]["sigma"], F_REF) * reference_gain,
        "retimer": phasenoise.white_jitter_psd(edges["retimer"]["sigma"], F_REF) * reference_gain,
        "buffers": phasenoise.white_jitter_psd(edges["buffer"]["sigma"], carrier) * np.ones_like(f),
    }


LOW_PASS = ("pump", "reference", "front_end", "retimer")
HIGH_PASS = ("ring",)


def jitters(spectra, carrier, f=SPECTRUM):
    values = {name: phasenoise.jitter(f, s, carrier, *BAND) for name, s in spectra.items()}
    values["total"] = phasenoise.jitter(f, sum(spectra.values()), carrier, *BAND)
    values["low_pass"] = phasenoise.jitter(f, sum(spectra[n] for n in LOW_PASS), carrier, *BAND)
    values["oscillator"] = phasenoise.jitter(f, sum(spectra[n] for n in HIGH_PASS), carrier, *BAND)
    return values


def corner_spreads():
    corners = spice.locked_corners()
    return sorted({(float(c["rscale"]), float(c["cscale"])) for c in corners.values()})


def measured_factors(corner, n, osc, spread):
    """Trim factors that this run measures, for calibration.factor_ranges.

    The local gain is the lock point's slope over the slope that the gain
    rule gives from the unrounded counts at the three presets.  The rounding
    and count steps are those of the counts on the budget's band, and the
    pump current spans FACTOR_SIGMAS of its mismatch spread SPREAD.
    """
    levels, freqs = osc["curve"]
    presets = ringsim.presets(corner)
    if not (min(levels) <= presets[0] < presets[2] <= max(levels)):
        raise measure.MeasureError("the tuning curve does not reach both outer presets")
    f_low, f_middle, f_high = (float(np.interp(level, levels, freqs)) for level in presets)
    if not f_low > f_high:
        raise measure.MeasureError(f"the ring runs at {f_low:.4g} Hz at the low preset and {f_high:.4g} Hz at "
                                   "the high one, so it does not fall with vctrl")
    gain = calibration.gain_counts(f_low, f_middle, f_high, n)
    exact_counts = calibration.exact_counts((f_low, f_middle, f_high), n)
    counted = calibration.counted_slope(calibration.local_difference(*exact_counts), n, corner.vdd)
    code, exact = calibration.pump_code(*gain)
    return {"local_gain": abs(osc["kvco"]) / counted, "rounding": code / exact,
            "count_error": calibration.count_error(*gain),
            "pump_current": list(pump.current_factor(spread["icp_sigma_pct"]))}


def trim_gains(measured):
    """Lowest, nominal and highest loop gain after trim, with every factor
    widened to hold its MEASURED values."""
    cases = calibration.gain_cases(calibration.factor_ranges(measured))
    return cases[0], 1.0, cases[-1]


def most_margin(candidates, cases):
    """(margin, fc) of the candidate with the most margin among those whose
    crossovers keep FC_LIMITS, from CASES of (lowest fc, highest fc, lowest margin)."""
    keeping = [(case[2], fc) for fc, case in zip(candidates, cases)
               if case[0] >= FC_LIMITS[0] and case[1] <= FC_LIMITS[1]]
    if not keeping:
        raise measure.MeasureError("no nominal crossover keeps the crossover limits over the gain spread")
    return max(keeping)


def choose_point(points):
    """The passing point of least jitter, and True.

    POINTS are dicts with "worst" (lowest fc, highest fc, lowest margin),
    "passing" and, where passing, "jitter".  Where none passes, the point
    with the most margin among those that keep FC_LIMITS is given, and False.
    """
    if not points:
        raise measure.MeasureError("no filter point swept")
    passing = [point for point in points if point["passing"]]
    if passing:
        for point in passing:
            if not np.isfinite(point.get("jitter", np.nan)):
                raise measure.MeasureError("a passing filter point has no jitter")
        return min(passing, key=lambda point: point["jitter"]), True
    _, index = most_margin(range(len(points)), [point["worst"] for point in points])
    return points[index], False


def best_by_ratio(points):
    """The passing point of least jitter at each ratio, or None where none passes."""
    best = {}
    for point in points:
        ratio = point["ratio"]
        best.setdefault(ratio, None)
        if point["passing"] and (best[ratio] is None or point["jitter"] < best[ratio]["jitter"]):
            best[ratio] = point
    return best


def budget(corner, n, osc, ring, pump_table, front, edges, load, gains, ceiling):
    """Filter ratio, centre and crossover of least jitter that keep the
    limits over GAINS at every corner spread, with Icp R at CEILING or under."""
    carrier = ring["frequency"]
    kvco = abs(osc["kvco"])
    on_fraction = front["on_time"] / pump.REF_PERIOD
    delay = front["delay"] + load["delay"]
    target = MARGIN_MIN + MARGIN_RESERVE
    spreads = corner_spreads()
    candidates = np.round(np.arange(4.0, 30.0 + 1e-9, 0.1), 1) * 1e6

    def build(fc, centre, ratio, icp=PUMP_NOMINAL):
        return loopmodel.Loop.sized(fc, icp, kvco, n, 1 / F_REF, delay, centre, ratio)

    def jitter_of(loop):
        return jitters(source_spectra(loop, ring, pump_table, edges, carrier, corner.temp, on_fraction), carrier)

    # Every ratio, centre and crossover that the bias replica holds
    points = []
    for ratio in RATIOS:
        for centre in CENTRES:
            held = [fc for fc in candidates if build(fc, centre, ratio).r * PUMP_NOMINAL <= ceiling]
            passing, cases = loopmodel.allowed_range(held, lambda fc: build(fc, centre, ratio), gains, spreads,
                                                     FC_LIMITS, target)
            for fc, case in zip(held, cases):
                point = {"ratio": ratio, "centre": float(centre), "fc": float(fc), "worst": case,
                         "passing": fc in passing}
                if point["passing"]:
                    point["jitter"] = jitter_of(build(fc, centre, ratio))["total"]
                points.append(point)
    for ratio, best in best_by_ratio(points).items():
        if best is None:
            note(f"C1/C2 {ratio:g}: no crossover keeps {FC_LIMITS[0] / 1e6:g}-{FC_LIMITS[1] / 1e6:g} MHz and "
                 f"{target:g} deg for gains {gains[0]:.3f}-{gains[-1]:.3f} at every corner")
        else:
            low, high, margin = best["worst"]
            note(f"C1/C2 {ratio:g}: least jitter {best['jitter'] * 1e12:.3f} ps at {best['fc'] / 1e6:.1f} MHz, "
                 f"centre {best['centre']:.2f}, worst {low / 1e6:.2f} to {high / 1e6:.2f} MHz, {margin:.2f} deg")
    chosen, meets_margin = choose_point(points)
    ratio, centre, fc = chosen["ratio"], chosen["centre"], chosen["fc"]
    alike = [point for point in points if point["ratio"] == ratio and point["centre"] == centre]
    ceiling_fc = max(point["fc"] for point in alike)
    if meets_margin:
        allowed = [point["fc"] for point in alike if point["passing"]]
        sweep_range = (min(allowed), max(allowed))
        note(f"C1/C2 {ratio:g}, filter centre {centre:.2f}: crossovers from {sweep_range[0] / 1e6:.1f} to "
             f"{sweep_range[1] / 1e6:.1f} MHz keep the limits; {fc / 1e6:.1f} MHz has the least jitter")
    else:
        sweep_range = (fc, fc)
        note(f"no point keeps {target:g} deg over gains {gains[0]:.3f}-{gains[-1]:.3f} at every corner; "
             f"C1/C2 {ratio:g}, centre {centre:.2f} and {fc / 1e6:.1f} MHz keep the most, "
             f"{chosen['worst'][2]:.2f} deg")

    def crossing_at(icp):
        """Crossover where the low-pass group's jitter equals the ring's, or the side it lies on."""
        low_pass, ring_part = [], []
        for value in crossing_grid:
            part = jitter_of(build(value, centre, ratio, icp))
            low_pass.append(part["low_pass"])
            ring_part.append(part["oscillator"])
        low_pass, ring_part = np.array(low_pass), np.array(ring_part)
        if np.all(ring_part > low_pass):
            return None, "above"
        if np.all(ring_part < low_pass):
            return None, "below"
        return phasenoise.crossing(crossing_grid, low_pass, ring_part), "at"

    crossing_grid = np.geomspace(1e6, 60e6, 60)
    crossing, side = crossing_at(PUMP_NOMINAL)

    loop = build(fc, centre, ratio)
    spectra = source_spectra(loop, ring, pump_table, edges, carrier, corner.temp, on_fraction)
    values = jitters(spectra, carrier)
    worst = loopmodel.worst_case(loop, gains, spreads)

    # Total jitter over the swept crossovers, for the plot
    curve_fc = np.array([c for c in candidates if 3e6 <= c <= 30e6])
    curve = {"fc": curve_fc, "total": [], "low_pass": [], "oscillator": []}
    for value in curve_fc:
        part = jitter_of(build(value, centre, ratio))
        for key in ("total", "low_pass", "oscillator"):
            curve[key].append(part[key])
    ratios = {f"{r:g}": None if best is None else {"fc_mhz": best["fc"] / 1e6, "centre": best["centre"],
                                                   "jitter_ps": best["jitter"] * 1e12,
                                                   "crossover_low_mhz": best["worst"][0] / 1e6,
                                                   "crossover_high_mhz": best["worst"][1] / 1e6,
                                                   "phase_margin_deg": best["worst"][2]}
              for r, best in best_by_ratio(points).items()}
    return {"loop": loop, "fc": fc, "icp": PUMP_NOMINAL, "centre": centre, "ratio": ratio, "spectra": spectra,
            "jitter": values, "worst": worst, "gains": gains, "crossing": crossing, "crossing_side": side,
            "sweep_range": sweep_range, "meets_margin": meets_margin, "curve": curve, "on_fraction": on_fraction,
            "ratios": ratios, "ceiling": ceiling, "ceiling_fc": ceiling_fc}


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def plain_value(value):
    """numpy scalars and arrays for json."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not JSON serializable")


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def spice_value(value):
    for suffix, scale in (("meg", 1e6), ("k", 1e3), ("", 1.0), ("m", 1e-3), ("u", 1e-6),
                          ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if abs(value) >= scale * 0.9999:
            return f"{value / scale:.4g}{suffix}"
    return f"{value:.4g}"


def write_filter(loop, icp, parasitic):
    """Filter file for LOOP, with C2 less the rest of the vctrl node."""
    capacitor = loop.c2 - parasitic
    if capacitor <= 0:
        raise measure.MeasureError(f"the vctrl node's own {parasitic * 1e15:.1f} fF exceeds C2 of "
                                   f"{loop.c2 * 1e15:.1f} fF")
    text = (f"* Generated by {GENERATED}; do not edit.\n"
            f".param filter_r={spice_value(loop.r)} filter_c1={spice_value(loop.c1)} "
            f"filter_c2={spice_value(capacitor)} icp_nominal={spice_value(icp)}\n")
    (OUTPUT / "filter.spice").write_text(text)


def plot_sources(result, path, corner, mode):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    f = SPECTRUM
    for name, s in result["spectra"].items():
        axes.semilogx(f, phasenoise.dbc(np.maximum(s, 1e-30)), lw=1.2, label=name.replace("_", " "))
    total = sum(result["spectra"].values())
    axes.semilogx(f, phasenoise.dbc(total), "k", lw=2, label="total")
    axes.axvspan(*BAND, color="0.93", zorder=0)
    axes.set_ylim(-180, -60)
    axes.set_xlim(f[0], f[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, {corner} mode {mode}, fc {result['fc'] / 1e6:.1f} MHz, "
                   f"{result['jitter']['total'] * 1e12:.2f} ps", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_sweep(result, path, corner, mode):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curve = result["curve"]
    fc = np.asarray(curve["fc"]) / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    axes.plot(fc, np.asarray(curve["total"]) * 1e12, "k", lw=2, label="total")
    axes.plot(fc, np.asarray(curve["low_pass"]) * 1e12, lw=1.2, label="reference, pump, PFD, retimer")
    axes.plot(fc, np.asarray(curve["oscillator"]) * 1e12, lw=1.2, label="ring")
    low, high = result["sweep_range"]
    label = "allowed crossover" if result["meets_margin"] else "crossover limits kept (margin not)"
    axes.axvspan(low / 1e6, high / 1e6, color="tab:green", alpha=0.15, label=label)
    axes.axvline(result["fc"] / 1e6, color="tab:red", lw=1, ls="--", label="chosen")
    axes.axvline(result["ceiling_fc"] / 1e6, color="0.4", lw=1, ls=":",
                 label=f"Icp R at the replica's {result['ceiling']:.2f} V")
    axes.set_xlabel("nominal crossover fc (MHz)")
    axes.set_ylabel("jitter 10 kHz-100 MHz (ps rms)")
    axes.set_title(f"Jitter against crossover, {corner} mode {mode}, Icp {result['icp'] * 1e6:.1f} uA, "
                   f"C1/C2 {result['ratio']:g}, centre {result['centre']:.2f}", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Noise budget and loop filter")
    parser.add_argument("--mode", type=int, default=int(os.environ.get("MINOCTA_MODE", 0)),
                        choices=sorted(DIVIDE))
    parser.add_argument("--no-write", action="store_true", help="print figures only")
    args = parser.parse_args()

    started = time.time()
    mode = args.mode
    corner = spice.corner_from_env()
    n = DIVIDE[mode]
    target = F_REF * n
    folder = spice.run_dir("noise")
    if mode:
        folder = folder / f"mode{mode}"
        folder.mkdir(exist_ok=True)
    note(f"corner {corner.name}, wire scale {corner.wire_scale:g}, mode {mode}, N {n}, "
         f"{target / 1e9:.2f} GHz, runs in {folder}")

    netlists = freeze_netlists(folder)
    measured = measure_all(corner, folder, target)
    return report(corner, mode, n, folder, measured, started, not args.no_write, netlists)


def freeze_netlists(folder):
    """Run from a copy of build/spice taken now, so every run sees one design.

    Under signoff the netlist is already fixed.  Returns the copied files' hashes.
    """
    import hashlib
    import shutil
    if "SIGNOFF_NETLIST" in os.environ:
        path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        return {path.name: hashlib.sha256(path.read_bytes()).hexdigest()}
    copy = folder / "netlists"
    copy.mkdir(exist_ok=True)
    hashes = {}
    for path in sorted(spice.SPICE_BUILD.glob("*.sp")):
        shutil.copyfile(path, copy / path.name)
        hashes[path.name] = hashlib.sha256((copy / path.name).read_bytes()).hexdigest()
    spice.SPICE_BUILD = copy
    return hashes


def measure_all(corner, folder, target):
    osc = oscillator(corner, folder, target)
    trim = trim_runs(corner, folder, osc, DIVIDE_FOR[target])
    ring = ring_runs(corner, folder, osc, target)
    filter_r = design_value("filter_r")
    icp_r = filter_r * design_value("icp_nominal")
    pump_table = pump_runs(corner, folder, osc["vctrl"], icp_r)
    nominal_icp = min(pump_table, key=lambda row: abs(row["set_current"] - PUMP_NOMINAL))["icp"]
    front = front_end_runs(corner, folder, osc["vctrl"], nominal_icp, filter_r)
    note(f"pump on-time {front['on_time'] * 1e12:.1f} ps, front end delay {front['delay'] * 1e12:.1f} ps")
    load = vctrl_load(corner, folder, osc, target)
    retimer = retimer_run(corner, folder)
    edges = edge_estimates(corner, folder, ring, front, retimer)
    return osc, ring, pump_table, front, edges, load, trim


def trim_runs(corner, folder, osc, n):
    """Measured trim factors, the gain ends they give, and the Icp R that
    the bias replica holds at every corner."""
    spread = pump_spread(corner, folder / "pump_spread")
    measured = measured_factors(corner, n, osc, spread)
    ranges = calibration.factor_ranges(measured)
    gains = trim_gains(measured)
    note("trim factors " + ", ".join(f"{name} {low:.3f}-{high:.3f}" for name, (low, high) in ranges.items())
         + f"; loop gain {gains[0]:.3f} to {gains[-1]:.3f}")
    law = pump_law(folder / "pump_law")
    ceiling = law_ceiling(law)
    for name, rows in law.items():
        note(f"{name}: code-32 pump against nominal at Icp R "
             + ", ".join(f"{icp_r:.2f} V {sink:.4f}/{source:.4f}" for icp_r, sink, source in rows))
    note(f"the bias replica holds the pump within {100 * PUMP_LAW_TOLERANCE:g}% of nominal at every corner "
         f"up to Icp R = {ceiling:.3f} V")
    return {"spread": spread, "measured": measured, "ranges": ranges, "gains": gains, "law": law,
            "ceiling": ceiling}


def report(corner, mode, n, folder, measured, started, write, netlists=None):
    osc, ring, pump_table, front, edges, load, trim = measured
    result = budget(corner, n, osc, ring, pump_table, front, edges, load, trim["gains"], trim["ceiling"])
    loop = result["loop"]

    # Figures
    jitter = result["jitter"]
    crossover = loop.crossover()
    margin = loop.phase_margin(crossover)
    low_fc, high_fc, worst_margin = result["worst"]
    print(f"ring_frequency_ghz = {ring['frequency'] / 1e9:.4f}")
    print(f"band = {osc['band']}")
    print(f"vctrl_v = {osc['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {osc['kvco'] / 1e6:.2f}")
    print(f"gamma_rms = {ring['gamma_rms']:.4f}")
    print(f"gamma_dc = {ring['gamma_dc']:.4f}")
    print(f"ring_dbc_at_1mhz = {phasenoise.dbc(ring['c2'] / 1e12 + ring['c3'] / 1e18):.2f}")
    print(f"pump_on_time_ps = {front['on_time'] * 1e12:.2f}")
    print(f"loop_delay_ps = {front['delay'] * 1e12:.2f}")
    print(f"feedback_delay_ps = {load['delay'] * 1e12:.2f}")
    print(f"vctrl_ring_ff = {load['ring'] * 1e15:.2f}")
    print(f"vctrl_parasitic_ff = {load['parasitic'] * 1e15:.2f}")
    print(f"filter_c2_ff = {(loop.c2 - load['parasitic']) * 1e15:.2f}")
    print(f"filter_ratio = {result['ratio']:g}")
    print(f"filter_centre = {result['centre']:.2f}")
    print(f"fc_range_low_mhz = {result['sweep_range'][0] / 1e6:.2f}")
    print(f"fc_range_high_mhz = {result['sweep_range'][1] / 1e6:.2f}")
    print(f"fc_range_meets_margin = {int(result['meets_margin'])}")
    if result["crossing"] is not None:
        print(f"noise_crossing_mhz = {result['crossing'] / 1e6:.2f}")
    else:
        note(f"the noise crossing lies {result['crossing_side']} the 1-60 MHz search")
    print(f"icp_ua = {result['icp'] * 1e6:.2f}")
    print(f"icp_r_v = {result['icp'] * loop.r:.4f}")
    print(f"icp_r_ceiling_v = {trim['ceiling']:.4f}")
    print(f"pump_current_sigma_pct = {trim['spread']['icp_sigma_pct']:.3f}")
    print(f"pump_factor_low = {trim['ranges']['pump_current'][0]:.4f}")
    print(f"pump_factor_high = {trim['ranges']['pump_current'][1]:.4f}")
    print(f"local_gain = {trim['measured']['local_gain']:.4f}")
    print(f"gain_low = {result['gains'][0]:.4f}")
    print(f"gain_high = {result['gains'][-1]:.4f}")
    for name in ("ring", "pump", "resistor", "reference", "front_end", "retimer", "buffers"):
        print(f"jitter_{name}_ps = {jitter[name] * 1e12:.4f}")
    print(f"worst_crossover_low_mhz = {low_fc / 1e6:.2f}")
    print(f"worst_crossover_high_mhz = {high_fc / 1e6:.2f}")
    print(f"worst_phase_margin_deg = {worst_margin:.2f}")
    print(f"jitter_ps = {jitter['total'] * 1e12:.4f}")
    print(f"bandwidth_mhz = {crossover / 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime
    note(f"ngspice CPU {cpu_seconds:.0f} s, wall {time.time() - started:.0f} s")
    if not write:
        return 0
    write_filter(loop, result["icp"], load["parasitic"])
    PLOTS.mkdir(parents=True, exist_ok=True)
    plot_sources(result, PLOTS / "noise_budget_sources.png", corner.name, mode)
    plot_sweep(result, PLOTS / "jitter_vs_crossover.png", corner.name, mode)
    def relative(path):
        return os.path.relpath(path, ROOT)

    runs = {
        "oscillator_search": relative(folder / "search"),
        "tuning_curves": [relative(p) for p in osc["curve_runs"]],
        "oscillator_gain": relative(osc["slope_run"]),
        **{f"ring_{k}": relative(folder / v) for k, v in ring["runs"].items()},
        "pump": [relative(folder / row["run"]) for row in pump_table],
        "front_end": relative(folder / front["run"]),
        "vctrl_load": [relative(folder / name) for name in load["runs"]],
        "retimer": relative(folder / "retimer"),
        "node_capacitance": relative(folder / "cap_*"),
        "pump_spread": relative(folder / "pump_spread"),
        "pump_law": relative(folder / "pump_law"),
    }
    summary = {
        "generated_by": f"{GENERATED}; do not edit",
        "corner": corner.name, "wire_scale": corner.wire_scale, "mode": mode, "divide": n,
        "schematic": "xschem netlists copied from build/spice at the start, ideal supplies",
        "netlists_sha256": netlists,
        "estimate": "from device noise (.noise) and impulse sensitivity, not from a noiseless transient",
        "crossover_mhz": crossover / 1e6,
        "phase_margin_deg": margin,
        "phase_margin_includes": {"reference_sampling": "exp(-s T/2), T = 4 ns", "loop_delay_ps": front["delay"] * 1e12,
                                  "feedback_delay_ps": load["delay"] * 1e12},
        "margin_target_deg": MARGIN_MIN + MARGIN_RESERVE,
        "vctrl_load": {"beside_c2_f": load["parasitic"], "ring_f": load["ring"],
                       "switches_pump_follower_f": load["ac"], "c2_capacitor_f": loop.c2 - load["parasitic"],
                       "ring_to_tap7_ps": load["to_tap"] * 1e12},
        "trim": {"measured": trim["measured"], "ranges": trim["ranges"],
                 "pump_current_sigma_pct": {"sink": trim["spread"]["icp_up_sigma_pct"],
                                            "source": trim["spread"]["icp_dn_sigma_pct"]},
                 "pump_current_nominal_a": trim["spread"]["nominal"],
                 "pump_current_samples_a": trim["spread"]["samples"]},
        "pump_law": {"tolerance": PUMP_LAW_TOLERANCE, "icp_r_ceiling_v": trim["ceiling"],
                     "icp_r_v_sink_source_over_nominal": trim["law"]},
        "worst_case": {"gains": list(result["gains"]), "rscale_cscale": corner_spreads(),
                       "crossover_low_mhz": low_fc / 1e6, "crossover_high_mhz": high_fc / 1e6,
                       "phase_margin_deg": worst_margin},
        "crossover_range_mhz": [result["sweep_range"][0] / 1e6, result["sweep_range"][1] / 1e6],
        "noise_crossing_mhz": None if result["crossing"] is None else result["crossing"] / 1e6,
        "noise_crossing_side": result["crossing_side"],
        "crossover_range_meets_margin": result["meets_margin"],
        "filter": {"r_ohm": loop.r, "c1_f": loop.c1, "c2_f": loop.c2,
                   "zero_mhz": loop.zero_hz / 1e6, "pole_mhz": loop.pole_hz / 1e6,
                   "ratio": result["ratio"], "centre": result["centre"],
                   "peak_mhz": np.sqrt(loop.zero_hz * loop.pole_hz) / 1e6},
        "least_jitter_by_ratio": result["ratios"],
        "icp_a": result["icp"],
        "icp_r_v": result["icp"] * loop.r,
        "kvco_hz_per_v": osc["kvco"],
        "band": osc["band"], "vctrl_v": osc["vctrl"],
        "ring": {"frequency_hz": ring["frequency"], "node_capacitance_f": ring["capacitance"],
                 "q_max_c": ring["q_max"], "kick_c": ring["charge"], "gamma_rms": ring["gamma_rms"],
                 "gamma_dc": ring["gamma_dc"], "s_phi_f2": ring["c2"], "s_phi_f3": ring["c3"],
                 "isf": [[float(p), float(g)] for p, g in zip(ring["isf_phases"], ring["isf"])]},
        "pump": {"on_time_ps": front["on_time"] * 1e12, "on_fraction": result["on_fraction"],
                 "table": [{k: v for k, v in row.items()} for row in pump_table]},
        "edges": edges,
        "jitter_ps": {k: v * 1e12 for k, v in jitter.items()},
        "band_hz": list(BAND),
        "reference_floor_dbc": REFERENCE_DBC,
        "runs": runs,
        "wall_seconds": time.time() - started,
        "ngspice_cpu_seconds": cpu_seconds,
    }
    (OUTPUT / "budget.json").write_text(json.dumps(summary, indent=2, default=plain_value) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, FileNotFoundError, ValueError) as error:
        print(f"noise budget failed: {error}", file=sys.stderr)
        sys.exit(1)
