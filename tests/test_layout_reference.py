import dataclasses
import re
from pathlib import Path

import pytest

from mouse_tuner import design, layout, netlist, reference
from mouse_tuner.design import DesignError
from mouse_tuner.layout import reference as drawn_reference
from mouse_tuner.layout.geometry import RESISTOR_HEAD, RESISTOR_PAD, RESISTOR_SPACING

from layout_tools import LABEL, draw, gencells_by_name, read_gds

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DESIGN = ROOT / "design" / "frontend.toml"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
GRID_UM = 0.005

PAINT = re.compile(r"^box values (\S+)um (\S+)um (\S+)um (\S+)um\npaint (\S+)$", re.MULTILINE)


def paints(tcl, layer):
    return [tuple(float(value) for value in box) for *box, name in PAINT.findall(tcl) if name == layer]


def point(**changes):
    """The design file's point with some sizes of [reference] changed."""
    loaded = design.load(DESIGN)
    tables = dict(loaded.tables)
    tables["reference"] = {**tables["reference"], **changes}
    return dataclasses.replace(loaded, tables=tables)


def sizes(loaded):
    return loaded.tables["reference"]


def group(devices, prefix):
    return [device for name, device in devices.items() if re.fullmatch(rf"{prefix}(_\d+)?", name)]


def centroid(units):
    return sum(unit["x"] for unit in units) / len(units)


# DEVICES

def test_devices_are_those_of_the_design_file():
    table = sizes(design.load(DESIGN))
    devices = gencells_by_name(layout.reference_tcl(design.load(DESIGN)))

    mn1, mn2 = group(devices, "mn1"), group(devices, "mn2")
    nfet_dummies = group(devices, "dummy_n_(left|right)")
    assert len(mn1) == 1
    assert len(mn2) == table["k"]
    assert len(nfet_dummies) == 2
    for unit in mn1 + mn2 + nfet_dummies:
        assert unit["device"] == NFET
        assert float(unit["w"]) == pytest.approx(table["finger_width_um"])
        assert float(unit["l"]) == pytest.approx(table["n_length_um"])
        assert int(unit["nf"]) == table["unit_fingers"]
        assert unit["guard"] == "0"

    mp1, mp2 = group(devices, "mp1"), group(devices, "mp2")
    pfet_dummies = group(devices, "dummy_p_(left|right)")
    assert len(mp1) == len(mp2) == table["p_fingers"]
    assert len(pfet_dummies) == 2
    for unit in mp1 + mp2 + pfet_dummies:
        assert unit["device"] == PFET
        assert float(unit["w"]) == pytest.approx(table["p_finger_width_um"])
        assert float(unit["l"]) == pytest.approx(table["p_length_um"])
        assert unit["nf"] == "1"

    for name, device, field in (("msu", NFET, "msu"), ("msd", NFET, "pulldown"), ("msp", PFET, "pullup")):
        assert devices[name]["device"] == device
        assert float(devices[name]["w"]) == pytest.approx(table[f"{field}_width_um"])
        assert float(devices[name]["l"]) == pytest.approx(table[f"{field}_length_um"])
        assert devices[name]["nf"] == "1"

    resistor = "sky130_fd_pr__res_high_po_" + f"{table['rref_width_um']:.2f}".replace(".", "p")
    for name in ("rref", "dummy_r_left", "dummy_r_right"):
        assert devices[name]["device"] == resistor
        assert float(devices[name]["w"]) == pytest.approx(table["rref_width_um"])
        assert float(devices[name]["l"]) == pytest.approx(table["rref_length_um"])
        assert (devices[name]["nx"], devices[name]["snake"], devices[name]["dummy"]) == ("1", "0", "0")

    count, side = reference.mim_units(table["cap_side_um"])
    for name in ("cp", "cn"):
        assert devices[name]["device"] == MIM
        assert (int(devices[name]["nx"]), int(devices[name]["ny"])) == (count, count)
        assert float(devices[name]["w"]) == float(devices[name]["l"]) == pytest.approx(side)

    assert len(devices) == len(mn1 + mn2 + nfet_dummies + mp1 + mp2 + pfet_dummies) + 8


# RREF

def _schematic_rref(loaded):
    line = next(line for line in netlist.reference_spice(loaded).splitlines() if line.startswith("XRREF "))
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_rref_is_one_resistor_of_the_schematic_length():
    loaded = design.load(DESIGN)
    rref = gencells_by_name(layout.reference_tcl(loaded))["rref"]
    schematic = _schematic_rref(loaded)
    assert rref["nx"] == "1"
    assert rref["l"] == schematic["l"]
    assert rref["w"] == schematic["w"]


@pytest.mark.parametrize("length_um", [43.62, 20.005, 101.3, 5.0])
def test_rref_is_one_resistor_at_any_length(length_um):
    rref = gencells_by_name(layout.reference_tcl(point(rref_length_um=length_um)))["rref"]
    assert rref["nx"] == "1"
    drawn_nm, length_nm = round(float(rref["l"]) * 1000), round(length_um * 1000)
    assert drawn_nm % 10 == 0
    assert abs(drawn_nm - length_nm) <= 5  # the generator draws 10 nm steps


@pytest.mark.parametrize("width_um, length_um", [(1.41, 43.62), (0.35, 8.0), (1.41, 101.3)])
def test_rref_dummies_sit_either_side_of_it(width_um, length_um):
    devices = gencells_by_name(layout.reference_tcl(point(rref_width_um=width_um, rref_length_um=length_um)))
    rref, left, right = devices["rref"], devices["dummy_r_left"], devices["dummy_r_right"]
    pitch = width_um + RESISTOR_SPACING / 1000
    assert left["y"] == rref["y"] == right["y"]
    assert rref["x"] - left["x"] == pytest.approx(pitch)
    assert right["x"] - rref["x"] == pytest.approx(pitch)
    for dummy in (left, right):
        assert (dummy["w"], dummy["l"]) == (rref["w"], rref["l"])


def _touch(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def _joined(boxes, seed):
    """The boxes joined to seed by overlap or abutment, seed included."""
    net, rest = [seed], [box for box in boxes if box != seed]
    while True:
        joined = [box for box in rest if any(_touch(box, member) for member in net)]
        if not joined:
            return net
        net += joined
        rest = [box for box in rest if box not in joined]


def _pads(resistor):
    """The generator's metal1 over the bottom and the top end, in um."""
    inset, near, far = (value / 1000 for value in RESISTOR_PAD)
    left, right = resistor["x"] + inset, resistor["x"] + float(resistor["w"]) - inset
    bottom, top = resistor["y"], resistor["y"] + float(resistor["l"]) + 2 * RESISTOR_HEAD / 1000
    return (left, bottom + near, right, bottom + far), (left, top - far, right, top - near)


def test_rref_dummies_have_both_ends_on_vss():
    tcl = layout.reference_tcl(design.load(DESIGN))
    devices = gencells_by_name(tcl)
    pads = {name: _pads(devices[name]) for name in ("rref", "dummy_r_left", "dummy_r_right")}
    boxes = paints(tcl, "m1") + [pad for both in pads.values() for pad in both]
    ring_corner = next(box for box in boxes if box[0] <= 0.25 <= box[2] and box[1] <= 0.25 <= box[3])
    vss = _joined(boxes, ring_corner)

    for name in ("dummy_r_left", "dummy_r_right"):
        assert all(pad in vss for pad in pads[name]), name
    tail, top = pads["rref"]
    assert top in vss
    assert tail not in vss


# ARRANGEMENT

@pytest.mark.parametrize("k, p_fingers", [(4, 2), (6, 2), (8, 4)])
def test_units_are_in_common_centroid_with_dummies_at_both_ends(k, p_fingers):
    devices = gencells_by_name(layout.reference_tcl(point(k=k, p_fingers=p_fingers)))

    nfet_row = sorted(group(devices, "mn1") + group(devices, "mn2") + group(devices, "dummy_n_(left|right)"),
                      key=lambda unit: unit["x"])
    assert len({unit["y"] for unit in nfet_row}) == 1
    assert nfet_row[0] is devices["dummy_n_left"]
    assert nfet_row[-1] is devices["dummy_n_right"]
    assert devices["mn1"]["x"] == pytest.approx(centroid(group(devices, "mn2")), abs=GRID_UM / 2)
    assert devices["mn1"]["x"] == pytest.approx(centroid(nfet_row), abs=GRID_UM / 2)

    pfet_row = sorted(group(devices, "mp1") + group(devices, "mp2") + group(devices, "dummy_p_(left|right)"),
                      key=lambda unit: unit["x"])
    assert len({unit["y"] for unit in pfet_row}) == 1
    assert pfet_row[0] is devices["dummy_p_left"]
    assert pfet_row[-1] is devices["dummy_p_right"]
    assert centroid(group(devices, "mp1")) == pytest.approx(centroid(group(devices, "mp2")), abs=GRID_UM / 2)


def test_pfet_units_are_abba():
    assert drawn_reference.pfet_order(2) == ("dummy", "mp1", "mp2", "mp2", "mp1", "dummy")
    assert drawn_reference.nfet_order(4) == ("dummy", "mn2", "mn2", "mn1", "mn2", "mn2", "dummy")


@pytest.mark.parametrize("changes, message", [
    ({"k": 5}, "K = 5 can't be drawn in common centroid"),
    ({"p_fingers": 3}, "p_fingers = 3 can't be drawn in common centroid"),
])
def test_an_arrangement_without_a_common_centroid_is_refused(changes, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        layout.reference_tcl(point(**changes))


# CAPACITORS

def test_top_plates_reach_their_risers_through_via3():
    tcl = layout.reference_tcl(design.load(DESIGN))
    assert len(paints(tcl, "via3")) == 2  # one under each capacitor, on nbias and pbias
    assert "paint m4c" not in tcl  # not a layer of Magic's sky130 tech


# PORTS

def test_ports_are_labelled_on_metal_at_the_cell_edge():
    tcl = layout.reference_tcl(design.load(DESIGN))
    width, height = (float(value) for value in re.search(r"The cell is (\S+)um by (\S+)um", tcl).groups())
    labels = LABEL.findall(tcl)
    assert [label[4] for label in labels] == list(reference.PORTS)
    for *corners, net, metal in labels:
        assert metal in ("m1", "m2", "m3", "m4"), net
        left, bottom, right, top = (float(value) for value in corners)
        assert left == 0 or bottom == 0 or right == pytest.approx(width) or top == pytest.approx(height), net
        assert any(box[0] <= left and box[1] <= bottom and box[2] >= right and box[3] >= top
                   for box in paints(tcl, metal)), f"{net} is labelled where no {metal} is painted"


# START-UP

def _msu_gate_drop(tcl):
    """MSU's gate x and the metal3 that takes the gate down to its net."""
    msu = gencells_by_name(tcl)["msu"]
    gate_x = msu["x"] + 0.29 + float(msu["l"]) / 2
    drops = [box for box in paints(tcl, "m3") if (box[0] + box[2]) / 2 == pytest.approx(gate_x)
             and box[1] < msu["y"] < box[3]]
    assert len(drops) == 1
    return gate_x, drops[0]


def _via_at(tcl, x, y):
    return any((box[0] + box[2]) / 2 == pytest.approx(x) and (box[1] + box[3]) / 2 == pytest.approx(y)
               for box in paints(tcl, "m2c"))


def test_startup_gate_is_on_the_startup_net_with_msd_and_msp():
    assert reference.STARTUP_GATE == "startup"
    tcl = layout.reference_tcl(design.load(DESIGN))
    devices = gencells_by_name(tcl)
    gate_x, drop = _msu_gate_drop(tcl)
    track_y = drop[1]
    msd_drain_x = devices["msd"]["x"] + 0.145
    assert _via_at(tcl, msd_drain_x, track_y)
    assert any(box[0] <= min(gate_x, msd_drain_x) and box[2] >= max(gate_x, msd_drain_x)
               and box[1] < track_y < box[3] for box in paints(tcl, "m2"))
    assert track_y > 0.25  # above the guard ring's centre line


def test_startup_gate_follows_the_name_in_reference(monkeypatch):
    monkeypatch.setattr(reference, "STARTUP_GATE", "VSS")
    tcl = layout.reference_tcl(design.load(DESIGN))
    gate_x, drop = _msu_gate_drop(tcl)
    ring_y = 0.25  # the guard ring's bottom side, on VSS
    assert drop[1] == pytest.approx(ring_y)
    assert _via_at(tcl, gate_x, ring_y)


# LIMITS

def test_design_file_off_the_grid_is_refused():
    with pytest.raises(DesignError, match=re.escape("finger width 5.005 um is not a whole multiple of 0.01 um")):
        layout.reference_tcl(design.load(CASES / "reference_off_grid.toml"))


@pytest.mark.parametrize("changes, message", [
    ({"n_length_um": 1.005}, "MN1 and MN2: length 1.005 um"),
    ({"p_finger_width_um": 5.005}, "MP1 and MP2: finger width 5.005 um"),
    ({"msu_length_um": 0.505}, "MSU: length 0.505 um"),
    ({"pullup_width_um": 0.425}, "MSP: finger width 0.425 um"),
    ({"rref_width_um": 1.415}, "RREF: width 1.415 um"),
])
def test_size_off_the_grid_is_refused(changes, message):
    with pytest.raises(DesignError, match=re.escape(message)):
        layout.reference_tcl(point(**changes))


def test_design_file_without_the_reference_is_refused():
    loaded = design.load(DESIGN)
    tables = {name: table for name, table in loaded.tables.items() if name != "reference"}
    with pytest.raises(DesignError, match=re.escape("the [reference] table is missing")):
        layout.reference_tcl(dataclasses.replace(loaded, tables=tables))


# MAGIC

@pytest.mark.magic
def test_magic_writes_the_cell_with_its_devices_and_ports(tmp_path):
    tcl = layout.reference_tcl(design.load(DESIGN))
    cell = read_gds(draw(tmp_path, "reference", tcl))
    assert cell["top"] == ["reference"]
    assert cell["labels"] == sorted(reference.PORTS)
    assert cell["instances"] == len(gencells_by_name(tcl))
