# ==============================================================================
# test_loop_charge_option.py   Filter copy of the loop bench's charge option
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from minocta import measure, spice  # noqa: E402

DESIGN = "* filter\n.param filter_r=18.03k filter_c1=4.262p filter_c2=92.47f icp_nominal=20u\n"


@pytest.fixture
def design(tmp_path, monkeypatch):
    path = tmp_path / "design.spice"
    path.write_text(DESIGN)
    monkeypatch.setattr(spice, "FILTER", path)
    return path


def test_c2_replaced_and_the_rest_kept(design, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    copy = loop.filter_with_c2(run, 266e-15)
    assert copy.parent == run
    assert copy.read_text() == DESIGN.replace("filter_c2=92.47f", "filter_c2=2.66e-13")
    assert design.read_text() == DESIGN


@pytest.mark.parametrize("text", ["* filter\n.param filter_r=18.03k filter_c1=4.262p\n",
                                  "* filter\n.param filter_c2=92f filter_c2=93f\n"])
def test_missing_or_doubled_c2_fails(design, tmp_path, text):
    design.write_text(text)
    with pytest.raises(measure.MeasureError):
        loop.filter_with_c2(tmp_path, 266e-15)


def test_filter_c2_needs_charge(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--filter-c2", "266e-15"])
    with pytest.raises(SystemExit) as stopped:
        loop.main()
    assert stopped.value.code == 2
