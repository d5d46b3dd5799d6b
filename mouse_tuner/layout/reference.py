"""The bias reference: nfet and pfet pairs in common centroid, RREF between dummies, two MIM arrays and the start-up."""

from .. import decks, reference, tables
from ..design import DesignError
from .geometry import (CONTACT_METAL_HALF, GRID_NM, NWELL_SURROUND, PAD2, RESISTOR_SPACING, RING_CLEARANCE,
                       RING_WIDTH, SIZE_STEP_NM, STRAP_HALF, STRIP_OVERLAP, TRACK, TRACK_PITCH, Drawing, MimArray,
                       Nfet, Pfet, Placement, ResistorArray, drawn_size, nm, resistor_length, um)

NFET = tables.KIT_PREFIX + reference.NFET
PFET = tables.KIT_PREFIX + reference.PFET
STARTUP = "startup"          # drains of MSP and MSD

UNIT_GAP = 700               # diffusion to diffusion in a row
FIRST_TRACK = 700            # diffusion edge to the nearest track
TRACK_TO_RING = 700          # outermost track to the ring's centre line
RESISTOR_GAP = 2000          # RREF's dummies to the capacitors, the nfet row's diffusion or the n-well
STARTUP_GAP = 1500           # nfet row to MSD, MSD to MSU
MSP_GAP = 1000               # pfet row to MSP
WELL_GAP = 1500              # nfet diffusion to the n-ring's centre line
DROP_RISE = 300              # diffusion edge to the via over a gate pad
MIM_GAP = 2000               # metal3 to metal3 between the two capacitors
MIM_CLEARANCE = 1000         # n-ring to the metal4 bars below the capacitors
BAR = 800                    # metal4 that joins the top plates
BAR_GAP = 400                # bottom plate strips to the bar
MIM_METAL3_GAP = 1500        # a riser to a bottom plate, for capm.2b (1.2 um) and capm.11 (1.34 um to the top plate)
RING_GAP = 1000              # outermost shape to the ring's inner edge
PORT_INSET = 1000            # bottom plate port from its capacitor's side


def _sizes(design):
    table = (design.tables or {}).get("reference")
    if not isinstance(table, dict):
        raise DesignError(f"{design.path}: the [reference] table is missing, so the reference can't be drawn")
    try:
        return reference.Reference(**table)
    except (TypeError, reference.ModelError) as error:
        raise DesignError(f"{design.path} [reference]: {error}") from None


def _fet_size(name, width_um, length_um):
    return drawn_size(name, "finger width", width_um), drawn_size(name, "length", length_um)


# ARRANGEMENT

def nfet_order(k):
    """MN2 split evenly either side of MN1, with a dummy at each end."""
    if k % 2:
        raise DesignError(f"K = {k} can't be drawn in common centroid: MN2 needs as many units on either side "
                          f"of MN1")
    return ("dummy",) + ("mn2",) * (k // 2) + ("mn1",) + ("mn2",) * (k // 2) + ("dummy",)


def pfet_order(fingers):
    """MP1 and MP2 one finger a unit, ABBA and mirrored about the centre, with a dummy at each end."""
    if fingers % 2:
        raise DesignError(f"p_fingers = {fingers} can't be drawn in common centroid: MP1 and MP2 need an even "
                          f"number of one-finger units each")
    half = tuple("mp1" if index % 4 in (0, 3) else "mp2" for index in range(fingers))
    return ("dummy",) + half + half[::-1] + ("dummy",)


def _names(order, dummy_prefix):
    counts = {}
    names = []
    for position, device in enumerate(order):
        if device == "dummy":
            names.append(f"{dummy_prefix}_{'left' if position == 0 else 'right'}")
        else:
            counts[device] = counts.get(device, 0) + 1
            names.append(f"{device}_{counts[device]}")
    if counts.get("mn1") == 1:
        names[order.index("mn1")] = "mn1"
    return names


def _rref_size(sizes):
    """RREF's width and length in nm."""
    width = drawn_size("RREF", "width", sizes.rref_width_um)
    length = resistor_length("RREF", sizes.rref_length_um)
    return width, length


# DRAWING

class _Cell:
    """The drawing, with the tracks of each band and the way a terminal reaches its net."""

    def __init__(self):
        self.drawing = Drawing()
        self.low_tracks = {}         # below the nfet row
        self.well_tracks = {}        # below the pfet row, inside the n-ring
        self.points = {}             # (band, net): x of every connection

    def down(self, band, net, x, top, ring_y):
        """Metal1 from top down to the net's track with a via, or to the ring."""
        tracks = self.low_tracks if band == "low" else self.well_tracks
        rail = "VSS" if band == "low" else "VDD"
        if net == rail:
            self.drawing.box("m1", x - CONTACT_METAL_HALF, ring_y, x + CONTACT_METAL_HALF, top)
            return
        y = tracks[net]
        self.drawing.box("m1", x - CONTACT_METAL_HALF, y, x + CONTACT_METAL_HALF, top)
        self.drawing.via1(x, y)
        self.points.setdefault((band, net), []).append(x)

    def drop(self, band, net, x, y, ring_y):
        """A gate pad at (x, y) down on metal3 to the net's track, or to the ring."""
        tracks = self.low_tracks if band == "low" else self.well_tracks
        rail = "VSS" if band == "low" else "VDD"
        if net != rail and net not in tracks:
            raise DesignError(f"a gate on {net} can't be drawn: that net has no track")
        self.drawing.via1(x, y)
        self.drawing.via2(x, y)
        low = ring_y if net == rail else tracks[net]
        self.drawing.box("m3", x - TRACK // 2, low, x + TRACK // 2, y)
        self.drawing.via2(x, low)
        if net == rail:
            self.drawing.via1(x, low)
        else:
            self.points.setdefault((band, net), []).append(x)

    def tracks(self, band):
        tracks = self.low_tracks if band == "low" else self.well_tracks
        for net, y in tracks.items():
            xs = self.points.get((band, net), [])
            if xs:
                self.drawing.box("m2", min(xs) - TRACK // 2, y - TRACK // 2, max(xs) + TRACK // 2, y + TRACK // 2)


def _drop_y(unit):
    return max(unit.top + DROP_RISE, unit.top_gate_y)


def _strap(drawing, units, y):
    left = units[0].gate_span()[0]
    right = units[-1].gate_span()[1]
    drawing.box("m1", left, y - STRAP_HALF, right, y + STRAP_HALF)


def _dummy_gate(drawing, unit, outward_left, gate_y):
    """The dummy's gate pads joined to its outermost source or drain strip."""
    _strap(drawing, [unit], gate_y)
    if outward_left:
        x = unit.contact_x(0)
        pad = unit.gate_span()[0]
        drawing.box("m1", x - CONTACT_METAL_HALF, gate_y - STRAP_HALF, pad + 2 * STRAP_HALF, gate_y + STRAP_HALF)
    else:
        x = unit.contact_x(unit.fingers)
        pad = unit.gate_span()[1]
        drawing.box("m1", pad - 2 * STRAP_HALF, gate_y - STRAP_HALF, x + CONTACT_METAL_HALF, gate_y + STRAP_HALF)
    drawing.box("m1", x - CONTACT_METAL_HALF, unit.top - STRIP_OVERLAP, x + CONTACT_METAL_HALF, gate_y + STRAP_HALF)


def _draw(design):
    sizes = _sizes(design)
    startup_gate = reference.STARTUP_GATE
    width, length = _fet_size("MN1 and MN2", sizes.finger_width_um, sizes.n_length_um)
    p_width, p_length = _fet_size("MP1 and MP2", sizes.p_finger_width_um, sizes.p_length_um)
    startup_sizes = {name: _fet_size(name.upper(), getattr(sizes, f"{field}_width_um"),
                                     getattr(sizes, f"{field}_length_um"))
                     for name, field in (("msu", "msu"), ("msp", "pullup"), ("msd", "pulldown"))}
    rref_width, rref_length = _rref_size(sizes)
    mim_count, mim_side_um = reference.mim_units(sizes.cap_side_um)
    mim_side = drawn_size("CP and CN", "unit side", mim_side_um)

    cell = _Cell()
    drawing = cell.drawing

    # NFET ROW
    order = nfet_order(sizes.k)
    names = _names(order, "dummy_n")
    nfets = []
    left = 0
    for name in names:
        unit = Nfet(name, NFET, sizes.unit_fingers, width, length, left, 0)
        nfets.append(unit)
        left = unit.right + UNIT_GAP
    mn1 = nfets[order.index("mn1")]
    centre = (mn1.left + mn1.right) // 2
    connections = {"mn1": ("nbias", "VSS"), "mn2": ("pbias", "tail")}  # drain and source, every gate on nbias

    msd = Nfet("msd", NFET, 1, *startup_sizes["msd"], nfets[-1].right + STARTUP_GAP, 0)
    msu = Nfet("msu", NFET, 1, *startup_sizes["msu"], msd.right + STARTUP_GAP, 0)
    row_top = max(unit.top for unit in nfets + [msd, msu])

    # PFET ROW
    p_order = pfet_order(sizes.p_fingers)
    p_names = _names(p_order, "dummy_p")
    unit_width = Pfet("", PFET, 1, p_width, p_length, 0, 0).right
    row_width = len(p_order) * unit_width + (len(p_order) - 1) * UNIT_GAP
    well_bottom = row_top + WELL_GAP
    well_tracks = (STARTUP, "nbias", "pbias")  # from the n-ring up
    p_bottom = well_bottom + len(well_tracks) * TRACK_PITCH + FIRST_TRACK
    left = (centre - row_width // 2) // GRID_NM * GRID_NM
    pfets = []
    for name in p_names:
        unit = Pfet(name, PFET, 1, p_width, p_length, left, p_bottom)
        pfets.append(unit)
        left = unit.right + UNIT_GAP
    msp = Pfet("msp", PFET, 1, *startup_sizes["msp"], pfets[-1].right + MSP_GAP, p_bottom)
    well_top = max(unit.top for unit in pfets + [msp]) + RING_CLEARANCE + RING_WIDTH // 2
    well_left = pfets[0].left - RING_CLEARANCE - RING_WIDTH // 2
    well_right = msp.right + RING_CLEARANCE + RING_WIDTH // 2

    # TRACKS
    for index, net in enumerate(("tail", "pbias", "nbias", STARTUP)):  # nearest the row first
        cell.low_tracks[net] = -FIRST_TRACK - index * TRACK_PITCH
    ring_bottom = min(cell.low_tracks.values()) - TRACK_TO_RING
    for index, net in enumerate(well_tracks):
        cell.well_tracks[net] = well_bottom + (index + 1) * TRACK_PITCH

    # RISERS
    nbias_x = mn1.gate_x(mn1.fingers // 2)
    p_gates = [unit.gate_x(0) for unit in pfets[1:-1] if unit.gate_x(0) >= nbias_x + TRACK_PITCH]
    if not p_gates:
        raise DesignError("the pfet row is too narrow to take the pbias riser beside the nbias riser")
    pbias_x = p_gates[0]
    startup_x = msp.contact_x(1)

    drawing.section("nfet row")
    gate_y = nfets[0].top_gate_y
    _strap(drawing, nfets[1:-1], gate_y)
    for unit, device in zip(nfets[1:-1], order[1:-1]):
        drain, source = connections[device]
        for column in range(unit.fingers + 1):
            net = drain if column % 2 == 0 else source
            cell.down("low", net, unit.contact_x(column), unit.bottom + STRIP_OVERLAP, ring_bottom)
    for unit, outward_left in ((nfets[0], True), (nfets[-1], False)):
        _dummy_gate(drawing, unit, outward_left, gate_y)
        for column in range(unit.fingers + 1):
            cell.down("low", "VSS", unit.contact_x(column), unit.bottom + STRIP_OVERLAP, ring_bottom)

    drawing.section("start-up nfets")
    for unit, drain, gate in ((msd, STARTUP, "nbias"), (msu, "pbias", startup_gate)):
        cell.down("low", drain, unit.contact_x(0), unit.bottom + STRIP_OVERLAP, ring_bottom)
        cell.down("low", "VSS", unit.contact_x(1), unit.bottom + STRIP_OVERLAP, ring_bottom)
        cell.drop("low", gate, unit.gate_x(0), _drop_y(unit), ring_bottom)

    drawing.section("pfet row")
    p_gate_y = pfets[0].top_gate_y
    _strap(drawing, pfets[1:-1], p_gate_y)
    p_connections = {"mp1": "nbias", "mp2": "pbias"}
    for unit, device in zip(pfets[1:-1], p_order[1:-1]):
        cell.down("well", "VDD", unit.contact_x(0), unit.bottom + STRIP_OVERLAP, well_bottom)
        cell.down("well", p_connections[device], unit.contact_x(1), unit.bottom + STRIP_OVERLAP, well_bottom)
    for unit, outward_left in ((pfets[0], True), (pfets[-1], False)):
        _dummy_gate(drawing, unit, outward_left, p_gate_y)
        for column in range(unit.fingers + 1):
            cell.down("well", "VDD", unit.contact_x(column), unit.bottom + STRIP_OVERLAP, well_bottom)

    drawing.section("msp")
    cell.down("well", "VDD", msp.contact_x(0), msp.bottom + STRIP_OVERLAP, well_bottom)
    cell.down("well", STARTUP, msp.contact_x(1), msp.bottom + STRIP_OVERLAP, well_bottom)
    cell.drop("well", "nbias", msp.gate_x(0), _drop_y(msp), well_bottom)

    # CAPACITORS
    bar_bottom = well_top + RING_WIDTH // 2 + RING_CLEARANCE + MIM_CLEARANCE
    bar_top = bar_bottom + BAR
    middle = (nbias_x + pbias_x) // (2 * GRID_NM) * GRID_NM
    cn = MimArray("cn", mim_count, mim_count, mim_side, 0, 0)
    cp = MimArray("cp", mim_count, mim_count, mim_side, middle + MIM_GAP // 2, 0)
    cn.left = middle - MIM_GAP // 2 - cn.width
    riser_top = (bar_bottom + bar_top) // 2 + PAD2 // 2
    cn.bottom = cp.bottom = max(bar_top + BAR_GAP + cn.overhang, riser_top + MIM_METAL3_GAP)

    # RREF
    # RREF is drawn whole, as in the schematic, because every segment of a split resistor adds its
    # own heads and contacts. It stands in a column at the left with a dummy of its size either side.
    beside = min(cn.left, nfets[0].left, well_left - RING_WIDTH // 2 - NWELL_SURROUND) - RESISTOR_GAP
    pitch = rref_width + RESISTOR_SPACING
    column_left = beside - 3 * pitch + RESISTOR_SPACING
    resistors = [ResistorArray(name, rref_width, rref_length, 1, column_left + index * pitch, 0)
                 for index, name in enumerate(("dummy_r_left", "rref", "dummy_r_right"))]
    rref = resistors[1]

    # RING
    shapes_left = min(resistors[0].marker_left, cn.left, well_left - RING_WIDTH // 2)
    shapes_right = max(cp.right, msu.right, well_right + RING_WIDTH // 2)
    ring_left = shapes_left - RING_GAP - RING_WIDTH // 2
    ring_right = shapes_right + RING_GAP + RING_WIDTH // 2
    ring_top = max(cn.plate_top, cp.plate_top, rref.marker_top) + RING_GAP + RING_WIDTH // 2
    edge = ring_top + RING_WIDTH // 2

    drawing.section("risers")
    risers = {
        "nbias": (nbias_x, (bar_bottom + bar_top) // 2),
        "pbias": (pbias_x, (bar_bottom + bar_top) // 2),
        STARTUP: (startup_x, cell.well_tracks[STARTUP]),
    }
    for net, (x, top) in risers.items():
        bottom = cell.low_tracks[net]
        drawing.box("m3", x - TRACK // 2, bottom, x + TRACK // 2, top)
        drawing.via2(x, bottom)
        cell.points.setdefault(("low", net), []).append(x)
        if net in cell.well_tracks:
            drawing.via2(x, cell.well_tracks[net])
            cell.points.setdefault(("well", net), []).append(x)

    # gate straps onto their risers
    for x, unit in ((nbias_x, mn1), (pbias_x, pfets[1])):
        drawing.via1(x, _drop_y(unit))
        drawing.via2(x, _drop_y(unit))

    drawing.section("rref")
    # tail at the bottom of RREF, VSS along the top to the ring's left side
    top_pads = [unit.pad(0, "top") for unit in resistors]
    drawing.box("m1", ring_left, top_pads[0][1], top_pads[-1][2], top_pads[0][3])
    tail_pad = rref.pad(0, "bottom")
    cell.down("low", "tail", rref.centre_x(0), tail_pad[1] + STRIP_OVERLAP, ring_bottom)
    for dummy in (resistors[0], resistors[2]):
        cell.down("low", "VSS", dummy.centre_x(0), dummy.pad(0, "bottom")[1] + STRIP_OVERLAP, ring_bottom)

    drawing.section("tracks")
    cell.tracks("low")
    cell.tracks("well")

    drawing.section("n-ring")
    drawing.n_ring(well_left, well_bottom, well_right, well_top)

    drawing.section("capacitors")
    for mim, riser_x in ((cn, nbias_x), (cp, pbias_x)):
        # bottom plates joined across the gaps between columns
        for column in range(mim.columns - 1):
            drawing.box("m3", mim.column_right(column), mim.bottom, mim.column_left(column + 1), mim.top)
        for column in range(mim.columns):
            plate = mim.top_plate(column)
            drawing.box("m4", plate[0], bar_bottom, plate[2], plate[1])

        # metal4 bar below the array, which the generator leaves open between columns
        plates = (mim.top_plate(0)[0], mim.top_plate(mim.columns - 1)[2])
        drawing.box("m4", min(plates[0], riser_x - PAD2 // 2), bar_bottom, max(plates[1], riser_x + PAD2 // 2),
                    bar_top)
        drawing.via3(riser_x, (bar_bottom + bar_top) // 2)

    # VDD from CP's bottom plate down to the n-ring
    vdd_x = max(pbias_x + TRACK_PITCH, cp.left + TRACK)
    if not vdd_x <= min(cp.right, well_right) - TRACK:
        raise DesignError("CP's bottom plate can't reach the n-ring beside the pbias riser")
    drawing.box("m3", vdd_x - TRACK // 2, well_top, vdd_x + TRACK // 2, cp.bottom + TRACK)
    drawing.via2(vdd_x, well_top)
    drawing.via1(vdd_x, well_top)

    drawing.section("guard ring")
    drawing.p_ring(ring_left, ring_bottom, ring_right, ring_top)

    drawing.section("ports")
    vss_x = cn.left + PORT_INSET
    drawing.box("m3", vss_x - TRACK // 2, cn.top - TRACK, vss_x + TRACK // 2, edge)
    drawing.via2(vss_x, ring_top)
    drawing.via1(vss_x, ring_top)
    vdd_port_x = cp.right - PORT_INSET
    drawing.box("m3", vdd_port_x - TRACK // 2, cp.top - TRACK, vdd_port_x + TRACK // 2, edge)
    nbias_port_x = sum(cn.top_plate(cn.columns - 1)[0::2]) // (2 * GRID_NM) * GRID_NM
    pbias_port_x = sum(cp.top_plate(0)[0::2]) // (2 * GRID_NM) * GRID_NM
    for x, mim in ((nbias_port_x, cn), (pbias_port_x, cp)):
        drawing.box("m4", x - TRACK // 2, mim.plate_top - TRACK, x + TRACK // 2, edge)

    labels = {
        "VSS": ("m3", vss_x - TRACK // 2, edge - TRACK, vss_x + TRACK // 2, edge),
        "nbias": ("m4", nbias_port_x - TRACK // 2, edge - TRACK, nbias_port_x + TRACK // 2, edge),
        "pbias": ("m4", pbias_port_x - TRACK // 2, edge - TRACK, pbias_port_x + TRACK // 2, edge),
        "VDD": ("m3", vdd_port_x - TRACK // 2, edge - TRACK, vdd_port_x + TRACK // 2, edge),
    }

    place = Placement(ring_left - RING_WIDTH // 2, ring_bottom - RING_WIDTH // 2)
    devices = [unit.call(place) for unit in nfets + [msd, msu] + pfets + [msp]]
    devices += [unit.call(place) for unit in resistors] + [cn.call(place), cp.call(place)]
    return {
        "devices": devices,
        "sections": place.sections(drawing),
        "labels": place.labels(reference.PORTS, labels),
        "width": um(ring_right - ring_left + RING_WIDTH),
        "height": um(ring_top - ring_bottom + RING_WIDTH),
    }


def reference_tcl(design):
    return decks.render("cell.tcl.j2", source=design.path.as_posix(), description="the bias reference",
                        cell="reference", **_draw(design))
