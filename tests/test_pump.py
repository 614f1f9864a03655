# ==============================================================================
# test_pump.py   Pump-side measurements and mismatch copies
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from minocta import pump, spice
from minocta.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load_bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ------------------------------------------------------------------------------
# Pulse widths
# ------------------------------------------------------------------------------

def square(time, edges):
    """1 V between each (rise, fall) pair, with 1 ps ramps."""
    value = np.zeros_like(time)
    for rise, fall in edges:
        value = np.maximum(value, np.clip((time - rise) / 1e-12, 0, 1) * np.clip((fall - time) / 1e-12, 0, 1))
    return value


def test_pulse_widths_known():
    time = np.linspace(0, 1e-9, 10001)
    widths = pump.pulse_widths(time, square(time, [(100e-12, 145e-12), (500e-12, 563e-12)]), 0.5)
    assert widths == pytest.approx([44e-12, 62e-12], abs=0.2e-12)


def test_pulse_widths_skip_open_pulse():
    time = np.linspace(0, 1e-9, 10001)
    value = square(time, [(100e-12, 140e-12), (900e-12, 2e-9)])
    assert pump.pulse_widths(time, value, 0.5).size == 1


def test_pulse_widths_none():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        pump.pulse_widths(time, np.zeros_like(time), 0.5)


# ------------------------------------------------------------------------------
# Charge and zero-charge offset
# ------------------------------------------------------------------------------

def test_charge_of_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time > 1e-9) & (time < 1.05e-9), -20e-6, 0.0)
    assert pump.charge(time, current, 0, 4e-9) == pytest.approx(-1e-15, rel=0.03)
    assert pump.charge(time, current, 2e-9, 4e-9) == 0.0


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (2e-9, 1e-9), (0, 5e-9)])
def test_charge_bad_window(start, stop):
    time = np.linspace(0, 4e-9, 11)
    with pytest.raises(MeasureError):
        pump.charge(time, np.zeros_like(time), start, stop)


def test_charge_garbled():
    time = np.linspace(0, 4e-9, 11)
    current = np.zeros_like(time)
    current[3] = np.nan
    with pytest.raises(MeasureError):
        pump.charge(time, current, 0, 4e-9)


def test_zero_offset_positive_and_negative():
    offsets = np.array([-40e-12, 0.0, 40e-12])
    # sink slope 20 uA for a late feedback, source slope 18 uA for an early one
    charges = np.array([18e-6 * 40e-12 + 0.14e-15, 0.14e-15, 0.14e-15 - 20e-6 * 40e-12])
    assert pump.zero_offset(offsets, charges) == pytest.approx(7e-12, rel=1e-6)
    charges = np.array([18e-6 * 40e-12 - 0.18e-15, -0.18e-15, -0.18e-15 - 20e-6 * 40e-12])
    assert pump.zero_offset(offsets, charges) == pytest.approx(-10e-12, rel=1e-6)


def test_zero_offset_not_bracketed():
    with pytest.raises(MeasureError):
        pump.zero_offset([-40e-12, 0.0, 40e-12], [3e-15, 2e-15, 1e-15])


def test_zero_offset_order_and_shape():
    with pytest.raises(MeasureError):
        pump.zero_offset([40e-12, 0.0, -40e-12], [-1e-15, 0.1e-15, 1e-15])
    with pytest.raises(MeasureError):
        pump.zero_offset([0.0, 40e-12], [1e-15])


def pulses(pfdcp, amounts, quiet=1e-9, stop=None):
    """Quiet current with one 50 ps pulse of each amount after each edge of the bench's timing."""
    ref = [pfdcp.QUIET + pfdcp.LEAD + k * pfdcp.SPACING for k in range(len(amounts))]
    stop = stop or pfdcp.QUIET + len(amounts) * pfdcp.SPACING
    time = np.linspace(0, stop, 20001)
    current = np.full_like(time, quiet)
    for edge, amount in zip(ref, amounts):
        current = current + np.where((time > edge) & (time < edge + 50e-12), amount, 0.0)
    return {"time": time, "i(vc_mid)": current}, ref


def test_cycle_charges_adds_quiet_time():
    pfdcp = load_bench("pfdcp")
    data, ref = pulses(pfdcp, (-20e-6, 5e-6, 10e-6))
    charges = pfdcp.cycle_charges(data, ref, "mid")
    quiet = 1e-9 * pump.REF_PERIOD
    assert charges == pytest.approx([-1e-15 + quiet, 0.25e-15 + quiet, 0.5e-15 + quiet], rel=0.02)


def test_cycle_charges_quiet_from_the_start_only():
    pfdcp = load_bench("pfdcp")
    data, ref = pulses(pfdcp, (-20e-6, 5e-6, 10e-6), quiet=0.0)
    # a current after the quiet start must not be taken as the quiet current
    data["i(vc_mid)"] = data["i(vc_mid)"] + np.where(data["time"] > pfdcp.QUIET * 1.5, 1e-6, 0.0)
    charges = pfdcp.cycle_charges(data, ref, "mid")
    window = 1e-6 * pfdcp.SPACING
    assert charges[1:] == pytest.approx([0.25e-15 + window, 0.5e-15 + window], rel=0.02)
    data["i(vc_mid)"] = np.where(data["time"] < pfdcp.QUIET, 2e-9, data["i(vc_mid)"])
    more = pfdcp.cycle_charges(data, ref, "mid")
    assert more[1:] - charges[1:] == pytest.approx(2e-9 * (pump.REF_PERIOD - pfdcp.SPACING), rel=0.02)


def test_cycle_charges_bad_record():
    pfdcp = load_bench("pfdcp")
    data, ref = pulses(pfdcp, (-20e-6, 5e-6, 10e-6))
    late = {"time": data["time"] + 1e-12, "i(vc_mid)": data["i(vc_mid)"]}
    with pytest.raises(MeasureError):
        pfdcp.cycle_charges(late, ref, "mid")
    short = {name: values[:5000] for name, values in data.items()}
    with pytest.raises(MeasureError):
        pfdcp.cycle_charges(short, ref, "mid")
    with pytest.raises(KeyError):
        pfdcp.cycle_charges(data, ref, "low")


def test_deck_timing(tmp_path):
    pfdcp = load_bench("pfdcp")
    corner = spice.locked_corners()["tt"]
    sample = tmp_path / "seed1_sample.spice"
    sample.write_text("* cells\n")
    (params, files), ref, stop = pfdcp.deck(corner, tmp_path, "seed1", pfdcp.OFFSETS, sample)
    # the first cycle waits for the tap clock's low phase before the earliest feedback edge
    start = pump.TAP_LOW + pump.EDGE + pfdcp.FB_SKEW - pfdcp.LEAD - min(pfdcp.OFFSETS)
    assert start > pfdcp.QUIET
    assert ref == pytest.approx([start + pfdcp.LEAD + k * pfdcp.SPACING for k in range(3)])
    assert stop == pytest.approx(ref[-1] - pfdcp.LEAD + pfdcp.SPACING)
    assert float(params["stop_time"]) == pytest.approx(stop)
    assert files[pfdcp.SAMPLE] == sample
    clocks = files["clocks.sp"].read_text()
    assert "vfb_clk fb_clk_src 0 pwl(" in clocks and "vfb_d fb_d_src 0 pwl(" in clocks
    plain = pfdcp.filled("front.cir", params, files)
    assert f".include {sample}\n" in plain and f".include {files['clocks.sp']}\n" in plain
    text = pfdcp.expanded(plain)
    assert "vfb_in" not in text and "retimer_sample" in text and "logic_fb_load" in text
    assert "vdd vdd 0 {vdd}\n" in text and "* cells\n" in text
    assert params["enable"] == 1 and params["vctrl_low"] == "0.2"
    idle, _, _ = pfdcp.deck(corner, tmp_path, "idle", pfdcp.IDLE_OFFSETS, sample, 0,
                            pfdcp.IDLE_SPACING, pfdcp.IDLE_LEAD)
    assert idle[0]["enable"] == 0 and idle[0]["vctrl_low"] == "0.2"
    # cp_en low takes the .else branch of each copy
    branch = text.split(".else\n")[1].split(".endif")[0]
    assert " dnb_low vss vdd vss vss vss vss vss ib_low" in branch


@pytest.mark.parametrize("offsets, spacing", [
    ([0.0, -200e-12, 200e-12], 0.4e-9),
    ([0.0, 0.0, 0.0], 0.25e-9),
    ([0.0, 0.0, 0.0], 0.05e-9),
])
def test_deck_rejects_clashing_edges(tmp_path, offsets, spacing):
    pfdcp = load_bench("pfdcp")
    corner = spice.locked_corners()["tt"]
    with pytest.raises(ValueError):
        pfdcp.deck(corner, tmp_path, "bad", offsets, tmp_path / "sample.spice", 1, spacing)


# ------------------------------------------------------------------------------
# Window deviation and bandwidth
# ------------------------------------------------------------------------------

def test_worst_deviation_both_orders():
    assert pump.worst_deviation([18e-6, 21e-6], 20e-6) == pytest.approx(0.1)
    assert pump.worst_deviation([21e-6, 18e-6], 20e-6) == pytest.approx(0.1)


def test_worst_deviation_bad():
    with pytest.raises(MeasureError):
        pump.worst_deviation([], 20e-6)
    with pytest.raises(MeasureError):
        pump.worst_deviation([20e-6], 0)


def test_sigma_percent_known():
    assert pump.sigma_percent([19e-6, 21e-6], 20e-6) == pytest.approx(5.0)
    assert pump.sigma_percent([19e-6, 21e-6], 10e-6) == pytest.approx(10.0)
    assert pump.sigma_percent([20e-6, 20e-6, 20e-6], 20e-6) == 0.0


@pytest.mark.parametrize("values, nominal", [
    ([20e-6], 20e-6),
    ([], 20e-6),
    ([20e-6, float("nan")], 20e-6),
    ([[19e-6, 21e-6]], 20e-6),
    ([19e-6, 21e-6], 0.0),
    ([19e-6, 21e-6], -20e-6),
    ([19e-6, 21e-6], float("nan")),
])
def test_sigma_percent_garbled(values, nominal):
    with pytest.raises(MeasureError):
        pump.sigma_percent(values, nominal)


def test_bandwidth_single_pole():
    frequency = np.logspace(6, 11, 401)
    for corner in (1e9, 2e9):
        gain = np.abs(1 / (1 + 1j * frequency / corner))
        assert pump.bandwidth(frequency, gain) == pytest.approx(corner, rel=0.01)


def test_bandwidth_never_falls():
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError):
        pump.bandwidth(frequency, np.ones_like(frequency))


# ------------------------------------------------------------------------------
# Corner values
# ------------------------------------------------------------------------------

class FakeCorner:
    def __init__(self, vdd, rscale):
        self.vdd = vdd
        self.params = {"rscale": rscale}


def test_nominal_current_follows_vdd_over_r():
    assert pump.nominal_current(FakeCorner(0.70, 1.0)) == pytest.approx(20e-6)
    assert pump.nominal_current(FakeCorner(0.665, 1.2)) == pytest.approx(20e-6 * 0.95 / 1.2)


def test_window():
    assert pump.window(0.7) == pytest.approx((0.2, 0.35, 0.5))


# ------------------------------------------------------------------------------
# Mismatch copies
# ------------------------------------------------------------------------------

def test_cell_text_from_signoff_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pump_cells.sp"))
    texts = pump.cell_text(["inverter"])
    assert texts["inverter"].startswith(".subckt inverter")
    with pytest.raises(ValueError):
        pump.cell_text(["inverter", "nokit_cell"])


def test_with_mismatch_renames_and_scales(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pump_cells.sp"))
    text = pump.cell_text(["inverter"])["inverter"]
    four, one = [], []
    for seed in range(400):
        copy = pump.with_mismatch(text, "s1", np.random.default_rng(seed), 0.015)
        assert copy.startswith(".subckt inverter_s1 a y vdd vss")
        shifts = [float(line.split("delvtrand=")[1]) for line in copy.splitlines() if "delvtrand=" in line]
        assert len(shifts) == 2
        four.append(shifts[0])
        one.append(shifts[1])
    assert np.std(one) == pytest.approx(0.015, rel=0.15)
    assert np.std(four) == pytest.approx(0.0075, rel=0.15)


def test_with_mismatch_fixed_seed():
    text = (CASES / "pump_cells.sp").read_text().split(".subckt divider_stub")[0].split("\n", 1)[1]
    first = pump.with_mismatch(text, "a", np.random.default_rng(5), 0.015)
    again = pump.with_mismatch(text, "a", np.random.default_rng(5), 0.015)
    other = pump.with_mismatch(text, "a", np.random.default_rng(6), 0.015)
    assert first == again
    assert first != other


def test_with_mismatch_needs_devices():
    text = ".subckt divider_stub a y vdd vss\nR1 a y 1k\n.ends\n"
    with pytest.raises(ValueError):
        pump.with_mismatch(text, "a", np.random.default_rng(1), 0.015)
    with pytest.raises(ValueError):
        pump.with_mismatch(".subckt x a\nN1 a a a a nmos_lvt l=20n\n.ends\n", "a",
                           np.random.default_rng(1), 0.015)


def pair_text(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pump_cells.sp"))
    return pump.cell_text(["buffer_pair"])["buffer_pair"]


def test_cell_text_brings_the_sub_cells(monkeypatch):
    text = pair_text(monkeypatch)
    assert text.startswith(".subckt buffer_pair a y vdd vss")
    assert text.count(".subckt buffer_pair_inverter ") == 1
    assert "buffer_pair" not in pump.cell_text(["inverter"])["inverter"]


def test_flat_elements_name_inner_nets_by_instance(monkeypatch):
    elements = pump.flat_elements(pair_text(monkeypatch))
    assert elements == [
        ("n", ["mid", "a", "xfirst.s", "vdd"]), ("n", ["mid", "a", "vss", "vss"]),
        ("r", ["xfirst.s", "vdd"]), ("c", ["xfirst.s", "vss"]),
        ("n", ["mid", "mid", "vss", "vss"]),
        ("n", ["y", "mid", "xsecond.s", "vdd"]), ("n", ["y", "mid", "vss", "vss"]),
        ("r", ["xsecond.s", "vdd"]), ("c", ["xsecond.s", "vss"]),
        ("c", ["mid", "vss"]),
    ]


def test_with_mismatch_copies_each_instance_in_flat_order(monkeypatch):
    copy = pump.with_mismatch(pair_text(monkeypatch), "s1", np.random.default_rng(3), 0.015)
    assert copy.startswith(".subckt buffer_pair_s1 a y vdd vss")
    parts = pump.subcircuit_parts(copy)
    assert list(parts) == ["buffer_pair_s1", "buffer_pair_inverter_s1_xfirst",
                           "buffer_pair_inverter_s1_xsecond"]
    assert "xsecond mid y vdd vss buffer_pair_inverter_s1_xsecond" in copy
    order = [("buffer_pair_inverter_s1_xfirst", 0), ("buffer_pair_inverter_s1_xfirst", 1),
             ("buffer_pair_s1", 1), ("buffer_pair_inverter_s1_xsecond", 0),
             ("buffer_pair_inverter_s1_xsecond", 1)]
    shifts = [float(parts[name][1][index].split("delvtrand=")[1]) for name, index in order]
    rng = np.random.default_rng(3)
    expected = [rng.normal(0.0, 0.015 / np.sqrt(fins)) for fins in (4, 1, 2, 4, 1)]
    assert shifts == pytest.approx(expected, rel=1e-5)
    assert copy.count("delvtrand=") == 5


@pytest.mark.parametrize("text", [
    ".subckt pair a y\nx1 a y missing\n.ends\n",                          # undefined sub-cell
    ".subckt pair a y\nx1 a inner\n.ends\n.subckt inner a y\n.ends\n",  # too few nets
    ".subckt pair a y\nN1 a y a a nmos_lvt nfin=1 l=20n\n",              # not closed
    "N1 a y a a nmos_lvt nfin=1 l=20n\n",                                # no subcircuit
])
def test_flat_elements_reject_garbled_text(text):
    with pytest.raises(ValueError):
        pump.flat_elements(text)


def shifted_devices(path, monkeypatch):
    """Model and parameters with the threshold shift of each device of a
    charge pump mismatch copy, in flat order."""
    spec = importlib.util.spec_from_file_location("flatten", ROOT / "scripts" / "flatten.py")
    flatten = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(flatten)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    copy = pump.with_mismatch(pump.cell_text(["charge_pump"])["charge_pump"], "s3",
                              np.random.default_rng(3), 0.015)
    devices, _ = flatten.flatten(copy, "charge_pump_s3")
    return [(device.model, device.params) for device in devices if device.kind == "n"]


def test_drawn_pump_draws_the_flat_pump_shifts(monkeypatch, tmp_path):
    # The drawn charge pump keeps the flat device order, so each device of a
    # pfdcp sample takes the same threshold shift as before the sub-cells
    spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
    netlist = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(netlist)
    drawn = netlist.add_wire_loads(netlist.xschem_netlist(ROOT / "xschem" / "charge_pump.sch", tmp_path),
                                   netlist.LEAF_WIRE, "xschem/charge_pump.sch")
    assert "charge_pump_sink_switch" in drawn
    (tmp_path / "charge_pump.sp").write_text(drawn)
    flat = shifted_devices(CASES / "netlists" / "charge_pump.sp", monkeypatch)
    assert len(flat) == 75 and all(any(p.startswith("delvtrand=") for p in params) for _, params in flat)
    assert shifted_devices(tmp_path / "charge_pump.sp", monkeypatch) == flat


# ------------------------------------------------------------------------------
# Start of the pfdcp decks: supply ramp, then .ic from its end state
# ------------------------------------------------------------------------------

RAMP_TEXT = """* sample
vdd vdd 0 0.7
vss vss 0 0
vref_in ref_in_src 0 pwl(0 0 1.235e-09 0 1.265e-09 0.7)
rref_in ref_in_src ref_in 50
vfb_in fb_in_src 0 pwl(0 0 1.2e-09 0 1.23e-09 0.7)
vfb_clk fb_clk_src 0 pwl(0.000000e+00 0.7 1.0e-09 0.7 1.03e-09 0)
vc_mid vctrl_mid 0 0.35
.nodeset v(xpfd_mid.q_up)=0
.control
{analysis}
.endc
.end
"""


def test_ramp_deck_ramps_supply_and_ends_with_one_cycle():
    pfdcp = load_bench("pfdcp")
    text = pfdcp.ramp_deck(RAMP_TEXT, "s_ramp", 0.7)
    assert "vdd vdd 0 0.7" not in text
    assert "Bvdd vdd 0 v=0.7*0.5*(1+tanh((time-0.3n)/0.1n))" in text
    # a source the ramp does not clock is held at its level at time zero
    assert "vfb_in fb_in_src 0 0\n" in text
    # one reference edge at RAMP_CYCLE
    time, ref = pwl_points(text, "ref_in")
    assert ref[0] == 0
    assert time[1:][np.diff(ref) > 0] - pump.EDGE / 2 == pytest.approx([pfdcp.RAMP_CYCLE])
    # the tap clock starts low, wakes, then clocks the feedback edge and its fall
    time, clock = pwl_points(text, "fb_clk")
    assert clock[0] == 0
    rises = time[1:][np.diff(clock) > 0] - pump.EDGE / 2
    tap = pfdcp.RAMP_CYCLE - pfdcp.FB_SKEW
    assert rises == pytest.approx([pfdcp.RAMP_WAKE, tap, tap + pfdcp.SPACING / 2])
    assert "{analysis}" not in text
    assert " uic\n" in text and "write s_ramp.raw" in text
    assert f"tran {pfdcp.RAMP_STEP} " in text
    # the vctrl source is kept as it is
    assert "vc_mid vctrl_mid 0 0.35" in text


def test_cold_start_runs_a_failed_ramp_again_at_a_shorter_step(tmp_path, monkeypatch):
    pfdcp = load_bench("pfdcp")
    decks = []

    def run(deck, folder, name, end_time=None, timeout=None, urgent=False):
        decks.append(deck)
        if name.endswith("_ramp") and len(decks) == 1:
            raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(pfdcp.spice, "run", run)
    monkeypatch.setattr(pfdcp, "end_state", lambda folder, name, length, suffix=".raw": {"v(vctrl_mid)": 0.35})
    monkeypatch.setattr(pfdcp, "held_start", lambda state, text: ".ic v(vctrl_mid)=0.35\n")
    state = pfdcp.cold_start(RAMP_TEXT, tmp_path, "charge", 0.7)
    assert state == {"v(vctrl_mid)": 0.35}
    assert f"tran {pfdcp.RAMP_STEPS[0]} " in decks[0]
    assert f"tran {pfdcp.RAMP_STEPS[1]} " in decks[1]
    assert "write charge_ramp.raw" in decks[1]


def test_cold_start_fails_when_every_ramp_step_fails(tmp_path, monkeypatch):
    pfdcp = load_bench("pfdcp")
    steps = []

    def run(deck, folder, name, end_time=None, timeout=None, urgent=False):
        steps.append(deck)
        raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(pfdcp.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        pfdcp.cold_start(RAMP_TEXT, tmp_path, "charge", 0.7)
    assert len(steps) == len(pfdcp.RAMP_STEPS)


def test_ramp_deck_without_clocks():
    pfdcp = load_bench("pfdcp")
    text = "vdd vdd 0 0.7\nvc_mid vctrl_mid 0 0.35\n.control\n{analysis}\n.endc\n"
    ramp = pfdcp.ramp_deck(text, "icp_ramp", 0.7)
    assert "pwl" not in ramp and "vc_mid vctrl_mid 0 0.35" in ramp


def test_ramp_deck_without_supply_line():
    pfdcp = load_bench("pfdcp")
    with pytest.raises(ValueError):
        pfdcp.ramp_deck(RAMP_TEXT.replace("vdd vdd 0 0.7\n", ""), "s_ramp", 0.7)


def test_settle_deck_holds_start_and_clocks():
    pfdcp = load_bench("pfdcp")
    start = ".ic v(xpfd_mid.q_up)=0.0012\n"
    text = pfdcp.settle_deck(RAMP_TEXT, "seed2_settle", start, 20e-9)
    assert "vdd vdd 0 0.7\n" in text and "Bvdd" not in text
    assert "vref_in ref_in_src 0 0\n" in text and "vfb_in fb_in_src 0 0\n" in text
    assert "vfb_clk fb_clk_src 0 0.7\n" in text
    assert start + ".control" in text
    assert f"tran {pfdcp.SETTLE_STEP} 2.0000e-08 " in text and "uic" not in text
    assert "write seed2_settle.raw" in text and "{analysis}" not in text


def test_end_state_reached_or_not(tmp_path):
    pfdcp = load_bench("pfdcp")
    raw = ("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
           "\t1\tv(a)\tvoltage\nValues:\n0\t0\n\t0.1\n1\t2e-08\n\t0.3\n")
    (tmp_path / "run.raw").write_text(raw)
    assert pfdcp.end_state(tmp_path, "run", 20e-9)["v(a)"] == pytest.approx(0.3)
    with pytest.raises(spice.SimulationError):
        pfdcp.end_state(tmp_path, "run", 30e-9)
    with pytest.raises(spice.SimulationError):
        pfdcp.end_state(tmp_path, "missing", 20e-9)
    (tmp_path / "bad.raw").write_text(raw.replace("0.3", "x"))
    with pytest.raises(spice.SimulationError):
        pfdcp.end_state(tmp_path, "bad", 20e-9)


def reset_state(vdd=0.7):
    state = {}
    for level in ("low", "mid", "high"):
        state.update({f"v(up_{level})": 1e-5, f"v(dn_{level})": 2e-5, f"v(upb_{level})": vdd,
                      f"v(fb_{level})": 2e-6})
    return state


def test_check_reset_passes_reset_pfd():
    pfdcp = load_bench("pfdcp")
    pfdcp.check_reset(reset_state(), 0.7)


@pytest.mark.parametrize("node", ["v(up_low)", "v(dn_low)", "v(up_high)", "v(dn_mid)", "v(fb_high)"])
def test_check_reset_finds_high_output(node):
    pfdcp = load_bench("pfdcp")
    state = reset_state()
    state[node] = 0.69
    with pytest.raises(spice.SimulationError):
        pfdcp.check_reset(state, 0.7)
    state[node] = float("nan")
    with pytest.raises(spice.SimulationError):
        pfdcp.check_reset(state, 0.7)
    del state[node]
    with pytest.raises(spice.SimulationError):
        pfdcp.check_reset(state, 0.7)


def test_held_start_keeps_free_nodes_only():
    pfdcp = load_bench("pfdcp")
    vectors = {"time": 1e-8, "v(vdd)": 0.7, "v(vctrl_mid)": 0.35, "v(ref_in_src)": 0.0,
               "v(ref_in)": 1.2e-6, "v(xpfd_mid.q_up)": 0.0012, "v(xcp_mid.ns)": 0.18125,
               "v(xcp_mid.n1#dbody)": 0.1, "i(vdd)": -2e-5}
    text = pfdcp.held_start(vectors, RAMP_TEXT)
    assert text.startswith(".ic ")
    assert "v(ref_in)=1.2e-06" in text
    assert "v(xpfd_mid.q_up)=0.0012" in text and "v(xcp_mid.ns)=0.18125" in text
    for held in ("v(vdd)", "v(vctrl_mid)", "v(ref_in_src)", "#", "i(vdd)", "time"):
        assert held not in text


def test_held_start_empty():
    pfdcp = load_bench("pfdcp")
    with pytest.raises(spice.SimulationError):
        pfdcp.held_start({"time": 1e-8, "v(vdd)": 0.7}, RAMP_TEXT)


# ------------------------------------------------------------------------------
# Pump current at code 32 in the pfdcp bench
# ------------------------------------------------------------------------------

def test_icp_spread_picks_the_larger_in_both_orders():
    pfdcp = load_bench("pfdcp")
    samples = [(19e-6, 19.8e-6), (21e-6, 20.2e-6)]
    spread = pfdcp.icp_spread((20e-6, 20e-6), samples)
    assert spread["icp_up_sigma_pct"] == pytest.approx(5.0)
    assert spread["icp_dn_sigma_pct"] == pytest.approx(1.0)
    assert spread["icp_sigma_pct"] == pytest.approx(5.0)
    swapped = pfdcp.icp_spread((20e-6, 20e-6), [(dn, up) for up, dn in samples])
    assert swapped["icp_up_sigma_pct"] == pytest.approx(1.0)
    assert swapped["icp_sigma_pct"] == pytest.approx(5.0)


def test_icp_spread_against_each_own_nominal():
    pfdcp = load_bench("pfdcp")
    spread = pfdcp.icp_spread((10e-6, 20e-6), [(19e-6, 19e-6), (21e-6, 21e-6)])
    assert spread["icp_up_sigma_pct"] == pytest.approx(10.0)
    assert spread["icp_dn_sigma_pct"] == pytest.approx(5.0)


@pytest.mark.parametrize("nominal, samples", [
    ((20e-6, 20e-6), [(19e-6, 20e-6, 1e-6), (21e-6, 20e-6, 1e-6)]),
    ((20e-6,), [(19e-6, 20e-6), (21e-6, 20e-6)]),
    ((20e-6, 20e-6), [(19e-6, 20e-6)]),
    ((20e-6, 20e-6), [(19e-6, float("nan")), (21e-6, 20e-6)]),
])
def test_icp_spread_garbled(nominal, samples):
    pfdcp = load_bench("pfdcp")
    with pytest.raises(MeasureError):
        pfdcp.icp_spread(nominal, samples)


def test_pump_currents_known():
    pfdcp = load_bench("pfdcp")
    final = {"time": pfdcp.ICP_TIME, "i(vc_up)": -2.0e-5, "i(vc_dn)": 1.9e-5, "v(vdd)": 0.7}
    assert pfdcp.pump_currents(final) == pytest.approx((2.0e-5, 1.9e-5))


@pytest.mark.parametrize("change", [
    {"i(vc_up)": 2.0e-5},
    {"i(vc_dn)": -1.9e-5},
    {"i(vc_up)": 0.0},
    {"time": 1e-9},
])
def test_pump_currents_bad(change):
    pfdcp = load_bench("pfdcp")
    final = {"time": pfdcp.ICP_TIME, "i(vc_up)": -2.0e-5, "i(vc_dn)": 1.9e-5}
    final.update(change)
    with pytest.raises(spice.SimulationError):
        pfdcp.pump_currents(final)


@pytest.mark.parametrize("missing", ["i(vc_up)", "i(vc_dn)", "time"])
def test_pump_currents_missing(missing):
    pfdcp = load_bench("pfdcp")
    final = {"time": pfdcp.ICP_TIME, "i(vc_up)": -2.0e-5, "i(vc_dn)": 1.9e-5}
    del final[missing]
    with pytest.raises(spice.SimulationError):
        pfdcp.pump_currents(final)


def test_icp_decks_hold_sink_and_source(tmp_path):
    pfdcp = load_bench("pfdcp")
    corner = spice.locked_corners()["tt"]
    sample = tmp_path / "seed3_sample.spice"
    sample.write_text(".subckt bias_sample a\n.ends\n")
    settings = pfdcp.icp_settings(corner.vdd)
    assert settings == {"vctrl": "0.35"}
    ramp = pfdcp.filled("icp_ramp.cir", {**settings, **pfdcp.state_settings(pfdcp.RAMP_STEP, pfdcp.RAMP_TIME)},
                        {pfdcp.SAMPLE: sample})
    assert "Bvdd vdd 0 v={vdd}*0.5*(1+tanh((time-0.3n)/0.1n))" in ramp
    assert " uic\n" in ramp and "write $data" in ramp and ".param max_step=5p\n" in ramp
    text = pfdcp.expanded(pfdcp.filled("icp_settle.cir", {**settings, **pfdcp.state_settings(
        pfdcp.ICP_STEP, pfdcp.ICP_TIME)}, {pfdcp.SAMPLE: sample}))
    assert text.startswith("* ") and "vdd vdd 0 {vdd}\n" in text and "Bvdd" not in text
    assert "xb_up ib_up vp2_up vp1_up vp0_up ibf_up vth_up vtl_up vdd vss bias_sample" in text
    assert "xcp_up vdd vss vss vdd vdd vdd vss vss vss vss vss ib_up" in text
    assert "xcp_dn vss vdd vdd vss vdd vdd vss vss vss vss vss ib_dn" in text
    assert "vc_up vctrl_up 0 {vctrl}" in text and "vc_dn vctrl_dn 0 {vctrl}" in text
    assert "follower_sample" in text and "charge_pump_sample" in text
    assert ".param stop_time=3.0000e-08\n" in text and ".param max_step=20p\n" in text
    assert ".param vctrl=0.35\n" in text and ".subckt bias_sample a\n" in text


# ------------------------------------------------------------------------------
# Feedback through a retimer, as in the core
# ------------------------------------------------------------------------------

def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_retimer_pwl_wakes_low():
    text = pump.retimer_pwl([500e-12], 0.7, 0.4e-9, wake=200e-12)
    time, clock = pwl_points(text, "fb_clk")
    assert clock[0] == 0
    rises = time[1:][np.diff(clock) > 0] - pump.EDGE / 2
    assert rises == pytest.approx([200e-12, 500e-12, 700e-12])
    with pytest.raises(ValueError):
        pump.retimer_pwl([500e-12], 0.7, 0.4e-9, wake=450e-12)
    with pytest.raises(ValueError):
        pump.retimer_pwl([500e-12], 0.7, 0.4e-9, wake=0.0)


def test_retimer_pwl_timing():
    text = pump.retimer_pwl([500e-12, 940e-12], 0.7, 0.4e-9)
    time, clock = pwl_points(text, "fb_clk")
    rises = time[1:][(np.diff(clock) > 0)]
    falls = time[1:][(np.diff(clock) < 0)]
    # rising edges (ramp ends) at each edge and half a period later
    assert rises - pump.EDGE / 2 == pytest.approx([500e-12, 700e-12, 940e-12, 1140e-12])
    assert rises - falls == pytest.approx([pump.TAP_LOW] * 4)
    assert clock[0] == 0.7
    time, data = pwl_points(text, "fb_d")
    high = time[1:][np.diff(data) > 0] - pump.EDGE / 2
    low = time[1:][np.diff(data) < 0] - pump.EDGE / 2
    assert high == pytest.approx([500e-12 - pump.TAP_LOW, 940e-12 - pump.TAP_LOW])
    assert low == pytest.approx([500e-12 + pump.DATA_HOLD, 940e-12 + pump.DATA_HOLD])
    assert data[0] == 0
    assert "rfb_clk fb_clk_src fb_clk 50" in text and "rfb_d fb_d_src fb_d 50" in text


@pytest.mark.parametrize("edges, period", [
    ([70e-12], 0.4e-9),
    ([500e-12, 700e-12], 0.4e-9),
    ([500e-12], 0.25e-9),
    ([], 0.4e-9),
])
def test_retimer_pwl_rejects_bad_timing(edges, period):
    with pytest.raises(ValueError):
        pump.retimer_pwl(edges, 0.7, period)


def skew_record(ref_delay, fb_delay, ref, taps, missing=None):
    time = np.linspace(0, 2e-9, 20001)
    record = {"time": time}
    for net, sources, delay in (("ref", ref, ref_delay), ("fb", taps, fb_delay)):
        edges = [(edge + delay, edge + delay + 150e-12) for edge in sources if net != missing]
        record[f"v({net}_mid)"] = 0.7 * square(time, edges)
    return record


def test_path_skew_known_and_both_signs():
    pfdcp = load_bench("pfdcp")
    ref, taps = [0.2e-9, 0.6e-9, 1.0e-9], [0.17e-9, 0.6e-9, 1.03e-9]
    data = skew_record(12e-12, 40e-12, ref, taps)
    assert pfdcp.path_skew(data, "mid", ref, taps, 0.7) == pytest.approx(28e-12, abs=0.2e-12)
    data = skew_record(40e-12, 12e-12, ref, taps)
    assert pfdcp.path_skew(data, "mid", ref, taps, 0.7) == pytest.approx(-28e-12, abs=0.2e-12)


def test_path_skew_missing_or_early_edges():
    pfdcp = load_bench("pfdcp")
    ref, taps = [0.2e-9, 0.6e-9, 1.0e-9], [0.17e-9, 0.6e-9, 1.03e-9]
    with pytest.raises(MeasureError):
        pfdcp.path_skew(skew_record(12e-12, 40e-12, ref, taps, missing="fb"), "mid", ref, taps, 0.7)
    with pytest.raises(MeasureError):
        pfdcp.path_skew(skew_record(12e-12, -20e-12, ref, taps), "mid", ref, taps, 0.7)
    with pytest.raises(KeyError):
        pfdcp.path_skew(skew_record(12e-12, 40e-12, ref, taps), "low", ref, taps, 0.7)
    # a rise past half the edges' spacing belongs to no edge
    with pytest.raises(MeasureError):
        pfdcp.path_skew(skew_record(12e-12, 230e-12, ref, taps), "mid", ref, taps, 0.7)


def test_path_skew_takes_the_slow_feedback_path():
    pfdcp = load_bench("pfdcp")
    ref, taps = [0.2e-9, 0.6e-9, 1.0e-9], [0.17e-9, 0.6e-9, 1.03e-9]
    # 27.6 and 72.1 ps, as at ss with doubled wires
    data = skew_record(27.6e-12, 72.1e-12, ref, taps)
    assert pfdcp.path_skew(data, "mid", ref, taps, 0.7) == pytest.approx(44.5e-12, abs=0.2e-12)


def test_at_pfd_uses_the_nominal_skew_level_by_level():
    pfdcp = load_bench("pfdcp")
    zeros = [30e-12, 20e-12, 10e-12]
    skews = [20e-12, 25e-12, 35e-12]
    expected = [zero - pfdcp.FB_SKEW + skew for zero, skew in zip(zeros, skews)]
    assert pfdcp.at_pfd(zeros, skews) == pytest.approx(expected)
    assert pfdcp.at_pfd(zeros, skews[::-1]) != pytest.approx(expected)
    with pytest.raises(MeasureError):
        pfdcp.at_pfd(zeros, skews[:2])


def test_mismatch_reaches_every_device_of_a_cell_drawn_from_sub_cells(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "pump_subcells.sp"))
    texts = pump.cell_text(["pair", "pair_flat"])
    assert ".subckt pair_stage " in texts["pair"] and ".subckt pair_output " in texts["pair"]
    copies = {cell: pump.with_mismatch(texts[cell], "s1", np.random.default_rng(7), 0.015)
              for cell in ("pair", "pair_flat")}

    def shifts(copy):
        return [line.split("delvtrand=")[1] for line in copy.splitlines() if line.startswith("N")]
    # four devices, four shifts, the same draws as the flat drawing in its order
    assert len(shifts(copies["pair"])) == 4
    assert shifts(copies["pair"]) == shifts(copies["pair_flat"])
    assert len(set(shifts(copies["pair"]))) == 4
