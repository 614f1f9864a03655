# ==============================================================================
# test_crossings.py   Crossing corners and the crossings table
# ==============================================================================

import importlib.util
import pathlib
import shutil

import pytest

from minocta import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def rows_by_name():
    return {row.name: row for row in crossings.crossing_rows()}


# ------------------------------------------------------------------------------
# Corner selection
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, process, vdd, temp, rscale, cscale", [
    ("ss_cold",          "ss", 0.665, -40, 1.2, 1.1),
    ("ff_hot_low",       "ff", 0.665, 125, 0.8, 0.9),
    ("ss_fast_passives", "ss", 0.665, 125, 0.8, 0.9),
    ("ff_slow_passives", "ff", 0.735, -40, 1.2, 1.1),
])
def test_crossing_by_name(monkeypatch, tmp_path, name, process, vdd, temp, rscale, cscale):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("MINOCTA_WIRE_SCALE", raising=False)
    monkeypatch.setenv("MINOCTA_CORNER", name)
    corner = spice.corner_from_env()
    assert (corner.name, corner.process, corner.vdd, corner.temp) == (name, process, vdd, temp)
    assert (corner["rscale"], corner["cscale"]) == (rscale, cscale)
    assert corner["mismatch_seeds"] == 30 and corner.wire_scale == 1
    assert f"7nm_{process.upper()}.pm" in corner.header_text()
    assert f".temp {temp:g}" in corner.header_text()

    monkeypatch.setattr(spice, "ROOT", tmp_path)
    assert spice.run_dir("ring") == tmp_path / "build" / "runs" / "ring" / name


def test_locked_corner_is_unchanged(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("MINOCTA_WIRE_SCALE", raising=False)
    monkeypatch.setenv("MINOCTA_CORNER", "ss")
    corner = spice.corner_from_env()
    assert (corner.process, corner.vdd, corner.temp, corner["rscale"]) == ("ss", 0.665, 125, 1.2)


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("MINOCTA_CORNER", "ss_hot")
    with pytest.raises(KeyError):
        spice.corner_from_env()


def test_crossing_on_a_missing_base_or_named_twice_fails(tmp_path):
    entry = '[[crossing]]\nname = "x"\nbase = "{base}"\nprocess = "ss"\nvdd = 0.6\ntemp = 0\n'
    path = tmp_path / "crossings.toml"
    path.write_text(entry.format(base="sf"))
    with pytest.raises(KeyError):
        spice.crossing_corners(path)
    path.write_text(entry.format(base="ss") * 2)
    with pytest.raises(KeyError):
        spice.crossing_corners(path)


# ------------------------------------------------------------------------------
# Rows and figures
# ------------------------------------------------------------------------------

def test_rows_are_the_block_rows_at_every_corner():
    rows = rows_by_name()
    assert {"range_low", "phase_spacing", "divider_start", "static_phase_error", "preset_count",
            "loop_bandwidth", "jitter", "ring_start", "model_slope"} <= set(rows)
    assert not {"lock", "power", "range_low_wires2", "preset_count_wires2", "logic_bench"} & set(rows)
    assert (rows["phase_spacing"].low, rows["phase_spacing"].high) == (28.25, 34.25)


def test_worst_in_both_orders():
    rows = rows_by_name()
    assert crossings.worst([2.0, 4.6], rows["jitter"]) == 4.6
    assert crossings.worst([4.6, 2.0], rows["jitter"]) == 4.6
    assert crossings.worst([57.1, 54.2], rows["phase_margin"]) == 54.2
    assert crossings.worst([54.2, 57.1], rows["phase_margin"]) == 54.2
    # 33.9 is 0.35 ps from the top, 28.7 is 0.45 ps from the bottom
    assert crossings.worst([28.7, 33.9], rows["phase_spacing"]) == 33.9
    assert crossings.worst([33.9, 28.7], rows["phase_spacing"]) == 33.9
    with pytest.raises(crossings.FigureError):
        crossings.worst([], rows["jitter"])


def test_bench_log_gives_each_rows_worst():
    rows = crossings.crossing_rows()
    result = crossings.bench_result(CASES / "ss_cold", "model", rows)
    assert result["jitter"] == (4.6, "met")
    assert result["jitter_stretch"] == (4.6, "missed (stretch)")
    assert result["phase_margin"] == (54.2, "missed")
    assert result["loop_bandwidth"] == (21.5, "missed")
    assert result["mode_change"] == (12.4, "missed (stretch)")
    assert result["model_slope"] == (1.01, "met")


def test_missing_figure_crash_and_garbled_line_fail(tmp_path):
    rows = crossings.crossing_rows()
    folder = tmp_path / "ss_cold"
    shutil.copytree(CASES / "ss_cold", folder)
    log = folder / "model.log"
    text = log.read_text()

    log.write_text(text.replace("relock_us = 8.900\n", ""))
    result = crossings.bench_result(folder, "model", rows)
    assert result["relock"] == (None, "failed (no figure)")
    assert result["jitter"] == (4.6, "met")

    log.write_text(text.replace("jitter_ps = 3.100", "jitter_ps = 3.1 ps"))
    assert crossings.bench_result(folder, "model", rows)["jitter"][0] is None
    log.write_text(text.replace("jitter_ps = 3.100", "jitter_ps = nan"))
    assert crossings.bench_result(folder, "model", rows)["relock"][0] is None

    log.write_text(text)
    (folder / "model.rc").write_text("1\n")
    assert crossings.bench_result(folder, "model", rows)["jitter"] == (None, "failed (exit 1)")
    (folder / "model.rc").unlink()
    assert crossings.bench_result(folder, "model", rows)["jitter"] == (None, "not run")


def test_table_counts_every_failure(tmp_path):
    rows = crossings.crossing_rows()
    shutil.copytree(CASES / "ss_cold", tmp_path / "ss_cold")
    base = crossings.base_figures(CASES / "values.csv", rows)
    text, bad = crossings.table(rows, ["ss_cold"], tmp_path, base)
    # two missed model rows, the counted-gain row and four temperature rows
    # whose figures the case's log predates, and every row of the benches
    # that did not run
    temperature = [row for row in rows if row.name.startswith("temperature_")]
    assert len(temperature) == 4
    assert bad == 3 + len(temperature) + sum(row.bench != "model" for row in rows)
    assert "temperature_windows" in text
    assert "21.5 missed" in text and "not run" in text


# ------------------------------------------------------------------------------
# Base corners
# ------------------------------------------------------------------------------

def test_base_corners_take_the_worst_and_skip_doubled_wires(tmp_path):
    rows = crossings.crossing_rows()
    base = crossings.base_figures(CASES / "values.csv", rows)
    assert base[("jitter", "ss")] == 2.9761
    assert base[("jitter", "tt")] == 2.9141
    assert base[("phase_margin", "ss")] == 56.28
    assert ("jitter", "ss wire_scale=2") not in base

    with pytest.raises(crossings.FigureError):
        crossings.base_figures(tmp_path / "none.csv", rows)
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value\njitter,tt,two\n")
    with pytest.raises(crossings.FigureError):
        crossings.base_figures(garbled, rows)
    garbled.write_text("a,b\n1,2\n")
    with pytest.raises(crossings.FigureError):
        crossings.base_figures(garbled, rows)
