# ==============================================================================
# test_plot_worst_jitter.py   Choice of the worst model-bench run
# ==============================================================================

import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))

import plot_worst_jitter  # noqa: E402


def run(tmp_path, name, jitter, plot=True):
    folder = tmp_path / name
    folder.mkdir()
    (folder / "jitter_worst.json").write_text(json.dumps({"corner": name, "mode": 0, "jitter_ps": jitter}))
    if plot:
        (folder / "phase_noise_by_source.png").write_bytes(b"png")
    return folder


def test_worst_is_the_largest_jitter_in_either_order(tmp_path):
    tt = run(tmp_path, "tt", 2.64)
    ss = run(tmp_path, "ss", 2.92)
    assert plot_worst_jitter.worst_run([tt, ss])[1] == str(ss)
    assert plot_worst_jitter.worst_run([ss, tt])[1] == str(ss)
    assert plot_worst_jitter.worst_run([tt])[0] == pytest.approx(2.64)


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        plot_worst_jitter.worst_run([])
    with pytest.raises(FileNotFoundError):
        plot_worst_jitter.worst_run([tmp_path / "none"])
    with pytest.raises(FileNotFoundError):
        plot_worst_jitter.worst_run([run(tmp_path, "ff", 2.1, plot=False)])
    with pytest.raises(ValueError):
        plot_worst_jitter.worst_run([run(tmp_path, "bad", float("nan"))])
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    (garbled / "jitter_worst.json").write_text("{jitter")
    with pytest.raises(ValueError):
        plot_worst_jitter.worst_run([garbled])
