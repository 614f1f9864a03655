# ==============================================================================
# test_preset_bench.py   Preset sequence deck with the bench's values
# ==============================================================================

import importlib.util
import pathlib

import pytest

from minocta import deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("preset_bench", ROOT / "benches" / "preset.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_sequence_times_reach_the_deck():
    times = bench.timeline()
    text = bench.preset_deck(times, "2p")
    assert ".param low_at=6.000000e-08\n" in text
    assert f".param release_at={times['release']:.6e}\n" in text
    assert f".param stop={times['stop']:.6e}\n" in text
    assert ".param step=2p\n" in text and ".param width=1.3655e-11\n" in text
    # psel goes low, high, then middle, and preset is released last
    assert times["low"] < times["high"] < times["middle"] < times["release"] < times["stop"]


def test_a_renamed_setting_fails(tmp_path, monkeypatch):
    copy = tmp_path / "preset.cir"
    copy.write_text(bench.DECK.read_text().replace(".param middle_at=", ".param mid_at="))
    monkeypatch.setattr(bench, "DECK", copy)
    with pytest.raises(deck.DeckError):
        bench.preset_deck(bench.timeline(), "5p")
