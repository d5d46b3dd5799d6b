"""Shapes that every cell of the layout package draws with."""

from .. import decks
from ..design import DesignError

# Coordinates are whole nm on Magic's 5 nm grid. Finger widths and lengths must be whole
# multiples of 10 nm, because the generator centres its shapes on half of them.
GRID_NM = 5
SIZE_STEP_NM = 10

# KIT GENERATOR
# Where magic::gencell puts a finger's shapes, from the ruleset in sky130A.tcl. These hold for
# W of 0.42 um or more and L of 0.35 um or more, where nothing is dogboned.
GATE_TO_DIFF_CONTACT = 145   # gate edge to source or drain contact centre
GATE_TO_POLY_CONTACT = 275   # diffusion edge to gate contact centre
GATE_EXTENSION = 130         # poly past the diffusion on a side without gate contacts
CONTACT_METAL_HALF = 115     # metal1 over a source or drain contact
POLY_CONTACT = 170
POLY_SURROUND = 80
MCON_METAL_SURROUND = 60

# OWN WIRING
STRAP_HALF = 115
PAD = 320                    # metal1 around a via1
VIA1 = 260
VIA2 = 280
VIA3 = 320
PAD2 = 400                   # metal2 or metal3 around a via2 or via3
TRACK = 400                  # metal2 tracks and metal3 risers
TRACK_PITCH = 700
STRIP_OVERLAP = 200          # own metal1 into the generator's strips

# GUARD RING
RING_WIDTH = 500             # p+ or n+ tap
RING_LI = 330
RING_METAL = 400
RING_CONTACT = 170
RING_CLEARANCE = 800         # diffusion to tap
NWELL_SURROUND = 180         # n-well past an n+ tap


def nm(value_um):
    return round(value_um * 1000)


def um(value_nm):
    return f"{value_nm / 1000:.3f}um"


def snap(value_nm):
    """The nearest grid point at or below value_nm."""
    return value_nm // GRID_NM * GRID_NM


def drawn_size(name, label, value_um, step_nm=SIZE_STEP_NM):
    """value_um in nm, or a DesignError where the generator can't draw it on the grid."""
    size = nm(value_um)
    if abs(value_um * 1000 - size) > 1e-6 or size % step_nm:
        raise DesignError(f"{name}: {label} {value_um:g} um is not a whole multiple of "
                          f"{step_nm / 1000:g} um, so it can't be drawn on the grid")
    return size


def resistor_length(name, length_um, tolerance=0.01):
    """A resistor's length in nm as the generator draws it, in 10 nm steps.

    The sizer puts lengths on the 5 nm grid, so a length on an odd 5 nm is drawn 5 nm longer, as
    the generator itself would draw it. It must stay within LVS's tolerance of the schematic's.
    """
    length = (nm(length_um) + SIZE_STEP_NM // 2) // SIZE_STEP_NM * SIZE_STEP_NM
    total = length_um * 1000
    if not abs(length - total) <= tolerance * total:
        raise DesignError(f"{name} of {length_um:g} um can't be drawn on the grid within {100 * tolerance:g} %")
    return length


class Drawing:
    """Painted boxes in sections, each section a commented block of the Tcl."""

    def __init__(self):
        self.sections = []

    def section(self, title):
        self.sections.append((title, []))

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if any(value % GRID_NM for value in (x0, y0, x1, y1)):
            raise ValueError(f"{layer} box ({x0}, {y0}, {x1}, {y1}) nm is off the {GRID_NM} nm grid")
        self.sections[-1][1].append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via1(self, x, y):
        self.square("m1", x, y, PAD)
        self.square("m2c", x, y, VIA1)

    def via2(self, x, y):
        self.square("m2", x, y, PAD2)
        self.square("m3", x, y, PAD2)
        self.square("m3c", x, y, VIA2)

    def via3(self, x, y):
        self.square("m3", x, y, PAD2)
        self.square("m4", x, y, PAD2)
        self.square("via3", x, y, VIA3)

    def ring(self, layers, left, bottom, right, top):
        """Four sides on centre lines left, bottom, right and top, each layer at its own width."""
        for layer, width in layers:
            half = width // 2
            self.box(layer, left - half, top - half, right + half, top + half)
            self.box(layer, left - half, bottom - half, right + half, bottom + half)
            self.box(layer, left - half, bottom - half, left + half, top + half)
            self.box(layer, right - half, bottom - half, right + half, top + half)

    def p_ring(self, left, bottom, right, top):
        self.ring((("psd", RING_WIDTH), ("li", RING_LI), ("m1", RING_METAL), ("psc", RING_CONTACT),
                   ("mcon", RING_CONTACT)), left, bottom, right, top)

    def ring_bus(self, left, bottom, right):
        """Metal2 over a p+ ring's lower side, joined along it by via1; the corner square to label."""
        half = RING_WIDTH // 2
        self.box("m2", left - half, bottom - half, right + half, bottom + half)
        self.box("m2c", left, bottom - VIA1 // 2, right, bottom + VIA1 // 2)
        return ("m2", left - half, bottom - half, left + half, bottom + half)

    def n_ring(self, left, bottom, right, top):
        """An n+ tap ring in an n-well that covers it and everything inside."""
        half = RING_WIDTH // 2 + NWELL_SURROUND
        self.box("nwell", left - half, bottom - half, right + half, top + half)
        self.ring((("nsd", RING_WIDTH), ("li", RING_LI), ("m1", RING_METAL), ("nsc", RING_CONTACT),
                   ("mcon", RING_CONTACT)), left, bottom, right, top)


class Placement:
    """Moves the drawing so that the cell's lower-left corner is at the origin, in Magic's um."""

    def __init__(self, origin_x, origin_y):
        self.origin_x = origin_x
        self.origin_y = origin_y

    def box(self, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        return um(x0 - self.origin_x), um(y0 - self.origin_y), um(x1 - self.origin_x), um(y1 - self.origin_y)

    def point(self, x, y):
        return um(x - self.origin_x), um(y - self.origin_y)

    def sections(self, drawing):
        return [(title, [(layer, *self.box(*corners)) for layer, *corners in shapes])
                for title, shapes in drawing.sections]

    def labels(self, ports, shapes):
        """One label per port in the order given; shapes maps each port to (layer, x0, y0, x1, y1)."""
        missing = [port for port in ports if port not in shapes]
        if missing:
            raise ValueError(f"no labelled shape for port {', '.join(missing)}")
        return [(port, shapes[port][0], *self.box(*shapes[port][1:])) for port in ports]


def spice_size(value_nm):
    return decks.spice_number(value_nm / 1000)


# MULTI-FINGER NFET
# Where magic::gencell puts the shapes of an nfet with guard 0, measured on its GDS for W of
# 0.42 um or more and L of 0.35 um or more: the box corner is the left edge of the diffusion and
# the lower end of the poly. The poly ends GATE_EXTENSION past the diffusion on a side without
# gate contacts and GATE_HEAD past it on a side with them.
GATE_HEAD = 440


class Nfet:
    """One generated nfet: fingers side by side, the diffusion's lower-left corner at (left, bottom)."""

    def __init__(self, name, device, fingers, finger_width, length, left, bottom, top_contacts=True,
                 bottom_contacts=False):
        self.name = name
        self.device = device
        self.fingers = fingers
        self.finger_width = finger_width
        self.length = length
        self.left = left
        self.bottom = bottom
        self.top_contacts = top_contacts
        self.bottom_contacts = bottom_contacts

    @property
    def pitch(self):
        return self.length + 2 * GATE_TO_DIFF_CONTACT

    @property
    def right(self):
        return self.left + self.fingers * self.pitch + 2 * GATE_TO_DIFF_CONTACT

    @property
    def top(self):
        return self.bottom + self.finger_width

    @property
    def corner(self):
        return self.left, self.bottom - (GATE_HEAD if self.bottom_contacts else GATE_EXTENSION)

    @property
    def poly_top(self):
        return self.top + (GATE_HEAD if self.top_contacts else GATE_EXTENSION)

    @property
    def poly_bottom(self):
        return self.corner[1]

    def contact_x(self, column):
        """Centre of source or drain strip column, 0 to fingers."""
        return self.left + GATE_TO_DIFF_CONTACT + column * self.pitch

    def gate_x(self, finger):
        return self.contact_x(finger) + self.pitch // 2

    @property
    def top_gate_y(self):
        return self.top + GATE_TO_POLY_CONTACT

    @property
    def bottom_gate_y(self):
        return self.bottom - GATE_TO_POLY_CONTACT

    def gate_span(self):
        """Left and right ends of the metal1 pads over a row of gate contacts, for any length."""
        half = max(self.length - 2 * POLY_SURROUND, POLY_CONTACT) // 2 + MCON_METAL_SURROUND
        return self.gate_x(0) - half, self.gate_x(self.fingers - 1) + half

    def parameters(self):
        return (f"w {spice_size(self.finger_width)} l {spice_size(self.length)} nf {self.fingers} m 1 guard 0 "
                f"topc {int(self.top_contacts)} botc {int(self.bottom_contacts)} viasrc 100 viadrn 100 viagate 100")

    def call(self, place):
        return {"name": self.name, "device": self.device, "corner": place.point(*self.corner),
                "parameters": self.parameters()}


# GENERATED PFET, RESISTOR AND MIM
# A pfet with guard 0, measured on the generator's GDS. Its box corner is the lower-left of its own n-well.
PFET_WELL_SIDE = 180              # n-well past either end of the diffusion
PFET_WELL_HEAD = 500              # n-well past the diffusion on a side with gate contacts
PFET_WELL_FOOT = 310              # n-well past the diffusion on a side without
PFET_GATE_TO_POLY_CONTACT = 320   # diffusion edge to gate contact centre
PFET_GATE_HEAD = 485              # poly past the diffusion on a side with gate contacts

# res_high_po 0p35, 0p69 and 1p41 with snake 0, measured on the generator's GDS. Its box corner is the
# first segment's poly lower-left.
RESISTOR_HEAD = 2080              # poly past the resistor body at each end
RESISTOR_SPACING = 480            # poly to poly between segments
RESISTOR_PAD = (50, 30, 2135)     # metal1 over an end, inset from the poly's sides and end, and its far edge
RESISTOR_MARKER = 200             # rpm past the poly
RESISTOR_MARKER_HALF = 635        # least half width of the rpm, as drawn around a 0.35 um resistor
RESISTOR_DEVICES = {350: "sky130_fd_pr__res_high_po_0p35", 690: "sky130_fd_pr__res_high_po_0p69",
                    1410: "sky130_fd_pr__res_high_po_1p41"}

# cap_mim_m3_1 in nx by ny units, measured on the generator's GDS. Its box corner is the lower-left of the last
# unit's bottom plate (top right), not the first's.
MIM_SURROUND = 200                # bottom plate past the top plate, left, below and above
MIM_CONTACT_SIDE = 1660           # bottom plate past the top plate on the right, under its metal4 strip
MIM_SPACING = 1200                # bottom plate to bottom plate
MIM_TOP_INSET = 195               # metal4 over the top plate, inside its edges
MIM_OVERHANG = 600                # metal4 past the array's ends where the generator joins the rows


class Pfet(Nfet):
    """One generated pfet in its own n-well, the diffusion's lower-left corner at (left, bottom)."""

    @property
    def corner(self):
        return self.left - PFET_WELL_SIDE, self.bottom - (PFET_WELL_HEAD if self.bottom_contacts else PFET_WELL_FOOT)

    @property
    def poly_top(self):
        return self.top + (PFET_GATE_HEAD if self.top_contacts else GATE_EXTENSION)

    @property
    def poly_bottom(self):
        return self.bottom - (PFET_GATE_HEAD if self.bottom_contacts else GATE_EXTENSION)

    @property
    def top_gate_y(self):
        return self.top + PFET_GATE_TO_POLY_CONTACT

    @property
    def bottom_gate_y(self):
        return self.bottom - PFET_GATE_TO_POLY_CONTACT


class ResistorArray:
    """count equal res_high_po segments in one generated cell, the first poly's lower-left at (left, bottom)."""

    def __init__(self, name, width, length, count, left, bottom):
        if width not in RESISTOR_DEVICES:
            widths = ", ".join(f"{value / 1000:g}" for value in RESISTOR_DEVICES)
            raise DesignError(f"{name}: res_high_po is drawn {widths} um wide, not {width / 1000:g} um")
        self.name = name
        self.device = RESISTOR_DEVICES[width]
        self.width = width
        self.length = length
        self.count = count
        self.left = left
        self.bottom = bottom

    @property
    def pitch(self):
        return self.width + RESISTOR_SPACING

    @property
    def right(self):
        return self.left + self.count * self.pitch - RESISTOR_SPACING

    @property
    def top(self):
        return self.bottom + self.length + 2 * RESISTOR_HEAD

    @property
    def marker_half(self):
        return max(self.width // 2 + RESISTOR_MARKER, RESISTOR_MARKER_HALF)

    @property
    def marker_left(self):
        return self.left + self.width // 2 - self.marker_half

    @property
    def marker_top(self):
        return self.top + RESISTOR_MARKER

    def segment_left(self, index):
        return self.left + index * self.pitch

    def centre_x(self, index):
        return self.segment_left(index) + self.width // 2

    def pad(self, index, end):
        """The generator's metal1 over one end of segment index, end "bottom" or "top"."""
        inset, near, far = RESISTOR_PAD
        left = self.segment_left(index) + inset
        right = self.segment_left(index) + self.width - inset
        if end == "bottom":
            return left, self.bottom + near, right, self.bottom + far
        return left, self.top - far, right, self.top - near

    def call(self, place):
        return {"name": self.name, "device": self.device, "corner": place.point(self.left, self.bottom),
                "parameters": f"w {spice_size(self.width)} l {spice_size(self.length)} m 1 nx {self.count} "
                              f"guard 0 snake 0 dummy 0"}


class MimArray:
    """columns x rows cap_mim_m3_1 units of side nm, the first bottom plate's lower-left at (left, bottom)."""

    device = "sky130_fd_pr__cap_mim_m3_1"

    def __init__(self, name, columns, rows, side, left, bottom):
        self.name = name
        self.columns = columns
        self.rows = rows
        self.side = side
        self.left = left
        self.bottom = bottom

    @property
    def plate_width(self):
        return self.side + MIM_SURROUND + MIM_CONTACT_SIDE

    @property
    def plate_height(self):
        return self.side + 2 * MIM_SURROUND

    @property
    def width(self):
        return self.columns * (self.plate_width + MIM_SPACING) - MIM_SPACING

    @property
    def right(self):
        return self.left + self.width

    @property
    def top(self):
        return self.bottom + self.rows * (self.plate_height + MIM_SPACING) - MIM_SPACING

    @property
    def overhang(self):
        return MIM_OVERHANG if self.rows > 1 else 0

    @property
    def plate_top(self):
        """Top of every metal4 of the array."""
        return self.top + self.overhang

    def column_left(self, column):
        return self.left + column * (self.plate_width + MIM_SPACING)

    def column_right(self, column):
        return self.column_left(column) + self.plate_width

    def top_plate(self, column):
        """The metal4 over one column's top plates, joined by the generator where rows > 1."""
        left = self.column_left(column) + MIM_SURROUND + MIM_TOP_INSET
        right = self.column_left(column) + MIM_SURROUND + self.side - MIM_TOP_INSET
        if self.rows > 1:
            return left, self.bottom - self.overhang, right, self.top + self.overhang
        return left, self.bottom + MIM_SURROUND + MIM_TOP_INSET, right, self.top - MIM_SURROUND - MIM_TOP_INSET

    def call(self, place):
        corner = (self.column_left(self.columns - 1),
                  self.bottom + (self.rows - 1) * (self.plate_height + MIM_SPACING))
        return {"name": self.name, "device": self.device, "corner": place.point(*corner),
                "parameters": f"w {spice_size(self.side)} l {spice_size(self.side)} nx {self.columns} "
                              f"ny {self.rows} m 1"}
