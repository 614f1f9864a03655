# ==============================================================================
# test_temperature.py   Drift runs of the model bench and their parsing
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import run_model  # noqa: E402
from minocta import modelfile  # noqa: E402
from minocta.measure import MeasureError  # noqa: E402
from test_model_bench import scalars  # noqa: E402

OUTPUT = """\
icp_start = 32
band_start = 44
steps_start = 0
band_far = 51
steps_far = 7
band_back = 45
steps_back = 13
windows_off = 0
restarts = 0
lock_losses = 0
track_end = 0
track_stuck = 0
assertions = 0
vctrl_start = 0.35061
vctrl_far = 0.26934
vctrl_back = 0.41508
phase_excursion_ps = 278.4
temperature bench done
"""


def test_temperature_output_known():
    figures = run_model.parse_temperature(OUTPUT)
    assert figures["band_far"] == 51 and figures["steps_back"] == 13
    assert figures["vctrl_far"] == pytest.approx(0.26934, abs=0)
    assert figures["phase_excursion_ps"] == pytest.approx(278.4, abs=0)


@pytest.mark.parametrize("text", [
    OUTPUT.replace("windows_off = 0\n", ""),
    OUTPUT.replace("restarts = 0\n", "restarts = 0\nrestarts = 1\n"),
    OUTPUT.replace("band_far = 51", "band_far = 5x"),
    OUTPUT.replace("lock_losses = 0", "lock_losses = -1"),
    OUTPUT.replace("temperature bench done\n", ""),
    "temperature bench failed: no lock at calibration\n" + OUTPUT,
])
def test_temperature_output_missing_garbled_or_failed(text):
    with pytest.raises(run_model.ModelError):
        run_model.parse_temperature(text)


def test_end_corner_moves_only_the_temperature():
    corner = model.spice.locked_corners()["ss"]
    cold, hot = (model.end_corner(corner, temp) for temp in model.TEMPERATURE_ENDS)
    assert (cold.temp, hot.temp) == (-40.0, 125.0)
    assert cold.name != hot.name and corner.name in cold.name
    assert (cold.process, cold.vdd, cold.params) == (corner.process, corner.vdd, corner.params)


def bank(band, level, scale):
    return scale / (500e-12 - 6e-12 * band) * (1 - 0.4 * (level - 0.35))


def write_bank(path, scale):
    levels = [0.224, 0.35, 0.476]
    table = [[bank(b, v, scale) for v in levels] for b in range(64)]
    modelfile.write(path, scalars(), modelfile.bank_points(levels, table), [])


def test_end_loops_take_each_end_from_its_own_table(tmp_path):
    files = {-40.0: tmp_path / "cold.params", 125.0: tmp_path / "hot.params"}
    write_bank(files[-40.0], 1.0)
    write_bank(files[125.0], 0.8)
    presets = (0.224, 0.35, 0.476)
    inputs = {"unit": 0.625e-6, "filter": (18e3, 4.3e-12, 92e-15), "delay": 60e-12,
              "pump_factor": (0.9, 1.1), "vdd": 0.7, "presets": presets}
    band = 42
    counts = [model.calibration.count(bank(band, level, 1.0), 16, model.calibration.GAIN_CYCLES)
              for level in presets]
    code = model.calibration.pump_code(*counts)[0]
    figures = {"band_start": band, "icp_start": code, "vctrl_start": 0.37, "band_far": 50, "vctrl_far": 0.30,
               "band_back": 43, "vctrl_back": 0.40}
    cases = model.end_loops(files, -40.0, figures, inputs)

    # The far end's gain is 0.8 of the cold law's at band 50
    far = [(fc, pm) for label, fc, pm in cases if label == (-40.0, "far")]
    kvco = -0.4 * 0.8 / (500e-12 - 6e-12 * 50)
    # the first reading that gives the code, as the bench takes it
    read = sorted(found for found, value in model.calibration.gain_outcomes(*counts)[0] if value == code)[0]
    expected = model.trimmed_loop(0, (*read, 0.7), inputs["unit"] * code, inputs["unit"], kvco,
                                  inputs["filter"], inputs["delay"], inputs["pump_factor"])[1]
    assert np.array(far) == pytest.approx(np.array(expected), rel=1e-6)
    assert len(cases) == 3 * len(expected)

    with pytest.raises(MeasureError):
        model.end_loops(files, -40.0, {**figures, "icp_start": code + 5}, inputs)
