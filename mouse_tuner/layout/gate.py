"""Gate resistance of one drawn device, from its fingers and poly contacts in the GDS."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

# The script runs under the Python that has KLayout, where mouse_tuner and its Jinja2 can't be
# imported, so the figures of mouse_tuner.lna are repeated here. tests/test_layout_gate.py
# holds the two in step.
SHEET_POLY_OHM = 48.2
CONTACT_POLY_OHM = 152.0

POLY = (66, 20)
DIFF = (65, 20)
LICON = (66, 44)
# local interconnect and metals with the cuts between them, bottom up, and the text layer of each
CONDUCTORS = ((67, 20), (68, 20), (69, 20), (70, 20), (71, 20))
CUTS = ((67, 44), (68, 44), (69, 44), (70, 44))
LABELS = {(67, 5): 0, (68, 5): 1, (69, 5): 2, (70, 5): 3, (71, 5): 4}


class GateError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    x_nm: int  # left edge of the gate
    width_nm: int
    length_nm: int
    above: int  # poly contacts
    below: int
    head_nm: int = 0  # poly from the diffusion to the nearest contact, the longest of its ends
    unreached: int = 0  # contacts that no metal joins to the gate's label


def gate_resistance(fingers, finger_width_um, length_um, contacts_per_end=1, ends=2):
    if ends == 2:
        return (SHEET_POLY_OHM * finger_width_um / (12 * length_um * fingers)
                + CONTACT_POLY_OHM / (2 * fingers * contacts_per_end))
    if ends == 1:
        return (SHEET_POLY_OHM * finger_width_um / (3 * length_um * fingers)
                + CONTACT_POLY_OHM / (fingers * contacts_per_end))
    raise ValueError(f"a finger is contacted at 1 or 2 ends, not {ends}")


def head_resistance(fingers, head_um, length_um, ends=2):
    """The poly between the diffusion and the contacts, which the formula above leaves out."""
    if ends not in (1, 2):
        raise ValueError(f"a finger is contacted at 1 or 2 ends, not {ends}")
    return SHEET_POLY_OHM * head_um / (length_um * fingers * ends)


def summary(fingers, dbu):
    """The device's figures, with the fewest contacts and ends of any finger, so Rg is an upper bound."""
    fingers = sorted(fingers, key=lambda finger: finger.x_nm)
    first = fingers[0]
    for finger in fingers[1:]:
        if (finger.width_nm, finger.length_nm) != (first.width_nm, first.length_nm):
            raise GateError(f"the finger at x = {finger.x_nm * dbu:g} um is {finger.width_nm * dbu:g} um by "
                            f"{finger.length_nm * dbu:g} um, and the one at x = {first.x_nm * dbu:g} um is "
                            f"{first.width_nm * dbu:g} um by {first.length_nm * dbu:g} um")
    for finger in fingers:
        if finger.above == 0 and finger.below == 0:
            raise GateError(f"the finger at x = {finger.x_nm * dbu:g} um has no poly contact at either end")
        if finger.unreached:
            raise GateError(f"the finger at x = {finger.x_nm * dbu:g} um has {finger.unreached} poly contacts that "
                            f"no metal joins to the gate's label, so they reach it only through poly")

    ends = min((finger.above > 0) + (finger.below > 0) for finger in fingers)
    counts = [count for finger in fingers for count in (finger.above, finger.below) if count > 0]
    width_um = round(first.width_nm * dbu, 6)
    length_um = round(first.length_nm * dbu, 6)
    head_um = round(max(finger.head_nm for finger in fingers) * dbu, 6)
    rg_ohm = gate_resistance(len(fingers), width_um, length_um, min(counts), ends)
    head_ohm = head_resistance(len(fingers), head_um, length_um, ends)
    return {
        "fingers": len(fingers),
        "finger_width_um": width_um,
        "length_um": length_um,
        "contacts_per_end": [min(counts), max(counts)],
        "ends_contacted": ends,
        "rg_ohm": round(rg_ohm, 4),
        "head_um": head_um,
        "head_ohm": round(head_ohm, 4),
        "rg_with_heads_ohm": round(rg_ohm + head_ohm, 4),
    }


def _metal_nets(layout, top, db):
    """Nets of local interconnect and metal alone, poly left out, on a flat copy of the cell."""
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(top.name)
    copy.copy_tree(top)
    copy.flatten(True)
    layout, top = flat, copy
    network = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    conductors = [network.make_layer(layout.layer(*layer), f"conductor{index}")
                  for index, layer in enumerate(CONDUCTORS)]
    cuts = [network.make_layer(layout.layer(*layer), f"cut{index}") for index, layer in enumerate(CUTS)]
    contacts = network.make_layer(layout.layer(*LICON), "licon")
    for index, conductor in enumerate(conductors):
        network.connect(conductor)
        if index < len(cuts):
            network.connect(conductor, cuts[index])
            network.connect(cuts[index], conductors[index + 1])
    network.connect(contacts, conductors[0])
    network.extract_netlist()
    return layout, top, network, conductors, contacts


def _label_net(layout, top, network, conductors, label, db):
    places = []
    for layer, level in LABELS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == label:
                places.append((level, shape.text_pos))
    if not places:
        raise GateError(f"the top cell has no label {label}")
    level, position = places[0]
    net = network.probe_net(conductors[level], db.DPoint(position.x * layout.dbu, position.y * layout.dbu))
    if net is None:
        raise GateError(f"the label {label} is on no metal")
    return net


def read_fingers(path, box_um, label=None):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GateError(f"{path} cannot be read as GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise GateError(f"{path} has {len(tops)} top cells, and the box needs exactly one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        shapes = db.Region(top.begin_shapes_rec(index))
        shapes.merge()
        return shapes

    poly = region(POLY)
    diff = region(DIFF)
    licon = region(LICON)

    # GATES IN THE BOX
    box = db.Region(db.DBox(*box_um).to_itype(layout.dbu))
    gates = (poly & diff).overlapping(box)
    if gates.is_empty():
        raise GateError(f"the box {' '.join(f'{value:g}' for value in box_um)} holds no gate "
                        f"(poly {POLY[0]}/{POLY[1]} over diffusion {DIFF[0]}/{DIFF[1]})")
    islands = diff.interacting(gates).count()
    if islands > 1:
        raise GateError(f"the box holds gates on {islands} separate diffusions, and it must hold one device")
    cut = gates.not_inside(box)
    if not cut.is_empty():
        edge = cut.bbox().to_dtype(layout.dbu)
        raise GateError(f"the box cuts the gate at {edge}, so it must be drawn around the whole device")

    # POLY CONTACTS
    # A licon counts for a finger when it sits on the same poly, off the diffusion, and within the
    # gate's own columns, so fingers joined by a poly strap keep their contacts apart.
    on_poly = licon.inside(poly).outside(diff)
    if label is not None:
        flat, flat_top, network, conductors, contacts = _metal_nets(layout, top, db)
        gate_net = _label_net(flat, flat_top, network, conductors, label, db)
    fingers = []
    for gate in gates.each():
        edge = gate.bbox()
        if not gate.is_box():
            raise GateError(f"the gate at {edge.to_dtype(layout.dbu)} is not a rectangle")
        strip = poly.interacting(db.Region(gate))
        above = below = unreached = 0
        heads = []
        for contact in on_poly.inside(strip).each():
            centre = contact.bbox().center()
            if not edge.left <= centre.x <= edge.right:
                continue
            if label is not None:
                net = network.probe_net(contacts, db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
                if net is None or net.cluster_id != gate_net.cluster_id:
                    unreached += 1
            if centre.y > edge.top:
                above += 1
                heads.append(("above", contact.bbox().bottom - edge.top))
            elif centre.y < edge.bottom:
                below += 1
                heads.append(("below", edge.bottom - contact.bbox().top))
        nearest = [min(gap for side, gap in heads if side == end) for end in ("above", "below")
                   if any(side == end for side, _ in heads)]
        fingers.append(Finger(edge.left, edge.height(), edge.width(), above, below, max(nearest, default=0),
                              unreached))
    return fingers, layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gate.py", description=__doc__)
    parser.add_argument("gds", metavar="GDS", type=Path)
    parser.add_argument("--box", metavar=("X0", "Y0", "X1", "Y1"), nargs=4, type=float, required=True,
                        help="the region around one device, in um in the top cell")
    parser.add_argument("--label", default=None,
                        help="the gate's port label; every poly contact must reach it through metal alone")
    arguments = parser.parse_args(argv)
    x0, y0, x1, y1 = arguments.box
    if x1 <= x0 or y1 <= y0:
        parser.error("--box needs X1 > X0 and Y1 > Y0")
    try:
        fingers, dbu = read_fingers(arguments.gds, arguments.box, arguments.label)
        figures = summary(fingers, dbu)
    except GateError as error:
        sys.exit(f"gate.py: {error}")
    print(json.dumps(figures, indent=2))


if __name__ == "__main__":
    main()
