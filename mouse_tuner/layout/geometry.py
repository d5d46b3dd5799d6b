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
        self.square("m4c", x, y, VIA3)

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
GATE_PAD_HALF = (155, 115)   # metal1 over a gate contact, half its width and height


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
        """Left and right ends of the metal1 pads over the gate contacts."""
        return self.gate_x(0) - GATE_PAD_HALF[0], self.gate_x(self.fingers - 1) + GATE_PAD_HALF[0]

    def parameters(self):
        return (f"w {spice_size(self.finger_width)} l {spice_size(self.length)} nf {self.fingers} m 1 guard 0 "
                f"topc {int(self.top_contacts)} botc {int(self.bottom_contacts)} viasrc 100 viadrn 100 viagate 100")

    def call(self, place):
        return {"name": self.name, "device": self.device, "corner": place.point(*self.corner),
                "parameters": self.parameters()}
