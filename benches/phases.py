#!/usr/bin/env python3
# ==============================================================================
# phases.py   Phase spacing and duty at 4.0 GHz under mismatch
# ==============================================================================
"""The clock generator (ring, eight dts, sixteen phase buffers, every output
into 10 fF) runs at the band and vctrl that the calibration search finds for
4.0 GHz.  One nominal transient settles it, and every mismatch sample starts
from that state with its own threshold shifts, at the vctrl that brings that
sample back to 4.0 GHz.

The decks are startup.cir (from one differential state) and restart.cir
(from a settled state held by .ic) under benches/phases, with the clock
generator, its sources and loads in clockgen.sp.  Each instance there is a
cell of its own, which every run writes to NAME_sample.spice: the nominal
cell renamed, or a copy with mismatch or with given threshold shifts.

    python3 benches/phases.py --decks CORNER   # nominal cells for runs by hand
"""

import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import deck as decks, measure, ringsim, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TARGET_HZ       = 4.0e9
SERIALIZER_LOAD = "10f"
SETTLE_CYCLES   = 20            # nominal start-up, from one differential state
READ_CYCLES     = 6             # band search and vctrl steps, from the same state
READ_LAST       = 2             # last cycles of a reading that give its frequency
RESTART_CYCLES  = 2.5           # frequency reading from the settled state
NOMINAL_CYCLES  = 7             # nominal run, from the settled state
NOMINAL_MEASURE = 4             # last cycles of the nominal run that are measured
SAMPLE_CYCLES   = 3.5           # each sample run, from the settled state
# A sample's window is a quarter period over two, because a phase whose rise
# falls on the start of a window of exactly two periods shows a single rise.
MEASURE_CYCLES  = 1.75          # last cycles of a sample that are measured
TUNE_STEPS      = 6             # vctrl steps after the band search
SAMPLE_STEPS    = 3             # measured runs of one sample at most
SLOPE_STEP      = 0.01          # vctrl step in V of the nominal slope reading
TUNE_TOLERANCE  = 0.002         # relative frequency error that ends the tuning
SEED_BASE       = 1000
JOBS            = int(os.environ.get("MINOCTA_JOBS", "2"))
PHASES          = 8


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def _edges(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"{name}: edge times must be a finite 1-D array")
    if np.any(np.diff(values) <= 0):
        raise measure.MeasureError(f"{name}: edge times are not increasing")
    return values


def duty_pct(rises, falls):
    """Mean duty cycle in % over every whole cycle between rising edges.

    Each cycle must hold exactly one falling edge.
    """
    rises = _edges(rises, "rises")
    falls = _edges(falls, "falls")
    if rises.size < 2:
        raise measure.MeasureError("need two rising edges for a duty cycle")
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(
                f"{inside.size} falling edges between rises at {start:.4g} and {stop:.4g} s")
        duties.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(duties))


def spacing_ps(rises, later_rises):
    """Mean delay in ps from each rise of one phase to the next rise of the
    following phase.

    The following phase must have a rise within one period of each rise
    measured, except after the last one.
    """
    rises = _edges(rises, "rises")
    later_rises = _edges(later_rises, "later rises")
    if rises.size < 2:
        raise measure.MeasureError("need two rising edges for a period")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    delays = []
    for start in rises:
        index = np.searchsorted(later_rises, start, side="right")
        if index == later_rises.size:
            continue
        delay = later_rises[index] - start
        if delay > period:
            raise measure.MeasureError(f"no rise of the following phase within a period of {start:.4g} s")
        delays.append(delay)
    if len(delays) < rises.size - 1:
        raise measure.MeasureError("the following phase is missing edges")
    return 1e12 * float(np.mean(delays))


def transition_ps(time, value, low, high, edge):
    """Longest low-to-high (rise) or high-to-low (fall) crossing time in ps."""
    if not low < high:
        raise measure.MeasureError("low level must lie below high level")
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(time, value, first, edge)
    ends = measure.crossings(time, value, second, edge)
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise measure.MeasureError(f"no complete {edge} transition")
    return 1e12 * float(np.max(times))


def phase_figures(data, level, start):
    """Spacing of each adjacent pair and duty of each phase after START."""
    rises, falls = [], []
    time = data["time"]
    keep = time >= start
    for k in range(PHASES):
        trace = data.get(f"v(ph{k})")
        if trace is None:
            raise measure.MeasureError(f"no trace of ph{k}")
        rises.append(measure.crossings(time[keep], trace[keep], level, "rise"))
        falls.append(measure.crossings(time[keep], trace[keep], level, "fall"))
    spacings = [spacing_ps(rises[k], rises[(k + 1) % PHASES]) for k in range(PHASES)]
    duties = [duty_pct(rises[k], falls[k]) for k in range(PHASES)]
    return spacings, duties


def frequency_after(data, level, start):
    """Mean frequency of ph0 from its rising edges after START."""
    time = data["time"]
    trace = data.get("v(ph0)")
    if trace is None:
        raise measure.MeasureError("no trace of ph0")
    keep = time >= start
    return measure.mean_frequency(measure.crossings(time[keep], trace[keep], level, "rise"))


def tuning_slope(first, second):
    """Slope in Hz/V between two (vctrl, frequency) readings of one band.

    The ring slows as vctrl rises, so a slope that is not negative fails.
    """
    values = np.array([*first, *second], dtype=float)
    if values.size != 4 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a slope needs two finite (vctrl, frequency) readings")
    (vctrl, frequency), (other_vctrl, other_frequency) = first, second
    if vctrl == other_vctrl:
        raise measure.MeasureError("a slope needs two vctrl levels")
    slope = (other_frequency - frequency) / (other_vctrl - vctrl)
    if slope >= 0:
        raise measure.MeasureError(f"frequency rises with vctrl ({slope / 1e9:.3f} GHz/V)")
    return slope


def retuned_vctrl(vctrl, frequency, slope, window):
    """vctrl one slope step from FREQUENCY to TARGET_HZ, inside WINDOW."""
    if not (np.isfinite(frequency) and frequency > 0 and np.isfinite(slope) and slope < 0):
        raise measure.MeasureError(f"no retuning from {frequency!r} Hz with slope {slope!r} Hz/V")
    wanted = vctrl + (TARGET_HZ - frequency) / slope
    low, high = window
    if not low <= wanted <= high:
        raise measure.MeasureError(f"4.0 GHz needs vctrl {wanted:.4f} V, outside the window")
    return wanted


# ------------------------------------------------------------------------------
# Netlist hierarchy and mismatch
# ------------------------------------------------------------------------------

NODE_COUNT = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 4, "g": 4}


class Subckt:
    def __init__(self, name, ports, extra):
        self.name = name
        self.ports = ports
        self.extra = extra
        self.body = []


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_library(paths):
    """Subcircuit definitions of the given netlist files, by lower-case name."""
    library = {}
    current = None
    for path in paths:
        for line in logical_lines(spice.netlist_text(path)):
            word = line.split()[0].lower()
            if word == ".subckt":
                tokens = line.split()
                ports = [t for t in tokens[2:] if "=" not in t]
                extra = [t for t in tokens[2:] if "=" in t]
                current = Subckt(tokens[1].lower(), ports, extra)
                library[current.name] = current
            elif word == ".ends":
                current = None
            elif current is not None:
                current.body.append(line)
    return library


def instance_parts(line):
    """Nodes and subcircuit name of an X line."""
    tokens = line.split()
    names = [t for t in tokens[1:] if "=" not in t]
    return names[:-1], names[-1].lower()


def element_nodes(line):
    tokens = line.split()
    letter = tokens[0][0].lower()
    if letter == "x":
        return instance_parts(line)[0]
    count = NODE_COUNT.get(letter)
    if count is None:
        raise ValueError(f"unknown element: {line}")
    return tokens[1:1 + count]


def fins(line):
    match = re.search(r"\bnfin=([0-9.eE+-]+)(\s|$)", line)
    if not match:
        raise ValueError(f"device without a numeric nfin: {line}")
    return float(match.group(1))


def internal_nodes(library, name, prefix):
    """Hierarchical names of every internal node below subcircuit NAME."""
    sub = library[name]
    ports = set(sub.ports) | {"0"}
    nodes = []
    for line in sub.body:
        if line.startswith("."):
            continue
        for node in element_nodes(line):
            full = f"{prefix}.{node}".lower()
            if node not in ports and full not in nodes:
                nodes.append(full)
        if line[0].lower() == "x":
            child = instance_parts(line)[1]
            nodes += internal_nodes(library, child, f"{prefix}.{line.split()[0]}".lower())
    return nodes


def with_mismatch(library, name, tag, rng, sigma, definitions):
    """Copy subcircuit NAME and its children as NAME_TAG, every device with
    its own delvtrand.  Returns the new name; the copies go to DEFINITIONS.
    """
    def draw(path, nfin):
        return rng.normal(0.0, sigma / np.sqrt(nfin))

    return with_shifts(library, name, tag, draw, definitions)


def with_shifts(library, name, tag, draw, definitions, path=""):
    """Copy subcircuit NAME and its children as NAME_TAG, each device with
    delvtrand=DRAW(path, nfin), the path relative to the copied instance
    (for example xstage1.nin1).
    """
    sub = library[name]
    body = []
    for line in sub.body:
        letter = line[0].lower()
        device = f"{path}{line.split()[0].lower()}"
        if letter == "n":
            shift = draw(device, fins(line))
            body.append(f"{line} delvtrand={shift:.6f}")
        elif letter == "x":
            child = instance_parts(line)[1]
            copy = with_shifts(library, child, f"{tag}_{line.split()[0].lower()}",
                               draw, definitions, f"{device}.")
            tokens = line.split()
            index = max(i for i, t in enumerate(tokens) if t.lower() == child)
            tokens[index] = copy
            body.append(" ".join(tokens))
        else:
            body.append(line)
    new = f"{name}_{tag}"
    header = " ".join([".subckt", new] + sub.ports + sub.extra)
    definitions.append("\n".join([header] + body + [".ends"]))
    return new


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

DECKS = ROOT / "benches" / "phases"
SAMPLE = "phases_sample.spice"


def filled(name, params, files):
    """Text of the deck NAME under benches/phases with PARAMS set and FILES of the run included."""
    return decks.fill_pieces(DECKS / name, params, files)


def renamed(sub, name):
    """Definition of subcircuit SUB under NAME, its body as it is."""
    header = " ".join([".subckt", name] + sub.ports + sub.extra)
    return "\n".join([header] + sub.body + [".ends"])


def deck_settings(band, vctrl, stop, keep_from):
    """Band bits, vctrl and analysis of the clock generator decks."""
    params = {"vctrl": f"{vctrl:.6g}"}
    for bit, value in reversed(list(enumerate(ringsim.band_bits(band)))):
        params[f"band{bit}"] = value
    params.update({"stop_time": f"{stop:.5e}", "save_from": f"{keep_from:.5e}", "max_step": spice.MAX_STEP})
    return params


class Bench:
    """Clock generator netlist, flattened one level so that the converters
    and buffers get their own supply.
    """

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        spice.corner_file(folder, corner)
        include_text = spice.includes(folder, corner)
        paths = re.findall(r"^\.include (\S+)$", include_text, re.M)
        self.header = paths[0]
        self.paths = paths[1:]
        self.library = read_library(self.paths)
        for cell in ("clockgen", "ring", "ring_cell", "dts", "phase_buffer"):
            if cell not in self.library:
                raise spice.SimulationError(f"no subcircuit {cell} in the netlists")
        self.top = self.top_lines()
        self.nodes = self.state_nodes()
        self.check_deck()

    def top_lines(self):
        lines = []
        for line in self.library["clockgen"].body:
            tokens = ["0" if t == "vss" else t for t in line.split()]
            if line[0].lower() == "x" and instance_parts(line)[1] in ("dts", "phase_buffer"):
                tokens = ["vconv" if t == "vdd" else t for t in tokens]
            lines.append(" ".join(tokens))
        return lines

    def check_deck(self):
        """Raise unless clockgen.sp holds the clock generator of the netlists,
        each instance of cell CELL as CELL_INSTANCE."""
        wanted = []
        for line in self.top:
            tokens = line.split()
            if tokens[0][0].lower() == "x":
                tokens[-1] = f"{tokens[-1]}_{tokens[0].lower()}"
            wanted.append(" ".join(tokens))
        lines = [line for line in logical_lines((DECKS / "clockgen.sp").read_text())
                 if line[0].lower() in "xc" and not line.lower().startswith(("cph", "ctap"))]
        if lines != wanted:
            raise spice.SimulationError(f"{DECKS / 'clockgen.sp'} does not hold the clock generator of the netlists")

    def state_nodes(self):
        driven = {"vdd", "vconv", "vctrl", "0"} | {f"band{b}" for b in range(ringsim.BAND_BITS)}
        nodes = []
        for line in self.top:
            for node in element_nodes(line):
                if node not in driven and node.lower() not in nodes:
                    nodes.append(node.lower())
            if line[0].lower() == "x":
                cell = instance_parts(line)[1]
                nodes += internal_nodes(self.library, cell, line.split()[0].lower())
        return nodes

    def sample_text(self, seed=None, shifts=None):
        """Cells of every instance of the clock generator, each named
        CELL_INSTANCE.  SEED draws mismatch on every device; SHIFTS maps
        device paths below the top (xdts0.n1) to threshold shifts in V and
        leaves every other device nominal.
        """
        definitions = []
        used = set()
        rng = np.random.default_rng(seed) if seed is not None else None
        sigma = float(self.corner["sigma_vt_1fin"]) if seed is not None else 0.0
        for line in self.top:
            if line[0].lower() != "x":
                continue
            instance = line.split()[0].lower()
            cell = instance_parts(line)[1]
            if seed is not None:
                with_mismatch(self.library, cell, instance, rng, sigma, definitions)
            elif any(path.startswith(instance + ".") for path in shifts or {}):
                def draw(path, nfin, prefix=instance + "."):
                    used.add(prefix + path)
                    return shifts.get(prefix + path, 0.0)
                with_shifts(self.library, cell, instance, draw, definitions)
            else:
                definitions.append(renamed(self.library[cell], f"{cell}_{instance}"))
        unknown = sorted(set(shifts or {}) - used)
        if unknown:
            raise ValueError(f"no device {unknown[0]} in the clock generator")
        return "\n".join(definitions) + "\n"

    def deck(self, name, band, vctrl, stop, start=None, seed=None, keep_from=0.0, shifts=None, writes=None):
        """Deck of the clock generator: startup.cir without START, else
        restart.cir from the node voltages START.  SEED and SHIFTS set the
        cells as in sample_text; WRITES is a file of further wrdata lines.
        """
        sample = self.folder / f"{name}_sample.spice"
        sample.write_text(self.sample_text(seed, shifts))
        params = deck_settings(band, vctrl, stop, keep_from)
        files = {SAMPLE: sample}
        if start is None:
            if writes is not None:
                files["state.sp"] = writes
            return filled("startup.cir", params, files)
        if writes is not None:
            raise ValueError("only a start-up run writes its state")
        held = self.folder / f"{name}_start.spice"
        held.write_text("".join(f".ic v({node})={value:.6g}\n" for node, value in start.items()))
        return filled("restart.cir", params, {**files, "start.sp": held})

    def state_deck(self, name, band, vctrl, stop, keep_from):
        """Nominal start-up that writes the final voltage of every node."""
        chunks = [self.nodes[i:i + 40] for i in range(0, len(self.nodes), 40)]
        writes = self.folder / f"{name}_state.spice"
        writes.write_text("".join(f"wrdata {name}_state{i}.dat " + " ".join(f"v({n})" for n in chunk) + "\n"
                                  for i, chunk in enumerate(chunks)))
        return self.deck(name, band, vctrl, stop, keep_from=keep_from, writes=writes)

    def read_state(self, name):
        state = {}
        index = 0
        while (self.folder / f"{name}_state{index}.dat").exists():
            data = spice.read_data(self.folder / f"{name}_state{index}.dat")
            for key, values in data.items():
                if key != "time":
                    state[key[2:-1]] = float(values[-1])
            index += 1
        missing = [n for n in self.nodes if n not in state]
        if missing:
            raise spice.SimulationError(f"settled state lacks {len(missing)} nodes, first {missing[0]}")
        return state


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def settle(bench, band, vctrl):
    """Nominal start-up; returns the settled state and the ph0 frequency."""
    period = 1.0 / TARGET_HZ
    stop = SETTLE_CYCLES * period
    name = f"settle_b{band:02d}_{vctrl * 1e4:.0f}"
    deck = bench.state_deck(name, band, vctrl, stop, keep_from=stop - (NOMINAL_MEASURE + 1) * period)
    spice.run(deck, bench.folder, name, end_time=stop)
    state = bench.read_state(name)
    data = spice.read_data(bench.folder / f"{name}.dat")
    edges = measure.crossings(data["time"], data["v(ph0)"], bench.corner.vdd / 2, "rise")
    return state, measure.mean_frequency(edges)


def reading(bench, band, vctrl):
    """ph0 frequency of a short start-up at BAND and VCTRL.

    At least the first two rising edges after the start are left out.  A
    slow band whose run holds too few edges is run again for twice as long.
    """
    guess = min(TARGET_HZ, 1.8 * ringsim.rough_frequency(band, bench.corner))
    cycles = int(np.ceil(READ_CYCLES * TARGET_HZ / guess))
    while cycles <= 4 * SETTLE_CYCLES:
        stop = cycles / TARGET_HZ
        name = f"read_b{band:02d}_{vctrl * 1e4:.0f}_{cycles}"
        spice.run(bench.deck(name, band, vctrl, stop), bench.folder, name, end_time=stop)
        data = spice.read_data(bench.folder / f"{name}.dat")
        edges = measure.crossings(data["time"], data["v(ph0)"], bench.corner.vdd / 2, "rise")
        if edges.size >= READ_LAST + 3:
            return measure.mean_frequency(edges[-READ_LAST - 1:])
        cycles *= 2
    raise measure.MeasureError(f"band {band} at {vctrl:.4f} V: too few rising edges of ph0 in "
                               f"{cycles // 2} cycles of 4.0 GHz")


def tune(bench):
    """Band and vctrl for TARGET_HZ, with the settled state there.

    A six-step binary search on the band at the middle preset, then secant
    steps on vctrl inside the control window, moving one band when the window
    edge is reached.  Every step is a short reading, and the settled run at
    the chosen band and vctrl must confirm the reading within the tolerance.
    """
    corner = bench.corner
    low, high = ringsim.window(corner)
    middle = ringsim.presets(corner)[1]
    readings = {}

    def frequency_at(band, vctrl):
        key = (band, f"{vctrl:.6g}")
        if key not in readings:
            readings[key] = reading(bench, band, vctrl)
        return readings[key]

    # Band at the middle preset
    band, step = ringsim.BANDS // 2, ringsim.BANDS // 4
    for _ in range(ringsim.BAND_BITS):
        frequency = frequency_at(band, middle)
        print(f"* search band {band} vctrl {middle:.4f} V: {frequency / 1e9:.4f} GHz")
        band = min(ringsim.BANDS - 1, band + step) if frequency < TARGET_HZ else max(0, band - step)
        step = max(1, step // 2)

    # vctrl by secant steps
    vctrl, slope, previous = middle, -1.0e9, None
    for index in range(TUNE_STEPS):
        frequency = frequency_at(band, vctrl)
        print(f"* tune band {band} vctrl {vctrl:.4f} V: {frequency / 1e9:.4f} GHz")
        if abs(frequency / TARGET_HZ - 1) < TUNE_TOLERANCE or index == TUNE_STEPS - 1:
            break
        if previous and previous[0] == band and vctrl != previous[1]:
            slope = min(-1e8, (frequency - previous[2]) / (vctrl - previous[1]))
        previous = (band, vctrl, frequency)
        wanted = vctrl + (TARGET_HZ - frequency) / slope
        if wanted < low and vctrl == low:
            band, vctrl = min(ringsim.BANDS - 1, band + 1), middle
        elif wanted > high and vctrl == high:
            band, vctrl = max(0, band - 1), middle
        else:
            vctrl = min(high, max(low, wanted))

    # Settled start of the samples
    state, settled = settle(bench, band, vctrl)
    print(f"* settled band {band} vctrl {vctrl:.4f} V: {settled / 1e9:.4f} GHz")
    if abs(frequency / TARGET_HZ - 1) < TUNE_TOLERANCE <= abs(settled / TARGET_HZ - 1):
        raise measure.MeasureError(f"settled run at {settled / 1e9:.4f} GHz, its reading "
                                   f"{frequency / 1e9:.4f} GHz")
    return band, vctrl, state, settled


def restart_reading(bench, band, vctrl, state, name, seed=None):
    """ph0 frequency of a short run from the settled state.

    The ring holds its period within 0.02% from the first cycle after a
    restart, even with a new vctrl, so only half a cycle is left out.  The
    measured run checks its own frequency in any case.
    """
    period = 1.0 / TARGET_HZ
    stop = RESTART_CYCLES * period
    deck = bench.deck(name, band, vctrl, stop, start=state, seed=seed)
    spice.run(deck, bench.folder, name, end_time=stop)
    data = spice.read_data(bench.folder / f"{name}.dat")
    return frequency_after(data, bench.corner.vdd / 2, 0.5 * period)


def nominal_slope(bench, band, vctrl, state, frequency):
    """Tuning slope in Hz/V at the settled point, from one reading SLOPE_STEP away."""
    low, high = ringsim.window(bench.corner)
    other = vctrl + SLOPE_STEP if vctrl + SLOPE_STEP <= high else vctrl - SLOPE_STEP
    if other < low:
        raise measure.MeasureError("control window too narrow for a slope reading")
    other_frequency = restart_reading(bench, band, other, state, "slope")
    return tuning_slope((vctrl, frequency), (other, other_frequency))


def sample_run(bench, band, vctrl, state, name, seed=None, shifts=None,
               cycles=SAMPLE_CYCLES, measured=MEASURE_CYCLES):
    """Spacings, duties and ph0 frequency of one run from the settled state."""
    period = 1.0 / TARGET_HZ
    stop = cycles * period
    deck = bench.deck(name, band, vctrl, stop, start=state, seed=seed, shifts=shifts)
    spice.run(deck, bench.folder, name, end_time=stop)
    data = spice.read_data(bench.folder / f"{name}.dat")
    start = stop - (measured + 0.5) * period
    level = bench.corner.vdd / 2
    spacings, duties = phase_figures(data, level, start)
    return spacings, duties, frequency_after(data, level, start)


def sample_figures(bench, band, vctrl, state, name, seed=None, shifts=None):
    """Spacings and duties of one run from the settled state, as long as the
    nominal run, so that they compare with the nominal figures."""
    spacings, duties, _ = sample_run(bench, band, vctrl, state, name, seed=seed, shifts=shifts,
                                     cycles=NOMINAL_CYCLES, measured=NOMINAL_MEASURE)
    return spacings, duties


def retuned_sample(bench, band, vctrl, state, slope, seed):
    """One mismatch sample at TARGET_HZ within the tolerance.

    A short reading at the nominal vctrl gives the first step by the nominal
    slope.  Each measured run must itself lie within the tolerance, and one
    that does not takes a further step.  Returns the spacings, duties, vctrl,
    frequency and the number of runs.
    """
    window = ringsim.window(bench.corner)
    frequency = restart_reading(bench, band, vctrl, state, f"sample{seed}_read", seed=seed)
    for step in range(SAMPLE_STEPS):
        if abs(frequency / TARGET_HZ - 1) >= TUNE_TOLERANCE:
            vctrl = retuned_vctrl(vctrl, frequency, slope, window)
        name = f"sample{seed}" if step == 0 else f"sample{seed}_{step}"
        spacings, duties, frequency = sample_run(bench, band, vctrl, state, name, seed=seed)
        if abs(frequency / TARGET_HZ - 1) < TUNE_TOLERANCE:
            return spacings, duties, vctrl, frequency, step + 2
    raise measure.MeasureError(f"sample {seed} still at {frequency / 1e9:.4f} GHz after "
                               f"{SAMPLE_STEPS} measured runs")


def sample_job(args):
    bench, band, vctrl, state, slope, seed = args
    return (seed, *retuned_sample(bench, band, vctrl, state, slope, seed))


def nominal_figures(bench, band, vctrl, state):
    """Converter and buffer power and the slowest 20-80 edge, no mismatch."""
    period = 1.0 / TARGET_HZ
    stop = NOMINAL_CYCLES * period
    spice.run(bench.deck("nominal", band, vctrl, stop, start=state), bench.folder, "nominal",
              end_time=stop)
    data = spice.read_data(bench.folder / "nominal.dat")
    stop = data["time"][-1]
    start = stop - NOMINAL_MEASURE * period
    vdd = bench.corner.vdd
    power = measure.average_power(data["time"], data["i(Vconv)"], vdd, start, stop)
    ring_power = measure.average_power(data["time"], data["i(Vdd)"], vdd, start, stop)
    keep = data["time"] >= start - period
    edges = []
    for k in range(PHASES):
        for trace in (f"v(ph{k})", f"v(tap{k})"):
            for edge in ("rise", "fall"):
                edges.append(transition_ps(data["time"][keep], data[trace][keep],
                                           0.2 * vdd, 0.8 * vdd, edge))
    spacings, duties = phase_figures(data, vdd / 2, stop - (NOMINAL_MEASURE + 0.5) * period)
    return power, ring_power, max(edges), spacings, duties


def write_hand_files(name):
    """The nominal cells in build/decks/NAME, beside corner.spice, for runs by hand."""
    corner = spice.named_corner(name)
    folder = ROOT / "build" / "decks" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SAMPLE).write_text(Bench(corner, folder).sample_text())
    print(f"{folder / SAMPLE}: nominal cells of the phases decks")
    return 0


def main():
    if sys.argv[1:2] == ["--decks"]:
        if len(sys.argv) != 3:
            raise SystemExit("usage: python3 benches/phases.py --decks CORNER")
        return write_hand_files(sys.argv[2])
    corner = spice.corner_from_env()
    folder = spice.run_dir("phases")
    record = spice.start_cpu_record(folder)
    bench = Bench(corner, folder)

    # Band and vctrl for 4.0 GHz
    band, vctrl, state, frequency = tune(bench)
    if abs(frequency / TARGET_HZ - 1) > 0.01:
        raise measure.MeasureError(f"ring tuned to {frequency / 1e9:.4f} GHz, not 4.0 GHz")
    slope = nominal_slope(bench, band, vctrl, state, frequency)
    print(f"* tuning slope {slope / 1e9:.3f} GHz/V")

    power, ring_power, edge, spacings, duties = nominal_figures(bench, band, vctrl, state)
    print(f"* nominal spacing ps: {' '.join(f'{s:.2f}' for s in spacings)}")
    print(f"* nominal duty %: {' '.join(f'{d:.2f}' for d in duties)}")
    print(f"* ring power {ring_power * 1e3:.3f} mW")
    print(f"converter_power_mw = {power * 1e3:.4f}")
    print(f"buffer_edge_ps = {edge:.2f}")

    # Mismatch samples, each retuned
    count = int(float(corner["mismatch_seeds"]))
    jobs = [(bench, band, vctrl, state, slope, SEED_BASE + index) for index in range(count)]
    with concurrent.futures.ProcessPoolExecutor(JOBS) as pool:
        for seed, spacings, duties, sample_vctrl, sample_hz, runs in pool.map(sample_job, jobs):
            print(f"* sample {seed} vctrl {sample_vctrl:.4f} V: {sample_hz / 1e9:.4f} GHz, "
                  f"{runs} runs")
            for value in spacings:
                print(f"spacing_ps = {value:.3f}")
            for value in duties:
                print(f"duty_pct = {value:.3f}")

    spice.print_cpu(record)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError) as error:
        print(f"phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
