#!/usr/bin/env python3
# ==============================================================================
# pfdcp.py   Static phase error and idle current of PFD and pump
# ==============================================================================
"""Zero-charge offset of the PFD and pump, untrimmed, over mismatch samples.

Each sample is one set of delvtrand values on every device of the reference
buffers, PFD, pump, follower and bias, drawn from a fixed seed.  The sample
runs at the low, middle and high control voltage (held by a source) with the
feedback edge 40 ps early, on time and 40 ps late, one reference cycle each.
The net charge per cycle is piecewise linear in the offset with its knee at
zero, so the zero-charge offset is interpolated from these three points.

Each deck starts from the end state of a supply ramp with both clocks low,
held by .ic for its operating point, so no sample rests on the convergence of
a free operating point.

The bias, follower and pump of each sample also run alone at code 32 with
the switches held, for the sink and source current that the bias sets.

The edges are SPACING apart rather than a whole reference period, to keep
the run short.  The quiet rest of each 4 ns period is added as the current
over the last quarter of the cycle times the missing time.
"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import spice, pump  # noqa: E402
from minocta.measure import worst_abs  # noqa: E402

# first cycle settles the PFD state and is not measured
OFFSETS = [0.0, -40e-12, 0.0, 40e-12]
IDLE_OFFSETS = [0.0, 0.0, 200e-12, -200e-12]
SPACING = 1e-9
LEVELS = ("low", "mid", "high")
SEED_BASE = 7100


def deck(corner, folder, name, offsets, cells_text, suffix, fb_suffix, enable):
    """Three copies at the window levels, clocked with one offset a cycle.

    The control block holds the placeholder {analysis}.
    """
    vdd = corner.vdd
    ref = [(k + 0.25) * SPACING for k in range(len(offsets))]
    fb = [edge + offset for edge, offset in zip(ref, offsets)]
    stop = len(offsets) * SPACING
    copies = "".join(pump.front_end(level, value, vdd, suffix=suffix, fb_suffix=fb_suffix, enable=enable)
                     for level, value in zip(LEVELS, pump.window(vdd)))
    text = f"""* {name}
{spice.includes(folder, corner)}{cells_text}
vdd vdd 0 {vdd}
vss vss 0 0
* 1 Tohm on every node helps the operating point converge
.option rshunt=1e12
{pump.clock_pwl('ref_in', 'ref_in', ref, vdd, SPACING)}{pump.clock_pwl('fb_in', 'fb_in', fb, vdd, SPACING)}{copies}.control
set wr_singlescale
set wr_vecnames
{{analysis}}
.endc
.end
"""
    return text, ref, stop


def transient(name, stop):
    currents = " ".join(f"i(vc_{level})" for level in LEVELS)
    return f"tran 1p {stop:.6e} 0 {spice.MAX_STEP}\nwrdata {name}.dat {currents}"


# The start: the supply ramps up with both clocks held low, and the end
# state of that run is held by .ic for the operating point of the measured
# deck. Found this way, a sample's start never rests on the convergence of
# a free operating point, which fails on some mismatch samples.
# The long-channel pump and bias mirrors take about 15 ns to settle at ss.
# A 20 ps maximum step stopped one sample on "timestep too small" just after
# the supply edge, so the step stays at 10 ps.
RAMP_TIME = 20e-9
RAMP_STEP = "10p"


def ramp_deck(text, name, vdd):
    """The measured deck TEXT turned into the supply-ramp run of NAME.

    The supply rises with a smooth 0.1 ns edge centred at 0.3 ns (ASAP7 runs
    can fail just after a breakpoint of a PWL source), the clock sources
    hold 0 and only the last points are kept, written as an ASCII raw file.
    """
    supply = f"vdd vdd 0 {vdd}\n"
    if supply not in text:
        raise ValueError("deck has no supply line to ramp")
    lines = []
    for line in text.replace(supply, f"Bvdd vdd 0 v={vdd:g}*0.5*(1+tanh((time-0.3n)/0.1n))\n").splitlines():
        words = line.split()
        if len(words) > 3 and words[0].lower() in ("vref_in", "vfb_in"):
            line = f"{words[0]} {words[1]} {words[2]} 0"
        lines.append(line)
    analysis = (f"tran {RAMP_STEP} {RAMP_TIME:.4e} {RAMP_TIME - 20e-12:.4e} {RAMP_STEP} uic\n"
                f"set filetype=ascii\nwrite {name}.raw")
    return "\n".join(lines).replace("{analysis}", analysis) + "\n"


def held_start(vectors, text):
    """.ic lines holding every node of VECTORS that no source drives in TEXT."""
    driven = {"0"}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0].lower() in "vb":
            driven.update(word.lower() for word in words[1:3])
    values = [f"v({node})={value:.7g}" for node, value in spice.free_node_voltages(vectors, driven).items()]
    if not values:
        raise spice.SimulationError("the supply-ramp run gave no node voltage")
    return "".join(".ic " + " ".join(values[k:k + 8]) + "\n" for k in range(0, len(values), 8))


def settled_run(text, folder, name, stop, vdd):
    """Run the deck TEXT from the end state of a supply ramp of RAMP_TIME."""
    ramp = f"{name}_ramp"
    spice.run(ramp_deck(text, ramp, vdd), folder, ramp)
    final = spice.read_raw_final(folder / f"{ramp}.raw")
    if final.get("time", 0.0) < RAMP_TIME * (1 - 1e-6):
        raise spice.SimulationError(f"{ramp}: the supply-ramp run stopped before {RAMP_TIME:.3g} s")
    start = held_start(final, text)
    spice.run(text.replace(".control", start + ".control", 1).replace("{analysis}", transient(name, stop)),
              folder, name, stop)


# ------------------------------------------------------------------------------
# Pump current at code 32 from the sample's own bias
# ------------------------------------------------------------------------------

ICP_TIME = 40e-9
ICP_STEP = "10p"
ICP_CELLS = ["charge_pump", "follower", "bias"]


def icp_deck(corner, folder, name, cells_text, suffix):
    """Bias, follower and pump held sinking (up) and sourcing (dn) at mid window.

    The supply ramps up as in the pfdcp start and the run goes on until every
    mirror has settled, so no operating point is solved from scratch.
    """
    vdd = corner.vdd
    s = f"_{suffix}" if suffix else ""
    lines = [f"* {name}", spice.includes(folder, corner) + cells_text.rstrip("\n"),
             f"Bvdd vdd 0 v={vdd:g}*0.5*(1+tanh((time-0.3n)/0.1n))", "vss vss 0 0"]
    for tag, (up, dn) in (("up", ("vdd", "vss")), ("dn", ("vss", "vdd"))):
        upb = "vss" if up == "vdd" else "vdd"
        dnb = "vss" if dn == "vdd" else "vdd"
        lines += [f"vc_{tag} vctrl_{tag} 0 {vdd / 2:.6g}",
                  f"xb_{tag} ib_{tag} vp2_{tag} vp1_{tag} vp0_{tag} ibf_{tag} vdd vss bias{s}",
                  f"xf_{tag} vctrl_{tag} vrep_{tag} ibf_{tag} vdd vss follower{s}",
                  f"xcp_{tag} {up} {upb} {dn} {dnb} vdd vdd vss vss vss vss vss ib_{tag} vctrl_{tag} "
                  f"vrep_{tag} vdd vss charge_pump{s}"]
    lines += [".control", "set filetype=ascii",
              f"tran {ICP_STEP} {ICP_TIME:.4e} {ICP_TIME - 40e-12:.4e} {ICP_STEP} uic",
              f"write {name}.raw i(vc_up) i(vc_dn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(final):
    """Sink (up) and source (dn) current from the last point of the icp run.

    i(vc_TAG) is the current into the pump's output: negative while sinking.
    """
    if final.get("time", 0.0) < ICP_TIME * (1 - 1e-6):
        raise spice.SimulationError(f"the icp run stopped before {ICP_TIME:.3g} s")
    try:
        up, dn = -final["i(vc_up)"], final["i(vc_dn)"]
    except KeyError as error:
        raise spice.SimulationError(f"the icp run gave no {error.args[0]}") from None
    if not up > 0 or not dn > 0:
        raise spice.SimulationError(f"pump current of the wrong sign: up {up:.4g} A, dn {dn:.4g} A")
    return up, dn


def icp_spread(nominal, samples):
    """Sigma of the up and dn currents of SAMPLES in percent of NOMINAL's, and the larger."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != 2 or len(nominal) != 2:
        raise pump.MeasureError("need (up, dn) pairs")
    up = pump.sigma_percent(samples[:, 0], nominal[0])
    dn = pump.sigma_percent(samples[:, 1], nominal[1])
    return {"icp_up_sigma_pct": up, "icp_dn_sigma_pct": dn, "icp_sigma_pct": max(up, dn)}


def run_icp(corner, folder, name, cells_text, suffix):
    spice.run(icp_deck(corner, folder, name, cells_text, suffix), folder, name)
    return pump_currents(spice.read_raw_final(folder / f"{name}.raw"))


def cycle_charges(data, ref, level):
    """Net charge into vctrl in each measured reference cycle."""
    time = data["time"]
    current = data[f"i(vc_{level})"]
    charges = []
    for edge in ref[1:]:
        start = edge - SPACING / 4
        stop = min(edge + 3 * SPACING / 4, time[-1])
        quiet = pump.charge(time, current, stop - SPACING / 4, stop) / (SPACING / 4)
        charges.append(pump.charge(time, current, start, stop) + quiet * (pump.REF_PERIOD - SPACING))
    return np.array(charges)


def run_sample(corner, folder, seed, texts):
    """Zero-charge offsets and code-32 pump currents of one mismatch sample.

    SEED None gives the nominal devices.
    """
    if seed is None:
        name, mismatched, suffix, fb_suffix = "nominal", {}, "", ""
    else:
        rng = np.random.default_rng(SEED_BASE + seed)
        sigma = float(corner["sigma_vt_1fin"])
        suffix, fb_suffix = f"s{seed}", f"s{seed}fb"
        mismatched = {cell: pump.with_mismatch(texts[cell], suffix, rng, sigma) for cell in pump.FRONT_CELLS}
        name = f"seed{seed}"
    cells = "".join(mismatched.values())
    if seed is not None:
        cells += pump.with_mismatch(texts["refbuf"], fb_suffix, rng, sigma)
    currents = run_icp(corner, folder, f"{name}_icp", "".join(mismatched.get(cell, "") for cell in ICP_CELLS),
                       suffix)
    text, ref, stop = deck(corner, folder, name, OFFSETS, cells, suffix, fb_suffix, "vdd")
    settled_run(text, folder, name, stop, corner.vdd)
    data = spice.read_data(folder / f"{name}.dat")
    measured = np.array(OFFSETS[1:])
    order = np.argsort(measured)
    zeros = []
    for level in LEVELS:
        charges = cycle_charges(data, ref, level)
        zeros.append(pump.zero_offset(measured[order], charges[order]))
    return zeros, currents


def main():
    corner = spice.corner_from_env()
    folder = spice.run_dir("pump") / "pfdcp"
    folder.mkdir(exist_ok=True)
    seeds = int(float(corner["mismatch_seeds"]))
    if seeds < 1:
        raise ValueError("mismatch_seeds must be one or more")
    texts = pump.cell_text(pump.FRONT_CELLS)
    jobs = max(1, int(os.environ.get("MINOCTA_JOBS", "2")))

    # nominal devices, then each mismatch sample
    samples = [None] + list(range(seeds))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda seed: run_sample(corner, folder, seed, texts), samples))
    nominal, mismatch = results[0][0], [zeros for zeros, _ in results[1:]]
    for level, value in zip(LEVELS, nominal):
        print(f"static_phase_error_nominal_ps_{level} = {value * 1e12:.4g}")
    worst_seed = max(range(seeds), key=lambda k: worst_abs(mismatch[k]))
    spread = np.array(mismatch)
    print(f"static_phase_error_sigma_ps = {np.std(spread) * 1e12:.4g}")
    print(f"static_phase_error_worst_seed = {worst_seed}")
    print(f"static_phase_error_ps = {worst_abs(spread) * 1e12:.4g}")

    # code 32 at mid window, sink (up) and source (dn)
    nominal_currents = results[0][1]
    sample_currents = [currents for _, currents in results[1:]]
    print(f"icp_up_ua_nominal = {nominal_currents[0] * 1e6:.4g}")
    print(f"icp_dn_ua_nominal = {nominal_currents[1] * 1e6:.4g}")
    for seed, (up, dn) in enumerate(sample_currents):
        print(f"icp_up_ua_seed{seed} = {up * 1e6:.4g}")
        print(f"icp_dn_ua_seed{seed} = {dn * 1e6:.4g}")
    for name, value in icp_spread(nominal_currents, sample_currents).items():
        print(f"{name} = {value:.3g}")

    # cp_en low: nothing reaches vctrl whatever the offset
    text, ref, stop = deck(corner, folder, "idle", IDLE_OFFSETS, "", "", "", "vss")
    settled_run(text, folder, "idle", stop, corner.vdd)
    data = spice.read_data(folder / "idle.dat")
    currents = np.concatenate([cycle_charges(data, ref, level) / pump.REF_PERIOD for level in LEVELS])
    print(f"idle_current_na = {worst_abs(currents) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
