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
{spice.includes(folder, corner)}{pump.filter_include()}{cells_text}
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


# Tolerances for a first operating point, tried in turn; None runs the deck
# from scratch at the default tolerances
LOOSE_OPTIONS = ["vntol=1e-4", None, "reltol=1e-2 vntol=1e-4", "vntol=1e-3", "reltol=1e-2 vntol=1e-3"]


def settled_run(text, folder, name, stop):
    """Run a deck from an operating point found at a looser tolerance.

    The operating point of many mismatch samples does not converge at the
    default tolerances from scratch, more so at ff.  It is found at a looser
    tolerance first and given as nodesets to the same deck, whose transient
    runs at the default tolerances.  The tolerances are tried in turn.
    """
    found = folder / f"{name}_op.txt"
    failure = None
    for options in LOOSE_OPTIONS:
        try:
            if options is None:
                spice.run(text.replace("{analysis}", transient(name, stop)), folder, name, stop)
                return
            found.unlink(missing_ok=True)
            loose = text.replace(".option rshunt=1e12", f".option rshunt=1e12 {options}")
            spice.run(loose.replace("{analysis}", f"op\nprint all > {found.name}"), folder, f"{name}_op")
            start = nodesets(found)
            spice.run(text.replace(".control", start + ".control", 1).replace("{analysis}", transient(name, stop)),
                      folder, name, stop)
            return
        except spice.SimulationError as error:
            failure = error
    raise failure


def nodesets(path):
    """Nodeset lines from an operating point printed by ngspice."""
    values = []
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0] and parts[0] not in ("vdd", "vss"):
            values.append(f"v({parts[0]})={float(parts[2]):.6g}")
    if not values:
        raise spice.SimulationError(f"no node voltages in {path}")
    return "".join(".nodeset " + " ".join(values[k:k + 8]) + "\n" for k in range(0, len(values), 8))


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
    """Zero-charge offsets of one mismatch sample (None: nominal devices)."""
    if seed is None:
        name, cells, suffix, fb_suffix = "nominal", "", "", ""
    else:
        rng = np.random.default_rng(SEED_BASE + seed)
        sigma = float(corner["sigma_vt_1fin"])
        suffix, fb_suffix = f"s{seed}", f"s{seed}fb"
        cells = "".join(pump.with_mismatch(texts[cell], suffix, rng, sigma) for cell in pump.FRONT_CELLS)
        cells += pump.with_mismatch(texts["refbuf"], fb_suffix, rng, sigma)
        name = f"seed{seed}"
    text, ref, stop = deck(corner, folder, name, OFFSETS, cells, suffix, fb_suffix, "vdd")
    settled_run(text, folder, name, stop)
    data = spice.read_data(folder / f"{name}.dat")
    measured = np.array(OFFSETS[1:])
    order = np.argsort(measured)
    zeros = []
    for level in LEVELS:
        charges = cycle_charges(data, ref, level)
        zeros.append(pump.zero_offset(measured[order], charges[order]))
    return zeros


def main():
    corner = spice.corner_from_env()
    folder = spice.run_dir("pump") / "pfdcp"
    folder.mkdir(exist_ok=True)
    seeds = int(float(corner["mismatch_seeds"]))
    if seeds < 1:
        raise ValueError("mismatch_seeds must be one or more")
    texts = pump.cell_text(pump.FRONT_CELLS)
    jobs = max(1, int(os.environ.get("MINOCTA_JOBS", "1")))

    # nominal devices, then each mismatch sample
    samples = [None] + list(range(seeds))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda seed: run_sample(corner, folder, seed, texts), samples))
    nominal, mismatch = results[0], results[1:]
    for level, value in zip(LEVELS, nominal):
        print(f"static_phase_error_nominal_ps_{level} = {value * 1e12:.4g}")
    worst_seed = max(range(seeds), key=lambda k: worst_abs(mismatch[k]))
    spread = np.array(mismatch)
    print(f"static_phase_error_sigma_ps = {np.std(spread) * 1e12:.4g}")
    print(f"static_phase_error_worst_seed = {worst_seed}")
    print(f"static_phase_error_ps = {worst_abs(spread) * 1e12:.4g}")

    # cp_en low: nothing reaches vctrl whatever the offset
    text, ref, stop = deck(corner, folder, "idle", IDLE_OFFSETS, "", "", "", "vss")
    settled_run(text, folder, "idle", stop)
    data = spice.read_data(folder / "idle.dat")
    currents = np.concatenate([cycle_charges(data, ref, level) / pump.REF_PERIOD for level in LEVELS])
    print(f"idle_current_na = {worst_abs(currents) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
