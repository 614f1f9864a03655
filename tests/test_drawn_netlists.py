# ==============================================================================
# test_drawn_netlists.py   Drawn leaf schematics against their netlists
# ==============================================================================

import difflib
import importlib.util
import pathlib
import re
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlists"
SYMBOL = re.compile(r"^C \{([\w.-]+)\.sym\}")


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
    "vctrl_monitor",
]

# Cells drawn from sub-cells, with the inner nets a bench probes by name.
# Their case is the flat netlist, and the drawing must flatten to the same
# circuit; the others must netlist to their case byte for byte.
HIERARCHICAL = {
    "divider": ["ck2"],
    "charge_pump": ["vbp", "ns", "ps", "cp_enb", "upg", "upbg", "dnbg", "dng"]
                   + [f"{net}{bit}" for net in ("gn", "gp", "icpb") for bit in range(6)],
    "loop_filter": ["vr", "vz", "vsel", "presetb", "psel1b", "psel0b", "ba", "nb", "pb"]
                   + [f"en{tap}{side}" for tap in range(3) for side in ("", "b")],
    "pfd": ["q_up", "q_dn", "x_up", "x_dn"],
    "vctrl_monitor": ["clk_1", "clk_2", "clk_3", "clk_late"],
}


def cell_netlist(schematic, workdir, rcfile=netlist.ROOT / "xschem" / "xschemrc"):
    text = netlist.xschem_netlist(schematic, workdir, rcfile)
    return netlist.add_wire_loads(text, netlist.LEAF_WIRE, f"xschem/{schematic.name}")


def differences(cell, text):
    """How TEXT differs from the cell's case; empty when it is the same."""
    expected = (CASES / f"{cell}.sp").read_text()
    if cell in HIERARCHICAL:
        return "\n".join(flatten.differences(expected, text, cell, HIERARCHICAL[cell]))
    return "".join(difflib.unified_diff(expected.splitlines(True), text.splitlines(True),
                                        "expected", "drawn"))


@pytest.mark.parametrize("cell", DRAWN)
def test_drawing_keeps_netlist(cell, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    found = differences(cell, text)
    assert not found, found


def unwired(schematic, target):
    target.write_text("".join(line for line in schematic.read_text().splitlines(True)
                              if not line.startswith("N ")))


@pytest.mark.parametrize("cell", DRAWN)
def test_wires_carry_connections(cell, tmp_path):
    # Without its wires the cell must netlist differently, so the wires are
    # what joins the terminals and the comparison above can fail.
    schematic = ROOT / "xschem" / f"{cell}.sch"
    assert any(line.startswith("N ") for line in schematic.read_text().splitlines())
    unwired(schematic, tmp_path / f"{cell}.sch")
    assert differences(cell, cell_netlist(tmp_path / f"{cell}.sch", tmp_path))


def sub_cells(cell):
    """Cells drawn under CELL, with a symbol of their own in xschem/."""
    found = []
    for line in (ROOT / "xschem" / f"{cell}.sch").read_text().splitlines():
        match = SYMBOL.match(line)
        if match and (ROOT / "xschem" / f"{match.group(1)}.sym").exists():
            if match.group(1) not in found:
                found.append(match.group(1))
                found += [name for name in sub_cells(match.group(1)) if name not in found]
    return found


@pytest.mark.parametrize("cell,sub_cell", [(cell, sub_cell) for cell in HIERARCHICAL
                                           for sub_cell in sub_cells(cell)])
def test_sub_cell_wires_carry_connections(cell, sub_cell, tmp_path):
    # The same for each sub-cell, unwired in a copy of the drawings that the
    # parent is netlisted from
    assert sub_cell.startswith(f"{cell}_")
    copy = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", copy)
    assert not differences(cell, cell_netlist(copy / f"{cell}.sch", tmp_path, copy / "xschemrc"))
    assert any(line.startswith("N ") for line in (copy / f"{sub_cell}.sch").read_text().splitlines())
    unwired(ROOT / "xschem" / f"{sub_cell}.sch", copy / f"{sub_cell}.sch")
    assert differences(cell, cell_netlist(copy / f"{cell}.sch", tmp_path, copy / "xschemrc"))


# One change each to the drawn divider's netlist: a swapped terminal in a
# sub-cell, a size, a missing device and a net joined to the wrong one
DIVIDER_CHANGES = [
    ("N10 s4 y s5 vss", "N10 s5 y s4 vss"),
    ("N3 q m vdd vdd pmos_lvt nfin=1", "N3 q m vdd vdd pmos_lvt nfin=2"),
    ("N16 q rst2 vss vss nmos_lvt nfin=1 l=20n", "N16 q rst2 vss vss nmos_lvt nfin=1 l=22n"),
    ("N36 sen sen_b vss vss nmos_lvt nfin=1 l=20n\n", ""),
    ("Xlatch_b sel1 ", "Xlatch_b sel0 "),
]


@pytest.mark.parametrize("before,after", DIVIDER_CHANGES, ids=range(len(DIVIDER_CHANGES)))
def test_divider_comparison_catches_a_change(before, after, tmp_path):
    text = cell_netlist(ROOT / "xschem" / "divider.sch", tmp_path)
    assert text.count(before) == 1
    assert differences("divider", text.replace(before, after))


def test_divider_probe_keeps_its_name(tmp_path):
    text = cell_netlist(ROOT / "xschem" / "divider.sch", tmp_path)
    assert "ck2" in differences("divider", text.replace(" ck2 ", " ck_half "))


def test_sub_cells_are_found():
    assert sub_cells("divider") == ["divider_prescaler", "divider_flop_set", "divider_flop_clear",
                                    "divider_latch"]
    assert sub_cells("charge_pump") == ["charge_pump_sink_switch", "charge_pump_source_switch",
                                        "charge_pump_inverter", "charge_pump_nor", "charge_pump_nand"]
    assert sub_cells("loop_filter") == ["loop_filter_decode", "loop_filter_switch", "loop_filter_buffer_n",
                                        "loop_filter_buffer_p"]
    assert sorted(sub_cells("pfd")) == sorted(["pfd_master", "pfd_slave", "pfd_nor", "pfd_output",
                                               "pfd_reset"])
    assert sub_cells("bias") == []


@pytest.mark.parametrize("cell", HIERARCHICAL)
def test_sub_cells_are_the_drawn_ones(cell, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    assert sorted(flatten.subcircuits(text)) == sorted([cell] + sub_cells(cell))
    assert not any(token.startswith("m=") for token in text.lower().split())


@pytest.mark.parametrize("net", HIERARCHICAL["pfd"])
def test_pfd_net_keeps_its_name(net, tmp_path):
    # The pump decks set the PFD's start state on these nets by name
    schematic = tmp_path / "pfd.sch"
    text = (ROOT / "xschem" / "pfd.sch").read_text()
    assert f"lab={net}}}" in text
    schematic.write_text(text.replace(f"lab={net}}}", f"lab={net}_renamed}}"))
    assert differences("pfd", cell_netlist(schematic, tmp_path))


def test_sub_cells_are_not_leaves(tmp_path, monkeypatch):
    # Every sheet is a leaf or a sub-cell with its own symbol
    sheets = {path.stem for path in (ROOT / "xschem").glob("*.sch")}
    subs = {sheet for cell in HIERARCHICAL for sheet in sub_cells(cell)}
    assert sheets == set(DRAWN) | subs
    assert all((ROOT / "xschem" / f"{sheet}.sym").exists() for sheet in subs)
    monkeypatch.setattr(sys, "argv", ["netlist.py", str(tmp_path / "out"), "pfd"])
    assert netlist.main() == 0
    assert [path.name for path in (tmp_path / "out").iterdir()] == ["pfd.sp"]
    assert ".subckt pfd_master " in (tmp_path / "out" / "pfd.sp").read_text()
    monkeypatch.setattr(sys, "argv", ["netlist.py", str(tmp_path / "out"), "pfd_master"])
    with pytest.raises((SystemExit, ValueError)):
        netlist.main()


# One change each to the drawn pump's and filter's netlists: a swapped
# terminal in a sub-cell, a size, a value, a missing or an extra device and a
# net joined to the wrong one
DRAWN_CHANGES = [
    ("charge_pump", "N2 gp icp vdd vdd", "N2 icp gp vdd vdd"),
    ("charge_pump", "N3 y a vss vss nmos_lvt nfin=2", "N3 y a vss vss nmos_lvt nfin=3"),
    ("charge_pump", "N75 vctrl upbg vctrl vss nmos_slvt nfin=4 l=20n", "N75 vctrl upbg vctrl vss nmos_slvt nfin=4 l=22n"),
    ("charge_pump", "xsink3 ibias icp3 icpb3 gn3 vss charge_pump_sink_switch\n", ""),
    ("charge_pump", "xcode5 icp5 icpb5 vdd vss charge_pump_inverter\n",
     "xcode5 icp5 icpb5 vdd vss charge_pump_inverter\nxcode6 icp5 icpb5 vdd vss charge_pump_inverter\n"),
    ("charge_pump", "xupbg up cp_en upbg", "xupbg up cp_enb upbg"),
    ("loop_filter", "R3 ba nb {5k*rscale}", "R3 ba nb {6k*rscale}"),
    ("loop_filter", "N3 kb sel0 vss vss", "N3 kb sel1 vss vss"),
    ("loop_filter", "xbuffer_p vsel pb", "xbuffer_p vsel nb"),
]


@pytest.mark.parametrize("cell,before,after", DRAWN_CHANGES, ids=range(len(DRAWN_CHANGES)))
def test_drawn_comparison_catches_a_change(cell, before, after, tmp_path):
    text = cell_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path)
    assert text.count(before) == 1
    assert differences(cell, text.replace(before, after))


@pytest.mark.parametrize("cell", DRAWN)
def test_garbled_schematic_differs(cell, tmp_path):
    garbled = tmp_path / f"{cell}.sch"
    garbled.write_text((ROOT / "xschem" / f"{cell}.sch").read_text()[:200] + "\nC {nfet.sym\n")
    try:
        found = differences(cell, cell_netlist(garbled, tmp_path))
    except (RuntimeError, ValueError):
        return
    assert found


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
