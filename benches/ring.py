#!/usr/bin/env python3
# ==============================================================================
# ring.py   Band coverage, overlap and start-up of the oscillator
# ==============================================================================

import concurrent.futures
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from minocta import measure, ringsim, spice  # noqa: E402
from minocta.bands import coverage, least_overlap, band_shape  # noqa: E402


def levels_for(corner):
    low, high = ringsim.window(corner)
    middle = ringsim.presets(corner)[1]
    return [low, middle, high]


def curve_job(args):
    corner, folder, band, levels = args
    return band, ringsim.tuning_curve(corner, folder, band, levels)


def start_job(args):
    corner, folder, band, vctrl, mode = args
    return (band, vctrl, mode), ringsim.starts(corner, folder, band, vctrl, mode)


def workers():
    return max(1, (os.cpu_count() or 1) // 4)


def main():
    corner = spice.corner_from_env()
    folder = spice.run_dir("ring")
    levels = levels_for(corner)

    # Tuning curves of every band
    jobs = [(corner, folder, band, levels) for band in range(ringsim.BANDS)]
    curves = {}
    with concurrent.futures.ProcessPoolExecutor(workers()) as pool:
        for band, freqs in pool.map(curve_job, jobs):
            curves[band] = freqs

    edges = {band: (min(f), max(f)) for band, f in curves.items()}
    low, high = coverage(edges, 4.0e9)
    print(f"cover_low_ghz = {low / 1e9:.4f}")
    print(f"cover_high_ghz = {high / 1e9:.4f}")
    print(f"band_overlap_pct = {least_overlap(edges):.2f}")
    for band in range(ringsim.BANDS):
        shape = band_shape(levels, curves[band], middle_index=1)
        freqs = " ".join(f"{f / 1e9:.3f}" for f in curves[band])
        print(f"* band {band:2d} GHz at {', '.join(f'{v:.3f}' for v in levels)} V: {freqs}")
        print(f"band{band:02d}_gain_ratio = {shape['gain_ratio']:.3f}")
        print(f"band{band:02d}_reach_above_pct = {shape['reach_above_pct']:.2f}")
        print(f"band{band:02d}_reach_below_pct = {shape['reach_below_pct']:.2f}")

    # Start-up from both common-mode states and from a supply ramp
    preset_low, _, preset_high = ringsim.presets(corner)
    jobs = [(corner, folder, band, vctrl, mode)
            for band in (0, ringsim.BANDS - 1)
            for vctrl in (preset_low, preset_high)
            for mode in ringsim.START_MODES]
    failures = 0
    with concurrent.futures.ProcessPoolExecutor(workers()) as pool:
        for (band, vctrl, mode), ok in pool.map(start_job, jobs):
            print(f"* start band {band} vctrl {vctrl:.3f} from {mode}: "
                  f"{'oscillates' if ok else 'NO OSCILLATION'}")
            failures += 0 if ok else 1
    print(f"start_failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
