#!/usr/bin/env python3
# ==============================================================================
# logic_clock_load.py   Clock pin load of minocta_ctrl for the benches
# ==============================================================================
"""Write spice/logic_clock_load.sp from a synthesis of rtl/*.sv.

Every flip-flop of minocta_ctrl is mapped to the ASAP7 Liberty, its clock
pin is traced back through inverters and buffers to clk_ref or clk_fb, and
each clock gets one capacitor: the count of its flip-flops times their clock
pin capacitance, plus 1 fF times wire_scale for the route.
"""

import argparse
import collections
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import yosys  # noqa: E402

TARGET = ROOT / "spice" / "logic_clock_load.sp"
FLOW_HOME = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY_NAME = "asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
LIBERTY = FLOW_HOME / "platforms" / "asap7" / "lib" / "NLDM" / LIBERTY_NAME
TOP = "minocta_ctrl"
ROUTE = "1f"

# Clock port of minocta_ctrl and the subcircuit that stands for its load
CLOCKS = {"clk_ref": "logic_ref_load", "clk_fb": "logic_fb_load"}

# Cells that pass a clock on unchanged in time order, with their input pin
PASS_THROUGH = {"$_NOT_": "A", "$_BUF_": "A"}


class LoadError(RuntimeError):
    """A synthesis or Liberty read that failed or gave no usable answer."""


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def _blocks(text, keyword):
    """(name, body) of every top-level KEYWORD (name) { ... } group in TEXT."""
    found = []
    for match in re.finditer(rf"\b{keyword}\s*\(\s*\"?([^)\s\"]+)\"?\s*\)\s*\{{", text):
        depth, index = 1, match.end()
        while depth and index < len(text):
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
            index += 1
        if depth:
            raise LoadError(f"unclosed {keyword} group {match.group(1)}")
        found.append((match.group(1), text[match.end():index - 1]))
    return found


def clock_pins(text):
    """Clock pin name and capacitance (fF) of every sequential cell of a Liberty text."""
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*ff\s*\)", text):
        raise LoadError("the Liberty does not give capacitance in fF")
    cells = {}
    for cell, body in _blocks(text, "cell"):
        for pin, pin_body in _blocks(body, "pin"):
            if not re.search(r"\bclock\s*:\s*true\b", pin_body):
                continue
            value = re.search(r"(?m)^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;", pin_body)
            if value is None:
                raise LoadError(f"clock pin {cell}/{pin} has no capacitance")
            cells[cell] = (pin, float(value.group(1)))
    if not cells:
        raise LoadError("the Liberty holds no cell with a clock pin")
    return cells


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesize(sources, liberty, top=TOP):
    """Flattened netlist of TOP with its flip-flops mapped to LIBERTY, as JSON."""
    passes = f"; synth -top {top} -flatten; dfflibmap -liberty {liberty}; opt_clean"
    return yosys.netlist_json(sources, top, passes, LoadError, needed=[liberty])


def count_clock_pins(netlist, pins, clocks, top=TOP):
    """Flip-flops of each clock port of TOP, by cell type.

    A flip-flop is a cell that the Liberty gives a clock pin (PINS). Its
    clock net is followed back through PASS_THROUGH cells; it must reach one
    of CLOCKS, else the load would be missed.
    """
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise LoadError(f"the netlist has no module {top}") from None
    ports = {}
    for clock in clocks:
        if clock not in module["ports"]:
            raise LoadError(f"{top} has no port {clock}")
        ports[module["ports"][clock]["bits"][0]] = clock

    drivers = {}
    for name, cell in module["cells"].items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = (name, cell)

    counts = {clock: collections.Counter() for clock in clocks}
    flops = 0
    for name, cell in module["cells"].items():
        if cell["type"] not in pins:
            continue
        flops += 1
        bit = cell["connections"][pins[cell["type"]][0]][0]
        for _ in range(len(module["cells"]) + 1):
            if bit in ports:
                break
            driver = drivers.get(bit)
            if driver is None or driver[1]["type"] not in PASS_THROUGH:
                kind = "nothing" if driver is None else driver[1]["type"]
                raise LoadError(f"clock of {name} comes from {kind}, not from a clock port")
            bit = driver[1]["connections"][PASS_THROUGH[driver[1]["type"]]][0]
        else:
            raise LoadError(f"clock of {name} runs in a loop")
        counts[ports[bit]][cell["type"]] += 1
    if not flops:
        raise LoadError(f"{top} maps to no flip-flop of the Liberty")
    return counts


# ------------------------------------------------------------------------------
# Subcircuits
# ------------------------------------------------------------------------------

def deck_text(counts, pins):
    """The generated SPICE file: one subcircuit for each clock."""
    lines = ["* " + "=" * 78,
             "* logic_clock_load.sp   Clock pin load of minocta_ctrl",
             "* " + "=" * 78,
             "* Generated by scripts/logic_clock_load.py (make logic-clock-load) from rtl/*.sv",
             f"* and {LIBERTY_NAME}. Do not edit.",
             "* Each capacitor is the clock pins of one domain's flip-flops and a route of",
             f"* {ROUTE} times wire_scale."]
    for clock, subcircuit in CLOCKS.items():
        if not counts[clock]:
            raise LoadError(f"no flip-flop on {clock}")
        terms = []
        lines.append("")
        lines.append(f".subckt {subcircuit} clk vss")
        for cell, count in sorted(counts[clock].items()):
            pin, capacitance = pins[cell]
            lines.append(f"* {clock}: {count} x {cell} {pin} at {capacitance:g} fF")
            terms.append(f"{count}*{capacitance:g}f")
        terms.append(f"{ROUTE}*wire_scale")
        lines.append(f"Cclk clk vss {{{'+'.join(terms)}}}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def generate(sources=None, liberty=LIBERTY):
    sources = sorted((ROOT / "rtl").glob("*.sv")) if sources is None else sources
    liberty = pathlib.Path(liberty)
    if not liberty.is_file():
        raise LoadError(f"no Liberty {liberty}")
    pins = clock_pins(liberty.read_text())
    counts = count_clock_pins(synthesize(sources, liberty), pins, CLOCKS)
    return deck_text(counts, pins)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default=str(TARGET))
    args = parser.parse_args()
    pathlib.Path(args.output).write_text(generate())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LoadError as error:
        print(f"logic clock load: {error}", file=sys.stderr)
        sys.exit(1)
