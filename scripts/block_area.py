#!/usr/bin/env python3
# ==============================================================================
# block_area.py   Area estimate of the analog blocks from fins and capacitors
# ==============================================================================
"""Fins, capacitance and resistance of each leaf cell in the core, from the
netlists in build/spice, with an area estimate.

Nothing analog is drawn, so the estimate is the devices' own footprint: each
fin takes one fin pitch by the gate length plus one contacted gap, and each
finger two such columns for its source and drain. Capacitors take the area of
an assumed density, because the kit has no capacitor device. Routing, wells,
guard rings and resistors are left out.
"""

import argparse
import ast
import importlib.util
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import spice  # noqa: E402

spec = importlib.util.spec_from_file_location("flatten", ROOT / "scripts" / "flatten.py")
flatten = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flatten)

FIN_PITCH_NM = 27
GAP_NM = 34                 # contacted poly pitch 54 nm less the 20 nm gate
CAP_DENSITY_FF_UM2 = 2.0    # assumed finger-capacitor density

# Leaf instances in the core (spice/ring.sp, spice/clockgen.sp, spice/core.sp)
INSTANCES = {"ring_cell": 4, "dts": 8, "phase_buffer": 18, "divider": 1, "retimer": 1,
             "refbuf": 1, "pfd": 1, "charge_pump": 1, "follower": 1, "loop_filter": 1,
             "bias": 1}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class AreaError(ValueError):
    """A netlist line that can't be read."""


def number(text, params):
    """A SPICE value or expression (1.3f, {ladder_r*0.32*rscale}) at nominal
    spread and wire scale."""
    names = dict(params, cscale=1.0, rscale=1.0, wire_scale=1.0)
    expression = re.sub(r"(?<![\w.])([0-9]+\.?[0-9]*(?:e[-+]?[0-9]+)?)(meg|[fpnumk])(?![a-z])",
                        lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]!r})", text.strip("{}").lower())
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise AreaError(f"not a value: {text!r}") from None
    allowed = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Constant, ast.Name, ast.Load,
               ast.Add, ast.Sub, ast.Mult, ast.Div, ast.USub)
    for node in ast.walk(tree):
        if not isinstance(node, allowed) or (isinstance(node, ast.Name) and node.id not in names):
            raise AreaError(f"not a value: {text!r}")
    return float(eval(compile(tree, "value", "eval"), {"__builtins__": {}}, names))


def filter_params(path):
    """Parameters of the generated filter file."""
    params = {}
    for line in path.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = number(value, {})
    return params


def cell_figures(text, params):
    """Devices, fins, footprint (um^2), capacitance (F) and resistance (ohm) of one cell."""
    devices = fins = 0
    footprint = capacitance = resistance = 0.0
    params = dict(params)
    for line in text.splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name] = number(value, params)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0].upper()
        if kind == "N":
            fields = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            if "nfin" not in fields or "l" not in fields:
                raise AreaError(f"device without nfin or l: {line}")
            nfin = int(fields["nfin"])
            length_nm = number(fields["l"], params) * 1e9
            devices += 1
            fins += nfin
            footprint += nfin * FIN_PITCH_NM * 2 * (length_nm + GAP_NM) * 1e-6
        elif kind == "C" and not words[0].startswith("Cwire"):
            capacitance += number(words[3], params)
        elif kind == "R":
            resistance += number(words[3], params)
    return {"devices": devices, "fins": fins, "footprint_um2": footprint,
            "capacitance_f": capacitance, "resistance_ohm": resistance}


def flat_lines(text, cell):
    """Element lines of CELL, each instance of a drawn sub-cell expanded."""
    try:
        devices, _ = flatten.flatten(text, cell)
    except flatten.NetlistError as error:
        raise AreaError(str(error)) from None
    return [" ".join([device.name.rsplit(".", 1)[-1], *device.nets, device.model, *device.params])
            for device in devices]


def block_table(folder, filter_file):
    params = filter_params(filter_file)
    rows = {}
    for cell, count in INSTANCES.items():
        path = folder / f"{cell}.sp"
        if not path.exists():
            raise AreaError(f"no netlist {path}: run make netlist")
        text = path.read_text()
        params_lines = [line for line in text.splitlines() if line.startswith(".param")]
        one = cell_figures("\n".join(params_lines + flat_lines(text, cell)), params)
        rows[cell] = {key: value * count for key, value in one.items()} | {"count": count}
    return rows


def capacitor_area(capacitance):
    return capacitance * 1e15 / CAP_DENSITY_FF_UM2


def format_table(rows):
    lines = []
    rule = "=============  =========  =======  ======  ===============  ===========  ============  ==========="
    lines += [rule,
              "Cell           Instances  Devices  Fins    Device area um2  C (pF)       C area um2    R (kohm)",
              rule]
    total_device = total_cap = 0.0
    for cell, row in rows.items():
        cap_area = capacitor_area(row["capacitance_f"])
        total_device += row["footprint_um2"]
        total_cap += cap_area
        lines.append(f"{cell:<13}  {row['count']:<9}  {row['devices']:<7}  {row['fins']:<6}  "
                     f"{row['footprint_um2']:<15.2f}  {row['capacitance_f'] * 1e12:<11.3f}  "
                     f"{cap_area:<12.1f}  {row['resistance_ohm'] / 1e3:.2f}".rstrip())
    lines.append(f"{'Total':<13}  {'':<9}  {sum(r['devices'] for r in rows.values()):<7}  "
                 f"{sum(r['fins'] for r in rows.values()):<6}  {total_device:<15.2f}  "
                 f"{sum(r['capacitance_f'] for r in rows.values()) * 1e12:<11.3f}  {total_cap:<12.1f}".rstrip())
    lines.append(rule)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlists", type=pathlib.Path, default=spice.SPICE_BUILD)
    parser.add_argument("--filter", type=pathlib.Path, default=spice.FILTER)
    arguments = parser.parse_args()
    print(format_table(block_table(arguments.netlists, arguments.filter)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (AreaError, OSError, ValueError) as error:
        print(f"block area failed: {error}", file=sys.stderr)
        sys.exit(1)
