#!/usr/bin/env python3
# ==============================================================================
# pump_dev.py   Pump, follower, PFD and preset design checks
# ==============================================================================
"""Design checks of the pump-side blocks at one corner.

Run after `python3 scripts/netlist.py build/spice`, with MINOCTA_CORNER set.
The filter parameters come from model/filter.spice.  Each check prints
`name = number` lines.
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import spice, pump  # noqa: E402
from minocta.measure import average_power, crossings, worst_abs  # noqa: E402

POINTS = 13
PFD_OFFSETS = [0.0, 0.0, 20e-12, -20e-12]
ENABLE_OFFSETS = [0.0, 200e-12, -200e-12]


def header(folder, corner):
    return spice.includes(folder, corner)


def static_block(vdd, up, dn, enable):
    """Bias, follower and pump with static switch inputs; vctrl from vc."""
    return f"""vsup vdd 0 {vdd}
vss vss 0 0
xb ib vp2 vp1 vp0 ibf vth vtl vdd vss bias
xf vctrl vrep ibf vdd vss follower
vup up 0 {vdd if up else 0}
vupb upb 0 {0 if up else vdd}
vdn dn 0 {vdd if dn else 0}
vdnb dnb 0 {0 if dn else vdd}
ven en 0 {vdd if enable else 0}
xp up upb dn dnb en vdd vss vss vss vss vss ib vctrl vrep vdd vss charge_pump
"""


def print_figure(name, value, unit_scale=1.0, digits=4):
    print(f"{name} = {value * unit_scale:.{digits}g}")


# ------------------------------------------------------------------------------
# Pump current over the window
# ------------------------------------------------------------------------------

def check_currents(corner, folder):
    vdd = corner.vdd
    low, _, high = pump.window(vdd)
    step = (high - low) / (POINTS - 1)
    results = {}
    cases = {"sink": (1, 0, 1), "source": (0, 1, 1), "off_up": (1, 0, 0), "off_dn": (0, 1, 0)}
    for name, (up, dn, enable) in cases.items():
        deck = f"""* pump current, {name}
{header(folder, corner)}{static_block(vdd, up, dn, enable)}vc vctrl 0 {low}
.control
set wr_singlescale
set wr_vecnames
dc vc {low:.6g} {high + step / 2:.6g} {step:.6g}
let out = i(vc)
wrdata {name}.dat out
.endc
.end
"""
        spice.run(deck, folder, name)
        data = spice.read_data(folder / f"{name}.dat")
        if data["out"].size != POINTS:
            raise spice.SimulationError(f"{name}: {data['out'].size} points, not {POINTS}")
        results[name] = data["out"]

    # i(vc) is the pump's output current: negative while sinking
    sink = -results["sink"]
    source = results["source"]
    nominal = pump.nominal_current(corner)
    for label, index in (("low", 0), ("mid", POINTS // 2), ("high", POINTS - 1)):
        print_figure(f"sink_ua_{label}", sink[index], 1e6)
        print_figure(f"source_ua_{label}", source[index], 1e6)
    print_figure("nominal_ua", nominal, 1e6)
    print_figure("current_deviation_pct", pump.worst_deviation(np.concatenate([sink, source]), nominal), 100)
    print_figure("sink_source_mismatch_pct", worst_abs((sink - source) / nominal), 100)
    disabled = np.concatenate([results["off_up"], results["off_dn"]])
    print_figure("disabled_dc_na", worst_abs(disabled), 1e9)


# ------------------------------------------------------------------------------
# Follower tracking and bandwidth, loaded by the idle pump
# ------------------------------------------------------------------------------

def check_follower(corner, folder):
    vdd = corner.vdd
    low, middle, high = pump.window(vdd)
    step = (high - low) / (POINTS - 1)
    deck = f"""* follower tracking
{header(folder, corner)}{static_block(vdd, 0, 0, 1)}vc vctrl 0 {low} ac 1
.control
set wr_singlescale
set wr_vecnames
dc vc {low:.6g} {high + step / 2:.6g} {step:.6g}
let error = v(vrep) - v(vctrl)
wrdata tracking.dat error
.endc
.end
"""
    spice.run(deck, folder, "tracking")
    error = spice.read_data(folder / "tracking.dat")["error"]
    if error.size != POINTS:
        raise spice.SimulationError(f"tracking: {error.size} points, not {POINTS}")
    print_figure("follower_offset_mv", worst_abs(error), 1e3)

    worst = None
    for label, level in (("low", low), ("mid", middle), ("high", high)):
        deck = f"""* follower bandwidth
{header(folder, corner)}{static_block(vdd, 0, 0, 1)}vc vctrl 0 {level} ac 1
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e6 1e11
let gain = mag(v(vrep))
wrdata ac_{label}.dat gain
.endc
.end
"""
        spice.run(deck, folder, f"ac_{label}")
        data = spice.read_data(folder / f"ac_{label}.dat")
        frequency = data["frequency"]
        gain = data["gain"]
        ghz = pump.bandwidth(frequency, gain) / 1e9
        print_figure(f"follower_bandwidth_ghz_{label}", ghz)
        print_figure(f"follower_peaking_db_{label}", 20 * np.log10(gain.max() / gain[0]))
        worst = ghz if worst is None else min(worst, ghz)
    print_figure("follower_bandwidth_ghz", worst)


# ------------------------------------------------------------------------------
# PFD pulses, ref leading and lagging
# ------------------------------------------------------------------------------

def front_deck(corner, folder, title, offsets, copies, supplies=None, probes=""):
    vdd = corner.vdd
    period = pump.REF_PERIOD
    ref = [(k + 0.25) * period for k in range(len(offsets))]
    fb = [edge + offset for edge, offset in zip(ref, offsets)]
    stop = len(offsets) * period
    body = "".join(pump.front_end(tag, level, vdd, enable=enable, supplies=supplies)
                   for tag, level, enable in copies)
    currents = " ".join(f"i(vc_{tag})" for tag, _, _ in copies)
    deck = f"""* {title}
{header(folder, corner)}vdd vdd 0 {vdd}
vss vss 0 0
{probes}{pump.clock_pwl('ref_in', 'ref_in', ref, vdd)}{pump.clock_pwl('fb_in', 'fb_in', fb, vdd)}{body}.control
set wr_singlescale
set wr_vecnames
tran 1p {stop:.6e} 0 {spice.MAX_STEP}
wrdata {title}.dat {currents} {{vectors}}
.endc
.end
"""
    return deck, ref, stop


def check_pfd(corner, folder):
    vdd = corner.vdd
    deck, ref, stop = front_deck(corner, folder, "pfd", PFD_OFFSETS, [("a", vdd / 2, "vdd")])
    deck = deck.replace("{vectors}", "v(up_a) v(upb_a) v(dn_a) v(dnb_a)")
    spice.run(deck, folder, "pfd", stop)
    data = spice.read_data(folder / "pfd.dat")
    time = data["time"]
    period = pump.REF_PERIOD
    widths = {}
    for k, edge in enumerate(ref):
        if k == 0:
            continue
        start, stop_k = edge - period / 4, edge + 3 * period / 4
        mask = (time >= start) & (time <= stop_k)
        up = pump.pulse_widths(time[mask], data["v(up_a)"][mask], vdd / 2)
        dn = pump.pulse_widths(time[mask], data["v(dn_a)"][mask], vdd / 2)
        if up.size != 1 or dn.size != 1:
            raise pump.MeasureError(f"cycle {k}: {up.size} up and {dn.size} dn pulses")
        widths[k] = (up[0], dn[0])
    print_figure("pfd_min_pulse_ps", min(widths[1]), 1e12)
    print_figure("pfd_lead20_up_ps", widths[2][0], 1e12)
    print_figure("pfd_lead20_dn_ps", widths[2][1], 1e12)
    print_figure("pfd_lag20_up_ps", widths[3][0], 1e12)
    print_figure("pfd_lag20_dn_ps", widths[3][1], 1e12)

    # complementary pairs cross together
    skews = []
    for true, complement in (("up", "upb"), ("dn", "dnb")):
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            a = crossings(time, data[f"v({true}_a)"], vdd / 2, edge)
            b = crossings(time, data[f"v({complement}_a)"], vdd / 2, other)
            if a.size != b.size or a.size == 0:
                raise pump.MeasureError(f"{true} and {complement} edges don't pair")
            skews.append(worst_abs(a - b))
    print_figure("pfd_pair_skew_ps", max(skews), 1e12)


# ------------------------------------------------------------------------------
# cp_en low: no net current whatever the PFD does
# ------------------------------------------------------------------------------

def check_enable(corner, folder):
    vdd = corner.vdd
    copies = [(label, level, "vss") for label, level in zip(("low", "mid", "high"), pump.window(vdd))]
    deck, ref, stop = front_deck(corner, folder, "enable", ENABLE_OFFSETS, copies)
    deck = deck.replace("{vectors}", "")
    spice.run(deck, folder, "enable", stop)
    data = spice.read_data(folder / "enable.dat")
    period = pump.REF_PERIOD
    average = []
    for tag, _, _ in copies:
        for edge in ref:
            start = max(edge - period / 4, data["time"][0])
            q = pump.charge(data["time"], data[f"i(vc_{tag})"], start, edge + 3 * period / 4 - 1e-12)
            average.append(q / period)
    print_figure("idle_current_na", worst_abs(average), 1e9)


# ------------------------------------------------------------------------------
# Preset switches hold vctrl at each level, and leak little when open
# ------------------------------------------------------------------------------

def check_preset(corner, folder):
    vdd = corner.vdd
    codes = {0: (0, 0), 1: (0, 1), 2: (1, 0)}
    errors = []
    for level, (psel1, psel0) in codes.items():
        deck = f"""* preset hold, level {level}
{header(folder, corner)}vsup vdd 0 {vdd}
vss vss 0 0
xb ib vp2 vp1 vp0 ibf vth vtl vdd vss bias
rib ib vss 10k
ribf ibf vss 10k
vpr preset 0 {vdd}
vs1 psel1 0 {vdd * psel1}
vs0 psel0 0 {vdd * psel0}
xf vctrl preset psel1 psel0 vp2 vp1 vp0 vdd vss loop_filter
.control
op
print v(vctrl) v(vp{level})
.endc
.end
"""
        text = spice.run(deck, folder, f"preset{level}")
        values = spice.measures(text)
        held, target = values["v(vctrl)"], values[f"v(vp{level})"]
        print_figure(f"preset_v{level}", held)
        print_figure(f"preset_fraction{level}", held / vdd)
        errors.append(held - target)
    print_figure("preset_error_mv", worst_abs(errors), 1e3)

    leaks = []
    for label, level in zip(("low", "high"), (pump.window(vdd)[0], pump.window(vdd)[2])):
        deck = f"""* preset open, vctrl {label}
{header(folder, corner)}vsup vdd 0 {vdd}
vss vss 0 0
xb ib vp2 vp1 vp0 ibf vth vtl vdd vss bias
rib ib vss 10k
ribf ibf vss 10k
vpr preset 0 0
vs1 psel1 0 {vdd}
vs0 psel0 0 0
vc vctrl 0 {level}
xf vctrl preset psel1 psel0 vp2 vp1 vp0 vdd vss loop_filter
.control
op
print i(vc)
.endc
.end
"""
        text = spice.run(deck, folder, f"leak_{label}")
        leaks.append(spice.measures(text)["i(vc)"])
    print_figure("preset_leak_na", worst_abs(leaks), 1e9)


# ------------------------------------------------------------------------------
# Power of each block, offset zero, mid window
# ------------------------------------------------------------------------------

def check_power(corner, folder):
    vdd = corner.vdd
    blocks = pump.FRONT_CELLS
    supplies = {cell: f"vdd_{cell}" for cell in blocks}
    probes = "".join(f"vs_{cell} vdd_{cell} 0 {vdd}\n" for cell in blocks)
    deck, ref, stop = front_deck(corner, folder, "power", [0.0, 0.0, 0.0],
                                 [("a", vdd / 2, "vdd")], supplies, probes)
    deck = deck.replace("{vectors}", " ".join(f"i(vs_{cell})" for cell in blocks))
    spice.run(deck, folder, "power", stop)
    data = spice.read_data(folder / "power.dat")
    start, stop = pump.REF_PERIOD, data["time"][-1]
    total = 0.0
    for cell in blocks:
        watts = average_power(data["time"], data[f"i(vs_{cell})"], vdd, start, stop)
        print_figure(f"power_uw_{cell}", watts, 1e6)
        total += watts
    print_figure("power_uw_total", total, 1e6)


# ------------------------------------------------------------------------------
# Operating points of the noise sources
# ------------------------------------------------------------------------------

NOISE_DEVICES = {
    "xp.n1": "pump reference diode",
    "xp.n3": "pump NMOS-to-PMOS mirror",
    "xp.n5": "pump PMOS reference diode",
    "xp.n15": "sink leg, bit 5",
    "xp.n35": "source leg, bit 5",
    "xp.n70": "up switch",
    "xp.n80": "dn switch",
    "xb.n1": "bias pass device",
    "xb.n6": "bias output to pump",
    "xb.n7": "bias output to follower",
    "xb.n2": "bias amplifier input",
}


def check_op(corner, folder):
    vdd = corner.vdd
    for label, (up, dn) in (("sink", (1, 0)), ("source", (0, 1))):
        names = " ".join(f"@n.{d}[gm] @n.{d}[ids] @n.{d}[gds]" for d in NOISE_DEVICES)
        deck = f"""* operating points, {label} on
{header(folder, corner)}{static_block(vdd, up, dn, 1)}vc vctrl 0 {vdd / 2}
.control
op
print {names}
.endc
.end
"""
        text = spice.run(deck, folder, f"op_{label}")
        values = spice.measures(text)
        for device, what in NOISE_DEVICES.items():
            gm = values[f"@n.{device}[gm]"]
            ids = abs(values[f"@n.{device}[ids]"])
            name = device.replace(".", "_")
            print(f"# {label}: {device} ({what})")
            print_figure(f"op_{label}_{name}_id_ua", ids, 1e6)
            print_figure(f"op_{label}_{name}_gm_us", gm, 1e6)
            print_figure(f"op_{label}_{name}_gm_id", gm / ids if ids > 0 else float("nan"))


CHECKS = {"currents": check_currents, "follower": check_follower, "pfd": check_pfd,
          "enable": check_enable, "preset": check_preset, "power": check_power, "op": check_op}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("checks", nargs="*", help=f"any of {', '.join(CHECKS)} (default: all)")
    args = parser.parse_args()
    unknown = [name for name in args.checks if name not in CHECKS]
    if unknown:
        parser.error(f"unknown check {', '.join(unknown)}")
    corner = spice.corner_from_env()
    folder = spice.run_dir("pump") / "dev"
    folder.mkdir(exist_ok=True)
    for name in args.checks or list(CHECKS):
        CHECKS[name](corner, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
