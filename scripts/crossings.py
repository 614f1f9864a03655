#!/usr/bin/env python3
# ==============================================================================
# crossings.py   Shortest block benches where the ranges cross
# ==============================================================================
"""Each block's shortest bench runs once at every crossing of signoff/
crossings.toml, and its printed figures are judged against the rows of the
sign-off configuration beside the base corners of a whole sign-off run.
The model bench stands for the loop, whose transistor bench is not short.
"""

import argparse
import csv
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from minocta import spice  # noqa: E402

CONFIG = ROOT / "signoff" / "minocta.toml"
BENCHES = ["ring", "phases", "divider", "pfdcp", "preset", "model"]
BASE_CORNERS = ["tt", "ss", "ff"]


class FigureError(RuntimeError):
    """A bench log or a values file that can't be judged."""


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

class Row:
    def __init__(self, entry):
        self.name = entry["name"]
        self.bench, self.figure = entry["figure"].split(".", 1)
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = bool(entry.get("stretch", False))

    def limit_text(self):
        parts = []
        if self.low is not None:
            parts.append(f">= {self.low:g}")
        if self.high is not None:
            parts.append(f"<= {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def load_config(path):
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = []
    if "include" in config:
        specs += load_config(ROOT / config["include"])
    return specs + config.get("spec", [])


def crossing_rows(path=CONFIG, benches=BENCHES):
    """Rows that the benches judge at every corner with the locked wires."""
    rows = []
    for entry in load_config(path):
        row = Row(entry)
        if row.bench not in benches or "at" in entry or "corners" in entry:
            continue
        rows.append(row)
    if not rows:
        raise FigureError(f"{path}: no rows for the benches {', '.join(benches)}")
    return rows


# ------------------------------------------------------------------------------
# Figures of a bench log
# ------------------------------------------------------------------------------

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")


def figures(text, names):
    """Values printed as 'name = number' for each of NAMES, as name -> list.

    A line that starts with one of NAMES must hold exactly one finite number.
    """
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in found:
            continue
        match = LINE.match(line.strip())
        value = None
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise FigureError(f"line {number} is garbled: {line.strip()!r}")
        found[words[0]].append(value)
    return found


def margin(value, row):
    """Distance inside the row's nearer limit, negative outside it."""
    sides = []
    if row.low is not None:
        sides.append(value - row.low)
    if row.high is not None:
        sides.append(row.high - value)
    return min(sides)


def worst(values, row):
    """The value nearest to or farthest past the row's limits."""
    if not values:
        raise FigureError(f"no {row.figure} printed")
    return min(values, key=lambda value: margin(value, row))


def verdict(value, row):
    met = margin(value, row) >= 0
    word = "met" if met else "missed"
    return met, (f"{word} (stretch)" if row.stretch else word)


# ------------------------------------------------------------------------------
# Base corners from a sign-off run
# ------------------------------------------------------------------------------

def base_figures(path, rows):
    """Worst value of each row at each base corner, from a values.csv."""
    path = pathlib.Path(path)
    if not path.exists():
        raise FigureError(f"no sign-off values {path}")
    found = {}
    names = {row.name: row for row in rows}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise FigureError(f"{path}: not a values file")
        for record in reader:
            if record["row"] not in names or record["where"] not in BASE_CORNERS:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{path}: garbled value for {record['row']}") from None
            found.setdefault((record["row"], record["where"]), []).append(value)
    return {key: worst(values, names[key[0]]) for key, values in found.items()}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(bench, crossing, folder):
    """Run one bench at one crossing; its log and exit code go to FOLDER."""
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / f"{bench}.log"
    environment = dict(os.environ, MINOCTA_CORNER=crossing)
    for key in [key for key in environment if key.startswith("SIGNOFF_")]:
        del environment[key]
    environment.pop("MINOCTA_WIRE_SCALE", None)
    begin = time.time()
    with open(log, "w") as out:
        process = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")],
                                 cwd=ROOT, env=environment, stdout=out, stderr=subprocess.STDOUT)
    (folder / f"{bench}.rc").write_text(f"{process.returncode}\n")
    print(f"* {crossing} {bench}: exit {process.returncode}, {time.time() - begin:.0f} s",
          flush=True)


def bench_result(folder, bench, rows):
    """Row name -> (value or None, status) for one bench's log in FOLDER."""
    log = folder / f"{bench}.log"
    code = folder / f"{bench}.rc"
    bench_rows = [row for row in rows if row.bench == bench]
    if not log.exists() or not code.exists():
        return {row.name: (None, "not run") for row in bench_rows}
    if code.read_text().strip() != "0":
        return {row.name: (None, f"failed (exit {code.read_text().strip()})") for row in bench_rows}
    text = log.read_text(errors="replace")
    try:
        found = figures(text, [row.figure for row in bench_rows])
    except FigureError as error:
        return {row.name: (None, f"failed ({error})") for row in bench_rows}
    result = {}
    for row in bench_rows:
        if not found[row.figure]:
            result[row.name] = (None, "failed (no figure)")
        else:
            value = worst(found[row.figure], row)
            result[row.name] = (value, verdict(value, row)[1])
    return result


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value):
    return "" if value is None else f"{value:.4g}"


def rst_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for line in lines:
        text.append("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def table(rows, crossings, folder, base):
    """The table text and the count of rows that failed or missed a limit."""
    header = ["Row", "Limit"] + BASE_CORNERS + crossings
    lines = []
    bad = 0
    results = {crossing: {} for crossing in crossings}
    for crossing in crossings:
        for bench in BENCHES:
            results[crossing].update(bench_result(folder / crossing, bench, rows))
    for row in rows:
        line = [row.name, row.limit_text()]
        line += [number(base.get((row.name, corner))) for corner in BASE_CORNERS]
        for crossing in crossings:
            value, status = results[crossing][row.name]
            line.append(f"{number(value)} {status}".strip())
            if value is None or status == "missed":
                bad += 1
        lines.append(line)
    return rst_table(header, lines), bad


def cpu_minutes(folder, crossings):
    """CPU minutes that the benches printed, summed over every log in FOLDER."""
    total = 0.0
    for crossing in crossings:
        for bench in BENCHES:
            log = folder / crossing / f"{bench}.log"
            if log.exists():
                try:
                    total += sum(figures(log.read_text(errors="replace"), ["cpu_minutes"])["cpu_minutes"])
                except FigureError:
                    pass
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True,
                        help="values.csv of a whole sign-off run, for the base corners")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", help="run only this crossing (repeatable)")
    parser.add_argument("--table-only", action="store_true", help="judge the logs already in --out")
    args = parser.parse_args()

    crossings = list(spice.crossing_corners())
    for name in args.crossing or []:
        if name not in crossings:
            parser.error(f"no crossing {name}")
    rows = crossing_rows()
    base = base_figures(args.values, rows)
    out = pathlib.Path(args.out)

    if not args.table_only:
        for bench in args.bench or BENCHES:
            for crossing in args.crossing or crossings:
                run_bench(bench, crossing, out / crossing)

    text, bad = table(rows, crossings, out, base)
    (out / "table.rst").parent.mkdir(parents=True, exist_ok=True)
    (out / "table.rst").write_text(text)
    print(text, end="")
    print(f"* {cpu_minutes(out, crossings):.1f} CPU minutes of ngspice in the benches' records")
    print(f"crossing_failures = {bad}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
