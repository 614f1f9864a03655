# ==============================================================================
# test_drawn_netlists.py   Drawn leaf schematics against their netlists
# ==============================================================================

import difflib
import importlib.util
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load("netlist")
flatten = load("flatten")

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

# Leaf cells drawn from sub-cells, compared with CASES as circuits.  Nets the
# benches name inside the cell keep their names.
HIERARCHICAL = {
    "pfd": ["q_up", "q_dn", "x_up", "x_dn"],
}
SUB_CELLS = {
    "pfd": ["pfd_master", "pfd_slave", "pfd_nor", "pfd_output", "pfd_reset"],
}


def cell_netlist(schematic, workdir):
    text = netlist.xschem_netlist(schematic, workdir)
    return netlist.add_wire_loads(text, netlist.LEAF_WIRE, f"xschem/{schematic.name}")


def differences(text, expected):
    return "".join(difflib.unified_diff(expected.splitlines(True), text.splitlines(True),
                                        "expected", "drawn"))


def same_cell(cell, text):
    """Whether TEXT is the expected netlist of CELL, with a diff or list of differences."""
    expected = (CASES / f"{cell}.sp").read_text()
    if cell in HIERARCHICAL:
        problems = flatten.differences(expected, text, cell, HIERARCHICAL[cell])
        return not problems, "\n".join(problems)
    return text == expected, differences(text, expected)


@pytest.mark.parametrize("cell", DRAWN)
def test_drawing_keeps_netlist(cell, tmp_path):
    same, report = same_cell(cell, cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path))
    assert same, report


SHEETS = [(cell, cell) for cell in DRAWN] + [(cell, sheet) for cell, sheets in SUB_CELLS.items()
                                             for sheet in sheets]


@pytest.mark.parametrize("cell,sheet", SHEETS)
def test_wires_carry_connections(cell, sheet, tmp_path, monkeypatch):
    # Without the wires of any one sheet the cell must netlist differently,
    # so the wires are what joins the terminals and the comparison above can
    # fail.  The sheets are copied whole, so that the parent takes the unwired
    # sub-cell from the copy.
    copy = tmp_path / "root"
    shutil.copytree(ROOT / "xschem", copy / "xschem")
    monkeypatch.setattr(netlist, "ROOT", copy)
    path = copy / "xschem" / f"{sheet}.sch"
    lines = path.read_text().splitlines(True)
    assert any(line.startswith("N ") for line in lines)
    path.write_text("".join(line for line in lines if not line.startswith("N ")))
    text = cell_netlist(copy / "xschem" / f"{cell}.sch", tmp_path)
    assert not same_cell(cell, text)[0]


@pytest.mark.parametrize("cell", HIERARCHICAL)
def test_sub_cells_are_the_drawn_ones(cell, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    assert sorted(flatten.subcircuits(text)) == sorted([cell] + SUB_CELLS[cell])
    assert all(name.startswith(f"{cell}_") for name in SUB_CELLS[cell])
    assert not any(token.startswith("m=") for token in text.lower().split())


@pytest.mark.parametrize("net", HIERARCHICAL["pfd"])
def test_named_net_keeps_its_name(net, tmp_path):
    # The pump decks set the PFD's start state on these nets by name
    schematic = tmp_path / "pfd.sch"
    text = (ROOT / "xschem" / "pfd.sch").read_text()
    assert f"lab={net}}}" in text
    schematic.write_text(text.replace(f"lab={net}}}", f"lab={net}_renamed}}"))
    assert not same_cell("pfd", cell_netlist(schematic, tmp_path))[0]


def test_sub_cells_are_not_leaves(tmp_path, monkeypatch):
    # Every sheet is a leaf or a sub-cell with its own symbol
    sheets = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    subs = {sheet for sheets in SUB_CELLS.values() for sheet in sheets}
    assert sheets == set(DRAWN) | subs
    assert all((ROOT / "xschem" / f"{sheet}.sym").exists() for sheet in subs)
    monkeypatch.setattr(sys, "argv", ["netlist.py", str(tmp_path / "out"), "pfd"])
    assert netlist.main() == 0
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["pfd.sp"]
    assert ".subckt pfd_master " in (tmp_path / "out" / "pfd.sp").read_text()
    monkeypatch.setattr(sys, "argv", ["netlist.py", str(tmp_path / "out"), "pfd_master"])
    with pytest.raises(SystemExit):
        netlist.main()


@pytest.mark.parametrize("cell", DRAWN)
def test_garbled_schematic_differs(cell, tmp_path):
    garbled = tmp_path / f"{cell}.sch"
    garbled.write_text((ROOT / "xschem" / f"{cell}.sch").read_text()[:200] + "\nC {nfet.sym\n")
    try:
        text = cell_netlist(garbled, tmp_path)
    except (RuntimeError, ValueError):
        return
    assert not same_cell(cell, text)[0]


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cell_netlist(tmp_path / "nowhere.sch", tmp_path)


def test_every_case_is_listed():
    assert sorted(path.stem for path in CASES.glob("*.sp")) == sorted(DRAWN)
