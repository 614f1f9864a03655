# ==============================================================================
# test_logic_rtl.py   Lint and Icarus reset test of minocta_ctrl
# ==============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "benches" / "logic" / "tb_reset.sv"
FAULT = ROOT / "tests" / "faults" / "logic_window_short.patch"
RESET_LINE = re.compile(r"^reset_unknowns = (\d+)$")


class LogicCheckError(RuntimeError):
    """A lint or reset run that failed or gave no usable answer."""


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the check cannot run")
    return path


# ------------------------------------------------------------------------------
# Runners
# ------------------------------------------------------------------------------

def lint(sources, top="minocta_ctrl"):
    """Run verilator -Wall and raise on any warning or error."""
    command = [tool("verilator"), "--lint-only", "-Wall", "--top-module", top,
               *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    messages = [line for line in (result.stdout + result.stderr).splitlines()
                if line.startswith(("%Warning", "%Error"))]
    if result.returncode != 0 or messages:
        raise LogicCheckError("verilator lint failed:\n" + "\n".join(messages))


def parse_reset(text):
    """Unknown-bit count from the reset test's output, exactly one line."""
    counts = [RESET_LINE.match(line.strip()) for line in text.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if len(counts) != 1:
        raise LogicCheckError(f"expected one reset_unknowns line, found {len(counts)}")
    return counts[0]


def reset_unknowns(sources, folder):
    """Compile the reset test with SOURCES in Icarus, run it and return its count."""
    image = pathlib.Path(folder) / "tb_reset.vvp"
    compile_command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", "tb_reset",
                       str(RESET_BENCH), *map(str, sources)]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise LogicCheckError("iverilog failed:\n" + result.stderr)
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise LogicCheckError("vvp failed:\n" + result.stderr)
    return parse_reset(result.stdout)


# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

def test_rtl_lint_clean():
    assert RTL, "no sources in rtl/"
    lint(RTL)


def test_lint_reports_unused_input():
    with pytest.raises(LogicCheckError, match="UNUSEDSIGNAL"):
        lint([CASES / "ctrl_lint_unused.sv"], top="ctrl_lint_unused")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_leaves_no_unknown(tmp_path):
    assert reset_unknowns(RTL, tmp_path) == 0


def test_reset_counts_each_unknown_bit(tmp_path):
    assert reset_unknowns([CASES / "ctrl_unknown_stub.sv"], tmp_path) == 10


def test_reset_fails_without_design(tmp_path):
    with pytest.raises(LogicCheckError, match="iverilog"):
        reset_unknowns([tmp_path / "missing.sv"], tmp_path)


@pytest.mark.parametrize("text", ["", "reset_unknowns = \n", "reset_unknowns = 0\nreset_unknowns = 0\n"])
def test_reset_output_missing_or_garbled(text):
    with pytest.raises(LogicCheckError):
        parse_reset(text)


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_applies_and_compiles(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    command = [tool("patch"), "-p1", "-d", str(tmp_path), "-i", str(FAULT)]
    for extra in (["--dry-run"], []):
        result = subprocess.run(command + extra, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
    patched = sorted((tmp_path / "rtl").glob("*.sv"))
    assert "LOCK_WINDOW          = 63;" in (tmp_path / "rtl" / "ctrl_sequencer.sv").read_text()
    lint(patched)
    assert reset_unknowns(patched, tmp_path) == 0
