#!/usr/bin/env python3
# ==============================================================================
# run_model.py   Lock times of the real-number loop with the logic
# ==============================================================================
"""Cold start, relock and mode change of the loop model around minocta_ctrl.

The model reads the parameter file given by --params.  Cold start runs from
reset release to lock, with the mode written in the first cycles.  Relock runs
from a kick of four feedback cycles to lock again, and mode change from the
MODE write to lock in the next mode.
"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"

# Package first, the blocks, then the loop that holds them
MODEL_FILES = ["model_params.sv", "ring.sv", "divider.sv", "pfd_pump.sv",
               "loop_filter.sv", "loop_checks.sv", "loop_model.sv"]
FIGURES = ("cold_start_us", "relock_us", "mode_change_us")
RUN_SECONDS = 600


class ModelError(Exception):
    pass


def sources(bench):
    """Model blocks, the logic's files and one bench, in compile order."""
    rtl = sorted(RTL.glob("*.sv"))
    if not any(path.name == "minocta_ctrl.sv" for path in rtl):
        raise ModelError(f"{RTL / 'minocta_ctrl.sv'} is missing")
    files = [MODEL / name for name in MODEL_FILES] + rtl + [pathlib.Path(bench)]
    for path in files:
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    return files


def compile_bench(bench, top, output, log, files=None):
    """Compile BENCH with FILES, by default the model and the logic."""
    files = sources(bench) if files is None else files
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)] + [str(p) for p in files]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"iverilog for {top} did not run: {error}")
    pathlib.Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"iverilog for {top} failed, see {log}")


def run_bench(program, arguments, log):
    """vvp output; a crash, a time-out or a VVP error message raises."""
    command = ["vvp", "-n", str(program)] + arguments
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"vvp {program} did not finish: {error}")
    text = done.stdout + done.stderr
    pathlib.Path(log).write_text(text)
    if done.returncode != 0:
        raise ModelError(f"vvp {program} exited with {done.returncode}, see {log}")
    if "VVP ERROR" in text or "FATAL" in text:
        raise ModelError(f"vvp {program} reported an error, see {log}")
    return done.stdout


def parse_times(text):
    """The three times in us from the timing bench's output."""
    failed = re.search(r"^timing bench failed: (.*)$", text, re.MULTILINE)
    if failed:
        raise ModelError(f"timing bench: {failed.group(1)}")
    times = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{name} appears {len(found)} times in the timing bench output")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{name} is garbled: {found[0]}")
        if not value > 0:
            raise ModelError(f"{name} is not a positive time: {found[0]}")
        times[name] = value
    found = re.findall(r"^assertions = (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError("the assertion count is missing from the timing bench output")
    if int(found[0]) != 0:
        raise ModelError(f"{found[0]} assertion failures in the timing bench")
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", required=True, type=pathlib.Path)
    parser.add_argument("--mode", type=int, choices=(0, 1, 2), default=0)
    parser.add_argument("--folder", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    if not args.params.is_file():
        raise ModelError(f"parameter file {args.params} is missing")
    args.folder.mkdir(parents=True, exist_ok=True)

    program = args.folder / f"timing_mode{args.mode}.vvp"
    compile_bench(MODEL / "timing_bench.sv", "timing_bench", program,
                  args.folder / f"timing_mode{args.mode}_compile.log")
    text = run_bench(program, [f"+params={args.params.resolve()}", f"+mode={args.mode}"],
                     args.folder / f"timing_mode{args.mode}.log")
    times = parse_times(text)
    for line in text.splitlines():
        if line.startswith("* "):
            print(line)
    for name in FIGURES:
        print(f"{name} = {times[name]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"run_model failed: {error}", file=sys.stderr)
        sys.exit(1)
