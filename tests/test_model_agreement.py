# ==============================================================================
# test_model_agreement.py   Model step runs and the model-transistor comparison
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import run_model  # noqa: E402
from minocta import measure, modelfile  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
STEP = 20e-12
PERIOD = 4e-9
KVCO = -1.0e9                           # Hz/V of the linear test bank
CODE = 32
BAND = 40


def decay(edges=33, step=STEP):
    return [(1e-9 + k * PERIOD, step * np.exp(-k / 4)) for k in range(edges)]


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def test_known_difference_in_percent_of_step():
    transistor = decay()
    model = [(t + 0.3e-9, e) for t, e in transistor]
    model[5] = (model[5][0], model[5][1] + 1e-12)
    model[9] = (model[9][0], model[9][1] - 3e-12)
    assert measure.model_error_pct(model, transistor, STEP) == pytest.approx(15.0, rel=1e-9)


def test_either_order_and_either_step_sign_give_the_same_figure():
    transistor = decay(step=-STEP)
    model = [(t, e + 2e-12) for t, e in transistor]
    forward = measure.model_error_pct(model, transistor, -STEP)
    assert forward == pytest.approx(10.0, rel=1e-9)
    assert measure.model_error_pct(transistor, model, -STEP) == pytest.approx(forward, rel=1e-12)


def test_edge_of_the_step_is_left_out():
    transistor = decay()
    model = list(transistor)
    model[0] = (model[0][0], 0.0)
    assert measure.model_error_pct(model, transistor, STEP) == 0.0


def test_unequal_lengths_fail_in_both_orders():
    with pytest.raises(MeasureError):
        measure.model_error_pct(decay(33), decay(32), STEP)
    with pytest.raises(MeasureError):
        measure.model_error_pct(decay(32), decay(33), STEP)


def test_missing_reference_edge_fails():
    transistor = decay()
    skipped = transistor[:3] + [(t + PERIOD, e) for t, e in transistor[3:]]
    with pytest.raises(MeasureError, match="edge 3"):
        measure.model_error_pct(skipped, transistor, STEP)


@pytest.mark.parametrize("model, step", [
    ([(0.0, 20e-12), (4e-9, float("nan"))], STEP),
    ([(0.0, 20e-12), (4e-9, "none")], STEP),
    ([(0.0, 20e-12)], STEP),
    ([(4e-9, 20e-12), (0.0, 1e-12)], STEP),
    ([(0.0, 20e-12, 1.0), (4e-9, 1e-12, 1.0)], STEP),
    ([(0.0, 20e-12), (4e-9, 1e-12)], 0.0),
    ([(0.0, 20e-12), (4e-9, 1e-12)], float("nan")),
])
def test_garbled_input_fails(model, step):
    with pytest.raises(MeasureError):
        measure.model_error_pct(model, [(0.0, 20e-12), (4e-9, 1e-12)], step)


def test_gain_ratio_known_answer_in_both_orders():
    transistor = decay()
    # e(0) - e(4) of the transistor decay is 20 (1 - 1/e) ps; the model falls
    # 1.3 times as far
    drop = STEP * (1 - np.exp(-1))
    model = [(t, e) for t, e in transistor]
    model[4] = (model[4][0], STEP - 1.3 * drop)
    assert measure.gain_ratio(model, transistor) == pytest.approx(1.3, rel=1e-9)
    assert measure.gain_ratio(transistor, model) == pytest.approx(1 / 1.3, rel=1e-9)
    # only edges 0 and 4 count
    model[2] = (model[2][0], 0.0)
    model[7] = (model[7][0], 0.0)
    assert measure.gain_ratio(model, transistor) == pytest.approx(1.3, rel=1e-9)
    assert measure.gain_ratio(model, transistor, edges=2) == pytest.approx(STEP / (STEP - transistor[2][1]))


def test_gain_ratio_of_a_negative_step_and_of_a_drop_the_wrong_way():
    transistor = decay(step=-STEP)
    model = [(t, 0.8 * e) for t, e in transistor]
    model[0] = transistor[0]
    expected = (-STEP - 0.8 * transistor[4][1]) / (-STEP - transistor[4][1])
    assert measure.gain_ratio(model, transistor) == pytest.approx(expected, rel=1e-9)
    rising = [(t, -e) for t, e in transistor]
    assert measure.gain_ratio(rising, transistor) < 0


@pytest.mark.parametrize("model, transistor", [
    (decay(4), decay(4)),
    (decay(33), decay(32)),
    ([(t, e) for t, e in decay()[:5]] + [(t, float("nan")) for t, _ in decay()[5:]], decay()),
    ([(t + (PERIOD if k >= 3 else 0), e) for k, (t, e) in enumerate(decay())], decay()),
    ("garbled", decay()),
])
def test_gain_ratio_garbled_or_short_input_fails(model, transistor):
    with pytest.raises(MeasureError):
        measure.gain_ratio(model, transistor)
    with pytest.raises(MeasureError):
        measure.gain_ratio(transistor, model)


def test_gain_ratio_without_a_transistor_drop_fails():
    held = [(t, STEP) for t, _ in decay()]
    with pytest.raises(MeasureError):
        measure.gain_ratio(decay(), held)
    assert measure.gain_ratio(held, decay()) == 0.0


def test_farthest_from_one_in_both_orders():
    assert measure.farthest_from_one([1.01, 0.96, 1.03]) == 0.96
    assert measure.farthest_from_one([1.03, 0.96, 1.01]) == 0.96
    assert measure.farthest_from_one([0.99, 1.04]) == 1.04
    assert measure.farthest_from_one([1.04, 0.99]) == 1.04
    for bad in ([], [1.0, float("nan")]):
        with pytest.raises(MeasureError):
            measure.farthest_from_one(bad)


# ------------------------------------------------------------------------------
# Step bench output
# ------------------------------------------------------------------------------

OUTPUT = """fb 1343.750000
ref 1363.750000
fb 5344.163000
ref 5363.750000
fb 9344.656000
step bench done: 2 reference edges
"""


def test_edges_parse_and_pair():
    reference, feedback = run_model.parse_edges(OUTPUT, 2)
    assert reference == pytest.approx([1363.75e-12, 5363.75e-12])
    assert len(feedback) == 3
    errors = run_model.step_errors(reference, feedback, 20e-12)
    assert [e for _, e in errors] == pytest.approx([20e-12, 19.587e-12], abs=1e-18)


@pytest.mark.parametrize("text", [
    OUTPUT.replace("step bench done: 2 reference edges\n", ""),
    OUTPUT.replace("ref 5363.750000", "ref 5363.75.0"),
    OUTPUT.replace("ref 5363.750000", "ref"),
    OUTPUT.replace("ref 5363.750000\n", ""),
    "\n".join(line for line in OUTPUT.splitlines() if not line.startswith("fb")),
    OUTPUT.replace("step bench done: 2", "step bench done: two"),
    OUTPUT + "step bench done: 2 reference edges\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ModelError):
        run_model.parse_edges(text, 2)


def test_first_edge_away_from_the_step_fails():
    reference, feedback = run_model.parse_edges(OUTPUT, 2)
    with pytest.raises(ModelError):
        run_model.step_errors(reference, feedback, -20e-12)


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

@pytest.fixture
def linear(tmp_path):
    """Parameter file of tt with no pump offset and a bank of exactly KVCO."""
    values, _ = modelfile.read(CASES / "model_tt.params")
    values["pump_offset_s"] = 0.0
    levels = [values["preset_low_v"], values["preset_mid_v"], values["preset_high_v"]]
    table = [[4e9 + KVCO * (v - levels[1]) for v in levels] for _ in range(modelfile.CODES)]
    path = tmp_path / "linear.params"
    modelfile.write(path, values, modelfile.bank_points(levels, table), ["linear bank for the step tests"])
    return path, values


def run(params, folder, step, vctrl=None, c1=None, frequency=4e9, edges=33, band=BAND, divide=16):
    values, _ = modelfile.read(params)
    middle = values["preset_mid_v"]
    vctrl = middle if vctrl is None else vctrl
    c1 = vctrl if c1 is None else c1
    return run_model.step_response(params, folder, band, CODE, divide, vctrl, c1, frequency, step, edges)


def linear_response(values, times, step, gain=1.0):
    """Continuous-time phase error after a reference step of STEP, Icp R Kvco times GAIN."""
    n, r, c1, c2 = 16, values["filter_r"], values["filter_c1"], values["filter_c2"]
    k = CODE * values["icp_unit_a"] * abs(KVCO) * gain
    error = signal.lti([n * r * c1 * c2, n * (c1 + c2), 0, 0], [n * r * c1 * c2, n * (c1 + c2), k * r * c1, k])
    _, response = signal.step(error, T=np.asarray(times) - times[0])
    return step * response


def test_start_in_lock_with_zero_step_stays_at_zero(linear, tmp_path):
    errors = run(linear[0], tmp_path, 0.0)
    assert len(errors) == 33
    assert max(abs(e) for _, e in errors) < 10e-15


def test_lock_with_the_pump_offset_holds_the_feedback_that_late(tmp_path):
    params = CASES / "model_tt.params"
    offset = modelfile.read(params)[0]["pump_offset_s"]
    errors = run(params, tmp_path, -offset, edges=17)
    assert [e for _, e in errors] == pytest.approx([-offset] * 17, abs=20e-15)
    early = run(params, tmp_path / "early", offset, edges=17)
    assert abs(early[-1][1] - offset) > 1e-12


def test_step_decays_as_the_linear_loop(linear, tmp_path):
    params, values = linear
    errors = run(params, tmp_path, STEP)
    times = [t for t, _ in errors]
    assert errors[0][1] == pytest.approx(STEP, abs=10e-15)
    assert errors[4][1] < STEP / 2
    nominal = list(zip(times, linear_response(values, times, STEP)))
    doubled = list(zip(times, linear_response(values, times, STEP, gain=2.0)))
    assert measure.model_error_pct(errors, nominal, STEP) < 10
    assert measure.model_error_pct(errors, doubled, STEP) > 20


def test_negative_step_mirrors_the_positive_one(linear, tmp_path):
    late = run(linear[0], tmp_path / "late", STEP)
    early = run(linear[0], tmp_path / "early", -STEP)
    assert early[0][1] == pytest.approx(-STEP, abs=10e-15)
    assert max(abs(a + b) for (_, a), (_, b) in zip(late, early)) < 0.01 * STEP


def test_ring_frequency_at_the_start_is_the_given_one(linear, tmp_path):
    # 16 ring periods at 4.004 GHz end 3.996 ps before the next reference edge
    errors = run(linear[0], tmp_path, 0.0, frequency=4.004e9, edges=3)
    assert errors[1][1] == pytest.approx(PERIOD * (1 - 1 / 1.001), abs=0.01e-12)


def test_c1_voltage_sets_the_filter_start(linear, tmp_path):
    params, values = linear
    middle = values["preset_mid_v"]
    r, c1, c2 = values["filter_r"], values["filter_c1"], values["filter_c2"]
    tau = r * c1 * c2 / (c1 + c2)
    # vctrl relaxes towards the charge-weighted mean over the first feedback cycle
    first, second = 0.125e-9, 0.125e-9 + PERIOD
    for vctrl, held in ((middle, middle + 0.01), (middle + 0.01, middle)):
        settled = (c1 * held + c2 * vctrl) / (c1 + c2)
        area = (settled - vctrl) * (second - first - tau * (np.exp(-first / tau) - np.exp(-second / tau)))
        expected = KVCO / (4e9 + KVCO * (vctrl - middle)) * area
        errors = run(params, tmp_path / f"{vctrl:.3f}", 0.0, vctrl=vctrl, c1=held, edges=3)
        assert errors[1][1] == pytest.approx(expected, rel=0.06)


def test_other_divide_ratio_runs_its_own_cycle(linear, tmp_path):
    # 14 ring periods at 3.5 GHz are one reference period, each half period
    # rounded to the femtosecond
    errors = run(linear[0], tmp_path, 0.0, frequency=3.5e9, divide=14, edges=5)
    assert max(abs(e) for _, e in errors) < 50e-15


@pytest.mark.parametrize("change", [{"band": 64}, {"step": -2e-9}, {"frequency": -4e9}])
def test_bad_start_fails(linear, tmp_path, change):
    with pytest.raises(ModelError):
        run(linear[0], tmp_path, **{"step": STEP, **change})


def test_missing_parameter_file_or_ratio_fails(linear, tmp_path):
    with pytest.raises(ModelError):
        run_model.step_response(tmp_path / "none.params", tmp_path, BAND, CODE, 16, 0.35, 0.35, 4e9, STEP, 5)
    with pytest.raises(ModelError):
        run_model.step_response(linear[0], tmp_path, BAND, CODE, 15, 0.35, 0.35, 4e9, STEP, 5)


def test_step_command_prints_every_edge(linear, tmp_path):
    command = [sys.executable, str(ROOT / "model" / "run_model.py"), "step", "--params", str(linear[0]),
               "--folder", str(tmp_path), "--band", str(BAND), "--icp", str(CODE), "--vctrl", "0.35",
               "--c1", "0.35", "--ring-hz", "4e9", "--step-ps", "20", "--edges", "4"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    lines = [line.split() for line in done.stdout.splitlines() if not line.startswith("* ")]
    assert [words[0] for words in lines] == ["edge"] * 4
    assert f"* band {BAND} table scaled by" in done.stdout
    assert float(lines[0][4]) == pytest.approx(20.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Loop bench: model from the transistor start
# ------------------------------------------------------------------------------

def test_compared_edges_leave_out_an_edge_at_the_end():
    edges = [{"time_ns": 1.0 + 4 * k, "phase_error_ps": 20.0 * 0.8 ** k, "vctrl_v": 0.3} for k in range(34)]
    compared = loop.compared_edges(edges, stop=1e-9 + 33 * PERIOD)
    assert len(compared) == 33
    assert compared[1] == pytest.approx((5e-9, 16e-12))


def test_too_few_transistor_edges_fail():
    edges = [{"time_ns": 1.0, "phase_error_ps": 20.0, "vctrl_v": 0.3}]
    with pytest.raises(MeasureError):
        loop.compared_edges(edges, stop=1e-9 + 32 * PERIOD)


def test_model_runs_from_the_transistor_start(linear, tmp_path, monkeypatch):
    params, values = linear
    start = {"band": BAND, "code": CODE, "divide": 16, "vctrl": values["preset_mid_v"],
             "c1": values["preset_mid_v"], "frequency": 4e9, "stop": 1e-9 + 32 * PERIOD}
    times = [1e-9 + k * PERIOD for k in range(33)]
    transistor = list(zip(times, linear_response(values, times, STEP)))
    calls = []
    step_response = run_model.step_response

    def recorded(*args):
        calls.append(args)
        return step_response(*args)
    monkeypatch.setattr(run_model, "step_response", recorded)
    model = loop.model_step(params, tmp_path, start, transistor)
    assert calls[0][2:] == (BAND, CODE, 16, start["vctrl"], start["c1"], 4e9, transistor[0][1], 33)
    assert measure.model_error_pct(model, transistor, transistor[0][1]) < 10


def test_loop_parameter_file_holds_the_band_around_lock(tmp_path, monkeypatch):
    presets = (0.224, 0.35, 0.476)
    blocks = {"presets": presets, "track": (0.259, 0.441),
              "curves": {BAND: {0.224: 4.3e9, 0.35: 4.0e9, 0.476: 3.8e9}}, "codes": {0: 33}, "filter": (15e3, 6e-12, 300e-15), "unit": 0.625e-6}
    whole = (15e3, 6e-12, 313e-15)
    runs, files, loads, pumps, admittances = [], [], [], [], []
    curve = ([-40e-12, 0.0, 2e-12, 40e-12], [-0.8e-15, -0.04e-15, 0.0, 0.76e-15])

    def stepped_run(corner, folder, name, band, levels, guess, *rest, sense=False):
        runs.append((name, band, levels, guess, sense))
        return [4.0e9 - 2.5e9 * (v - 0.37) for v in levels], {"levels": levels}

    def whole_load(lock, path, label):
        loads.append((lock["vctrl"], path.name))
        return whole, 12e-15

    def parameter_file(corner, folder, measured, lock_runs=None):
        files.append((measured, lock_runs))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_tt.params").write_text((CASES / "model_tt.params").read_text())
        return folder / "model_tt.params"

    def pump_charges(corner, folder, vctrl, code, ring_load):
        pumps.append((vctrl, code, ring_load))
        return curve

    def admittance_deck(corner, folder, vctrl, code, name, shunt=False):
        admittances.append((vctrl, code))
        return name

    def measured_blocks(*args, **kwargs):
        raise AssertionError("the blocks are measured once, before the parameter file")
    monkeypatch.setattr(loop.model_bench, "measured_blocks", measured_blocks)
    monkeypatch.setattr(loop.model_bench, "stepped_run", stepped_run)
    monkeypatch.setattr(loop.model_bench, "parameter_file", parameter_file)
    monkeypatch.setattr(loop.model_bench, "whole_load", whole_load)
    monkeypatch.setattr(loop.spice, "run", lambda deck, folder, name, *rest, **options: None)
    monkeypatch.setattr(loop.vload, "admittance_deck", admittance_deck)
    monkeypatch.setattr(loop, "pump_charges", pump_charges)
    # a code other than the blocks' own, which every run below must take
    params, ring = loop.model_parameters(None, tmp_path / "model", blocks, BAND, 34, 0.37)
    assert params == tmp_path / "model" / "model_tt.params" and ring == 12e-15
    assert pumps == [(0.37, 34, 12e-15)] and admittances == [(0.37, 34)]
    errors, charges = modelfile.read_charge(tmp_path / "model" / "model_tt.params")
    assert errors == pytest.approx(curve[0]) and charges == pytest.approx(curve[1])
    (name, band, levels, guess, sense), = runs
    assert band == BAND and levels == pytest.approx([0.35, 0.39, 0.37]) and sense
    # below the slowest level, 3.9 GHz at 0.39 V on the preset chord
    assert guess == pytest.approx(0.9 * (4.0e9 - 0.04 / 0.126 * 0.2e9))
    assert loads == [(0.37, "vctrl_lock.dat")]
    assert files == [({**blocks, "filter": whole}, {BAND: [pytest.approx({0.35: 4.05e9, 0.39: 3.95e9, 0.37: 4.0e9})]})]


def test_loop_bench_prints_its_figures_and_the_model_error(linear, tmp_path, monkeypatch, capsys):
    params, values = linear
    middle = values["preset_mid_v"]
    stop = 1e-9 + 32 * PERIOD
    times = [1e-9 + k * PERIOD for k in range(33)]
    transistor = [{"time_ns": t * 1e9, "phase_error_ps": e * 1e12, "vctrl_v": middle}
                  for t, e in zip(times, linear_response(values, times, STEP))]
    start = {"band": BAND, "code": CODE, "divide": 16, "vctrl": middle, "c1": middle,
             "frequency": 4e9, "stop": stop}
    figures = {"phase_error_ps": 1.0, "freq_error_ppm": 2.0, "spur_dbc": -70.0, "power_mw": 1.2}
    presets = (middle - 0.126, middle, middle + 0.126)
    blocks = {"presets": presets, "curves": {BAND: dict(zip(presets, (4.126e9, 4.0e9, 3.874e9)))},
              "calibrated": {0: BAND}, "codes": {0: CODE}, "counts": {0: (398, 384, 328, 0.7)}, "failures": {}}
    # the settling table at 1.00 GHz/V, the core's slope 0.95 GHz/V
    table = ([middle - 0.01, middle + 0.01], [4.01e9, 3.99e9])
    calls = []
    lock_state = {"vctrl": middle, "xcore.xfilter.vz": middle}

    def calibrated_blocks(corner, folder):
        calls.append(("blocks", folder))
        return blocks

    def lock_start(corner, folder, band, code, levels, freqs, vctrl, start_):
        calls.append(("lock", band, code, tuple(levels), tuple(freqs), vctrl))
        return lock_state, 4.7e-9, 12e-12, 4e9, 2e-6

    def side_runs(corner, folder, blocks_, band, code, vctrl, step):
        calls.append(("side", blocks_ is blocks, band, code, vctrl, step))
        return params, table, middle, transistor, 0.4e-3

    def transistor_run(corner, folder, band, code, locked, cycles):
        calls.append(("transistor", band, code, locked[0] is lock_state, cycles))
        return figures, transistor, start

    def local_slope(corner, folder, band, code, state):
        calls.append(("slope", band, code, state is lock_state))
        return -0.95e9

    monkeypatch.setattr(sys, "argv", ["loop.py"])
    monkeypatch.setattr(loop.spice, "run_dir", lambda name: tmp_path)
    monkeypatch.setattr(loop.spice, "YIELDING", loop.spice.YIELDING)
    monkeypatch.setattr(loop.model_bench, "WORKERS", loop.model_bench.WORKERS)

    def cpu_record(folder):
        record = folder / "cpu_runs.txt"
        record.write_text("0 10 90 a.cir\n0 20 150 b.cir\n")
        return record
    monkeypatch.setattr(loop.spice, "start_cpu_record", cpu_record)
    monkeypatch.setattr(loop, "bias_point", lambda corner, folder, vctrl, code: {})
    monkeypatch.setattr(loop, "calibrated_blocks", calibrated_blocks)
    monkeypatch.setattr(loop, "lock_start", lock_start)
    monkeypatch.setattr(loop, "side_runs", side_runs)
    monkeypatch.setattr(loop, "transistor_run", transistor_run)
    monkeypatch.setattr(loop, "local_slope", local_slope)

    assert loop.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert sorted(calls, key=lambda call: call[0]) == [
        ("blocks", tmp_path / "model"),
        ("lock", BAND, CODE, presets, (4.126e9, 4.0e9, 3.874e9), pytest.approx(middle)),
        ("side", True, BAND, CODE, pytest.approx(middle), 250e-12),
        ("slope", BAND, CODE, True),
        ("transistor", BAND, CODE, True, 32)]
    assert (printed["loop_band"], printed["loop_icp_code"]) == (str(BAND), str(CODE))
    assert [printed[f"loop_gain_count_{name}"] for name in ("low", "middle", "high")] == ["398", "384", "328"]
    assert float(printed["settling_slope_ratio"]) == pytest.approx(1 / 0.95, abs=1e-4)
    assert {name: float(printed[name]) for name in figures} == figures
    assert float(printed["pump_side_power_mw"]) == 0.4
    assert 0 < float(printed["model_error_pct"]) < 10
    assert float(printed["cpu_minutes"]) == 4.0 and float(printed["chain_cpu_minutes"]) == 2.5
    # the edge at the end of the run is left out
    recorded = loop.json.loads((tmp_path / "lock_history.json").read_text())
    assert (recorded["band"], recorded["code"], recorded["gain_counts"]) == (BAND, CODE, [398, 384, 328])
    assert len(recorded["model"]) == 32
    model = [(edge["time_ns"] * 1e-9, edge["phase_error_ps"] * 1e-12) for edge in recorded["model"]]
    compared = loop.compared_edges(transistor, stop)
    assert float(printed["model_gain_ratio"]) == pytest.approx(measure.gain_ratio(model, compared), abs=1e-4)
    assert 0.8 < float(printed["model_gain_ratio"]) < 1.25


def test_loop_bench_without_a_calibrated_mode_0_fails(tmp_path, monkeypatch):
    blocks = {"calibrated": {1: 40}, "codes": {1: 32}, "counts": {1: (398, 384, 328, 0.7)},
              "failures": {0: "calibration fails: counts 390 and 386 do not bracket 384"}}
    monkeypatch.setattr(sys, "argv", ["loop.py"])
    monkeypatch.setattr(loop.spice, "run_dir", lambda name: tmp_path)
    monkeypatch.setattr(loop, "calibrated_blocks", lambda corner, folder: blocks)
    with pytest.raises(MeasureError, match="do not bracket"):
        loop.main()
