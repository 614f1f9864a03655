# ==============================================================================
# test_phases_decks.py   The phases decks under benches/phases with the bench's values
# ==============================================================================

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from minocta import deck, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches" / "phases.py")
phases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(phases)


def bench(library, top, folder):
    """A Bench on LIBRARY with the top lines TOP, without netlist files."""
    made = object.__new__(phases.Bench)
    made.corner = spice.locked_corners()["tt"]
    made.folder = folder
    made.library = library
    made.top = top
    return made


def test_every_deck_takes_the_values_of_the_bench(tmp_path):
    sample = tmp_path / "sample.spice"
    sample.write_text("* cells\n")
    params = phases.deck_settings(40, 0.3289, 1.5e-9, 0.0)
    assert params["vctrl"] == "0.3289" and (params["band5"], params["band3"], params["band0"]) == (1, 1, 0)
    for name in ("startup.cir", "restart.cir"):
        text = phases.filled(name, params, {phases.SAMPLE: sample})
        defaults = re.findall(r"^\.param\s+(\w+)", (phases.DECKS / name).read_text(), flags=re.M)
        assert sorted(defaults) == sorted(params), name
        assert ".param stop_time=1.50000e-09\n" in text and f".include {sample}\n" in text
    assert sorted(path.name for path in phases.DECKS.glob("*.cir")) == ["restart.cir", "startup.cir"]
    with pytest.raises(deck.DeckError):
        phases.filled("startup.cir", {**params, "band6": 1}, {phases.SAMPLE: sample})


def test_deck_holds_the_clock_generator_of_the_netlist(tmp_path):
    # the upper level as make netlist writes it, with its wire capacitors
    netlist_spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
    netlist = importlib.util.module_from_spec(netlist_spec)
    netlist_spec.loader.exec_module(netlist)
    upper = tmp_path / "clockgen.sp"
    upper.write_text(netlist.add_wire_loads((ROOT / "spice" / "clockgen.sp").read_text(), netlist.BLOCK_WIRE,
                                            "spice/clockgen.sp"))
    library = phases.read_library([upper])
    made = bench(library, None, tmp_path)
    made.top = made.top_lines()
    made.check_deck()
    # a stale deck is caught
    made.top = [line.replace("r4 d0", "r5 d0") for line in made.top]
    with pytest.raises(spice.SimulationError):
        made.check_deck()


def test_runs_name_their_files(tmp_path):
    library = phases.read_library([CASES / "phases_library.sp"])
    made = bench(library, ["Xa in out vdd 0 pair", "Cwire_out out 0 1f"], tmp_path)
    made.nodes = ["out", "xa.mid"]
    text = made.deck("read", 40, 0.35, 1.5e-9)
    assert f".include {tmp_path / 'read_sample.spice'}\n" in text and ".param vctrl=0.35\n" in text
    text = made.state_deck("settle", 40, 0.35, 5e-9, 3.75e-9)
    assert f".include {tmp_path / 'settle_state.spice'}\n" in text
    assert (tmp_path / "settle_state.spice").read_text() == "wrdata settle_state0.dat v(out) v(xa.mid)\n"
    text = made.deck("nominal", 40, 0.35, 1.75e-9, start={"out": 0.5, "xa.mid": 0.25})
    assert (tmp_path / "nominal_start.spice").read_text() == ".ic v(out)=0.5\n.ic v(xa.mid)=0.25\n"
    assert "uic" not in text.split(".tran")[1].splitlines()[0]


def test_sample_cells_nominal_seeded_and_shifted(tmp_path):
    library = phases.read_library([CASES / "phases_library.sp"])
    made = bench(library, ["Xa in mid vdd 0 pair", "Xb mid out vdd 0 leaf"], tmp_path)
    nominal = made.sample_text()
    assert "delvtrand" not in nominal
    assert re.findall(r"^\.subckt (\S+)", nominal, flags=re.M) == ["pair_xa", "leaf_xb"]
    seeded = made.sample_text(seed=1003)
    assert seeded == made.sample_text(seed=1003) and seeded != made.sample_text(seed=1004)
    assert seeded.count("delvtrand=") == 6
    assert {"pair_xa", "leaf_xb"} <= set(re.findall(r"^\.subckt (\S+)", seeded, flags=re.M))
    shifted = made.sample_text(shifts={"xb.n2": 0.0075})
    assert shifted.count("delvtrand=0.007500") == 1 and "delvtrand=0.000000" in shifted
    assert ".subckt pair_xa in" not in shifted and ".subckt pair_xa a y vdd vss\n" in shifted
    with pytest.raises(ValueError):
        made.sample_text(shifts={"xc.n1": 0.0075})
    assert np.isfinite(float(seeded.split("delvtrand=")[1].split()[0]))
