# ==============================================================================
# test_noise_budget.py   Known answers for the loop model and noise budget
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise_budget  # noqa: E402
from minocta import loopmodel, noisesim, phasenoise, spice  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_filter_matches_the_planned_starting_point():
    r, c1, c2 = loopmodel.filter_values(10e6, 20e-6, 1e9, 16)
    assert r == pytest.approx(53e3, rel=0.01)
    assert c1 == pytest.approx(1.36e-12, rel=0.01)
    assert c2 == pytest.approx(0.07e-12, rel=0.03)
    assert c1 / c2 == pytest.approx(19.4)


def test_sized_loop_crosses_at_fc_with_65_degrees():
    loop = loopmodel.Loop.sized(10e6, 20e-6, 1e9, 16)
    assert loop.crossover() == pytest.approx(10e6, rel=1e-6)
    assert loop.phase_margin() == pytest.approx(65.03, abs=0.05)
    assert loop.zero_hz * loop.pole_hz == pytest.approx(1e14, rel=1e-6)


@pytest.mark.parametrize("centre", [0.8, 1.07, 1.25])
def test_centred_filter_peaks_at_centre_times_fc_and_crosses_at_fc(centre):
    loop = loopmodel.Loop.sized(8e6, 20e-6, 2.9e9, 16, centre=centre)
    spread = np.sqrt(1 + loopmodel.CAP_RATIO)
    assert loop.crossover() == pytest.approx(8e6, rel=1e-6)
    assert np.sqrt(loop.zero_hz * loop.pole_hz) == pytest.approx(centre * 8e6, rel=1e-9)
    assert loop.pole_hz / loop.zero_hz == pytest.approx(1 + loopmodel.CAP_RATIO, rel=1e-9)
    expected = np.degrees(np.arctan(spread / centre) - np.arctan(1 / (spread * centre)))
    assert loop.phase_margin() == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("ratio", [19.4, 30.0, 40.0])
def test_filter_ratio_sets_c1_over_c2_and_the_lead(ratio):
    r, c1, c2 = loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16, ratio=ratio, centre=1.2)
    assert c1 / c2 == pytest.approx(ratio, rel=1e-12)
    loop = loopmodel.Loop.sized(8e6, 20e-6, 2.9e9, 16, centre=1.0, ratio=ratio)
    assert (loop.r, loop.c1, loop.c2) == pytest.approx(loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16, ratio=ratio))
    assert loop.crossover() == pytest.approx(8e6, rel=1e-6)
    assert loop.pole_hz / loop.zero_hz == pytest.approx(1 + ratio, rel=1e-9)
    assert loop.phase_margin() == pytest.approx(loopmodel.largest_lead(ratio), abs=1e-6)


def test_largest_lead_of_known_ratios():
    assert loopmodel.largest_lead() == pytest.approx(65.03, abs=0.01)
    assert loopmodel.largest_lead(35.0) == pytest.approx(2 * np.degrees(np.arctan(6.0)) - 90, abs=1e-9)
    assert loopmodel.largest_lead(40.0) > loopmodel.largest_lead(30.0) > loopmodel.largest_lead(19.4)
    with pytest.raises(MeasureError):
        loopmodel.largest_lead(-1.0)
    with pytest.raises(MeasureError):
        loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16, ratio=float("nan"))


def test_centred_filter_of_one_is_the_plain_sizing():
    plain = loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16)
    centred = loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16, centre=1.0)
    assert centred == pytest.approx(plain, rel=1e-12)
    with pytest.raises(MeasureError):
        loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16, centre=0.0)
    with pytest.raises(MeasureError):
        loopmodel.filter_values(8e6, 20e-6, 2.9e9, 16, centre=float("nan"))


def test_centre_above_one_gains_margin_where_delay_binds_the_high_gain_end():
    spreads = [(0.8, 0.9), (1.0, 1.0), (1.2, 1.1)]
    gains = (0.79, 1.0, 1.24)
    margins = {}
    for centre in (1.0, 1.07, 1.2):
        loop = loopmodel.Loop.sized(7.7e6, 20e-6, 2.9e9, 16, 4e-9, 90e-12, centre)
        margins[centre] = loopmodel.worst_case(loop, gains, spreads)[2]
    assert margins[1.07] > margins[1.0] + 0.4
    assert margins[1.07] > margins[1.2] + 0.4


def test_sampling_and_delay_take_their_lag_from_the_margin():
    plain = loopmodel.Loop.sized(10e6, 20e-6, 1e9, 16)
    sampled = loopmodel.Loop.sized(10e6, 20e-6, 1e9, 16, t_ref=4e-9, delay=50e-12)
    lag = 360 * 10e6 * (2e-9 + 50e-12)
    assert sampled.crossover() == pytest.approx(10e6, rel=1e-6)
    assert plain.phase_margin() - sampled.phase_margin() == pytest.approx(lag, abs=0.01)


def test_crossover_scales_with_gain_and_not_with_capacitor_spread():
    loop = loopmodel.Loop.sized(10e6, 20e-6, 1e9, 16)
    assert loop.scaled(gain=1.8).crossover() > 1.6 * 10e6
    assert loop.scaled(gain=0.56).crossover() < 0.62 * 10e6
    assert loop.scaled(cscale=1.1).crossover() == pytest.approx(10e6, rel=0.02)


def test_worst_case_ignores_the_order_of_cases():
    loop = loopmodel.Loop.sized(10e6, 20e-6, 1e9, 16, t_ref=4e-9)
    first = loopmodel.worst_case(loop, (0.56, 1.8), [(0.8, 0.9), (1.2, 1.1)])
    second = loopmodel.worst_case(loop, (1.8, 0.56), [(1.2, 1.1), (0.8, 0.9)])
    assert first == pytest.approx(second)
    low, high, margin = first
    assert low < 10e6 < high
    assert margin < loop.phase_margin()


def test_allowed_range_without_sampling_brackets_ten_megahertz():
    def build(fc):
        return loopmodel.Loop.sized(fc, 20e-6, 1e9, 16)
    candidates = np.arange(6e6, 16e6, 0.5e6)
    passing, _ = loopmodel.allowed_range(candidates, build, (0.56, 1.8), [(1.0, 1.0)], (6e6, 20e6), 55)
    assert passing
    assert min(passing) <= 10.5e6 <= max(passing)
    assert max(passing) <= 11.5e6


def test_loop_rejects_garbled_values():
    with pytest.raises(MeasureError):
        loopmodel.Loop(20e-6, -1e9, 16, 53e3, 1.36e-12, 0.07e-12)
    with pytest.raises(MeasureError):
        loopmodel.filter_values(float("nan"), 20e-6, 1e9, 16)


def test_transfers_pass_reference_in_band_and_ring_out_of_band():
    loop = loopmodel.Loop.sized(10e6, 20e-6, 1e9, 16)
    assert loop.reference_gain(1e4) == pytest.approx(256, rel=1e-3)
    assert loop.oscillator_gain(1e9) == pytest.approx(1, rel=1e-3)
    assert loop.oscillator_gain(1e4) < 1e-6


# ------------------------------------------------------------------------------
# Spectra and jitter
# ------------------------------------------------------------------------------

def test_flat_plateau_integrates_to_the_closed_form():
    f = np.logspace(3, 9, 400)
    s_phi = np.full_like(f, 2 * 10 ** (-100 / 10))
    expected = np.sqrt(2e-10 * (1e8 - 1e4)) / (2 * np.pi * 4e9)
    assert phasenoise.jitter(f, s_phi, 4e9, 1e4, 1e8) == pytest.approx(expected, rel=1e-4, abs=0)


def test_one_over_f_squared_integrates_to_the_closed_form():
    f = np.logspace(3, 9, 400)
    c = 1e4
    expected = np.sqrt(c * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 4e9)
    assert phasenoise.jitter(f, c / f ** 2, 4e9, 1e4, 1e8) == pytest.approx(expected, rel=1e-4)


def test_jitter_rejects_a_band_outside_the_spectrum():
    f = np.logspace(5, 9, 50)
    with pytest.raises(MeasureError):
        phasenoise.jitter(f, np.ones_like(f), 4e9, 1e4, 1e8)
    with pytest.raises(MeasureError):
        phasenoise.jitter(f, -np.ones_like(f), 4e9, 1e6, 1e8)


def test_crossing_of_two_known_spectra_in_both_orders():
    x = np.logspace(0, 3, 61)
    falling, rising = 1 / x, x / 100
    assert phasenoise.crossing(x, falling, rising) == pytest.approx(10, rel=1e-6)
    assert phasenoise.crossing(x, rising, falling) == pytest.approx(10, rel=1e-6)
    with pytest.raises(MeasureError):
        phasenoise.crossing(x, falling, falling + 1)


def test_white_jitter_psd_integrates_back_to_the_edge_jitter():
    sigma, rate = 100e-15, 250e6
    density = phasenoise.white_jitter_psd(sigma, rate)
    assert density * rate / 2 == pytest.approx((2 * np.pi * rate * sigma) ** 2)


def test_edge_jitter_of_one_node():
    sigma = phasenoise.edge_jitter([1e-15], [1e10], 25.0)
    expected = np.sqrt(phasenoise.BOLTZMANN * 298.15 / 1e-15) / 1e10
    assert sigma == pytest.approx(expected)
    two = phasenoise.edge_jitter([1e-15, 1e-15], [1e10, -1e10], 25.0)
    assert two == pytest.approx(np.sqrt(2) * expected)


# ------------------------------------------------------------------------------
# Budget's sources and their sum
# ------------------------------------------------------------------------------

CARRIER = 4e9
ICP = 20e-6


def budget_spectra(on_fraction=0.01, c2=1e4, c3=0.0, floor=1e-22, buffer=100e-15):
    """Spectra of the budget's sources around a 10 MHz loop at 4 GHz.

    The pump's floor is flat over current and has no flicker.  The reference
    front end and retimer are quiet.
    """
    loop = loopmodel.Loop.sized(10e6, ICP, 2.5e9, 16, 4e-9, 20e-12, ratio=40)
    ring = {"c2": c2, "c3": c3}
    table = [{"icp": 10e-6, "floor": floor, "flicker": 0.0}, {"icp": 40e-6, "floor": floor, "flicker": 0.0}]
    edges = {"front": {"sigma": 0.0}, "retimer": {"sigma": 0.0}, "buffer": {"sigma": buffer}}
    return noise_budget.source_spectra(loop, ring, table, edges, CARRIER, 25.0, on_fraction)


def test_ring_part_is_the_free_running_ring_far_above_the_loop():
    f = noise_budget.SPECTRUM
    far = f > 1e9
    spectra = budget_spectra(c2=1e4)
    assert spectra["ring"][far] == pytest.approx(1e4 / f[far] ** 2, rel=2e-3, abs=0)
    spectra = budget_spectra(c2=0.0, c3=1e10)
    assert spectra["ring"][far] == pytest.approx(1e10 / f[far] ** 3, rel=2e-3, abs=0)
    # the loop takes it out in band
    assert spectra["ring"][0] < 1e-6 * 1e10 / f[0] ** 3


def test_pump_part_is_linear_in_its_on_time():
    # In band the output takes 2 pi N / Icp radians per ampere of pump noise
    for on_fraction in (0.01, 0.02, 0.005):
        pump = budget_spectra(on_fraction=on_fraction)["pump"]
        assert pump[0] == pytest.approx(1e-22 * on_fraction * (2 * np.pi * 16 / ICP) ** 2, rel=1e-4, abs=0)
    one, two = budget_spectra(on_fraction=0.01), budget_spectra(on_fraction=0.02)
    assert two["pump"] == pytest.approx(2 * one["pump"], rel=1e-12, abs=0)
    assert two["ring"] == pytest.approx(one["ring"], rel=1e-12, abs=0)


def test_buffer_jitter_of_a_white_source_has_its_closed_form():
    jitter = noise_budget.jitters(budget_spectra(buffer=100e-15), CARRIER)
    low, high = noise_budget.BAND
    assert jitter["buffers"] == pytest.approx(100e-15 * np.sqrt(2 * (high - low) / CARRIER), rel=1e-4, abs=0)


def test_total_jitter_is_the_root_sum_of_squares_of_the_parts():
    spectra = budget_spectra(floor=4e-22)
    jitter = noise_budget.jitters(spectra, CARRIER)
    parts = np.array([jitter[name] for name in spectra])
    assert np.sort(parts)[-2] > 0.4 * parts.max()
    assert jitter["total"] == pytest.approx(np.sqrt(np.sum(parts ** 2)), rel=1e-6, abs=0)
    assert jitter["total"] > 1.05 * parts.max()
    low_pass = [jitter[name] for name in noise_budget.LOW_PASS]
    assert jitter["low_pass"] == pytest.approx(np.sqrt(np.sum(np.square(low_pass))), rel=1e-6, abs=0)
    assert jitter["oscillator"] == pytest.approx(jitter["ring"], rel=1e-12, abs=0)
    # the sources in the other order give the same sum
    backwards = noise_budget.jitters(dict(reversed(list(spectra.items()))), CARRIER)
    assert backwards["total"] == pytest.approx(jitter["total"], rel=1e-12, abs=0)


def test_budget_of_a_missing_or_garbled_source_fails():
    spectra = budget_spectra()
    del spectra["ring"]
    with pytest.raises(KeyError):
        noise_budget.jitters(spectra, CARRIER)
    spectra = budget_spectra()
    spectra["pump"] = -spectra["pump"]
    with pytest.raises(MeasureError):
        noise_budget.jitters(spectra, CARRIER)
    spectra["pump"] = np.full_like(spectra["ring"], np.nan)
    with pytest.raises(MeasureError):
        noise_budget.jitters(spectra, CARRIER)
    with pytest.raises(MeasureError):
        budget_spectra(buffer=-1e-15)


# ------------------------------------------------------------------------------
# Noise fits and impulse sensitivity
# ------------------------------------------------------------------------------

def test_flicker_fit_recovers_floor_and_corner():
    f = np.logspace(3, 10, 22)
    floor, flicker = 1e-23, 1e-23 * 3e6
    got = phasenoise.fit_flicker(f, np.sqrt(floor + flicker / f))
    assert got[0] == pytest.approx(floor, rel=1e-3)
    assert got[1] == pytest.approx(flicker, rel=1e-3)


def test_flicker_fit_rejects_other_shapes_and_garbage():
    f = np.logspace(3, 10, 22)
    with pytest.raises(MeasureError):
        phasenoise.fit_flicker(f, np.sqrt(1e-23 * (1 + (f / 1e8) ** 2)))
    with pytest.raises(MeasureError):
        phasenoise.fit_flicker(f, -np.ones_like(f))
    with pytest.raises(MeasureError):
        phasenoise.fit_flicker(f[::-1], np.ones_like(f))


def synthetic_kicks(gamma, kicks=24, spacing=6, period=250e-12, charge=0.3e-15, q_max=15e-15):
    edges = np.arange(200) * period + 37e-12
    times = np.array([(8 + k * spacing + k / kicks + 0.3 / kicks) * period for k in range(kicks)])
    kicked = edges.copy()
    for time in times:
        phase = 2 * np.pi * (time - kicked[kicked < time][-1]) / period
        advance = gamma(phase) * charge / q_max * period / (2 * np.pi)
        kicked[kicked > time + period / 2] -= advance
    return edges, kicked, times, period, charge, q_max


def test_isf_extraction_recovers_a_known_function():
    def gamma(phase):
        return 0.3 + np.cos(phase) - 0.5 * np.sin(2 * phase)
    edges, kicked, times, period, charge, q_max = synthetic_kicks(gamma)
    phases, values = phasenoise.isf_from_edges(edges, kicked, times, period, charge, q_max, 3 * period)
    assert np.all(np.diff(phases) > 0)
    assert values == pytest.approx(gamma(phases), abs=1e-6)


def test_isf_sign_follows_the_edge_shift():
    edges, kicked, times, period, charge, q_max = synthetic_kicks(lambda phase: np.ones_like(phase))
    _, advanced = phasenoise.isf_from_edges(edges, kicked, times, period, charge, q_max, 3 * period)
    _, delayed = phasenoise.isf_from_edges(edges, 2 * edges - kicked, times, period, charge, q_max,
                                           3 * period)
    assert np.allclose(advanced, 1.0) and np.allclose(delayed, -1.0)


def test_isf_rejects_unpaired_runs():
    edges, kicked, times, period, charge, q_max = synthetic_kicks(np.cos)
    with pytest.raises(MeasureError):
        phasenoise.isf_from_edges(edges, kicked[:-1], times, period, charge, q_max, 3 * period)
    with pytest.raises(MeasureError):
        phasenoise.isf_from_edges(edges, kicked + period / 2, times, period, charge, q_max, 3 * period)


def test_ring_coefficients_of_flat_sources():
    phases = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    floors = np.full((8, 16), 1e-23)
    flickers = np.full((8, 16), 1e-17)
    shifts = [k * np.pi / 4 for k in range(8)]
    q_max = 10e-15
    c2, c3, _ = phasenoise.ring_coefficients(phases, np.full(16, 0.5), phases, floors, flickers, shifts, q_max)
    assert c2 == pytest.approx(8 * 0.25 * 1e-23 / (4 * np.pi ** 2 * q_max ** 2))
    assert c3 == pytest.approx(8 * 0.25 * 1e-17 / (4 * np.pi ** 2 * q_max ** 2))
    _, c3, _ = phasenoise.ring_coefficients(phases, np.cos(phases), phases, floors, flickers, shifts, q_max)
    assert c3 == pytest.approx(0, abs=1e-12 * c2)


LAGS = [k * np.pi / 4 for k in range(8)]


def lagged_sources(floor=1e-23, flicker=1e-17):
    """Ring nodes whose noise follows each node's own lag: node k's floor
    peaks twice a cycle where Gamma = cos(phase - lag) peaks, and its
    flicker amplitude once a cycle."""
    phases = np.linspace(0, 2 * np.pi, 32, endpoint=False)
    floors = np.array([floor * (1 + 0.8 * np.cos(2 * (phases - lag))) for lag in LAGS])
    flickers = np.array([flicker * (1 + np.cos(phases - lag)) ** 2 for lag in LAGS])
    return phases, np.cos(phases), floors, flickers


def test_ring_coefficients_follow_each_node_lag():
    # Per node <cos^2 (1 + 0.8 cos 2x)> = 0.7 and <cos (1 + cos)>^2 = 0.25.  A
    # lag of the other sign leaves odd nodes 0.3, so c2 would fall by 29%,
    # and only the even nodes' flicker would be left, half of c3.
    phases, isf, floors, flickers = lagged_sources()
    q_max = 10e-15
    scale = 1 / (4 * np.pi ** 2 * q_max ** 2)
    c2, c3, per_node = phasenoise.ring_coefficients(phases, isf, phases, floors, flickers, LAGS, q_max)
    assert c2 == pytest.approx(8 * 0.7 * 1e-23 * scale, rel=1e-9)
    assert c3 == pytest.approx(8 * 0.25 * 1e-17 * scale, rel=1e-9)
    assert [thermal for thermal, _ in per_node] == pytest.approx([0.7 * 1e-23 * scale] * 8, rel=1e-9)
    swapped = phasenoise.ring_coefficients(phases, isf, phases, floors, flickers, [-lag for lag in LAGS], q_max)
    assert swapped[0] == pytest.approx(c2 * 4.0 / 5.6, rel=1e-9)
    assert swapped[1] == pytest.approx(c3 / 2, rel=1e-9)


def test_node_shifts_read_each_node_lag_behind_r0():
    period = 250e-12
    time = np.arange(0, 2e-9, 0.25e-12)
    data = {"time": time}
    for k, lag in enumerate(LAGS):
        data[f"v(xclk.r{k})"] = 0.35 * (1 + np.tanh(6 * np.sin(2 * np.pi * time / period - lag)))
    shifts = noise_budget.node_shifts(data, 1e-9, period, 0.7)
    assert shifts == pytest.approx(LAGS, abs=np.radians(0.5))
    del data["v(xclk.r5)"]
    with pytest.raises(KeyError):
        noise_budget.node_shifts(data, 1e-9, period, 0.7)
    data["v(xclk.r5)"] = np.full_like(time, 0.1)
    with pytest.raises(MeasureError):
        noise_budget.node_shifts(data, 1e-9, period, 0.7)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_garbled_noise_file_fails():
    with pytest.raises(spice.SimulationError):
        noisesim.noise_table(CASES / "noise_garbled.dat")
    with pytest.raises(spice.SimulationError):
        noisesim.noise_table(CASES / "noise_three_columns.dat")
    with pytest.raises(spice.SimulationError):
        noisesim.noise_table(CASES / "no_such_file.dat")


def test_capacitance_reading_keeps_its_sign(tmp_path):
    for name, value in (("cap", "1.25e-14"), ("negative", "-1.25e-14"), ("zero", "0"), ("nan", "nan")):
        (tmp_path / f"{name}.dat").write_text(f" frequency cap\n 1.0e+09 {value}\n")
    assert noisesim.read_capacitance(tmp_path / "cap.dat") == pytest.approx(12.5e-15, abs=0)
    for name in ("negative", "zero", "nan"):
        with pytest.raises(spice.SimulationError, match="not positive"):
            noisesim.read_capacitance(tmp_path / f"{name}.dat")
    (tmp_path / "other.dat").write_text(" frequency c\n 1.0e+09 1.25e-14\n")
    with pytest.raises(spice.SimulationError):
        noisesim.read_capacitance(tmp_path / "other.dat")


def test_spice_values_carry_suffixes():
    assert noise_budget.spice_value(53e3) == "53k"
    assert noise_budget.spice_value(1.36e-12) == "1.36p"
    assert noise_budget.spice_value(70e-15) == "70f"
    assert noise_budget.spice_value(20e-6) == "20u"


def test_spice_numbers_read_back_their_suffixes():
    assert noise_budget.spice_number("53k") == pytest.approx(53e3)
    assert noise_budget.spice_number("1.36p") == pytest.approx(1.36e-12)
    assert noise_budget.spice_number("2MEG") == pytest.approx(2e6)
    assert noise_budget.spice_number("0.2") == pytest.approx(0.2)
    for value in (53e3, 1.36e-12, 70e-15, 20e-6):
        assert noise_budget.spice_number(noise_budget.spice_value(value)) == pytest.approx(value)
    for text in ("12kohm", "", "k", "1.5x"):
        with pytest.raises(ValueError):
            noise_budget.spice_number(text)


def test_pump_noise_is_interpolated_inside_the_measured_currents_only():
    table = [{"icp": 10e-6, "floor": 1e-23, "flicker": 1e-19},
             {"icp": 40e-6, "floor": 4e-23, "flicker": 4e-19}]
    floor, flicker = noise_budget.pump_noise_at(table, 20e-6)
    assert floor == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(2e-19, rel=1e-6)
    with pytest.raises(MeasureError):
        noise_budget.pump_noise_at(table, 80e-6)



def test_filter_file_takes_the_rest_of_the_node_off_c2(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_budget, "OUTPUT", tmp_path)
    loop = loopmodel.Loop.sized(8e6, 20e-6, 2.9e9, 16)
    noise_budget.write_filter(loop, 20e-6, 14e-15)
    values = {}
    for word in (tmp_path / "filter.spice").read_text().split():
        if "=" in word:
            name, value = word.split("=")
            values[name] = noise_budget.spice_number(value)
    assert values["filter_c2"] == pytest.approx(loop.c2 - 14e-15, rel=1e-3)
    assert values["filter_c1"] == pytest.approx(loop.c1, rel=1e-3)
    assert values["filter_r"] == pytest.approx(loop.r, rel=1e-3)
    with pytest.raises(MeasureError):
        noise_budget.write_filter(loop, 20e-6, loop.c2 * 1.01)


def test_front_end_deck_selects_klu_only_when_asked(tmp_path):
    corner = spice.locked_corners()["ff"]
    plain = noisesim.front_end_deck(corner, tmp_path, 0.37, 14.15e3, [0.0, 100e-12], "front_end")[0]
    again = noisesim.front_end_deck(corner, tmp_path, 0.37, 14.15e3, [0.0, 100e-12], "front_end_klu",
                                    klu=True)[0]
    assert ".options klu" not in plain
    assert "\n.options klu\n" in again
    assert "wrdata front_end_klu.dat" in again
    shunted = noisesim.front_end_deck(corner, tmp_path, 0.37, 14.15e3, [0.0, 100e-12], "front_end_shunt",
                                      shunt=True)[0]
    assert "rshunt" not in plain and "rshunt" not in again
    assert "\n.option rshunt=1e12\n" in shunted and ".options klu" not in shunted


def test_front_end_runs_fall_back_to_the_shunted_deck(tmp_path, monkeypatch):
    corner = spice.locked_corners()["ff"]
    names = []

    def run(deck, folder, name, end_time=None, timeout=None, urgent=False):
        names.append(name)
        raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(noise_budget.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        noise_budget.front_end_runs(corner, tmp_path, 0.37, 20e-6, 15.18e3)
    assert names == ["front_end", "front_end_klu", "front_end_shunt"]


def point(ratio, centre, fc, worst, jitter=None):
    found = {"ratio": ratio, "centre": centre, "fc": fc, "worst": worst, "passing": jitter is not None}
    if jitter is not None:
        found["jitter"] = jitter
    return found


def test_choose_point_takes_the_least_jitter_in_both_orders():
    points = [point(19.4, 1.05, 8.3e6, (6.1e6, 10.4e6, 55.8)),
              point(25.0, 1.10, 11.0e6, (7.6e6, 14.2e6, 56.1), 2.46e-12),
              point(35.0, 1.20, 14.8e6, (10.2e6, 19.1e6, 56.0), 2.29e-12),
              point(30.0, 1.18, 13.2e6, (9.1e6, 17.0e6, 56.4), 2.35e-12)]
    assert noise_budget.choose_point(points) == (points[2], True)
    assert noise_budget.choose_point(points[::-1]) == (points[2], True)
    best = noise_budget.best_by_ratio(points)
    assert best[19.4] is None and best[35.0] is points[2] and best[25.0] is points[1]


def test_choose_point_without_a_pass_keeps_the_most_margin_inside_the_limits():
    points = [point(19.4, 1.0, 7.6e6, (5.9e6, 9e6, 56.4)),
              point(19.4, 1.0, 7.7e6, (6.1e6, 9.2e6, 55.9)),
              point(25.0, 1.1, 9.0e6, (6.5e6, 12e6, 55.7)),
              point(25.0, 1.1, 19.0e6, (13e6, 20.5e6, 55.95))]
    assert noise_budget.choose_point(points) == (points[1], False)
    assert noise_budget.choose_point(points[::-1]) == (points[1], False)
    with pytest.raises(MeasureError):
        noise_budget.choose_point([points[0], points[3]])
    with pytest.raises(MeasureError):
        noise_budget.choose_point([])
    with pytest.raises(MeasureError):
        noise_budget.choose_point([{**points[1], "passing": True}])


def test_most_margin_picks_the_best_case_that_keeps_the_limits_in_both_orders():
    candidates = [7.6e6, 7.7e6, 7.8e6]
    cases = [(5.9e6, 9e6, 57.0), (6.1e6, 9.2e6, 56.5), (6.2e6, 9.3e6, 56.2)]
    assert noise_budget.most_margin(candidates, cases) == (56.5, 7.7e6)
    assert noise_budget.most_margin(candidates[::-1], cases[::-1]) == (56.5, 7.7e6)
    # a highest crossover over 20 MHz is out as well
    assert noise_budget.most_margin([7.7e6, 7.8e6], [(6.1e6, 20.5e6, 56.5), (6.2e6, 9.3e6, 56.2)]) == (56.2, 7.8e6)
    with pytest.raises(MeasureError):
        noise_budget.most_margin(candidates[:1], cases[:1])


def law(ss, ff, points=(0.30, 0.34, 0.38, 0.42)):
    """A pump law with sink and source ratios SS and FF at POINTS, tt on nominal."""
    return {"tt": [(v, 1.0, 1.0) for v in points],
            "ss": [(v, sink, 1.0) for v, sink in zip(points, ss)],
            "ff": [(v, 1.0, source) for v, source in zip(points, ff)]}


def test_law_ceiling_interpolates_the_first_corner_to_leave_the_tolerance():
    # ss leaves 2% halfway from 0.34 to 0.38 V, ff a quarter of the way from 0.38 to 0.42 V
    ss = (0.99, 0.985, 0.975, 0.96)
    ff = (1.0, 1.01, 1.018, 1.026)
    assert noise_budget.law_ceiling(law(ss, ff), 0.02) == pytest.approx(0.36)
    assert noise_budget.law_ceiling(law(ff, ss), 0.02) == pytest.approx(0.36)
    assert noise_budget.law_ceiling(law((1.0,) * 4, ff), 0.02) == pytest.approx(0.39)
    # inside at every point: the last point
    assert noise_budget.law_ceiling(law((1.0,) * 4, (1.0,) * 4), 0.02) == pytest.approx(0.42)
    # rows in any order
    shuffled = {name: rows[::-1] for name, rows in law(ss, ff).items()}
    assert noise_budget.law_ceiling(shuffled, 0.02) == pytest.approx(0.36)


def test_law_ceiling_fails_off_nominal_at_the_first_point_or_garbled():
    with pytest.raises(MeasureError):
        noise_budget.law_ceiling(law((0.97, 0.97, 0.97, 0.97), (1.0,) * 4), 0.02)
    with pytest.raises(MeasureError):
        noise_budget.law_ceiling(law((1.0, float("nan"), 1.0, 1.0), (1.0,) * 4), 0.02)
    with pytest.raises(MeasureError):
        noise_budget.law_ceiling({"tt": [(0.3, 1.0, 1.0)]}, 0.02)
    with pytest.raises(MeasureError):
        noise_budget.law_ceiling({}, 0.02)


def oscillator_of(corner, chord, local):
    """A measured oscillator whose preset chord and local slope are given in Hz/V."""
    levels = [0.2, *spice_presets(corner), corner.vdd - 0.2]
    freqs = [4.0e9 - chord * (level - levels[2]) for level in levels]
    return {"kvco": -local, "curve": (levels, freqs)}


def spice_presets(corner):
    return [fraction * corner.vdd for fraction in (0.32, 0.50, 0.68)]


def test_measured_factors_give_local_gain_against_the_counted_slope():
    corner = spice.locked_corners()["tt"]
    spread = {"icp_sigma_pct": 4.0}
    # 2.0 GHz/V over 0.252 V: 4.252, 4.0 and 3.748 GHz count 408, 384 and 359 of 384 at N = 16
    factors = noise_budget.measured_factors(corner, 16, oscillator_of(corner, 2.0e9, 2.3e9), spread)
    assert factors["local_gain"] == pytest.approx(1.15)
    assert factors["pump_current"] == [pytest.approx(1 - 0.1032), pytest.approx(1 + 0.1032)]
    assert factors["count_error"] == [pytest.approx(49 * 51 / 2613), pytest.approx(49 / 47)]
    # delta 49 and curvature -1 with the middle on target: 12 x 190 x 49 / 2401
    assert factors["rounding"] == pytest.approx(47 / (12 * 190 * 49 / 2401))
    # a slope that rises with vctrl fails
    with pytest.raises(MeasureError):
        noise_budget.measured_factors(corner, 16, oscillator_of(corner, -2.0e9, 2.3e9), spread)
    with pytest.raises(MeasureError):
        noise_budget.measured_factors(corner, 16, oscillator_of(corner, 2.0e9, 2.3e9), {"icp_sigma_pct": -1.0})


def test_measured_factors_take_the_slope_at_the_lock_point_of_a_curved_law():
    # Counts 389 - 40 u + 5 u^2 of 384 at the presets: 77.5 counts at the lock point, 80 for the chord
    corner = spice.locked_corners()["tt"]
    scale = 16 * 250e6 / 384
    presets = spice_presets(corner)
    levels = [0.2, *presets, corner.vdd - 0.2]
    freqs = [440 * scale, 434 * scale, 389 * scale, 354 * scale, 330 * scale]
    local = 77.5 * scale / (0.36 * corner.vdd)
    factors = noise_budget.measured_factors(corner, 16, {"kvco": -local, "curve": (levels, freqs)},
                                            {"icp_sigma_pct": 4.0})
    assert factors["local_gain"] == pytest.approx(1.0)
    assert factors["rounding"] == pytest.approx(29 / (2280 / 77.5))


def test_trim_gains_widen_with_the_measured_factors():
    plain = noise_budget.trim_gains({})
    assert plain == (pytest.approx(0.9 * 0.92 * 0.985 * 0.97 * 0.92), 1.0,
                     pytest.approx(1.1 * 1.08 * 1.015 * 1.03))
    wide = noise_budget.trim_gains({"local_gain": 1.15, "pump_current": [0.88, 1.12]})
    assert wide == (pytest.approx(0.9 * 0.88 * 0.985 * 0.97 * 0.92), 1.0,
                    pytest.approx(1.15 * 1.12 * 1.015 * 1.03))
    with pytest.raises(MeasureError):
        noise_budget.trim_gains({"pump_mirrors": 1.0})


def test_pump_spread_runs_each_seed_from_the_nominal_state(tmp_path, monkeypatch):
    corner = spice.Corner("tt", "tt", 0.7, 25, {"mismatch_seeds": 4, "sigma_vt_1fin": 0.015})
    currents = {"nominal": (20e-6, 20e-6), "seed0": (19e-6, 20e-6), "seed1": (21e-6, 20e-6),
                "seed2": (19e-6, 20.5e-6), "seed3": (21e-6, 19.5e-6)}
    starts = []

    def sample_file(corner, folder, seed, texts):
        name = "nominal" if seed is None else f"seed{seed}"
        return name, tmp_path / name

    def start_state(circuit, params, sample, folder, name, length, step, state=None):
        starts.append((sample.name, length, None if state is None else state["from"]))
        up, dn = currents[sample.name]
        return {"time": length, "i(vc_up)": -up, "i(vc_dn)": dn, "from": sample.name}

    monkeypatch.setattr(noise_budget.pump, "cell_text", lambda cells: {})
    monkeypatch.setattr(noise_budget.pfdcp, "sample_file", sample_file)
    monkeypatch.setattr(noise_budget.pfdcp, "start_state", start_state)
    spread = noise_budget.pump_spread(corner, tmp_path)
    assert spread["icp_up_sigma_pct"] == pytest.approx(5.0)
    assert spread["icp_dn_sigma_pct"] == pytest.approx(100 * np.std([20, 20.5, 19.5, 20]) / 20)
    assert spread["icp_sigma_pct"] == pytest.approx(5.0)
    assert starts[0] == ("nominal", noise_budget.pfdcp.ICP_TIME, None)
    assert sorted(starts[1:]) == [(f"seed{k}", noise_budget.pfdcp.SAMPLE_SETTLE_TIME, "nominal") for k in range(4)]

    # a sample sourcing the wrong way fails the spread
    currents["seed2"] = (19e-6, -20e-6)
    with pytest.raises(spice.SimulationError):
        noise_budget.pump_spread(corner, tmp_path)
    with pytest.raises(MeasureError):
        noise_budget.pump_spread(spice.Corner("tt", "tt", 0.7, 25, {"mismatch_seeds": 1}), tmp_path)


def test_subckt_nodes_name_sub_cell_nodes_by_instance(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pump_cells.sp"))
    ports, nodes = noise_budget.subckt_nodes("buffer_pair")
    assert ports == ["a", "y", "vdd", "vss"]
    assert nodes == ["mid", "xfirst.s", "xsecond.s"]
    assert noise_budget.subckt_nodes("buffer_pair", gates_only=True)[1] == ["mid"]


def test_up_side_of_the_pfd():
    assert [noise_budget.up_side(node) for node in
            ["m_up", "xmaster_up.mb", "xout_up.qb", "m_dn", "xmaster_dn.mb", "xreset.rstb", "rst"]] \
        == [True, True, True, False, False, False, False]


def test_run_all_calls_a_function_in_its_own_folder_and_passes_its_failure(tmp_path):
    called = []
    places = noise_budget.run_all(tmp_path, {"vctrl_ac": lambda place, name: called.append((place, name))})
    assert called == [(tmp_path / "vctrl_ac", "vctrl_ac")]
    assert places == {"vctrl_ac": tmp_path / "vctrl_ac"}

    def fails(place, name):
        raise spice.SimulationError(f"{name} stopped")

    with pytest.raises(spice.SimulationError):
        noise_budget.run_all(tmp_path, {"vctrl_ac": fails})
