import re
import shutil
import subprocess

import pytest

from bench.corner import corner_lines
from klorx.deck import ROOT, Setup
from klorx.term_replica import flip_code

FAULTS = ROOT / "tests" / "faults"
TARGET = re.compile(r"^\+\+\+ b/(\S+)", re.MULTILINE)

# Circuit faults, the cell that each patches and the devices whose netlist lines it changes
CIRCUIT = {
    "term_one_copy.patch": ("term_rep", {"XQ4", "XR21", "XQ5", "XR22", "XQ6", "XR23"}),
    "ctle_ce_units.patch": ("ctle", {"XC1"}),
    "cp_trim_sign.patch": ("cp_trim", {"XW4N", "XW4P"}),
    "cp_int_cap_size.patch": ("cp_int", {"XC1", "XC2"}),
}


def targets(patch):
    return TARGET.findall((FAULTS / patch).read_text())


def apply(patch, folder):
    with open(FAULTS / patch) as text:
        subprocess.run(["patch", "-s", "-p1", "-d", str(folder)], stdin=text, check=True)


def copy_for_netlist(tmp_path, name):
    """Makefile and schematics, enough for the Makefile's own netlist rule."""
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(ROOT / "Makefile", folder)
    shutil.copytree(ROOT / "xschem", folder / "xschem")
    return folder


def netlist(folder, cell):
    target = f"build/xschem/{cell}.spice"
    subprocess.run(["make", "-s", "-C", str(folder), target], check=True, capture_output=True)
    return (folder / target).read_text()


def devices(text):
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] not in "*.+":
            lines[words[0].upper()] = line
    return lines


# PATCHES
def test_circuit_patches_are_listed():
    circuit = {path.name for path in FAULTS.glob("*.patch")
               if any(target.startswith("xschem/") for target in targets(path.name))}
    assert circuit == set(CIRCUIT)


@pytest.mark.parametrize("patch", sorted(path.name for path in FAULTS.glob("*.patch")))
def test_patch_says_it_is_deliberate(patch):
    assert (FAULTS / patch).read_text().startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", sorted(CIRCUIT))
def test_patch_applies_to_the_tree(patch):
    cell, _ = CIRCUIT[patch]
    assert targets(patch) == [f"xschem/{cell}.sch"]
    with open(FAULTS / patch) as text:
        subprocess.run(["patch", "-s", "-p1", "--dry-run", "-d", str(ROOT)], stdin=text, check=True)


# NETLISTS
# xschem exits non-zero on a net left without a device, which stops the fault's build.
@pytest.mark.parametrize("patch", sorted(CIRCUIT))
def test_patched_cell_netlists(tmp_path, patch):
    cell, changed = CIRCUIT[patch]
    clean = devices(netlist(copy_for_netlist(tmp_path, "clean"), cell))
    faulty = copy_for_netlist(tmp_path, "faulty")
    apply(patch, faulty)
    patched = devices(netlist(faulty, cell))
    assert {name for name in clean.keys() | patched.keys() if clean.get(name) != patched.get(name)} == changed


# TERMINATION SEARCH
def test_one_copy_ends_the_search_at_code_zero(tmp_path):
    faulty = copy_for_netlist(tmp_path, "faulty")
    apply("term_one_copy.patch", faulty)
    replica = netlist(faulty, "term_rep")
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    assert any(path.stem == "term_cmp" for path in cells), "run make netlist first"
    text = [replica] + [path.read_text() for path in cells if path.stem != "term_rep"]
    cells_file = tmp_path / "cells.spice"
    cells_file.write_text("\n".join(text))
    header = tmp_path / "corner.spice"
    header.write_text(corner_lines("typ"))
    setup = Setup(tmp_path / "run", header, cells_file, 2.5, 1.2, "typ")
    assert flip_code(setup) == 0
