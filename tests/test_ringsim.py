# ==============================================================================
# test_ringsim.py   Stepped oscillator runs and the ring bench's figures
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402
from minocta import ringsim  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402

VDD = 0.7
GHZ = 1e9


class Corner:
    vdd = VDD


def phases(time, frequency, order=range(8), lag=None):
    """Eight clocks, ph k lagging ph 0 by k/8 of a cycle, with smooth edges.

    FREQUENCY is a function of time; the phase is its running integral.
    """
    cycles = np.concatenate([[0.0], np.cumsum(frequency(time[1:]) * np.diff(time))])
    waves = []
    for k in order:
        shift = k / 8 + (lag or {}).get(k, 0.0)
        waves.append(VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (cycles - shift)))))
    return waves


def stepped(time):
    return np.where(time < 1e-9, 4.0 * GHZ, 3.0 * GHZ)


TIME = np.arange(0, 2e-9, 0.25e-12)


# ------------------------------------------------------------------------------
# Frequency from the eight phases
# ------------------------------------------------------------------------------

def test_frequency_of_each_step():
    waves = phases(TIME, stepped)
    assert ringsim.phase_frequency(TIME, waves, VDD, 0.3e-9, 0.9e-9) == pytest.approx(4.0 * GHZ, rel=1e-3)
    assert ringsim.phase_frequency(TIME, waves, VDD, 1.3e-9, 1.9e-9) == pytest.approx(3.0 * GHZ, rel=1e-3)


def test_swapped_phases_fail():
    waves = phases(TIME, stepped, order=[0, 2, 1, 3, 4, 5, 6, 7])
    with pytest.raises(MeasureError):
        ringsim.phase_frequency(TIME, waves, VDD, 0.3e-9, 0.9e-9)


def test_ring_running_backwards_fails():
    waves = phases(TIME, stepped, order=[0, 7, 6, 5, 4, 3, 2, 1])
    with pytest.raises(MeasureError):
        ringsim.phase_frequency(TIME, waves, VDD, 0.3e-9, 0.9e-9)


def test_unequal_intervals_fail():
    waves = phases(TIME, stepped, lag={2: 0.02, 6: 0.02})
    with pytest.raises(MeasureError):
        ringsim.phase_frequency(TIME, waves, VDD, 0.3e-9, 0.9e-9)


def test_short_window_and_missing_phase_fail():
    waves = phases(TIME, stepped)
    with pytest.raises(MeasureError):
        ringsim.phase_frequency(TIME, waves, VDD, 0.3e-9, 0.4e-9)
    with pytest.raises(MeasureError):
        ringsim.phase_frequency(TIME, waves[:7], VDD, 0.3e-9, 0.9e-9)
    with pytest.raises(MeasureError):
        ringsim.phase_frequency(TIME, [np.full_like(TIME, VDD)] * 8, VDD, 0.3e-9, 0.9e-9)


# ------------------------------------------------------------------------------
# Stepped runs: plan and sources
# ------------------------------------------------------------------------------

def test_schedule_never_moves_vctrl_at_a_band_change():
    levels = [0.2, 0.3, 0.4]
    periods = {5: [100e-12, 110e-12, 120e-12], 4: [200e-12, 210e-12, 220e-12]}
    points, stop = ringsim.schedule([5, 4], levels, periods)
    assert [(band, index) for band, index, _, _ in points] == [(5, 0), (5, 1), (5, 2), (4, 2), (4, 1), (4, 0)]
    ends = [end for _, _, _, end in points]
    assert stop == pytest.approx(ends[-1])
    assert np.all(np.diff(ends) > 0)
    first = (ringsim.START_HOLD + ringsim.LEVEL_HOLD) * 100e-12
    assert ends[0] == pytest.approx(first)
    changed = (ringsim.BAND_HOLD + ringsim.LEVEL_HOLD) * 220e-12
    assert ends[3] - ends[2] == pytest.approx(changed)
    for _, _, start, end in points:
        assert start < end


def test_stepped_source_values():
    line = ringsim.stepped_source("vctrl", "vctrl", [(0.0, 0.2), (1e-9, 0.35), (2e-9, 0.5)])
    name, plus, minus, expression = line.split(maxsplit=3)
    assert (name, plus, minus) == ("Bvctrl", "vctrl", "0")
    function = expression.removeprefix("v=")

    def value(time):
        return eval(function, {"tanh": np.tanh, "time": time})

    assert value(0.5e-9) == pytest.approx(0.2, abs=1e-9)
    assert value(1.5e-9) == pytest.approx(0.35, abs=1e-9)
    assert value(2.5e-9) == pytest.approx(0.5, abs=1e-9)


def test_band_bits_and_range():
    assert ringsim.band_bits(63) == [1] * 6
    assert ringsim.band_bits(32) == [0, 0, 0, 0, 0, 1]
    assert ringsim.band_bits(1) == [1, 0, 0, 0, 0, 0]
    with pytest.raises(ValueError):
        ringsim.band_bits(64)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def clock(time, frequency):
    return VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * frequency * time)))


def test_start_counts_only_the_expected_frequency():
    stop = 3e-9
    time = np.arange(0, stop, 0.5e-12)
    assert ringsim.started(time, clock(time, 4 * GHZ), VDD, stop, 4 * GHZ)
    assert not ringsim.started(time, clock(time, 8 * GHZ), VDD, stop, 4 * GHZ)
    assert not ringsim.started(time, clock(time, 2 * GHZ), VDD, stop, 4 * GHZ)
    stuck = np.where(time < 1e-9, clock(time, 4 * GHZ), VDD)
    assert not ringsim.started(time, stuck, VDD, stop, 4 * GHZ)


def test_start_glitch_before_the_last_periods_is_ignored():
    stop = 3.1e-9
    time = np.arange(0, stop, 0.5e-12)
    wave = clock(time, 4 * GHZ)
    glitch = (time > 2.38e-9) & (time < 2.4e-9)
    wave[glitch] = VDD - wave[glitch]
    assert ringsim.started(time, wave, VDD, stop, 4 * GHZ)


# ------------------------------------------------------------------------------
# Ring bench figures
# ------------------------------------------------------------------------------

def test_period_guesses_between_anchors():
    anchors = {63: [5 * GHZ, 4 * GHZ], 0: [1 * GHZ, 0.5 * GHZ]}
    periods = ring.guessed_periods(anchors, 63)
    assert periods == pytest.approx([ring.GUESS_MARGIN * 0.2e-9, ring.GUESS_MARGIN * 0.25e-9])
    middle = ring.guessed_periods(anchors, 31.5)
    assert middle[1] == pytest.approx(ring.GUESS_MARGIN * (0.25e-9 + 2e-9) / 2)


def curves_for(steps):
    """Bands 0..63 at the five levels, falling 10% over the window, with STEPS between bands."""
    curves = {}
    frequency = 2 * GHZ
    for band in range(ringsim.BANDS):
        curves[band] = [frequency * factor for factor in (1.05, 1.04, 1.0, 0.96, 0.95)]
        frequency *= steps.get(band, 1.02)
    return curves


def test_preset_figures_find_the_widest_step():
    even = ring.preset_figures(curves_for({}), Corner)
    wide = ring.preset_figures(curves_for({40: 1.06}), Corner)
    # a 2% step against an 8% span between the presets
    assert even[1] == pytest.approx(100 * 0.02 / 0.08, rel=0.02)
    assert wide[1] == pytest.approx(100 * 0.06 / 0.08, rel=0.03)
    assert wide[0] < even[0]
    first = ring.preset_figures(curves_for({0: 1.06}), Corner)
    assert first[1] == pytest.approx(wide[1], rel=0.03)
