# ==============================================================================
# test_phases_measure.py   Spacing, duty and mismatch copies of the phases bench
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from minocta.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 250e-12

spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


def clock(time, delay, duty, edge=10e-12):
    """Trapezoid clock of PERIOD, rising at DELAY, high for DUTY of the period."""
    phase = np.mod(time - delay, PERIOD)
    high = duty * PERIOD
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high) / edge, 0, 1)
    return 0.7 * (rise - fall)


def data_for(delays, duties):
    time = np.arange(0, 6 * PERIOD, 0.5e-12)
    data = {"time": time}
    for k, (delay, duty) in enumerate(zip(delays, duties)):
        data[f"v(ph{k})"] = clock(time, delay, duty)
    return data


# ------------------------------------------------------------------------------
# Duty and spacing
# ------------------------------------------------------------------------------

def test_duty_known_answer_and_complement():
    rises = np.arange(5) * PERIOD
    assert phases.duty_pct(rises, rises[:-1] + 0.4 * PERIOD) == pytest.approx(40.0)
    assert phases.duty_pct(rises, rises[:-1] + 0.6 * PERIOD) == pytest.approx(60.0)


def test_duty_fails_on_missing_or_extra_fall():
    rises = np.arange(5) * PERIOD
    falls = rises[:-1] + 0.5 * PERIOD
    with pytest.raises(MeasureError):
        phases.duty_pct(rises, falls[1:])
    with pytest.raises(MeasureError):
        phases.duty_pct(rises, np.sort(np.append(falls, 0.7 * PERIOD)))
    with pytest.raises(MeasureError):
        phases.duty_pct(rises[:1], falls[:1])


def test_spacing_known_answer_and_order():
    rises = np.arange(6) * PERIOD
    assert phases.spacing_ps(rises, rises + 31.25e-12) == pytest.approx(31.25)
    # A following phase that leads is 7/8 of a period late, not negative
    assert phases.spacing_ps(rises, rises - 31.25e-12) == pytest.approx(218.75)


def test_spacing_fails_on_missing_edges_and_garbled_times():
    rises = np.arange(6) * PERIOD
    later = rises + 31.25e-12
    with pytest.raises(MeasureError):
        phases.spacing_ps(rises, np.delete(later, 2))
    with pytest.raises(MeasureError):
        phases.spacing_ps(rises, later[::-1])
    with pytest.raises(MeasureError):
        phases.spacing_ps(np.array([0.0, np.nan]), later)


def test_phase_figures_unequal_values_both_orders():
    step = PERIOD / 8
    delays = [k * step for k in range(8)]
    delays[3] += 4e-12
    duties = [0.5] * 8
    duties[5] = 0.45
    spacings, found = phases.phase_figures(data_for(delays, duties), 0.35, PERIOD)
    assert spacings[2] == pytest.approx(31.25 + 4, abs=0.05)
    assert spacings[3] == pytest.approx(31.25 - 4, abs=0.05)
    assert spacings[7] == pytest.approx(31.25, abs=0.05)
    assert found[5] == pytest.approx(45.0, abs=0.05)
    assert found[4] == pytest.approx(50.0, abs=0.05)


def test_phase_figures_fails_on_missing_trace():
    data = data_for([k * PERIOD / 8 for k in range(8)], [0.5] * 8)
    del data["v(ph6)"]
    with pytest.raises(MeasureError):
        phases.phase_figures(data, 0.35, PERIOD)


def test_transition_known_answer_slowest_edge_either_order():
    time = np.arange(0, 4 * PERIOD, 0.25e-12)
    value = clock(time, 20e-12, 0.5, edge=20e-12)
    # 20-80 of a linear 20 ps edge is 12 ps
    assert phases.transition_ps(time, value, 0.14, 0.56, "rise") == pytest.approx(12.0, abs=0.3)
    slow_first = np.where(time < PERIOD, clock(time, 20e-12, 0.5, edge=30e-12), value)
    slow_last = np.where(time > 2 * PERIOD, clock(time, 20e-12, 0.5, edge=30e-12), value)
    for trace in (slow_first, slow_last):
        assert phases.transition_ps(time, trace, 0.14, 0.56, "fall") == pytest.approx(18.0, abs=0.3)
    with pytest.raises(MeasureError):
        phases.transition_ps(time, np.zeros_like(time), 0.14, 0.56, "rise")


# ------------------------------------------------------------------------------
# Hierarchy and mismatch
# ------------------------------------------------------------------------------

def test_mismatch_copies_every_device_with_fixed_seed():
    library = phases.read_library([CASES / "phases_library.sp"])
    texts = []
    for _ in range(2):
        definitions = []
        name = phases.with_mismatch(library, "pair", "s7", np.random.default_rng(7), 0.015,
                                    definitions)
        texts.append("\n".join(definitions))
    assert name == "pair_s7"
    assert texts[0] == texts[1]
    shifts = [float(line.split("delvtrand=")[1]) for line in texts[0].splitlines()
              if line.startswith("N")]
    assert len(shifts) == 4 and len(set(shifts)) == 4
    assert "leaf_s7_xfirst" in texts[0] and "leaf_s7_xsecond" in texts[0]


def test_mismatch_sigma_scales_with_fins():
    library = phases.read_library([CASES / "phases_library.sp"])
    wide, narrow = [], []
    rng = np.random.default_rng(3)
    for index in range(400):
        definitions = []
        phases.with_mismatch(library, "leaf", f"s{index}", rng, 0.015, definitions)
        for line in definitions[0].splitlines():
            if line.startswith("N1"):
                wide.append(float(line.split("delvtrand=")[1]))
            elif line.startswith("N2"):
                narrow.append(float(line.split("delvtrand=")[1]))
    assert np.std(narrow) == pytest.approx(0.015, rel=0.15)
    assert np.std(wide) == pytest.approx(0.0075, rel=0.15)


def test_internal_nodes_and_missing_fins():
    library = phases.read_library([CASES / "phases_library.sp"])
    nodes = phases.internal_nodes(library, "pair", "xtop")
    assert nodes == ["xtop.mid", "xtop.xfirst.mid", "xtop.xsecond.mid"]
    library["leaf"].body[0] = "N1 y a vdd vdd pmos_rvt l=20n"
    with pytest.raises(ValueError):
        phases.with_mismatch(library, "leaf", "s1", np.random.default_rng(1), 0.015, [])


def test_shifts_reach_only_the_named_device_with_its_path():
    library = phases.read_library([CASES / "phases_library.sp"])
    definitions = []
    seen = []

    def draw(path, nfin):
        seen.append((path, nfin))
        return 0.0075 if path == "xsecond.n1" else 0.0

    phases.with_shifts(library, "pair", "v", draw, definitions)
    assert seen == [("xfirst.n1", 4), ("xfirst.n2", 1), ("xsecond.n1", 4), ("xsecond.n2", 1)]
    text = "\n".join(definitions)
    assert text.count("delvtrand=0.007500") == 1
    second = next(d for d in definitions if d.startswith(".subckt leaf_v_xsecond"))
    assert "N1 y a vdd vdd pmos_rvt nfin=4 l=20n delvtrand=0.007500" in second
