#!/usr/bin/env python3
# ==============================================================================
# logic.py   Closed-loop cases and reset test of minocta_ctrl
# ==============================================================================
"""Self-checking loop bench and reset test of the control logic in Icarus.

The loop bench closes the real-number model around minocta_ctrl with the tt
parameter file and prints one line a case and its failure total.  The reset
test is the logic's own and prints its count of unknown outputs.
"""

import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from run_model import ModelError  # noqa: E402

LOOP_BENCH = ROOT / "benches" / "logic" / "tb_loop.sv"
RESET_BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"
PARAMS = ROOT / "tests" / "cases" / "model_tt.params"

CASE = re.compile(r"^case (\w+): (pass|FAIL .+)$")
TOTAL = re.compile(r"^failures = (\d+)$")
UNKNOWNS = re.compile(r"^reset_unknowns = (\d+)$")


def folder():
    """$SIGNOFF_DIR under signoff, build/logic outside."""
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    path.mkdir(parents=True, exist_ok=True)
    return path


# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

def parse_loop(text):
    """Cases and failure total; the total must match the FAIL lines."""
    cases = {}
    totals = []
    for line in text.splitlines():
        if line.startswith("case "):
            match = CASE.match(line)
            if not match:
                raise ModelError(f"garbled case line: {line}")
            if match.group(1) in cases:
                raise ModelError(f"case {match.group(1)} reported twice")
            cases[match.group(1)] = match.group(2)
        elif line.startswith("failures"):
            match = TOTAL.match(line)
            if not match:
                raise ModelError(f"garbled total line: {line}")
            totals.append(int(match.group(1)))
    if len(totals) != 1:
        raise ModelError(f"the failure total appears {len(totals)} times")
    if not cases:
        raise ModelError("no case lines")
    missed = [name for name, outcome in cases.items() if outcome != "pass"]
    if totals[0] != len(missed):
        raise ModelError(f"total of {totals[0]} failures against {len(missed)} FAIL lines")
    return totals[0], cases


def parse_reset(text):
    found = []
    for line in text.splitlines():
        if line.startswith("reset_unknowns"):
            match = UNKNOWNS.match(line)
            if not match:
                raise ModelError(f"garbled reset line: {line}")
            found.append(int(match.group(1)))
    if len(found) != 1:
        raise ModelError(f"reset_unknowns appears {len(found)} times")
    return found[0]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def reset_test(run):
    """The reset test compiles with the logic alone."""
    program = run / "tb_reset.vvp"
    if not RESET_BENCH.is_file():
        raise ModelError(f"{RESET_BENCH} is missing")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise ModelError("no logic files in rtl/")
    run_model.compile_bench(RESET_BENCH, "tb_reset", program, run / "tb_reset_compile.log",
                            files=rtl + [RESET_BENCH])
    return run_model.run_bench(program, [], run / "tb_reset.log")


def main():
    run = folder()
    program = run / "tb_loop.vvp"
    run_model.compile_bench(LOOP_BENCH, "tb_loop", program, run / "tb_loop_compile.log")
    text = run_model.run_bench(program, [f"+params={PARAMS}"], run / "tb_loop.log")
    failures, cases = parse_loop(text)
    unknowns = parse_reset(reset_test(run))

    for name, outcome in cases.items():
        print(f"case {name}: {outcome}", file=sys.stderr)
    # Icarus runs one after another, so the chain is the whole
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"cpu_minutes = {minutes:.2f}")
    print(f"chain_cpu_minutes = {minutes:.2f}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, OSError, run_model.subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
