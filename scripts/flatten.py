#!/usr/bin/env python3
# ==============================================================================
# flatten.py   Flat device lists and circuit comparison of netlists
# ==============================================================================
"""Compare a hierarchical leaf netlist with a flat one as circuits.

A leaf drawn from sub-cells netlists to the parent's subcircuit with X
instances of subcircuits defined in the same file.  Flattened, it must hold
the same devices with the same models, parameters and connections as the
flat drawing.  Instance names and the names of nets inside a sub-cell may
differ, so nets are told apart by colour refinement: a net's colour grows from
the devices on it, and a device's from its kind, sizes and nets.  Ports and
any net named in KEEP keep their names.

    python3 scripts/flatten.py REFERENCE.sp NEW.sp CELL [KEEP ...]
"""

import collections
import hashlib
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

# Two-terminal elements whose terminals may be written in either order
UNORDERED = {"r", "c"}

Device = collections.namedtuple("Device", "name kind model params nets")


class NetlistError(ValueError):
    """A netlist that can't be read or flattened."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Map each subcircuit name to (ports, element lines)."""
    cells = {}
    current = None
    for line in netlist.joined_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt: {line}")
            if len(tokens) < 2:
                raise NetlistError(f"unnamed .subckt: {line}")
            current = tokens[1]
            if current in cells:
                raise NetlistError(f"subcircuit {current} defined twice")
            cells[current] = ([t for t in tokens[2:] if "=" not in t], [])
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif word.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line}")
        else:
            cells[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} not closed")
    return cells


def device(line, prefix, nets):
    """One primitive element with its nets mapped through NETS."""
    tokens = line.split()
    kind = tokens[0][0].lower()
    nodes = netlist.element_nodes(line)
    rest = tokens[1 + len(nodes):]
    if not rest:
        raise NetlistError(f"element without model or value: {line}")
    mapped = [nets(node) for node in nodes]
    return Device(prefix + tokens[0], kind, rest[0], tuple(sorted(rest[1:])), tuple(mapped))


def flatten(text, cell):
    """Primitive devices of CELL with X instances of local subcircuits expanded."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")

    def expand(name, actual, prefix, depth):
        if depth > 20:
            raise NetlistError(f"subcircuit {name} instantiates itself")
        ports, lines = cells[name]
        if len(actual) != len(ports):
            raise NetlistError(f"{prefix or name}: {len(actual)} nets on {len(ports)} ports")
        binding = dict(zip(ports, actual))

        def nets(node):
            if node in binding:
                return binding[node]
            if node == "0":
                return node
            return prefix + node

        out = []
        for line in lines:
            tokens = line.split()
            if tokens[0][0].lower() == "x":
                nodes = netlist.element_nodes(line)
                child = tokens[1 + len(nodes)] if len(tokens) > 1 + len(nodes) else None
                if child not in cells:
                    raise NetlistError(f"instance of an undefined subcircuit: {line}")
                out += expand(child, [nets(n) for n in nodes], f"{prefix}{tokens[0]}.", depth + 1)
            else:
                out.append(device(line, prefix, nets))
        return out

    ports = cells[cell][0]
    return expand(cell, list(ports), "", 0), ports


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def _digest(*parts):
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def colours(devices, fixed):
    """Device and net colours after refinement; FIXED nets keep their names."""
    nets = {net for d in devices for net in d.nets}
    net_colour = {net: ("name", net) if net in fixed else ("internal",) for net in nets}
    device_colour = {}
    count = 0
    while True:
        for d in devices:
            terminals = [net_colour[n] for n in d.nets]
            if d.kind in UNORDERED:
                terminals.sort()
            device_colour[d.name] = _digest(d.kind, d.model, d.params, terminals)
        touching = collections.defaultdict(list)
        for d in devices:
            for index, net in enumerate(d.nets):
                position = 0 if d.kind in UNORDERED else index
                touching[net].append((device_colour[d.name], position))
        refined = {net: _digest(net_colour[net], sorted(touching[net])) for net in nets}
        classes = len(set(refined.values()))
        net_colour = refined
        if classes == count:
            return device_colour, net_colour
        count = classes


def differences(reference_text, new_text, cell, keep=()):
    """Lines that describe how NEW differs from REFERENCE as a circuit; [] if the same."""
    old, old_ports = flatten(reference_text, cell)
    new, new_ports = flatten(new_text, cell)
    if old_ports != new_ports:
        return [f"ports differ: {' '.join(old_ports)} against {' '.join(new_ports)}"]
    fixed = set(old_ports) | set(keep) | netlist.SUPPLIES
    problems = []
    for name in keep:
        for label, devices in (("reference", old), ("new", new)):
            if not any(name in d.nets for d in devices):
                problems.append(f"kept net {name} is not in the {label} netlist")
    old_colours, _ = colours(old, fixed)
    new_colours, _ = colours(new, fixed)
    old_count = collections.Counter(old_colours.values())
    new_count = collections.Counter(new_colours.values())
    by_colour = {}
    for devices, found in ((old, old_colours), (new, new_colours)):
        for d in devices:
            by_colour.setdefault(found[d.name], d)
    for colour in sorted(set(old_count) | set(new_count)):
        if old_count[colour] != new_count[colour]:
            d = by_colour[colour]
            problems.append(f"{old_count[colour]} in the reference and {new_count[colour]} in the new "
                            f"netlist like {d.name} {' '.join(d.nets)} {d.model} {' '.join(d.params)}")
    return problems


def main():
    if len(sys.argv) < 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    reference, new, cell = sys.argv[1:4]
    problems = differences(pathlib.Path(reference).read_text(), pathlib.Path(new).read_text(),
                           cell, sys.argv[4:])
    for line in problems:
        print(line)
    print(f"{cell}: {'same circuit' if not problems else f'{len(problems)} differences'}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
