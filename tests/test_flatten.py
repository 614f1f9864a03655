# ==============================================================================
# test_flatten.py   Hierarchical leaf netlists against flat ones
# ==============================================================================

import importlib.util
import pathlib
import random

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("flatten", ROOT / "scripts" / "flatten.py")
flatten = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flatten)

# Two inverters into a resistor and capacitor, flat
FLAT = """\
.subckt pair a y vdd vss
N1 m a vdd vdd pmos_lvt nfin=2 l=20n
N2 m a vss vss nmos_lvt nfin=1 l=20n
N3 y m vdd vdd pmos_lvt nfin=4 l=20n
N4 y m vss vss nmos_lvt nfin=2 l=20n
R1 y f {5k*rscale}
C1 f vss {10f*cscale}
Cwire_m m vss {0.15f*wire_scale}
Cwire_f f vss {0.15f*wire_scale}
.ends
"""

# The same drawn from an inverter sub-cell
HIERARCHICAL = """\
.subckt pair a y vdd vss
xfirst a mid vdd vss pair_inverter_2_1
xsecond mid y vdd vss pair_inverter_4_2
C9 filtered vss {10f*cscale}
R9 filtered y {5k*rscale}
Cwire_mid mid vss {0.15f*wire_scale}
Cwire_filtered filtered vss {0.15f*wire_scale}
.ends
.subckt pair_inverter_2_1 in out vdd vss
N1 out in vdd vdd pmos_lvt nfin=2 l=20n
N2 out in vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt pair_inverter_4_2 in out vdd vss
N7 out in vss vss nmos_lvt nfin=2 l=20n
N1 out in vdd vdd pmos_lvt nfin=4 l=20n
.ends
"""


def test_same_circuit_from_sub_cells():
    assert flatten.differences(FLAT, HIERARCHICAL, "pair") == []


def test_flat_against_itself_reordered():
    lines = FLAT.splitlines()
    body = lines[1:-1]
    random.Random(3).shuffle(body)
    assert flatten.differences(FLAT, "\n".join([lines[0]] + body + [lines[-1]]), "pair") == []


def test_flattened_names_and_nets():
    devices, ports = flatten.flatten(HIERARCHICAL, "pair")
    assert ports == ["a", "y", "vdd", "vss"]
    first = {d.name: d for d in devices}["xfirst.N1"]
    assert first.nets == ("mid", "a", "vdd", "vdd")
    assert first.params == ("l=20n", "nfin=2")
    assert len(devices) == 8


@pytest.mark.parametrize("old,new", [
    ("N3 y m vdd vdd", "N3 m y vdd vdd"),                        # swapped terminal
    ("N4 y m vss vss nmos_lvt nfin=2", "N4 y m vss vss nmos_lvt nfin=1"),
    ("N2 m a vss vss nmos_lvt nfin=1 l=20n", "N2 m a vss vss nmos_lvt nfin=1 l=40n"),
    ("{5k*rscale}", "{10k*rscale}"),
    ("N2 m a vss vss nmos_lvt", "N2 m a vss vss nmos_slvt"),
    ("R1 y f", "R1 m f"),                                        # wrong net
    ("N4 y m vss vss", "N4 y m vdd vss"),                        # wrong supply
])
def test_changed_device_differs(old, new):
    assert FLAT.count(old) == 1
    assert flatten.differences(FLAT, FLAT.replace(old, new), "pair")


def test_missing_and_extra_device_differ():
    missing = FLAT.replace("C1 f vss {10f*cscale}\n", "")
    extra = FLAT.replace(".ends", "N5 y m vss vss nmos_lvt nfin=2 l=20n\n.ends")
    assert flatten.differences(FLAT, missing, "pair")
    assert flatten.differences(FLAT, extra, "pair")


def test_internal_nets_are_told_apart():
    # The same devices with the two inverters' outputs swapped onto each
    # other's loads are a different circuit
    crossed = FLAT.replace("R1 y f", "R1 m f").replace("Cwire_m m vss", "Cwire_m y vss")
    assert flatten.differences(FLAT, crossed, "pair")


def test_kept_net_must_keep_its_name():
    renamed = HIERARCHICAL
    assert flatten.differences(FLAT, renamed, "pair", keep=["m"])
    assert flatten.differences(FLAT, FLAT, "pair", keep=["m"]) == []


def test_divider_against_its_reference():
    text = (ROOT / "tests" / "cases" / "netlists" / "divider.sp").read_text()
    assert flatten.differences(text, text, "divider") == []
    changed = text.replace("nfin=1 l=20n", "nfin=2 l=20n", 1)
    assert flatten.differences(text, changed, "divider")


@pytest.mark.parametrize("text", [
    "N1 a b c d nmos_lvt nfin=1\n",                                  # outside a subcircuit
    ".subckt pair a y vdd vss\nN1 a y vdd vss nmos_lvt\n",           # not closed
    ".subckt pair a y vdd vss\nx1 a y vdd vss missing\n.ends\n",     # undefined
    ".subckt inv a y\nN1 y a 0 0 nmos_lvt\n.ends\n.subckt pair a y vdd vss\nx1 a inv\n.ends\n",
    ".subckt pair a y vdd vss\nN1 a y vdd vss\n.ends\n",             # no model
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        flatten.differences(FLAT, text, "pair")


def test_missing_cell_fails():
    with pytest.raises(ValueError):
        flatten.flatten(FLAT, "nocell")
