# ==============================================================================
# test_drawn_netlists.py   Drawn leaf schematics against their netlists
# ==============================================================================

import difflib
import importlib.util
import pathlib
import re
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"


def load_script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


netlist = load_script("netlist")
flatten = load_script("flatten")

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

# Cells drawn from sub-cells, compared with their flat netlists as circuits.
# Besides the ports, each keeps the names of the nets drawn at its own level.
HIERARCHICAL = {
    "charge_pump": ["vbp", "ns", "ps", "cp_enb", "upg", "upbg", "dnbg", "dng"]
                   + [f"{net}{bit}" for net in ("gn", "gp", "icpb") for bit in range(6)],
    "loop_filter": ["vr", "vz", "vsel", "presetb", "psel1b", "psel0b", "ba", "nb", "pb"]
                   + [f"en{tap}{side}" for tap in range(3) for side in ("", "b")],
}

# Sub-cells: a schematic with its own symbol beside it
SUB_CELLS = sorted(path.stem for path in (ROOT / "xschem").glob("*.sym")
                   if path.with_suffix(".sch").exists())


def cell_netlist(schematic, workdir):
    text = netlist.xschem_netlist(schematic, workdir)
    return netlist.add_wire_loads(text, netlist.LEAF_WIRE, f"xschem/{schematic.name}")


def differences(text, expected, cell):
    if cell in HIERARCHICAL:
        return "\n".join(flatten.differences(expected, text, cell, HIERARCHICAL[cell]))
    return "".join(difflib.unified_diff(expected.splitlines(True), text.splitlines(True),
                                        "expected", "drawn"))


@pytest.mark.parametrize("cell", DRAWN)
def test_drawing_keeps_netlist(cell, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    expected = (CASES / f"{cell}.sp").read_text()
    found = differences(text, expected, cell)
    assert found == "", found
    if cell not in HIERARCHICAL:
        assert text == expected


@pytest.mark.parametrize("cell", DRAWN)
def test_wires_carry_connections(cell, tmp_path):
    # Without its wires the cell must netlist differently, so the wires are
    # what joins the terminals and the comparison above can fail.
    lines = (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines(True)
    unwired = tmp_path / f"{cell}.sch"
    unwired.write_text("".join(line for line in lines if not line.startswith("N ")))
    assert any(line.startswith("N ") for line in lines)
    text = cell_netlist(unwired, tmp_path)
    assert differences(text, (CASES / f"{cell}.sp").read_text(), cell) != ""


@pytest.mark.parametrize("cell", DRAWN)
def test_garbled_schematic_differs(cell, tmp_path):
    garbled = tmp_path / f"{cell}.sch"
    garbled.write_text((ROOT / "xschem" / f"{cell}.sch").read_text()[:200] + "\nC {nfet.sym\n")
    try:
        text = cell_netlist(garbled, tmp_path)
        found = differences(text, (CASES / f"{cell}.sp").read_text(), cell)
    except (RuntimeError, ValueError):
        return
    assert found != ""


# ------------------------------------------------------------------------------
# Sub-cells
# ------------------------------------------------------------------------------

def parent_of(sub_cell):
    parents = [cell for cell in HIERARCHICAL if sub_cell.startswith(f"{cell}_")]
    assert len(parents) == 1, f"{sub_cell} is named after no one hierarchical cell"
    return parents[0]


def test_sub_cells_found():
    assert SUB_CELLS
    for cell in HIERARCHICAL:
        assert any(parent_of(sub_cell) == cell for sub_cell in SUB_CELLS), cell


@pytest.mark.parametrize("sub_cell", SUB_CELLS)
def test_sub_cell_is_not_a_leaf(sub_cell):
    parent_of(sub_cell)
    leaves = netlist.leaf_schematics()
    assert ROOT / "xschem" / f"{sub_cell}.sch" not in leaves
    assert len(leaves) == len(netlist.LEAVES) and all(path.exists() for path in leaves)
    with pytest.raises(ValueError):
        netlist.leaf_schematics([sub_cell])


@pytest.mark.parametrize("cell", sorted(HIERARCHICAL))
def test_sub_cells_named_after_their_parent(cell, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M)
    assert names[0] == cell and len(names) > 1
    assert all(name.startswith(f"{cell}_") for name in names[1:])
    instances = [line for line in text.splitlines() if line[:1].lower() == "x"]
    assert instances and not any(re.search(r"\bm=", line) for line in instances)


@pytest.mark.parametrize("sub_cell", SUB_CELLS)
def test_sub_cell_wires_carry_connections(sub_cell, tmp_path):
    # The parent netlisted with one sub-cell's wires removed must no longer
    # be the reference circuit.
    cell = parent_of(sub_cell)
    copy = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", copy)
    drawing = copy / f"{sub_cell}.sch"
    lines = drawing.read_text().splitlines(True)
    assert any(line.startswith("N ") for line in lines)
    drawing.write_text("".join(line for line in lines if not line.startswith("N ")))
    text = netlist.add_wire_loads(netlist.xschem_netlist(copy / f"{cell}.sch", tmp_path, copy / "xschemrc"),
                                  netlist.LEAF_WIRE, f"xschem/{cell}.sch")
    assert differences(text, (CASES / f"{cell}.sp").read_text(), cell) != ""


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(RuntimeError):
        cell_netlist(tmp_path / "nowhere.sch", tmp_path)


def test_every_case_is_listed():
    assert sorted(path.stem for path in CASES.glob("*.sp")) == sorted(DRAWN)
