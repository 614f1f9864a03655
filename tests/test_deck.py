# ==============================================================================
# test_deck.py   Bench decks with their values set
# ==============================================================================

import pathlib
import subprocess

import pytest

from minocta import deck

DECK = """\
* example bench
.include corner.spice
.include stimulus.spice
.param width=10p
.param  stop = 2n
V1 a 0 pulse(0 1 0 {width} {width} 1n 2n)
.tran 1p {stop}
.control
run
wrdata $data v(a)
.endc
.end
"""


def write(tmp_path, text=DECK):
    path = tmp_path / "example.cir"
    path.write_text(text)
    return path


def test_values_set(tmp_path):
    text = deck.fill(write(tmp_path), {"width": "25p", "stop": 4e-9}, {"stimulus.spice": "/run/s.spice"})
    assert ".param width=25p\n" in text
    assert ".param stop=4e-09\n" in text
    assert ".include /run/s.spice\n" in text
    assert ".include corner.spice\n" in text
    assert "10p" not in text and "2n\n" not in text


def test_deck_unchanged_without_values(tmp_path):
    assert deck.fill(write(tmp_path)) == DECK


@pytest.mark.parametrize("params,files", [
    ({"height": "1"}, {}),                       # no such setting
    ({}, {"missing.spice": "/x"}),
])
def test_unknown_setting_fails(tmp_path, params, files):
    with pytest.raises(deck.DeckError):
        deck.fill(write(tmp_path), params, files)


def test_setting_twice_fails(tmp_path):
    path = write(tmp_path, DECK.replace(".param width=10p\n", ".param width=10p\n.param width=20p\n"))
    with pytest.raises(deck.DeckError):
        deck.fill(path, {"width": "5p"})


def test_deck_without_corner_fails(tmp_path):
    with pytest.raises(deck.DeckError):
        deck.fill(write(tmp_path, DECK.replace(".include corner.spice\n", "")))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(deck.DeckError):
        deck.fill(tmp_path / "none.cir")


def test_every_bench_deck_runs_by_hand_form():
    # Every committed deck has a title line, includes the corner and names its data $data
    decks = sorted(deck.DECKS.glob("*/*.cir"))
    for path in decks:
        text = path.read_text()
        assert text.startswith("*"), path
        deck.fill(path)
        if "wrdata" in text:
            assert all("$data" in line for line in text.splitlines()
                       if line.strip().startswith("wrdata")), path


def test_data_name_reaches_ngspice(tmp_path):
    # spice.run names the data file through -D data=NAME.dat
    from minocta import spice
    (tmp_path / "corner.spice").write_text("* empty corner\n")
    text = """* data name
.include corner.spice
V1 a 0 1
R1 a 0 1k
.op
.control
run
wrdata $data v(a)
.endc
.end
"""
    spice.write_spiceinit(tmp_path)
    spice.run(text, tmp_path, "named")
    assert (tmp_path / "named.dat").exists()
