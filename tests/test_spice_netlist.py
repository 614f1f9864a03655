# ==============================================================================
# test_spice_netlist.py   Include expansion of cell netlists
# ==============================================================================

import pathlib

import pytest

from minocta import spice


def test_includes_are_expanded(tmp_path):
    (tmp_path / "inv.sp").write_text(".subckt inv a y vdd vss\n.ends\n")
    (tmp_path / "buf.sp").write_text(".subckt buf a y vdd vss\n.ends\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{tmp_path / "inv.sp"}"\n.include buf.sp\n')
    text = spice.netlist_text(top)
    assert ".subckt inv" in text and ".subckt buf" in text
    assert ".include" not in text


def test_missing_include_fails(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text('.include "nowhere.sp"\n')
    with pytest.raises(spice.SimulationError):
        spice.netlist_text(top)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_raw_final_point_is_the_last():
    final = spice.read_raw_final(CASES / "pump_off_final.raw")
    assert final["time"] == pytest.approx(70e-9)
    assert final["v(vctrl)"] == pytest.approx(0.293)
    assert final["v(xcore.ibias)"] == pytest.approx(0.105)
    assert final["i(vdd)"] == pytest.approx(-1.6e-3)
    assert len(final) == 7


def test_raw_cut_short_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_raw_final(CASES / "pump_off_cut.raw")


def test_raw_missing_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw_final(tmp_path / "none.raw")


@pytest.mark.parametrize("value", ["0.29.3", "nan"])
def test_raw_garbled_value_fails(tmp_path, value):
    text = (CASES / "pump_off_final.raw").read_text().replace("2.930000000000000e-01", value)
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw_final(tmp_path / "garbled.raw")


def test_raw_garbled_point_index_fails(tmp_path):
    text = (CASES / "pump_off_final.raw").read_text().replace(" 1\t7.000e-08", " 1x\t7.000e-08")
    (tmp_path / "index.raw").write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw_final(tmp_path / "index.raw")


def test_write_once_from_parallel_threads(tmp_path):
    import concurrent.futures
    target = tmp_path / ".spiceinit"
    with concurrent.futures.ThreadPoolExecutor(8) as pool:
        for _ in pool.map(lambda _: spice.write_once(target, "set num_threads=1\n"), range(64)):
            pass
    assert target.read_text() == "set num_threads=1\n"
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


# ------------------------------------------------------------------------------
# Sign-off header at another temperature
# ------------------------------------------------------------------------------

def signoff_env(monkeypatch, tmp_path, header_text):
    header = tmp_path / "signoff_header.spice"
    header.write_text(header_text)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    return header


def test_signoff_header_moves_to_the_corner_temperature(monkeypatch, tmp_path):
    header = signoff_env(monkeypatch, tmp_path, "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n")
    folder = tmp_path / "run"
    folder.mkdir()
    own = spice.Corner("tt", "tt", 0.7, 25, {})
    assert f".include {header}\n" in spice.includes(folder, own)
    cold = spice.Corner("tt_m40c", "tt", 0.7, -40, {})
    text = spice.includes(folder, cold)
    moved = folder / "header_-40c.spice"
    assert f".include {moved}\n" in text and f".include {header}\n" not in text
    assert moved.read_text() == "* tt\n.include models.pm\n.temp -40\n.param vdd=0.7\n"
    hot = spice.includes(folder, spice.Corner("tt_p125c", "tt", 0.7, 125, {}))
    assert ".temp 125\n" in (folder / "header_125c.spice").read_text() and "header_125c" in hot


@pytest.mark.parametrize("text", ["* tt\n.param vdd=0.7\n", "* tt\n.temp 25\n.temp 27\n"])
def test_signoff_header_without_one_temperature_line_fails(monkeypatch, tmp_path, text):
    signoff_env(monkeypatch, tmp_path, text)
    with pytest.raises(spice.SimulationError):
        spice.includes(tmp_path, spice.Corner("tt_m40c", "tt", 0.7, -40, {}))
