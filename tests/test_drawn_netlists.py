# ==============================================================================
# test_drawn_netlists.py   Leaf drawings against their reference netlists
# ==============================================================================

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
REFERENCES = ROOT / "tests" / "cases" / "netlists"

spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

# Leaf cells drawn with wires; each must netlist exactly as its reference
DRAWN_CELLS = [
    "ring_cell",
    "dts",
    "phase_buffer",
    "refbuf",
]


def drawn_netlist(schematic, workdir):
    text = netlist.xschem_netlist(schematic, workdir)
    return netlist.add_wire_loads(text, netlist.LEAF_WIRE, f"xschem/{schematic.name}")


def reference(cell):
    return (REFERENCES / f"{cell}.sp").read_text()


@pytest.mark.parametrize("cell", DRAWN_CELLS)
def test_drawing_gives_reference_netlist(cell, tmp_path):
    assert drawn_netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path) == reference(cell)


# ------------------------------------------------------------------------------
# Changed drawings
# ------------------------------------------------------------------------------

def edited_copy(tmp_path, cell, edit):
    copy = tmp_path / "edited" / f"{cell}.sch"
    copy.parent.mkdir()
    copy.write_text(edit((ROOT / "xschem" / f"{cell}.sch").read_text()))
    return copy


def test_renamed_net_is_caught(tmp_path):
    copy = edited_copy(tmp_path, "refbuf", lambda text: text.replace("lab=mid}", "lab=middle}"))
    text = drawn_netlist(copy, tmp_path)
    assert text != reference("refbuf")
    assert "Cwire_middle middle vss" in text


def test_missing_wire_is_caught(tmp_path):
    # Drop the wire from the first drain node to the second gate
    def drop_wire(text):
        lines = text.splitlines(keepends=True)
        wires = [i for i, line in enumerate(lines) if re.match(r"N .*\{lab=mid\}", line)]
        assert wires
        del lines[wires[-1]]
        return "".join(lines)

    copy = edited_copy(tmp_path, "refbuf", drop_wire)
    assert drawn_netlist(copy, tmp_path) != reference("refbuf")


def test_missing_reference_fails():
    with pytest.raises(FileNotFoundError):
        reference("no_such_cell")


def test_unreadable_drawing_fails(tmp_path):
    with pytest.raises(RuntimeError):
        drawn_netlist(tmp_path / "refbuf.sch", tmp_path)
