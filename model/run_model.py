#!/usr/bin/env python3
# ==============================================================================
# run_model.py   Lock times of the real-number loop with the logic
# ==============================================================================
"""Cold start, relock and mode change of the loop model around minocta_ctrl.

The model reads the parameter file given by --params.  Cold start runs from
reset release to lock, with the mode written in the first cycles.  Relock runs
from a kick of four feedback cycles to lock again, and mode change from the
MODE write to lock in the next mode.

The command "temperature" calibrates on the ring table of --params, moves
the ring to the table of --hot over --ramp-us and back, and prints the band,
vctrl and band steps at each end with the windows that miscounted, the
restarts and the feedback phase excursion.

The command "step" runs the blocks without the logic from a given start, with
band, pump code and divide ratio fixed and the pump enabled, and prints the
phase error at every reference edge after a phase step.
"""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT))

from minocta import measure  # noqa: E402

# Package first, the blocks, then the loop that holds them
BLOCK_FILES = ["model_params.sv", "ring.sv", "divider.sv", "pfd_pump.sv", "loop_filter.sv", "vctrl_monitor.sv"]
LOOP_FILES = ["loop_checks.sv", "loop_model.sv"]
FIGURES = ("cold_start_us", "relock_us", "mode_change_us")
RUN_SECONDS = 600

STEP_BENCH = MODEL / "step_bench.sv"
RATIOS = (16, 14, 12)
# Delays are rounded to the femtosecond grid of the timescale
STEP_TOLERANCE = 10e-15
EDGE = re.compile(r"^(ref|fb) (\S+)$")
DONE = re.compile(r"^step bench done: (\d+) reference edges$")


class ModelError(Exception):
    pass


def sources(bench, logic=True):
    """Model blocks, the logic's files and one bench, in compile order.

    Without LOGIC only the blocks and the bench are compiled.
    """
    files = [MODEL / name for name in BLOCK_FILES]
    if logic:
        rtl = sorted(RTL.glob("*.sv"))
        if not any(path.name == "minocta_ctrl.sv" for path in rtl):
            raise ModelError(f"{RTL / 'minocta_ctrl.sv'} is missing")
        files += [MODEL / name for name in LOOP_FILES] + rtl
    files.append(pathlib.Path(bench))
    for path in files:
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    return files


def compile_bench(bench, top, output, log, logic=True, files=None):
    """Compile BENCH with FILES, by default the model blocks and, with LOGIC, the logic."""
    files = sources(bench, logic) if files is None else files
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


# ------------------------------------------------------------------------------
# Ring drift between two tables
# ------------------------------------------------------------------------------

TEMPERATURE_COUNTS = ("icp_start", "band_start", "steps_start", "band_far", "steps_far", "band_back", "steps_back",
                      "windows_off", "restarts", "lock_losses", "track_end", "track_stuck", "assertions")
TEMPERATURE_VALUES = ("vctrl_start", "vctrl_far", "vctrl_back", "phase_excursion_ps")


def parse_temperature(text):
    """Figures of the temperature bench, each once, counts whole and not negative."""
    failed = re.search(r"^temperature bench failed: (.*)$", text, re.MULTILINE)
    if failed:
        raise ModelError(f"temperature bench: {failed.group(1)}")
    if not re.search(r"^temperature bench done$", text, re.MULTILINE):
        raise ModelError("the temperature bench did not finish")
    figures = {}
    for name in TEMPERATURE_COUNTS + TEMPERATURE_VALUES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"{name} appears {len(found)} times in the temperature bench output")
        try:
            value = int(found[0]) if name in TEMPERATURE_COUNTS else float(found[0])
        except ValueError:
            raise ModelError(f"{name} is garbled: {found[0]}") from None
        if name in TEMPERATURE_COUNTS and value < 0:
            raise ModelError(f"{name} is negative: {found[0]}")
        figures[name] = value
    return figures


def temperature_main(argv):
    parser = argparse.ArgumentParser(description="Ring drift between two tables")
    parser.add_argument("--params", required=True, type=pathlib.Path)
    parser.add_argument("--hot", required=True, type=pathlib.Path)
    parser.add_argument("--mode", type=int, choices=(0, 1, 2), default=0)
    parser.add_argument("--ramp-us", type=int, default=1000)
    parser.add_argument("--hold-us", type=int, default=20)
    parser.add_argument("--folder", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    for path in (args.params, args.hot):
        if not path.is_file():
            raise ModelError(f"parameter file {path} is missing")
    if args.ramp_us <= 0 or args.hold_us <= 0:
        raise ModelError("ramp and hold must be positive")
    args.folder.mkdir(parents=True, exist_ok=True)
    program = args.folder / "temperature.vvp"
    compile_bench(MODEL / "temperature_bench.sv", "temperature_bench", program, args.folder / "temperature_compile.log")
    text = run_bench(program, [f"+params={args.params.resolve()}", f"+params_hot={args.hot.resolve()}",
                               f"+mode={args.mode}", f"+ramp_us={args.ramp_us}", f"+hold_us={args.hold_us}"],
                     args.folder / "temperature.log")
    figures = parse_temperature(text)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


# ------------------------------------------------------------------------------
# Phase step from a given start
# ------------------------------------------------------------------------------

def parse_edges(text, edges):
    """Reference and feedback edge times in seconds from the step bench's output."""
    times = {"ref": [], "fb": []}
    done = []
    for line in text.splitlines():
        if line.startswith(("ref", "fb")):
            match = EDGE.match(line)
            try:
                times[match.group(1)].append(float(match.group(2)) * 1e-12)
            except (AttributeError, ValueError):
                raise ModelError(f"garbled edge line: {line}") from None
        elif line.startswith("step bench"):
            match = DONE.match(line)
            if not match:
                raise ModelError(f"step bench: {line}")
            done.append(int(match.group(1)))
    if done != [edges]:
        raise ModelError(f"step bench did not finish {edges} reference edges")
    if len(times["ref"]) != edges or not times["fb"]:
        raise ModelError(f"{len(times['ref'])} reference and {len(times['fb'])} feedback edges "
                         f"where {edges} reference edges were asked")
    return times["ref"], times["fb"]


def step_errors(reference, feedback, step):
    """(time, reference - feedback) at every reference edge; the first must be STEP."""
    errors = measure.phase_errors(reference, feedback)
    if abs(errors[0] - step) > STEP_TOLERANCE:
        raise ModelError(f"first reference edge {errors[0] * 1e12:.4f} ps from the feedback edge, "
                         f"not the step of {step * 1e12:.4f} ps")
    return [(float(t), float(e)) for t, e in zip(reference, errors)]


def step_response(params, folder, band, code, divide, vctrl, c1, frequency, step, edges):
    """Phase error at EDGES reference edges after a phase step, from a given start.

    The model starts with vctrl and the voltage on C1 given, the ring at
    FREQUENCY and the divider one count before its output edge.  The first
    reference edge comes STEP seconds after the first feedback edge.
    Returns (time, error) pairs in seconds, time from the model's start.
    """
    params, folder = pathlib.Path(params), pathlib.Path(folder)
    if not params.is_file():
        raise ModelError(f"parameter file {params} is missing")
    if divide not in RATIOS:
        raise ModelError(f"divide ratio {divide} is not one of {RATIOS}")
    folder.mkdir(parents=True, exist_ok=True)
    start = folder / "step_start.txt"
    values = {"band": band, "icp": code, "divide": divide, "edges": edges,
              "vctrl_v": vctrl, "c1_v": c1, "ring_hz": frequency, "step_s": step}
    start.write_text("".join(f"{name:<8} {value:.10g}\n" for name, value in values.items()))

    program = folder / "step.vvp"
    compile_bench(STEP_BENCH, "step_bench", program, folder / "step_compile.log", logic=False)
    text = run_bench(program, [f"+params={params.resolve()}", f"+start={start.resolve()}"],
                     folder / "step.log")
    reference, feedback = parse_edges(text, edges)
    for line in text.splitlines():
        if line.startswith("* "):
            print(line, flush=True)
    return step_errors(reference, feedback, step)


def step_main(argv):
    parser = argparse.ArgumentParser(prog="run_model.py step",
                                     description="Phase error after a phase step from a given start")
    parser.add_argument("--params", required=True, type=pathlib.Path)
    parser.add_argument("--folder", required=True, type=pathlib.Path)
    parser.add_argument("--band", required=True, type=int)
    parser.add_argument("--icp", required=True, type=int, help="pump code")
    parser.add_argument("--divide", type=int, choices=RATIOS, default=16)
    parser.add_argument("--vctrl", required=True, type=float, help="V")
    parser.add_argument("--c1", required=True, type=float, help="voltage on C1, V")
    parser.add_argument("--ring-hz", required=True, type=float)
    parser.add_argument("--step-ps", required=True, type=float,
                        help="first reference edge after the first feedback edge")
    parser.add_argument("--edges", type=int, default=33)
    args = parser.parse_args(argv)
    errors = step_response(args.params, args.folder, args.band, args.icp, args.divide, args.vctrl,
                           args.c1, args.ring_hz, args.step_ps * 1e-12, args.edges)
    for index, (time, error) in enumerate(errors):
        print(f"edge {index:3d} {time * 1e9:10.4f} ns {error * 1e12:9.4f} ps")
    return 0


# ------------------------------------------------------------------------------
# Lock times
# ------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["step"]:
        return step_main(argv[1:])
    if argv[:1] == ["temperature"]:
        return temperature_main(argv[1:])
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
    except (ModelError, measure.MeasureError) as error:
        print(f"run_model failed: {error}", file=sys.stderr)
        sys.exit(1)
