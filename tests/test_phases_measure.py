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


# ------------------------------------------------------------------------------
# Frequency readings and retuning
# ------------------------------------------------------------------------------

class FakeCorner:
    vdd = 0.7


class FakeBench:
    corner = FakeCorner()


def ring(band, vctrl):
    """Stand-in tuning curves: 0.1 GHz a band, falling 3 GHz/V with vctrl."""
    return 4.03e9 + 0.1e9 * (band - 40) - 3.0e9 * (vctrl - 0.35)


def test_frequency_after_known_answer_and_start():
    # One 400 ps cycle, then 250 ps cycles
    rises = np.concatenate([[0.0], 400e-12 + np.arange(7) * PERIOD])
    corners_t, corners_v = [], []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        fall = rise + 0.5 * (next_rise - rise)
        corners_t += [rise, rise + 10e-12, fall, fall + 10e-12]
        corners_v += [0.0, 0.7, 0.7, 0.0]
    time = np.arange(0, rises[-1], 0.5e-12)
    data = {"time": time, "v(ph0)": np.interp(time, corners_t, corners_v)}
    assert phases.frequency_after(data, 0.35, 300e-12) == pytest.approx(4.0e9, rel=1e-4)
    assert phases.frequency_after(data, 0.35, 0.0) == pytest.approx(6 / 1.65e-9, rel=1e-4)


def test_frequency_after_fails_on_missing_trace_or_edges():
    time = np.arange(0, 4 * PERIOD, 0.5e-12)
    with pytest.raises(MeasureError):
        phases.frequency_after({"time": time, "v(ph1)": clock(time, 0, 0.5)}, 0.35, 0.0)
    with pytest.raises(MeasureError):
        phases.frequency_after({"time": time, "v(ph0)": clock(time, 0, 0.5)}, 0.35, 3.5 * PERIOD)


def test_tuning_slope_known_answer_either_order():
    first, second = (0.35, ring(40, 0.35)), (0.36, ring(40, 0.36))
    assert phases.tuning_slope(first, second) == pytest.approx(-3.0e9)
    assert phases.tuning_slope(second, first) == pytest.approx(-3.0e9)


def test_tuning_slope_fails_on_rising_flat_or_garbled():
    with pytest.raises(MeasureError):
        phases.tuning_slope((0.35, 4.0e9), (0.36, 4.1e9))
    with pytest.raises(MeasureError):
        phases.tuning_slope((0.35, 4.0e9), (0.35, 3.9e9))
    with pytest.raises(MeasureError):
        phases.tuning_slope((0.35, np.nan), (0.36, 3.9e9))


def test_retuned_vctrl_moves_the_right_way():
    window = (0.2, 0.5)
    # A fast sample needs more vctrl, a slow one less
    assert phases.retuned_vctrl(0.35, 4.06e9, -3.0e9, window) == pytest.approx(0.37)
    assert phases.retuned_vctrl(0.35, 3.94e9, -3.0e9, window) == pytest.approx(0.33)
    with pytest.raises(MeasureError):
        phases.retuned_vctrl(0.35, 4.6e9, -3.0e9, window)
    with pytest.raises(MeasureError):
        phases.retuned_vctrl(0.35, 4.06e9, 3.0e9, window)
    with pytest.raises(MeasureError):
        phases.retuned_vctrl(0.35, np.nan, -3.0e9, window)


def fake_samples(monkeypatch, offset_hz, gain=1.0):
    runs = []

    def frequency(vctrl):
        return offset_hz + 4.0e9 - gain * 3.0e9 * (vctrl - 0.35)

    def restart_reading(bench, band, vctrl, state, name, seed=None):
        runs.append((name, vctrl))
        return frequency(vctrl)

    def sample_run(bench, band, vctrl, state, name, seed=None, shifts=None):
        runs.append((name, vctrl))
        return [31.25] * 8, [50.0] * 8, frequency(vctrl)

    monkeypatch.setattr(phases, "restart_reading", restart_reading)
    monkeypatch.setattr(phases, "sample_run", sample_run)
    return runs


def test_retuned_sample_in_tolerance_keeps_its_vctrl(monkeypatch):
    runs = fake_samples(monkeypatch, 4.0e6)
    result = phases.retuned_sample(FakeBench(), 40, 0.35, {}, -3.0e9, 1000)
    assert result[2:] == (0.35, pytest.approx(4.004e9), 2)
    assert runs == [("sample1000_read", 0.35), ("sample1000", 0.35)]


def test_retuned_sample_measures_at_the_corrected_vctrl(monkeypatch):
    runs = fake_samples(monkeypatch, -60e6)
    _, _, vctrl, frequency, count = phases.retuned_sample(FakeBench(), 40, 0.35, {}, -3.0e9, 1000)
    assert count == 2 and vctrl == pytest.approx(0.33)
    assert frequency == pytest.approx(4.0e9)
    assert runs == [("sample1000_read", 0.35), ("sample1000", pytest.approx(0.33))]


def test_retuned_sample_takes_a_second_step_when_the_first_falls_short(monkeypatch):
    # A true slope 1.5 times the nominal one leaves half the error after one step
    runs = fake_samples(monkeypatch, 60e6, gain=1.5)
    _, _, vctrl, frequency, count = phases.retuned_sample(FakeBench(), 40, 0.35, {}, -3.0e9, 1000)
    assert count == 4 and frequency == pytest.approx(4.0e9, rel=phases.TUNE_TOLERANCE)
    assert [name for name, _ in runs] == ["sample1000_read", "sample1000", "sample1000_1",
                                          "sample1000_2"]


def test_retuned_sample_fails_when_it_cannot_converge(monkeypatch):
    # A true slope three times the nominal one overshoots further each step
    fake_samples(monkeypatch, 40e6, gain=3.0)
    with pytest.raises(MeasureError):
        phases.retuned_sample(FakeBench(), 40, 0.35, {}, -3.0e9, 1000)


def fake_readings(monkeypatch, frequency_hz):
    """Start-up runs whose ph0 settles at FREQUENCY_HZ after two slow cycles."""
    stops = []

    class Corner:
        vdd = 0.7
        process = "tt"
        wire_scale = 1.0

    class Bench:
        corner = Corner()
        folder = pathlib.Path("unused")

        def deck(self, name, band, vctrl, stop, **options):
            stops.append(stop)
            return ""

    def data(path):
        time = np.arange(0, stops[-1], 0.5e-12)
        if frequency_hz == 0:
            return {"time": time, "v(ph0)": np.zeros_like(time)}
        period = 1 / frequency_hz
        rises = np.concatenate([[5e-12, 5e-12 + 1.3 * period],
                                5e-12 + 2.4 * period + np.arange(200) * period])
        edges_t, edges_v = [], []
        for rise, next_rise in zip(rises[:-1], rises[1:]):
            fall = 0.5 * (rise + next_rise)
            edges_t += [rise, rise + 10e-12, fall, fall + 10e-12]
            edges_v += [0.0, 0.7, 0.7, 0.0]
        return {"time": time, "v(ph0)": np.interp(time, edges_t, edges_v)}

    monkeypatch.setattr(phases.spice, "run", lambda *args, **options: "")
    monkeypatch.setattr(phases.spice, "read_data", data)
    return Bench(), stops


def test_reading_known_answer_without_the_start(monkeypatch):
    bench, stops = fake_readings(monkeypatch, 4.1e9)
    assert phases.reading(bench, 40, 0.35) == pytest.approx(4.1e9, rel=1e-4)
    assert len(stops) == 1


def test_reading_runs_a_slow_band_longer(monkeypatch):
    bench, stops = fake_readings(monkeypatch, 2.0e9)
    assert phases.reading(bench, 40, 0.35) == pytest.approx(2.0e9, rel=1e-4)
    assert len(stops) == 2 and stops[1] == pytest.approx(2 * stops[0])


def test_reading_fails_on_a_stopped_ring(monkeypatch):
    bench, stops = fake_readings(monkeypatch, 0)
    with pytest.raises(MeasureError):
        phases.reading(bench, 40, 0.35)
    assert stops[-1] <= 4 * phases.SETTLE_CYCLES / phases.TARGET_HZ


def fake_tuning(monkeypatch, settled_error=0.0):
    reads = []

    def reading(bench, band, vctrl):
        reads.append((band, round(vctrl, 6)))
        return ring(band, vctrl)

    def settle(bench, band, vctrl):
        return {"node": 0.0}, ring(band, vctrl) * (1 + settled_error)

    monkeypatch.setattr(phases, "reading", reading)
    monkeypatch.setattr(phases, "settle", settle)
    return reads


def test_tune_lands_on_the_band_and_reads_each_point_once(monkeypatch):
    reads = fake_tuning(monkeypatch)
    band, vctrl, state, frequency = phases.tune(FakeBench())
    assert band == 40 and vctrl == pytest.approx(0.36)
    assert frequency == pytest.approx(4.0e9, rel=phases.TUNE_TOLERANCE)
    assert len(reads) == len(set(reads)) == 8
    assert [b for b, _ in reads[:6]] == [32, 48, 40, 36, 38, 39]


def test_tune_fails_when_the_settled_run_disagrees(monkeypatch):
    fake_tuning(monkeypatch, settled_error=0.005)
    with pytest.raises(MeasureError):
        phases.tune(FakeBench())


def test_sample_run_keeps_two_rises_when_one_falls_on_the_window_start(monkeypatch):
    # 0.2% slow, with ph7 crossing 0.1 ps before the start of a two-period window
    period = PERIOD * 1.002
    stop = phases.SAMPLE_CYCLES * PERIOD
    first = stop - 2 * PERIOD - 0.1e-12 - period - 2.5e-12

    class Corner:
        vdd = 0.7

    class Bench:
        corner = Corner()
        folder = pathlib.Path("unused")

        def deck(self, *args, **options):
            return ""

    def data(path):
        time = np.arange(0, stop + 0.25e-12, 0.25e-12)
        traces = {"time": time}
        for k in range(8):
            phase = np.mod(time - first - (k - 7) * period / 8, period)
            traces[f"v(ph{k})"] = 0.7 * (np.clip(phase / 5e-12, 0, 1)
                                         - np.clip((phase - period / 2) / 5e-12, 0, 1))
        return traces

    monkeypatch.setattr(phases.spice, "run", lambda *args, **options: "")
    monkeypatch.setattr(phases.spice, "read_data", data)
    spacings, duties, frequency = phases.sample_run(Bench(), 40, 0.35, {}, "sample")
    assert spacings == pytest.approx([period / 8 * 1e12] * 8, abs=0.05)
    assert duties == pytest.approx([50.0] * 8, abs=0.5)
    assert frequency == pytest.approx(1 / period, rel=1e-4)
