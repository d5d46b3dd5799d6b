import json
import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from mouse_tuner import lna
from mouse_tuner.layout import gate

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "mouse_tuner" / "layout" / "gate.py"
OFFSET_UM = (10.0, 20.0)  # where the top cell places the device

# A device in its own cell, placed in the top cell at OFFSET_UM. Fingers of poly cross one
# diffusion vertically, on a 0.64 um pitch, with stacks of 0.17 um licon above and below. Each
# finger has its own strip of diffusion that ends halfway to the next poly, so fingers of
# different widths still make rectangular gates.
DRAW = """
import json, sys
import klayout.db as db

gds, fingers = sys.argv[1], json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
device = layout.create_cell("device")
poly, diff, licon = layout.layer(66, 20), layout.layer(65, 20), layout.layer(66, 44)

def box(layer, x0, y0, x1, y1):
    device.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

for index, finger in enumerate(fingers):
    x = 0.29 + 0.64 * index
    width, length = finger["width"], finger["length"]
    gap = 0.64 - length
    box(diff, x - gap / 2, 0, x + length + gap / 2, width)
    middle = x + length / 2
    above = [width + 0.19 + 0.34 * step for step in range(finger["above"])]
    below = [-0.36 - 0.34 * step for step in range(finger["below"])]
    for y in above + below:
        box(licon, middle - 0.085, y, middle + 0.085, y + 0.17)
    box(poly, x, min(below, default=0) - 0.13, x + length, max(above, default=width) + 0.3)

top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(10.0, 20.0))))
layout.write(gds)
"""


def finger(width=2.5, length=0.5, above=1, below=1):
    return {"width": width, "length": length, "above": above, "below": below}


@pytest.fixture(scope="module")
def reader():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    assert Path(python).is_file(), f"{python} (the Python with KLayout's module) is missing"
    check = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=60)
    assert check.returncode == 0, f"{python} has no klayout module: {check.stderr}"
    return python


def draw(reader, path, fingers):
    subprocess.run([reader, "-c", DRAW, str(path), json.dumps(fingers)], capture_output=True, text=True,
                   timeout=60, check=True)
    return path


def measure(reader, gds, box):
    return subprocess.run([reader, str(SCRIPT), str(gds), "--box", *(f"{value:g}" for value in box)],
                          capture_output=True, text=True, timeout=60)


def around(fingers):
    x, y = OFFSET_UM
    return (x - 0.1, y - 2.0, x + 0.64 * len(fingers) + 1.0, y + max(f["width"] for f in fingers) + 2.0)


# FORMULA

def test_formula_against_a_hand_calculation():
    # 48.2*5/(12*0.35*40) = 1.434 ohm along the poly and 152/80 = 1.900 ohm in the contacts,
    # 3.334 ohm in all, so the tolerance is that of the rounded hand figures
    assert gate.gate_resistance(40, 5.0, 0.35, contacts_per_end=1, ends=2) == pytest.approx(3.334, abs=1e-3)


def test_formula_matches_the_sizer():
    assert gate.SHEET_POLY_OHM == lna.SHEET_POLY_OHM
    assert gate.CONTACT_POLY_OHM == lna.CONTACT_POLY_OHM
    point = SimpleNamespace(m1_fingers=40, m1_finger_width_um=5.0, m1_length_um=0.35)
    assert gate.gate_resistance(40, 5.0, 0.35) == pytest.approx(lna.gate_resistance(point), rel=1e-12)


def test_one_end_against_both_ends():
    along = gate.SHEET_POLY_OHM * 5.0 / (12 * 0.35 * 40)
    contacts = gate.CONTACT_POLY_OHM / (2 * 40 * 2)
    assert gate.gate_resistance(40, 5.0, 0.35, 2, ends=2) == pytest.approx(along + contacts)
    assert gate.gate_resistance(40, 5.0, 0.35, 2, ends=1) == pytest.approx(4 * along + 2 * contacts)
    with pytest.raises(ValueError):
        gate.gate_resistance(40, 5.0, 0.35, 1, ends=3)


# DRAWN DEVICES

@pytest.mark.parametrize("below, ends", [(2, 2), (0, 1)], ids=["both_ends", "top_only"])
def test_drawn_device_reads_back_exactly(reader, tmp_path, below, ends):
    fingers = [finger(above=2, below=below)] * 4
    gds = draw(reader, tmp_path / "device.gds", fingers)

    run = measure(reader, gds, around(fingers))
    assert run.returncode == 0, run.stderr
    assert json.loads(run.stdout) == {
        "fingers": 4,
        "finger_width_um": 2.5,
        "length_um": 0.5,
        "contacts_per_end": [2, 2],
        "ends_contacted": ends,
        "rg_ohm": round(gate.gate_resistance(4, 2.5, 0.5, 2, ends), 4),
        "head_um": 0.19,
        "head_ohm": round(gate.head_resistance(4, 0.19, 0.5, ends), 4),
        "rg_with_heads_ohm": round(gate.gate_resistance(4, 2.5, 0.5, 2, ends) + gate.head_resistance(4, 0.19, 0.5, ends),
                                   4),
    }


def test_head_resistance_against_a_hand_calculation():
    # 48.2*0.19/(0.5*4*2) = 2.290 ohm for 0.19 um of poly at each end of four fingers
    assert gate.head_resistance(4, 0.19, 0.5, ends=2) == pytest.approx(2.2895, abs=1e-4)
    assert gate.head_resistance(4, 0.19, 0.5, ends=1) == pytest.approx(2 * 2.2895, abs=1e-4)
    with pytest.raises(ValueError):
        gate.head_resistance(4, 0.19, 0.5, ends=0)


@pytest.mark.parametrize("fingers", [[finger(width=2.0), finger(width=3.0)], [finger(width=3.0), finger(width=2.0)],
                                     [finger(length=0.5), finger(length=0.35)]],
                         ids=["narrow_first", "wide_first", "unequal_length"])
def test_unequal_fingers_fail(reader, tmp_path, fingers):
    gds = draw(reader, tmp_path / "device.gds", fingers)
    run = measure(reader, gds, around(fingers))
    assert run.returncode != 0
    assert "the finger at x =" in run.stderr


def test_finger_without_contact_fails(reader, tmp_path):
    fingers = [finger(), finger(above=0, below=0), finger(), finger()]
    gds = draw(reader, tmp_path / "device.gds", fingers)
    run = measure(reader, gds, around(fingers))
    assert run.returncode != 0
    assert "no poly contact" in run.stderr


def test_box_without_gate_fails(reader, tmp_path):
    gds = draw(reader, tmp_path / "device.gds", [finger()] * 4)
    run = measure(reader, gds, (0.0, 0.0, 5.0, 5.0))
    assert run.returncode != 0
    assert "holds no gate" in run.stderr


# UNREADABLE FILES

def test_missing_gds_fails(reader, tmp_path):
    run = measure(reader, tmp_path / "absent.gds", around([finger()]))
    assert run.returncode != 0
    assert "does not exist" in run.stderr


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_garbled_gds_fails(reader, tmp_path, kind):
    gds = tmp_path / "garbled.gds"
    if kind == "text":
        gds.write_text("this is not a stream file\n" * 20)
    else:
        whole = draw(reader, tmp_path / "device.gds", [finger()] * 4).read_bytes()
        gds.write_bytes(whole[: len(whole) // 2])
    run = measure(reader, gds, around([finger()] * 4))
    assert run.returncode != 0
    assert "cannot be read as GDS" in run.stderr


# CONTACTS REACHED THROUGH METAL

# Two fingers with a contact at each end, li straps over each row of contacts, a label G on the
# upper strap, and an li bar at the side that joins the lower strap to it when asked.
STRAPPED = """
import sys
import klayout.db as db

gds, joined = sys.argv[1], sys.argv[2] == "joined"
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
poly, diff, licon, li = (layout.layer(*pair) for pair in ((66, 20), (65, 20), (66, 44), (67, 20)))

def box(layer, x0, y0, x1, y1):
    top.shapes(layer).insert(db.DBox(x0, y0, x1, y1))

box(diff, 0, 0, 1.28, 2.5)
for x in (0.29, 0.93):
    box(poly, x, -0.6, x + 0.35, 3.1)
    for y in (-0.45, 2.78):
        box(licon, x + 0.09, y, x + 0.26, y + 0.17)
box(li, 0.2, 2.7, 1.4, 3.05)
box(li, 0.2, -0.53, 1.4, -0.18)
if joined:
    box(li, 1.4, -0.53, 1.75, 3.05)
top.shapes(layout.layer(67, 5)).insert(db.Text("G", db.Trans(db.Point(800, 2900))))
layout.write(gds)
"""


@pytest.mark.parametrize("joined", [True, False], ids=["joined", "through_poly"])
def test_every_contact_must_reach_the_gate_label_through_metal(reader, tmp_path, joined):
    gds = tmp_path / "strapped.gds"
    subprocess.run([reader, "-c", STRAPPED, str(gds), "joined" if joined else "apart"], capture_output=True,
                   text=True, timeout=60, check=True)
    run = subprocess.run([reader, str(SCRIPT), str(gds), "--box", "-0.5", "-1", "2", "3.5", "--label", "G"],
                         capture_output=True, text=True, timeout=60)
    if joined:
        assert run.returncode == 0, run.stderr
        assert json.loads(run.stdout)["ends_contacted"] == 2
    else:
        assert run.returncode != 0
        assert "reach it only through poly" in run.stderr


def test_a_label_that_is_not_there_fails(reader, tmp_path):
    gds = tmp_path / "strapped.gds"
    subprocess.run([reader, "-c", STRAPPED, str(gds), "joined"], capture_output=True, text=True, timeout=60,
                   check=True)
    run = subprocess.run([reader, str(SCRIPT), str(gds), "--box", "-0.5", "-1", "2", "3.5", "--label", "RF_IN"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "no label RF_IN" in run.stderr
