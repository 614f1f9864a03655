# ==============================================================================
# test_drawn_netlists.py   Drawn leaf schematics against their netlists
# ==============================================================================

import difflib
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"

spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

# Leaf cells drawn with wires, each with its expected netlist in CASES
DRAWN = [
    "ring_cell",
    "dts",
    "phase_buffer",
    "refbuf",
    "retimer",
    "follower",
    "bias",
    "loop_filter",
    "charge_pump",
    "pfd",
    "divider",
]


def cell_netlist(schematic, workdir):
    text = netlist.xschem_netlist(schematic, workdir)
    return netlist.add_wire_loads(text, netlist.LEAF_WIRE, f"xschem/{schematic.name}")


def differences(text, expected):
    return "".join(difflib.unified_diff(expected.splitlines(True), text.splitlines(True),
                                        "expected", "drawn"))


@pytest.mark.parametrize("cell", DRAWN)
def test_drawing_keeps_netlist(cell, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    expected = (CASES / f"{cell}.sp").read_text()
    assert text == expected, differences(text, expected)


@pytest.mark.parametrize("cell", DRAWN)
def test_wires_carry_connections(cell, tmp_path):
    # Without its wires the cell must netlist differently, so the wires are
    # what joins the terminals and the comparison above can fail.
    lines = (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines(True)
    unwired = tmp_path / f"{cell}.sch"
    unwired.write_text("".join(line for line in lines if not line.startswith("N ")))
    assert any(line.startswith("N ") for line in lines)
    text = cell_netlist(unwired, tmp_path)
    assert text != (CASES / f"{cell}.sp").read_text()


@pytest.mark.parametrize("cell", DRAWN)
def test_garbled_schematic_differs(cell, tmp_path):
    garbled = tmp_path / f"{cell}.sch"
    garbled.write_text((ROOT / "xschem" / f"{cell}.sch").read_text()[:200] + "\nC {nfet.sym\n")
    try:
        text = cell_netlist(garbled, tmp_path)
    except (RuntimeError, ValueError):
        return
    assert text != (CASES / f"{cell}.sp").read_text()


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cell_netlist(tmp_path / "nowhere.sch", tmp_path)


def test_only_leaves_are_netlisted():
    leaves = netlist.leaf_schematics()
    assert [path.stem for path in leaves] == netlist.LEAVES
    assert all(path.exists() for path in leaves)
    assert "divider_latch" not in [path.stem for path in leaves]
    with pytest.raises(ValueError):
        netlist.leaf_schematics(["divider_latch"])


def test_sub_cell_nets_are_loaded_once():
    text = (".subckt top a y vdd vss\n"
            "Xpart a mid vdd vss top_part\n"
            "N1 y mid vss vss nmos_lvt nfin=1 l=20n\n"
            ".ends\n"
            ".subckt top_part d q vdd vss\n"
            "N1 inner d vss vss nmos_lvt nfin=1 l=20n\n"
            "N2 q inner vss vss nmos_lvt nfin=1 l=20n\n"
            ".ends\n")
    loads = [line.split()[:3] for line in netlist.add_wire_loads(text, "1f", "test").splitlines()
             if line.startswith("Cwire")]
    assert loads == [["Cwire_mid", "mid", "vss"], ["Cwire_inner", "inner", "vss"]]


def test_every_case_is_listed():
    assert sorted(path.stem for path in CASES.glob("*.sp")) == sorted(DRAWN)
