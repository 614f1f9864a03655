# ==============================================================================
# test_fault_patches.py   The planted faults apply to the drawn sources
# ==============================================================================
# A planted fault is a patch that signoff applies to a copy of the project.
# Once a schematic is redrawn, a patch written against the old drawing no
# longer applies, and the fault is lost. These tests apply each patch to a
# copy of the files it touches and, for the schematic faults, netlist the
# patched cell and check that the change is the one the patch's text states.

import importlib.util
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

spec = importlib.util.spec_from_file_location("netlist", ROOT / "scripts" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

# Patch name, cell, netlist line before and after the patch
SCHEMATIC_FAULTS = [
    ("divider_select_swapped", "divider",
     ["Xlatch_b sel1 sen sen_b b vdd vss divider_latch"],
     ["Xlatch_b sel0 sen sen_b b vdd vss divider_latch"]),
    ("bias_pump_mirror_half", "bias",
     ["N6 ibias gate vdd vdd pmos_lvt nfin=64 l=1u"],
     ["N6 ibias gate vdd vdd pmos_lvt nfin=32 l=1u"]),
]


def touched_files(patch_text):
    return [line[len("+++ b/"):].split("\t")[0]
            for line in patch_text.splitlines() if line.startswith("+++ b/")]


def apply_to_copy(patch, workdir):
    """Copy the files the patch touches into workdir and apply it there."""
    files = touched_files(patch.read_text())
    if not files:
        raise ValueError(f"{patch.name} touches no file")
    for name in files:
        target = workdir / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")
    return files


def cell_lines(schematic, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    return [line for line in netlist.xschem_netlist(schematic, workdir).splitlines()
            if not line.startswith("*")]


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda p: p.stem)
def test_patch_applies(patch, tmp_path):
    assert patch.read_text().startswith("Deliberate test bug")
    assert apply_to_copy(patch, tmp_path)


def test_every_schematic_fault_is_listed():
    patched = {p.stem for p in FAULTS.glob("*.patch")
               if any(name.endswith(".sch") for name in touched_files(p.read_text()))}
    assert patched == {name for name, *_ in SCHEMATIC_FAULTS}


@pytest.mark.parametrize("name,cell,before,after", SCHEMATIC_FAULTS,
                         ids=[case[0] for case in SCHEMATIC_FAULTS])
def test_patched_netlist_changes_as_stated(name, cell, before, after, tmp_path):
    clean = cell_lines(ROOT / "xschem" / f"{cell}.sch", tmp_path / "clean")
    apply_to_copy(FAULTS / f"{name}.patch", tmp_path)
    patched = cell_lines(tmp_path / "xschem" / f"{cell}.sch", tmp_path / "patched")
    for line in before:
        assert any(l.startswith(line) for l in clean), line
        assert not any(l.startswith(line) for l in patched), line
    for line in after:
        assert any(l.startswith(line) for l in patched), line
    # Nothing else of the cell moves
    assert len([l for l in clean if l not in patched]) == len(before)


def test_stale_patch_fails(tmp_path):
    # A patch whose context is not in the drawing must not apply
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug, stale context.\n\n"
                     "--- a/xschem/bias.sch\n+++ b/xschem/bias.sch\n"
                     "@@ -1,1 +1,1 @@\n-C {pfet.sym} 0 0 0 0 {name=N99 nfin=64}\n"
                     "+C {pfet.sym} 0 0 0 0 {name=N99 nfin=32}\n")
    with pytest.raises(RuntimeError):
        apply_to_copy(stale, tmp_path / "work")


def test_patch_without_file_fails(tmp_path):
    empty = tmp_path / "empty.patch"
    empty.write_text("Deliberate test bug with no hunk.\n")
    with pytest.raises(ValueError):
        apply_to_copy(empty, tmp_path / "work")
