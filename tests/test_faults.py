import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mouse_tuner import faults
from mouse_tuner.faults import FaultError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
CONFIG = ROOT / "signoff" / "frontend.toml"
PLANTED = faults.patches(CONFIG)


# PATCHES AGAINST THE SOURCES

PATCHED = {"quad_narrowed": "mouse_tuner/netlist.py", "mirror_halved": "mouse_tuner/netlist.py",
           "startup_removed": "mouse_tuner/reference.py"}


@pytest.mark.parametrize("patch", PLANTED, ids=[patch.stem for patch in PLANTED])
def test_fault_patch_applies_to_the_current_sources(patch):
    assert faults.check(patch, ROOT) == [PATCHED[patch.stem]]


def test_every_patch_in_the_folder_is_planted():
    assert sorted(PLANTED) == sorted(path.relative_to(ROOT) for path in (ROOT / "tests" / "faults").glob("*.patch"))
    assert [patch.stem for patch in PLANTED] == ["quad_narrowed", "mirror_halved", "startup_removed"]


def copy_of_sources(tmp_path):
    for name in ("mouse_tuner", "design", "tests/faults", "tests/cases", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def test_stale_patch_fails_with_the_file_it_no_longer_fits(tmp_path):
    root = copy_of_sources(tmp_path)
    with pytest.raises(FaultError, match=r"fault_stale.patch no longer applies to mouse_tuner/netlist.py"):
        faults.check("tests/cases/fault_stale.patch", root)
    assert (root / "mouse_tuner" / "netlist.py").read_text() == (ROOT / "mouse_tuner" / "netlist.py").read_text()


def test_patch_without_its_header_fails():
    with pytest.raises(FaultError, match="must say that it is a deliberate test bug"):
        faults.check("tests/cases/fault_no_header.patch", ROOT)


def test_missing_patch_fails():
    with pytest.raises(FaultError, match="can't read the patch"):
        faults.check("tests/faults/absent.patch", ROOT)


def test_fault_without_a_patch_fails():
    with pytest.raises(FaultError, match="fault 1 names no patch"):
        faults.patches(CASES / "fault_no_patch.toml")


def test_garbled_configuration_fails():
    with pytest.raises(FaultError, match="not valid TOML"):
        faults.patches(CASES / "overrides_garbled.toml")


# WHAT EACH PATCH PLANTS

def planted(tmp_path, name):
    root = copy_of_sources(tmp_path)
    subprocess.run(["patch", "-p1", "--batch", "-i", f"tests/faults/{name}.patch"], cwd=root, check=True,
                   capture_output=True)
    subprocess.run([sys.executable, "-m", "mouse_tuner.cli", "generate"], cwd=root, check=True, capture_output=True)
    return root


def line(text, name):
    found = [entry for entry in text.splitlines() if entry.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


def test_quad_narrowed_keeps_a_quarter_of_one_switch(tmp_path):
    root = planted(tmp_path, "quad_narrowed")
    cells = (root / "cells" / "gilbert_quad.spice").read_text()
    clean = (ROOT / "cells" / "gilbert_quad.spice").read_text()
    width = lambda text, name: float(re.search(r"W=(\S+)", line(text, name)).group(1))
    assert width(cells, "XM5") == pytest.approx(width(clean, "XM5") / 4)
    assert [width(cells, name) for name in ("XM6", "XM7", "XM8")] == [width(clean, "XM5")] * 3
    tcl = (root / "layout" / "gilbert_quad.tcl").read_text()
    assert re.findall(r"gencell \S+ m5_\d .* nf (\d+)", tcl) == ["1", "1"]
    assert set(re.findall(r"gencell \S+ m6_\d .* nf (\d+)", tcl)) == {"4"}


def test_mirror_halved_doubles_the_mirror_device(tmp_path):
    root = planted(tmp_path, "mirror_halved")
    cells = (root / "cells" / "lna_core.spice").read_text()
    clean = (ROOT / "cells" / "lna_core.spice").read_text()
    fingers = lambda text: int(re.search(r" nf=(\d+)", line(text, "XMB")).group(1))
    assert fingers(cells) == 2 * fingers(clean)
    assert line(cells, "XM1") == line(clean, "XM1")
    drawn = lambda text, name: int(re.search(rf"gencell \S+ {name} .* nf (\d+)", text).group(1))
    tcl = (root / "layout" / "lna_core.tcl").read_text()
    clean_tcl = (ROOT / "layout" / "lna_core.tcl").read_text()
    assert drawn(tcl, "mb") == 2 * drawn(clean_tcl, "mb") == fingers(cells)
    assert drawn(tcl, "m1") == drawn(clean_tcl, "m1")


def test_startup_removed_ties_the_start_up_gate_to_vss(tmp_path):
    root = planted(tmp_path, "startup_removed")
    cells = (root / "cells" / "reference.spice").read_text()
    clean = (ROOT / "cells" / "reference.spice").read_text()
    assert line(cells, "XMSU").split()[1:4] == ["pbias", "VSS", "VSS"]
    assert line(clean, "XMSU").split()[2] == "startup"
    changed = [pair for pair in zip(cells.splitlines(), clean.splitlines()) if pair[0] != pair[1]]
    assert len(cells.splitlines()) == len(clean.splitlines()) and len(changed) == 1
    # where the gate goes is held by tests/test_layout_reference.py; here the layout must change
    assert (root / "layout" / "reference.tcl").read_text() != (ROOT / "layout" / "reference.tcl").read_text()


def test_startup_removed_changes_only_the_shared_gate_name():
    text = (ROOT / "tests" / "faults" / "startup_removed.patch").read_text()
    changes = [entry for entry in text.splitlines() if entry[:1] in ("+", "-") and entry[:3] not in ("+++", "---")]
    assert changes == ['-STARTUP_GATE = "startup"  # MSU\'s gate, in the schematic and the layout',
                       '+STARTUP_GATE = "VSS"  # deliberate test bug']
