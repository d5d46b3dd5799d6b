import json
import re
import subprocess
from pathlib import Path

import pytest

from mouse_tuner import design, lna, netlist
from mouse_tuner.design import DesignError
from mouse_tuner.layout import lna_core

from layout_tools import LABEL, draw, gencells_by_name, klayout_python

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "frontend.toml"

@pytest.fixture(scope="module")
def point():
    return design.load(DESIGN)


@pytest.fixture(scope="module")
def tcl(point):
    return lna_core.lna_core_tcl(point)


# DEVICES

def test_devices_are_those_of_the_design_file(point, tcl):
    devices = gencells_by_name(tcl)
    assert sorted(devices) == ["m1", "m2", "mb", "rb"]
    lna_point = point.lna
    for name, fingers, width, length in (("m1", lna_point.m1_fingers, lna_point.m1_finger_width_um,
                                          lna_point.m1_length_um),
                                         ("m2", lna_point.m2_fingers, lna_point.m2_finger_width_um,
                                          lna_point.m2_length_um),
                                         ("mb", lna_point.mirror_fingers, lna_point.m1_finger_width_um,
                                          lna_point.m1_length_um)):
        device = devices[name]
        assert device["device"] == "sky130_fd_pr__nfet_01v8_lvt"
        assert (int(device["nf"]), float(device["w"]), float(device["l"])) == (fingers, width, length), name
        assert device["guard"] == "0"
    assert devices["rb"]["device"] == "sky130_fd_pr__res_high_po_0p35"
    # drawn in the generator's 10 nm steps
    assert float(devices["rb"]["l"]) == pytest.approx(point.tables["drawn"]["rb_length_um"], abs=0.005)


def test_m1_and_its_mirror_have_gates_contacted_at_both_ends_and_sit_in_one_row(tcl):
    devices = gencells_by_name(tcl)
    for name in ("m1", "mb"):
        assert (devices[name]["topc"], devices[name]["botc"]) == ("1", "1"), name
    assert devices["mb"]["y"] == devices["m1"]["y"]
    assert devices["mb"]["x"] < devices["m1"]["x"]
    assert devices["m2"]["y"] > devices["m1"]["y"]


def test_every_port_is_labelled_once_on_metal_inside_the_cell(tcl):
    width, height = (float(value) for value in re.search(r"The cell is (\S+)um by (\S+)um", tcl).groups())
    labels = LABEL.findall(tcl)
    assert [label[4] for label in labels] == list(netlist.LNA_CORE_PORTS)
    for *corners, net, metal in labels:
        assert metal in ("m1", "m2", "m3"), net
        left, bottom, right, top = (float(value) for value in corners)
        assert 0 <= left < right <= width and 0 <= bottom < top <= height, net


def test_rf_deg_and_lna_out_reach_the_cell_edge_on_metal2(tcl):
    width = float(re.search(r"The cell is (\S+)um", tcl).group(1))
    labels = {label[4]: label for label in LABEL.findall(tcl)}
    for net in ("RF_DEG", "LNA_OUT"):
        assert labels[net][5] == "m2"
        assert float(labels[net][2]) == pytest.approx(width), net


def test_committed_tcl_is_what_generate_writes(monkeypatch):
    monkeypatch.chdir(ROOT)
    point = design.load("design/frontend.toml")
    assert Path("layout/lna_core.tcl").read_text() == lna_core.lna_core_tcl(point)


# REFUSALS

@pytest.mark.parametrize("case, message", [
    ("lna_core_cex.toml", "Cex of 0.5 pF is not drawn by the lna_core layout yet"),
    ("lna_core_rb_width.toml", "rb: res_high_po is drawn 0.35, 0.69, 1.41 um wide, not 0.4 um"),
    ("lna_core_off_grid.toml", "finger width 5.005 um is not a whole multiple of 0.01 um"),
    ("lna_core_no_rb_length.toml", "rb_length_um is missing"),
])
def test_a_design_the_writer_cannot_draw_is_refused(case, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        lna_core.lna_core_tcl(design.load(CASES / case))


# MAGIC AND THE DRAWN GATE

@pytest.mark.magic
def test_magic_draws_the_cell_and_m1_gate_resistance_reads_back_as_the_sizer_has_it(tmp_path, point, tcl):
    gds = draw(tmp_path, "lna_core", tcl)

    box = [f"{value:g}" for value in lna_core.m1_box(point)]
    read = subprocess.run([klayout_python(), str(ROOT / "mouse_tuner" / "layout" / "gate.py"), str(gds), "--box", *box,
                           "--label", "RF_IN"],
                          capture_output=True, text=True, timeout=120, check=True)
    gate = json.loads(read.stdout)
    assert gate["fingers"] == point.lna.m1_fingers
    assert gate["ends_contacted"] == 2
    assert gate["finger_width_um"] == pytest.approx(point.lna.m1_finger_width_um)
    assert gate["rg_ohm"] == pytest.approx(lna.gate_resistance(point.lna), abs=0.01)


def test_make_layout_draws_every_cell():
    run = subprocess.run(["make", "-n", "-B", "layout"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    drawn = re.findall(r"magic .* layout/(\S+)\.tcl", run.stdout)
    assert sorted(drawn) == ["gilbert_quad", "lna_core", "reference"]
