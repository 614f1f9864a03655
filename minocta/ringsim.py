# ==============================================================================
# ringsim.py   Oscillator runs: tuning curves and band choice
# ==============================================================================
"""Transient runs of the clock generator (ring, converters, phase buffers).

Every run holds one band at one vctrl level.  Its frequency comes from the
rising edges of ph0 in the second half of the run.
"""

import numpy as np

from minocta import measure, spice

BANDS = 32
VLOAD_FRACTION = 0.15
SERIALIZER_LOAD = "10f"

# Cycles of a run at the guessed frequency; the second half is counted
RUN_CYCLES = 7


def window(corner):
    """The control window, 0.20 V to vdd - 0.20 V."""
    return 0.20, corner.vdd - 0.20


def presets(corner):
    """Low, middle and high preset levels, as fractions of vdd."""
    return tuple(fraction * corner.vdd for fraction in (0.32, 0.50, 0.68))


def band_sources(corner, band):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    lines = []
    for bit in range(5):
        level = corner.vdd if (band >> bit) & 1 else 0.0
        lines.append(f"Vband{bit} band{bit} 0 {level:g}")
    return "\n".join(lines)


def clockgen_body(corner, band, vctrl):
    """vctrl, the vload divider, band bits and the clock generator with its loads."""
    loads = "\n".join(f"Cph{k} ph{k} 0 {SERIALIZER_LOAD}" for k in range(8))
    phases = " ".join(f"ph{k}" for k in range(8))
    taps = " ".join(f"tap{k}" for k in range(8))
    return f"""Vvctrl vctrl 0 {vctrl:g}
Rload_top vdd vload 85k
Rload_bottom vload 0 15k
Cload vload 0 1p
{band_sources(corner, band)}
Xclk vctrl vload band4 band3 band2 band1 band0 {phases} {taps} vdd 0 clockgen
{loads}"""


def clockgen_deck(corner, folder, band, vctrl, stop, name):
    """Deck of the clock generator at BAND with vctrl held at VCTRL.

    The eight phases drive the serializer load and the eight taps their own
    wire.  The ring starts from one differential state.  The deck has no
    source with corners: ASAP7 runs can stop with "timestep too small" just
    after a breakpoint.
    """
    vdd = corner.vdd
    # vload starts settled: its divider and decoupling take about 13 ns
    start = {"xclk.r0": vdd, "xclk.r4": 0.0, "xclk.r2": vdd, "xclk.r6": 0.0,
             "vload": VLOAD_FRACTION * vdd}
    initial = " ".join(f"v({node})={value:g}" for node, value in start.items())
    return f"""* clock generator, band {band}, vctrl {vctrl:.4f} V
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
{clockgen_body(corner, band, vctrl)}
.ic {initial}
.tran {spice.MAX_STEP} {stop:.4e} 0 {spice.MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ph0) i(Vdd)
.endc
.end
"""


def settled_frequency(data, corner, stop):
    """Frequency of ph0 over the second half of a run."""
    edges = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
    inside = edges[edges >= stop / 2]
    if inside.size < 3:
        raise measure.MeasureError(f"{inside.size} edges in the second half, no oscillation")
    return measure.mean_frequency(inside)


# Low guesses of the frequency by process, to size the first run of a band
PROCESS_GUESS = {"ss": 0.5, "tt": 0.75, "ff": 1.0}


def rough_frequency(band, corner):
    """A low guess of a band's frequency, to size its first run."""
    scale = PROCESS_GUESS.get(corner.process, 0.5) / (1 + 0.25 * (corner.wire_scale - 1))
    return scale * 9.5e9 / (1 + 4.0 * (BANDS - 1 - band) / (BANDS - 1))


def tuning_curve(corner, folder, band, levels, guess_hz=None):
    """Frequencies of BAND at each vctrl level, in Hz, one run a level.

    Each run is sized from the frequency of the level before (levels rise, so
    frequencies fall).  A run too short for the band is repeated once at
    twice the length.
    """
    guess = guess_hz or rough_frequency(band, corner)
    result = []
    for index, level in enumerate(levels):
        name = f"band{band:02d}_{index}"
        for attempt in range(2):
            stop = RUN_CYCLES / guess * (2 ** attempt)
            deck = clockgen_deck(corner, folder, band, level, stop, name)
            spice.run(deck, folder, name, end_time=stop)
            data = spice.read_data(folder / f"{name}.dat")
            try:
                result.append(settled_frequency(data, corner, stop))
                break
            except measure.MeasureError:
                if attempt:
                    raise
        guess = 0.85 * result[-1]
    return result


def fastest_frequency(corner, folder):
    """Highest frequency of the fastest band (band 31 at the low window end)."""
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
START_TIME = 8e-9
START_OFFSET = 0.002


def start_deck(corner, folder, band, vctrl, mode, name):
    vdd = corner.vdd
    analysis = f".tran {spice.MAX_STEP} {START_TIME:.3e} 0 {spice.MAX_STEP} uic"
    supply = f"{vdd:g}"
    if mode in ("common_mode_high_low", "common_mode_low_high"):
        first_high = mode == "common_mode_high_low"
        levels = {}
        for stage in range(4):
            high = (stage % 2 == 0) == first_high
            level = vdd if high else 0.0
            levels[f"xclk.r{stage}"] = level
            levels[f"xclk.r{stage + 4}"] = level
        levels["xclk.r0"] += -START_OFFSET if first_high else START_OFFSET
        levels["vload"] = VLOAD_FRACTION * vdd
        initial = ".ic " + " ".join(f"v({node})={value:g}" for node, value in levels.items())
    elif mode == "supply_ramp":
        initial = ""
        supply = None
    else:
        raise ValueError(f"unknown start mode {mode}")
    if supply is None:
        # smooth ramp, 10-90% in about 0.3 ns, with no breakpoint
        source = f"Bdd vdd 0 v={vdd:g}*0.5*(1+tanh((time-1n)/0.15n))"
        current = "i(Bdd)"
    else:
        source = f"Vdd vdd 0 {supply}"
        current = "i(Vdd)"
    return f"""* clock generator start-up, band {band}, {mode}
{spice.includes(folder, corner)}
{source}
{clockgen_body(corner, band, vctrl)}
{initial}
{analysis}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ph0) v(xclk.r0) v(xclk.r4) {current}
.endc
.end
"""


def starts(corner, folder, band, vctrl, mode):
    """True if ph0 toggles three times or more in the second half of the run."""
    name = f"start_b{band:02d}_{vctrl * 1000:.0f}mv_{mode}"
    spice.run(start_deck(corner, folder, band, vctrl, mode, name), folder, name,
              end_time=START_TIME)
    data = spice.read_data(folder / f"{name}.dat")
    tail = data["time"] >= START_TIME / 2
    edges = measure.crossings(data["time"][tail], data["v(ph0)"][tail], corner.vdd / 2, "rise")
    return edges.size >= 3


def search_band(corner, folder, target):
    """Band and lock vctrl for TARGET, as the calibration would find them.

    A five-step binary search on the frequency at the middle preset, then the
    two bracketing bands measured over the window and the nearer kept.
    """
    low, high = window(corner)
    preset_low, middle, preset_high = presets(corner)
    levels = [low, preset_low, middle, preset_high, high]
    band, step = 16, 8
    seen = {}
    for _ in range(5):
        seen[band] = tuning_curve(corner, folder, band, [middle])[0]
        if seen[band] < target:
            band = min(BANDS - 1, band + step)
        else:
            band = max(0, band - step)
        step = max(1, step // 2)
    candidates = sorted({band, max(0, band - 1), min(BANDS - 1, band + 1)})
    curves = {b: (levels, tuning_curve(corner, folder, b, levels)) for b in candidates}
    chosen = band_for(curves, target, corner)
    levels, freqs = curves[chosen]
    return chosen, vctrl_for(levels, freqs, target), curves
