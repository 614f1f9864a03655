# ==============================================================================
# yosys.py   yosys runs on the logic's sources, read back as JSON
# ==============================================================================

import json
import os
import pathlib
import shutil
import subprocess
import tempfile


def netlist_json(sources, top, passes, error, needed=()):
    """yosys JSON netlist of TOP after read_slang of SOURCES and PASSES.

    ERROR is the exception class raised for a missing tool or file, or a
    failed run.  NEEDED lists further files that the passes read.
    """
    yosys = shutil.which("yosys")
    if yosys is None:
        raise error("yosys is not on PATH")
    sources = [pathlib.Path(source) for source in sources]
    if not sources:
        raise error("no logic sources")
    for path in [*sources, *map(pathlib.Path, needed)]:
        if not path.is_file():
            raise error(f"no file {path}")

    # abc hangs when TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        netlist = pathlib.Path(folder) / "netlist.json"
        script = f"read_slang {' '.join(str(path) for path in sources)} --top {top}{passes}; write_json {netlist}"
        result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                                timeout=300, env=environment)
        if result.returncode != 0 or not netlist.exists():
            raise error(f"yosys failed:\n{result.stdout}{result.stderr}")
        return json.loads(netlist.read_text())
