# ==============================================================================
# test_logic_bench.py   Output parsing of the logic bench and model runner
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
run_model = bench.run_model
ModelError = bench.ModelError

LOOP_OUTPUT = """\
* mode 0: lock 12.09 us after reset, band 39, icp 21, vctrl 0.3507 V
case lock_mode0: pass
case stuck_63: FAIL 3 sequence starts before cal_fail, not 4
case windows_gapless: pass
case watchdog: FAIL no cal_fail
failures = 2
tb_loop.sv:658: $finish called at 1342878000000 (1fs)
"""

TIMING_OUTPUT = """\
* cold start: band 39, icp 21, vctrl 0.3507 V
cold_start_us = 12.094
relock_us = 3.5
mode_change_us = 12.092
assertions = 0
"""


# ------------------------------------------------------------------------------
# Loop bench
# ------------------------------------------------------------------------------

def test_loop_known_output():
    failures, cases = bench.parse_loop(LOOP_OUTPUT)
    assert failures == 2
    assert list(cases) == ["lock_mode0", "stuck_63", "windows_gapless", "watchdog"]
    assert cases["watchdog"] == "FAIL no cal_fail"


def test_loop_missing_total_fails():
    text = LOOP_OUTPUT.replace("failures = 2\n", "")
    with pytest.raises(ModelError):
        bench.parse_loop(text)


def test_loop_garbled_total_fails():
    with pytest.raises(ModelError):
        bench.parse_loop(LOOP_OUTPUT.replace("failures = 2", "failures = two"))


def test_loop_garbled_case_fails():
    with pytest.raises(ModelError):
        bench.parse_loop(LOOP_OUTPUT.replace("case lock_mode0: pass", "case lock_mode0 pass"))


def test_loop_total_must_match_fail_lines():
    with pytest.raises(ModelError):
        bench.parse_loop(LOOP_OUTPUT.replace("failures = 2", "failures = 0"))


def test_loop_without_cases_fails():
    with pytest.raises(ModelError):
        bench.parse_loop("failures = 0\n")


def test_loop_twice_reported_total_fails():
    with pytest.raises(ModelError):
        bench.parse_loop(LOOP_OUTPUT + "failures = 2\n")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_reset_known_output():
    assert bench.parse_reset("* outputs after reset\nreset_unknowns = 3\n") == 3


def test_reset_missing_line_fails():
    with pytest.raises(ModelError):
        bench.parse_reset("tb_reset.sv:99: $finish called at 0 (1ps)\n")


def test_reset_garbled_line_fails():
    with pytest.raises(ModelError):
        bench.parse_reset("reset_unknowns = x\n")


# ------------------------------------------------------------------------------
# Model runner
# ------------------------------------------------------------------------------

def test_times_known_output():
    times = run_model.parse_times(TIMING_OUTPUT)
    assert times == {"cold_start_us": 12.094, "relock_us": 3.5, "mode_change_us": 12.092}


def test_times_missing_line_fails():
    with pytest.raises(ModelError):
        run_model.parse_times(TIMING_OUTPUT.replace("relock_us = 3.5\n", ""))


def test_times_garbled_line_fails():
    with pytest.raises(ModelError):
        run_model.parse_times(TIMING_OUTPUT.replace("3.5", "3.5.1"))


def test_times_bench_failure_fails():
    with pytest.raises(ModelError):
        run_model.parse_times("timing bench failed: relock: no lock in 50 us\n" + TIMING_OUTPUT)


def test_times_assertion_fails():
    with pytest.raises(ModelError):
        run_model.parse_times(TIMING_OUTPUT.replace("assertions = 0", "assertions = 5"))
