#!/usr/bin/env python3
# ==============================================================================
# plot_tuning.py   Tuning curves of every band from the ring bench
# ==============================================================================

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs" / "ring"
CORNERS = ("tt", "ss", "ff")
TARGET = ROOT / "doc" / "plots" / "tuning_curves.png"


def load(corner):
    path = RUNS / corner / "tuning_curves.json"
    if not path.exists():
        raise SystemExit(f"no ring bench output {path}: run benches/ring.py at {corner}")
    run = json.loads(path.read_text())
    if run.get("wire_scale") != 1 or len(run.get("bands_hz", {})) != 64:
        raise SystemExit(f"{path}: not a 64-band run at wire scale 1")
    return run


def main():
    runs = [load(corner) for corner in CORNERS]
    figure, axes = plt.subplots(1, len(runs), sharey=True, figsize=(9, 3.6), dpi=72)
    for axis, run in zip(axes, runs):
        levels = run["levels_v"]
        for band, freqs in sorted(run["bands_hz"].items(), key=lambda item: int(item[0])):
            color = plt.cm.viridis(int(band) / 63)
            axis.plot(levels, [f / 1e9 for f in freqs], color=color, lw=0.7)
        axis.axhspan(3.0, 4.0, color="tab:green", alpha=0.12)
        lock = run["lock"]
        axis.plot([lock["vctrl_v"]], [4.0], "k+", markersize=8)
        axis.set_title(f"{run['corner']}: {run['vdd']:g} V, {run['temp']:g} C, "
                       f"4.0 GHz in band {lock['band']}", fontsize=8)
        axis.set_xlabel("vctrl (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)", fontsize=8)
    figure.suptitle("Clock generator tuning curves, bands 0 (dark) to 63 (light), "
                    "wire scale 1; green: 3.0 to 4.0 GHz", fontsize=9)
    figure.tight_layout()
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(TARGET, metadata={"Software": "scripts/plot_tuning.py from build/runs/ring"})
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        raise SystemExit("usage: plot_tuning.py")
    main()
