#!/usr/bin/env python3
# ==============================================================================
# loop.py   Closed loop on transistors from a phase step
# ==============================================================================

import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from minocta import measure, ringsim, spice  # noqa: E402

TARGET = 4.0e9
REF_PERIOD = 4e-9
DIVIDE = 16
COUNTED = 16
ICP_CODE = 32

# The whole transistor loop takes over 30 CPU minutes a corner, so two runs
# serve: a settling run with the oscillator and dividers behavioural, fitted
# to this corner's transistor runs, then a run on transistors alone started
# in lock with a small phase step.
SETTLE_CYCLES = 80
TRANSISTOR_CYCLES = 32
SMALL_STEP = 20e-12
FB_START = 4e-9
RELEASE = 3e-9
FIRST_EDGE_SEARCH = 9e-9


def code_sources(vdd):
    """Static pump code, as the calibration would leave it."""
    return "\n".join(f"Vicp{bit} icp{bit} 0 {vdd if (ICP_CODE >> bit) & 1 else 0:g}"
                     for bit in range(6))


def bias_point(corner, folder, vctrl):
    """DC node voltages of bias, pump, follower and filter with vctrl held.

    The whole core has no DC solution (the ring and the dynamic divider), so
    the loop starts from these values with the pump disabled and the divider
    in reset, as the sequencer leaves it before the release.
    """
    vdd = corner.vdd
    name = "bias_point"
    codes = code_sources(vdd)
    deck = f"""* bias point of the analog blocks
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
Vvctrl vctrl 0 {vctrl:.5f}
Vup up 0 0
Vupb upb 0 {vdd:g}
Vdn dn 0 0
Vdnb dnb 0 {vdd:g}
Vcp_en cp_en 0 0
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
{codes}
Xpump up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd 0 charge_pump
Xfollower vctrl vrep ibias_follower vdd 0 follower
Xbias ibias vload vpreset2 vpreset1 vpreset0 ibias_follower vdd 0 bias
Xfilter vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd 0 loop_filter
.control
op
print all > {name}.txt
.endc
.end
"""
    spice.run(deck, folder, name)
    values = spice.measures((folder / f"{name}.txt").read_text())
    driven = {"vdd", "vctrl", "up", "upb", "dn", "dnb", "cp_en", "preset", "psel1", "psel0"}
    driven |= {f"icp{bit}" for bit in range(6)}
    start = {}
    for node, value in values.items():
        node = node[2:-1] if node.startswith("v(") else node
        if node in driven or "#" in node or node.startswith("i("):
            continue
        start[f"xcore.{node}"] = value
    if "xcore.vload" not in start:
        raise measure.MeasureError("bias point run gave no vload")
    return start


def reference_source(vdd, first_edge):
    """Square wave with 30 ps 10-90% edges, low before FIRST_EDGE.

    It is a smooth expression because ASAP7 runs can fail just after a
    breakpoint of a pulse or PWL source.
    """
    sharpness = 2.197 / (2 * np.pi / REF_PERIOD * 30e-12)
    enable = f"0.5*(1+tanh((time-{first_edge - REF_PERIOD / 4:.6e})/50p))"
    return (f"Bref refsrc 0 v={vdd / 2:g}*(1+tanh({sharpness:.3f}*sin("
            f"{2 * np.pi / REF_PERIOD:.6e}*(time-{first_edge:.6e}))))*{enable}")


def core_deck(corner, folder, name, band, vctrl, ref_delay, stop, start, pump_on=True,
              vz=None):
    vdd = corner.vdd
    bits = []
    for bit in range(5):
        bits.append(f"Vband{bit} band{bit} 0 {vdd if (band >> bit) & 1 else 0:g}")
    bits.append(code_sources(vdd))
    controls = "\n".join(bits)
    phases = " ".join(f"ph{k}" for k in range(8))
    loads = "\n".join(f"Cph{k} ph{k} 0 {ringsim.SERIALIZER_LOAD}" for k in range(8))
    reference = reference_source(vdd, ref_delay)
    ring_start = {"r0": vdd, "r4": 0.0, "r2": vdd, "r6": 0.0}
    initial = " ".join(f"v(xcore.xclockgen.xring.{node})={value:g}"
                       for node, value in ring_start.items())
    initial += f" v(vctrl)={vctrl:.5f} v(xcore.xfilter.vz)={vctrl if vz is None else vz:.5f}"
    initial += "".join(f" v({node})={value:.6g}" for node, value in start.items())
    release = f"0.5*(1+tanh((time-{RELEASE:.3e})/10p))"
    return f"""* Minocta loop, band {band}, mode 0
{spice.includes(folder, corner)}
Vdd vdd 0 {vdd:g}
{reference}
Rref refsrc ref_in 50
{controls}
Bcp_en cp_en 0 v={vdd if pump_on else 0:g}*{release}
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Bdiv_rst div_rst 0 v={vdd:g}*(1-{release})
Vdiv_sel1 div_sel1 0 0
Vdiv_sel0 div_sel0 0 0
Xcore ref_in band4 band3 band2 band1 band0 icp5 icp4 icp3 icp2 icp1 icp0 cp_en
+ preset psel1 psel0 div_rst div_sel1 div_sel0 {phases} vctrl vdd 0 core
{loads}
.ic {initial}
.tran {spice.MAX_STEP} {stop:.6e} 0 {spice.MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(ph0) v(xcore.ref) v(xcore.fb) v(vctrl) i(Vdd)
.endc
.end
"""


def first_edges(corner, folder, band, vctrl, start, vz=None, name="first_edge"):
    """First feedback edge, reference buffer delay and oscillator frequency,
    with the pump off.

    The pump is disabled, so vctrl and the feedback timing are those of the
    closed-loop run up to its first feedback edge.  The frequency is that of
    ph0 after the release, at the held vctrl.
    """
    probe = 1e-9
    deck = core_deck(corner, folder, name, band, vctrl, probe, FIRST_EDGE_SEARCH, start,
                     pump_on=False, vz=vz)
    spice.run(deck, folder, name, end_time=FIRST_EDGE_SEARCH)
    data = spice.read_data(folder / f"{name}.dat")
    edges = measure.crossings(data["time"], data["v(xcore.fb)"], corner.vdd / 2, "rise")
    edges = edges[edges > RELEASE]
    ref = measure.crossings(data["time"], data["v(xcore.ref)"], corner.vdd / 2, "rise")
    if edges.size == 0 or ref.size == 0:
        raise measure.MeasureError("no feedback or reference edge in the first-edge run")
    ref_delay = float(ref[0]) - probe
    out = measure.crossings(data["time"], data["v(ph0)"], corner.vdd / 2, "rise")
    frequency = measure.mean_frequency(out[out > RELEASE])
    return float(edges[0]), ref_delay, frequency


def figures(data, corner, stop):
    vdd = corner.vdd
    time = data["time"]
    # wrdata keeps about six digits, so the last point can fall short of stop
    if time[-1] < stop - 1e-12:
        raise measure.MeasureError(f"run ends at {time[-1]:.6e} s, before {stop:.6e} s")
    stop = min(stop, float(time[-1]))
    ref = measure.crossings(time, data["v(xcore.ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(xcore.fb)"], vdd / 2, "rise")
    start = stop - COUNTED * REF_PERIOD
    counted_ref = ref[ref >= start]
    if counted_ref.size < COUNTED - 1:
        raise measure.MeasureError(f"{counted_ref.size} reference edges in the counted window")
    errors = measure.phase_errors(counted_ref, fb)
    out = measure.crossings(time, data["v(ph0)"], vdd / 2, "rise")
    first, last = counted_ref[0], counted_ref[-1]
    counted_out = out[(out >= first - 125e-12) & (out <= last + 125e-12)]
    # whole reference periods of output edges for the spur
    per_ref = round(TARGET * REF_PERIOD)
    periods = (counted_out.size - 1) // per_ref
    spur_edges = counted_out[: periods * per_ref + 1]
    return {
        "phase_error_ps": measure.worst_abs(errors) * 1e12,
        "freq_error_ppm": measure.ppm_error(measure.mean_frequency(counted_out), TARGET),
        "spur_dbc": measure.spur_dbc(spur_edges, REF_PERIOD),
        "power_mw": measure.average_power(time, data["i(Vdd)"], vdd, start, stop) * 1e3,
    }


def settling_deck(corner, folder, name, levels, freqs, vctrl, step, stop, start):
    """Pump, filter, PFD, bias and reference buffer on transistors, with the
    oscillator and dividers behavioural.

    theta is the feedback phase, in feedback cycles, against a free 250 MHz
    count: d(theta)/dt = f(vctrl) / 16 - f_ref, with f(vctrl) the band's
    tuning curve from this corner's transistor runs.  Keeping theta small
    keeps its precision, where an integrated oscillator phase of some
    thousand cycles would lose it to the simulator's relative tolerance.
    """
    vdd = corner.vdd
    scale = 1e-9
    order = np.argsort(levels)
    table = ", ".join(f"{levels[i]:.5f}, {(freqs[i] / DIVIDE - 1 / REF_PERIOD) * scale:.6e}"
                      for i in order)
    sharpness = 2.197 / (2 * np.pi / REF_PERIOD * 30e-12)
    enable = f"0.5*(1+tanh((time-{FB_START - REF_PERIOD / 4:.6e})/50p))"
    codes = code_sources(vdd)
    initial = f"v(vctrl)={vctrl:.5f} v(xcore.xfilter.vz)={vctrl:.5f} v(theta)=0"
    initial += "".join(f" v({node})={value:.6g}" for node, value in start.items())
    release = f"0.5*(1+tanh((time-{RELEASE:.3e})/10p))"
    return f"""* Minocta loop settling run, behavioural oscillator and dividers
{spice.includes(folder, corner)}
.subckt settle_core ref_in fb icp5 icp4 icp3 icp2 icp1 icp0 cp_en preset psel1 psel0 vctrl vdd vss
Xrefbuf ref_in ref vdd vss refbuf
Xpfd ref fb up upb dn dnb vdd vss pfd
Xpump up upb dn dnb cp_en icp5 icp4 icp3 icp2 icp1 icp0 ibias vctrl vrep vdd vss charge_pump
Xfollower vctrl vrep ibias_follower vdd vss follower
Xbias ibias vload vpreset2 vpreset1 vpreset0 ibias_follower vdd vss bias
Xfilter vctrl preset psel1 psel0 vpreset2 vpreset1 vpreset0 vdd vss loop_filter
.ends
Vdd vdd 0 {vdd:g}
{reference_source(vdd, FB_START + step)}
Rref refsrc ref_in 50
{codes}
Bcp_en cp_en 0 v={vdd:g}*{release}
Vpreset preset 0 0
Vpsel1 psel1 0 0
Vpsel0 psel0 0 0
Xcore ref_in fb icp5 icp4 icp3 icp2 icp1 icp0 cp_en preset psel1 psel0 vctrl vdd 0 settle_core

* Oscillator and divider by 16, behavioural
Btheta 0 theta i=pwl(v(vctrl), {table})
Ctheta theta 0 {scale:g}
Cring_vctrl vctrl 0 3f
Bfb fbsrc 0 v={vdd / 2:g}*(1+tanh({sharpness:.3f}*sin({2 * np.pi:.8f}*((time-{FB_START:.6e})/{REF_PERIOD:.6e}+v(theta)))))*{enable}
Rfb fbsrc fb 100
.ic {initial}
.tran {spice.MAX_STEP} {stop:.6e} 0 {spice.MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.dat v(xcore.ref) v(fb) v(vctrl) v(xcore.xfilter.vz) v(theta)
.endc
.end
"""


def history(data, corner, first_edge, feedback="v(xcore.fb)"):
    """Phase error and vctrl at every reference edge from FIRST_EDGE on."""
    vdd = corner.vdd
    time = data["time"]
    ref = measure.crossings(time, data["v(xcore.ref)"], vdd / 2, "rise")
    ref = ref[ref >= first_edge - REF_PERIOD / 4]
    fb = measure.crossings(time, data[feedback], vdd / 2, "rise")
    errors = measure.phase_errors(ref, fb)
    vctrl = np.interp(ref, time, data["v(vctrl)"])
    return [{"time_ns": t * 1e9, "phase_error_ps": e * 1e12, "vctrl_v": v}
            for t, e, v in zip(ref, errors, vctrl)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES,
                        help="reference cycles of the transistor run (make loop-long: 64)")
    args = parser.parse_args()
    if args.cycles < 2 * COUNTED:
        parser.error(f"the transistor run needs {2 * COUNTED} cycles or more")
    corner = spice.corner_from_env()
    folder = spice.run_dir("loop")
    step = float(corner.params.get("phase_step_ps", 250)) * 1e-12

    # Band and tuning curve, as the calibration finds them
    band, vctrl, curves = ringsim.search_band(corner, folder, TARGET)
    levels, freqs = curves[band]
    print(f"* band {band}, vctrl {vctrl:.4f} V for 4.0 GHz from the ring's tuning curve")
    start = bias_point(corner, folder, vctrl)

    # Settling run: behavioural oscillator and dividers, from the phase step
    stop = FB_START + step + SETTLE_CYCLES * REF_PERIOD
    deck = settling_deck(corner, folder, "settling", levels, freqs, vctrl, step, stop, start)
    spice.run(deck, folder, "settling", end_time=stop, timeout=3 * 3600)
    settled = spice.read_data(folder / "settling.dat")
    settling_edges = history(settled, corner, FB_START + step, feedback="v(fb)")
    tail = [edge["phase_error_ps"] for edge in settling_edges[-COUNTED:]]
    vctrl_lock = float(settled["v(vctrl)"][-1])
    vz_lock = float(settled["v(xcore.xfilter.vz)"][-1])
    print(f"settling_phase_error_ps = {measure.worst_abs(tail):.4f}")
    print(f"* settled vctrl {vctrl_lock:.4f} V, C1 at {vz_lock:.4f} V")

    # Transistor run, started in lock with a small phase step. The transistor
    # ring's frequency at the settled vctrl is measured, and vctrl and C1 are
    # moved along the band's slope to its lock point before the run.
    start = bias_point(corner, folder, vctrl_lock)
    _, _, frequency = first_edges(corner, folder, band, vctrl_lock, start, vz_lock,
                                  name="lock_point")
    slope = float(np.interp(vctrl_lock, levels[1:], np.diff(freqs) / np.diff(levels)))
    shift = (TARGET - frequency) / slope
    print(f"* transistor ring at {frequency / 1e9:.5f} GHz at the settled vctrl, "
          f"moved by {shift * 1e3:.2f} mV")
    vctrl_lock += shift
    vz_lock += shift
    fb_first, buffer_delay, _ = first_edges(corner, folder, band, vctrl_lock, start, vz_lock)
    ref_edge = fb_first + SMALL_STEP
    stop = ref_edge + args.cycles * REF_PERIOD
    print(f"* first feedback edge {fb_first * 1e9:.4f} ns, reference "
          f"{SMALL_STEP * 1e12:.0f} ps later")
    deck = core_deck(corner, folder, "loop", band, vctrl_lock, ref_edge - buffer_delay, stop,
                     start, vz=vz_lock)
    spice.run(deck, folder, "loop", end_time=stop, timeout=3 * 3600)
    data = spice.read_data(folder / "loop.dat")
    result = figures(data, corner, stop)
    (folder / "lock_history.json").write_text(json.dumps(
        {"corner": corner.name, "band": band, "vctrl_start": vctrl,
         "settling": settling_edges, "transistor": history(data, corner, ref_edge)},
        indent=1))
    for key, value in result.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
