#!/usr/bin/env python3
# ==============================================================================
# preset.py   Gain-window counts through the preset sequence
# ==============================================================================

import argparse
import concurrent.futures
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import calibration, deck, measure, preset, ringsim, spice  # noqa: E402

DECK = ROOT / "benches" / "preset" / "preset.cir"

TARGET = 4.0e9
DIVIDE = 16
REF_PERIOD = 1 / calibration.F_REF
WINDOW = calibration.GAIN_CYCLES * REF_PERIOD

# A gain window's first sample is the Gray count taken on the falling
# reference edge 15.5 cycles after the edge that changes psel: the window
# runs once the settle counter reaches 16, and its start sample comes
# through two falling-edge synchroniser stages.
SETTLE = 15.5 * REF_PERIOD
# The pump code's slope terms and division between the high window and the release
PUMP_CODE_CYCLES = 42

# Simulated part of each step.  The rest of a window holds the end value,
# which preset.window_count accepts only when vctrl has stopped moving.
COLD = 60e-9
SEEN = 40e-9
AFTER = 20e-9
SAMPLE = 10e-9
EDGE = 30e-12

# The preset run has no oscillator, so it may take a longer step than the
# ring's 1 ps; a run that stops on the ASAP7 time step is run again shorter
STEPS = ("5p", "2p", spice.MAX_STEP)
WORKERS = 2


def note(text):
    print(f"* {text}", flush=True)


# ------------------------------------------------------------------------------
# Sequence
# ------------------------------------------------------------------------------

def timeline():
    """Times of the sequence as the logic steps it, in simulated time."""
    low = COLD
    low_window = low + SETTLE
    high = low_window + SEEN
    high_window = high + SETTLE
    middle = high_window + SEEN
    release = middle + PUMP_CODE_CYCLES * REF_PERIOD
    return {"low": low, "low_window": low_window, "high": high, "high_window": high_window,
            "middle": middle, "release": release, "stop": release + AFTER}


def preset_deck(times, step):
    """The preset sequence deck at TIMES with a maximum STEP."""
    params = {f"{event}_at": f"{times[event]:.6e}" for event in ("low", "high", "middle", "release")}
    params.update({"stop": f"{times['stop']:.6e}", "width": f"{EDGE / 2.197:.4e}", "step": step})
    return deck.fill(DECK, params)


def preset_run(corner, folder, times):
    """vctrl, C1 and the taps through the sequence, at the longest step that runs."""
    for step in STEPS:
        name = f"preset_{step}"
        try:
            spice.run(preset_deck(times, step), folder, name, end_time=times["stop"])
            return spice.read_data(folder / f"{name}.dat"), step
        except spice.SimulationError as error:
            if step == STEPS[-1]:
                raise
            note(f"preset run at a {step} step failed ({error}); again shorter")


# ------------------------------------------------------------------------------
# Ring at the band that the search keeps
# ------------------------------------------------------------------------------

def ring_curve(corner, folder):
    """Band that the logic keeps for 4.0 GHz and its frequency at the three presets.

    As the logic: a six-step binary search on the count at the middle
    preset, then the bracketing pair, of which the band whose count lies
    nearer the target is kept.
    """
    levels = list(ringsim.presets(corner))
    middle = levels[1]
    counts, middles = {}, {}

    def counted(band):
        if band not in counts:
            middles[band] = ringsim.tuning_curve(corner, folder, band, [middle])[0]
            counts[band] = calibration.count(middles[band], DIVIDE, calibration.SEARCH_CYCLES)
        return counts[band]

    band, bit = ringsim.BANDS // 2, ringsim.BANDS // 2
    while bit:
        if counted(band) > calibration.SEARCH_CYCLES:
            band &= ~bit
        bit >>= 1
        band |= bit
    lower = max([b for b in counts if counts[b] <= calibration.SEARCH_CYCLES] or [0])
    lower = min(lower, ringsim.BANDS - 2)
    pair = (lower, lower + 1)
    for member in pair:
        counted(member)
    kept = calibration.keep({b: calibration.count(middles[b], DIVIDE, calibration.BRACKET_CYCLES) for b in pair},
                            pair)
    frequencies = ringsim.tuning_curve(corner, folder, kept, levels)
    note("band search: " + ", ".join(f"{b} {counts[b]}" for b in sorted(counts)) + f" counts; band {kept} kept")
    return kept, (levels, frequencies)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def settled_value(data, node, end):
    """Mean of NODE over the SAMPLE before END."""
    return measure.window_mean(data["time"], data[node], end - SAMPLE, end)


def figures(data, times, curve):
    time_points = data["time"]
    vctrl = data["v(vctrl)"]
    before = 3 * EDGE
    steps = [("middle_cold", 0.0, times["low"], "v(vpreset1)"),
             ("low", times["low"], times["high"], "v(vpreset0)"),
             ("high", times["high"], times["middle"], "v(vpreset2)"),
             ("middle", times["middle"], times["release"], "v(vpreset1)")]

    # Settling of vctrl and C1 after each change of psel
    taus, offsets, taps = {}, {}, {}
    for name, start, end, tap in steps:
        taps[name] = settled_value(data, tap, end - before)
        for node, vector in (("vctrl", "v(vctrl)"), ("c1", "v(xfilter.vz)")):
            taus[(name, node)] = preset.area_time_constant(time_points, data[vector], max(start, time_points[0]),
                                                           end - before)
            offsets[(name, node)] = settled_value(data, vector, end - before) - taps[name]

    # Counts of the two gain windows, each on the trajectory up to the next change
    counts, ideals = [], []
    for name, window, end in (("low", times["low_window"], times["high"]),
                              ("high", times["high_window"], times["middle"])):
        keep = time_points < end - before
        counts.append(preset.window_count(curve, time_points[keep], vctrl[keep], window, WINDOW, DIVIDE))
        ideals.append(preset.ideal_count(curve, taps[name], DIVIDE, WINDOW))
    errors, worst = preset.count_errors(counts, ideals)

    # Release: C1 against vctrl just before, and the buffer's supply current
    c1_release = settled_value(data, "v(xfilter.vz)", times["release"]) - settled_value(data, "v(vctrl)",
                                                                                       times["release"])
    supply = -data["i(Vdd)"]
    during = measure.window_mean(time_points, supply, times["release"] - SAMPLE, times["release"])
    after = measure.window_mean(time_points, supply, times["stop"] - SAMPLE, times["stop"])
    return {"taus": taus, "offsets": offsets, "taps": taps, "counts": counts, "ideals": ideals,
            "errors": errors, "worst": worst, "c1_release": c1_release, "buffer": during - after,
            "vctrl_release": settled_value(data, "v(vctrl)", times["stop"]) - taps["middle"]}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Preset sequence bench at one corner")
    parser.parse_args()
    started = time.time()
    corner = spice.corner_from_env()
    folder = spice.run_dir("preset")
    record = spice.start_cpu_record(folder)
    spice.corner_file(folder, corner)
    note(f"corner {corner.name}, wire scale {corner.wire_scale:g}, runs in {folder}")
    times = timeline()

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as workers:
        ring = workers.submit(ring_curve, corner, folder)
        run = workers.submit(preset_run, corner, folder, times)
        band, curve = ring.result()
        data, step = run.result()
    levels, frequencies = curve
    note(f"band {band}: " + ", ".join(f"{f / 1e9:.4f} GHz at {v:.4f} V" for v, f in zip(levels, frequencies)))
    note(f"preset run at a {step} maximum step")
    result = figures(data, times, curve)

    for (name, node), tau in result["taus"].items():
        note(f"{name:11s} {node:5s} tau {tau * 1e9:6.2f} ns, settled {result['offsets'][(name, node)] * 1e3:+7.3f} mV "
             f"from the tap ({result['taps'][name]:.4f} V)")
    for label, count, ideal in zip(("low", "high"), result["counts"], result["ideals"]):
        print(f"gain_count_{label} = {count:.3f}")
        print(f"gain_count_{label}_ideal = {ideal:.3f}")
    print(f"gain_count_difference = {result['counts'][0] - result['counts'][1]:.3f}")
    print(f"gain_count_difference_ideal = {result['ideals'][0] - result['ideals'][1]:.3f}")
    for label, error in result["errors"].items():
        print(f"count_error_{label} = {error:+.4f}")
    print(f"count_error = {result['worst']:.4f}")
    print(f"preset_tau_ns = {max(result['taus'].values()) * 1e9:.3f}")
    print(f"vctrl_tap_error_mv = {max(abs(v) for (_, n), v in result['offsets'].items() if n == 'vctrl') * 1e3:.3f}")
    print(f"c1_at_release_mv = {result['c1_release'] * 1e3:+.3f}")
    print(f"vctrl_after_release_mv = {result['vctrl_release'] * 1e3:+.3f}")
    print(f"preset_buffer_ua = {result['buffer'] * 1e6:.1f}")
    print(f"kept_band = {band}")
    spice.print_cpu(record)
    note(f"wall {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, FileNotFoundError, ValueError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
