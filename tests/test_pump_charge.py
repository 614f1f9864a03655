# ==============================================================================
# test_pump_charge.py   Pump charge curve: bench, parameter file and model
# ==============================================================================

import json
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import pfdcp  # noqa: E402
import run_model  # noqa: E402
from minocta import measure, modelfile  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 0.7
CURRENT = 20e-6
RESET = 45e-12
CODE = 32


# ------------------------------------------------------------------------------
# Charge of each comparison from the bench's waveforms
# ------------------------------------------------------------------------------

def edge(time, at):
    return VDD / 2 * (1 + np.tanh((time - at) / 5e-12))


def comparisons(errors, gain=1.0, skip_fb=None):
    """Waveforms of a pump that gives GAIN * CURRENT * error a comparison.

    Each comparison's reference edge lies pfdcp.LEAD + 100 ps after its
    window opens, and its feedback edge ERROR earlier.
    """
    ref = [pfdcp.QUIET + pfdcp.LEAD + k * pfdcp.SPACING for k in range(len(errors))]
    time = np.arange(0, ref[-1] + pfdcp.SPACING - pfdcp.LEAD, 0.1e-12)
    at_pfd = [r + 100e-12 for r in ref]
    ref_wave = sum(edge(time, t) - edge(time, t + pfdcp.SPACING / 2) for t in at_pfd)
    fb_wave = sum(edge(time, t - e) - edge(time, t - e + pfdcp.SPACING / 2)
                  for k, (t, e) in enumerate(zip(at_pfd, errors)) if k != skip_fb)
    current = np.zeros_like(time)
    for t, e in zip(at_pfd, errors):
        start = t + 40e-12
        current[(time >= start) & (time < start + 100e-12)] = gain * CURRENT * e / 100e-12
    return {"time": time, "v(ref_lock)": ref_wave, "v(fb_lock)": fb_wave, "i(vc_lock)": current}, ref


def test_comparison_charges_known_answer():
    errors = [-20e-12, 0.0, 20e-12, 5e-12]
    data, ref = comparisons(errors, gain=0.8)
    found, charges = loop.comparison_charges(data, ref, VDD)
    assert found == pytest.approx(errors, abs=0.05e-12)
    assert charges == pytest.approx([0.8 * CURRENT * e for e in errors], abs=2e-19)


def test_comparison_charges_missing_feedback_edge_fails():
    data, ref = comparisons([-20e-12, 0.0, 20e-12], skip_fb=1)
    with pytest.raises(MeasureError, match="fb_lock"):
        loop.comparison_charges(data, ref, VDD)


def test_comparison_charges_edge_outside_its_comparison_fails():
    data, ref = comparisons([-20e-12, 0.15e-9, 20e-12])
    with pytest.raises(MeasureError, match="outside"):
        loop.comparison_charges(data, ref, VDD)


def test_charge_deck_places_each_tap_edge_by_the_error_and_skew(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "includes", lambda folder, corner: "")

    class Corner:
        vdd = VDD

    errors = [-10e-12, 10e-12]
    for skew in (25e-12, 43e-12):
        text, ref, stop = loop.charge_deck(Corner(), tmp_path, "charge", 0.35, CODE, errors, skew)
        line = next(line for line in text.splitlines() if line.startswith("vfb_clk"))
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        rises = [t + 15e-12 for t, v, nt, nv in zip(values[0::2], values[1::2], values[2::2], values[3::2])
                 if v == 0 and nv == VDD]
        taps = [t for t in rises if any(abs(t - (r - e - skew)) < 1e-15 for r, e in zip(ref, errors))]
        assert len(taps) == 2
        assert stop == pytest.approx(ref[-1] - pfdcp.LEAD + pfdcp.SPACING)


def test_charge_deck_into_the_filter_senses_the_pump_output(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "includes", lambda folder, corner: "")

    class Corner:
        vdd = VDD

    held, _, _ = loop.charge_deck(Corner(), tmp_path, "charge", 0.35, CODE, [0.0, 10e-12])
    loaded, _, _ = loop.charge_deck(Corner(), tmp_path, "charge", 0.35, CODE, [0.0, 10e-12], ring_load=12e-15)
    assert "vc_lock vctrl_lock 0 0.35\n" in held and "loop_filter" not in held
    assert "vc_lock vctrl_lock 0 0.35\n" not in loaded
    assert "vc_lock vctrl_lock node_lock 0\n" in loaded
    assert "Cring_lock node_lock vss 1.2e-14\n" in loaded
    assert "v(xfilter_lock.vz)=0.350000" in loaded


@pytest.mark.parametrize("code, bits", [(33, "vdd vss vss vss vss vdd"), (34, "vdd vss vss vss vdd vss")])
def test_charge_deck_sets_the_pump_code(tmp_path, monkeypatch, code, bits):
    monkeypatch.setattr(loop.spice, "includes", lambda folder, corner: "")

    class Corner:
        vdd = VDD

    text, _, _ = loop.charge_deck(Corner(), tmp_path, "charge", 0.35, code, [0.0])
    pump_line = next(line for line in text.splitlines() if line.split()[-1].startswith("charge_pump"))
    assert f" {bits} " in pump_line
    assert text.startswith(f"* pump charge against the phase error, code {code}\n")
    with pytest.raises(MeasureError):
        loop.charge_deck(Corner(), tmp_path, "charge", 0.35, 64, [0.0])


def test_pump_charges_place_the_comparisons_by_the_measured_skew(tmp_path, monkeypatch):
    true_skew = 43e-12
    decks = []

    def deck(corner, folder, name, vctrl, code, errors, skew=pfdcp.FB_SKEW, ring_load=None):
        assert code == CODE
        decks.append((name, list(errors), skew, ring_load))
        return f"* {name}\n.control\n{{analysis}}\n.endc\n", [0.0] * len(errors), 1e-9

    def charges(data, ref, vdd):
        name, wanted, skew, _ = decks[-1]
        found = np.array(wanted) + skew - true_skew
        return found[::-1], CURRENT * found[::-1]

    monkeypatch.setattr(loop, "charge_deck", deck)
    monkeypatch.setattr(loop, "comparison_charges", charges)
    monkeypatch.setattr(loop.pfdcp, "cold_start", lambda *args: {"v(up_lock)": 0, "v(dn_lock)": 0,
                                                                  "v(fb_lock)": 0, "v(vctrl_lock)": 0.35})
    monkeypatch.setattr(loop.spice, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(loop.spice, "read_data", lambda path: {})

    class Corner:
        vdd = VDD

    errors, found = loop.pump_charges(Corner(), tmp_path, 0.35, CODE, 12e-15)
    # settled with vctrl held, then one comparison for the skew, then all, into the filter
    assert [(name, skew, load) for name, _, skew, load in decks] == [
        ("charge", pfdcp.FB_SKEW, None), ("charge_skew", pfdcp.FB_SKEW, 12e-15),
        ("charge", pytest.approx(true_skew), 12e-15)]
    assert decks[1][1] == [0.0]
    assert errors == pytest.approx(loop.CHARGE_ERRORS)
    assert np.all(np.diff(errors) > 0)
    assert found == pytest.approx(CURRENT * np.array(loop.CHARGE_ERRORS))


def test_pump_charges_start_with_a_pulse_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "charge_deck", lambda *args, **kwargs: ("", [0.0], 1e-9))
    monkeypatch.setattr(loop.pfdcp, "cold_start", lambda *args: {"v(up_lock)": 0, "v(dn_lock)": VDD,
                                                                  "v(fb_lock)": 0})

    class Corner:
        vdd = VDD

    with pytest.raises(loop.spice.SimulationError, match="dn"):
        loop.pump_charges(Corner(), tmp_path, 0.35, CODE, 12e-15)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

@pytest.fixture
def params(tmp_path):
    path = tmp_path / "model.params"
    shutil.copy(CASES / "model_tt.params", path)
    return path


def test_charge_curve_round_trip_and_known_values(params):
    errors = [-20e-12, 0.0, 2e-12, 20e-12]
    charges = [-0.4e-15, -0.04e-15, 0.0, 0.36e-15]
    modelfile.add_charge(params, errors, charges, ["test curve"])
    scalars, ring = modelfile.read(params)
    assert scalars["icp_unit_a"] > 0 and len(ring) == modelfile.CODES
    found_errors, found_charges = modelfile.read_charge(params)
    assert found_errors == pytest.approx(errors, rel=1e-6)
    assert found_charges == pytest.approx(charges, rel=1e-6)
    assert modelfile.charge_at(errors, charges, 1e-12) == pytest.approx(-0.02e-15)
    assert modelfile.charge_at(errors, charges, 11e-12) == pytest.approx(0.18e-15)
    # straight beyond the ends
    assert modelfile.charge_at(errors, charges, 40e-12) == pytest.approx(0.76e-15)
    assert modelfile.charge_at(errors, charges, -30e-12) == pytest.approx(-0.58e-15)


def test_charge_zero_is_the_first_rise_through_zero():
    assert modelfile.charge_zero([-20e-12, 0.0, 2e-12, 20e-12], [-0.4e-15, -0.04e-15, 0.0, 0.36e-15]) == \
        pytest.approx(2e-12)
    assert modelfile.charge_zero([0.0, 10e-12], [-1e-16, 3e-16]) == pytest.approx(2.5e-12)
    assert modelfile.charge_zero([-10e-12, 0.0, 10e-12, 20e-12], [-2e-16, 2e-16, -2e-16, 2e-16]) == \
        pytest.approx(-5e-12)
    with pytest.raises(MeasureError, match="zero"):
        modelfile.charge_zero([0.0, 10e-12], [1e-16, 3e-16])
    with pytest.raises(MeasureError, match="zero"):
        modelfile.charge_zero([0.0, 10e-12], [1e-16, -3e-16])


def test_file_without_a_curve_reads_none(params):
    assert modelfile.read_charge(params) is None


@pytest.mark.parametrize("errors, charges", [
    ([0.0], [0.0]),
    ([1e-12, 0.0], [0.0, 1e-16]),
    ([0.0, 1e-12], [0.0, float("nan")]),
    ([0.0, 1e-12, 2e-12], [0.0, 1e-16]),
])
def test_bad_curve_fails(params, errors, charges):
    with pytest.raises(MeasureError):
        modelfile.add_charge(params, errors, charges, [])


def test_second_curve_fails(params):
    modelfile.add_charge(params, [0.0, 1e-12], [0.0, 2e-17], [])
    with pytest.raises(MeasureError, match="already"):
        modelfile.add_charge(params, [0.0, 1e-12], [0.0, 2e-17], [])


@pytest.mark.parametrize("line", ["charge 1e-12", "charge 1e-12 x", "charge 1e-12 2e-17 3"])
def test_garbled_charge_line_fails(params, line):
    with open(params, "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(MeasureError, match="charge"):
        modelfile.read_charge(params)


# ------------------------------------------------------------------------------
# Model's pump with the curve
# ------------------------------------------------------------------------------

def step(params, folder, error, edges=9):
    values, _ = modelfile.read(params)
    middle = values["preset_mid_v"]
    return run_model.step_response(params, folder, 40, CODE, 16, middle, middle, 4e9, error, edges)


def line_curve(params, gain, zero):
    unit = modelfile.read(params)[0]["icp_unit_a"]
    errors = np.array([-40e-12, 0.0, 40e-12])
    modelfile.add_charge(params, errors, gain * CODE * unit * (errors - zero), ["line"])


def test_curve_zero_is_the_lock_error(params, tmp_path):
    line_curve(params, 1.0, 3e-12)
    errors = step(params, tmp_path, 3e-12)
    assert [e for _, e in errors] == pytest.approx([3e-12] * 9, abs=20e-15)


def test_curve_of_the_offset_line_gives_the_offset_model(params, tmp_path):
    plain = step(params, tmp_path / "plain", 20e-12)
    offset = modelfile.read(params)[0]["pump_offset_s"]
    line_curve(params, 1.0, -offset)
    curved = step(params, tmp_path / "curve", 20e-12)
    assert [e for _, e in curved] == pytest.approx([e for _, e in plain], abs=20e-15)


def test_half_the_charge_halves_the_first_drop(params, tmp_path):
    line_curve(params, 1.0, 0.0)
    full = step(params, tmp_path / "full", 20e-12, edges=2)
    halved = tmp_path / "half.params"
    shutil.copy(CASES / "model_tt.params", halved)
    line_curve(halved, 0.5, 0.0)
    half = step(halved, tmp_path / "half", 20e-12, edges=2)
    drop_full = full[0][1] - full[1][1]
    drop_half = half[0][1] - half[1][1]
    assert drop_full > 0
    assert drop_half / drop_full == pytest.approx(0.5, abs=0.03)


def test_gain_ratio_sees_the_halved_charge(params, tmp_path):
    line_curve(params, 1.0, 0.0)
    full = step(params, tmp_path / "full", 20e-12)
    halved = tmp_path / "half.params"
    shutil.copy(CASES / "model_tt.params", halved)
    line_curve(halved, 0.5, 0.0)
    half = step(halved, tmp_path / "half", 20e-12)
    assert measure.gain_ratio(full, half) > 1.5
    assert measure.gain_ratio(half, full) < 0.67


@pytest.mark.parametrize("lines", [
    ["charge 0.0"],
    ["charge 1e-12 1e-16", "charge 0.0 -1e-16"],
    ["charge 0.0 1e-16", "charge 1e-12 3e-16"],
    ["charge 0.0 1e-16"],
])
def test_model_refuses_a_bad_curve(params, tmp_path, lines):
    with open(params, "a") as handle:
        handle.write("\n".join(lines) + "\n")
    with pytest.raises(run_model.ModelError):
        step(params, tmp_path, 20e-12)


# ------------------------------------------------------------------------------
# Stages of a loop run
# ------------------------------------------------------------------------------

def loop_run(folder, charges, lag=50e-12):
    """A loop run folder whose vctrl takes CHARGES (C) at its reference
    edges through the parameter file's filter, with the ring held at 4 GHz."""
    params = folder / "model" / "model_tt.params"
    (folder / "model" / "step").mkdir(parents=True)
    shutil.copy(CASES / "model_tt.params", params)
    modelfile.add_charge(params, [-40e-12, 0.0, 40e-12], [-0.6e-15, 0.0, 0.6e-15], ["test curve"])
    values, _ = modelfile.read(params)
    filter_values = (values["filter_r"], values["filter_c1"], values["filter_c2"])
    middle = values["preset_mid_v"]
    start = {"band": 40, "icp": CODE, "divide": 16, "edges": 8, "vctrl_v": middle, "c1_v": middle,
             "ring_hz": 4e9, "step_s": 20e-12}
    (folder / "model" / "step" / "step_start.txt").write_text(
        "".join(f"{name:<8} {value:.10g}\n" for name, value in start.items()))
    ref = 1e-9 + 4e-9 * np.arange(len(charges) + 1)
    errors = 20e-12 * 0.8 ** np.arange(len(ref))
    time = np.arange(0, ref[-1] + 2e-9, 1e-12)
    vctrl = middle + measure.filter_kicks(time, zip(ref + 40e-12, charges), *filter_values)
    ring = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * 4e9 * (time - 0.1e-9))))
    fb_wave = sum(edge(time, t - e) - edge(time, t - e + 2e-9) for t, e in zip(ref, errors))
    ref_wave = sum(edge(time, t) - edge(time, t + 2e-9) for t in ref)
    columns = [time, ring, ref_wave, fb_wave, vctrl, np.full_like(time, -1e-3)]
    np.savetxt(folder / "loop.dat", np.column_stack(columns),
               header="time v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) i(Vdd)", comments="")
    history = [{"time_ns": t * 1e9, "phase_error_ps": e * 1e12, "vctrl_v": middle} for t, e in zip(ref, errors)]
    (folder / "lock_history.json").write_text(json.dumps({"transistor": history}))
    return errors


class Corner:
    vdd = VDD


def test_stages_read_the_charge_back_from_vctrl(tmp_path):
    charges = [0.33e-15, 0.30e-15, 0.26e-15, 0.22e-15, 0.18e-15, 0.13e-15, 0.1e-15]
    errors = loop_run(tmp_path, charges)
    found = loop.stages(tmp_path, Corner())
    assert found["phase_error_ps"] == pytest.approx(errors[:6] * 1e12, abs=0.05)
    assert found["charge_fc"]["transistor"] == pytest.approx(np.array(charges[:6]) * 1e15, rel=1e-3)
    assert found["charge_fc"]["curve"] == pytest.approx(errors[:6] * 0.6e-15 / 40e-12 * 1e15, rel=1e-3)
    icp = modelfile.read(tmp_path / "model" / "model_tt.params")[0]["icp_unit_a"] * CODE
    assert found["charge_fc"]["icp_times_error"] == pytest.approx(icp * errors[:6] * 1e15, rel=1e-3)
    # the first cycle's area goes with its charge
    areas = found["vctrl_area_mv_ns"]
    first = found["charge_fc"]["transistor"][0] / found["charge_fc"]["icp_times_error"][0]
    assert areas["transistor"][0] / areas["icp_times_error"][0] == pytest.approx(first, rel=0.03)
    # the ring runs at 4 GHz whatever vctrl does, so the law moves and the run does not
    assert max(abs(shift) for shift in found["ring_shift_mhz"]["transistor"]) < 0.01
    assert min(found["ring_shift_mhz"]["law"]) < -0.5
    assert len(found["feedback_after_ring_ps"]) == 6


def test_stages_area_of_the_curve_s_own_charges_is_the_run_s(tmp_path):
    errors = 20e-12 * 0.8 ** np.arange(7)
    loop_run(tmp_path, list(errors * 0.6e-15 / 40e-12))
    areas = loop.stages(tmp_path, Corner())["vctrl_area_mv_ns"]
    assert areas["transistor"] == pytest.approx(areas["curve"], rel=0.02)


def test_stages_without_a_parameter_file_fail(tmp_path):
    loop_run(tmp_path, [0.3e-15] * 7)
    (tmp_path / "model" / "model_tt.params").unlink()
    with pytest.raises(MeasureError, match="parameter files"):
        loop.stages(tmp_path, Corner())


def test_stages_of_a_short_run_fail(tmp_path):
    loop_run(tmp_path, [0.3e-15] * 3)
    with pytest.raises(MeasureError, match="reference edges"):
        loop.stages(tmp_path, Corner())


def test_charge_slope_near_the_zero():
    # 0.9 of 20 uA times the error, zero at 3 ps, steeper far from it
    errors = np.array([-40, -10, -5, 0, 5, 10, 15, 40]) * 1e-12
    near = 0.9 * 20e-6 * (errors - 3e-12)
    charges = np.where(np.abs(errors - 3e-12) > 13e-12, 2 * near, near)
    assert modelfile.charge_slope(errors, charges, 20e-6) == pytest.approx(0.9, rel=1e-9)
    # against twice the current the slope halves
    assert modelfile.charge_slope(errors, charges, 40e-6) == pytest.approx(0.45, rel=1e-9)


def asymmetric_curve(zero=1.6e-12, reference_first=0.99, feedback_first=0.83):
    """The curve that the loop bench measures, at its CHARGE_ERRORS, in
    fractions of Icp either side of ZERO."""
    errors = np.array(loop.CHARGE_ERRORS)
    slope = np.where(errors < zero, reference_first, feedback_first)
    return errors, slope * CURRENT * (errors - zero)


def test_charge_slope_of_the_asymmetric_curve():
    errors, charges = asymmetric_curve()
    assert len(errors) == 14
    # Straight between samples, the curve crosses zero at 1.699 ps, not
    # 1.6 ps, and reads 0.83 of Icp over 8.1 ps above it and 0.99 over 7.9 ps
    # below it.  About zero error it would read 0.926, over 4 ps 0.908, and
    # one side alone 0.840 or 0.978.
    zero = 1.6e-12 * 2.5e-12 * 0.99 / (0.9e-12 * 0.83 + 1.6e-12 * 0.99)
    assert modelfile.charge_zero(errors, charges) == pytest.approx(zero, rel=1e-9, abs=0)
    expected = (0.83 * (zero + 6.4e-12) + 0.99 * (9.6e-12 - zero)) / 16e-12
    assert expected == pytest.approx(0.90901, abs=1e-5)
    assert modelfile.charge_slope(errors, charges, CURRENT) == pytest.approx(expected, rel=1e-9)


def test_charge_slope_spans_eight_picoseconds_either_side():
    # Icp within 5 ps of zero and half of it beyond: 8 ps either side read
    # (5 + 1.5) / 8, where 4 ps would read 1
    errors = np.array(loop.CHARGE_ERRORS)
    inner = np.clip(errors, -5e-12, 5e-12)
    charges = CURRENT * (inner + 0.5 * (errors - inner))
    assert modelfile.charge_slope(errors, charges, CURRENT) == pytest.approx(6.5 / 8, rel=1e-9)
    assert modelfile.charge_slope(errors, charges, CURRENT, span=4e-12) == pytest.approx(1.0, rel=1e-9)


def test_charge_slope_needs_a_rising_curve_and_a_current():
    errors = [-10e-12, 0.0, 10e-12]
    with pytest.raises(MeasureError):
        modelfile.charge_slope(errors, [2e-16, 0.0, -2e-16], 20e-6)
    with pytest.raises(MeasureError):
        modelfile.charge_slope(errors, [-2e-16, 0.0, 2e-16], 0.0)
    with pytest.raises(MeasureError):
        modelfile.charge_slope(errors, [-2e-16, 0.0, 2e-16], float("nan"))
