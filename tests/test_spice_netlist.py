# ==============================================================================
# test_spice_netlist.py   Include expansion of cell netlists
# ==============================================================================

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
