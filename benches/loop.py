#!/usr/bin/env python3
# ==============================================================================
# loop.py   Closed loop on transistors from a phase step, and the model
# ==============================================================================

import argparse
import concurrent.futures
import json
import pathlib
import re
import sys

import numpy as np

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES.parent))
sys.path.insert(0, str(BENCHES.parent / "model"))
sys.path.insert(0, str(BENCHES))

import model as model_bench  # noqa: E402
import pfdcp  # noqa: E402
import run_model  # noqa: E402
from minocta import measure, modelfile, pump, ringsim, spice, vload  # noqa: E402

TARGET = 4.0e9
REF_PERIOD = 4e-9
DIVIDE = 16
COUNTED = 16
# The model bench's mode that divides by DIVIDE, whose calibration both runs take
MODE = next(mode for mode, divide in model_bench.MODES.items() if divide == DIVIDE)
# Reference edges after the step over which the model's and the transistors'
# phase-error drops are compared
GAIN_EDGES = 4

# Phase errors (reference less feedback edge at the PFD) at which the pump's
# net charge of one comparison is measured for the model.  The step's
# response runs from +20 ps to a few ps below zero.  The charge is not
# straight in the error there, because the two branches' edges overlap (at
# tt 0.83 of Icp times the error at 20 ps with the feedback first, 0.99 with
# the reference first, and zero charge at +1.6 ps), so the model takes the
# curve (doc/failures/model-gain-chord.rst).
CHARGE_ERRORS = [-40e-12, -20e-12, -10e-12, -5e-12, -2.5e-12, 0.0, 2.5e-12, 5e-12, 7.5e-12,
                 10e-12, 15e-12, 20e-12, 30e-12, 40e-12]

# The whole transistor loop takes over 30 CPU minutes a corner, so two runs
# serve: a settling run with the oscillator and dividers behavioural, fitted
# to this corner's transistor runs, then a run on transistors alone started
# in lock with a small phase step.
SETTLE_CYCLES = 80
POWER_CYCLES = 8                 # settled tail of the settling run for the pump side's power
TRANSISTOR_CYCLES = 32
SMALL_STEP = 20e-12
LOCK_LIMIT = 25e-12                     # the lock rows' phase error
FB_START = 4e-9
SETTLE_RELEASE = 3e-9
# Maximum step of the whole core on transistors in its restarts (lock point,
# first edges, slope and the transistor run).  Against spice.MAX_STEP (1 ps),
# make loop at tt on 499814c moved the transistor run's phase error at its
# first twelve reference edges by at most 0.25 ps (of the 20 ps step) and
# the model's gain ratio on its own start from 0.996 to 0.988, at 0.71 of
# the CPU (doc/failures/loop-cpu-cut.rst, section 7).  The pump-off runs
# keep spice.MAX_STEP: at 2 ps the ring stages' cycle means wander by 5 to
# 8 uV/ns at ss, over DRIFT_TOLERANCE, so the drift never settles.  At ff
# a restart stopped on the time step at 2 ps, and run_core runs such a
# restart again at spice.MAX_STEP.  The blocks that feed the model keep
# spice.MAX_STEP too.
CORE_STEP = "2p"
# The settling run's maximum step.  The settling run has no transistor ring
# and is not compared with the model edge by edge.  Against the 1 ps run its
# phase error at every reference edge moved by at most 0.09 ps at ss with
# doubled wires and 0.17 ps at tt (vctrl within 3 and 10 uV), a nearly
# constant offset of the 250 ps step's tail, at about half the CPU
# (doc/failures/loop-cpu-cut.rst).  A run that stops early on the ASAP7 time
# step is run again at spice.MAX_STEP.
SETTLE_STEP = "2p"
# Niceness of the runs beside the transistor path
SIDE_NICENESS = 19

# Transistor runs restart from the end state of a pump-off run, which runs
# until its slowest node settles (settled_state): a first run, then at most
# PUMP_OFF_EXTENSIONS restarts from its end state, the first of
# PUMP_OFF_EXTENSION and the later ones sized from the decay between the
# last two ends, within EXTENSION_RANGE
PUMP_OFF_FIRST = 8e-9
# The ring starts with vctrl held at its port for RING_START, so the charge
# that its tuning gates draw while the oscillation builds up does not knock
# vctrl off its level and leave it to relax through the filter
RING_START = 3e-9
PUMP_OFF_EXTENSION = 5e-9
PUMP_OFF_EXTENSIONS = 4
EXTENSION_RANGE = (2e-9, 20e-9)
# Stored tail of each pump-off run: the drift windows at its two ends and
# the ring frequency over the whole tail
DRIFT_TAIL = 3e-9
# Largest drift rate of a node at the end of the pump-off run, V/s (2 uV/ns).
# The slowest node is vctrl (with the follower and pump nodes that track it),
# which relaxes between C2 and C1 through R with a time constant of about
# 6 ns at ss with doubled wires, and the ring moves about 3 GHz/V with it.
# At 2 uV/ns it has about 12 uV left to move, 9 ppm of the ring's frequency,
# of which a run in lock keeps about an eighth as frequency error (the
# 0.2% drift of doc/failures/loop-frequency-settling.rst gave 260 ppm), about
# 1 ppm against the 100 ppm row, and the lock point is measured after it.
DRIFT_TOLERANCE = 2e3
# Nodes counted in the drift: those that do not oscillate (a swing over the
# tail under QUIET_SWING, V) and the ring's stage outputs (slowest_node)
QUIET_SWING = 0.05
RING_STAGE = re.compile(r"^xcore\.xclockgen\.r\d$")
# The ring stages' outputs (in vdd) that the ring start holds at its first
# point, so the ring starts from one state of its oscillation
RING_KICK = {"xcore.xclockgen.r0": 1.0, "xcore.xclockgen.r4": 0.0, "xcore.xclockgen.r2": 1.0,
             "xcore.xclockgen.r6": 0.0}
# Nodes left out of the drift: the divider, retimer and PFD, held in reset
# or idle, whose state the release and the first edges start over (the
# first-edge run reads their timing from the same state); the floating
# plates of the ring's switched capacitors, the stacked nodes of the
# filter's open preset decoder and of the pump's enable gates (the stack of
# each gate, between two devices held off while the pump is disabled), which
# move by leakage alone over tens of ns to microseconds (the dng gate's at
# 0.5 mV/ns at tt after 25 ns) and reach the ring only through vctrl and the
# ring nodes, which count; the enable gates drive them at the release.
# The vctrl monitor's nodes are left out too: with mon_clk low its clock
# stacks settle by leakage (eval_s at 64 uV/ns after 44 ns at tt), and it
# reaches the loop only through its sampling switches on vctrl, which counts
STORAGE = re.compile(r"^xcore\.(xdivider|xretimer|xpfd|xmonitor)\.|\.bank[np]\d+$"
                     r"|^xcore\.xfilter\.xenable\d\.k[ab]$|^xcore\.xpump\.x(upg|upbg|dnbg|dng)\.stack$")
RELEASE = 0.5e-9
FREQUENCY_RUN = 2.5e-9
# The first-edge run must put the ring within this of 4.0 GHz (ppm).  A run
# in lock keeps about an eighth of its start's frequency offset as frequency
# error over the counted cycles (doc/failures/loop-frequency-settling.rst),
# so 20 ppm costs under 3 ppm against the 100 ppm row; the secant's first
# move landed within 3 ppm at tt and ss
LOCK_POINT_TOLERANCE = 20
LOCK_POINT_CORRECTIONS = 2
# The divider gives its first edge about 0.8 ns after its release (ss, doubled
# wires), the reference probe comes at 1 ns, and the ring frequency with the
# divider running is read from the 3 ns after the release
FIRST_EDGE_SEARCH = 3.5e-9
REFERENCE_PROBE = 1e-9
SNAPSHOT_TAIL = 10e-12
DRIFT_PERIODS = 4
# KLU and keeping only the written vectors: the edges of an 8 ns restart at
# ss, doubled wires, moved by under 1e-5 ps, and the run took 3% less CPU and
# no longer holds every vector of every step in memory
KLU = True
SAVE = True

# Nodes that sit at vctrl's level in a settled state and hold charge: C1 and
# the monitor's hold capacitors, whose switches are closed between
# comparisons.  A move of vctrl that left the hold capacitors behind would
# share their 40 fF with vctrl's C2 at the restart and pull vctrl back by
# about a quarter of the move for a few nanoseconds.
VCTRL_STORES = ("vctrl", "xcore.xfilter.vz") + tuple(f"xcore.{node}" for node in vload.MONITOR_VCTRL_HOLDS)

# mon_clk as the logic drives it: a flip-flop on the falling reference
# edge, 40 ps after it, with 30 ps edges (10-90%); the synchronisers'
# inputs load vc_low and vc_high with a flip-flop's D pin and its wire
MONITOR_DELAY = 40e-12
MONITOR_EDGE = 30e-12 / 2.197
MONITOR_LOAD = "1f"

# Nodes that the deck's own sources drive, never restarted by .ic
DRIVEN = {"vdd", "refsrc", "cp_en", "preset", "psel1", "psel0", "div_rst", "div_sel1",
          "div_sel0", "mon_clk"} | {f"band{bit}" for bit in range(ringsim.BAND_BITS)} | {f"icp{bit}" for bit in range(6)}


# ------------------------------------------------------------------------------
# Band and pump code of the logic's calibration
# ------------------------------------------------------------------------------

def calibrated_blocks(corner, folder):
    """The model bench's block measurements and calibration in MODE alone.

    The transistor path waits on the calibration's band, so its runs go at
    the path's priority (niceness 0) instead of the yielding one.
    """
    folder.mkdir(parents=True, exist_ok=True)
    yielding = spice.YIELDING
    spice.YIELDING = 0
    try:
        return model_bench.measured_blocks(corner, folder, noise=False, modes=(MODE,))
    finally:
        spice.YIELDING = yielding


def calibrated_start(blocks, mode=MODE):
    """Band, pump code and gain counts (low, middle, high) that the
    logic's calibration in BLOCKS ends on in MODE."""
    calibrated = blocks.get("calibrated", {})
    if mode not in calibrated:
        reason = blocks.get("failures", {}).get(mode, "no calibration in the blocks")
        raise measure.MeasureError(f"mode {mode} does not calibrate: {reason}")
    band = calibrated[mode]
    code = blocks.get("codes", {}).get(mode)
    counts = blocks.get("counts", {}).get(mode)
    if code is None or counts is None:
        raise measure.MeasureError(f"mode {mode}: the calibration gives no pump code or gain counts")
    check_setting(band, code)
    return band, code, tuple(int(count) for count in counts[:3])


def check_setting(band, code):
    for name, value, top in (("band", band, ringsim.BANDS - 1), ("pump code", code, 63)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise measure.MeasureError(f"{name} {value!r} is not a whole number from 0 to {top}")


def print_calibration(band, code, counts):
    print(f"loop_band = {band}")
    print(f"loop_icp_code = {code}")
    for name, value in zip(("low", "middle", "high"), counts):
        print(f"loop_gain_count_{name} = {value}")


def code_sources(vdd, code):
    """Static pump code, as the calibration leaves it."""
    check_setting(0, code)
    return "\n".join(f"Vicp{bit} icp{bit} 0 {vdd if (code >> bit) & 1 else 0:g}" for bit in range(6))


def bias_point(corner, folder, vctrl, code, name="bias_point"):
    """DC node voltages of bias, pump, follower and filter with vctrl held.

    The whole core has no DC solution (the ring and the dynamic divider), so
    the loop starts from these values with the pump disabled and the divider
    in reset, as the sequencer leaves it before the release.
    """
    vdd = corner.vdd
    codes = code_sources(vdd, code)
    deck = f"""* bias point of the analog blocks
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
Vvctrl vctrl 0 {vctrl:.5f}
Vup up 0 0
Vupb upb 0 {vdd:g}
Vdn dn 0 0
Vdnb dnb 0 {vdd:g}
Vcp_en cp_en 0 0
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
{codes}
Xpump up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd 0 charge_pump
Xfollower vctrl vrep ibias_follower vdd 0 follower
Xbias ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd 0 bias
Xfilter vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd 0 loop_filter
.control
op
print all > {name}.txt
.endc
.end
"""
    spice.run(deck, folder, name, urgent=True)
    values = spice.measures((folder / f"{name}.txt").read_text())
    driven = {"vdd", "vctrl", "up", "upb", "dn", "dnb", "cp_en", "preset", "psel1", "psel0"}
    driven |= {f"icp{bit}" for bit in range(6)}
    start = {}
    for node, value in values.items():
        node = node[2:-1] if node.startswith("v(") else node
        if node in driven or "#" in node or node.startswith("i("):
            continue
        start[f"xcore.{node}"] = value
    if "xcore.ibias" not in start:
        raise measure.MeasureError("bias point run gave no ibias")
    return start


def reference_source(vdd, first_edge):
    """Square wave with 30 ps 10-90% edges, low before FIRST_EDGE.

    It is a smooth expression because ASAP7 runs can fail just after a
    breakpoint of a pulse or PWL source.
    """
    sharpness = 2.197 / (2 * np.pi / REF_PERIOD * 30e-12)
    enable = f"0.5*(1+tanh((time-{first_edge - REF_PERIOD / 4:.6e})/50p))"
    return (f"Bref refsrc 0 v={vdd / 2:g}*(1+tanh({sharpness:.3f}*sin("
            f"{2 * np.pi / REF_PERIOD:.6e}*(time-{first_edge:.6e}))))*{enable}")


def core_deck(corner, folder, name, band, code, stop, initial, restart=False, release=True,
              pump_on=True, ref_edge=None, snapshot=False, tail=SNAPSHOT_TAIL, klu=KLU,
              save=SAVE, hold=None, monitor=None):
    """Deck of the whole core on transistors.

    INITIAL holds node voltages for .ic. A first run starts from them with
    uic; a restart (RESTART) gives every node, so the operating point with
    the nodes held fixes the devices' inner nodes too. RELEASE lets the
    divider out of reset and, with PUMP_ON, enables the pump at RELEASE.
    REF_EDGE is the first reference edge at the source, None for a
    reference held low. SNAPSHOT stores only the last TAIL seconds and
    writes every vector of them to NAME.raw (binary); other runs keep only
    the vectors they write (SAVE).  KLU selects the KLU solver.  HOLD, if
    given, holds vctrl at that level from the core's port.  MONITOR, if
    given, is the time at which mon_clk rises for one reference period, as
    the logic clocks the vctrl monitor once a lock window; otherwise mon_clk
    stays low.
    """
    vdd = corner.vdd
    bits = []
    for bit, value in enumerate(ringsim.band_bits(band)):
        bits.append(f"Vband{bit} band{bit} 0 {vdd if value else 0:g}")
    bits.append(code_sources(vdd, code))
    controls = "\n".join(bits)
    phases = " ".join(f"ph{k}" for k in range(8))
    loads = "\n".join(f"Cph{k} ph{k} 0 {ringsim.SERIALIZER_LOAD}" for k in range(8))
    if ref_edge is None:
        reference = "Vref refsrc 0 0"
    else:
        reference = reference_source(vdd, ref_edge)
    step = f"0.5*(1+tanh((time-{RELEASE:.3e})/10p))"
    if monitor is None:
        strobe = "Vmon_clk mon_clk 0 0"
    else:
        strobe = (f"Bmon_clk mon_clk 0 v={vdd / 2:g}*(tanh((time-{monitor:.6e})/{MONITOR_EDGE:.3e})"
                  f"-tanh((time-{monitor + REF_PERIOD:.6e})/{MONITOR_EDGE:.3e}))")
    pump = f"{vdd if pump_on and release else 0:g}*{step}"
    divider = f"{vdd:g}*(1-{step})" if release else f"{vdd:g}"
    entries = [f"v({node})={value:.7g}" for node, value in initial.items()]
    initial = "\n+ ".join(" ".join(entries[k:k + 6]) for k in range(0, len(entries), 6))
    first = f"{stop - tail:.6e}" if snapshot else "0"
    step_size = spice.MAX_STEP if snapshot else CORE_STEP
    analysis = f".tran {step_size} {stop:.6e} {first} {step_size}"
    analysis += "" if restart else " uic"
    # A snapshot keeps every vector over its tail; other runs keep only the
    # vectors they write
    if save and not snapshot:
        analysis = ".save v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) vdd#branch\n" + analysis
    if klu:
        analysis = ".options klu\n" + analysis
    write = f"set filetype=binary\nwrite {name}.raw\n" if snapshot else ""
    return f"""* Minocta loop, band {band}, pump code {code}, mode {MODE}
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
{reference}
Rref refsrc ref_in 50
{controls}
Bcp_en cp_en 0 v={pump}
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Bdiv_rst div_rst 0 v={divider}
Vdiv_sel1 div_sel1 0 0
Vdiv_sel0 div_sel0 0 0
{strobe}
Xcore ref_in band5 band4 band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 cp_en
+ preset psel1 psel0 div_rst div_sel1 div_sel0 mon_clk {phases} vc_low vc_high vctrl ref_out fb_out vdd 0 core
{loads}
Cvc_low vc_low 0 {MONITOR_LOAD}
Cvc_high vc_high 0 {MONITOR_LOAD}
Xlogic_ref ref_out 0 logic_ref_load
Xlogic_fb fb_out 0 logic_fb_load
{"" if hold is None else f"Vhold vctrl 0 {hold:.6f}"}
.ic {initial}
{analysis}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) i(Vdd)
{write}.endc
.end
"""


def pump_off_deck(corner, folder, name, band, code, stop, initial, restart):
    """Pump-off deck that stores every vector over its last DRIFT_TAIL."""
    return core_deck(corner, folder, name, band, code, stop, initial, restart=restart, release=False,
                     pump_on=False, snapshot=True, tail=min(DRIFT_TAIL, stop))


def settled_state(corner, folder, band, code, vctrl, start):
    """Node voltages at the end of a pump-off run long enough for every node.

    The divider is held in reset and the reference low, as the sequencer
    leaves them before the release, so every bias and the ring settle at
    the held vctrl.  The ring first starts for RING_START with vctrl held,
    then the pump-off run lasts PUMP_OFF_FIRST; while a node outside
    STORAGE still drifts faster than DRIFT_TOLERANCE over the stored tail,
    it goes on from its end state (next_extension).  The inner nodes of the
    devices are left out; a restart solves them from the rest.

    Returns the state, the ring frequency over the last tail, the pump-off
    length, the slowest node with its drift rate (V/s) and vctrl's mean
    over C1 (c2_offset).
    """
    initial = {node: level * corner.vdd for node, level in RING_KICK.items()}
    initial.update(dict.fromkeys(VCTRL_STORES, vctrl))
    initial.update(start)
    # An operating point with the given nodes held starts every inner node
    # settled. It does not converge at every corner (ff), and a start from
    # uic then leaves the pump's mirror gates to settle in the pump-off run.
    for name, restart in (("ring_start", True), ("ring_start_uic", False)):
        deck = core_deck(corner, folder, name, band, code, RING_START, initial, restart=restart,
                         release=False, pump_on=False, snapshot=True, hold=vctrl)
        try:
            spice.run(deck, folder, name, end_time=RING_START, urgent=True)
            break
        except spice.SimulationError as error:
            if not restart:
                raise
            print(f"* ring start from an operating point failed ({error}); started from uic",
                  flush=True)
    vectors = read_raw(folder / f"{name}.raw")
    initial = restart_state({key: values[-1] for key, values in vectors.items()})
    initial.update(dict.fromkeys(VCTRL_STORES, vctrl))
    length, stop, before = RING_START, PUMP_OFF_FIRST, None
    for extension in range(PUMP_OFF_EXTENSIONS + 1):
        name = "pump_off" if extension == 0 else f"pump_off{extension}"
        deck = pump_off_deck(corner, folder, name, band, code, stop, initial, restart=True)
        spice.run(deck, folder, name, end_time=stop, timeout=3 * 3600, urgent=True)
        vectors = read_raw(folder / f"{name}.raw")
        length += stop
        initial = restart_state({key: values[-1] for key, values in vectors.items()})
        drift, spacing, frequency, swing = node_drift(vectors, corner.vdd)
        slowest, rate = slowest_node(drift, spacing, swing)
        print(f"* pump-off run to {length * 1e9:.1f} ns: ring {frequency / 1e9:.6f} GHz, slowest node "
              f"{slowest} drifting {rate * 1e-3:+.3f} uV/ns", flush=True)
        if abs(rate) <= DRIFT_TOLERANCE:
            break
        # the same node's rate at the end before, for its decay
        earlier = None if before is None else before[0].get(slowest, 0.0) / before[1]
        stop = next_extension(earlier, rate, stop if before else None)
        before = (drift, spacing)
    else:
        print(f"* pump-off run: {slowest} still drifts after {PUMP_OFF_EXTENSIONS} extensions", flush=True)
    return initial, frequency, length, (slowest, rate), c2_offset(vectors, corner.vdd)


def c2_offset(vectors, vdd, periods=DRIFT_PERIODS):
    """vctrl's mean over the last PERIODS whole ring periods of a run's tail,
    less C1's, in V.

    The ring's switching ripples vctrl by a few tenths of a millivolt each
    period, so the state's vctrl at one instant is not the level of the
    filter's C2; the model, which has no ripple, starts at C1 plus this.
    """
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(ph0)"], vdd / 2, "rise")
    if edges.size < periods + 1:
        raise measure.MeasureError(f"{edges.size} ring edges in the tail, {periods + 1} needed for vctrl's mean")
    window = (edges[-1 - periods], edges[-1])
    return float(measure.window_mean(time, vectors["v(vctrl)"] - vectors["v(xcore.xfilter.vz)"], *window))


def slowest_node(drift, spacing, swing):
    """The counted node that drifts fastest, and its rate in V/s.

    Counted are the nodes outside STORAGE that do not oscillate (SWING under
    QUIET_SWING) and the ring's stage outputs, whose cycle averages carry
    the ring's operating point.  The other oscillating nodes (converters,
    buffers, their dummies) follow the ring, and their cycle averages over
    edges of a few ps carry a few uV of step placement, near the tolerance.
    """
    counted = {node: value for node, value in drift.items() if not STORAGE.search(node)
               and (swing[node] < QUIET_SWING or RING_STAGE.search(node))}
    if not counted:
        raise measure.MeasureError("no node to measure the pump-off drift by")
    slowest = max(counted, key=lambda node: abs(counted[node]))
    return slowest, counted[slowest] / spacing


def next_extension(earlier, rate, interval):
    """Length of the next pump-off extension for a node drifting at RATE (V/s).

    EARLIER is the same node's rate INTERVAL before, at the end of the run
    before, or None after the first run.  A node that settles exponentially
    falls from RATE to the tolerance in tau ln(RATE / DRIFT_TOLERANCE), with
    tau from the two rates; the first extension, or one after a rate that
    did not fall, is PUMP_OFF_EXTENSION.
    """
    if earlier is None or interval is None or not 0 < abs(rate) < abs(earlier):
        return PUMP_OFF_EXTENSION
    tau = interval / np.log(abs(earlier) / abs(rate))
    wanted = 1.1 * tau * np.log(abs(rate) / DRIFT_TOLERANCE)
    return float(np.clip(wanted, *EXTENSION_RANGE))


def read_raw(path):
    """Every vector of a binary raw file of a transient, as name -> array."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise spice.SimulationError(f"{path}: not a binary raw file")
    try:
        count, points, names = spice.raw_header(blob[:marker].decode(errors="replace").splitlines())
    except (ValueError, IndexError, spice.SimulationError) as error:
        raise spice.SimulationError(f"{path}: garbled raw header ({error})") from None
    if not count or not points or len(names) != count:
        raise spice.SimulationError(f"{path}: garbled raw header")
    values = np.frombuffer(blob, dtype="<f8", offset=marker + len("Binary:\n"))
    if values.size != points * count:
        raise spice.SimulationError(f"{path}: {values.size} values for {points} points of {count} vectors")
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values[-1])):
        raise spice.SimulationError(f"{path}: non-finite value in the last point")
    return {name: values[:, index] for index, name in enumerate(names)}


def node_drift(vectors, vdd, periods=DRIFT_PERIODS):
    """Drift of every node over the tail of a pump-off run.

    Each node voltage is averaged over the first and over the last PERIODS
    whole ring periods (between rising edges of ph0) of the stored tail, so
    the ring's own swing cancels and oscillating and quiet nodes compare
    alike.  Returns node -> last mean - first mean (V), the time between the
    two windows' middles (s), the ring frequency over the tail (Hz) and
    node -> swing over the tail (V).
    """
    time = vectors["time"]
    edges = measure.crossings(time, vectors["v(ph0)"], vdd / 2, "rise")
    if edges.size < 2 * periods + 1:
        raise measure.MeasureError(f"{edges.size} ring edges in the pump-off tail, "
                                   f"{2 * periods + 1} needed for its drift")
    first = (edges[0], edges[periods])
    last = (edges[-1 - periods], edges[-1])
    spacing = (last[0] + last[1] - first[0] - first[1]) / 2
    drift, swing = {}, {}
    for node, values in spice.free_node_voltages(vectors, DRIVEN).items():
        values = vectors[f"v({node})"]
        drift[node] = (measure.window_mean(time, values, *last)
                       - measure.window_mean(time, values, *first))
        swing[node] = float(np.ptp(values))
    return drift, spacing, measure.mean_frequency(edges), swing


def restart_state(vectors):
    """Node voltages for a restart from the final point of a run."""
    state = spice.free_node_voltages(vectors, DRIVEN)
    for node in ("vctrl", "xcore.xfilter.vz"):
        if node not in state:
            raise measure.MeasureError(f"pump-off run gave no {node}")
    return state


def moved(state, shift):
    """STATE with vctrl and every node of VCTRL_STORES moved together by
    SHIFT volts."""
    missing = [node for node in VCTRL_STORES if node not in state]
    if missing:
        raise measure.MeasureError(f"the state holds no {', '.join(missing)} to move with vctrl")
    state = dict(state)
    for node in VCTRL_STORES:
        state[node] += shift
    return state


CORE_TRAN = re.compile(rf"^\.tran {CORE_STEP} (\S+) (\S+) {CORE_STEP}", re.MULTILINE)


def run_core(deck, folder, name, **options):
    """spice.run of a core deck at CORE_STEP; a run that stops (the ASAP7
    models can stop on the time step at 2 ps, as the restarts did at ff) is
    run again under the same name at spice.MAX_STEP."""
    try:
        spice.run(deck, folder, name, **options)
    except spice.SimulationError as error:
        again, count = CORE_TRAN.subn(rf".tran {spice.MAX_STEP} \1 \2 {spice.MAX_STEP}", deck)
        if count != 1:
            raise
        print(f"* {name} at a {CORE_STEP} step failed ({error}); again at {spice.MAX_STEP}", flush=True)
        spice.run(again, folder, name, **options)


def restart_frequency(corner, folder, band, code, state, name, urgent=True):
    """Ring frequency from STATE, pump off and divider held, in Hz.

    The restart holds every node of a settled run, so the ring runs at its
    frequency from the first edge, and the whole run counts.
    """
    deck = core_deck(corner, folder, name, band, code, FREQUENCY_RUN, state, restart=True,
                     release=False, pump_on=False)
    run_core(deck, folder, name, end_time=FREQUENCY_RUN, urgent=urgent)
    data = spice.read_data(folder / f"{name}.dat")
    out = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
    return measure.mean_frequency(out)


def released_frequency(data, corner):
    """Mean frequency of ph0 after RELEASE."""
    out = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
    return measure.mean_frequency(out[out > RELEASE])


def first_edges(corner, folder, band, code, state, name="first_edge"):
    """First feedback edge, reference buffer delay and oscillator frequency,
    with the pump off, restarted from STATE.

    The pump is disabled, so vctrl and the feedback timing are those of the
    closed-loop run up to its first feedback edge. A reference edge at
    REFERENCE_PROBE gives the buffer delay.
    """
    deck = core_deck(corner, folder, name, band, code, FIRST_EDGE_SEARCH, state, restart=True,
                     pump_on=False, ref_edge=REFERENCE_PROBE)
    run_core(deck, folder, name, end_time=FIRST_EDGE_SEARCH, urgent=True)
    data = spice.read_data(folder / f"{name}.dat")
    edges = measure.crossings(data["time"], data["v(xcore.fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > RELEASE]
    ref = measure.crossings(data["time"], data["v(xcore.ref)"], corner.vdd / 2, "rise")
    if edges.size == 0 or ref.size == 0:
        raise measure.MeasureError("no feedback or reference edge in the first-edge run")
    ref_delay = float(ref[0]) - REFERENCE_PROBE
    return float(edges[0]), ref_delay, released_frequency(data, corner)


def figures(data, corner, stop):
    vdd = corner.vdd
    time = data["time"]
    # wrdata keeps about six digits, so the last point can fall short of stop
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"run ends at {time[-1]:.6e} s, before {stop:.6e} s")
    stop = min(stop, float(time[-1]))
    ref = measure.crossings(time, data["v(xcore.ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2, "rise")
    # A reference edge within half a period of the end may lack the feedback
    # edge after it, and would be paired with the one a period before
    start = stop - COUNTED * REF_PERIOD
    counted_ref = ref[(ref >= start) & (ref <= stop - REF_PERIOD / 2)]
    if counted_ref.size < COUNTED - 1:
        raise measure.MeasureError(f"{counted_ref.size} reference edges in the counted window")
    errors = measure.phase_errors(counted_ref, fb)
    out = measure.crossings(time, data["v(ph0)"], vdd / 2, "rise")
    first, last = counted_ref[0], counted_ref[-1]
    counted_out = out[(out >= first - 125e-12) & (out <= last + 125e-12)]
    # whole reference periods of output edges for the spur
    per_ref = round(TARGET * REF_PERIOD)
    periods = (counted_out.size - 1) // per_ref
    spur_edges = counted_out[: periods * per_ref + 1]
    return {
        "phase_error_ps": measure.worst_abs(errors) * 1e12,
        "freq_error_ppm": measure.ppm_error(measure.mean_frequency(counted_out), TARGET),
        "spur_dbc": measure.spur_dbc(spur_edges, REF_PERIOD),
        "power_mw": measure.average_power(time, data["i(Vdd)"], vdd, start, stop) * 1e3,
    }


def settled_error(edges, counted=COUNTED):
    """Largest |phase error| (ps) over the last COUNTED reference edges of a history."""
    if len(edges) < counted:
        raise measure.MeasureError(f"{len(edges)} reference edges, the settled error needs {counted}")
    return measure.worst_abs([edge["phase_error_ps"] for edge in edges[-counted:]])


def settling_deck(corner, folder, name, table, code, vctrl, step, stop, start, ring_load,
                  max_step=SETTLE_STEP):
    """Pump, filter, PFD, bias and reference buffer on transistors, with the
    oscillator and dividers behavioural.

    theta is the feedback phase, in feedback cycles, against a free 250 MHz
    count: d(theta)/dt = f(vctrl) / 16 - f_ref, with f(vctrl) straight
    between the (vctrl, Hz) points of TABLE (tuning_table).  Keeping theta
    small keeps its precision, where an integrated oscillator phase of some
    thousand cycles would lose it to the simulator's relative tolerance.
    RING_LOAD is the ring's capacitance on vctrl at lock.
    """
    vdd = corner.vdd
    scale = 1e-9
    volts, freqs = (np.asarray(values, dtype=float) for values in table)
    if volts.ndim != 1 or volts.shape != freqs.shape or volts.size < 2 or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the settling run's tuning table needs two or more rising vctrl points")
    pairs = [f"{v:.5f}, {(f / DIVIDE - 1 / REF_PERIOD) * scale:.6e}" for v, f in zip(volts, freqs)]
    rows = [", ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    table = ",\n+ ".join(rows)
    sharpness = 2.197 / (2 * np.pi / REF_PERIOD * 30e-12)
    enable = f"0.5*(1+tanh((time-{FB_START - REF_PERIOD / 4:.6e})/50p))"
    codes = code_sources(vdd, code)
    # C1 and the monitor's hold capacitors start at vctrl, as in a settled state
    initial = "".join(f"v({node})={vctrl:.5f} " for node in VCTRL_STORES) + "v(theta)=0"
    initial += "".join(f" v({node})={value:.6g}" for node, value in start.items())
    release = f"0.5*(1+tanh((time-{SETTLE_RELEASE:.3e})/10p))"
    return f"""* Minocta loop settling run, behavioural oscillator and dividers
{spice.includes(folder, corner)}
.subckt settle_core ref_in fb icp5 icp4 icp3 icp2 icp1 icp0 cp_en preset psel1 psel0 vctrl ref_out vdd vss
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb vdd vss pfd
Xref_out ref ref_out vdd vss phase_buffer
Xpump up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd vss charge_pump
Xfollower vctrl vrep ibias_follower vdd vss follower
Xbias ibias vpreset2 vpreset1 vpreset0 ibias_follower vtrack_hi vtrack_lo vdd vss bias
Xfilter vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd vss loop_filter
* the monitor between comparisons, mon_clk low: its sampling switches load vctrl
Xmonitor vctrl vtrack_lo vtrack_hi vss vc_low vc_high vdd vss vctrl_monitor
Cvc_low vc_low vss {MONITOR_LOAD}
Cvc_high vc_high vss {MONITOR_LOAD}
.ends
Vdd vdd 0 {vdd:g}
{reference_source(vdd, FB_START + step)}
Rref refsrc ref_in 50
{codes}
Bcp_en cp_en 0 v={vdd:g}*{release}
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xcore ref_in fb icp5 icp4 icp3 icp2 icp1 icp0 cp_en preset psel1 psel0 vctrl ref_out vdd 0 settle_core
Xlogic_ref ref_out 0 logic_ref_load

* Oscillator and divider by 16, behavioural
Btheta 0 theta i=pwl(v(vctrl),
+ {table})
Ctheta theta 0 {scale:g}
Cring_vctrl vctrl 0 {ring_load:.4g}
Bfb fbsrc 0 v={vdd / 2:g}*(1+tanh({sharpness:.3f}*sin({2 * np.pi:.8f}*((time-{FB_START:.6e})/{REF_PERIOD:.6e}+v(theta)))))*{enable}
Rfb fbsrc fb 100
.ic {initial}
.options klu
.save v(xcore.ref) v(fb) v(vctrl) v(xcore.xfilter.vz) v(theta) i(Vdd)
.tran {max_step} {stop:.6e} 0 {max_step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(xcore.ref) v(fb) v(vctrl) v(xcore.xfilter.vz) v(theta) i(Vdd)
.endc
.end
"""


def history(data, corner, first_edge, feedback="v(xcore.fb)"):
    """Phase error and vctrl at every reference edge from FIRST_EDGE on."""
    vdd = corner.vdd
    time = data["time"]
    ref = measure.crossings(time, data["v(xcore.ref)"], vdd / 2, "rise")
    ref = ref[(ref >= first_edge - REF_PERIOD / 4) & (ref <= time[-1] - REF_PERIOD / 2)]
    fb = measure.crossings(time, data[feedback], vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb)
    vctrl = np.interp(ref, time, data["v(vctrl)"])
    return [{"time_ns": t * 1e9, "phase_error_ps": e * 1e12, "vctrl_v": v}
            for t, e, v in zip(ref, errors, vctrl)]


def pump_side_power(data, vdd, cycles=POWER_CYCLES):
    """Mean supply power of the settling run's transistor blocks over its last CYCLES."""
    time = data["time"]
    if "i(Vdd)" not in data:
        raise measure.MeasureError("the settling run has no supply current")
    stop = float(time[-1])
    start = stop - cycles * REF_PERIOD
    if start < time[0]:
        raise measure.MeasureError("the settling run is shorter than its power window")
    return measure.average_power(time, data["i(Vdd)"], vdd, start, stop)


def settling_run(corner, folder, table, code, vctrl, step, start, ring_load):
    """Phase error at every reference edge of the settling run, and the
    power of its transistor blocks (reference buffer, PFD, ref_out buffer,
    pump, follower, bias and filter) in the settled tail."""
    stop = FB_START + step + SETTLE_CYCLES * REF_PERIOD
    name = "settling"
    deck = settling_deck(corner, folder, name, table, code, vctrl, step, stop, start, ring_load)
    try:
        spice.run(deck, folder, name, end_time=stop, timeout=3 * 3600)
    except spice.SimulationError as error:
        print(f"* settling run at a {SETTLE_STEP} step failed ({error}); again at {spice.MAX_STEP}",
              flush=True)
        name = "settling_again"
        deck = settling_deck(corner, folder, name, table, code, vctrl, step, stop, start, ring_load,
                             max_step=spice.MAX_STEP)
        spice.run(deck, folder, name, end_time=stop, timeout=3 * 3600)
    settled = spice.read_data(folder / f"{name}.dat")
    return (history(settled, corner, FB_START + step, feedback="v(fb)"),
            pump_side_power(settled, corner.vdd))


def lock_point(corner, folder, band, code, levels, freqs, state, found):
    """STATE with vctrl and C1 moved to the lock point, and its first edges.

    FOUND is the ring's frequency in STATE from the pump-off run, whose step
    (spice.MAX_STEP) differs from the restarts' (CORE_STEP) and moves the
    ring's frequency by a few hundred ppm at ss.  So a short frequency run
    restarted from STATE gives the base at the restarts' step; the first
    move follows the band's tuning curve from it, and a second frequency
    run there gives the secant.  The first-edge run at the move along the
    secant checks the frequency with the divider running; while that misses
    4.0 GHz by more than LOCK_POINT_TOLERANCE the move is corrected with the
    secant's slope, at most LOCK_POINT_CORRECTIONS times.
    """
    settled = state["vctrl"]
    slope = float(np.interp(settled, levels[1:], np.diff(freqs) / np.diff(levels)))
    base = restart_frequency(corner, folder, band, code, state, "lock_point0")
    print(f"* ring at {base / 1e9:.6f} GHz restarted at a {CORE_STEP} step, {found / 1e9:.6f} GHz in the "
          f"pump-off run at {spice.MAX_STEP}", flush=True)
    shift = (TARGET - base) / slope
    again = restart_frequency(corner, folder, band, code, moved(state, shift), "lock_point1")
    if again == base:
        raise measure.MeasureError("vctrl shift did not move the ring")
    per_hz = shift / (again - base)
    shift += (TARGET - again) * per_hz
    for correction in range(LOCK_POINT_CORRECTIONS + 1):
        name = "first_edge" if correction == 0 else f"first_edge{correction}"
        fb_first, buffer_delay, frequency = first_edges(corner, folder, band, code, moved(state, shift), name)
        print(f"* vctrl and C1 moved by {shift * 1e3:.3f} mV to {settled + shift:.5f} V: ring at "
              f"{frequency / 1e9:.6f} GHz with the divider running", flush=True)
        if measure.ppm_error(frequency, TARGET) <= LOCK_POINT_TOLERANCE:
            break
        if correction < LOCK_POINT_CORRECTIONS:
            shift += (TARGET - frequency) * per_hz
    else:
        print(f"* the ring stays {measure.ppm_error(frequency, TARGET):.1f} ppm off 4.0 GHz after "
              f"{LOCK_POINT_CORRECTIONS} corrections", flush=True)
    return moved(state, shift), fb_first, buffer_delay, frequency


def lock_start(corner, folder, band, code, levels, freqs, vctrl, start):
    """Whole core on transistors settled with the pump off and moved to the
    lock point: the state, first feedback edge, reference buffer delay and
    ring frequency of lock_point.

    The pump-off run starts at VCTRL with the bias point START, and the
    ring's frequency is read from its tail.
    """
    state, found, length, (slowest, rate), offset = settled_state(corner, folder, band, code, vctrl, start)
    print(f"pump_off_ns = {length * 1e9:.1f}")
    print(f"pump_off_drift_uv_per_ns = {abs(rate) * 1e-3:.4f}")
    print(f"* pump-off run of {length * 1e9:.1f} ns: vctrl {state['vctrl']:.5f} V, "
          f"ring at {found / 1e9:.5f} GHz", flush=True)
    print(f"* vctrl's mean {offset * 1e6:+.1f} uV from C1 over the tail's last {DRIFT_PERIODS} ring periods, "
          f"{(state['vctrl'] - state['xcore.xfilter.vz'] - offset) * 1e3:+.3f} mV of ring ripple at its end",
          flush=True)
    return lock_point(corner, folder, band, code, levels, freqs, state, found) + (offset,)


def monitor_strobe(ref_edge, cycles, counted=COUNTED):
    """Rise of mon_clk in a run of CYCLES reference cycles from REF_EDGE.

    The logic raises mon_clk on a falling edge of its reference clock in
    the middle of a lock window; the run places it on the falling edge in
    the middle of its counted last COUNTED cycles, so the phase error,
    spur and power figures include one comparison and its kickback.
    """
    if cycles < counted or counted < 2:
        raise ValueError(f"{cycles} cycles hold no counted window of {counted}")
    return ref_edge + (cycles - counted // 2 + 0.5) * REF_PERIOD + MONITOR_DELAY


def transistor_run(corner, folder, band, code, locked, cycles):
    """Whole loop on transistors from the lock point LOCKED (lock_start),
    with the reference SMALL_STEP after the first feedback edge."""
    state, fb_first, buffer_delay, frequency, offset = locked
    ref_edge = fb_first + SMALL_STEP
    stop = ref_edge + cycles * REF_PERIOD
    print(f"* first feedback edge {fb_first * 1e9:.4f} ns, reference "
          f"{SMALL_STEP * 1e12:.0f} ps later", flush=True)
    strobe = monitor_strobe(ref_edge, cycles)
    print(f"* monitor clocked at {strobe * 1e9:.4f} ns, inside the counted window", flush=True)
    deck = core_deck(corner, folder, "loop", band, code, stop, state, restart=True,
                     ref_edge=ref_edge - buffer_delay, monitor=strobe)
    run_core(deck, folder, "loop", end_time=stop, timeout=3 * 3600, urgent=True)
    data = spice.read_data(folder / "loop.dat")
    # The model's vctrl is the level of C2, C1 plus the tail's mean offset,
    # without the ring's ripple at the restart's instant
    start = {"band": band, "code": code, "divide": DIVIDE, "vctrl": state["xcore.xfilter.vz"] + offset,
             "c1": state["xcore.xfilter.vz"], "frequency": frequency, "stop": stop}
    return figures(data, corner, stop), history(data, corner, ref_edge), start


def pullin_run(corner, folder, band, code, middle, start, cycles, step):
    """Whole loop on transistors from the middle preset with a phase STEP.

    The pump-off run settles every node at the middle preset, as the
    sequencer leaves the loop after calibration, and the reference then
    arrives STEP after the first feedback edge.
    """
    state, _, length, (slowest, rate), _ = settled_state(corner, folder, band, code, middle, start)
    print(f"pump_off_ns = {length * 1e9:.1f}")
    print(f"pump_off_drift_uv_per_ns = {abs(rate) * 1e-3:.4f}")
    fb_first, buffer_delay, frequency = first_edges(corner, folder, band, code, state)
    print(f"* pump-off run of {length * 1e9:.1f} ns at the middle preset {middle:.4f} V: "
          f"ring at {frequency / 1e9:.5f} GHz")
    ref_edge = fb_first + step
    stop = ref_edge + cycles * REF_PERIOD
    deck = core_deck(corner, folder, "pullin", band, code, stop, state, restart=True,
                     ref_edge=ref_edge - buffer_delay)
    run_core(deck, folder, "pullin", end_time=stop, timeout=12 * 3600, urgent=True)
    data = spice.read_data(folder / "pullin.dat")
    return figures(data, corner, stop), history(data, corner, ref_edge), frequency


def lock_in_time(edges, limit):
    """Time from the first reference edge to the first edge after which
    every phase error stays within LIMIT, in seconds; None if it never does."""
    errors = [abs(edge["phase_error_ps"]) * 1e-12 for edge in edges]
    if not errors or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("no finite phase errors to time the lock by")
    outside = [k for k, error in enumerate(errors) if error > limit]
    first = outside[-1] + 1 if outside else 0
    if first >= len(edges):
        return None
    return (edges[first]["time_ns"] - edges[0]["time_ns"]) * 1e-9


def pullin(args, corner):
    folder = spice.run_dir("loop_pullin")
    record = spice.start_cpu_record(folder)
    step = float(corner.params.get("phase_step_ps", 250)) * 1e-12
    middle = ringsim.presets(corner)[1]
    blocks = calibrated_blocks(corner, folder / "model")
    band, code, counts = calibrated_start(blocks)
    print_calibration(band, code, counts)
    vctrl = model_bench.lock_vctrl(blocks["presets"], blocks["curves"], band, MODE)
    print(f"* band {band}, pump code {code} (4.0 GHz at {vctrl:.4f} V), loop released at the middle preset")
    start = bias_point(corner, folder, middle, code)
    result, edges, frequency = pullin_run(corner, folder, band, code, middle, start, args.cycles, step)
    recorded = {"corner": corner.name, "band": band, "code": code, "vctrl_start": middle,
                "step_ps": step * 1e12, "ring_start_hz": frequency, "transistor": edges}
    (folder / "pullin_history.json").write_text(json.dumps(recorded, indent=1))
    for key, value in result.items():
        print(f"{key} = {value:.4f}")
    settled = lock_in_time(edges, LOCK_LIMIT)
    if settled is None:
        print(f"* the phase error does not stay within {LOCK_LIMIT * 1e12:.0f} ps")
    else:
        print(f"lock_in_ns = {settled * 1e9:.1f}")
    spice.print_cpu(record)
    return 0


# ------------------------------------------------------------------------------
# Comparison with the real-number model
# ------------------------------------------------------------------------------

def model_parameters(corner, folder, blocks, band, code, vctrl):
    """The model's parameter file at this corner from BLOCKS (calibrated_blocks),
    with BAND measured around VCTRL, its lock point, and the pump's charge
    curve at CODE; and the ring's capacitance on vctrl at lock."""
    folder.mkdir(exist_ok=True)

    # The band around lock, so the model's gain there is the ring's local one
    levels = list(blocks["presets"])
    curve = [blocks["curves"][band][v] for v in levels]
    step = model_bench.SLOPE_STEP
    settings = [vctrl - step, vctrl + step, vctrl]
    guess = 0.9 * min(TARGET, float(np.interp(vctrl + step, levels, curve)))
    freqs, lock = model_bench.stepped_run(corner, folder, f"lock_b{band:02d}", band, settings, guess,
                                          sense=True)
    print(f"* band {band} around lock: {', '.join(f'{f / 1e9:.5f}' for f in freqs)} GHz at "
          f"{', '.join(f'{v:.4f}' for v in settings)} V, local gain "
          f"{(freqs[1] - freqs[0]) / (2 * step) / 1e6:.0f} MHz/V", flush=True)

    # Filter fitted to the whole vctrl node at lock, as the model bench fits it
    name = "vctrl_lock"
    admittance = vload.admittance_run(corner, folder, vctrl, code, name)
    whole, ring = model_bench.whole_load({**lock, "vctrl": vctrl}, admittance, f"band {band}")
    print(f"* ring on vctrl {ring * 1e15:.2f} fF, whole C2 {whole[2] * 1e15:.2f} fF against "
          f"{blocks['filter'][2] * 1e15:.2f} fF of the filter cell", flush=True)
    params = model_bench.parameter_file(corner, folder, {**blocks, "filter": whole},
                                        {band: [dict(zip(settings, freqs))]})

    # The pump's charge against the phase error with the core's feedback path
    errors, charges = pump_charges(corner, folder, vctrl, code, ring)
    icp = code * blocks["unit"]
    zero = modelfile.charge_zero(errors, charges)
    print(f"* pump charge at code {code}: zero at a phase error of {zero * 1e12:.2f} ps, "
          + ", ".join(f"{modelfile.charge_at(errors, charges, e) / (icp * e):.3f}"
                      for e in (-SMALL_STEP, SMALL_STEP))
          + f" of Icp times the error at -+{SMALL_STEP * 1e12:.0f} ps", flush=True)
    print(f"pump_slope_at_lock = {modelfile.charge_slope(errors, charges, icp):.4f}", flush=True)
    modelfile.add_charge(params, errors, charges, [
        f"pump charge of one comparison at code {code} and {vctrl:.4f} V, feedback through the retimer"])
    return params, ring


# ------------------------------------------------------------------------------
# Settling run's ring from the model's tuning law
# ------------------------------------------------------------------------------

# vctrl step of the settling run's table.  The table is straight between its
# points, so its slope at a point is that of the law within about half a step;
# at 2 mV a law that bends by half over the window (ff) is held within 1%.
TABLE_STEP = 2e-3
# vctrl either side of the transistor lock point for the ring's local slope
LOCAL_SPAN = model_bench.SLOPE_STEP


def tuning_table(points, window, step=TABLE_STEP):
    """vctrl at about STEP over WINDOW, ends included, and the model's
    frequency there from its monotone cubic through the band's POINTS
    ([(vctrl, Hz), ...], as the parameter file holds them)."""
    low, high = window
    if not (np.isfinite(low) and np.isfinite(high) and low < high) or not step > 0:
        raise measure.MeasureError(f"no table over {low} to {high} V at {step} V")
    volts, freqs = zip(*points)
    grid = np.linspace(low, high, max(1, int(round((high - low) / step))) + 1)
    return grid, modelfile.tuning(volts, freqs, grid)


def table_slope(table, at):
    """Hz/V of the straight table segment that holds AT."""
    volts, freqs = (np.asarray(values, dtype=float) for values in table)
    if not volts[0] <= at <= volts[-1]:
        raise measure.MeasureError(f"{at:.4f} V lies outside the table, {volts[0]:.4f} to {volts[-1]:.4f} V")
    k = int(np.clip(np.searchsorted(volts, at) - 1, 0, volts.size - 2))
    return float((freqs[k + 1] - freqs[k]) / (volts[k + 1] - volts[k]))


def table_lock(table, target=TARGET):
    """vctrl at which the table first reaches TARGET, straight between points."""
    volts, freqs = (np.asarray(values, dtype=float) for values in table)
    offset = freqs - target
    crossing = np.nonzero(offset[:-1] * offset[1:] <= 0)[0]
    if crossing.size == 0:
        raise measure.MeasureError(f"the table does not reach {target / 1e9:.3f} GHz over "
                                   f"{volts[0]:.4f} to {volts[-1]:.4f} V")
    k = crossing[0]
    if offset[k] == offset[k + 1]:
        return float(volts[k])
    return float(volts[k] - offset[k] * (volts[k + 1] - volts[k]) / (offset[k + 1] - offset[k]))


def slope_ratio(table, measured):
    """The table's slope over the MEASURED one, both Hz/V of one sign."""
    for name, value in (("table", table), ("measured", measured)):
        if not np.isfinite(value) or value == 0:
            raise measure.MeasureError(f"{name} slope {value} Hz/V is not finite and non-zero")
    if np.sign(table) != np.sign(measured):
        raise measure.MeasureError(f"the table's slope {table:.4g} and the measured {measured:.4g} Hz/V "
                                   "differ in sign")
    return float(table / measured)


def local_slope(corner, folder, band, code, state, span=LOCAL_SPAN):
    """Hz/V of the core's ring at the lock STATE, from two restarts with
    vctrl and C1 moved SPAN either side (restart_frequency).

    The table's own points come from the model bench's clock-generator runs,
    so this slope is read from the whole core instead.  The lock point's
    secant is not used: its span runs from the calibration's lock estimate
    to the lock point, which can be a millivolt or two, too short to read a
    slope to 1%, and it does not straddle the lock point.
    """
    low, high = (restart_frequency(corner, folder, band, code, moved(state, shift), name, urgent=False)
                 for shift, name in ((-span, "slope_low"), (span, "slope_high")))
    print(f"* core ring at lock -+{span * 1e3:.0f} mV: {low / 1e9:.6f} and {high / 1e9:.6f} GHz", flush=True)
    return (high - low) / (2 * span)


def side_runs(corner, folder, blocks, band, code, vctrl, step):
    """The model's parameter file, then the settling run on the model's
    tuning law: the parameter file, the table, its lock vctrl and the
    settling run's edges and pump-side power."""
    params, ring_load = model_parameters(corner, folder / "model", blocks, band, code, vctrl)
    _, bank = modelfile.read(params)
    table = tuning_table(bank[band], ringsim.window(corner))
    settle_vctrl = table_lock(table)
    print(f"* settling table: {table[0].size} points at {TABLE_STEP * 1e3:.0f} mV, 4.0 GHz at "
          f"{settle_vctrl:.5f} V", flush=True)
    start = bias_point(corner, folder, settle_vctrl, code, name="bias_point_settling")
    edges, power = settling_run(corner, folder, table, code, settle_vctrl, step, start, ring_load)
    return params, table, settle_vctrl, edges, power


# ------------------------------------------------------------------------------
# Pump charge against the phase error, with the core's clocks
# ------------------------------------------------------------------------------

def charge_deck(corner, folder, name, vctrl, code, errors, skew=pfdcp.FB_SKEW, ring_load=None):
    """Reference buffer, retimer, PFD, pump, follower and bias as the core
    loads them, one comparison at each of ERRORS.

    vctrl is held at VCTRL by the source vc_lock, or with RING_LOAD (F)
    the source only senses the pump's output into the loop filter with the
    ring's capacitance beside it, started at VCTRL.  The comparisons lie
    pfdcp.SPACING apart, and the tap clock leads each feedback edge by SKEW,
    the feedback path's delay less the reference buffer's.  The control
    block holds the placeholder {analysis}.  Returns the deck, the reference
    edges at the source and the stop time.
    """
    vdd = corner.vdd
    offsets = [-error for error in errors]
    start = pfdcp.first_cycle([offset + pfdcp.FB_SKEW - skew for offset in offsets], pfdcp.LEAD)
    ref = [start + pfdcp.LEAD + k * pfdcp.SPACING for k in range(len(errors))]
    taps = [edge + offset - skew for edge, offset in zip(ref, offsets)]
    stop = start + len(errors) * pfdcp.SPACING
    check_setting(0, code)
    bits = [(code >> bit) & 1 for bit in reversed(range(6))]
    clocks = pump.clock_pwl("ref_in", "ref_in", ref, vdd, pfdcp.SPACING) + pump.retimer_pwl(taps, vdd, pfdcp.SPACING)
    front = pump.front_end("lock", vctrl, vdd, code=bits, core_clocks=True)
    if ring_load is not None:
        held = f"vc_lock vctrl_lock 0 {vctrl:.6g}\n"
        if held not in front:
            raise ValueError("front end without its vctrl source")
        front = front.replace(held, f"""vc_lock vctrl_lock node_lock 0
Xfilter_lock node_lock vss vss vss vp2_lock vp1_lock vp0_lock vdd vss loop_filter
Cring_lock node_lock vss {ring_load:.4g}
.ic v(node_lock)={vctrl:.6f} v(xfilter_lock.vr)={vctrl:.6f} v(xfilter_lock.vz)={vctrl:.6f}
""")
    text = f"""* pump charge against the phase error, code {code}
{spice.includes(folder, corner)}vdd vdd 0 {vdd}
vss vss 0 0
.option rshunt=1e12
{clocks}{front}.control
set wr_singlescale
set wr_vecnames
{{analysis}}
.endc
.end
"""
    return text, ref, stop


def comparison_charges(data, ref, vdd):
    """Phase error at the PFD inputs and net charge into vctrl of each
    comparison, in the order of REF.

    The charge is that of pfdcp.cycle_charges over a whole reference period.
    The error is the reference input's rising crossing of half supply less
    the feedback input's, as the loop's history takes it.
    """
    time = data["time"]
    rises = {}
    for net in ("ref", "fb"):
        rises[net] = measure.crossings(time, data[f"v({net}_lock)"], vdd / 2, "rise")
        if rises[net].size != len(ref):
            raise measure.MeasureError(f"{net}_lock rises {rises[net].size} times for {len(ref)} comparisons")
    errors = rises["ref"] - rises["fb"]
    if np.any(np.abs(errors) > pfdcp.SPACING / 4):
        raise measure.MeasureError("a feedback edge lies outside its comparison")
    return errors, pfdcp.cycle_charges(data, ref, "lock")


def pump_charges(corner, folder, vctrl, code, ring_load):
    """The pump's net charge of one comparison against the phase error at
    VCTRL and pump CODE, into the loop filter with RING_LOAD beside
    it, from a start settled with vctrl held.

    The feedback path's skew moves the errors from the wanted ones by its
    difference from pfdcp.FB_SKEW (19 ps at ss with doubled wires), so one
    comparison at zero error measures it first, from the same start.
    Returns the errors, rising, and the charges.
    """
    text, ref, stop = charge_deck(corner, folder, "charge", vctrl, code, CHARGE_ERRORS)
    state = pfdcp.cold_start(text, folder, "charge", corner.vdd)
    for output in ("up", "dn", "fb"):
        level = state.get(f"v({output}_lock)")
        if level is None or not level < 0.1 * corner.vdd:
            raise spice.SimulationError(f"the charge run starts with {output} at {level} V, not low")

    def comparisons(name, wanted, skew):
        text, ref, stop = charge_deck(corner, folder, name, vctrl, code, wanted, skew, ring_load)
        start = pfdcp.held_start(state, text)
        analysis = f"tran 1p {stop:.6e} 0 {spice.MAX_STEP}\nwrdata {name}.dat i(vc_lock) v(ref_lock) v(fb_lock)"
        spice.run(text.replace(".control", start + ".control", 1).replace("{analysis}", analysis),
                  folder, name, stop)
        return comparison_charges(spice.read_data(folder / f"{name}.dat"), ref, corner.vdd)

    found, _ = comparisons("charge_skew", [0.0], pfdcp.FB_SKEW)
    errors, charges = comparisons("charge", CHARGE_ERRORS, pfdcp.FB_SKEW - float(found[0]))
    order = np.argsort(errors)
    return errors[order], charges[order]


def filter_with_c2(folder, c2):
    """A copy of the filter parameters in FOLDER with C2 (F) in place of the design's."""
    text, found = re.subn(r"\bfilter_c2=\S+", f"filter_c2={c2:.6g}", spice.FILTER.read_text(), flags=re.I)
    if found != 1:
        raise measure.MeasureError(f"{found} filter_c2 settings in {spice.FILTER}, not one")
    path = folder / "filter.spice"
    path.write_text(text)
    return path


def charge_curve(corner, c2_values):
    """The pump's charge curve alone at the calibrated code and lock point,
    once with the design's filter or once for each of C2_VALUES (F)."""
    folder = spice.run_dir("loop_charge")
    blocks = calibrated_blocks(corner, folder / "model")
    band, code, counts = calibrated_start(blocks)
    print_calibration(band, code, counts)
    vctrl = model_bench.lock_vctrl(blocks["presets"], blocks["curves"], band, MODE)
    print(f"* band {band}, pump code {code}, vctrl {vctrl:.4f} V for 4.0 GHz between the presets, "
          f"{blocks['unit'] * code * 1e6:.3f} uA", flush=True)
    design = spice.FILTER
    for c2 in c2_values or [None]:
        run = folder / "charge"
        if c2 is not None:
            run = folder / f"charge_c2_{c2 * 1e15:.1f}f"
            run.mkdir(exist_ok=True)
            spice.FILTER = filter_with_c2(run, c2)
            print(f"* filter C2 {c2 * 1e15:.2f} fF in place of the design's", flush=True)
        try:
            model_parameters(corner, run, blocks, band, code, vctrl)
        finally:
            spice.FILTER = design
    return 0


def compared_edges(edges, stop):
    """Transistor edges as (time, error) pairs, each with its feedback edge inside the run.

    An edge within half a reference period of STOP may lack the feedback
    edge that follows it, so it is left out.
    """
    pairs = [(edge["time_ns"] * 1e-9, edge["phase_error_ps"] * 1e-12) for edge in edges
             if edge["time_ns"] * 1e-9 <= stop - REF_PERIOD / 2]
    if len(pairs) < 2:
        raise measure.MeasureError(f"{len(pairs)} reference edges of the transistor run to compare")
    return pairs


def model_step(params, folder, start, transistor):
    """Model's (time, error) pairs from START with the step of the TRANSISTOR pairs.

    The step is the transistor run's error at its first reference edge.
    """
    step = transistor[0][1]
    print(f"* model from the transistor start: band {start['band']}, code {start['code']}, "
          f"vctrl {start['vctrl']:.5f} V, C1 {start['c1']:.5f} V, ring {start['frequency'] / 1e9:.5f} GHz, "
          f"step {step * 1e12:.3f} ps")
    return run_model.step_response(params, folder, start["band"], start["code"], start["divide"],
                                   start["vctrl"], start["c1"], start["frequency"], step,
                                   len(transistor))


# ------------------------------------------------------------------------------
# Stages of the first reference cycles after the step
# ------------------------------------------------------------------------------

STAGE_CYCLES = 6
# A cycle's charge and vctrl area run from this long before its reference
# edge, ahead of the pump's pulse, to the same point of the next cycle
STAGE_LEAD = 0.5e-9


def stages(folder, corner):
    """Pump, vctrl, ring and feedback path of a loop run, reference cycle by
    cycle over the first STAGE_CYCLES after the step.

    FOLDER holds a loop run: loop.dat, lock_history.json, and under model/
    the parameter file and the model's start.  The transistor run's charge
    into vctrl is read from its vctrl through the model's filter.  Against
    it stand Icp times the phase error and, where the file holds one, the
    pump's measured curve.  The same charges at the reference edges give
    the filter's vctrl for its area.  The ring's frequency over each cycle
    is set against the model's law on the transistor run's own vctrl.
    """
    folder = pathlib.Path(folder)
    vdd = corner.vdd
    data = spice.read_data(folder / "loop.dat")
    history = json.loads((folder / "lock_history.json").read_text())["transistor"]
    files = sorted((folder / "model").glob("model_*.params"))
    if len(files) != 1:
        raise measure.MeasureError(f"{len(files)} parameter files in {folder / 'model'}")
    scalars, ring = modelfile.read(files[0])
    curve = modelfile.read_charge(files[0])
    begin = {}
    for line in (folder / "model" / "step" / "step_start.txt").read_text().splitlines():
        name, value = line.split()
        begin[name] = float(value)
    if len(history) <= STAGE_CYCLES:
        raise measure.MeasureError(f"{len(history)} reference edges, the stages need {STAGE_CYCLES + 1}")

    time, vctrl = data["time"], data["v(vctrl)"]
    filter_values = (scalars["filter_r"], scalars["filter_c1"], scalars["filter_c2"])
    charge = measure.filter_charge(time, vctrl, *filter_values, begin["c1_v"])
    ref = np.array([edge["time_ns"] for edge in history]) * 1e-9
    errors = np.array([edge["phase_error_ps"] for edge in history]) * 1e-12
    icp = scalars["icp_unit_a"] * begin["icp"]
    bounds = ref[:STAGE_CYCLES + 1] - STAGE_LEAD
    transistor = np.diff(np.interp(bounds, time, charge))
    cycles = errors[:STAGE_CYCLES]
    laws = {"icp_times_error": icp * cycles}
    if curve is not None:
        laws["curve"] = modelfile.charge_at(*curve, cycles)

    # vctrl above its start, from the run and from each law's charges at the reference edges
    rest = vctrl[0]
    areas = {"transistor": [measure.window_mean(time, vctrl - rest, a, b) * (b - a)
                            for a, b in zip(bounds[:-1], bounds[1:])]}
    for name, charges in laws.items():
        kicked = measure.filter_kicks(time, zip(ref[:STAGE_CYCLES], charges), *filter_values)
        areas[name] = [measure.window_mean(time, kicked, a, b) * (b - a) for a, b in zip(bounds[:-1], bounds[1:])]

    # Ring: frequency over each cycle, measured and from the law on the run's vctrl
    edges = measure.crossings(time, data["v(ph0)"], vdd / 2, "rise")
    volts, freqs = zip(*ring[int(begin["band"])])
    periods = np.diff(edges)
    middles = np.array([measure.window_mean(time, vctrl, a, b) for a, b in zip(edges[:-1], edges[1:])])
    law = modelfile.tuning(volts, freqs, middles) * begin["ring_hz"] / modelfile.tuning(volts, freqs, begin["vctrl_v"])
    moved, expected = [], []
    for a, b in zip(bounds[:-1], bounds[1:]):
        inside = (edges[:-1] >= a) & (edges[1:] <= b)
        if not np.any(inside):
            raise measure.MeasureError("a reference cycle holds no whole ring period")
        moved.append(np.sum(inside) / np.sum(periods[inside]) - begin["ring_hz"])
        expected.append(np.mean(law[inside]) - begin["ring_hz"])

    # Feedback path: each feedback edge after the last ring edge before it
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2, "rise")
    fb = fb[(fb > bounds[0]) & (fb < bounds[-1])]
    lags = [f - edges[edges < f][-1] for f in fb]

    return {
        "phase_error_ps": list(cycles * 1e12),
        "charge_fc": {"transistor": list(transistor * 1e15),
                      **{name: list(np.asarray(q) * 1e15) for name, q in laws.items()}},
        "vctrl_area_mv_ns": {name: list(np.asarray(a) * 1e12) for name, a in areas.items()},
        "ring_shift_mhz": {"transistor": list(np.asarray(moved) * 1e-6), "law": list(np.asarray(expected) * 1e-6)},
        "feedback_after_ring_ps": list(np.asarray(lags) * 1e12),
    }


def plot_stages(found, title, path):
    """Four panels of stages(): charge, vctrl area, ring shift, feedback lag."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    cycles = np.arange(len(found["phase_error_ps"]))
    figure, axes = pyplot.subplots(1, 4, figsize=(16, 3.6))
    panels = [("charge_fc", "Charge into vctrl (fC)"), ("vctrl_area_mv_ns", "vctrl area (mV ns)"),
              ("ring_shift_mhz", "Ring shift from start (MHz)")]
    for axis, (key, label) in zip(axes, panels):
        for offset, (name, values) in enumerate(found[key].items()):
            axis.bar(cycles + 0.25 * (offset - 1), values, width=0.25, label=name.replace("_", " "))
        axis.set_ylabel(label)
        axis.legend(fontsize=7)
    axes[3].plot(np.arange(len(found["feedback_after_ring_ps"])), found["feedback_after_ring_ps"], "o-")
    axes[3].set_ylabel("Feedback edge after ring edge (ps)")
    for axis in axes:
        axis.set_xlabel("Reference cycle after the step")
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


# ------------------------------------------------------------------------------
# One band step in lock
# ------------------------------------------------------------------------------

TRACKING_BAND = vload.MONITOR_TAPS
LOCK_WINDOW = 64
# The step comes on the reference edge that follows one whole window in lock,
# counted from the first falling reference edge, so the window that ends at
# the step is counted too
STEP_CYCLE = LOCK_WINDOW + 1
STEP_WINDOWS = 2
RECOVERY_LIMIT = 10e-12
OUTPUT_EDGES = round(TARGET * REF_PERIOD)
STEP_VECTORS = ("v(ph0)", "v(xcore.ref)", "v(xcore.fb)", "v(ref_out)", "v(fb_out)", "v(vctrl)")
# Hang guard of the 0.8 us run, many times its length on a loaded machine
STEP_TIMEOUT = 24 * 3600


def neighbour_curves(corner, folder, blocks, band):
    """Frequency of the bands either side of BAND at the three presets."""
    levels = list(blocks["presets"])
    curves, jobs = {}, []
    for neighbour in (band - 1, band + 1):
        if not 0 <= neighbour < ringsim.BANDS:
            continue
        if neighbour in blocks["curves"]:
            curves[neighbour] = blocks["curves"][neighbour]
            continue
        guess = 0.85 * model_bench.predicted(blocks["mid"], neighbour)
        jobs.append((neighbour, (model_bench.stepped_run,
                                 (corner, folder, f"curve_b{neighbour:02d}", neighbour, levels, guess))))
    for (neighbour, _), (freqs, _) in zip(jobs, model_bench.parallel([job for _, job in jobs])):
        curves[neighbour] = dict(zip(levels, freqs))
        print(f"* band {neighbour:2d} GHz: " + " ".join(f"{f / 1e9:.4f}" for f in freqs), flush=True)
    return curves


def tracking_start(presets, curves, band, vdd, mode=MODE):
    """The neighbour of BAND whose lock vctrl lies nearest an edge of the
    tracking band, its lock vctrl and BAND's.

    A step from the neighbour back to BAND must move vctrl toward the middle
    of the control window.
    """
    edges = [fraction * vdd for fraction in TRACKING_BAND]
    middle = model_bench.lock_vctrl(presets, curves, band, mode)
    found = []
    for neighbour in (band - 1, band + 1):
        if neighbour not in curves:
            continue
        try:
            vctrl = model_bench.lock_vctrl(presets, curves, neighbour, mode)
        except measure.MeasureError:
            continue
        found.append((min(abs(vctrl - edge) for edge in edges), neighbour, vctrl))
    if not found:
        raise measure.MeasureError(f"no band beside band {band} locks between the presets")
    _, neighbour, vctrl = min(found)
    if abs(vctrl - vdd / 2) <= abs(middle - vdd / 2):
        raise measure.MeasureError(f"a step from band {neighbour} ({vctrl:.4f} V) to band {band} "
                                   f"({middle:.4f} V) does not move vctrl toward the middle")
    return neighbour, vctrl, middle


def band_step_deck(corner, folder, name, band, target, code, stop, state, ref_edge, step):
    """Restart deck of the whole core from STATE at BAND, with the band bits
    moving to TARGET at STEP and the vectors written to NAME.raw.

    The raw file keeps double-precision time, where wrdata's six digits
    would round the edges of a 0.8 us run to a picosecond.
    """
    deck = core_deck(corner, folder, name, band, code, stop, state, restart=True, ref_edge=ref_edge)
    vdd = corner.vdd
    vectors = " ".join(STEP_VECTORS)
    swaps = []
    for bit, (before, after) in enumerate(zip(ringsim.band_bits(band), ringsim.band_bits(target))):
        source = ringsim.stepped_source(f"band{bit}", f"band{bit}", [(0.0, vdd * before), (step, vdd * after)])
        swaps.append((f"Vband{bit} band{bit} 0 {vdd if before else 0:g}\n", source + "\n"))
    swaps.append((".save v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) vdd#branch\n", f".save {vectors}\n"))
    swaps.append((f"wrdata {name}.dat v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) i(Vdd)\n",
                  f"set filetype=binary\nwrite {name}.raw {vectors}\n"))
    for old, new in swaps:
        if deck.count(old) != 1:
            raise ValueError(f"core deck without the line {old.strip()!r}")
        deck = deck.replace(old, new)
    return deck


def band_step_run(corner, folder, band, target, code, locked, windows=STEP_WINDOWS):
    """Whole core on transistors from the lock point LOCKED (lock_start) at
    BAND, stepped to TARGET after STEP_CYCLE reference cycles and run for
    WINDOWS lock windows after it.

    The reference's first edge meets the first feedback edge.  Returns the
    vectors, the first reference edge, the step and the stop time.
    """
    state, fb_first, buffer_delay, _, _ = locked
    step = fb_first + STEP_CYCLE * REF_PERIOD
    stop = step + windows * LOCK_WINDOW * REF_PERIOD
    name = "band_step"
    print(f"* band {band} to {target} at {step * 1e9:.3f} ns, run to {stop * 1e9:.3f} ns", flush=True)
    deck = band_step_deck(corner, folder, name, band, target, code, stop, state, fb_first - buffer_delay, step)
    run_core(deck, folder, name, timeout=STEP_TIMEOUT, urgent=True)
    return read_raw(folder / f"{name}.raw"), fb_first, step, stop


def edge_offsets(reference, edges, per_cycle=1):
    """Time of each reference edge's own edge of EDGES, less the reference edge.

    The first reference edge takes the nearest edge and every later one the
    edge PER_CYCLE further on.  A slipped or added cycle therefore shows as
    a jump of a whole period, where pairing each with its nearest edge would
    hide it.
    """
    if isinstance(per_cycle, bool) or not isinstance(per_cycle, (int, np.integer)) or per_cycle < 1:
        raise measure.MeasureError(f"{per_cycle!r} edges a reference cycle")
    reference = np.asarray(reference, dtype=float)
    edges = np.asarray(edges, dtype=float)
    for name, values in (("reference", reference), ("counted", edges)):
        if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"no finite {name} edges")
        if np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"{name} edges do not rise in time")
    index = int(np.argmin(np.abs(edges - reference[0]))) + per_cycle * np.arange(reference.size)
    if index[-1] >= edges.size:
        raise measure.MeasureError(f"{edges.size} edges for {reference.size} reference cycles "
                                   f"of {per_cycle}")
    return edges[index] - reference


def step_excursion(times, offsets, step, baseline_edges=COUNTED):
    """Edge offsets against their mean before STEP.

    The baseline is the mean of OFFSETS over the BASELINE_EDGES reference
    edges (TIMES) before the one at STEP.  Returns the baseline, its spread
    (peak to peak), the largest departure from it from the step on, signed,
    and that edge's time after the step.
    """
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.shape != offsets.shape or times.ndim != 1:
        raise measure.MeasureError("edge times and offsets differ in length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(offsets))):
        raise measure.MeasureError("an edge time or offset is not finite")
    after = times >= step - REF_PERIOD / 2
    before = offsets[~after][-baseline_edges:]
    if before.size < baseline_edges or not np.any(after):
        raise measure.MeasureError(f"{before.size} edges before the step and {np.sum(after)} after it, "
                                   f"{baseline_edges} and one needed")
    baseline = float(np.mean(before))
    departure = offsets[after] - baseline
    peak = int(np.argmax(np.abs(departure)))
    return {"baseline": baseline, "spread": float(np.ptp(before)), "peak": float(departure[peak]),
            "peak_time": float(times[after][peak] - step)}


def recovery_time(times, offsets, step, baseline, limit=RECOVERY_LIMIT):
    """Time from STEP to the reference edge from which every offset stays
    within LIMIT of BASELINE; None if the last edge lies outside."""
    times = np.asarray(times, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if times.shape != offsets.shape or not np.all(np.isfinite(offsets)) or not np.isfinite(baseline):
        raise measure.MeasureError("garbled edge offsets or baseline")
    after = times >= step - REF_PERIOD / 2
    if not np.any(after):
        raise measure.MeasureError("no reference edge after the step")
    outside = np.nonzero(np.abs(offsets[after] - baseline) > limit)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == np.sum(after) - 1:
        return None
    return float(times[after][outside[-1] + 1] - step)


def window_counts(samples, edges, step, before=1, after=STEP_WINDOWS, window=LOCK_WINDOW):
    """Feedback EDGES counted between sampling edges WINDOW apart, as the
    logic counts them.

    SAMPLES are the falling reference edges.  The windows end at the last
    one before STEP and every WINDOW after it: BEFORE windows up to it and
    AFTER windows from it.
    """
    samples = np.asarray(samples, dtype=float)
    edges = np.asarray(edges, dtype=float)
    for name, values in (("sampling", samples), ("feedback", edges)):
        if values.ndim != 1 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
            raise measure.MeasureError(f"garbled {name} edges")
    last = int(np.searchsorted(samples, step)) - 1
    bounds = last + window * np.arange(-before, after + 1)
    if last < 0 or bounds[0] < 0 or bounds[-1] >= samples.size:
        raise measure.MeasureError(f"{samples.size} sampling edges do not hold {before} windows before "
                                   f"the step and {after} after it")
    return [int(count) for count in np.diff(np.searchsorted(edges, samples[bounds], side="right"))]


def band_step_figures(data, vdd, first_edge, step, stop, windows=STEP_WINDOWS):
    """Feedback and ph0 edges against the reference, their excursions after
    STEP, and the lock windows' counts, of a band step run.

    Returns the figures and the history of every reference edge.
    """
    time = data["time"]
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"run ends at {time[-1]:.6e} s, before {stop:.6e} s")
    ref = measure.crossings(time, data["v(xcore.ref)"], vdd / 2, "rise")
    ref = ref[(ref >= first_edge - REF_PERIOD / 4) & (ref <= stop - REF_PERIOD / 2)]
    feedback = edge_offsets(ref, measure.crossings(time, data["v(xcore.fb)"], vdd / 2, "rise"))
    output = edge_offsets(ref, measure.crossings(time, data["v(ph0)"], vdd / 2, "rise"), OUTPUT_EDGES)
    counts = window_counts(measure.crossings(time, data["v(ref_out)"], vdd / 2, "fall"),
                           measure.crossings(time, data["v(fb_out)"], vdd / 2, "rise"), step, after=windows)
    vctrl = np.interp(ref, time, data["v(vctrl)"])
    before = ref < step - REF_PERIOD / 2
    found = {"counts": counts, "vctrl_before": float(np.mean(vctrl[before][-COUNTED:])),
             "vctrl_after": float(np.mean(vctrl[-COUNTED:]))}
    for name, offsets in (("fb", feedback), ("ph0", output)):
        excursion = step_excursion(ref, offsets, step)
        found[name] = {**excursion, "recovery": recovery_time(ref, offsets, step, excursion["baseline"])}
    history = [{"time_ns": t * 1e9, "fb_after_ref_ps": f * 1e12, "ph0_after_ref_ps": p * 1e12, "vctrl_v": v}
               for t, f, p, v in zip(ref, feedback, output, vctrl)]
    return found, history


def band_step(corner):
    folder = spice.run_dir("loop_band_step")
    record = spice.start_cpu_record(folder)
    vdd = corner.vdd

    # Calibrated band, and the neighbour that locks nearest a tracking edge
    blocks = calibrated_blocks(corner, folder / "model")
    band, code, counts = calibrated_start(blocks)
    print_calibration(band, code, counts)
    presets = list(blocks["presets"])
    curves = {band: blocks["curves"][band], **neighbour_curves(corner, folder / "model", blocks, band)}
    start_band, vctrl, middle = tracking_start(presets, curves, band, vdd)
    low, high = (fraction * vdd for fraction in TRACKING_BAND)
    print(f"* band {band} locks at {middle:.4f} V and band {start_band} at {vctrl:.4f} V, "
          f"tracking band {low:.3f} to {high:.3f} V", flush=True)
    print(f"band_step_from = {start_band}")
    print(f"band_step_to = {band}")

    # Lock at the neighbour, then one step back
    freqs = [curves[start_band][v] for v in presets]
    start = bias_point(corner, folder, vctrl, code)
    locked = lock_start(corner, folder, start_band, code, presets, freqs, vctrl, start)
    print(f"band_step_lock_vctrl_v = {locked[0]['vctrl']:.5f}", flush=True)
    data, first_edge, step, stop = band_step_run(corner, folder, start_band, band, code, locked)
    found, edges = band_step_figures(data, vdd, first_edge, step, stop)
    recorded = {"corner": corner.name, "from": start_band, "to": band, "code": code,
                "step_ns": step * 1e9, "counts": found["counts"], "edges": edges}
    (folder / "band_step_history.json").write_text(json.dumps(recorded, indent=1))

    print(f"band_step_vctrl_before_v = {found['vctrl_before']:.5f}")
    print(f"band_step_vctrl_after_v = {found['vctrl_after']:.5f}")
    misses = []
    for name in ("fb", "ph0"):
        figures = found[name]
        print(f"band_step_{name}_baseline_ps = {figures['baseline'] * 1e12:.3f}")
        print(f"band_step_{name}_baseline_spread_ps = {figures['spread'] * 1e12:.3f}")
        print(f"band_step_{name}_excursion_ps = {figures['peak'] * 1e12:.3f}")
        print(f"band_step_{name}_peak_ns = {figures['peak_time'] * 1e9:.2f}")
        if figures["recovery"] is None:
            misses.append(f"{name} does not return within {RECOVERY_LIMIT * 1e12:.0f} ps of its baseline")
        else:
            print(f"band_step_{name}_recovery_ns = {figures['recovery'] * 1e9:.2f}")
    print("band_step_window_counts = " + " ".join(str(count) for count in found["counts"]))
    wrong = sum(count != LOCK_WINDOW for count in found["counts"])
    print(f"band_step_windows_not_{LOCK_WINDOW} = {wrong}")
    if wrong:
        misses.append(f"{wrong} windows do not count {LOCK_WINDOW}")
    for miss in misses:
        print(f"* miss: {miss}")
    spice.print_cpu(record)
    return 1 if misses else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES,
                        help="reference cycles of the transistor run (make loop-long: 64)")
    parser.add_argument("--pullin", action="store_true",
                        help="one transistor run from the middle preset with the phase step (make loop-pullin)")
    parser.add_argument("--band-step", action="store_true",
                        help="one transistor run in lock with a band step toward the middle (make loop-band-step)")
    parser.add_argument("--stages", type=pathlib.Path, metavar="FOLDER",
                        help="stages of the first cycles after the step of the loop run in FOLDER, no simulation")
    parser.add_argument("--plot", type=pathlib.Path, help="with --stages, a PNG of them")
    parser.add_argument("--charge", action="store_true",
                        help="the pump's charge curve alone at the calibrated code and lock point (make loop-charge)")
    parser.add_argument("--filter-c2", type=float, action="append", metavar="F",
                        help="with --charge, the filter's C2 in place of the design's; may be repeated")
    args = parser.parse_args()
    if args.cycles < 2 * COUNTED:
        parser.error(f"the transistor run needs {2 * COUNTED} cycles or more")
    corner = spice.corner_from_env()
    if args.stages:
        found = stages(args.stages, corner)
        print(json.dumps(found, indent=1))
        if args.plot:
            plot_stages(found, f"{args.stages.name}: stages of the step's first cycles", args.plot)
        return 0
    if args.pullin:
        return pullin(args, corner)
    if args.band_step:
        return band_step(corner)
    if args.filter_c2 and not args.charge:
        parser.error("--filter-c2 needs --charge")
    if args.charge:
        return charge_curve(corner, args.filter_c2)
    folder = spice.run_dir("loop")
    record = spice.start_cpu_record(folder)
    step = float(corner.params.get("phase_step_ps", 250)) * 1e-12

    # Band and pump code of the logic's calibration, on the transistor path
    blocks = calibrated_blocks(corner, folder / "model")
    band, code, counts = calibrated_start(blocks)
    print_calibration(band, code, counts)
    levels = list(blocks["presets"])
    freqs = [blocks["curves"][band][v] for v in levels]
    vctrl = model_bench.lock_vctrl(blocks["presets"], blocks["curves"], band, MODE)
    print(f"* band {band}, pump code {code}, vctrl {vctrl:.4f} V for 4.0 GHz between the presets", flush=True)
    start = bias_point(corner, folder, vctrl, code)

    # The transistor path is the longest chain, so it goes first and its
    # runs are urgent.  Beside it, one at a time, run the model's parameter
    # file, the settling run on the model's law and then the core's slope at
    # the lock point, together well under its length.  They yield even to
    # the other benches' runs, because the loop bench with doubled wires is
    # dispatched only when most of those have finished.
    spice.YIELDING = SIDE_NICENESS
    model_bench.WORKERS = 1
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        locking = pool.submit(lock_start, corner, folder, band, code, levels, freqs, vctrl, start)
        side = pool.submit(side_runs, corner, folder, blocks, band, code, vctrl, step)
        locked = locking.result()
        transistor = pool.submit(transistor_run, corner, folder, band, code, locked, args.cycles)
        slope = pool.submit(local_slope, corner, folder, band, code, locked[0])
        params, table, settle_vctrl, settling_edges, pump_side = side.result()
        result, transistor_edges, lock_start_values = transistor.result()
        measured_slope = slope.result()

    print(f"settling_phase_error_ps = {settled_error(settling_edges):.4f}")
    print(f"pump_side_power_mw = {pump_side * 1e3:.4f}")
    table_gain = table_slope(table, settle_vctrl)
    chord = float(np.interp(settle_vctrl, levels[1:], np.diff(freqs) / np.diff(levels)))
    print(f"settling_table_slope_mhz_per_v = {table_gain / 1e6:.1f}")
    print(f"lock_local_slope_mhz_per_v = {measured_slope / 1e6:.1f}")
    print(f"settling_slope_ratio = {slope_ratio(table_gain, measured_slope):.4f}")
    print(f"* the presets' chord there: {chord / 1e6:.1f} MHz/V, "
          f"{slope_ratio(chord, measured_slope):.4f} of the core's slope", flush=True)
    history_file = folder / "lock_history.json"
    recorded = {"corner": corner.name, "band": band, "code": code, "gain_counts": counts,
                "vctrl_start": vctrl, "settling_vctrl_start": settle_vctrl,
                "settling": settling_edges, "transistor": transistor_edges}
    history_file.write_text(json.dumps(recorded, indent=1))
    for key, value in result.items():
        print(f"{key} = {value:.4f}", flush=True)

    # Model from the transistor run's own start
    compared = compared_edges(transistor_edges, lock_start_values["stop"])
    model_edges = model_step(params, folder / "model" / "step", lock_start_values, compared)
    recorded["model"] = [{"time_ns": t * 1e9, "phase_error_ps": e * 1e12} for t, e in model_edges]
    history_file.write_text(json.dumps(recorded, indent=1))
    print(f"model_error_pct = {measure.model_error_pct(model_edges, compared, compared[0][1]):.2f}")
    print(f"model_gain_ratio = {measure.gain_ratio(model_edges, compared, GAIN_EDGES):.4f}")
    spice.print_cpu(record)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, run_model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
