# ==============================================================================
# ringsim.py   Oscillator runs: tuning curves and band choice
# ==============================================================================
"""Transient runs of the clock generator (ring, converters, phase buffers).

One run holds a sequence of bands, each stepped through a list of vctrl
levels.  The ring settles within half a cycle of a step, so each
level is held for about one and a quarter cycles, and its frequency is read
from the rising edges of the eight phases over the last half cycle.
The decks are those of benches/ring, each run's values and steps set here.
"""

import pathlib

import numpy as np

from minocta import deck, measure, spice

DECKS = deck.DECKS / "ring"
UNBUFFERED = DECKS / "clockgen_unbuffered.sp"

BANDS = 64
BAND_BITS = 6
SERIALIZER_LOAD = "10f"
PHASES = 8

# Hold of each level in periods: settle 5/8, then the reading of 4/8 and its first edge
LEVEL_HOLD = 1.25
SETTLE_FRACTION = 0.625
# Extra hold after the run starts and after a band change, in periods
START_HOLD = 1.5
BAND_HOLD = 0.5
# Step edges of the band and vctrl sources: smooth, so the run has no breakpoint
EDGE = 3e-12
# Largest spread of the four phase intervals of one reading
INTERVAL_SPREAD = 0.01
# Zero-volt source between the vctrl driver and vctrl, for the charge drawn
SENSE = "vsense_vctrl"
SENSED = f"i({SENSE})"


def window(corner):
    """The control window, 0.20 V to vdd - 0.20 V."""
    return 0.20, corner.vdd - 0.20


def presets(corner):
    """Low, middle and high preset levels, as fractions of vdd."""
    return tuple(fraction * corner.vdd for fraction in (0.32, 0.50, 0.68))


def levels_for(corner):
    """Window ends and the three presets, rising."""
    low, high = window(corner)
    return [low, *presets(corner), high]


def band_bits(band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    return [(band >> bit) & 1 for bit in range(BAND_BITS)]


def band_sources(corner, band):
    lines = []
    for bit, value in enumerate(band_bits(band)):
        level = corner.vdd if value else 0.0
        lines.append(f"Vband{bit} band{bit} 0 {level:g}")
    return "\n".join(lines)


def stepped(initial, steps, width=EDGE):
    """Expression that starts at INITIAL and moves to each (time, level) of STEPS.

    Each move is a tanh edge of WIDTH, because ASAP7 runs can stop with
    "timestep too small" just after the breakpoint of a PWL corner.
    """
    terms = [f"{initial:.6g}"]
    level = initial
    for time, target in steps:
        if target != level:
            terms.append(f"{target - level:+.6g}*0.5*(1+tanh((time-{time:.6e})/{width:.3e}))")
        level = target
    return "".join(terms)


def stepped_source(name, node, steps):
    """B source through the (time, value) STEPS, the first at time zero."""
    return f"B{name} {node} 0 v=" + stepped(steps[0][1], steps[1:])


def sensed_source(level):
    """vctrl driven from LEVEL (volts or an expression of time) through the sense source."""
    if isinstance(level, str):
        driver = f"Bvctrl vctrl_source 0 v={level}"
    else:
        driver = f"Vvctrl vctrl_source 0 {level:.6g}"
    return f"{driver}\n{SENSE} vctrl_source vctrl 0"


def clockgen_load(band_lines, vctrl_line):
    """Band bits, vctrl and the clock generator with its serializer loads."""
    outputs = " ".join(output_nodes())
    bits = " ".join(f"band{bit}" for bit in reversed(range(BAND_BITS)))
    loads = "\n".join(f"Cph{k} ph{k} 0 {SERIALIZER_LOAD}" for k in range(PHASES))
    taps = " ".join(f"tap{k}" for k in range(PHASES))
    return f"""{vctrl_line}
{band_lines}
Xclk vctrl {bits} {outputs} {taps} vdd 0 clockgen
{loads}"""


def output_nodes(buffers=True):
    """The eight phase nodes a run reads: buffer outputs, or converter outputs."""
    return [f"{'ph' if buffers else 'd'}{k}" for k in range(PHASES)]


# ------------------------------------------------------------------------------
# Clock generator without its phase buffers
# ------------------------------------------------------------------------------

def unbuffered_subckt(path=None):
    """The clockgen subckt from the netlist build, with its phase buffers left out.

    Each port ph k becomes the converter output that fed its buffer, and the
    tap ports go.  The ring, the converters and every wire capacitor stay.
    The decks of benches/ring include it written out as clockgen_unbuffered.sp.
    """
    path = path or spice.SPICE_BUILD / "clockgen.sp"
    if not path.exists():
        raise spice.SimulationError(f"no clock generator netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    header, body, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and words[1].lower() == "clockgen":
            header, inside = words, True
        elif inside and words and words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if header is None or inside:
        raise spice.SimulationError(f"{path}: no whole clockgen subckt")

    driver = {}
    kept = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "phase_buffer":
            driver[words[2]] = words[1]
        else:
            kept.append(line)
    ports = []
    for port in header[2:]:
        if port.startswith("tap"):
            continue
        if port.startswith("ph"):
            if port not in driver:
                raise spice.SimulationError(f"{path}: no phase buffer drives {port}")
            port = driver[port]
        ports.append(port)
    if len(ports) != len(header) - 2 - 2 * PHASES + PHASES:
        raise spice.SimulationError(f"{path}: clockgen ports not as expected: {header[2:]}")
    return "\n".join([".subckt clockgen_unbuffered " + " ".join(ports), *kept, ".ends"])


def clockgen_body(corner, band, vctrl):
    """Fixed band and vctrl, and the clock generator with its loads."""
    return clockgen_load(band_sources(corner, band), f"Vvctrl vctrl 0 {vctrl:g}")


RING_START = {"xclk.r0": 1.0, "xclk.r4": 0.0, "xclk.r2": 1.0, "xclk.r6": 0.0}


def ring_start(corner):
    """.ic of one differential state of the ring, as fractions of vdd."""
    return ".ic " + " ".join(f"v({node})={value * corner.vdd:g}" for node, value in RING_START.items())


# ------------------------------------------------------------------------------
# Stepped runs
# ------------------------------------------------------------------------------

def schedule(bands, levels, periods, band_hold=None):
    """Time plan of a stepped run.

    BANDS are run in order; each band steps through LEVELS, rising for the
    first band and in the other direction for the next, so a band change
    never moves vctrl.  PERIODS maps band -> period guess at each level.
    A band_hold function, when given, returns the extra hold after the
    change from one band to the next, in periods; the hold is BAND_HOLD
    otherwise.
    Returns the points as (band, level index, read start, hold end) and the
    stop time.
    """
    points = []
    time = 0.0
    for position, band in enumerate(bands):
        order = range(len(levels)) if position % 2 == 0 else reversed(range(len(levels)))
        for step, index in enumerate(order):
            period = periods[band][index]
            hold = LEVEL_HOLD * period
            if step == 0 and position == 0:
                hold += START_HOLD * period
            elif step == 0:
                hold += (band_hold(bands[position - 1], band) if band_hold else BAND_HOLD) * period
            start = time + hold - (LEVEL_HOLD - SETTLE_FRACTION) * period
            points.append((band, index, start, time + hold))
            time += hold
    return points, time


def stepped_deck(corner, folder, bands, levels, points, stop, name, buffers=True, sense=False):
    """Deck of a stepped run, with its steps written to FOLDER.

    Without BUFFERS the deck is stepped_unbuffered.cir.  SENSE drives vctrl
    through the sense source and writes its current after the phases.
    """
    if sense and not buffers:
        raise ValueError("the unbuffered clock generator has no sensed run")
    vdd = corner.vdd
    vctrl_steps, bit_steps = [], [[] for _ in range(BAND_BITS)]
    begin = 0.0
    for band, index, _, end in points:
        vctrl_steps.append((begin, levels[index]))
        for bit, value in enumerate(band_bits(band)):
            bit_steps[bit].append((begin, value * vdd))
        begin = end
    band_lines = "\n".join(stepped_source(f"band{bit}", f"band{bit}", steps)
                           for bit, steps in enumerate(bit_steps))
    if sense:
        vctrl_line = sensed_source(stepped(vctrl_steps[0][1], vctrl_steps[1:]))
    else:
        vctrl_line = stepped_source("vctrl", "vctrl", vctrl_steps)

    folder = pathlib.Path(folder)
    spice.corner_file(folder, corner)
    steps = folder / f"{name}_steps.sp"
    steps.write_text(f"* {name}: bands {' '.join(str(b) for b in bands)}\n{vctrl_line}\n{band_lines}\n")
    params = {"stop": f"{stop:.4e}"}
    files = {"steps.sp": steps.name}
    if buffers:
        params["sense"] = int(sense)
        return deck.fill(DECKS / "stepped.cir", params, files)
    files["clockgen_unbuffered.sp"] = UNBUFFERED
    return deck.fill(DECKS / "stepped_unbuffered.cir", params, files)


def phase_frequency(time, phases, vdd, start, end):
    """Frequency from the rising edges of the eight phases between START and END.

    The first five edges after START must come from five successive phases
    (ph k to ph k+4, modulo eight), whose four intervals are each an eighth
    of the period in a settled ring.  Their spread must stay within
    INTERVAL_SPREAD of the mean.
    """
    if len(phases) != PHASES:
        raise measure.MeasureError(f"need {PHASES} phases, got {len(phases)}")
    edges = []
    for index, wave in enumerate(phases):
        for edge in measure.crossings(time, wave, vdd / 2, "rise"):
            if start <= edge <= end:
                edges.append((edge, index))
    edges.sort()
    if len(edges) < 5:
        raise measure.MeasureError(f"{len(edges)} phase edges between {start:.4g} and {end:.4g} s")
    first = edges[:5]
    order = [index for _, index in first]
    if any((later - earlier) % PHASES != 1 for earlier, later in zip(order, order[1:])):
        raise measure.MeasureError(f"phases out of order: {order}")
    intervals = np.diff([edge for edge, _ in first])
    mean = intervals.mean()
    if mean <= 0 or (intervals.max() - intervals.min()) > INTERVAL_SPREAD * mean:
        raise measure.MeasureError(f"phase intervals not settled: {intervals}")
    return 1.0 / (PHASES * mean)


def stepped_readings(corner, folder, bands, levels, periods, name, buffers=True, band_hold=None,
                     urgent=False, sense=False):
    """One stepped run of BANDS at LEVELS.

    Returns the schedule's points and the reading at each, a frequency in Hz
    or the MeasureError that the reading gave.  With SENSE, the run's data,
    which holds the vctrl source's current, is returned third.
    """
    points, stop = schedule(bands, levels, periods, band_hold)
    deck = stepped_deck(corner, folder, bands, levels, points, stop, name, buffers, sense)
    spice.run(deck, folder, name, end_time=stop, urgent=urgent)
    data = spice.read_data(folder / f"{name}.dat")
    phases = [data[f"v({node})"] for node in output_nodes(buffers)]
    readings = []
    for band, index, start, end in points:
        try:
            readings.append(phase_frequency(data["time"], phases, corner.vdd, start, end))
        except measure.MeasureError as error:
            readings.append(measure.MeasureError(f"{name}, band {band}, vctrl {levels[index]:.3f} V: {error}"))
    if sense:
        return points, readings, data
    return points, readings


def stepped_run(corner, folder, bands, levels, periods, name, buffers=True, urgent=False, sense=False):
    """Frequencies of BANDS at LEVELS from one run, as band -> list in Hz.

    With SENSE, the schedule's points and the run's data are returned too.
    """
    found = stepped_readings(corner, folder, bands, levels, periods, name, buffers, urgent=urgent, sense=sense)
    points, readings = found[:2]
    result = {band: [None] * len(levels) for band in bands}
    for (band, index, _, _), reading in zip(points, readings):
        if isinstance(reading, measure.MeasureError):
            raise reading
        result[band][index] = reading
    if sense:
        return result, points, found[2]
    return result


# Low guesses of the frequency by process, to size the first run of a band
PROCESS_GUESS = {"ss": 0.5, "tt": 0.8, "ff": 1.1}


def rough_frequency(band, corner):
    """A low guess of a band's frequency, to size its first run."""
    scale = PROCESS_GUESS.get(corner.process, 0.5) / (1 + 0.1 * (corner.wire_scale - 1))
    return scale * 7.0e9 / (1 + 3.6 * (BANDS - 1 - band) / (BANDS - 1))


def tuning_curves(corner, folder, bands, levels, periods, name, urgent=False, sense=False):
    """Frequencies of BANDS at LEVELS, with one longer retry of the whole run.

    PERIODS gives the period guess of each band at each level; a guess that
    is too short leaves no settled reading, and the retry doubles it.  SENSE
    is as for stepped_run.
    """
    try:
        return stepped_run(corner, folder, bands, levels, periods, name, urgent=urgent, sense=sense)
    except measure.MeasureError:
        longer = {band: [2 * p for p in periods[band]] for band in bands}
        return stepped_run(corner, folder, bands, levels, longer, f"{name}_long", urgent=urgent, sense=sense)


def tuning_curve(corner, folder, band, levels, guess_hz=None, urgent=False, sense=False):
    """Frequencies of BAND at each vctrl level, in Hz, from one run.

    With SENSE, the schedule's points and the run's data come second and third.
    """
    guess = guess_hz or rough_frequency(band, corner)
    periods = {band: [1.0 / guess] * len(levels)}
    name = f"band{band:02d}_{len(levels)}l_{int(levels[0] * 1e4)}"
    found = tuning_curves(corner, folder, [band], list(levels), periods, name, urgent, sense)
    if sense:
        return found[0][band], found[1], found[2]
    return found[band]


def fastest_frequency(corner, folder):
    """Highest frequency of the fastest band (band 63 at the low window end)."""
    low, _ = window(corner)
    return tuning_curve(corner, folder, BANDS - 1, [low])[0]


def segment_frequencies(time, diff, windows):
    """Frequency in each (start, end) window from rising zero crossings of DIFF.

    A window needs two crossings, one whole period, to count.
    """
    edges = measure.crossings(time, diff, 0.0, "rise")
    freqs = []
    for start, end in windows:
        if not start < end:
            raise measure.MeasureError(f"window {start:.4g}..{end:.4g} s is empty")
        inside = edges[(edges >= start) & (edges <= end)]
        if inside.size < 2:
            raise measure.MeasureError(f"{inside.size} edges in {start * 1e9:.3f}..{end * 1e9:.3f} ns")
        freqs.append(measure.mean_frequency(inside))
    return freqs


def band_for(curves, target, corner):
    """The band whose frequency at the middle preset lies nearest TARGET.

    CURVES maps band -> (levels, frequencies); only bands whose window
    brackets the target count.
    """
    middle = presets(corner)[1]
    best = None
    for band, (levels, freqs) in curves.items():
        if not min(freqs) <= target <= max(freqs):
            continue
        at_middle = float(np.interp(middle, levels, freqs))
        distance = abs(np.log(at_middle / target))
        if best is None or distance < best[1]:
            best = (band, distance)
    if best is None:
        raise measure.MeasureError(f"no band brackets {target / 1e9:.3f} GHz")
    return best[0]


def vctrl_for(levels, freqs, target):
    """vctrl that gives TARGET on a monotonic falling tuning curve."""
    order = np.argsort(freqs)
    freqs = np.asarray(freqs)[order]
    levels = np.asarray(levels)[order]
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError("target outside the tuning curve")
    return float(np.interp(target, freqs, levels))


# Start-up cases: the two common-mode states of the ring (both outputs of a
# stage equal, alternating high and low along the ring), and the supply
# ramped from zero.  A common-mode state gets a 2 mV differential offset on
# the first stage, as noise would, so that only a stable latch stays put.
START_MODES = ("common_mode_high_low", "common_mode_low_high", "supply_ramp")
START_SETTLE = 2.0e-9
START_PERIODS = 4
START_OFFSET = 0.002
# A start counts when the tail runs within this fraction of the tuning curve
START_TOLERANCE = 0.05


def start_time(frequency):
    return START_SETTLE + START_PERIODS / frequency


def start_deck(corner, folder, band, vctrl, mode, stop, name):
    """Deck of a start-up run of the clock generator without its phase buffers."""
    params = {"stop": f"{stop:.4e}", "vctrl": f"{vctrl:g}"}
    params.update({f"bit{bit}": value for bit, value in enumerate(band_bits(band))})
    if mode in ("common_mode_high_low", "common_mode_low_high"):
        first_high = mode == "common_mode_high_low"
        params["even"] = f"{corner.vdd if first_high else 0.0:g}"
        params["odd"] = f"{0.0 if first_high else corner.vdd:g}"
        params["offset"] = f"{-START_OFFSET if first_high else START_OFFSET:g}"
        path = DECKS / "start.cir"
    elif mode == "supply_ramp":
        path = DECKS / "start_ramp.cir"
    else:
        raise ValueError(f"unknown start mode {mode}")
    spice.corner_file(folder, corner)
    return deck.fill(path, params, {"clockgen_unbuffered.sp": UNBUFFERED})


def started(time, ph0, vdd, stop, frequency):
    """True if ph0 runs at FREQUENCY at the end of the run.

    The last START_PERIODS periods must hold three rising edges or more, and
    the last three must give a frequency within START_TOLERANCE of the
    tuning curve's.
    """
    tail = time >= stop - START_PERIODS / frequency
    edges = measure.crossings(time[tail], ph0[tail], vdd / 2, "rise")
    if edges.size < 3:
        return False
    return abs(measure.mean_frequency(edges[-3:]) / frequency - 1) <= START_TOLERANCE


def starts(corner, folder, band, vctrl, mode, frequency):
    """True if the clock generator at BAND and VCTRL starts from MODE.

    FREQUENCY is the band's frequency at VCTRL from its tuning curve.
    """
    name = f"start_b{band:02d}_{vctrl * 1000:.0f}mv_{mode}"
    stop = start_time(frequency)
    spice.run(start_deck(corner, folder, band, vctrl, mode, stop, name), folder, name, end_time=stop)
    data = spice.read_data(folder / f"{name}.dat")
    wave = data[f"v({output_nodes(buffers=False)[0]})"]
    return started(data["time"], wave, corner.vdd, stop, frequency)
