#!/usr/bin/env python3
# ==============================================================================
# phases_sensitivity.py   Spacing and duty sensitivity to each device
# ==============================================================================
"""One device at a time gets a one-sigma threshold shift in one instance of its
cell, on the phases bench's deck and settled state at 4.0 GHz.  The eightfold
symmetry of the clock generator carries each result to the other instances.
"""

import argparse
import importlib.util
import pathlib
import re
import statistics
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import measure, spice  # noqa: E402

spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# Each instance shifts the phase index of its effect by its offset.
GROUPS = {
    "ring_cell":    ("ring_cell",    "xring.xstage1", [0, 1, 2, 3]),
    "dts":          ("dts",          "xdts0",         list(range(8))),
    "phase_buffer": ("phase_buffer", "xout0",         list(range(8))),
    "tap_buffer":   ("phase_buffer", "xtap0",         list(range(8))),
}
SAMPLES = 30


# ------------------------------------------------------------------------------
# Variance shares
# ------------------------------------------------------------------------------

def row_variances(moves, offsets):
    """Variance of each phase index from one device in every instance.

    MOVES holds the change of each phase index for a one-sigma shift in the
    instance at offset 0.  An instance at offset k moves index i + k as the
    first moves index i.
    """
    moves = np.asarray(moves, dtype=float)
    if moves.ndim != 1 or moves.size != phases.PHASES or not np.all(np.isfinite(moves)):
        raise measure.MeasureError(f"need {phases.PHASES} finite moves, got {moves!r}")
    if not offsets:
        raise measure.MeasureError("a cell without instances")
    return sum(np.roll(moves, offset) ** 2 for offset in offsets)


def shares(entries):
    """Variance share of each device, largest first.

    ENTRIES maps a device name to (spacing moves, duty moves, offsets).
    Returns the rows as (name, spacing sigma, spacing share, duty sigma,
    duty share) and the worst-index sigma of spacing and duty.  A device's
    sigma is the root sum of squares over its instances at the worst index.
    """
    if not entries:
        raise measure.MeasureError("no devices")
    spacing = {name: row_variances(s, offsets) for name, (s, _, offsets) in entries.items()}
    duty = {name: row_variances(d, offsets) for name, (_, d, offsets) in entries.items()}
    spacing_total = sum(spacing.values())
    duty_total = sum(duty.values())
    worst_spacing = int(np.argmax(spacing_total))
    worst_duty = int(np.argmax(duty_total))
    spacing_worst = spacing_total[worst_spacing]
    duty_worst = duty_total[worst_duty]
    rows = []
    for name in entries:
        s = spacing[name][worst_spacing]
        d = duty[name][worst_duty]
        rows.append((name, np.sqrt(s), s / spacing_worst if spacing_worst else 0.0,
                     np.sqrt(d), d / duty_worst if duty_worst else 0.0))
    rows.sort(key=lambda row: -(row[2] + row[4]))
    return rows, float(np.sqrt(spacing_worst)), float(np.sqrt(duty_worst))


def extreme_factor(count):
    """Median of the largest |z| among COUNT normal draws."""
    if count < 1:
        raise measure.MeasureError("need at least one draw")
    return statistics.NormalDist().inv_cdf((1 + 0.5 ** (1 / count)) / 2)


def predicted_range(nominal, sigma, factor):
    """Lowest and highest value expected over the samples."""
    nominal = np.asarray(nominal, dtype=float)
    if nominal.size == 0 or sigma < 0:
        raise measure.MeasureError("need nominal values and a sigma of at least zero")
    return float(np.min(nominal) - factor * sigma), float(np.max(nominal) + factor * sigma)


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def bench_samples(text):
    """Spacings and duties of each sample in a phases bench log."""
    samples = []
    for line in text.splitlines():
        if line.startswith("* sample "):
            samples.append(([], []))
            continue
        if not line.startswith(("spacing_ps", "duty_pct")):
            continue
        match = re.fullmatch(r"(spacing_ps|duty_pct) = (\S+)", line.strip())
        if not match:
            raise measure.MeasureError(f"unparsed figure: {line}")
        if not samples:
            raise measure.MeasureError(f"figure before the first sample: {line}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise measure.MeasureError(f"unparsed figure: {line}") from None
        samples[-1][0 if match.group(1) == "spacing_ps" else 1].append(value)
    if not samples:
        raise measure.MeasureError("no samples in the bench log")
    for spacings, duties in samples:
        if len(spacings) != phases.PHASES or len(duties) != phases.PHASES:
            raise measure.MeasureError(f"a sample with {len(spacings)} spacings and {len(duties)} duties")
    return np.array([s for s, _ in samples]), np.array([d for _, d in samples])


def spread(values):
    """Standard deviation about each index's own mean, then the range."""
    values = np.asarray(values, dtype=float)
    centred = values - values.mean(axis=0)
    return float(np.sqrt(np.mean(centred ** 2))), float(values.min()), float(values.max())


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def devices(library, cell):
    """Name and fin count of every device of CELL, in netlist order."""
    if cell not in library:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlists")
    found = [(line.split()[0].lower(), phases.fins(line))
             for line in library[cell].body if line[0].lower() == "n"]
    if not found:
        raise spice.SimulationError(f"no devices in {cell}")
    return found


def measure_group(bench, tuned, nominal, group):
    cell, instance, offsets = GROUPS[group]
    band, vctrl, state = tuned
    sigma = float(bench.corner["sigma_vt_1fin"])
    entries = {}
    for device, nfin in devices(bench.library, cell):
        path = f"{instance}.{device}"
        spacings, duties = phases.sample_figures(bench, band, vctrl, state, f"shift_{group}_{device}",
                                                 shifts={path: sigma / np.sqrt(nfin)})
        spacing_moves = np.subtract(spacings, nominal[0])
        duty_moves = np.subtract(duties, nominal[1])
        print(f"* {group} {device} nfin {nfin:g}: spacing ps "
              f"{' '.join(f'{v:+.3f}' for v in spacing_moves)} duty % "
              f"{' '.join(f'{v:+.3f}' for v in duty_moves)}", flush=True)
        entries[f"{group}.{device}"] = (spacing_moves, duty_moves, offsets)
    return entries


def report(entries, nominal, bench_log):
    rows, spacing_sigma, duty_sigma = shares(entries)
    print()
    print(f"{'device':<24}{'spacing ps':>12}{'share':>8}{'duty %':>10}{'share':>8}")
    for name, s_sigma, s_share, d_sigma, d_share in rows:
        print(f"{name:<24}{s_sigma:>12.3f}{100 * s_share:>7.1f}%{d_sigma:>10.3f}{100 * d_share:>7.1f}%")
    for group in GROUPS:
        chosen = {k: v for k, v in entries.items() if k.startswith(group + ".")}
        if chosen:
            _, s, d = shares(chosen)
            print(f"* group {group}: spacing sigma {s:.3f} ps, duty sigma {d:.3f} %")

    factor = extreme_factor(SAMPLES * phases.PHASES)
    low, high = predicted_range(nominal[0], spacing_sigma, factor)
    duty_low, duty_high = predicted_range(nominal[1], duty_sigma, factor)
    print(f"predicted spacing sigma {spacing_sigma:.3f} ps, {SAMPLES} samples {low:.2f} to {high:.2f} ps")
    print(f"predicted duty sigma {duty_sigma:.3f} %, {SAMPLES} samples {duty_low:.2f} to {duty_high:.2f} %")

    if bench_log:
        spacings, duties = bench_samples(pathlib.Path(bench_log).read_text())
        s, s_low, s_high = spread(spacings)
        d, d_low, d_high = spread(duties)
        print(f"bench spacing sigma {s:.3f} ps, {len(spacings)} samples {s_low:.2f} to {s_high:.2f} ps")
        print(f"bench duty sigma {d:.3f} %, {len(duties)} samples {d_low:.2f} to {d_high:.2f} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--groups", default=",".join(GROUPS),
                        help="comma-separated groups to shift: " + ", ".join(GROUPS))
    parser.add_argument("--bench-log", help="phases bench output to compare with")
    args = parser.parse_args()
    groups = [g for g in args.groups.split(",") if g]
    unknown = [g for g in groups if g not in GROUPS]
    if unknown or not groups:
        parser.error(f"unknown groups: {unknown}")
    if args.bench_log and not pathlib.Path(args.bench_log).exists():
        raise spice.SimulationError(f"no bench log {args.bench_log}")

    corner = spice.corner_from_env()
    bench = phases.Bench(corner, spice.run_dir("phases_sensitivity"))

    # Band and vctrl for 4.0 GHz
    band, vctrl, state, frequency = phases.tune(bench)
    if abs(frequency / phases.TARGET_HZ - 1) > 0.01:
        raise measure.MeasureError(f"ring tuned to {frequency / 1e9:.4f} GHz, not 4.0 GHz")
    power, _, edge, *nominal = phases.nominal_figures(bench, band, vctrl, state)
    print(f"* converter and buffer power {power * 1e3:.4f} mW, slowest edge {edge:.2f} ps")
    print(f"* nominal spacing ps: {' '.join(f'{s:.3f}' for s in nominal[0])}")
    print(f"* nominal duty %: {' '.join(f'{d:.3f}' for d in nominal[1])}", flush=True)

    # One device at a time
    entries = {}
    for group in groups:
        entries.update(measure_group(bench, (band, vctrl, state), nominal, group))
    report(entries, nominal, args.bench_log)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"phases sensitivity failed: {error}", file=sys.stderr)
        sys.exit(1)
