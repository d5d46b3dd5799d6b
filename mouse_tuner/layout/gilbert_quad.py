"""The mixer quad: four switches split into halves in a common-centroid array with dummies."""

from dataclasses import dataclass

from .. import decks
from ..netlist import QUAD_PORTS, QUAD_SWITCHES, quad_sizes
from .geometry import (CONTACT_METAL_HALF, GATE_TO_POLY_CONTACT, GRID_NM, PAD, RING_METAL, RING_WIDTH,
                       STRAP_HALF, STRIP_OVERLAP, TRACK, TRACK_PITCH, VIA1, VIA2, Drawing, Nfet, Placement,
                       drawn_size, um)

UNIT_GAP = 700               # diffusion to diffusion, which keeps neighbouring nsdm 0.45 um apart
RISER_PITCH = 800
GATE_TRACK_OFFSET = 450      # gate contacts to the nearer gate track
FIRST_DRAIN_TRACK = 700      # diffusion bottom to the first source and drain track
DUMMY_BAR = (100, 400)       # below the dummy's diffusion
RING_CLEARANCE = 800         # diffusion to tap
RING_TO_TRACK = 700          # ring centre line to the outermost track

# ARRANGEMENT
# Every switch is split into two halves, one in each row, so that each has its centroid at
# the centre of the array. Each row takes the tracks in the opposite order, so every net has
# one near and one far track.
DUMMY = "dummy"
ROWS = (
    (DUMMY, "M5", "M6", "M7", "M8", DUMMY),
    (DUMMY, "M8", "M7", "M6", "M5", DUMMY),
)
GATE_TRACKS = (("LO_P", "LO_N"), ("LO_N", "LO_P"))
DRAIN_TRACKS = (("X_P", "X_N", "IF_P", "IF_N"), ("X_N", "X_P", "IF_N", "IF_P"))
# net, group, cell edge of its port
RISERS = (
    ("LO_P", "left", "top"),
    ("LO_N", "left", "top"),
    ("X_P", "centre", "bottom"),
    ("X_N", "centre", "bottom"),
    ("IF_P", "right", "top"),
    ("IF_N", "right", "top"),
)


def _unit_size(name, switch):
    return [drawn_size(name, "finger width", switch.finger_width_um), drawn_size(name, "length", switch.length_um)]


class Unit(Nfet):
    """One half of a switch, or a dummy, aligned at the top of its row."""

    def __init__(self, name, switch, device, fingers, finger_width, length, left, top):
        super().__init__(name, device, fingers, finger_width, length, left, top - finger_width)
        self.switch = switch     # empty for a dummy

    @property
    def centre(self):
        return (self.left + self.right) // 2


@dataclass
class Row:
    units: list
    gate_tracks: dict        # net: y
    drain_tracks: dict

    @property
    def shield(self):
        """A VSS track below the drain tracks, so that no LO track runs next to an IF track."""
        return min(self.drain_tracks.values()) - TRACK_PITCH


def _rows(sizes, dummy_size):
    rows = []
    top = 0
    for row, names in enumerate(ROWS):
        units = []
        left = 0
        for position, name in enumerate(names):
            size = dummy_size if name == DUMMY else sizes[name]
            width, length = _unit_size(name, size)
            if name == DUMMY:
                label = f"dummy_{row}_{'left' if position == 0 else 'right'}"
            else:
                label = f"{name.lower()}_{row}"
            unit = Unit(label, "" if name == DUMMY else name, size.device, size.fingers // 2,
                        width, length, left, top)
            units.append(unit)
            left = unit.right + UNIT_GAP

        # units are aligned at the top, so the drain tracks clear the widest one
        near_gate = top + GATE_TO_POLY_CONTACT + GATE_TRACK_OFFSET
        first_drain = min(unit.bottom for unit in units) - FIRST_DRAIN_TRACK
        rows.append(Row(
            units,
            {net: near_gate + index * TRACK_PITCH for index, net in enumerate(GATE_TRACKS[row])},
            {net: first_drain - index * TRACK_PITCH for index, net in enumerate(DRAIN_TRACKS[row])},
        ))

        # next row below the shield
        far_gate = rows[-1].shield - TRACK_PITCH
        top = far_gate - (len(GATE_TRACKS[0]) - 1) * TRACK_PITCH - GATE_TRACK_OFFSET - GATE_TO_POLY_CONTACT
    return rows


def _draw_quad(sizes, dummy_size):
    rows = _rows(sizes, dummy_size)
    connections = {name: (drain, gate, source) for name, drain, gate, source in QUAD_SWITCHES}
    drawing = Drawing()

    units = [unit for row in rows for unit in row.units]
    array_left = min(unit.left for unit in units)
    array_right = max(unit.right for unit in units)
    array_centre = (array_left + array_right) // (2 * GRID_NM) * GRID_NM

    # ring centre lines
    ring_left = array_left - RING_CLEARANCE - RING_WIDTH // 2
    ring_right = array_right + RING_CLEARANCE + RING_WIDTH // 2
    ring_top = max(rows[0].gate_tracks.values()) + RING_TO_TRACK
    ring_bottom = min(rows[-1].drain_tracks.values()) - RING_TO_TRACK

    group_centre = {"left": rows[0].units[0].centre, "centre": array_centre,
                    "right": rows[0].units[-1].centre}
    riser_x = {}
    for group, centre in group_centre.items():
        nets = [net for net, riser_group, _ in RISERS if riser_group == group]
        first = centre - (len(nets) - 1) * RISER_PITCH // 2
        for index, net in enumerate(nets):
            riser_x[net] = first + index * RISER_PITCH
    track_left = min(riser_x.values()) - TRACK // 2
    track_right = max(riser_x.values()) + TRACK // 2

    drawing.section("switches")
    for row in rows:
        for unit in row.units:
            if not unit.switch:
                continue
            drain, gate, source = connections[unit.switch]
            strap_left, strap_right = unit.gate_span()
            drawing.box("m1", strap_left, unit.top_gate_y - STRAP_HALF, strap_right, unit.top_gate_y + STRAP_HALF)
            track = row.gate_tracks[gate]
            drawing.box("m1", unit.centre - PAD // 2, unit.top_gate_y, unit.centre + PAD // 2, track)
            drawing.via1(unit.centre, track)

            # even columns drain, odd columns source
            for column in range(unit.fingers + 1):
                x = unit.contact_x(column)
                track = row.drain_tracks[drain if column % 2 == 0 else source]
                drawing.box("m1", x - CONTACT_METAL_HALF, track, x + CONTACT_METAL_HALF,
                            unit.bottom + STRIP_OVERLAP)
                drawing.via1(x, track)

    drawing.section("dummies to the ring")
    for row in rows:
        for unit, ring_x in ((row.units[0], ring_left), (row.units[-1], ring_right)):
            outward = ring_x < unit.left
            strap_left, strap_right = unit.gate_span()
            drawing.box("m1", ring_x, unit.top_gate_y - STRAP_HALF, strap_right if outward else strap_left,
                        unit.top_gate_y + STRAP_HALF)
            bar_top, bar_bottom = unit.bottom - DUMMY_BAR[0], unit.bottom - DUMMY_BAR[1]
            for column in range(unit.fingers + 1):
                x = unit.contact_x(column)
                drawing.box("m1", x - CONTACT_METAL_HALF, bar_bottom, x + CONTACT_METAL_HALF,
                            unit.bottom + STRIP_OVERLAP)
            far = unit.contact_x(unit.fingers) if outward else unit.contact_x(0)
            drawing.box("m1", ring_x, bar_bottom, far + (CONTACT_METAL_HALF if outward else -CONTACT_METAL_HALF),
                        bar_top)

    drawing.section("tracks")
    track_y = {}
    for row in rows:
        for net, y in list(row.gate_tracks.items()) + list(row.drain_tracks.items()):
            track_y.setdefault(net, []).append(y)
            drawing.box("m2", track_left, y - TRACK // 2, track_right, y + TRACK // 2)
            drawing.square("m3c", riser_x[net], y, VIA2)

    drawing.section("risers")
    for net, _, edge in RISERS:
        x = riser_x[net]
        if edge == "top":
            low, high = min(track_y[net]) - TRACK // 2, ring_top + RING_WIDTH // 2
        else:
            low, high = ring_bottom - RING_WIDTH // 2, max(track_y[net]) + TRACK // 2
        drawing.box("m3", x - TRACK // 2, low, x + TRACK // 2, high)

    drawing.section("guard ring")
    drawing.p_ring(ring_left, ring_bottom, ring_right, ring_top)

    drawing.section("VSS on metal2")
    vss = drawing.ring_bus(ring_left, ring_bottom, ring_right)
    for row in rows[:-1]:
        y = row.shield
        drawing.box("m2", ring_left - RING_METAL // 2, y - TRACK // 2, ring_right + RING_METAL // 2, y + TRACK // 2)
        drawing.square("m2c", ring_left, y, VIA1)
        drawing.square("m2c", ring_right, y, VIA1)

    labels = {}
    for net, _, edge in RISERS:
        x = riser_x[net]
        edge_y = ring_top + RING_WIDTH // 2 if edge == "top" else ring_bottom - RING_WIDTH // 2
        labels[net] = ("m3", x - TRACK // 2, edge_y, x + TRACK // 2,
                       edge_y - TRACK if edge == "top" else edge_y + TRACK)
    labels["VSS"] = vss

    # lower-left corner of the cell at the origin
    place = Placement(ring_left - RING_WIDTH // 2, ring_bottom - RING_WIDTH // 2)
    return {
        "devices": [unit.call(place) for unit in units],
        "sections": place.sections(drawing),
        "labels": place.labels(QUAD_PORTS, labels),
        "width": um(ring_right - ring_left + RING_WIDTH),
        "height": um(ring_top - ring_bottom + RING_WIDTH),
    }


def quad_tcl(design):
    drawn = _draw_quad(quad_sizes(design), design.quad)
    return decks.render("cell.tcl.j2", source=design.path.as_posix(), description="the mixer quad",
                        cell="gilbert_quad", **drawn)
