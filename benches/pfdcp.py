#!/usr/bin/env python3
# ==============================================================================
# pfdcp.py   Static phase error and idle current of PFD and pump
# ==============================================================================
"""Zero-charge offset of the PFD and pump, untrimmed, over mismatch samples.

Each sample is one set of delvtrand values on every device of the reference
buffer, the feedback path (tap buffer and retimer), PFD, pump, follower and
bias, drawn from a fixed seed.  The sample runs at the low, middle and high
control voltage (held by a source) with the feedback edge 40 ps early, on
time and 40 ps late, one cycle each.  The net charge per cycle is piecewise
linear in the offset with its knee at zero, so the zero-charge offset is
interpolated from these three points.

The feedback comes as in the core, from a retimer clocked by a tap buffer,
and both PFD inputs drive their buffer to the logic with its clock load.
Offsets are those at the PFD inputs with the nominal devices: the tap clock
is placed FB_SKEW ahead, and the nominal devices' measured path skew
(path_skew) replaces FB_SKEW in every figure, so a sample's own path delays
still count.

The bias, follower and pump of each sample also run alone at code 32 with
the switches held, for the sink and source current that the bias sets.

The edges are SPACING apart rather than a whole reference period, to keep
the run short.  The quiet rest of each 4 ns period is added as the current
of the first QUIET of the run, before any edge at the PFD, times the missing
time.

The decks are front.cir (the measured run), front_ramp.cir and
front_settle.cir (its start), icp_ramp.cir and icp_settle.cir under
benches/pfdcp.  Each run includes its devices under test, the _sample
cells, from a file of its own: the nominal cells or one mismatch sample.

    python3 benches/pfdcp.py --decks CORNER   # nominal cells for runs by hand
"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import deck as decks, pump, spice  # noqa: E402
from minocta.measure import crossings, worst_abs  # noqa: E402

OFFSETS = [-40e-12, 0.0, 40e-12]
IDLE_OFFSETS = [0.0, -200e-12, 200e-12]
LEVELS = ("low", "mid", "high")
SEED_BASE = 7100

# Cycle timing: the deck rests for QUIET from its held start, then each cycle
# runs from LEAD before its reference edge to SPACING later
QUIET = 50e-12
SPACING = 0.4e-9
LEAD = 75e-12

# The idle deck keeps 1 ns cycles, so that its 200 ps offsets lie inside
IDLE_SPACING = 1e-9
IDLE_LEAD = 0.25e-9

# Feedback path delay (tap buffer and retimer) less the reference buffer's,
# a first guess by which the tap clock leads; the measured skew replaces it
FB_SKEW = 25e-12


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

DECKS = ROOT / "benches" / "pfdcp"
SAMPLE = "pfdcp_sample.spice"
SAMPLE_CELLS = pump.FRONT_CELLS + pump.FEEDBACK_CELLS


def filled(name, params, files):
    """Text of the deck NAME under benches/pfdcp with PARAMS set and FILES of the run included."""
    return decks.fill_pieces(DECKS / name, params, files)


def expanded(text):
    """TEXT with every .include but corner.spice written out in place."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] != "corner.spice":
            lines.append(expanded(pathlib.Path(words[1]).read_text()).rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def settings(vdd, enable=1):
    """Window levels and pump enable of the front-end decks."""
    low, mid, high = pump.window(vdd)
    return {"enable": enable, "vctrl_low": f"{low:.6g}", "vctrl_mid": f"{mid:.6g}", "vctrl_high": f"{high:.6g}"}


def clock_sources(ref, taps, vdd, spacing=SPACING):
    """Reference edges REF, and the tap clock and divider output for TAPS."""
    return pump.clock_pwl("ref_in", "ref_in", ref, vdd, spacing) + pump.retimer_pwl(taps, vdd, spacing)


def deck(corner, folder, name, offsets, sample, enable=1, spacing=SPACING, lead=LEAD):
    """Settings and files of front.cir for the run NAME, clocked with one
    offset a cycle, with the reference edges at the source and the stop time.

    The clock sources go to NAME_clocks.spice in FOLDER; SAMPLE is the
    file of the devices under test.
    """
    vdd = corner.vdd
    start = first_cycle(offsets, lead)
    ref = [start + lead + k * spacing for k in range(len(offsets))]
    fb = [edge + offset for edge, offset in zip(ref, offsets)]
    if min(fb) - pump.EDGE < QUIET or np.any(np.diff(fb) < spacing / 2 + pump.EDGE):
        raise ValueError("feedback edges overlap or fall in the quiet start")
    stop = start + len(offsets) * spacing
    taps = [edge - FB_SKEW for edge in fb]
    clocks = pathlib.Path(folder) / f"{name}_clocks.spice"
    clocks.write_text(clock_sources(ref, taps, vdd, spacing))
    params = {**settings(vdd, enable), "stop_time": f"{stop:.6e}", "max_step": spice.MAX_STEP}
    return (params, {SAMPLE: sample, "clocks.sp": clocks}), ref, stop


def first_cycle(offsets, lead):
    """Start of the first cycle's window: QUIET, or later where the tap
    clock of the earliest feedback edge would fall before time zero.

    The tap clock and the retimer may move within the quiet start, because
    nothing reaches the PFD before the retimer's output rises.
    """
    needed = pump.TAP_LOW + pump.EDGE + FB_SKEW - lead - min(offsets)
    return max(QUIET, needed)


# ------------------------------------------------------------------------------
# Start of every deck
# ------------------------------------------------------------------------------

# The supply ramps up with the clocks low (a free operating point fails on
# some mismatch samples), then the circuit settles from that state, held by
# .ic, at a coarser step, with the reference and the divider output low and
# the tap clock high. A 20 ps maximum step stopped one sample on "timestep
# too small" just after the supply edge, and at 10 ps the nominal ramp with
# the retimer stopped at ff (0.35 ns), so the ramp keeps 5 ps. The pump's
# code-32 mirror gates (gp5) settle last, within 1 uV by 20 ns at ss. Each
# mismatch sample settles from the nominal devices' end state.
RAMP_TIME = 1.5e-9
RAMP_STEP = "5p"
RAMP_STEPS = (RAMP_STEP, "2p", spice.MAX_STEP)
SETTLE_TIME = 20e-9
SETTLE_STEP = "50p"
SAMPLE_SETTLE_TIME = 12e-9

# A TSPC retimer powers up with its output at any level, and at ff its
# output rose with the supply and set the PFD's dn. So in the ramp the tap
# clock first rises at RAMP_WAKE, with the supply up and the divider output
# low, and one reference and one feedback edge at RAMP_CYCLE then leave
# every PFD reset, whatever the supply's rise left in it.
RAMP_WAKE = 0.6e-9
RAMP_CYCLE = 0.9e-9


def held_start(vectors, text):
    """.ic lines holding every node of VECTORS that no source drives in TEXT."""
    driven = {"0"}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0].lower() in "vb":
            driven.update(word.lower() for word in words[1:3])
    values = [f"v({node})={value:.7g}" for node, value in spice.free_node_voltages(vectors, driven).items()]
    if not values:
        raise spice.SimulationError("the start run gave no node voltage")
    return "".join(".ic " + " ".join(values[k:k + 8]) + "\n" for k in range(0, len(values), 8))


def end_state(folder, name, length, extension=".raw"):
    """Last point of the run NAME, which must have reached LENGTH."""
    final = spice.read_raw_final(folder / f"{name}{extension}")
    if final.get("time", 0.0) < length * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: the run stopped before {length:.3g} s")
    return final


def state_settings(step, length):
    """Analysis of a start deck whose end state the run writes."""
    seconds = float(step.rstrip("p")) * 1e-12
    return {"stop_time": f"{length:.4e}", "save_from": f"{length - 2 * seconds:.4e}", "max_step": step}


def held_run(name, params, files, folder, run, state):
    """Text of the deck NAME for RUN, started from STATE held by .ic lines
    in RUN_start.spice."""
    start = pathlib.Path(folder) / f"{run}_start.spice"
    start.write_text(held_start(state, expanded(filled(name, params, files))))
    return filled(name, params, {**files, "start.sp": start})


def start_state(circuit, params, sample, folder, name, length=SETTLE_TIME, step=SETTLE_STEP, state=None):
    """End state of CIRCUIT (front or icp) after LENGTH of settling from
    STATE, or without one after the supply ramp."""
    if state is None:
        ramp = f"{name}_ramp"
        spice.run(filled(f"{circuit}_ramp.cir", {**params, **state_settings(RAMP_STEP, RAMP_TIME)},
                         {SAMPLE: sample}), folder, ramp)
        state = end_state(folder, ramp, RAMP_TIME, ".dat")
    run = f"{name}_settle"
    spice.run(held_run(f"{circuit}_settle.cir", {**params, **state_settings(step, length)}, {SAMPLE: sample},
                       folder, run, state), folder, run)
    return end_state(folder, run, length, ".dat")


def check_reset(vectors, vdd):
    """Raise unless every PFD copy rests with up and dn low, and its
    feedback input (the retimer's output) low.

    The first cycle is measured, so the PFD must start in its reset state.
    """
    for level in LEVELS:
        for output in ("up", "dn"):
            value = vectors.get(f"v({output}_{level})")
            if value is None:
                raise spice.SimulationError(f"the start gave no {output}_{level}")
            if not value < vdd / 2:
                raise spice.SimulationError(f"PFD {level} starts with {output} high ({value:.3g} V)")
        value = vectors.get(f"v(fb_{level})")
        if value is None:
            raise spice.SimulationError(f"the start gave no fb_{level}")
        if not value < 0.1 * vdd:
            raise spice.SimulationError(f"fb_{level} starts at {value:.3g} V, not low")


def measured_run(front, folder, name, stop, state, vdd):
    """Run front.cir with the settings and files FRONT from STATE held by .ic."""
    check_reset(state, vdd)
    params, files = front
    spice.run(held_run("front.cir", params, files, folder, name, state), folder, name, stop)
    return spice.read_data(folder / f"{name}.dat")


# ------------------------------------------------------------------------------
# Start of a deck built as text (the loop bench's charge deck)
# ------------------------------------------------------------------------------

def cold_start(text, folder, name, vdd, length=SETTLE_TIME, step=SETTLE_STEP):
    """End state of TEXT after the supply ramp and LENGTH of settling.

    A ramp that stops on the ASAP7 time step (the loop bench's charge deck
    at ff, on the retimer's clock) runs again at a shorter maximum step.
    """
    ramp = f"{name}_ramp"
    for ramp_step in RAMP_STEPS:
        try:
            spice.run(ramp_deck(text, ramp, vdd, ramp_step), folder, ramp)
            break
        except spice.SimulationError as error:
            if ramp_step == RAMP_STEPS[-1]:
                raise
            print(f"* supply ramp of {name} at a {ramp_step} step failed ({error}); again shorter", flush=True)
    start = held_start(end_state(folder, ramp, RAMP_TIME), text)
    return settle(text, folder, name, start, length, step)


def settle(text, folder, name, start, length=SETTLE_TIME, step=SETTLE_STEP):
    """End state of TEXT after LENGTH of settling from the .ic lines START."""
    run = f"{name}_settle"
    spice.run(settle_deck(text, run, start, length, step), folder, run)
    return end_state(folder, run, length)


def held_clocks(text):
    """TEXT with every PWL source held at its level at time zero."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0].lower() == "v" and words[3].lower().startswith("pwl("):
            line = f"{words[0]} {words[1]} {words[2]} {words[4].rstrip(')')}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def state_analysis(name, step, length, options=""):
    """Transient whose end state is written to NAME.raw as ASCII."""
    values = state_settings(step, length)
    return (f"tran {step} {values['stop_time']} {values['save_from']} {step}{options}\n"
            f"set filetype=ascii\nwrite {name}.raw")


def ramp_clocks(text, vdd):
    """TEXT with its reference, tap clock and divider output sources, where
    it has them, replaced by the ramp's wake-up edge and one cycle."""
    sources = pump.clock_pwl("ref_in", "ref_in", [RAMP_CYCLE], vdd, SPACING)
    sources += pump.retimer_pwl([RAMP_CYCLE - FB_SKEW], vdd, SPACING, wake=RAMP_WAKE)
    wanted = {line.split()[0].lower(): line for line in sources.splitlines() if line.startswith("v")}
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in wanted:
            line = wanted[words[0].lower()]
        lines.append(line)
    return "\n".join(lines) + "\n"


def ramp_deck(text, name, vdd, step=RAMP_STEP):
    """The measured deck TEXT turned into the supply-ramp run of NAME.

    The supply rises with a smooth 0.1 ns edge centred at 0.3 ns (ASAP7 runs
    can fail just after a breakpoint of a PWL source).
    """
    supply = f"vdd vdd 0 {vdd}\n"
    if supply not in text:
        raise ValueError("deck has no supply line to ramp")
    text = text.replace(supply, f"Bvdd vdd 0 v={vdd:g}*0.5*(1+tanh((time-0.3n)/0.1n))\n")
    text = ramp_clocks(held_clocks(text), vdd)
    return text.replace("{analysis}", state_analysis(name, step, RAMP_TIME, " uic"))


def settle_deck(text, name, start, length, step=SETTLE_STEP):
    """The deck TEXT held at START by .ic and run LENGTH with the clocks held."""
    return held_clocks(text).replace(".control", start + ".control", 1).replace(
        "{analysis}", state_analysis(name, step, length))


# ------------------------------------------------------------------------------
# Pump current at code 32 from the sample's own bias
# ------------------------------------------------------------------------------

# The source current of the nominal devices settles last. At a 50 ps step
# the bias (vset) stopped on "timestep too small" in some runs, at tt on the
# sample whose sourcing follower oscillates (seed 11), so these runs use 20 ps.
ICP_TIME = 30e-9
ICP_STEP = "20p"


def icp_settings(vdd):
    """vctrl of the icp decks: mid window."""
    return {"vctrl": f"{vdd / 2:.6g}"}


def pump_currents(final, length=ICP_TIME):
    """Sink (up) and source (dn) current from the last point of the icp run.

    i(vc_TAG) is the current into the pump's output: negative while sinking.
    """
    if final.get("time", 0.0) < length * (1 - 1e-6):
        raise spice.SimulationError(f"the icp run stopped before {length:.3g} s")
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


# ------------------------------------------------------------------------------
# Charge per cycle and the samples
# ------------------------------------------------------------------------------

def cycle_charges(data, ref, level, spacing=SPACING, lead=LEAD):
    """Net charge into vctrl in each reference cycle, over a whole period.

    The rest of the period beyond SPACING carries the current of the quiet
    start, where the held state has had no clock edge yet.
    """
    time = data["time"]
    current = data[f"i(vc_{level})"]
    if time[0] != 0:
        raise pump.MeasureError("the run does not start at time zero")
    quiet = pump.charge(time, current, 0.0, QUIET) / QUIET
    charges = []
    for edge in ref:
        start = edge - lead
        stop = min(start + spacing, time[-1])
        charges.append(pump.charge(time, current, start, stop) + quiet * (pump.REF_PERIOD - spacing))
    return np.array(charges)


def path_skew(data, level, ref, taps, vdd):
    """Feedback path delay less the reference path delay at LEVEL, in seconds.

    Each delay runs from a source edge (REF, TAPS) to the next rising
    crossing of the PFD input at half supply; the mean over the cycles.
    A rise must come within half the least spacing of its source edges.
    """
    time = data["time"]
    delays = {}
    for net, sources in (("ref", ref), ("fb", taps)):
        rises = crossings(time, data[f"v({net}_{level})"], vdd / 2, "rise")
        if rises.size != len(sources) or len(sources) < 2:
            raise pump.MeasureError(f"{net}_{level} rises {rises.size} times for {len(sources)} edges")
        sources = np.asarray(sources, dtype=float)
        delays[net] = rises - sources
        # The feedback path through the retimer takes 72 ps at ss with doubled wires
        if np.any(delays[net] <= 0) or np.any(delays[net] >= np.min(np.diff(sources)) / 2):
            raise pump.MeasureError(f"{net}_{level} does not follow its source edges")
    return float(np.mean(delays["fb"] - delays["ref"]))


def tap_edges(ref, offsets):
    """Rising edges of the tap clock for feedback OFFSETS from the REF edges."""
    return [edge + offset - FB_SKEW for edge, offset in zip(ref, offsets)]


def renamed(text, suffix):
    """Copy of one subcircuit renamed CELL_SUFFIX, its devices as they are."""
    lines = text.splitlines()
    words = lines[0].split()
    words[1] = f"{words[1]}_{suffix}"
    return "\n".join([" ".join(words)] + lines[1:]) + "\n"


def sample_cells(corner, seed, texts):
    """Name and cell text of one sample, every cell named CELL_sample; SEED None is nominal."""
    if seed is None:
        return "nominal", "".join(renamed(texts[cell], "sample") for cell in SAMPLE_CELLS)
    rng = np.random.default_rng(SEED_BASE + seed)
    sigma = float(corner["sigma_vt_1fin"])
    return f"seed{seed}", "".join(pump.with_mismatch(texts[cell], "sample", rng, sigma) for cell in SAMPLE_CELLS)


def sample_file(corner, folder, seed, texts):
    """Name of one sample and the file of its cells, NAME_sample.spice in FOLDER."""
    name, cells = sample_cells(corner, seed, texts)
    path = pathlib.Path(folder) / f"{name}_sample.spice"
    path.write_text(cells)
    return name, path


def nominal_starts(corner, folder, pool, sample):
    """Settled end states of the nominal front-end and icp decks."""
    front = pool.submit(start_state, "front", settings(corner.vdd), sample, folder, "nominal")
    icp = pool.submit(start_state, "icp", icp_settings(corner.vdd), sample, folder, "nominal_icp",
                      ICP_TIME, ICP_STEP)
    return front.result(), icp.result()


def run_sample(corner, folder, seed, texts, starts):
    """Zero-charge offsets and code-32 pump currents of one mismatch sample.

    SEED None gives the nominal devices, whose end states STARTS are.
    """
    name, sample = sample_file(corner, folder, seed, texts)
    front, ref, stop = deck(corner, folder, name, OFFSETS, sample)
    state, icp_state = starts
    length = ICP_TIME
    if seed is not None:
        length = SAMPLE_SETTLE_TIME
        icp_state = start_state("icp", icp_settings(corner.vdd), sample, folder, f"{name}_icp", length,
                                ICP_STEP, icp_state)
        state = start_state("front", settings(corner.vdd), sample, folder, name, length, SETTLE_STEP, state)
    currents = pump_currents(icp_state, length)
    data = measured_run(front, folder, name, stop, state, corner.vdd)
    offsets = np.array(OFFSETS)
    order = np.argsort(offsets)
    zeros = [pump.zero_offset(offsets[order], cycle_charges(data, ref, level)[order]) for level in LEVELS]
    taps = tap_edges(ref, OFFSETS)
    skews = [path_skew(data, level, ref, taps, corner.vdd) for level in LEVELS]
    return zeros, currents, skews


def at_pfd(zeros, nominal_skews):
    """Zero-charge offsets at the tap clock turned into offsets at the PFD
    inputs with the nominal devices' path skew, level by level."""
    if len(zeros) != len(nominal_skews):
        raise pump.MeasureError("one skew a level is needed")
    return [zero - FB_SKEW + skew for zero, skew in zip(zeros, nominal_skews)]


def static_errors(results):
    """Static phase error of run_sample's RESULTS, the nominal devices' first.

    Every sample's zero-charge offsets are taken to the PFD inputs with the
    nominal devices' skews (at_pfd).  Returns the nominal offsets a level,
    the sigma and the largest magnitude over every sample and level, and the
    seed whose largest magnitude that is.
    """
    if len(results) < 2:
        raise pump.MeasureError("no mismatch sample beside the nominal devices")
    skews = results[0][2]
    nominal = at_pfd(results[0][0], skews)
    spread = np.array([at_pfd(zeros, skews) for zeros, _, _ in results[1:]], dtype=float)
    if spread.ndim != 2 or not np.all(np.isfinite(spread)):
        raise pump.MeasureError("a sample's zero-charge offsets are missing or not finite")
    worst_seed = int(np.argmax(np.max(np.abs(spread), axis=1)))
    return {"nominal": nominal, "sigma": float(np.std(spread)), "worst_seed": worst_seed,
            "worst": worst_abs(spread)}


def idle_currents(corner, folder, sample):
    """Current into vctrl in each cycle with cp_en low."""
    front, ref, stop = deck(corner, folder, "idle", IDLE_OFFSETS, sample, 0, IDLE_SPACING, IDLE_LEAD)
    state = start_state("front", settings(corner.vdd, 0), sample, folder, "idle")
    data = measured_run(front, folder, "idle", stop, state, corner.vdd)
    return np.concatenate([cycle_charges(data, ref, level, IDLE_SPACING, IDLE_LEAD) / pump.REF_PERIOD
                           for level in LEVELS])


def write_hand_files(name):
    """The nominal cells in build/decks/NAME, beside corner.spice, for runs by hand."""
    corner = spice.named_corner(name)
    folder = ROOT / "build" / "decks" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    _, cells = sample_cells(corner, None, pump.cell_text(SAMPLE_CELLS))
    (folder / SAMPLE).write_text(cells)
    print(f"{folder / SAMPLE}: nominal cells of the pfdcp decks")
    return 0


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    if sys.argv[1:2] == ["--decks"]:
        if len(sys.argv) != 3:
            raise SystemExit("usage: python3 benches/pfdcp.py --decks CORNER")
        return write_hand_files(sys.argv[2])
    corner = spice.corner_from_env()
    folder = spice.run_dir("pump") / "pfdcp"
    folder.mkdir(exist_ok=True)
    spice.corner_file(folder, corner)
    record = spice.start_cpu_record(folder)
    seeds = int(float(corner["mismatch_seeds"]))
    if seeds < 1:
        raise ValueError("mismatch_seeds must be one or more")
    texts = pump.cell_text(SAMPLE_CELLS)
    jobs = max(1, int(os.environ.get("MINOCTA_JOBS", "2")))

    # nominal devices first, since every sample settles from their end state
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        _, nominal_sample = sample_file(corner, folder, None, texts)
        starts = nominal_starts(corner, folder, pool, nominal_sample)
        idle = pool.submit(idle_currents, corner, folder, nominal_sample)
        samples = [None] + list(range(seeds))
        results = list(pool.map(lambda seed: run_sample(corner, folder, seed, texts, starts), samples))
        idle = idle.result()

    static = static_errors(results)
    print(f"feedback_skew_ps = {np.mean(results[0][2]) * 1e12:.4g}")
    for level, value in zip(LEVELS, static["nominal"]):
        print(f"static_phase_error_nominal_ps_{level} = {value * 1e12:.4g}")
    print(f"static_phase_error_sigma_ps = {static['sigma'] * 1e12:.4g}")
    print(f"static_phase_error_worst_seed = {static['worst_seed']}")
    print(f"static_phase_error_ps = {static['worst'] * 1e12:.4g}")

    # code 32 at mid window, sink (up) and source (dn)
    nominal_currents = results[0][1]
    sample_currents = [currents for _, currents, _ in results[1:]]
    print(f"icp_up_ua_nominal = {nominal_currents[0] * 1e6:.4g}")
    print(f"icp_dn_ua_nominal = {nominal_currents[1] * 1e6:.4g}")
    for seed, (up, dn) in enumerate(sample_currents):
        print(f"icp_up_ua_seed{seed} = {up * 1e6:.4g}")
        print(f"icp_dn_ua_seed{seed} = {dn * 1e6:.4g}")
    for name, value in icp_spread(nominal_currents, sample_currents).items():
        print(f"{name} = {value:.3g}")

    # cp_en low: nothing reaches vctrl whatever the offset
    print(f"idle_current_na = {worst_abs(idle) * 1e9:.4g}")
    spice.print_cpu(record)
    return 0


if __name__ == "__main__":
    sys.exit(main())
