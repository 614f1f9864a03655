#!/usr/bin/env python3
# ==============================================================================
# top_ports.py   Connection check of the Minocta IP top
# ==============================================================================
"""Elaborate rtl/top/minocta.sv with yosys and check how its blocks connect.

Every input of minocta_ctrl must be driven by an output of the core or by an
input of the top, and its clocks by the core's ref_out and fb_out. Every
input of the core must be driven by an output of minocta_ctrl or by an input
of the top. The core's black box must have the ports of the SPICE subcircuit
core, in the same order. Prints each problem and exits 1 if there is one.
"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import yosys  # noqa: E402

TOP_FILES = [ROOT / "rtl" / "top" / "minocta.sv", ROOT / "rtl" / "top" / "minocta_core.sv"]
CORE_SPICE = ROOT / "spice" / "core.sp"
TOP = "minocta"
LOGIC = "minocta_ctrl"
CORE = "minocta_core"

# Clock input of the logic and the core output that must drive it
CLOCK_SOURCES = {"clk_ref": "ref_out", "clk_fb": "fb_out"}


class PortError(RuntimeError):
    """An elaboration or netlist that the check cannot read."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def spice_ports(text, name="core"):
    """Ports of subcircuit NAME in a SPICE text, in order."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found = [line.split() for line in lines
             if line.lower().startswith(".subckt") and len(line.split()) > 1
             and line.split()[1].lower() == name]
    if len(found) != 1:
        raise PortError(f"{len(found)} subcircuits named {name}")
    return [word for word in found[0][2:] if "=" not in word]


def elaborate(sources, top=TOP):
    """yosys JSON netlist of TOP with its hierarchy kept."""
    passes = f" --keep-hierarchy; hierarchy -top {top}"
    return yosys.netlist_json(sources, top, passes, PortError)


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def _base(cell_type):
    """Module name of a cell type; yosys adds $PATH to kept hierarchy."""
    return cell_type.split("$")[0]


def _one_cell(cells, module):
    found = [(name, cell) for name, cell in cells.items() if _base(cell["type"]) == module]
    if len(found) != 1:
        raise PortError(f"the top holds {len(found)} instances of {module}")
    return found[0]


def _bit_name(pin, index, width):
    return pin if width == 1 else f"{pin}[{index}]"


def check(netlist, core_ports, top=TOP):
    """Problems of the top's connections, as a list of sentences."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise PortError(f"the netlist has no module {top}")
    if CORE not in modules:
        raise PortError(f"the netlist has no module {CORE}")
    problems = []

    stub = list(modules[CORE]["ports"])
    if stub != list(core_ports):
        problems.append(f"{CORE} ports {' '.join(stub)} differ from the SPICE core's "
                        f"{' '.join(core_ports)}")

    module = modules[top]
    cells = module["cells"]
    logic_name, logic = _one_cell(cells, LOGIC)
    core_name, core = _one_cell(cells, CORE)

    # Every driver of a bit in the top: its inputs and the cells' outputs
    drivers = {}
    for port, entry in module["ports"].items():
        if entry["direction"] == "input":
            for index, bit in enumerate(entry["bits"]):
                drivers.setdefault(bit, []).append(("top", port, index))
    for name, cell in cells.items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for index, bit in enumerate(cell["connections"][pin]):
                    drivers.setdefault(bit, []).append((name, pin, index))

    def inputs_of(name, cell, allowed):
        # ports from the module itself, since yosys drops an empty connection
        definition = modules.get(cell["type"])
        if definition is None:
            raise PortError(f"the netlist has no module {cell['type']}")
        for pin, entry in definition["ports"].items():
            if entry["direction"] != "input":
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                problems.append(f"{name}.{pin} is not connected")
                continue
            for index, bit in enumerate(bits):
                label = f"{name}.{_bit_name(pin, index, len(bits))}"
                sources = drivers.get(bit, []) if isinstance(bit, int) else []
                if not sources:
                    state = f"tied to {bit}" if isinstance(bit, str) else "undriven"
                    problems.append(f"{label} is {state}")
                elif len(sources) > 1:
                    problems.append(f"{label} has {len(sources)} drivers")
                elif pin in CLOCK_SOURCES and name == logic_name:
                    wanted = (core_name, CLOCK_SOURCES[pin], 0)
                    if sources[0] != wanted:
                        problems.append(f"{label} comes from {sources[0][0]}.{sources[0][1]}, "
                                        f"not from {core_name}.{CLOCK_SOURCES[pin]}")
                elif sources[0][0] not in allowed:
                    problems.append(f"{label} comes from {sources[0][0]}.{sources[0][1]}")

    inputs_of(logic_name, logic, ("top", core_name))
    inputs_of(core_name, core, ("top", logic_name))
    return problems


def main():
    sources = sorted((ROOT / "rtl").glob("*.sv")) + TOP_FILES
    if not CORE_SPICE.is_file():
        raise PortError(f"no file {CORE_SPICE}")
    problems = check(elaborate(sources), spice_ports(CORE_SPICE.read_text()))
    for problem in problems:
        print(problem)
    if not problems:
        print(f"{TOP}: every input of {LOGIC} and {CORE} is driven as required")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PortError as error:
        print(f"top ports: {error}", file=sys.stderr)
        sys.exit(1)
