# ==============================================================================
# test_logic_ports.py   Connections of the IP top between logic and core
# ==============================================================================

import importlib.util
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("top_ports", ROOT / "scripts" / "top_ports.py")
top_ports = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(top_ports)

LOGIC = sorted((ROOT / "rtl").glob("*.sv"))


def sources(top_file=None, core_file=None):
    top_file = top_file or top_ports.TOP_FILES[0]
    core_file = core_file or top_ports.TOP_FILES[1]
    return LOGIC + [top_file, core_file]


def core_ports():
    return top_ports.spice_ports(top_ports.CORE_SPICE.read_text())


def patched_top(tmp_path, patch):
    """A copy of the top with one planted bug applied."""
    tool = shutil.which("patch")
    if tool is None:
        pytest.fail("patch is not on PATH, so the planted case cannot run")
    (tmp_path / "rtl" / "top").mkdir(parents=True)
    shutil.copy(top_ports.TOP_FILES[0], tmp_path / "rtl" / "top" / "minocta.sv")
    result = subprocess.run([tool, "-p1", "-d", str(tmp_path), "-i", str(CASES / patch)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "rtl" / "top" / "minocta.sv"


@pytest.fixture(scope="module")
def netlist():
    return top_ports.elaborate(sources())


# ------------------------------------------------------------------------------
# The design
# ------------------------------------------------------------------------------

def test_core_ports_from_spice():
    ports = core_ports()
    assert ports[0] == "ref_in" and ports[-2:] == ["vdd", "vss"]
    assert ports[-5:-2] == ["vctrl", "ref_out", "fb_out"]
    assert len(ports) == 36


def test_top_is_connected(netlist):
    assert top_ports.check(netlist, core_ports()) == []


def test_stub_follows_spice_order(netlist):
    assert list(netlist["modules"][top_ports.CORE]["ports"]) == core_ports()


def test_command_line_passes():
    result = subprocess.run(["python3", str(ROOT / "scripts" / "top_ports.py")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


# ------------------------------------------------------------------------------
# Planted mismatches
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("patch, wanted", [
    ("top_clk_fb_tied.patch", "ctrl.clk_fb is tied to 0"),
    ("top_clk_fb_from_ref.patch", "ctrl.clk_fb comes from core.ref_out, not from core.fb_out"),
])
def test_planted_clock_fault_is_caught(tmp_path, patch, wanted):
    problems = top_ports.check(top_ports.elaborate(sources(patched_top(tmp_path, patch))), core_ports())
    assert problems == [wanted]


def test_swapped_spice_ports_are_caught(netlist):
    ports = core_ports()
    index = ports.index("ref_out")
    ports[index], ports[index + 1] = ports[index + 1], ports[index]
    problems = top_ports.check(netlist, ports)
    assert len(problems) == 1 and "differ from the SPICE core" in problems[0]


def test_undriven_core_input_is_caught(tmp_path):
    text = top_ports.TOP_FILES[0].read_text()
    assert "        .div_rst  (div_rst)," in text
    top = tmp_path / "minocta.sv"
    top.write_text(text.replace("        .div_rst  (div_rst),", "        .div_rst  (),"))
    problems = top_ports.check(top_ports.elaborate(sources(top)), core_ports())
    assert len(problems) == 1 and problems[0].startswith("core.div_rst ")


def test_clock_table_both_ways(netlist):
    # swapping the two expected sources must flag both clocks
    original = dict(top_ports.CLOCK_SOURCES)
    try:
        top_ports.CLOCK_SOURCES.update({"clk_ref": "fb_out", "clk_fb": "ref_out"})
        problems = top_ports.check(netlist, core_ports())
    finally:
        top_ports.CLOCK_SOURCES.clear()
        top_ports.CLOCK_SOURCES.update(original)
    assert sorted(problems) == ["ctrl.clk_fb comes from core.fb_out, not from core.ref_out",
                                "ctrl.clk_ref comes from core.ref_out, not from core.fb_out"]


# ------------------------------------------------------------------------------
# A check that cannot run fails
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(top_ports.PortError, match="no file"):
        top_ports.elaborate(sources(tmp_path / "missing.sv"))


def test_missing_yosys_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(top_ports.PortError, match="yosys"):
        top_ports.elaborate(sources())


def test_garbled_top_fails(tmp_path):
    top = tmp_path / "minocta.sv"
    top.write_text("module minocta (input logic a;\n")
    with pytest.raises(top_ports.PortError, match="yosys failed"):
        top_ports.elaborate(sources(top))


def test_netlist_without_modules_fails(netlist):
    with pytest.raises(top_ports.PortError):
        top_ports.check({"modules": {}}, core_ports())
    partial = {"modules": {"minocta": netlist["modules"]["minocta"]}}
    with pytest.raises(top_ports.PortError):
        top_ports.check(partial, core_ports())


@pytest.mark.parametrize("text", ["", ".subckt ring a b\n.ends\n",
                                  ".subckt core a\n.ends\n.subckt core b\n.ends\n"])
def test_spice_ports_missing_or_twice(text):
    with pytest.raises(top_ports.PortError):
        top_ports.spice_ports(text)
