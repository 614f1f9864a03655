# ==============================================================================
# test_pfdcp_decks.py   The pfdcp decks under benches/pfdcp with the bench's values
# ==============================================================================

import importlib.util
import pathlib
import re

import numpy as np
import pytest

from minocta import deck, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("pfdcp", ROOT / "benches" / "pfdcp.py")
pfdcp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pfdcp)

CORNER = spice.locked_corners()["tt"]


def sources(text):
    """Source name -> (times, values) of every PWL source in TEXT, {vdd} read at tt."""
    found = {}
    for line in text.replace("\n+", " ").splitlines():
        if line.startswith("v") and "pwl(" in line:
            words = line.split("pwl(")[1].rstrip(")").replace("{vdd}", f"{CORNER.vdd:g}").split()
            values = np.array([float(word) for word in words])
            found[line.split()[0]] = (values[0::2], values[1::2])
    return found


@pytest.fixture
def runs(monkeypatch, tmp_path):
    """Every deck the bench runs, by run name, with a reset start for each."""
    texts = {}
    state = {"time": 30e-9, "v(xpfd_low.q_up)": 0.0, "v(vctrl_low)": 0.2, "v(ref_in)": 0.0}
    for level in pfdcp.LEVELS:
        state.update({f"v(up_{level})": 0.0, f"v(dn_{level})": 0.0, f"v(fb_{level})": 0.0})

    def run(text, folder, name, end_time=None):
        texts[name] = text
        return ""

    monkeypatch.setattr(pfdcp.spice, "run", run)
    monkeypatch.setattr(pfdcp, "end_state", lambda *args: state)
    monkeypatch.setattr(pfdcp.spice, "read_data", lambda path: {})
    sample = tmp_path / "nominal_sample.spice"
    sample.write_text("* cells\n")
    return texts, state, sample


def test_every_deck_takes_the_values_of_the_bench(runs, tmp_path):
    texts, state, sample = runs
    pfdcp.start_state("front", pfdcp.settings(CORNER.vdd), sample, tmp_path, "nominal")
    pfdcp.start_state("icp", pfdcp.icp_settings(CORNER.vdd), sample, tmp_path, "nominal_icp",
                      pfdcp.ICP_TIME, pfdcp.ICP_STEP)
    pfdcp.start_state("front", pfdcp.settings(CORNER.vdd, 0), sample, tmp_path, "seed4",
                      pfdcp.SAMPLE_SETTLE_TIME, state=state)
    front, _, stop = pfdcp.deck(CORNER, tmp_path, "idle", pfdcp.IDLE_OFFSETS, sample, 0,
                                pfdcp.IDLE_SPACING, pfdcp.IDLE_LEAD)
    pfdcp.measured_run(front, tmp_path, "idle", stop, state, CORNER.vdd)
    assert sorted(texts) == ["idle", "nominal_icp_ramp", "nominal_icp_settle", "nominal_ramp",
                             "nominal_settle", "seed4_settle"]
    used = {"front.cir": "idle", "front_ramp.cir": "nominal_ramp", "front_settle.cir": "nominal_settle",
            "icp_ramp.cir": "nominal_icp_ramp", "icp_settle.cir": "nominal_icp_settle"}
    assert sorted(used) == sorted(path.name for path in pfdcp.DECKS.glob("*.cir"))
    for name, run in used.items():
        text = texts[run]
        # every setting of the deck is one the bench gives
        defaults = re.findall(r"^\.param\s+(\w+)", (pfdcp.DECKS / name).read_text(), flags=re.M)
        given = re.findall(r"^\.param (\w+)=", text, flags=re.M)
        assert defaults == given, name
        assert f".include {sample}\n" in text and ".include corner.spice\n" in text
    assert ".param stop_time=1.2000e-08\n" in texts["seed4_settle"]
    assert ".param enable=0\n" in texts["seed4_settle"] and ".param enable=0\n" in texts["idle"]
    assert f".param stop_time={stop:.6e}\n" in texts["idle"]


def test_held_start_leaves_out_the_driven_nodes(runs, tmp_path):
    texts, state, sample = runs
    pfdcp.start_state("front", pfdcp.settings(CORNER.vdd), sample, tmp_path, "nominal")
    start = (tmp_path / "nominal_settle_start.spice").read_text()
    assert f".include {tmp_path / 'nominal_settle_start.spice'}\n" in texts["nominal_settle"]
    assert "v(xpfd_low.q_up)=0" in start and "v(ref_in)=0" in start and "vctrl_low" not in start


def test_renamed_setting_fails(tmp_path):
    sample = tmp_path / "sample.spice"
    sample.write_text("* cells\n")
    with pytest.raises(deck.DeckError):
        pfdcp.filled("icp_settle.cir", {"vcontrol": "0.35"}, {pfdcp.SAMPLE: sample})
    with pytest.raises(deck.DeckError):
        pfdcp.filled("icp_settle.cir", {"vctrl": "0.35"}, {"clocks.sp": sample, pfdcp.SAMPLE: sample})
    with pytest.raises(deck.DeckError):
        pfdcp.filled("icp_settle.cir", {"vctrl": "0.35"}, {pfdcp.SAMPLE: tmp_path / "none.spice"})


def test_hand_clocks_are_those_of_the_nominal_run(tmp_path):
    (params, files), _, _ = pfdcp.deck(CORNER, tmp_path, "nominal", pfdcp.OFFSETS, tmp_path / "sample.spice")
    computed = sources(files["clocks.sp"].read_text())
    committed = sources((pfdcp.DECKS / "clocks.sp").read_text())
    assert sorted(committed) == ["vfb_clk", "vfb_d", "vref_in"]
    for name, (time, value) in computed.items():
        assert committed[name][0] == pytest.approx(time, rel=1e-9)
        assert committed[name][1] == pytest.approx(value)


def test_ramp_clocks_are_those_of_the_loop_start():
    # the loop bench's charge deck ramps up through ramp_clocks
    text = "vref_in a 0 0\nvfb_clk b 0 0\nvfb_d c 0 0\n"
    computed = sources(pfdcp.ramp_clocks(text, CORNER.vdd))
    deck_sources = sources((pfdcp.DECKS / "front_ramp.cir").read_text())
    assert sorted(deck_sources) == sorted(computed)
    for name, (time, value) in computed.items():
        assert deck_sources[name][0] == pytest.approx(time, rel=1e-9)
        assert deck_sources[name][1] == pytest.approx(value)


def test_nominal_and_sample_cells(monkeypatch):
    texts = {cell: f".subckt {cell} a y\nN1 y a 0 0 nmos_lvt nfin=2 l=20n\n.ends\n" for cell in pfdcp.SAMPLE_CELLS}
    name, nominal = pfdcp.sample_cells(CORNER, None, texts)
    assert name == "nominal" and "delvtrand" not in nominal
    assert [line.split()[1] for line in nominal.splitlines() if line.startswith(".subckt")] == \
        [f"{cell}_sample" for cell in pfdcp.SAMPLE_CELLS]
    name, seed = pfdcp.sample_cells(CORNER, 2, texts)
    _, again = pfdcp.sample_cells(CORNER, 2, texts)
    assert name == "seed2" and seed == again and seed.count("delvtrand=") == len(pfdcp.SAMPLE_CELLS)
    assert pfdcp.sample_cells(CORNER, 3, texts)[1] != seed
