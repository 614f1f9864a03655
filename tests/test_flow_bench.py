# ==============================================================================
# test_flow_bench.py   Report parsing of the flow bench
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SPEC = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)
FlowError = bench.FlowError


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Corner report
# ------------------------------------------------------------------------------

def test_corners_known_answer():
    corners = bench.parse_corners(case("corners.rpt"))
    assert corners == {"slow": (0.24, 0.0545), "fast": (0.2436, 0.0257)}
    assert bench.worst_slacks(corners) == (0.24, 0.0257)


def test_worst_is_taken_from_each_corner():
    # setup is worst at slow and hold at fast here
    corners = bench.parse_corners(case("corners_reversed.rpt"))
    assert bench.worst_slacks(corners) == (-0.031, -0.014)


def test_worst_in_both_orders():
    first = {"slow": (0.30, 0.02), "fast": (0.10, 0.05)}
    second = {"fast": (0.10, 0.05), "slow": (0.30, 0.02)}
    assert bench.worst_slacks(first) == (0.10, 0.02)
    assert bench.worst_slacks(second) == (0.10, 0.02)
    swapped = {"slow": (0.10, 0.05), "fast": (0.30, 0.02)}
    assert bench.worst_slacks(swapped) == (0.10, 0.02)


def test_corner_order_in_file_does_not_matter():
    text = case("corners.rpt").splitlines()
    reordered = "\n".join([text[0], text[2], text[1]])
    assert bench.parse_corners(reordered) == bench.parse_corners(case("corners.rpt"))


@pytest.mark.parametrize("name", ["corners_fast_missing.rpt", "corners_garbled.rpt",
                                  "corners_untimed.rpt"])
def test_bad_corner_report_fails(name):
    with pytest.raises(FlowError):
        bench.parse_corners(case(name))


def test_empty_and_repeated_corner_reports_fail():
    with pytest.raises(FlowError):
        bench.parse_corners("")
    repeated = case("corners.rpt") + "slow 0.1 0.1\n"
    with pytest.raises(FlowError):
        bench.parse_corners(repeated)
    with pytest.raises(FlowError):
        bench.worst_slacks({})


# ------------------------------------------------------------------------------
# Route and final metrics
# ------------------------------------------------------------------------------

def test_route_known_answers():
    assert bench.parse_route(case("route.json")) == 0
    assert bench.parse_route(case("route_violations.json")) == 17


def test_route_stopped_or_missing_fails():
    with pytest.raises(FlowError):
        bench.parse_route(case("route_stopped.json"))
    with pytest.raises(FlowError):
        bench.parse_route('{"detailedroute__route__drc_errors__iter:0": 295}')
    with pytest.raises(FlowError):
        bench.parse_route('{"detailedroute__route__drc_errors": "N/A"}')


def test_finish_known_answer():
    cells, area, utilisation = bench.parse_finish(case("finish.json"))
    assert cells == 1819
    assert area == pytest.approx(207.503)
    assert utilisation == pytest.approx(46.55, abs=0.01)


def test_finish_without_core_fails():
    with pytest.raises(FlowError):
        bench.parse_finish('{"finish__design__instance__count__stdcell": 1819, '
                           '"finish__design__instance__area__stdcell": 207.5}')


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        bench.read_report(tmp_path / "6_corners.rpt")
