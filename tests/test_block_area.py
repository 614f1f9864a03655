# ==============================================================================
# test_block_area.py   Fins, capacitance and area of a netlist
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"

spec = importlib.util.spec_from_file_location("block_area", ROOT / "scripts" / "block_area.py")
block_area = importlib.util.module_from_spec(spec)
spec.loader.exec_module(block_area)


def test_known_cell():
    figures = block_area.cell_figures((CASES / "pair.sp").read_text(), {"filter_c1": 6e-12})
    assert figures["devices"] == 2
    assert figures["fins"] == 14

    # 10 fins at 27 nm by 2 x (20 + 34) nm, and 4 fins by 2 x (60 + 34) nm
    assert figures["footprint_um2"] == pytest.approx(0.02916 + 0.020304, rel=1e-6)

    # the wire estimate is not a capacitor of the cell
    assert figures["capacitance_f"] == pytest.approx(6.02e-12, rel=1e-9)
    assert figures["resistance_ohm"] == pytest.approx(10e3, rel=1e-9)


def test_expressions():
    assert block_area.number("{1.3f*cscale}", {}) == pytest.approx(1.3e-15)
    assert block_area.number("{set_r*(1-cp_fraction)*rscale}", {"set_r": 80e3, "cp_fraction": 0.25}) \
        == pytest.approx(60e3)
    assert block_area.number("14.06k", {}) == pytest.approx(14.06e3)
    assert block_area.number("2meg", {}) == pytest.approx(2e6)


def test_unknown_name_fails():
    with pytest.raises(block_area.AreaError):
        block_area.number("{filter_c9*cscale}", {})


def test_garbled_value_fails():
    with pytest.raises(block_area.AreaError):
        block_area.number("{__import__('os')}", {})
    with pytest.raises(block_area.AreaError):
        block_area.number("1.3q(", {})


def test_device_without_fins_fails():
    with pytest.raises(block_area.AreaError):
        block_area.cell_figures("Nbad a b vss vss nmos_rvt l=20n\n", {})


def test_missing_netlist_fails(tmp_path):
    filter_file = tmp_path / "filter.spice"
    filter_file.write_text(".param filter_r=14.06k filter_c1=6.206p filter_c2=305.8f\n")
    with pytest.raises(block_area.AreaError):
        block_area.block_table(tmp_path, filter_file)


def test_drawn_sub_cells_count_per_instance(tmp_path):
    # The cells drawn from sub-cells count as their flat netlists do
    spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
    netlist = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(netlist)
    flat, drawn = tmp_path / "flat", tmp_path / "drawn"
    for folder in (flat, drawn):
        folder.mkdir()
        for path in (ROOT / "tests" / "cases" / "netlists").glob("*.sp"):
            (folder / path.name).write_text(path.read_text())
    for cell in ("charge_pump", "loop_filter"):
        text = netlist.xschem_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
        assert text.count(".subckt") > 1
        (drawn / f"{cell}.sp").write_text(netlist.add_wire_loads(text, netlist.LEAF_WIRE, cell))
    filter_file = tmp_path / "filter.spice"
    filter_file.write_text(".param filter_r=14.06k filter_c1=6.206p filter_c2=305.8f icp_nominal=20u\n")
    rows = block_area.block_table(drawn, filter_file)
    assert rows == block_area.block_table(flat, filter_file)
    assert rows["charge_pump"]["devices"] == 75 and rows["loop_filter"]["devices"] == 71


def test_netlist_without_its_cell_fails(tmp_path):
    for path in (ROOT / "tests" / "cases" / "netlists").glob("*.sp"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "pfd.sp").write_text(".subckt other a\n.ends\n")
    filter_file = tmp_path / "filter.spice"
    filter_file.write_text(".param filter_r=14.06k filter_c1=6.206p filter_c2=305.8f\n")
    with pytest.raises(block_area.AreaError):
        block_area.block_table(tmp_path, filter_file)
