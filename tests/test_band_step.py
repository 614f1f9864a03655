# ==============================================================================
# test_band_step.py   Known answers for the band step run's figures
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from minocta import measure, ringsim, spice  # noqa: E402

VDD = 0.7
PERIOD = loop.REF_PERIOD
FIRST = 1e-9
STEP = FIRST + loop.STEP_CYCLE * PERIOD


@pytest.fixture
def corner():
    return spice.locked_corners()["tt"]


def reference(cycles=200):
    return FIRST + PERIOD * np.arange(cycles)


# ------------------------------------------------------------------------------
# Edge offsets
# ------------------------------------------------------------------------------

def test_edge_offsets_of_a_late_and_an_early_feedback():
    ref = reference()
    assert loop.edge_offsets(ref, ref + 12e-12) == pytest.approx(np.full(ref.size, 12e-12), abs=1e-15)
    assert loop.edge_offsets(ref, ref + 24e-12) == pytest.approx(np.full(ref.size, 24e-12), abs=1e-15)
    assert loop.edge_offsets(ref, ref - 12e-12) == pytest.approx(np.full(ref.size, -12e-12), abs=1e-15)


def test_edge_offsets_take_every_sixteenth_output_edge():
    ref = reference(50)
    output = FIRST - 1e-9 + 30e-12 + PERIOD / 16 * np.arange(60 * 16)
    assert loop.edge_offsets(ref, output, 16) == pytest.approx(np.full(ref.size, 30e-12), abs=1e-15)
    # every eighth edge would walk half a reference period a cycle
    assert loop.edge_offsets(ref, output, 8)[3] == pytest.approx(30e-12 - 1.5 * PERIOD, abs=1e-15)


def test_edge_offsets_show_a_slipped_cycle_as_a_whole_period():
    ref = reference(20)
    feedback = np.delete(ref + 5e-12, 10)
    feedback = np.append(feedback, feedback[-1] + PERIOD)
    offsets = loop.edge_offsets(ref, feedback)
    assert offsets[9] == pytest.approx(5e-12, abs=1e-15)
    assert offsets[10] == pytest.approx(PERIOD + 5e-12, abs=1e-15)


def test_edge_offsets_of_garbled_edges_fail():
    ref = reference(20)
    for edges in ([], ref[::-1], np.where(np.arange(20) == 4, np.nan, ref), ref[:15]):
        with pytest.raises(measure.MeasureError):
            loop.edge_offsets(ref, edges)
    for per_cycle in (0, 1.5, True):
        with pytest.raises(measure.MeasureError):
            loop.edge_offsets(ref, ref, per_cycle)


# ------------------------------------------------------------------------------
# Excursion and recovery
# ------------------------------------------------------------------------------

def offsets_with(after_step, before=4e-12, early=80e-12):
    """Offsets of 100 reference edges: EARLY over the first ten, BEFORE up
    to the step, then AFTER_STEP (a list) and BEFORE again."""
    times = reference(100)
    offsets = np.full(times.size, before)
    offsets[:10] = early
    first = int(np.searchsorted(times, STEP - PERIOD / 2))
    offsets[first:first + len(after_step)] = after_step
    return times, offsets, first


def test_excursion_against_the_baseline_before_the_step():
    times, offsets, first = offsets_with([4e-12, 34e-12, 20e-12, 9e-12])
    found = loop.step_excursion(times, offsets, STEP)
    assert found["baseline"] == pytest.approx(4e-12)
    assert found["spread"] == pytest.approx(0.0)
    assert found["peak"] == pytest.approx(30e-12)
    assert found["peak_time"] == pytest.approx(PERIOD)


def test_excursion_takes_the_larger_of_either_sign_in_both_orders():
    for pair, peak in (([34e-12, -46e-12], -50e-12), ([-46e-12, 34e-12], -50e-12),
                       ([54e-12, -26e-12], 50e-12), ([-26e-12, 54e-12], 50e-12)):
        times, offsets, _ = offsets_with(pair)
        assert loop.step_excursion(times, offsets, STEP)["peak"] == pytest.approx(peak)


def test_excursion_baseline_is_the_mean_of_the_last_sixteen_edges():
    times, offsets, first = offsets_with([])
    offsets[first - 16:first] = np.where(np.arange(16) % 2, 2e-12, 6e-12)
    found = loop.step_excursion(times, offsets, STEP)
    assert found["baseline"] == pytest.approx(4e-12)
    assert found["spread"] == pytest.approx(4e-12)


def test_excursion_of_garbled_or_short_offsets_fails():
    times, offsets, first = offsets_with([30e-12])
    with pytest.raises(measure.MeasureError):
        loop.step_excursion(times[:-1], offsets, STEP)
    broken = offsets.copy()
    broken[first + 3] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.step_excursion(times, broken, STEP)
    with pytest.raises(measure.MeasureError):
        loop.step_excursion(times[first - 15:], offsets[first - 15:], STEP)
    with pytest.raises(measure.MeasureError):
        loop.step_excursion(times, offsets, times[-1] + PERIOD)


def test_recovery_is_the_first_edge_of_the_last_stretch_within_ten_ps():
    times, offsets, first = offsets_with([4e-12, 104e-12, -46e-12, 19e-12, -8e-12, 12e-12, 6e-12])
    assert loop.recovery_time(times, offsets, STEP, 4e-12) == pytest.approx(5 * PERIOD)
    # within 20 ps it returns two edges sooner, and either sign counts
    assert loop.recovery_time(times, offsets, STEP, 4e-12, 20e-12) == pytest.approx(3 * PERIOD)
    assert loop.recovery_time(times, -offsets, STEP, -4e-12) == pytest.approx(5 * PERIOD)


def test_recovery_of_a_run_that_never_returns_is_none_and_of_a_quiet_one_zero():
    times, offsets, _ = offsets_with([])
    assert loop.recovery_time(times, offsets, STEP, 4e-12) == 0.0
    offsets[-1] = 30e-12
    assert loop.recovery_time(times, offsets, STEP, 4e-12) is None


def test_recovery_of_garbled_offsets_fails():
    times, offsets, first = offsets_with([30e-12])
    with pytest.raises(measure.MeasureError):
        loop.recovery_time(times, offsets, STEP, float("nan"))
    offsets[first + 2] = np.inf
    with pytest.raises(measure.MeasureError):
        loop.recovery_time(times, offsets, STEP, 4e-12)
    with pytest.raises(measure.MeasureError):
        loop.recovery_time(times, offsets[:-1], STEP, 4e-12)


# ------------------------------------------------------------------------------
# Lock window counts
# ------------------------------------------------------------------------------

def sampling(windows=2):
    """Falling reference edges from the first, and feedback edges half a
    period from them, over one window before the step and WINDOWS after."""
    samples = FIRST + PERIOD / 2 + PERIOD * np.arange(loop.STEP_CYCLE + windows * 64 + 1)
    return samples, FIRST + PERIOD * np.arange(samples.size + 1)


def test_windows_in_lock_count_64():
    samples, feedback = sampling()
    assert loop.window_counts(samples, feedback, STEP, after=2) == [64, 64, 64]


def test_a_slipped_or_added_cycle_counts_in_its_own_window():
    samples, feedback = sampling()
    # the window before the step ends on the sample half a period before it
    assert loop.window_counts(samples, np.delete(feedback, 64), STEP, after=2) == [63, 64, 64]
    assert loop.window_counts(samples, np.delete(feedback, 65), STEP, after=2) == [64, 63, 64]
    extra = np.sort(np.append(feedback, STEP + 70 * PERIOD + PERIOD / 4))
    assert loop.window_counts(samples, extra, STEP, after=2) == [64, 64, 65]
    assert loop.window_counts(samples, feedback[::2], STEP, after=2) == [32, 32, 32]


def test_window_counts_that_the_run_cannot_hold_or_garbled_edges_fail():
    samples, feedback = sampling()
    with pytest.raises(measure.MeasureError):
        loop.window_counts(samples, feedback, STEP, after=3)
    with pytest.raises(measure.MeasureError):
        loop.window_counts(samples[2:], feedback, STEP, after=2)
    with pytest.raises(measure.MeasureError):
        loop.window_counts(samples, feedback[::-1], STEP, after=2)
    broken = samples.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.window_counts(broken, feedback, STEP, after=2)


# ------------------------------------------------------------------------------
# Start band and deck
# ------------------------------------------------------------------------------

def curves_locking_at(locks, presets):
    """Falling tuning curves of 6% per 0.1 V that reach 4.0 GHz at each band's vctrl in LOCKS."""
    return {band: {v: 4e9 * (1 - 0.6 * (v - lock)) for v in presets} for band, lock in locks.items()}


def test_tracking_start_takes_the_neighbour_nearer_an_edge():
    presets = [0.224, 0.35, 0.476]
    # tracking band 0.266 to 0.434 V at 0.7 V
    near_high = curves_locking_at({40: 0.30, 41: 0.35, 42: 0.42}, presets)
    assert loop.tracking_start(presets, near_high, 41, VDD) == (42, pytest.approx(0.42), pytest.approx(0.35))
    near_low = curves_locking_at({40: 0.28, 41: 0.35, 42: 0.40}, presets)
    assert loop.tracking_start(presets, near_low, 41, VDD)[:2] == (40, pytest.approx(0.28))


def test_tracking_start_leaves_out_a_neighbour_that_does_not_lock():
    presets = [0.224, 0.35, 0.476]
    curves = curves_locking_at({40: 0.30, 41: 0.35, 42: 0.60}, presets)
    assert loop.tracking_start(presets, curves, 41, VDD)[0] == 40
    with pytest.raises(measure.MeasureError):
        loop.tracking_start(presets, curves_locking_at({41: 0.35, 42: 0.60}, presets), 41, VDD)


def test_tracking_start_that_does_not_move_toward_the_middle_fails():
    presets = [0.224, 0.35, 0.476]
    with pytest.raises(measure.MeasureError):
        loop.tracking_start(presets, curves_locking_at({40: 0.33, 41: 0.43}, presets), 41, VDD)


def test_band_step_deck_steps_every_changed_bit_at_the_step(corner, tmp_path):
    deck = loop.band_step_deck(corner, tmp_path, "band_step", 31, 32, 33, 1.8e-6, {"vctrl": 0.3}, 0.9e-9, STEP)
    assert "Vband" not in deck and "wrdata" not in deck
    for bit, (before, after) in enumerate(zip(ringsim.band_bits(31), ringsim.band_bits(32))):
        line = next(line for line in deck.splitlines() if line.startswith(f"Bband{bit} band{bit} 0 v="))
        assert line.startswith(f"Bband{bit} band{bit} 0 v={VDD * before:g}")
        assert f"{(after - before) * VDD:+g}" in line and f"{STEP:.6e}" in line
    vectors = " ".join(loop.STEP_VECTORS)
    assert f".save {vectors}\n" in deck and f"write band_step.raw {vectors}\n" in deck
    assert f".tran {loop.CORE_STEP} 1.800000e-06 0 {loop.CORE_STEP}\n" in deck


def test_band_step_deck_without_its_core_lines_fails(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "core_deck", lambda *args, **kwargs: "* empty\n.end\n")
    with pytest.raises(ValueError):
        loop.band_step_deck(corner, tmp_path, "band_step", 31, 32, 33, 1.8e-6, {"vctrl": 0.3}, 0.9e-9, STEP)


# ------------------------------------------------------------------------------
# Figures of a whole run
# ------------------------------------------------------------------------------

def clock(time, edges, period):
    edges = np.concatenate([[edges[0] - period], edges, [edges[-1] + period]])
    phase = np.interp(time, edges, np.arange(edges.size))
    return VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * phase)))


def bump(time, size):
    """A ringing phase excursion from STEP, largest (about 0.4 SIZE) 28 ns after it."""
    after = np.maximum(time - STEP, 0.0)
    return size * np.exp(-after / 40e-9) * np.sin(after / 30e-9)


def step_run(size=200e-12, stop=STEP + 64 * PERIOD):
    time = np.arange(0, stop + 10e-12, 2e-12)
    ref = FIRST + PERIOD * np.arange(-1, int(stop / PERIOD) + 3)
    feedback = ref + 5e-12 + bump(ref, size)
    output = FIRST + 30e-12 + PERIOD / 16 * np.arange(-16, int(stop * 4e9) + 40)
    output = output + bump(output, size)
    return {"time": time, "v(xcore.ref)": clock(time, ref, PERIOD), "v(xcore.fb)": clock(time, feedback, PERIOD),
            "v(ph0)": clock(time, output, PERIOD / 16), "v(ref_out)": clock(time, ref + 20e-12, PERIOD),
            "v(fb_out)": clock(time, feedback + 20e-12, PERIOD), "v(vctrl)": np.where(time < STEP, 0.42, 0.35)}


def test_figures_of_a_known_step():
    stop = STEP + 64 * PERIOD
    found, history = loop.band_step_figures(step_run(), VDD, FIRST, STEP, stop, windows=1)
    assert found["counts"] == [64, 64]
    for name, baseline in (("fb", 5e-12), ("ph0", 30e-12)):
        assert found[name]["baseline"] == pytest.approx(baseline, abs=0.1e-12)
        assert found[name]["peak"] == pytest.approx(79.8e-12, abs=0.5e-12)
        assert found[name]["peak_time"] == pytest.approx(28e-9)
        assert found[name]["recovery"] == pytest.approx(84e-9)
    assert found["vctrl_before"] == pytest.approx(0.42) and found["vctrl_after"] == pytest.approx(0.35)
    assert len(history) == loop.STEP_CYCLE + 64
    doubled, _ = loop.band_step_figures(step_run(400e-12), VDD, FIRST, STEP, stop, windows=1)
    assert doubled["fb"]["peak"] == pytest.approx(159.6e-12, abs=1e-12)


def test_figures_of_a_short_or_incomplete_run_fail():
    stop = STEP + 64 * PERIOD
    data = step_run()
    with pytest.raises(measure.MeasureError):
        loop.band_step_figures(data, VDD, FIRST, STEP, stop + PERIOD, windows=1)
    with pytest.raises(measure.MeasureError):
        loop.band_step_figures(data, VDD, FIRST, STEP, stop, windows=2)
    del data["v(fb_out)"]
    with pytest.raises(KeyError):
        loop.band_step_figures(data, VDD, FIRST, STEP, stop, windows=1)
