# ==============================================================================
# test_loop_figures.py   Known answers for the loop bench's figures
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from minocta import measure, spice, vload  # noqa: E402

VDD = 0.7


def square(time, frequency, delay):
    """Clock with rising edges at delay + k / frequency and smooth edges."""
    phase = 2 * np.pi * (time - delay) * frequency
    return VDD / 2 * (1 + np.tanh(8 * np.sin(phase)))


def waveforms(fb_delay, ppm, stop=80e-9, out_delay=0.1e-12):
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    return {
        "time": time,
        "v(xcore.ref)": square(time, 250e6, 1e-9),
        "v(xcore.fb)": square(time, 250e6, 1e-9 + fb_delay),
        "v(ph0)": square(time, 4e9 * (1 + ppm * 1e-6), out_delay),
        "v(vctrl)": np.full_like(time, 0.3),
        "i(Vdd)": np.full_like(time, -1.5e-3),
    }


@pytest.fixture
def corner():
    return spice.locked_corners()["tt"]


def test_known_phase_frequency_and_power(corner):
    data = waveforms(fb_delay=12e-12, ppm=80)
    result = loop.figures(data, corner, 80e-9)
    assert result["phase_error_ps"] == pytest.approx(12.0, abs=0.5)
    assert result["freq_error_ppm"] == pytest.approx(80.0, abs=5.0)
    assert result["power_mw"] == pytest.approx(1.05, rel=1e-3)
    assert result["spur_dbc"] < -60


def clock(time, edges, period):
    """Clock with rising edges at EDGES, extended by PERIOD at both ends."""
    edges = np.concatenate([[edges[0] - period], edges, [edges[-1] + period]])
    phase = np.interp(time, edges, np.arange(edges.size))
    return VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * phase)))


def moving_run(late=-12e-12, stop=80e-9):
    """Run whose feedback delay, ring frequency and supply current change
    before and inside the counted window, the last 16 reference cycles.

    The feedback is 30 ps late at the four edges before the window, then
    3 ps either way, but LATE at 45 ns (12 ps early by default).  The ring
    runs 1000 ppm fast up to 10 ns, 60 ppm to 47 ns and 100 ppm after,
    which is 80 ppm over the counted window.  The supply draws 3 mA up to
    12 ns, 1 mA to 48 ns and 2 mA after, which is 1.5 mA over the window.
    """
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    ref = 1e-9 + 4e-9 * np.arange(20)
    delays = np.array([30e-12] * 4 + [(-1) ** k * 3e-12 for k in range(16)])
    delays[11] = late
    fb = ref + delays
    frequency = 4e9 * (1 + 1e-6 * np.select([time < 10e-9, time < 47e-9], [1000, 60], 100))
    cycles = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    current = np.select([time < 12e-9, time < 48e-9], [-3e-3, -1e-3], -2e-3)
    return {
        "time": time,
        "v(xcore.ref)": clock(time, ref, 4e-9),
        "v(xcore.fb)": clock(time, fb, 4e-9),
        "v(ph0)": VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * (cycles - 0.25)))),
        "v(vctrl)": np.full_like(time, 0.3),
        "i(Vdd)": current,
    }


def test_figures_count_the_worst_edge_of_the_last_sixteen_cycles(corner):
    result = loop.figures(moving_run(), corner, 80e-9)
    # the 12 ps edge, not the 3 ps ones nor the 30 ps ones before the window
    assert result["phase_error_ps"] == pytest.approx(12.0, abs=0.2)
    # 60 and 100 ppm over equal halves, not the 1000 ppm start
    assert result["freq_error_ppm"] == pytest.approx(80.0, abs=2.0)
    # 1.5 mA at 0.7 V over the window, where the whole run gives 1.19 mW
    assert result["power_mw"] == pytest.approx(1.05, rel=2e-3)


def test_figures_of_the_moving_run_read_the_late_edge_either_way(corner):
    assert loop.figures(moving_run(late=12e-12), corner, 80e-9)["phase_error_ps"] == pytest.approx(12.0, abs=0.2)
    assert loop.figures(moving_run(late=3e-12), corner, 80e-9)["phase_error_ps"] == pytest.approx(3.0, abs=0.2)


def test_figures_without_a_supply_current_or_feedback_fail(corner):
    for name in ("i(Vdd)", "v(xcore.fb)"):
        data = moving_run()
        del data[name]
        with pytest.raises(KeyError):
            loop.figures(data, corner, 80e-9)
    data = moving_run()
    data["i(Vdd)"][40000] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.figures(data, corner, 80e-9)


def test_feedback_leading_and_lagging_read_the_same_size(corner):
    late = loop.figures(waveforms(fb_delay=20e-12, ppm=0), corner, 80e-9)
    early = loop.figures(waveforms(fb_delay=-20e-12, ppm=0), corner, 80e-9)
    assert late["phase_error_ps"] == pytest.approx(20.0, abs=0.5)
    assert early["phase_error_ps"] == pytest.approx(20.0, abs=0.5)


def test_reference_edge_at_the_end_of_the_run_is_left_out(corner):
    # the run stops just after a reference edge, before its lagging feedback edge
    for fb_delay in (2e-12, -2e-12):
        data = waveforms(fb_delay=fb_delay, ppm=0, stop=77.0005e-9)
        result = loop.figures(data, corner, 77.0005e-9)
        assert result["phase_error_ps"] == pytest.approx(2.0, abs=0.5)


def test_history_leaves_out_a_reference_edge_at_the_end(corner):
    edges = loop.history(waveforms(fb_delay=2e-12, ppm=0, stop=77.0005e-9), corner, 1e-9)
    assert len(edges) == 19
    assert max(abs(edge["phase_error_ps"]) for edge in edges) == pytest.approx(2.0, abs=0.5)


def test_settled_error_takes_the_worst_of_the_last_sixteen_edges():
    # 250 ps step falling away, then 16 edges with one 12 ps among 3 ps ones
    tail = [(-1) ** k * 3.0 for k in range(16)]
    tail[9] = -12.0
    edges = edges_of([250, -120, 60, -30, *tail])
    assert loop.settled_error(edges) == pytest.approx(12.0)
    tail[9] = 3.0
    assert loop.settled_error(edges_of([250, -120, 60, -30, *tail])) == pytest.approx(3.0)
    assert loop.settled_error(edges_of([*tail[:15], 12.0])) == pytest.approx(12.0)


def test_settled_error_of_a_short_or_garbled_history_fails():
    with pytest.raises(measure.MeasureError):
        loop.settled_error(edges_of([3.0] * 15))
    with pytest.raises(measure.MeasureError):
        loop.settled_error(edges_of([3.0] * 15 + [float("nan")]))
    with pytest.raises(KeyError):
        loop.settled_error([{"time_ns": 4.0 * k} for k in range(16)])


def test_history_sign(corner):
    edges = loop.history(waveforms(fb_delay=20e-12, ppm=0), corner, 1e-9)
    assert edges[0]["phase_error_ps"] == pytest.approx(-20.0, abs=0.5)
    assert len(edges) == 20


def test_output_phase_does_not_matter(corner):
    # edges 130 ps after the reference leave one edge fewer in the window
    for delay in (0.1e-12, 60e-12, 130e-12, 200e-12):
        result = loop.figures(waveforms(fb_delay=5e-12, ppm=0, out_delay=delay), corner, 80e-9)
        assert result["freq_error_ppm"] < 5
        assert result["spur_dbc"] < -60


def test_short_run_fails(corner):
    data = waveforms(fb_delay=0, ppm=0, stop=70e-9)
    with pytest.raises(measure.MeasureError):
        loop.figures(data, corner, 80e-9)


def test_restart_state_keeps_circuit_nodes_only():
    vectors = {"time": 7e-8, "v(cp_en)": 0.0, "v(n.xcore.xbias.n1#di)": 0.09,
               "v(vctrl)": 0.293, "v(xcore.ibias)": 0.105, "v(xcore.xfilter.vz)": 0.2931,
               "i(vdd)": -1.6e-3}
    state = loop.restart_state(vectors)
    assert state == {"vctrl": 0.293, "xcore.ibias": 0.105, "xcore.xfilter.vz": 0.2931}


def test_restart_state_without_vctrl_fails():
    with pytest.raises(measure.MeasureError):
        loop.restart_state({"v(xcore.ibias)": 0.105, "v(xcore.xfilter.vz)": 0.29})


HOLDS = {"xcore.xmonitor.xlow.hold_n": 0.2929, "xcore.xmonitor.xhigh.hold_p": 0.2928}


def test_vctrl_c1_and_the_monitor_holds_move_together():
    state = {"vctrl": 0.293, "xcore.xfilter.vz": 0.2931, "xcore.ibias": 0.105,
             "xcore.xmonitor.xlow.hold_p": 0.266, **HOLDS}
    shifted = loop.moved(state, -0.004)
    assert shifted["vctrl"] == pytest.approx(0.289)
    assert shifted["xcore.xfilter.vz"] == pytest.approx(0.2891)
    assert shifted["xcore.xmonitor.xlow.hold_n"] == pytest.approx(0.2889)
    assert shifted["xcore.xmonitor.xhigh.hold_p"] == pytest.approx(0.2888)
    assert shifted["xcore.ibias"] == 0.105
    assert shifted["xcore.xmonitor.xlow.hold_p"] == 0.266     # the tap's side stays
    assert state["vctrl"] == 0.293


def ripple_tail(offset, ripple, periods=6):
    """A tail of whole 4 GHz periods: C1 flat, vctrl OFFSET above it with a
    RIPPLE-volt swing at the ring's frequency, ending at a crest."""
    time = np.arange(0, periods / 4e9 + 0.5e-12, 0.25e-12)
    c1 = np.full(time.size, 0.3712)
    vctrl = c1 + offset + ripple * np.cos(2 * np.pi * 4e9 * time)
    return {"time": time, "v(ph0)": square(time, 4e9, 0.1e-12), "v(vctrl)": vctrl, "v(xcore.xfilter.vz)": c1}


@pytest.mark.parametrize("offset", [2e-6, -40e-6])
def test_c2_offset_is_the_mean_without_the_ripple(offset):
    tail = ripple_tail(offset, 0.2e-3)
    assert tail["v(vctrl)"][-1] - tail["v(xcore.xfilter.vz)"][-1] == pytest.approx(offset + 0.2e-3, abs=1e-7)
    assert loop.c2_offset(tail, VDD) == pytest.approx(offset, abs=2e-6)


def test_c2_offset_needs_ring_periods():
    tail = ripple_tail(1e-6, 0.2e-3, periods=6)
    short = {name: values[:1500] for name, values in tail.items()}       # under two periods
    with pytest.raises(measure.MeasureError):
        loop.c2_offset(short, VDD)
    with pytest.raises(KeyError):
        loop.c2_offset({k: v for k, v in tail.items() if k != "v(xcore.xfilter.vz)"}, VDD)


def test_the_ring_kick_names_the_core_ring_stages():
    """The kick's nodes are ring stage outputs of the core (spice/clockgen.sp
    names them r0 to r7 on Xring), each pair complementary."""
    clockgen = (ROOT / "spice" / "clockgen.sp").read_text()
    ring = next(line.split() for line in clockgen.splitlines() if line.startswith("Xring "))
    for node, level in loop.RING_KICK.items():
        assert loop.RING_STAGE.match(node) and node.rsplit(".", 1)[1] in ring
    assert loop.RING_KICK["xcore.xclockgen.r0"] != loop.RING_KICK["xcore.xclockgen.r4"]
    assert loop.RING_KICK["xcore.xclockgen.r2"] != loop.RING_KICK["xcore.xclockgen.r6"]


def test_a_move_without_the_monitor_holds_fails():
    with pytest.raises(measure.MeasureError, match="hold_p"):
        loop.moved({"vctrl": 0.293, "xcore.xfilter.vz": 0.2931, "xcore.xmonitor.xlow.hold_n": 0.293},
                   0.002)


def test_the_monitor_holds_are_the_drawn_comparators_vctrl_plates():
    """The low comparator takes vctrl on inn and the high one on inp, and
    each pin's sampling switch charges the named hold capacitor."""
    text = (ROOT / "tests" / "cases" / "netlists" / "vctrl_monitor.sp").read_text()
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] in ("Xlow", "Xhigh") and fields[-1] == "vctrl_monitor_comparator":
            pins[fields[0].lower()] = {"inp": fields[1], "inn": fields[2]}
    switched = {}
    body = text.split(".subckt vctrl_monitor_comparator")[1]
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0].startswith("N") and fields[1] in ("inp", "inn"):
            switched.setdefault(fields[1], set()).add(fields[3])
    on_vctrl = {f"xmonitor.{instance}.{hold}" for instance, sides in pins.items()
                for pin, net in sides.items() if net == "vctrl" for hold in switched[pin]}
    assert on_vctrl == set(vload.MONITOR_VCTRL_HOLDS)


def test_released_frequency_counts_only_after_release(corner):
    time = np.arange(0, 3.5e-9, 1e-12)
    # 2 GHz before the release, 4.004 GHz after it
    slow = square(time, 2e9, 0.1e-12)
    fast = square(time, 4.004e9, 0.1e-12)
    data = {"time": time, "v(ph0)": np.where(time < loop.RELEASE, slow, fast)}
    assert loop.released_frequency(data, corner) == pytest.approx(4.004e9, rel=1e-4)


def test_released_frequency_without_edges_fails(corner):
    time = np.arange(0, 3.5e-9, 1e-12)
    data = {"time": time, "v(ph0)": np.zeros_like(time)}
    with pytest.raises(measure.MeasureError):
        loop.released_frequency(data, corner)


# ------------------------------------------------------------------------------
# Pull-in lock time
# ------------------------------------------------------------------------------

def edges_of(errors_ps):
    return [{"time_ns": 4.0 * k, "phase_error_ps": e, "vctrl_v": 0.35} for k, e in enumerate(errors_ps)]


def test_lock_in_time_is_the_first_edge_of_the_last_stretch_within_the_limit():
    edges = edges_of([250, -120, 60, 10, -30, 8, -5, 3, 1])
    assert loop.lock_in_time(edges, 25e-12) == pytest.approx(20e-9)
    assert loop.lock_in_time(edges, 10e-12) == pytest.approx(20e-9)
    assert loop.lock_in_time(edges, 7e-12) == pytest.approx(24e-9)
    # a late excursion moves the time, either sign
    assert loop.lock_in_time(edges_of([250, 5, 5, 40, 5]), 25e-12) == pytest.approx(16e-9)
    assert loop.lock_in_time(edges_of([250, 5, 5, -40, 5]), 25e-12) == pytest.approx(16e-9)


def test_lock_in_time_of_a_run_that_never_settles_is_none():
    assert loop.lock_in_time(edges_of([250, 120, 60, 30]), 25e-12) is None
    assert loop.lock_in_time(edges_of([3, 2, 1]), 25e-12) == 0.0


def test_lock_in_time_of_garbled_edges_fails():
    with pytest.raises((KeyError, TypeError)):
        loop.lock_in_time([{"time_ns": 0.0}], 25e-12)
    with pytest.raises(TypeError):
        loop.lock_in_time(edges_of(["x", 1]), 25e-12)
    with pytest.raises(measure.MeasureError):
        loop.lock_in_time(edges_of([250, float("nan"), 1]), 25e-12)
    with pytest.raises(measure.MeasureError):
        loop.lock_in_time([], 25e-12)


# ------------------------------------------------------------------------------
# Pump-off drift, binary raw files and the lock-point corrections
# ------------------------------------------------------------------------------

def tail_vectors(ramp_v_per_s, stop=3e-9):
    """Tail of a pump-off run: a 4 GHz ring, a node that ramps with ring ripple,
    a quiet node and vctrl."""
    time = np.arange(0, stop + 0.5e-12, 1e-12)
    ring = square(time, 4e9, 30e-12)
    ripple = 0.02 * np.sin(2 * np.pi * 4e9 * time)
    return {
        "time": time,
        "v(ph0)": ring,
        "v(xcore.xclockgen.xring.r0)": ring,
        "v(xcore.ibias)": 0.25 + ramp_v_per_s * time + ripple,
        "v(xcore.quiet)": np.full_like(time, 0.4),
        "v(vctrl)": np.full_like(time, 0.3),
        "v(cp_en)": np.zeros_like(time),
        "i(vdd)": np.full_like(time, -1e-3),
    }


def test_node_drift_reads_a_ramp_under_ring_ripple():
    drift, spacing, frequency, swing = loop.node_drift(tail_vectors(2e3), VDD)
    # twelve edges in 3 ns, four whole periods at each end: the middles lie 7 periods apart
    assert spacing == pytest.approx(1.75e-9, rel=0.01)
    assert drift["xcore.ibias"] / spacing == pytest.approx(2e3, rel=0.01)
    assert frequency == pytest.approx(4e9, rel=1e-4)
    assert set(drift) == {"ph0", "xcore.xclockgen.xring.r0", "xcore.ibias", "xcore.quiet", "vctrl"}
    assert swing["xcore.quiet"] == 0 and swing["ph0"] == pytest.approx(VDD, rel=0.01)


def test_node_drift_of_a_periodic_node_is_nil():
    drift, spacing, _, _ = loop.node_drift(tail_vectors(0.0), VDD)
    assert abs(drift["xcore.xclockgen.xring.r0"]) / spacing < 20.0      # uV/ns
    assert abs(drift["xcore.ibias"]) / spacing < 20.0
    assert drift["xcore.quiet"] == pytest.approx(0.0, abs=1e-12)


def test_node_drift_without_enough_ring_edges_fails():
    with pytest.raises(measure.MeasureError):
        loop.node_drift(tail_vectors(0.0, stop=1.5e-9), VDD)


def test_window_mean_of_a_line_is_its_middle():
    time = np.linspace(0, 1e-9, 101)
    assert measure.window_mean(time, 2 * time / 1e-9, 0.123e-9, 0.567e-9) == pytest.approx(0.69)


def write_raw(path, names, values):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {values.shape[0]}", "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.astype("<f8").tobytes())


def test_read_raw_binary(tmp_path):
    values = np.array([[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4], [2e-12, 0.5, 0.6]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], values)
    vectors = loop.read_raw(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(a)", "v(b)"]
    assert vectors["v(b)"][-1] == 0.6 and vectors["time"][1] == 1e-12


def test_read_raw_short_file_fails(tmp_path):
    values = np.array([[0.0, 0.1, 0.2], [1e-12, 0.3, 0.4]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "v(b)"], values)
    (tmp_path / "a.raw").write_bytes((tmp_path / "a.raw").read_bytes()[:-8])
    with pytest.raises(spice.SimulationError):
        loop.read_raw(tmp_path / "a.raw")


class LinearRing:
    """Ring frequency straight in vctrl, a divider that loads it by OFFSET Hz."""

    def __init__(self, found, gain, offset, step_offset=0.0):
        self.found, self.gain, self.offset = found, gain, offset
        self.step_offset = step_offset          # restarts' frequency less the pump-off run's
        self.settled = 0.30
        self.runs = []

    def frequency(self, state):
        return self.found + self.step_offset + self.gain * (state["vctrl"] - self.settled)

    def restart_frequency(self, corner, folder, band, code, state, name, urgent=True):
        self.runs.append(name)
        return self.frequency(state)

    def first_edges(self, corner, folder, band, code, state, name):
        self.runs.append(name)
        return 4.7e-9, 12e-12, self.frequency(state) + self.offset


def lock_point_with(monkeypatch, ring, curve_gain):
    monkeypatch.setattr(loop, "restart_frequency", ring.restart_frequency)
    monkeypatch.setattr(loop, "first_edges", ring.first_edges)
    levels = [0.2, 0.3, 0.4]
    freqs = [4.0e9 - curve_gain * (v - 0.3) for v in levels]
    state = {"vctrl": ring.settled, "xcore.xfilter.vz": ring.settled + 1e-4, **dict.fromkeys(HOLDS, ring.settled)}
    return loop.lock_point(None, None, 41, 33, levels, freqs, state, ring.found)


def test_lock_point_lands_within_tolerance_in_one_first_edge_run(monkeypatch):
    ring = LinearRing(4.008e9, -1.5e9, 0.0)
    state, fb_first, delay, frequency = lock_point_with(monkeypatch, ring, 1.2e9)
    assert ring.runs == ["lock_point0", "lock_point1", "first_edge"]
    assert measure.ppm_error(frequency, loop.TARGET) < 1
    assert state["xcore.xfilter.vz"] - state["vctrl"] == pytest.approx(1e-4)


def test_lock_point_corrects_a_divider_offset_a_bounded_number_of_times(monkeypatch):
    ring = LinearRing(4.008e9, -1.5e9, 400e3)               # 100 ppm with the divider running
    _, _, _, frequency = lock_point_with(monkeypatch, ring, 1.2e9)
    assert ring.runs == ["lock_point0", "lock_point1", "first_edge", "first_edge1"]
    assert measure.ppm_error(frequency, loop.TARGET) < loop.LOCK_POINT_TOLERANCE
    ring = LinearRing(4.008e9, -1.5e9, 400e3)
    monkeypatch.setattr(loop, "LOCK_POINT_CORRECTIONS", 0)
    lock_point_with(monkeypatch, ring, 1.2e9)
    assert ring.runs == ["lock_point0", "lock_point1", "first_edge"]


def test_slowest_node_leaves_out_the_held_divider_pfd_monitor_and_floating_plates():
    drift = {"xcore.xdivider.f2_s3": 1e-3, "xcore.xpfd.s1_dn": 5e-4, "xcore.xretimer.s2": 4e-4,
             "xcore.xpump.xdng.stack": 1e-3, "xcore.xpump.gp5": 1e-6,
             "xcore.xclockgen.xring.xstage1.bankn5": 3e-4, "xcore.xfilter.xenable1.ka": 2e-4,
             "xcore.xmonitor.eval_s": 7e-5, "xcore.xmonitor.xlow.hold_n": 2e-5,
             "vctrl": -6e-6, "xcore.vrep": -5e-6, "xcore.xfilter.vz": 1e-7}
    swing = dict.fromkeys(drift, 0.0)
    node, rate = loop.slowest_node(drift, 2e-9, swing)
    assert node == "vctrl" and rate == pytest.approx(-3e3)
    with pytest.raises(measure.MeasureError):
        loop.slowest_node({"xcore.xdivider.f2_s3": 1e-3}, 2e-9, {"xcore.xdivider.f2_s3": 0.0})


@pytest.mark.parametrize("cell,instance,stacks", [("charge_pump", "xpump", 4), ("loop_filter", "xfilter", 6)])
def test_storage_names_the_drawn_stack_nodes(cell, instance, stacks, tmp_path):
    # The left-out stack nodes sit inside the drawn sub-cells: every one of
    # them, and no other node of the cell, must match
    scripts = pathlib.Path(__file__).resolve().parent.parent / "scripts"
    sys.path.insert(0, str(scripts))
    import flatten  # noqa: E402
    import netlist  # noqa: E402
    text = netlist.xschem_netlist(scripts.parent / "xschem" / f"{cell}.sch", tmp_path)
    devices, _ = flatten.flatten(netlist.add_wire_loads(text, netlist.LEAF_WIRE, cell), cell)
    nodes = {f"xcore.{instance}.{net}" for device in devices for net in device.nets}
    stored = {node for node in nodes if loop.STORAGE.search(node)}
    assert len(stored) == stacks
    assert all(node.endswith((".stack", ".ka", ".kb")) for node in stored)


def test_slowest_node_counts_the_ring_stages_and_not_the_oscillating_followers():
    drift = {"xcore.xclockgen.xdts6.dummy": 7e-6, "ph3": 6e-6, "xcore.xclockgen.r4": -2e-6,
             "vctrl": 1e-6}
    swing = {"xcore.xclockgen.xdts6.dummy": 0.7, "ph3": 0.7, "xcore.xclockgen.r4": 0.6, "vctrl": 1e-4}
    assert loop.slowest_node(drift, 2e-9, swing) == ("xcore.xclockgen.r4", pytest.approx(-1e3))


def test_extension_is_sized_from_the_decay_between_the_last_two_ends():
    assert loop.next_extension(None, 33e3, None) == loop.PUMP_OFF_EXTENSION
    # 33 to 14 uV/ns in 5 ns: tau 5.8 ns, 11.3 ns more to 2 uV/ns, with a tenth to spare
    assert loop.next_extension(33e3, 14e3, 5e-9) == pytest.approx(12.4e-9, rel=0.02)
    assert loop.next_extension(-33e3, -14e3, 5e-9) == pytest.approx(12.4e-9, rel=0.02)
    # a rate that does not fall gets the first length again, and the length is bounded
    assert loop.next_extension(10e3, 12e3, 5e-9) == loop.PUMP_OFF_EXTENSION
    assert loop.next_extension(0.0, 12e3, 5e-9) == loop.PUMP_OFF_EXTENSION
    assert loop.next_extension(3e3, 2.9e3, 5e-9) == loop.EXTENSION_RANGE[1]
    assert loop.next_extension(1e6, 2.1e3, 5e-9) == loop.EXTENSION_RANGE[0]


def test_settling_run_falls_back_to_the_one_maximum_step(corner, tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name, end_time=None, timeout=None, urgent=False):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError("Timestep too small")
        time = np.arange(0, end_time + 0.5e-12, 1e-12)
        data = waveforms(fb_delay=3e-12, ppm=0, stop=end_time)
        columns = ["v(xcore.ref)", "v(xcore.fb)", "v(vctrl)"]
        supply = np.full(time.size, -50e-6)
        table = np.column_stack([time] + [data[c][:time.size] for c in columns] + [supply])
        header = "time v(xcore.ref) v(fb) v(vctrl) i(Vdd)\n"
        (folder / f"{name}.dat").write_text(header + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in table))
    monkeypatch.setattr(loop.spice, "run", run)
    monkeypatch.setattr(loop, "SETTLE_CYCLES", 20)
    edges, power = loop.settling_run(corner, tmp_path, ([0.2, 0.5], [4.2e9, 3.8e9]), 33, 0.35, 250e-12, {},
                                     12.5e-15)
    assert "i(Vdd)" in decks[0].split("wrdata")[1]
    assert power == pytest.approx(50e-6 * corner.vdd, rel=1e-9)
    assert f".tran {loop.SETTLE_STEP} " in decks[0]
    assert all("\nCring_vctrl vctrl 0 1.25e-14\n" in deck for deck in decks)
    assert f".tran {spice.MAX_STEP} " in decks[1]
    assert len(edges) > 10


def test_pump_side_power_takes_the_settled_tail(corner):
    # 100 uA for the first 20 ns, then 40 uA: only the last 8 cycles count
    time = np.arange(0, 80e-9, 10e-12)
    current = np.where(time < 20e-9, -100e-6, -40e-6)
    power = loop.pump_side_power({"time": time, "i(Vdd)": current}, 0.7)
    assert power == pytest.approx(28e-6, rel=1e-3)
    # a run that sinks current gives a negative power, not an absolute value
    assert loop.pump_side_power({"time": time, "i(Vdd)": -current}, 0.7) < 0


def test_pump_side_power_needs_the_current_and_the_window(corner):
    time = np.arange(0, 80e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        loop.pump_side_power({"time": time, "v(vctrl)": time}, 0.7)
    short = np.arange(0, 20e-9, 10e-12)
    with pytest.raises(measure.MeasureError):
        loop.pump_side_power({"time": short, "i(Vdd)": -np.ones(short.size)}, 0.7)


def test_core_deck_keeps_only_the_written_vectors_except_in_a_snapshot(corner, tmp_path):
    run = loop.core_deck(corner, tmp_path, "loop", 41, 33, 1e-8, {"vctrl": 0.3}, restart=True)
    assert ".options klu" in run
    assert ".save v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) vdd#branch" in run
    assert f".tran {loop.CORE_STEP} 1.000000e-08 0 {loop.CORE_STEP}\n" in run
    snapshot = loop.pump_off_deck(corner, tmp_path, "pump_off", 41, 33, 2e-8, {"vctrl": 0.3}, restart=False)
    assert ".save" not in snapshot
    assert f".tran {spice.MAX_STEP} 2.000000e-08 {2e-8 - loop.DRIFT_TAIL:.6e} {spice.MAX_STEP} uic" in snapshot
    assert "set filetype=binary\nwrite pump_off.raw" in snapshot


def test_core_deck_holds_vctrl_only_when_asked(corner, tmp_path):
    held = loop.core_deck(corner, tmp_path, "ring_start", 41, 33, 3e-9, {"vctrl": 0.3}, restart=True,
                          release=False, pump_on=False, snapshot=True, hold=0.3715)
    assert "\nVhold vctrl 0 0.371500\n" in held
    free = loop.core_deck(corner, tmp_path, "pump_off", 41, 33, 3e-9, {"vctrl": 0.3}, restart=True,
                          release=False, pump_on=False, snapshot=True)
    assert "Vhold" not in free


def test_ring_start_falls_back_to_uic_when_the_operating_point_fails(corner, tmp_path, monkeypatch):
    decks = []

    def run(deck, folder, name, end_time=None, timeout=3600, urgent=False):
        decks.append((name, deck))
        if name == "ring_start":
            raise spice.SimulationError("no operating point")
        raise RuntimeError("stop after the start")

    monkeypatch.setattr(loop.spice, "run", run)
    with pytest.raises(RuntimeError):
        loop.settled_state(corner, tmp_path, 41, 33, 0.37, {})
    assert [name for name, _ in decks] == ["ring_start", "ring_start_uic"]
    assert " uic" not in decks[0][1].split(".tran", 1)[1].splitlines()[0]
    assert decks[1][1].split(".tran", 1)[1].splitlines()[0].endswith(" uic")


# ------------------------------------------------------------------------------
# Band and pump code of the calibration
# ------------------------------------------------------------------------------

def calibration(mode=0, band=56, code=33, counts=(420, 385, 350, 0.7)):
    return {"calibrated": {mode: band}, "codes": {mode: code}, "counts": {mode: counts}, "failures": {}}


def test_calibrated_start_takes_the_band_code_and_counts_of_mode_0():
    assert loop.MODE == 0
    assert loop.calibrated_start(calibration()) == (56, 33, (420, 385, 350))
    assert loop.calibrated_start(calibration(band=19, code=34)) == (19, 34, (420, 385, 350))


def test_calibrated_start_without_the_mode_or_its_code_fails():
    blocks = calibration(mode=1)
    blocks["failures"] = {0: "band 0 counts 70 at the middle preset"}
    with pytest.raises(measure.MeasureError, match="band 0 counts 70"):
        loop.calibrated_start(blocks)
    blocks = calibration()
    del blocks["codes"][0]
    with pytest.raises(measure.MeasureError, match="pump code"):
        loop.calibrated_start(blocks)
    blocks = calibration()
    del blocks["counts"]
    with pytest.raises(measure.MeasureError):
        loop.calibrated_start(blocks)
    for band, code in ((56, 64), (56, "33"), (64, 33), (56, True), (-1, 33)):
        with pytest.raises(measure.MeasureError):
            loop.calibrated_start(calibration(band=band, code=code))


def test_calibrated_blocks_searches_mode_0_alone_at_the_path_priority(corner, tmp_path, monkeypatch):
    calls = []

    def measured_blocks(corner_, folder, noise=True, bands=(), modes=(0, 1, 2), every_case=False):
        calls.append((folder, folder.is_dir(), noise, tuple(bands), tuple(modes), loop.spice.YIELDING))
        return calibration()

    monkeypatch.setattr(loop.model_bench, "measured_blocks", measured_blocks)
    monkeypatch.setattr(loop.spice, "YIELDING", 10)
    folder = tmp_path / "loop" / "model"
    assert loop.calibrated_blocks(corner, folder) == calibration()
    assert calls == [(folder, True, False, (), (0,), 0)]
    assert loop.spice.YIELDING == 10

    def failing(*args, **kwargs):
        raise measure.MeasureError("no mode calibrates")
    monkeypatch.setattr(loop.model_bench, "measured_blocks", failing)
    with pytest.raises(measure.MeasureError):
        loop.calibrated_blocks(corner, folder)
    assert loop.spice.YIELDING == 10


def code_levels(text):
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Vicp"):
            levels[int(words[0][4:])] = float(words[3])
    return levels


@pytest.mark.parametrize("code, high", [(33, {0, 5}), (34, {1, 5}), (32, {5}), (1, {0})])
def test_decks_carry_the_calibrated_pump_code(corner, tmp_path, code, high):
    expected = {bit: VDD if bit in high else 0.0 for bit in range(6)}
    assert code_levels(loop.code_sources(VDD, code)) == expected
    deck = loop.core_deck(corner, tmp_path, "loop", 41, code, 1e-8, {"vctrl": 0.3}, restart=True)
    assert code_levels(deck) == expected
    settle = loop.settling_deck(corner, tmp_path, "settle", ([0.2, 0.5], [4.2e9, 3.8e9]), code, 0.35,
                                250e-12, 2e-8, {}, 12e-15)
    assert code_levels(settle) == expected
    with pytest.raises(measure.MeasureError):
        loop.code_sources(VDD, 64)


# ------------------------------------------------------------------------------
# Settling run's tuning table
# ------------------------------------------------------------------------------

TAU = 0.25                              # V of the curved law's decay
LOCK = 0.361


def curved_law(vctrl):
    return 3.0e9 + 2.5e9 * np.exp(-(np.asarray(vctrl) - 0.2) / TAU)


def curved_slope(vctrl):
    return -2.5e9 / TAU * np.exp(-(vctrl - 0.2) / TAU)


def band_points(presets=(0.224, 0.35, 0.476), lock=LOCK, span=0.02):
    """The band's points as the parameter file holds them: the presets and the lock run."""
    volts = sorted({*presets, lock - span, lock, lock + span})
    return [(v, float(curved_law(v))) for v in volts]


def test_two_millivolt_table_follows_the_law_where_a_five_point_chord_does_not():
    table = loop.tuning_table(band_points(), (0.2, 0.5))
    volts, freqs = table
    assert volts[0] == 0.2 and volts[-1] == pytest.approx(0.5)
    assert np.diff(volts) == pytest.approx(np.full(volts.size - 1, 2e-3))
    for at in (LOCK, LOCK - 0.001, LOCK + 0.004):
        assert loop.table_slope(table, at) / curved_slope(at) == pytest.approx(1.0, abs=0.01)
    # the five points of the window ends and presets, straight between them
    five = [0.2, 0.224, 0.35, 0.476, 0.5]
    chord = loop.table_slope((five, curved_law(five)), LOCK)
    assert abs(chord / curved_slope(LOCK) - 1) > 0.1


def test_table_slope_reads_the_segment_and_its_sign():
    table = ([0.2, 0.3, 0.4], [4.4e9, 4.0e9, 3.0e9])
    assert loop.table_slope(table, 0.25) == pytest.approx(-4e9)
    assert loop.table_slope(table, 0.35) == pytest.approx(-10e9)
    assert loop.table_slope(([0.2, 0.3], [3.0e9, 4.0e9]), 0.25) == pytest.approx(10e9)
    with pytest.raises(measure.MeasureError):
        loop.table_slope(table, 0.41)


def test_table_lock_is_the_target_crossing():
    table = ([0.2, 0.3, 0.4], [4.4e9, 4.0e9, 3.0e9])
    assert loop.table_lock(table, 4.2e9) == pytest.approx(0.25)
    assert loop.table_lock(table, 3.5e9) == pytest.approx(0.35)
    assert loop.table_lock(loop.tuning_table(band_points(), (0.2, 0.5)), curved_law(LOCK)) == \
        pytest.approx(LOCK, abs=1e-5)
    with pytest.raises(measure.MeasureError):
        loop.table_lock(table, 4.5e9)


def test_tuning_table_needs_a_window_and_a_band():
    with pytest.raises(measure.MeasureError):
        loop.tuning_table(band_points(), (0.5, 0.2))
    with pytest.raises(measure.MeasureError):
        loop.tuning_table([(0.3, 4e9)], (0.2, 0.5))
    with pytest.raises(measure.MeasureError):
        loop.tuning_table([(0.3, 4e9), (0.2, 4.2e9)], (0.2, 0.5))


def test_settling_deck_holds_every_table_point(corner, tmp_path):
    table = loop.tuning_table(band_points(), (0.2, 0.5))
    deck = loop.settling_deck(corner, tmp_path, "settle", table, 33, LOCK, 250e-12, 2e-8, {}, 12e-15)
    source = " ".join(line.lstrip("+") for line in deck.split("Btheta", 1)[1].split("\nCtheta")[0].splitlines())
    numbers = [float(word) for word in source.split("pwl(v(vctrl),", 1)[1].rstrip(") ").split(",")]
    volts, rates = numbers[0::2], numbers[1::2]
    assert volts == pytest.approx(table[0], abs=1e-5)
    # feedback cycles per ns against the reference
    assert rates == pytest.approx((table[1] / 16 - 250e6) * 1e-9, rel=1e-5, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        loop.settling_deck(corner, tmp_path, "settle", ([0.3, 0.2], [4e9, 4.2e9]), 33, LOCK, 250e-12, 2e-8,
                           {}, 12e-15)


# ------------------------------------------------------------------------------
# Settling table's slope against the core's
# ------------------------------------------------------------------------------

def test_slope_ratio_of_unequal_slopes_in_both_orders():
    assert loop.slope_ratio(-2.6e9, -2.0e9) == pytest.approx(1.3)
    assert loop.slope_ratio(-2.0e9, -2.6e9) == pytest.approx(2.0 / 2.6)
    assert loop.slope_ratio(3.19e9, 2.52e9) == pytest.approx(1.2659, abs=1e-4)


@pytest.mark.parametrize("table, measured", [(-2.5e9, 2.5e9), (2.5e9, -2.5e9), (0.0, -2.5e9),
                                             (-2.5e9, 0.0), (float("nan"), -2.5e9), (-2.5e9, float("inf"))])
def test_slope_ratio_of_opposite_zero_or_missing_slopes_fails(table, measured):
    with pytest.raises(measure.MeasureError):
        loop.slope_ratio(table, measured)


def test_local_slope_straddles_the_lock_point_off_the_path(monkeypatch):
    runs = []

    def restart_frequency(corner, folder, band, code, state, name, urgent=True):
        runs.append((name, band, code, round(state["vctrl"], 6), round(state["xcore.xfilter.vz"], 6), urgent))
        return float(curved_law(state["vctrl"]))

    monkeypatch.setattr(loop, "restart_frequency", restart_frequency)
    state = {"vctrl": LOCK, "xcore.xfilter.vz": LOCK + 1e-4, "xcore.ibias": 0.1, **dict.fromkeys(HOLDS, LOCK)}
    slope = loop.local_slope(None, None, 56, 33, state, span=0.01)
    assert runs == [("slope_low", 56, 33, 0.351, 0.3511, False), ("slope_high", 56, 33, 0.371, 0.3711, False)]
    assert slope / curved_slope(LOCK) == pytest.approx(1.0, abs=1e-3)
    assert state["vctrl"] == LOCK


def test_side_runs_settle_on_the_parameter_file_law(corner, tmp_path, monkeypatch):
    band = 56
    params = tmp_path / "model_tt.params"
    scalars = dict.fromkeys(loop.modelfile.SCALARS, 1.0)
    ring = {code: [(0.2, 5e9 - 1e7 * code), (0.5, 3e9 - 1e7 * code)] for code in range(64)}
    ring[band] = band_points()
    loop.modelfile.write(params, scalars, ring, ["test"])
    calls = {}

    def model_parameters(corner_, folder, blocks, band_, code, vctrl):
        calls["parameters"] = (folder, blocks, band_, code, vctrl)
        return params, 12e-15

    def bias_point(corner_, folder, vctrl, code, name="bias_point"):
        calls["bias"] = (vctrl, code, name)
        return {"xcore.ibias": 0.1}

    def settling_run(corner_, folder, table, code, vctrl, step, start, ring_load):
        calls["settling"] = (table, code, vctrl, step, start, ring_load)
        return ["edges"], 0.2e-3

    monkeypatch.setattr(loop, "model_parameters", model_parameters)
    monkeypatch.setattr(loop, "bias_point", bias_point)
    monkeypatch.setattr(loop, "settling_run", settling_run)
    blocks = calibration()
    found = loop.side_runs(corner, tmp_path, blocks, band, 33, 0.36, 250e-12)
    assert calls["parameters"] == (tmp_path / "model", blocks, band, 33, 0.36)
    table, code, vctrl, step, start, ring_load = calls["settling"]
    assert (code, step, start, ring_load) == (33, 250e-12, {"xcore.ibias": 0.1}, 12e-15)
    assert table[0][0] == 0.2 and table[0][-1] == pytest.approx(corner.vdd - 0.2)
    assert loop.table_slope(table, LOCK) / curved_slope(LOCK) == pytest.approx(1.0, abs=0.01)
    assert vctrl == pytest.approx(loop.table_lock(table)) and calls["bias"] == (vctrl, 33, "bias_point_settling")
    assert found == (params, table, vctrl, ["edges"], 0.2e-3)


def test_a_core_run_that_stops_on_the_step_runs_again_at_the_fine_step(monkeypatch, tmp_path):
    decks = []

    def run(deck, folder, name, **options):
        decks.append(deck)
        if len(decks) == 1:
            raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(loop.spice, "run", run)
    deck = f"* core\n.options klu\n.tran {loop.CORE_STEP} 1.000000e-08 0 {loop.CORE_STEP}\n.end\n"
    loop.run_core(deck, tmp_path, "first_edge", urgent=True)
    assert len(decks) == 2
    assert f"\n.tran {spice.MAX_STEP} 1.000000e-08 0 {spice.MAX_STEP}\n" in decks[1]
    assert loop.CORE_STEP != spice.MAX_STEP


def test_a_core_run_that_stops_twice_or_without_the_core_step_fails(monkeypatch, tmp_path):
    def run(deck, folder, name, **options):
        raise spice.SimulationError("Timestep too small")
    monkeypatch.setattr(loop.spice, "run", run)
    with pytest.raises(spice.SimulationError):
        loop.run_core(f".tran {loop.CORE_STEP} 1e-08 0 {loop.CORE_STEP}\n", tmp_path, "loop")
    with pytest.raises(spice.SimulationError):
        loop.run_core(".tran 1p 1e-08 0 1p\n", tmp_path, "loop")


def test_lock_point_takes_its_base_from_a_restart_at_the_restarts_step(monkeypatch):
    """The pump-off run reads the ring 1.6 MHz above the restarts (its finer
    step); the secant from restarts alone still lands within tolerance."""
    ring = LinearRing(3.99942e9, -3.0e9, -2e3, step_offset=-1.6e6)
    state, _, _, frequency = lock_point_with(monkeypatch, ring, 3.1e9)
    assert ring.runs[:2] == ["lock_point0", "lock_point1"]
    assert measure.ppm_error(frequency, loop.TARGET) < loop.LOCK_POINT_TOLERANCE
    assert state["vctrl"] < ring.settled        # up in frequency is down in vctrl
