# ==============================================================================
# test_loop_figures.py   Known answers for the loop bench's figures
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from minocta import measure, spice  # noqa: E402

VDD = 0.7


def square(time, frequency, delay):
    """Clock with rising edges at delay + k / frequency and smooth edges."""
    phase = 2 * np.pi * (time - delay) * frequency
    return VDD / 2 * (1 + np.tanh(8 * np.sin(phase)))


def waveforms(fb_delay, ppm, stop=80e-9, out_delay=0.1e-12):
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    return {
        "time": time,
        "v(xcore.ref)": square(time, 250e6, 1e-9),
        "v(xcore.fb)": square(time, 250e6, 1e-9 + fb_delay),
        "v(ph0)": square(time, 4e9 * (1 + ppm * 1e-6), out_delay),
        "v(vctrl)": np.full_like(time, 0.3),
        "i(Vdd)": np.full_like(time, -1.5e-3),
    }


@pytest.fixture
def corner():
    return spice.locked_corners()["tt"]


def test_known_phase_frequency_and_power(corner):
    data = waveforms(fb_delay=12e-12, ppm=80)
    result = loop.figures(data, corner, 80e-9)
    assert result["phase_error_ps"] == pytest.approx(12.0, abs=0.5)
    assert result["freq_error_ppm"] == pytest.approx(80.0, abs=5.0)
    assert result["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert result["spur_dbc"] < -60


def test_feedback_leading_and_lagging_read_the_same_size(corner):
    late = loop.figures(waveforms(fb_delay=20e-12, ppm=0), corner, 80e-9)
    early = loop.figures(waveforms(fb_delay=-20e-12, ppm=0), corner, 80e-9)
    assert late["phase_error_ps"] == pytest.approx(20.0, abs=0.5)
    assert early["phase_error_ps"] == pytest.approx(20.0, abs=0.5)


def test_reference_edge_at_the_end_of_the_run_is_left_out(corner):
    # the run stops just after a reference edge, before its lagging feedback edge
    for fb_delay in (2e-12, -2e-12):
        data = waveforms(fb_delay=fb_delay, ppm=0, stop=77.0005e-9)
        result = loop.figures(data, corner, 77.0005e-9)
        assert result["phase_error_ps"] == pytest.approx(2.0, abs=0.5)


def test_history_leaves_out_a_reference_edge_at_the_end(corner):
    edges = loop.history(waveforms(fb_delay=2e-12, ppm=0, stop=77.0005e-9), corner, 1e-9)
    assert len(edges) == 19
    assert max(abs(edge["phase_error_ps"]) for edge in edges) == pytest.approx(2.0, abs=0.5)


def test_history_sign(corner):
    edges = loop.history(waveforms(fb_delay=20e-12, ppm=0), corner, 1e-9)
    assert edges[0]["phase_error_ps"] == pytest.approx(-20.0, abs=0.5)
    assert len(edges) == 20


def test_output_phase_does_not_matter(corner):
    # edges 130 ps after the reference leave one edge fewer in the window
    for delay in (0.1e-12, 60e-12, 130e-12, 200e-12):
        result = loop.figures(waveforms(fb_delay=5e-12, ppm=0, out_delay=delay), corner, 80e-9)
        assert result["freq_error_ppm"] < 5
        assert result["spur_dbc"] < -60


def test_short_run_fails(corner):
    data = waveforms(fb_delay=0, ppm=0, stop=70e-9)
    with pytest.raises(measure.MeasureError):
        loop.figures(data, corner, 80e-9)


def test_restart_state_keeps_circuit_nodes_only():
    vectors = {"time": 7e-8, "v(cp_en)": 0.0, "v(n.xcore.xbias.n1#di)": 0.09,
               "v(vctrl)": 0.293, "v(xcore.ibias)": 0.105, "v(xcore.xfilter.vz)": 0.2931,
               "i(vdd)": -1.6e-3}
    state = loop.restart_state(vectors)
    assert state == {"vctrl": 0.293, "xcore.ibias": 0.105, "xcore.xfilter.vz": 0.2931}


def test_restart_state_without_vctrl_fails():
    with pytest.raises(measure.MeasureError):
        loop.restart_state({"v(xcore.ibias)": 0.105, "v(xcore.xfilter.vz)": 0.29})


def test_vctrl_and_c1_move_together():
    state = {"vctrl": 0.293, "xcore.xfilter.vz": 0.2931, "xcore.ibias": 0.105}
    shifted = loop.moved(state, -0.004)
    assert shifted["vctrl"] == pytest.approx(0.289)
    assert shifted["xcore.xfilter.vz"] == pytest.approx(0.2891)
    assert shifted["xcore.ibias"] == 0.105
    assert state["vctrl"] == 0.293


def test_released_frequency_counts_only_after_release(corner):
    time = np.arange(0, 3.5e-9, 1e-12)
    # 2 GHz before the release, 4.004 GHz after it
    slow = square(time, 2e9, 0.1e-12)
    fast = square(time, 4.004e9, 0.1e-12)
    data = {"time": time, "v(ph0)": np.where(time < loop.RELEASE, slow, fast)}
    assert loop.released_frequency(data, corner) == pytest.approx(4.004e9, rel=1e-4)


def test_released_frequency_without_edges_fails(corner):
    time = np.arange(0, 3.5e-9, 1e-12)
    data = {"time": time, "v(ph0)": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        loop.released_frequency(data, corner)


# ------------------------------------------------------------------------------
# Pull-in lock time
# ------------------------------------------------------------------------------

def edges_of(errors_ps):
    return [{"time_ns": 4.0 * k, "phase_error_ps": e, "vctrl_v": 0.35} for k, e in enumerate(errors_ps)]


def test_lock_in_time_is_the_first_edge_of_the_last_stretch_within_the_limit():
    edges = edges_of([250, -120, 60, 10, -30, 8, -5, 3, 1])
    assert loop.lock_in_time(edges, 25e-12) == pytest.approx(20e-9)
    assert loop.lock_in_time(edges, 10e-12) == pytest.approx(20e-9)
    assert loop.lock_in_time(edges, 7e-12) == pytest.approx(24e-9)
    # a late excursion moves the time, either sign
    assert loop.lock_in_time(edges_of([250, 5, 5, 40, 5]), 25e-12) == pytest.approx(16e-9)
    assert loop.lock_in_time(edges_of([250, 5, 5, -40, 5]), 25e-12) == pytest.approx(16e-9)


def test_lock_in_time_of_a_run_that_never_settles_is_none():
    assert loop.lock_in_time(edges_of([250, 120, 60, 30]), 25e-12) is None
    assert loop.lock_in_time(edges_of([3, 2, 1]), 25e-12) == 0.0


def test_lock_in_time_of_garbled_edges_fails():
    with pytest.raises((KeyError, TypeError)):
        loop.lock_in_time([{"time_ns": 0.0}], 25e-12)
    with pytest.raises(TypeError):
        loop.lock_in_time(edges_of(["x", 1]), 25e-12)
    with pytest.raises(measure.MeasureError):
        loop.lock_in_time(edges_of([250, float("nan"), 1]), 25e-12)
    with pytest.raises(measure.MeasureError):
        loop.lock_in_time([], 25e-12)
