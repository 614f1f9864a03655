#!/usr/bin/env python3
# ==============================================================================
# plot_lock.py   Lock transient plot from the loop bench
# ==============================================================================

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

TWO_RUNS = (("settling", "Settling run: behavioural ring and divider"),
            ("transistor", "Transistor loop, from a settled pump-off state"))
PULLIN = (("transistor", "Whole loop on transistors from the middle preset"),)


def main(source, target, runs=TWO_RUNS):
    with open(source) as handle:
        run = json.load(handle)
    for key, _ in runs:
        if not run.get(key):
            raise SystemExit(f"{source}: no reference edges in the {key} run")

    figure, axes = plt.subplots(2, len(runs), sharex="col", figsize=(4 * len(runs), 4.6), dpi=80,
                                squeeze=False)
    for column, (key, title) in enumerate(runs):
        edges = run[key]
        time = [e["time_ns"] for e in edges]
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, [e["vctrl_v"] for e in edges], ".-", markersize=3)
        top.set_title(title, fontsize=9)
        bottom.plot(time, [e["phase_error_ps"] for e in edges], ".-", markersize=3,
                    color="tab:red")
        bottom.axhspan(-25, 25, color="tab:green", alpha=0.15)
        # Model edge k beside transistor edge k, from the edge of the step
        if key == "transistor" and run.get("model"):
            model = [e["phase_error_ps"] for e in run["model"]]
            bottom.plot(time[:len(model)], model, "x", markersize=3, color="black", label="model")
            bottom.legend(fontsize=7)
        bottom.set_xlabel("time (ns)")
        for axis in (top, bottom):
            axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("vctrl at ref edge (V)")
    axes[1][0].set_ylabel("phase error (ps)")
    code = f", pump code {run['code']}" if "code" in run else ""
    figure.suptitle(f"Minocta at {run['corner']}, band {run['band']}{code}, 4.0 GHz "
                    f"(green: 25 ps lock limit)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    pullin = arguments[:1] == ["--pullin"]
    if pullin:
        arguments = arguments[1:]
    if len(arguments) != 2:
        raise SystemExit("usage: plot_lock.py [--pullin] HISTORY.json OUT.png")
    main(arguments[0], arguments[1], PULLIN if pullin else TWO_RUNS)
