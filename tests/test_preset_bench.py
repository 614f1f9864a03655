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


def test_band_choice_counts_the_pair_over_the_bracket_window(tmp_path, monkeypatch):
    # band 41 lies 0.2% under 4.0 GHz and band 42 2.7% over: 63 and 65 over
    # 64 cycles tie, 127 and 131 over 128 keep band 41
    corner = bench.spice.locked_corners()["tt"]
    centre = bench.ringsim.presets(corner)[1]

    def law(corner, folder, band, levels, **options):
        middle = 4.0e9 * (1 + 0.029 * (band - 41)) - 8e6
        return [middle * (1 - 0.8 * (level - centre)) for level in levels]

    monkeypatch.setattr(bench.ringsim, "tuning_curve", law)
    kept, (levels, frequencies) = bench.ring_curve(corner, tmp_path)
    assert kept == 41
    assert len(frequencies) == len(levels) == 3
