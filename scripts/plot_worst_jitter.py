#!/usr/bin/env python3
# ==============================================================================
# plot_worst_jitter.py   Phase-noise plot of the worst model-bench corner
# ==============================================================================

import json
import pathlib
import shutil
import sys


def worst_run(runs):
    """Folder of the model-bench run with the largest jitter among RUNS."""
    found = []
    for folder in runs:
        path = pathlib.Path(folder) / "jitter_worst.json"
        summary = json.loads(path.read_text())
        jitter = float(summary["jitter_ps"])
        if not jitter > 0:
            raise ValueError(f"{path}: jitter {jitter}")
        if not (pathlib.Path(folder) / "phase_noise_by_source.png").is_file():
            raise FileNotFoundError(f"{folder}: no phase_noise_by_source.png")
        found.append((jitter, str(folder), summary))
    if not found:
        raise ValueError("no model-bench runs")
    return max(found)


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: plot_worst_jitter.py OUT.png RUN_FOLDER...")
    jitter, folder, summary = worst_run(arguments[1:])
    shutil.copyfile(pathlib.Path(folder) / "phase_noise_by_source.png", arguments[0])
    print(f"{arguments[0]}: {summary['corner']}, mode {summary['mode']}, {jitter:.3f} ps ({folder})")


if __name__ == "__main__":
    main(sys.argv[1:])
