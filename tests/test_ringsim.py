# ==============================================================================
# test_ringsim.py   Stepped oscillator runs and the ring bench's figures
# ==============================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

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


def test_schedule_with_a_hold_for_each_band_change():
    levels = [0.2, 0.3]
    periods = {5: [100e-12, 110e-12], 4: [200e-12, 210e-12], 3: [300e-12, 310e-12]}
    holds = {(5, 4): 2.0, (4, 3): 0.25}
    points, _ = ringsim.schedule([5, 4, 3], levels, periods, lambda previous, band: holds[previous, band])
    ends = [end for _, _, _, end in points]
    assert ends[2] - ends[1] == pytest.approx((2.0 + ringsim.LEVEL_HOLD) * 210e-12)
    assert ends[4] - ends[3] == pytest.approx((0.25 + ringsim.LEVEL_HOLD) * 300e-12)
    # the read of each point starts the same time before its end
    for band, index, start, end in points:
        assert end - start == pytest.approx((ringsim.LEVEL_HOLD - ringsim.SETTLE_FRACTION) * periods[band][index])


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


def test_period_guesses_follow_a_convex_band_law():
    def period(band):
        return 0.2e-9 + 1e-11 * (63 - band) + 1.5e-13 * (63 - band) ** 2

    anchors = {band: [1 / period(band), 0.5 / period(band)] for band in ring.ANCHORS}
    for band in (5, 32, 50):
        guesses = ring.guessed_periods(anchors, band)
        assert guesses == pytest.approx([ring.GUESS_MARGIN * period(band), ring.GUESS_MARGIN * 2 * period(band)])


def test_period_guesses_never_fall_below_the_fastest_anchor():
    anchors = {63: [5 * GHZ], 42: [1 * GHZ], 21: [5 * GHZ], 0: [1 * GHZ]}
    for band in range(ringsim.BANDS):
        assert ring.guessed_periods(anchors, band)[0] >= ring.GUESS_MARGIN * 0.2e-9 * (1 - 1e-12)


def test_longer_hold_only_where_a_capacitor_above_the_half_unit_switches_in():
    assert ring.band_hold(48, 47) == ring.SWITCHED_IN_HOLD
    assert ring.band_hold(47, 48) == ring.SWITCHED_IN_HOLD
    assert ring.band_hold(32, 31) == ring.SWITCHED_IN_HOLD
    assert ring.band_hold(62, 61) == ring.SWITCHED_IN_HOLD
    assert ring.band_hold(47, 46) == ringsim.BAND_HOLD
    assert ring.band_hold(46, 47) == ringsim.BAND_HOLD
    assert ring.band_hold(61, 60) == ringsim.BAND_HOLD
    assert ring.SWITCHED_IN_HOLD > ringsim.BAND_HOLD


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


# ------------------------------------------------------------------------------
# Tuning-curve runs without the phase buffers
# ------------------------------------------------------------------------------

CLOCKGEN = """* clock generator
.subckt clockgen vctrl band1 band0 ph0 ph1
+ tap0 tap1 vdd vss
Xring vctrl band1 band0 r0 r1 vdd vss ring
Xdts0 r0 r1 d0 vdd vss dts
Xdts1 r1 r0 d1 vdd vss dts
Xout0 d0 ph0 vdd vss phase_buffer
Xtap0 d0 tap0 vdd vss phase_buffer
Xout1 d1 ph1 vdd vss phase_buffer
Xtap1 d1 tap1 vdd vss phase_buffer
Cwire_d0 d0 vss {1f*wire_scale}
.ends
"""


def test_unbuffered_clockgen_keeps_ring_converters_and_wires(tmp_path, monkeypatch):
    monkeypatch.setattr(ringsim, "PHASES", 2)
    path = tmp_path / "clockgen.sp"
    path.write_text(CLOCKGEN)
    lines = ringsim.unbuffered_subckt(path).splitlines()
    assert lines[0] == ".subckt clockgen_unbuffered vctrl band1 band0 d0 d1 vdd vss"
    assert lines[-1] == ".ends"
    assert not any("phase_buffer" in line for line in lines)
    assert "Xdts1 r1 r0 d1 vdd vss dts" in lines
    assert "Cwire_d0 d0 vss {1f*wire_scale}" in lines


def test_unbuffered_clockgen_without_a_buffer_or_subckt_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ringsim, "PHASES", 2)
    path = tmp_path / "clockgen.sp"
    path.write_text(CLOCKGEN.replace("Xout1 d1 ph1 vdd vss phase_buffer\n", ""))
    with pytest.raises(ringsim.spice.SimulationError):
        ringsim.unbuffered_subckt(path)
    path.write_text(CLOCKGEN.replace(".ends\n", ""))
    with pytest.raises(ringsim.spice.SimulationError):
        ringsim.unbuffered_subckt(path)
    with pytest.raises(ringsim.spice.SimulationError):
        ringsim.unbuffered_subckt(tmp_path / "missing.sp")


def test_unbuffered_output_nodes():
    assert ringsim.output_nodes() == [f"ph{k}" for k in range(8)]
    assert ringsim.output_nodes(buffers=False) == [f"d{k}" for k in range(8)]


def test_unbuffered_deck_piece_follows_the_clockgen_netlist(tmp_path):
    # clockgen with its wire loads as the netlist build writes it, from the source
    spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
    netlist = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(netlist)
    path = tmp_path / "clockgen.sp"
    source = ROOT / "spice" / "clockgen.sp"
    path.write_text(netlist.add_wire_loads(source.read_text(), netlist.BLOCK_WIRE, source))
    piece = [line for line in ringsim.UNBUFFERED.read_text().splitlines() if not line.startswith("*")]
    assert piece == ringsim.unbuffered_subckt(path).splitlines()


# ------------------------------------------------------------------------------
# Decks of benches/ring with the values the benches give
# ------------------------------------------------------------------------------

def settings(text):
    return {line.split()[1].split("=")[0]: line.split("=", 1)[1]
            for line in text.splitlines() if line.startswith(".param ")}


@pytest.fixture
def tt():
    return ringsim.spice.locked_corners()["tt"]


@pytest.mark.parametrize("buffers,sense", [(False, False), (True, False), (True, True)])
def test_stepped_decks_fill(tt, tmp_path, buffers, sense):
    levels = ringsim.levels_for(tt)
    periods = {63: [250e-12] * len(levels), 62: [255e-12] * len(levels)}
    points, stop = ringsim.schedule([63, 62], levels, periods)
    text = ringsim.stepped_deck(tt, tmp_path, [63, 62], levels, points, stop, "bands", buffers, sense)
    assert settings(text)["stop"] == f"{stop:.4e}"
    assert ".include bands_steps.sp" in text.splitlines()
    assert (tmp_path / "corner.spice").exists()
    steps = (tmp_path / "bands_steps.sp").read_text()
    assert steps.count("Bband") == ringsim.BAND_BITS
    assert (ringsim.SENSE in steps) == sense
    phases = [f"v({node})" for node in ringsim.output_nodes(buffers)]
    assert any(line.split()[2:] == phases for line in text.splitlines() if line.strip().startswith("wrdata"))
    if buffers:
        assert settings(text)["sense"] == str(int(sense))
        assert f"Cph7 ph7 0 {ringsim.SERIALIZER_LOAD}" in text
        assert ringsim.SENSED in text
    else:
        assert f".include {ringsim.UNBUFFERED}" in text.splitlines()


def test_unbuffered_stepped_deck_has_no_sensed_run(tt, tmp_path):
    levels = ringsim.levels_for(tt)
    points, stop = ringsim.schedule([63], levels, {63: [250e-12] * len(levels)})
    with pytest.raises(ValueError):
        ringsim.stepped_deck(tt, tmp_path, [63], levels, points, stop, "bands", buffers=False, sense=True)


@pytest.mark.parametrize("mode,even,odd,offset", [
    ("common_mode_high_low", "0.7", "0", "-0.002"),
    ("common_mode_low_high", "0", "0.7", "0.002"),
    ("supply_ramp", None, None, None),
])
def test_start_decks_fill(tt, tmp_path, mode, even, odd, offset):
    text = ringsim.start_deck(tt, tmp_path, 41, 0.476, mode, 3.25e-9, "start")
    values = settings(text)
    assert values["stop"] == "3.2500e-09" and values["vctrl"] == "0.476"
    # band 41 is 101001
    assert [values[f"bit{bit}"] for bit in reversed(range(6))] == ["1", "0", "1", "0", "0", "1"]
    assert (values.get("even"), values.get("odd"), values.get("offset")) == (even, odd, offset)
    assert f".include {ringsim.UNBUFFERED}" in text.splitlines()
    assert ("i(Bdd)" in text) == (mode == "supply_ramp")


def test_unknown_start_mode_fails(tt, tmp_path):
    with pytest.raises(ValueError):
        ringsim.start_deck(tt, tmp_path, 41, 0.476, "cold", 3e-9, "start")


# ------------------------------------------------------------------------------
# Settled readings and retries of single bands
# ------------------------------------------------------------------------------

def run_of(bands, frequencies, guesses):
    """Schedule of BANDS at three levels with GUESSES, read as FREQUENCIES."""
    periods = {band: list(guesses[band]) for band in bands}
    points, _ = ringsim.schedule(bands, [0.2, 0.35, 0.5], periods)
    readings = [frequencies[band][index] for band, index, _, _ in points]
    return points, readings, periods


def test_settled_bands_are_kept():
    frequencies = {5: [5 * GHZ, 4 * GHZ, 3 * GHZ], 4: [4 * GHZ, 3 * GHZ, 2 * GHZ]}
    guesses = {band: [1.05 / f for f in frequencies[band]] for band in frequencies}
    curves, retries, errors = ring.judged(*run_of([5, 4], frequencies, guesses))
    assert curves == frequencies
    assert retries == {} and errors == {}


def test_a_short_guess_retries_only_its_band_at_the_measured_periods():
    frequencies = {5: [5 * GHZ, 4 * GHZ, 3 * GHZ], 4: [4 * GHZ, 3 * GHZ, 2 * GHZ]}
    guesses = {band: [1.05 / f for f in frequencies[band]] for band in frequencies}
    # level 1 of band 4 runs 30% slower than its guess
    guesses[4][1] = 0.7 / frequencies[4][1]
    curves, retries, errors = ring.judged(*run_of([5, 4], frequencies, guesses))
    assert list(curves) == [5] and list(errors) == [4]
    assert retries[4] == pytest.approx([ring.RETRY_MARGIN / f for f in frequencies[4]])
    # the same short guess on the other band, in the other order
    guesses = {band: [1.05 / f for f in frequencies[band]] for band in frequencies}
    guesses[5][1] = 0.7 / frequencies[5][1]
    curves, retries, errors = ring.judged(*run_of([4, 5], frequencies, guesses))
    assert list(curves) == [4] and list(retries) == [5]


def test_a_failed_reading_doubles_its_guess():
    frequencies = {5: [5 * GHZ, MeasureError("no edges"), 3 * GHZ]}
    guesses = {5: [0.21e-9, 0.26e-9, 0.35e-9]}
    curves, retries, errors = ring.judged(*run_of([5], frequencies, guesses))
    assert curves == {}
    assert "no edges" in errors[5]
    assert retries[5] == pytest.approx([ring.RETRY_MARGIN / (5 * GHZ), 2 * 0.26e-9, ring.RETRY_MARGIN / (3 * GHZ)])


class SerialPool:
    def map(self, function, jobs):
        return [function(job) for job in jobs]


def test_a_band_that_fails_its_retry_stops_the_bench(monkeypatch):
    runs = []

    def fake_job(args):
        _, _, bands, _, periods, name = args
        runs.append((name, bands))
        if name.startswith("retry"):
            return {}, {bands[0]: periods[bands[0]]}, {bands[0]: f"band {bands[0]}: no edges"}
        return {7: [1.0]}, {6: [2e-10]}, {6: "band 6: no edges"}

    monkeypatch.setattr(ring, "curve_job", fake_job)
    job = (Corner, None, [7, 6], [0.2], {7: [1e-10], 6: [1e-10]}, "bands07")
    with pytest.raises(MeasureError, match="band 6"):
        ring.measured([job], SerialPool())
    assert runs == [("bands07", [7, 6]), ("retry06", [6])]


def test_a_band_that_passes_its_retry_is_kept(monkeypatch):
    def fake_job(args):
        _, _, bands, _, periods, name = args
        if name.startswith("retry"):
            return {bands[0]: [2.0]}, {}, {}
        return {7: [1.0]}, {6: [2e-10]}, {6: "band 6: no edges"}

    monkeypatch.setattr(ring, "curve_job", fake_job)
    job = (Corner, None, [7, 6], [0.2], {7: [1e-10], 6: [1e-10]}, "bands07")
    assert ring.measured([job], SerialPool()) == {7: [1.0], 6: [2.0]}
