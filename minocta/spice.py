# ==============================================================================
# spice.py   ngspice runs for the Minocta benches
# ==============================================================================
"""Corner setup, deck assembly and checked ngspice runs.

Under signoff a bench gets its corner from SIGNOFF_* variables, its models and
parameters from $SIGNOFF_HEADER and its cells from $SIGNOFF_NETLIST.  Outside
signoff (make targets) the same header is written here from the locked limits
file, or from the crossings file for a corner where the ranges cross, and the
cells come from build/spice.
"""

import os
import pathlib
import subprocess
import threading
import time
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "minocta.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings.toml"
SPICE_BUILD = pathlib.Path(os.environ.get("MINOCTA_SPICE_BUILD", ROOT / "build" / "spice"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
FILTER = ROOT / "model" / "filter.spice"

# Leaf cells in netlist order, then the levels above them
LEAVES = ["ring_cell", "dts", "phase_buffer", "divider", "retimer", "refbuf",
          "pfd", "charge_pump", "follower", "loop_filter", "bias", "vctrl_monitor"]
UPPER = ["ring", "clockgen", "core", "logic_clock_load"]

# One maximum step for the ring, the blocks that feed the model and the loop.
# The ASAP7 models can stop with "timestep too small" at 2 ps and more.
MAX_STEP = "1p"


class SimulationError(RuntimeError):
    """An ngspice run that failed, stopped early or gave no data."""


class Corner:
    """One process, supply and temperature corner with its parameters."""

    def __init__(self, name, process, vdd, temp, params):
        self.name = name
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.params = dict(params)

    def __getitem__(self, key):
        return self.params[key]

    @property
    def wire_scale(self):
        return float(self.params.get("wire_scale", 1))

    def header_text(self):
        model = PDK_ROOT / "asap7" / "models" / "ngspice" / f"7nm_{self.process.upper()}.pm"
        lines = [f"* {self.name}", f".include {model}", ".option seed=1 method=trap",
                 f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"


def locked_corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    return {c["name"]: Corner(c["name"], c["process"], c["vdd"], c["temp"], c.get("params", {}))
            for c in limits["corner"]}


def crossing_corners(path=CROSSINGS):
    """The crossings of the ranges, each on the parameters of its base corner."""
    with open(path, "rb") as handle:
        crossings = tomllib.load(handle)
    locked = locked_corners()
    corners = {}
    for entry in crossings.get("crossing", []):
        name = entry["name"]
        if name in locked or name in corners:
            raise KeyError(f"crossing {name} is named twice")
        if entry["base"] not in locked:
            raise KeyError(f"crossing {name}: no locked corner {entry['base']}")
        params = dict(locked[entry["base"]].params)
        params.update(entry.get("params", {}))
        corners[name] = Corner(name, entry["process"], entry["vdd"], entry["temp"], params)
    return corners


def named_corner(name):
    """A locked corner or a crossing by name."""
    corners = locked_corners()
    if name not in corners:
        corners.update(crossing_corners())
    if name not in corners:
        raise KeyError(f"no corner or crossing named {name!r} (known: {', '.join(corners)})")
    return corners[name]


def corner_from_env(default="tt"):
    """The corner of a signoff run, or a corner or crossing by name outside one."""
    if "SIGNOFF_CORNER" not in os.environ:
        name = os.environ.get("MINOCTA_CORNER", default)
        corner = named_corner(name)
        if "MINOCTA_WIRE_SCALE" in os.environ:
            corner.params["wire_scale"] = float(os.environ["MINOCTA_WIRE_SCALE"])
        return corner
    base = locked_corners().get(os.environ["SIGNOFF_CORNER"])
    params = dict(base.params) if base else {}
    for key in list(params) + ["wire_scale", "rscale", "cscale"]:
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if value is not None and value != "":
            params[key] = float(value)
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                  os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_TEMP"], params)


def run_dir(name):
    """The run folder: $SIGNOFF_DIR under signoff, build/runs/NAME/CORNER outside."""
    if "SIGNOFF_DIR" in os.environ:
        path = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        corner = corner_from_env()
        suffix = f"_w{corner.wire_scale:g}" if corner.wire_scale != 1 else ""
        path = ROOT / "build" / "runs" / name / f"{corner.name}{suffix}"
    path.mkdir(parents=True, exist_ok=True)
    return path


def includes(folder, corner):
    """Header and cell include lines for a deck in FOLDER."""
    if "SIGNOFF_HEADER" in os.environ:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        if corner.temp != float(os.environ.get("SIGNOFF_TEMP", corner.temp)):
            header = retempered(header, folder, corner.temp)
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        cells = [netlist]
    else:
        header = folder / "header.spice"
        write_once(header, corner.header_text())
        cells = [SPICE_BUILD / f"{cell}.sp" for cell in LEAVES]
        cells = [c for c in cells if c.exists()]
    uppers = [SPICE_BUILD / f"{name}.sp" for name in UPPER]
    if not FILTER.exists():
        raise SimulationError(f"no filter parameters at {FILTER}: run the noise budget")
    lines = [f".include {header}", f".include {FILTER}"]
    lines += [f".include {c}" for c in cells]
    lines += [f".include {u}" for u in uppers if u.exists()]
    return "\n".join(lines) + "\n"


def retempered(header, folder, temp):
    """Copy of the sign-off HEADER in FOLDER with its one .temp line at TEMP.

    A bench that runs its corner's process and supply at another
    temperature (the model bench's temperature ends) needs it, because the
    sign-off header fixes the corner's own temperature.
    """
    lines = pathlib.Path(header).read_text().splitlines()
    found = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise SimulationError(f"{header} holds {len(found)} .temp lines, one expected")
    lines[found[0]] = f".temp {temp:g}"
    path = pathlib.Path(folder) / f"header_{temp:g}c.spice"
    write_once(path, "\n".join(lines) + "\n")
    return path


def corner_file(folder, corner):
    """Write FOLDER/corner.spice, which a deck from benches/ includes."""
    path = pathlib.Path(folder) / "corner.spice"
    write_once(path, includes(folder, corner))
    return path


def netlist_text(path):
    """Text of a netlist file with its .include lines expanded in place.

    signoff's cell netlist is a list of .include lines, one for each cell.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = pathlib.Path(line.split(None, 1)[1].strip().strip('"').strip("'"))
            if not target.is_absolute():
                target = path.parent / target
            lines.append(netlist_text(target))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_once(path, text):
    """Write PATH unless it holds TEXT already; parallel runs in one folder
    must never see it half written."""
    if path.exists() and path.read_text() == text:
        return
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)


def write_spiceinit(folder):
    write_once(folder / ".spiceinit", f"set num_threads=1\nosdi {OSDI}\n")


def run(deck, folder, name, end_time=None, timeout=3600, urgent=False):
    """Run DECK (text) as FOLDER/NAME.cir and return the log text.

    Runs yield to URGENT ones, the longest chain of the whole sign-off,
    which would otherwise get only part of a core on a loaded machine.

    The deck writes its own data.  When END_TIME is given, the run must have
    written NAME.dat whose first column reaches it, because ngspice can stop
    early on a time-step error and still exit with code 0.
    """
    folder = pathlib.Path(folder)
    write_spiceinit(folder)
    path = folder / f"{name}.cir"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        # A deck from benches/ names its data file $data
        code = timed_run(["ngspice", "-b", "-D", f"data={name}.dat", path.name], folder, handle, timeout, path,
                         nice=0 if urgent else YIELDING)
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{path}: ngspice exit {code}, see {log}")
    for marker in ("Error:", "error:", "doAnalyses", "Timestep too small", "simulation(s) aborted"):
        if marker in text:
            raise SimulationError(f"{path}: '{marker}' in {log}")
    if end_time is not None:
        data = read_data(folder / f"{name}.dat")
        reached = data["time"][-1]
        # wrdata keeps about six digits
        if reached < end_time - max(1e-12, 1e-5 * end_time):
            raise SimulationError(f"{path}: stopped at {reached:.4g} s of {end_time:.4g} s")
    return text


# ------------------------------------------------------------------------------
# CPU time of the runs
# ------------------------------------------------------------------------------

# A bench names this file in the environment, so that the runs of its worker
# processes add to the same record
CPU_RECORD = "MINOCTA_CPU_RECORD"

# Niceness of every run that is not urgent
YIELDING = 10


def timed_run(command, folder, handle, timeout, path, nice=0):
    """Run COMMAND at NICE and return its exit code; its CPU time goes to the record."""
    process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                               preexec_fn=(lambda: os.nice(nice)) if nice else None)
    expired = threading.Event()

    def kill():
        expired.set()
        process.kill()

    timer = threading.Timer(timeout, kill)
    begin = time.time()
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    end = time.time()
    # os.wait4 reaped it, so Popen must not wait again
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{path}: no result within {timeout:.0f} s")
    record = os.environ.get(CPU_RECORD)
    if record:
        line = f"{begin:.3f} {end:.3f} {usage.ru_utime + usage.ru_stime:.3f} {path.name}\n"
        with open(record, "a") as out:
            out.write(line)
    return process.returncode


def start_cpu_record(folder):
    """Start an empty CPU record for the runs of this bench in FOLDER."""
    record = pathlib.Path(folder) / "cpu_runs.txt"
    record.write_text("")
    os.environ[CPU_RECORD] = str(record)
    return record


def read_cpu_record(record):
    """Runs of a CPU record as (start, end, cpu seconds) tuples."""
    record = pathlib.Path(record)
    if not record.exists():
        raise SimulationError(f"no CPU record {record}")
    runs = []
    for number, line in enumerate(record.read_text().splitlines(), 1):
        words = line.split()
        try:
            begin, end, cpu = (float(word) for word in words[:3])
        except ValueError:
            raise SimulationError(f"{record}, line {number}: garbled") from None
        if len(words) != 4 or end < begin or cpu < 0:
            raise SimulationError(f"{record}, line {number}: garbled")
        runs.append((begin, end, cpu))
    return runs


def longest_chain(runs):
    """Largest CPU sum over runs that ran one after another, none overlapping.

    This is the serial part of a bench as it ran, which sets its wall time
    on a machine with a free core for every run.
    """
    runs = sorted(runs, key=lambda run: run[1])
    best = []
    for index, (begin, end, cpu) in enumerate(runs):
        before = [best[k] for k in range(index) if runs[k][1] <= begin]
        best.append(cpu + max(before, default=0.0))
    return max(best, default=0.0)


def cpu_figures(record):
    """CPU minutes of every run in RECORD and of its longest chain."""
    runs = read_cpu_record(record)
    if not runs:
        raise SimulationError(f"{record}: no run recorded")
    return sum(run[2] for run in runs) / 60, longest_chain(runs) / 60


def print_cpu(record):
    total, chain = cpu_figures(record)
    print(f"cpu_minutes = {total:.2f}")
    print(f"chain_cpu_minutes = {chain:.2f}")


def read_data(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.size == 0 or values.shape[1] != len(names):
        raise SimulationError(f"{path}: garbled or empty data")
    return {name: values[:, index] for index, name in enumerate(names)}


def raw_header(lines):
    """Vector count, point count and vector names of a raw file's header LINES."""
    count = points = None
    names = []
    for index, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":", 1)[1])
        elif line.strip() == "Variables:" and count is not None:
            names = [entry.split()[1] for entry in lines[index + 1:index + 1 + count]]
        elif line.startswith("Flags:") and "complex" in line:
            raise SimulationError("complex data in a raw file")
    return count, points, names


def read_raw_final(path):
    """Last point of an ASCII raw file, as vector name -> float."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = [line.strip() for line in lines].index("Values:")
    except ValueError:
        raise SimulationError(f"{path}: no values") from None
    count, points, names = raw_header(lines[:start])
    values = " ".join(lines[start + 1:]).split()
    if not count or not points or len(names) != count or len(values) != points * (count + 1):
        raise SimulationError(f"{path}: garbled raw file")
    try:
        final = [float(value) for value in values[-count:]]
        last = int(values[-count - 1])
    except ValueError as error:
        raise SimulationError(f"{path}: garbled value ({error})") from None
    if not all(np.isfinite(final)):
        raise SimulationError(f"{path}: non-finite value in the last point")
    if last != points - 1:
        raise SimulationError(f"{path}: points out of order")
    return dict(zip(names, final))


def free_node_voltages(vectors, driven):
    """Node name -> voltage of the v(...) VECTORS a restart can hold by .ic.

    The devices' inner nodes (with '#') and the nodes in DRIVEN, which
    sources of the deck drive, are left out; names compare in lower case.
    """
    state = {}
    for vector, value in vectors.items():
        if not (vector.startswith("v(") and vector.endswith(")")):
            continue
        node = vector[2:-1]
        if "#" in node or node.lower() in driven:
            continue
        state[node] = value
    return state


def measures(text):
    """Values of .meas results in a log, as name -> float."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=":
            try:
                found[parts[0].lower()] = float(parts[2])
            except ValueError:
                continue
    return found
