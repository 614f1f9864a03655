# ==============================================================================
# test_deck_ports.py   Bench deck instances against the cells' ports
# ==============================================================================

import importlib.util
import pathlib
import re

import pytest

from minocta import noisesim, preset, pump, ringsim, spice, vload

ROOT = pathlib.Path(__file__).resolve().parent.parent
PIN = re.compile(r"^C \{(?:ipin|opin|iopin)\.sym\}.*\blab=([^\s}]+)")


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(text):
    ports = {}
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [w for w in words[2:] if "=" not in w]
    return ports


def cell_ports():
    """Ports of every leaf schematic and every upper-level cell, by name."""
    ports = {}
    for schematic in sorted((ROOT / "xschem").glob("*.sch")):
        pins = [match.group(1) for line in schematic.read_text().splitlines() if (match := PIN.match(line))]
        if pins:
            ports[schematic.stem] = pins
    for upper in sorted((ROOT / "spice").glob("*.sp")):
        ports.update(subckt_ports(upper.read_text()))
    return ports


PORTS = cell_ports()


def instances(text, ports):
    """(cell, node count) of each subcircuit instance; a cell copy NAME_TAG counts as NAME."""
    found = []
    for line in joined(text):
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        name = words[-1].lower()
        if name in ports:
            found.append((name, len(words) - 2))
            continue
        copies = [cell for cell in ports if name.startswith(cell + "_")]
        if not copies:
            raise AssertionError(f"instance of an unknown cell: {line}")
        found.append((max(copies, key=len), len(words) - 2))
    return found


def check(text):
    ports = {**PORTS, **subckt_ports(text)}
    found = instances(text, ports)
    assert found, "no instance in the deck"
    for cell, count in found:
        assert count == len(ports[cell]), f"{cell}: {count} nodes against ports {ports[cell]}"


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def test_bias_and_ring_ports():
    assert {"bias", "ring_cell", "ring", "clockgen", "core", "charge_pump"} <= set(PORTS)
    bits = [f"band{bit}" for bit in reversed(range(ringsim.BAND_BITS))]
    assert PORTS["bias"] == ["ibias", "vpreset2", "vpreset1", "vpreset0", "ibias_follower", "vtrack_hi", "vtrack_lo",
                             "vdd", "vss"]
    assert PORTS["ring_cell"] == ["inp", "inn", "outp", "outn", "vctrl", *bits, "vdd", "vss"]
    assert PORTS["ring"][:7] == ["vctrl", *bits]
    assert PORTS["clockgen"][:7] == ["vctrl", *bits]


def test_core_brings_out_the_logic_clocks():
    assert PORTS["core"][-5:] == ["vctrl", "ref_out", "fb_out", "vdd", "vss"]
    assert PORTS["logic_ref_load"] == ["clk", "vss"]
    assert PORTS["logic_fb_load"] == ["clk", "vss"]


def test_upper_levels_match_their_cells():
    for upper in sorted((ROOT / "spice").glob("*.sp")):
        # the logic's clock load holds capacitors only
        if upper.name != "logic_clock_load.sp":
            check(upper.read_text())


def test_a_stale_node_is_caught():
    with pytest.raises(AssertionError):
        check("Xb ib vspare vp2 vp1 vp0 ibf vdd 0 bias\n")
    with pytest.raises(AssertionError):
        check("Xq a b c nosuchcell\n")


# ------------------------------------------------------------------------------
# Bench decks
# ------------------------------------------------------------------------------

@pytest.fixture
def corner():
    return spice.locked_corners()["tt"]


def test_bias_point_writes_the_presets_and_tracking_taps(corner, tmp_path):
    text = noisesim.pump_deck(corner, tmp_path, 0.35, 53e3, True, False, "op", "up")
    assert "Xb ib vp2 vp1 vp0 ibf vtrack_hi vtrack_lo vdd 0 bias" in text
    assert "wrdata up_bias.dat v(vp0) v(vp1) v(vp2) v(vtrack_lo) v(vtrack_hi)" in text


def test_block_decks(corner, tmp_path):
    check(noisesim.pump_deck(corner, tmp_path, 0.35, 53e3, True, False, "op", "up"))
    check(noisesim.pump_deck(corner, tmp_path, 0.35, 53e3, True, True, "noise", "both"))
    check(noisesim.front_end_deck(corner, tmp_path, 0.35, 53e3, [0.0, 100e-12], "front")[0])
    check(noisesim.ring_capacitance_deck(corner, tmp_path, 40, 0.35, "cap"))
    check(noisesim.oscillator_deck(corner, tmp_path, 63, 0.35, 2e-9, [1e-9], 0.0, 4e-12,
                                   noisesim.ring_node("r0"), "kick", [noisesim.ring_node("r0")]))
    check(noisesim.oscillator_deck(corner, tmp_path, 63, ringsim.stepped(0.33, [(1e-9, 0.37)]), 2e-9, [3e-9],
                                   0.0, 4e-12, noisesim.ring_node("r0"), "sensed", [noisesim.ring_node("r0")],
                                   sense=True))
    check(pump.front_end("a", 0.35, corner.vdd))
    check(pump.front_end("a", 0.35, corner.vdd, core_clocks=True))
    check(vload.admittance_deck(corner, tmp_path, 0.35, 32, "vctrl"))
    for divide in (16, 14, 12):
        check(vload.feedback_deck(corner, tmp_path, 41, 0.35, divide, "feedback"))


def included(text, folder):
    """TEXT with every .include but the corner's expanded in place, relative to FOLDER."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1] != "corner.spice":
            lines.append(included((folder / words[1]).read_text(), folder))
        else:
            lines.append(line)
    return "\n".join(lines)


def test_ring_decks(corner, tmp_path):
    levels = ringsim.levels_for(corner)
    periods = {63: [250e-12] * len(levels), 62: [255e-12] * len(levels)}
    points, stop = ringsim.schedule([63, 62], levels, periods)
    for buffers, sense in ((True, False), (True, True), (False, False)):
        deck = ringsim.stepped_deck(corner, tmp_path, [63, 62], levels, points, stop, "bands", buffers, sense)
        check(included(deck, tmp_path))
    for mode in ringsim.START_MODES:
        check(included(ringsim.start_deck(corner, tmp_path, 0, levels[1], mode, 3e-9, "start"), tmp_path))


def test_loop_and_pump_bench_decks(corner, tmp_path):
    loop = load_bench("loop")
    core = loop.core_deck(corner, tmp_path, "core", 40, 33, 1e-8, {"vctrl": 0.3})
    check(core)
    assert "Xlogic_ref ref_out 0 logic_ref_load" in core and "Xlogic_fb fb_out 0 logic_fb_load" in core
    settle = loop.settling_deck(corner, tmp_path, "settle", ([0.2, 0.5], [4.2e9, 3.8e9]), 33, 0.35, 1e-9, 2e-8,
                                {"xcore.ibias": 0.1}, 12e-15)
    check(settle)
    assert "Xref_out ref ref_out vdd vss phase_buffer" in settle
    assert "Xlogic_ref ref_out 0 logic_ref_load" in settle
    pfdcp = load_bench("pfdcp")
    sample = tmp_path / "nominal_sample.spice"
    sample.write_text("* cells\n")
    files = {pfdcp.SAMPLE: sample}
    for name in ("icp_ramp.cir", "icp_settle.cir"):
        check(pfdcp.expanded(pfdcp.filled(name, pfdcp.icp_settings(corner.vdd), files)))
    for name in ("front_ramp.cir", "front_settle.cir"):
        check(pfdcp.expanded(pfdcp.filled(name, pfdcp.settings(corner.vdd), files)))
    check(pfdcp.expanded(pfdcp.filled("front.cir", *pfdcp.deck(corner, tmp_path, "nominal", pfdcp.OFFSETS, sample)[0])))
    divider = load_bench("divider")
    # the driver and load cells of the divider bench are its own
    for text in (divider.headroom_deck(corner, tmp_path, 16, 8e9)[1], divider.chain_deck(corner, tmp_path, 16, 8e9)[1],
                 divider.retimer_deck()[1]):
        check(text + divider.DRIVE.read_text())
    preset_bench = load_bench("preset")
    check(preset_bench.preset_deck(preset_bench.timeline(), "5p"))
    check(preset.source_deck())
    pump_dev = load_bench("pump_dev")
    check(pump_dev.static_block(corner.vdd, True, False, "vdd"))


def test_vctrl_admittance_holds_the_monitor_between_comparisons(corner, tmp_path):
    # the monitor's sampling switches and hold capacitors load vctrl in lock
    text = vload.admittance_deck(corner, tmp_path, 0.35, 32, "vctrl")
    assert "Xmonitor vctrl vtrack_lo vtrack_hi 0 vc_low vc_high vdd 0 vctrl_monitor" in text


def test_monitor_starts_precharged_with_its_holds_at_the_taps_and_vctrl():
    text = vload.monitor_nodeset(0.7, 0.35)
    assert text.startswith(".nodeset ")
    assert "v(xmonitor.xlow.hold_p)=0.266" in text and "v(xmonitor.xhigh.hold_n)=0.434" in text
    assert "v(xmonitor.xlow.hold_n)=0.35" in text and "v(xmonitor.xhigh.hold_p)=0.35" in text
    assert "v(xmonitor.xlow.state)=0 " in text and "v(xmonitor.xhigh.state_b)=0.7" in text
