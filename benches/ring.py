#!/usr/bin/env python3
# ==============================================================================
# ring.py   Band coverage, overlap and start-up of the oscillator
# ==============================================================================

import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from minocta import measure, ringsim, spice  # noqa: E402
from minocta.bands import band_shape, coverage, least_overlap  # noqa: E402

TARGET = 4.0e9
ANCHORS = (63, 42, 21, 0)
# Bands in one stepped run, and the margins on the period guesses
CHUNK = 11
GUESS_MARGIN = 1.03
RETRY_MARGIN = 1.1
# The runs leave out the phase buffers and their loads, which are 40% of the
# devices and move no band by more than 0.03%
BUFFERS = False
# Hold after a band change that switches in a bank capacitor larger than the
# half unit, in periods.  Its stored charge kicks the ring, which needs about
# 1.5 periods to come within 0.02% of its frequency.
SWITCHED_IN_HOLD = 1.0


def workers():
    if "MINOCTA_JOBS" in os.environ:
        return max(1, int(os.environ["MINOCTA_JOBS"]))
    return max(1, (os.cpu_count() or 1) // 4)


def curve_job(args):
    corner, folder, bands, levels, periods, name = args
    points, readings = ringsim.stepped_readings(corner, folder, bands, levels, periods, name,
                                                BUFFERS, band_hold)
    return judged(points, readings, periods)


def start_job(args):
    corner, folder, band, vctrl, mode, frequency = args
    ok = ringsim.starts(corner, folder, band, vctrl, mode, frequency)
    return (band, vctrl, mode), ok


def band_hold(previous, band):
    """Extra hold after the change from band PREVIOUS to BAND, in periods.

    A band bit that falls switches its capacitor in.
    """
    before, after = ringsim.band_bits(previous), ringsim.band_bits(band)
    if any(old and not new for old, new in zip(before[1:], after[1:])):
        return SWITCHED_IN_HOLD
    return ringsim.BAND_HOLD


def judged(points, readings, periods):
    """Curves of the bands whose every reading settled, and new guesses for the others.

    A reading has settled when it starts SETTLE_FRACTION of its own measured
    period or more after its step, so a period guess that was too short
    fails the band even when the phase intervals agree.  Returns the
    curves, the retry guesses as band -> periods, and the errors.
    """
    frequencies = {band: [None] * len(guesses) for band, guesses in periods.items()}
    errors = {}
    step = 0.0
    for (band, index, start, end), reading in zip(points, readings):
        if isinstance(reading, measure.MeasureError):
            errors.setdefault(band, str(reading))
        else:
            frequencies[band][index] = reading
            if (start - step) * reading < ringsim.SETTLE_FRACTION:
                errors.setdefault(band, f"band {band}: reading {index} settled for less than "
                                        f"{ringsim.SETTLE_FRACTION} of its period")
        step = end
    curves = {band: freqs for band, freqs in frequencies.items() if band not in errors}
    retries = {band: [RETRY_MARGIN / f if f else 2 * guess
                      for f, guess in zip(frequencies[band], periods[band])]
               for band in errors}
    return curves, retries, errors


def measured(jobs, pool):
    """Tuning curves of the bands in JOBS, with one retry of each band that failed.

    A band is retried alone, at its measured periods where it has them and
    twice its guess where it has none.
    """
    curves, retries = {}, {}
    for done, again, _ in pool.map(curve_job, jobs):
        curves.update(done)
        retries.update(again)
    if not retries:
        return curves

    corner, folder, _, levels, _, _ = jobs[0]
    print(f"* retried bands: {' '.join(str(band) for band in sorted(retries))}")
    jobs = [(corner, folder, [band], levels, {band: periods}, f"retry{band:02d}")
            for band, periods in retries.items()]
    for done, _, errors in pool.map(curve_job, jobs):
        if errors:
            raise measure.MeasureError("; ".join(errors.values()))
        curves.update(done)
    return curves


def guessed_periods(anchors, band):
    """Period guesses of BAND at each level, from a polynomial in the band code through the anchors.

    The period is convex in the band code, so a straight line between three
    anchors overestimates it by up to 20%.  A cubic through four anchors
    stays within 2%.
    """
    codes = sorted(anchors)
    periods = np.array([[1.0 / f for f in anchors[code]] for code in codes])
    guesses = []
    for index in range(periods.shape[1]):
        fit = np.polyfit(codes, periods[:, index], len(codes) - 1)
        guess = max(float(np.polyval(fit, band)), periods[:, index].min())
        guesses.append(GUESS_MARGIN * guess)
    return guesses


def measure_curves(corner, folder, levels, pool):
    """Tuning curves of every band: anchor bands first, then the rest in chunks."""
    jobs = []
    for band in ANCHORS:
        periods = {band: [1.0 / ringsim.rough_frequency(band, corner)] * len(levels)}
        jobs.append((corner, folder, [band], levels, periods, f"anchor{band:02d}"))
    curves = measured(jobs, pool)

    # Falling codes switch in one capacitor at each change.  The slowest
    # chunk runs first.
    rest = [band for band in reversed(range(ringsim.BANDS)) if band not in curves]
    jobs = []
    for first in range(0, len(rest), CHUNK):
        bands = rest[first:first + CHUNK]
        periods = {band: guessed_periods(curves, band) for band in bands}
        jobs.append((corner, folder, bands, levels, periods, f"bands{bands[0]:02d}"))
    curves.update(measured(list(reversed(jobs)), pool))
    return curves


def preset_figures(curves, corner):
    """Least overlap between the low and high presets, and the largest step at the middle.

    The step is the frequency change from one band to the next at the middle
    preset, in % of the narrower of the two bands' spans between the presets.
    """
    edges = {band: (freqs[3], freqs[1]) for band, freqs in curves.items()}
    overlap = least_overlap(edges)
    worst = 0.0
    for band in range(ringsim.BANDS - 1):
        span = min(edges[band][1] - edges[band][0], edges[band + 1][1] - edges[band + 1][0])
        step = abs(curves[band + 1][2] - curves[band][2])
        worst = max(worst, 100.0 * step / span)
    return overlap, worst


def lock_point(curves, levels, corner):
    """Band and vctrl that the calibration picks for 4.0 GHz."""
    table = {band: (levels, freqs) for band, freqs in curves.items()}
    band = ringsim.band_for(table, TARGET, corner)
    return band, ringsim.vctrl_for(levels, curves[band], TARGET)


def main():
    corner = spice.corner_from_env()
    folder = spice.run_dir("ring")
    record = spice.start_cpu_record(folder)
    levels = ringsim.levels_for(corner)

    # Tuning curves of every band
    with concurrent.futures.ProcessPoolExecutor(workers()) as pool:
        curves = measure_curves(corner, folder, levels, pool)
    missing = [band for band in range(ringsim.BANDS) if band not in curves]
    if missing:
        raise measure.MeasureError(f"no tuning curve for bands {missing}")

    edges = {band: (min(f), max(f)) for band, f in curves.items()}
    low, high = coverage(edges, TARGET)
    print(f"cover_low_ghz = {low / 1e9:.4f}")
    print(f"cover_high_ghz = {high / 1e9:.4f}")
    print(f"band_overlap_pct = {least_overlap(edges):.2f}")
    overlap, step = preset_figures(curves, corner)
    print(f"preset_overlap_pct = {overlap:.2f}")
    print(f"middle_step_pct = {step:.2f}")

    lock_band, lock_vctrl = lock_point(curves, levels, corner)
    window_low, window_high = ringsim.window(corner)
    quarter = (window_high - window_low) / 4
    inside = window_low + quarter <= lock_vctrl <= window_high - quarter
    print(f"* 4.0 GHz: band {lock_band}, vctrl {lock_vctrl:.4f} V, "
          f"{'inside' if inside else 'OUTSIDE'} the middle half of the window")
    print(f"lock_band = {lock_band}")
    print(f"lock_vctrl = {lock_vctrl:.4f}")
    print(f"lock_middle_half = {int(inside)}")

    ratios = []
    volts = ", ".join(f"{v:.3f}" for v in levels)
    for band in range(ringsim.BANDS):
        shape = band_shape(levels, curves[band], middle_index=2)
        ratios.append(shape["gain_ratio"])
        freqs = " ".join(f"{f / 1e9:.4f}" for f in curves[band])
        print(f"* band {band:2d} GHz at {volts} V: {freqs}")
        print(f"band{band:02d}_gain_ratio = {shape['gain_ratio']:.3f}")
        print(f"band{band:02d}_reach_above_pct = {shape['reach_above_pct']:.2f}")
        print(f"band{band:02d}_reach_below_pct = {shape['reach_below_pct']:.2f}")
    print(f"gain_ratio_max = {max(ratios):.3f}")
    summary = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd,
               "temp": corner.temp, "wire_scale": corner.wire_scale, "levels_v": levels,
               "bands_hz": {str(band): [float(f) for f in curves[band]] for band in range(ringsim.BANDS)},
               "lock": {"band": lock_band, "vctrl_v": lock_vctrl}}
    (folder / "tuning_curves.json").write_text(json.dumps(summary, indent=1) + "\n")

    # Start-up from both common-mode states and from a supply ramp
    jobs = []
    for band in (0, ringsim.BANDS - 1):
        for index in (1, 3):
            for mode in ringsim.START_MODES:
                jobs.append((corner, folder, band, levels[index], mode, curves[band][index]))
    failures = 0
    with concurrent.futures.ProcessPoolExecutor(workers()) as pool:
        for (band, vctrl, mode), ok in pool.map(start_job, jobs):
            print(f"* start band {band} vctrl {vctrl:.3f} from {mode}: "
                  f"{'oscillates' if ok else 'NO OSCILLATION'}")
            failures += 0 if ok else 1
    print(f"start_failures = {failures}")

    spice.print_cpu(record)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
