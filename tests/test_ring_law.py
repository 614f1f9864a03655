# ==============================================================================
# test_ring_law.py   Tuning law of the model's ring, Python and Icarus
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402
from minocta import modelfile  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402
from run_model import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PRESETS = [0.224, 0.35, 0.476]
LOCK = 0.362
STEP = 0.02


def curved(v):
    """A curved band, f = a - b v - c v^2."""
    return 5.0e9 - 1.5e9 * v - 3.0e9 * np.asarray(v) ** 2


def curved_slope(v):
    return -1.5e9 - 6.0e9 * np.asarray(v)


def bent(v):
    """A band whose period rises with the square of vctrl, so no cubic is exact."""
    return 1 / (200e-12 + 150e-12 * np.asarray(v) ** 2)


def bent_slope(v):
    return -300e-12 * np.asarray(v) * bent(v) ** 2


def lock_points(law):
    """The model bench's points: presets, with a run 20 mV either side of lock."""
    run = {v: float(law(v)) for v in (LOCK - STEP, LOCK, LOCK + STEP)}
    return modelfile.band_points(PRESETS, law(np.array(PRESETS)), [run])


# ------------------------------------------------------------------------------
# Python law
# ------------------------------------------------------------------------------

def test_slope_of_a_curved_band_at_the_middle_preset_beats_the_chord():
    volts = np.array(PRESETS)
    freqs = curved(volts)
    exact = curved_slope(0.35)
    assert modelfile.tuning_slope(volts, freqs, 0.35) == pytest.approx(exact, rel=0.01)
    assert modelfile.tuning_slope(volts, freqs, 0.30) == pytest.approx(curved_slope(0.30), rel=0.01)
    below = (freqs[1] - freqs[0]) / (volts[1] - volts[0])
    above = (freqs[2] - freqs[1]) / (volts[2] - volts[1])
    assert abs(below / exact - 1) > 0.05 and abs(above / exact - 1) > 0.05
    assert modelfile.tuning(volts, freqs, 0.30) == pytest.approx(curved(0.30), rel=1e-9)


def test_slope_at_lock_with_the_lock_run_points_is_the_local_slope():
    volts, freqs = zip(*lock_points(bent))
    assert volts == pytest.approx([0.224, LOCK - STEP, LOCK, LOCK + STEP, 0.476])
    for at in (LOCK, LOCK - 0.007, LOCK + 0.012):
        assert modelfile.tuning_slope(volts, freqs, at) == pytest.approx(bent_slope(at), rel=0.01)
    # the old table's chord from the middle preset is 5% off at lock
    chord = (bent(0.476) - bent(0.35)) / 0.126
    assert abs(chord / bent_slope(LOCK) - 1) > 0.05


def test_law_passes_through_its_points_and_holds_beyond_them():
    volts, freqs = zip(*lock_points(bent))
    assert modelfile.tuning(volts, freqs, np.array(volts)) == pytest.approx(freqs, rel=1e-12)
    assert modelfile.tuning(volts, freqs, 0.1) == pytest.approx(freqs[0])
    assert modelfile.tuning(volts, freqs, 0.6) == pytest.approx(freqs[-1])
    assert modelfile.tuning_slope(volts, freqs, [0.1, 0.6]) == pytest.approx([0.0, 0.0])


def test_two_points_give_a_line():
    assert modelfile.tuning([0.2, 0.5], [4.3e9, 4.0e9], 0.3) == pytest.approx(4.2e9)
    assert modelfile.tuning_slope([0.2, 0.5], [4.3e9, 4.0e9], 0.45) == pytest.approx(-1e9)


def test_law_does_not_turn_back_at_a_knee():
    volts = [0.2, 0.3, 0.31, 0.4, 0.5]
    freqs = [4.5e9, 4.0e9, 3.99e9, 3.98e9, 3.2e9]
    slopes = modelfile.knot_slopes(volts, freqs)
    chords = np.diff(freqs) / np.diff(volts)
    assert np.all(slopes <= 0)
    assert abs(slopes[2]) == pytest.approx(3 * min(abs(chords[1]), abs(chords[2])))
    grid = np.linspace(0.2, 0.5, 3001)
    assert np.all(np.diff(modelfile.tuning(volts, freqs, grid)) <= 0)
    # a flat segment keeps its ends flat
    flat = modelfile.knot_slopes([0.2, 0.3, 0.4], [4.1e9, 4.0e9, 4.0e9])
    assert flat[1:] == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("volts, freqs", [([0.2], [4e9]), ([0.3, 0.2], [4e9, 4.1e9]),
                                          ([0.2, 0.3], [4e9, 0.0]), ([0.2, 0.3], [4e9, np.nan]),
                                          ([0.2, 0.3], [4e9])])
def test_bad_band_fails(volts, freqs):
    with pytest.raises(MeasureError):
        modelfile.tuning(volts, freqs, 0.25)


# ------------------------------------------------------------------------------
# Points of a band
# ------------------------------------------------------------------------------

def test_a_run_replaces_the_presets_over_its_span_only():
    run = {0.33: 4.1e9, 0.37: 3.9e9, 0.35: 4.0e9}
    points = modelfile.band_points(PRESETS, [4.6e9, 4.01e9, 3.5e9], [run])
    assert points == [(0.224, 4.6e9), (0.33, 4.1e9), (0.35, 4.0e9), (0.37, 3.9e9), (0.476, 3.5e9)]
    assert modelfile.band_points(PRESETS, [4.6e9, 4.0e9, 3.5e9]) == list(zip(PRESETS, [4.6e9, 4.0e9, 3.5e9]))


def test_bad_runs_fail():
    with pytest.raises(MeasureError):
        modelfile.band_points(PRESETS, [4.6e9, 4.0e9, 3.5e9], [{0.3: 4.1e9}])
    with pytest.raises(MeasureError):
        modelfile.band_points(PRESETS, [4.6e9, 4.0e9, 3.5e9], [{0.3: 4.1e9, 0.32: -1.0}])
    many = {0.3 + 0.001 * k: 4e9 - 1e6 * k for k in range(modelfile.POINTS)}
    with pytest.raises(MeasureError):
        modelfile.band_points(PRESETS, [4.6e9, 4.0e9, 3.5e9], [many])
    with pytest.raises(MeasureError):
        modelfile.bank_points(PRESETS, [[4.6e9, 4.0e9, 3.5e9]] * 2, {2: [{0.3: 4e9, 0.32: 3.9e9}]})


def test_slope_ratio_known_answer_and_bad_measured_slope():
    points = list(zip(PRESETS, curved(np.array(PRESETS))))
    assert modelfile.slope_ratio(points, 0.35, curved_slope(0.35)) == pytest.approx(1.0, abs=1e-9)
    assert modelfile.slope_ratio(points, 0.35, 2 * curved_slope(0.35)) == pytest.approx(0.5)
    assert modelfile.slope_ratio(points, 0.35, -curved_slope(0.35)) == pytest.approx(-1.0)
    for bad in (0.0, np.nan):
        with pytest.raises(MeasureError):
            modelfile.slope_ratio(points, 0.35, bad)


# ------------------------------------------------------------------------------
# The same law in model/ring.sv
# ------------------------------------------------------------------------------

def law_bank():
    """Bands on their own points: the lock run, a knee, two points, the presets."""
    ring = modelfile.bank_points(PRESETS, [list(curved(np.array(PRESETS)) * (1 + 0.01 * c)) for c in range(64)])
    ring[7] = lock_points(bent)
    ring[20] = list(zip([0.2, 0.3, 0.31, 0.4, 0.5], [4.5e9, 4.0e9, 3.99e9, 3.98e9, 3.2e9]))
    ring[63] = [(0.2, 4.3e9), (0.5, 4.0e9)]
    return ring


def write_bank(path, ring):
    values, _ = modelfile.read(CASES / "model_tt.params")
    modelfile.write(path, values, ring, ["bank for the ring law tests"])
    return path


def icarus_law(tmp_path, params, probes):
    """(code, vctrl) -> Hz from ring_model in Icarus."""
    listing = tmp_path / "probes.txt"
    listing.write_text("".join(f"{code} {v:.9f}\n" for code, v in probes))
    bench = CASES / "ring_law_bench.sv"
    files = [ROOT / "model" / "model_params.sv", ROOT / "model" / "ring.sv", bench]
    program = tmp_path / "law.vvp"
    run_model.compile_bench(bench, "ring_law_bench", program, tmp_path / "compile.log", files=files)
    text = run_model.run_bench(program, [f"+params={params}", f"+probes={listing}"], tmp_path / "law.log")
    if "ring law bench done" not in text:
        raise ModelError("ring law bench did not finish")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "law":
            found[(int(words[1]), round(float(words[2]), 9))] = float(words[3])
    if len(found) != len(probes):
        raise ModelError(f"{len(found)} answers to {len(probes)} probes")
    return found


def test_icarus_law_is_the_python_law(tmp_path):
    ring = law_bank()
    params = write_bank(tmp_path / "law.params", ring)
    _, read = modelfile.read(params)
    probes = [(code, round(float(v), 9)) for code in (0, 7, 20, 33, 63)
              for v in np.concatenate([np.linspace(0.15, 0.55, 41), [p for p, _ in read[code]]])]
    probes = list(dict.fromkeys(probes))
    found = icarus_law(tmp_path, params, probes)
    for code, v in probes:
        volts, freqs = zip(*read[code])
        assert found[(code, v)] == pytest.approx(float(modelfile.tuning(volts, freqs, v)), rel=1e-9), (code, v)


def test_icarus_slope_at_lock_is_the_local_slope(tmp_path):
    params = write_bank(tmp_path / "law.params", law_bank())
    delta = 1e-4
    probes = [(7, round(LOCK + k * delta, 9)) for k in (-1, 1)] + [(7, 0.35), (7, 0.476)]
    found = icarus_law(tmp_path, params, probes)
    slope = (found[probes[1]] - found[probes[0]]) / (2 * delta)
    assert slope == pytest.approx(bent_slope(LOCK), rel=0.01)
    assert abs((found[probes[3]] - found[probes[2]]) / 0.126 / slope - 1) > 0.05


def test_icarus_rejects_a_band_whose_points_fall(tmp_path):
    params = write_bank(tmp_path / "law.params", law_bank())
    text = params.read_text().replace("ring  5 0.350000", "ring  5 0.150000")
    params.write_text(text)
    with pytest.raises(ModelError):
        icarus_law(tmp_path, params, [(5, 0.3)])
    kept = [line for line in text.splitlines() if not line.startswith("ring  9 ") or "0.476000" in line]
    params.write_text("\n".join(kept) + "\n")
    with pytest.raises(ModelError):
        icarus_law(tmp_path, params, [(9, 0.3)])
