#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py   Lock transient plot from the loop bench
# ==============================================================================

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        run = json.load(handle)
    edges = run["edges"]
    if not edges:
        raise SystemExit(f"{source}: no reference edges")
    time = [e["time_ns"] for e in edges]
    error = [e["phase_error_ps"] for e in edges]
    vctrl = [e["vctrl_v"] for e in edges]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=90)
    top.plot(time, vctrl, ".-", markersize=3)
    top.set_ylabel("vctrl (V)")
    top.set_title(f"Transistor loop at {run['corner']}, band {run['band']}, 4.0 GHz")
    bottom.plot(time, error, ".-", markersize=3, color="tab:red")
    bottom.axhspan(-25, 25, color="tab:green", alpha=0.15, label="lock limit")
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_lock.py HISTORY.json OUT.png")
    main(sys.argv[1], sys.argv[2])
