"""The LNA core: M1 with its gates contacted at both ends, the cascode M2 above it, the mirror MB
beside M1 and RB, inside a guard ring on VSS."""

from .. import decks
from ..design import DesignError
from ..netlist import LNA_CORE_PORTS, mirror_fingers
from .geometry import (PAD, RING_WIDTH, STRAP_HALF, TRACK, VIA1, Drawing, Nfet, Placement, ResistorArray,
                       drawn_size, resistor_length, um)

NFET = "sky130_fd_pr__nfet_01v8_lvt"

# OWN WIRING
STRAP = 1000                 # gate straps, beyond the generator's pads
BAR = 1000                   # vertical metal1 that joins two straps
BAR_GAP = 300                # diffusion edge to a bar
BUS = (300, 2200)            # a metal2 bus over the diffusion, from its edge inwards
VIA_INSET = 100              # via1 array inside a bus
ROW_GAP = 400                # M1's top strap to M2's diffusion
MIRROR_GAP = 2000            # MB's diffusion to M1's
ROUTE = 600                  # RF_IN from RB to M1, on metal1 below the straps
ROUTE_GAP = 340
RESISTOR_GAP = 600           # RB's poly to the IREF bar
RING_GAP = 600               # outermost shape to the ring's inner edge
LINKS = 4                    # metal2 links from M1's drains to M2's sources
LINK = 1000


def _strips(drawing, fet, columns, low, high):
    """Via1 arrays on the given source or drain strips between low and high."""
    for column in columns:
        x = fet.contact_x(column)
        drawing.box("m1", x - PAD // 2, low, x + PAD // 2, high)
        drawing.box("m2c", x - VIA1 // 2, low + VIA_INSET, x + VIA1 // 2, high - VIA_INSET)


def _straps(drawing, fet):
    """Metal1 straps over the gate pads, outward from the generator's pads; the strap boxes."""
    left, right = fet.gate_span()
    straps = {}
    if fet.top_contacts:
        low = fet.top_gate_y - STRAP_HALF
        straps["top"] = (left, low, right, low + STRAP)
    if fet.bottom_contacts:
        high = fet.bottom_gate_y + STRAP_HALF
        straps["bottom"] = (left, high - STRAP, right, high)
    for box in straps.values():
        drawing.box("m1", *box)
    return straps


def _draw(design):
    lna = design.lna
    drawn = (design.tables or {}).get("drawn", {})
    if "rb_length_um" not in drawn:
        raise DesignError(f"{design.path}: [drawn] rb_length_um is missing (run `mouse-tuner size`)")
    cex_pf = (design.tables or {}).get("match", {}).get("cex_pf", 0.0)
    if cex_pf:
        raise DesignError(f"{design.path}: Cex of {cex_pf:g} pF is not drawn by the lna_core layout yet")

    m1_width = drawn_size("M1", "finger width", lna.m1_finger_width_um)
    m1_length = drawn_size("M1", "length", lna.m1_length_um)
    m2_width = drawn_size("M2", "finger width", lna.m2_finger_width_um)
    m2_length = drawn_size("M2", "length", lna.m2_length_um)
    rb_width = drawn_size("RB", "width", lna.rb_width_um)
    rb_length = resistor_length("RB", drawn["rb_length_um"])

    # DEVICES
    m1 = Nfet("m1", NFET, lna.m1_fingers, m1_width, m1_length, 0, 0, top_contacts=True, bottom_contacts=True)
    fingers = mirror_fingers(lna)
    mirror = Nfet("mb", NFET, fingers, m1_width, m1_length, 0, 0, True, True)
    mirror = Nfet("mb", NFET, fingers, m1_width, m1_length, -MIRROR_GAP - (mirror.right - mirror.left), 0, True,
                  True)
    m2_bottom = m1.top_gate_y - STRAP_HALF + STRAP + ROW_GAP
    m2 = Nfet("m2", NFET, lna.m2_fingers, m2_width, m2_length, 0, m2_bottom, top_contacts=True,
              bottom_contacts=False)
    drawing = Drawing()

    # M1 AND ITS GATE
    drawing.section("M1 gate straps")
    m1_straps = _straps(drawing, m1)
    route_top = m1_straps["bottom"][1] - ROUTE_GAP
    route_bottom = route_top - ROUTE
    left_bar = (m1.left - BAR_GAP - BAR, route_bottom, m1.left - BAR_GAP, m1_straps["top"][3])
    right_bar = (m1.right + BAR_GAP, m1_straps["bottom"][1], m1.right + BAR_GAP + BAR, m1_straps["top"][3])
    for bar in (left_bar, right_bar):
        drawing.box("m1", *bar)
    for strap in m1_straps.values():
        drawing.box("m1", left_bar[0], strap[1], right_bar[2], strap[3])

    # SOURCES AND DRAINS
    # even columns are sources, odd columns drains
    m1_sources = range(0, m1.fingers + 1, 2)
    m1_drains = range(1, m1.fingers + 1, 2)
    m2_sources = range(0, m2.fingers + 1, 2)
    m2_drains = range(1, m2.fingers + 1, 2)
    source_bus = (m1.bottom + BUS[0], m1.bottom + BUS[1])
    m1_drain_bus = (m1.top - BUS[1], m1.top - BUS[0])
    m2_source_bus = (m2.bottom + BUS[0], m2.bottom + BUS[1])
    m2_drain_bus = (m2.top - BUS[1], m2.top - BUS[0])

    drawing.section("M1 source to RF_DEG")
    _strips(drawing, m1, m1_sources, *source_bus)

    drawing.section("cascode node")
    _strips(drawing, m1, m1_drains, *m1_drain_bus)
    _strips(drawing, m2, m2_sources, *m2_source_bus)
    span_left = min(m1.contact_x(0), m2.contact_x(0)) - PAD // 2
    span_right = max(m1.contact_x(m1.fingers), m2.contact_x(m2.fingers)) + PAD // 2
    drawing.box("m2", span_left, m1_drain_bus[0], span_right, m1_drain_bus[1])
    drawing.box("m2", span_left, m2_source_bus[0], span_right, m2_source_bus[1])

    # Narrow links over M1's top strap rather than one plate, which put 14 fF from RF_IN to the cascode node.
    pitch = (span_right - span_left - LINK) // (LINKS - 1)
    for index in range(LINKS):
        x = span_left + index * pitch
        x -= x % 5
        drawing.box("m2", x, m1_drain_bus[1], x + LINK, m2_source_bus[0])

    drawing.section("M2 drain to LNA_OUT")
    _strips(drawing, m2, m2_drains, *m2_drain_bus)

    drawing.section("M2 gate strap")
    vcas = _straps(drawing, m2)["top"]

    # MIRROR
    drawing.section("MB")
    mirror_straps = _straps(drawing, mirror)
    iref_bar_right = mirror.left - BAR_GAP
    iref_bar_left = iref_bar_right - BAR
    _strips(drawing, mirror, range(1, mirror.fingers + 1, 2), *m1_drain_bus)
    for column in range(1, mirror.fingers + 1, 2):
        x = mirror.contact_x(column)
        drawing.box("m2", x - PAD // 2, m1_drain_bus[0], x + PAD // 2, mirror_straps["top"][3])
        drawing.square("m2c", x, (mirror_straps["top"][1] + mirror_straps["top"][3]) // 2, VIA1)
    for strap in mirror_straps.values():
        drawing.box("m1", iref_bar_left, strap[1], strap[2], strap[3])
    _strips(drawing, mirror, range(0, mirror.fingers + 1, 2), *source_bus)

    # RB
    rb = ResistorArray("rb", rb_width, rb_length, 1, iref_bar_left - RESISTOR_GAP - rb_width, route_bottom)
    drawing.section("RB")
    bottom_pad, top_pad = rb.pad(0, "bottom"), rb.pad(0, "top")
    drawing.box("m1", bottom_pad[0], route_bottom, left_bar[2], route_top)
    iref_low = top_pad[1] + (top_pad[3] - top_pad[1] - STRAP) // 2
    iref_low -= iref_low % 5
    drawing.box("m1", top_pad[0], iref_low, iref_bar_right, iref_low + STRAP)
    drawing.box("m1", iref_bar_left, mirror_straps["bottom"][1], iref_bar_right, iref_low + STRAP)

    # GUARD RING
    ring_left = rb.marker_left - RING_GAP - RING_WIDTH // 2
    ring_bottom = route_bottom - RING_GAP - RING_WIDTH // 2
    ring_right = right_bar[2] + RING_GAP + RING_WIDTH // 2
    ring_top = max(rb.top + RING_GAP, vcas[3] + RING_GAP) + RING_WIDTH // 2
    drawing.section("guard ring")
    drawing.p_ring(ring_left, ring_bottom, ring_right, ring_top)

    drawing.section("VSS on metal2")
    vss = drawing.ring_bus(ring_left, ring_bottom, ring_right)
    for column in range(0, mirror.fingers + 1, 2):
        x = mirror.contact_x(column)
        drawing.box("m2", x - PAD // 2, ring_bottom, x + PAD // 2, source_bus[1])

    drawing.section("RF_DEG and LNA_OUT to the cell edge")
    edge = ring_right + RING_WIDTH // 2
    drawing.box("m2", span_left, source_bus[0], edge, source_bus[1])
    drawing.box("m3", span_left, source_bus[0], edge, source_bus[1])
    drawing.box("m3c", span_left + VIA_INSET, source_bus[0] + VIA_INSET, m1.right, source_bus[1] - VIA_INSET)
    drawing.box("m2", span_left, m2_drain_bus[0], edge, m2_drain_bus[1])

    labels = {
        "RF_IN": ("m1", right_bar[0], right_bar[1], right_bar[2], right_bar[1] + TRACK),
        "RF_DEG": ("m2", edge - TRACK, source_bus[0], edge, source_bus[1]),
        "LNA_OUT": ("m2", edge - TRACK, m2_drain_bus[0], edge, m2_drain_bus[1]),
        "VCAS": ("m1", vcas[2] - TRACK, vcas[1], vcas[2], vcas[3]),
        "IREF": ("m1", iref_bar_left, iref_low, iref_bar_right, iref_low + STRAP),
        "VSS": vss,
    }
    place = Placement(ring_left - RING_WIDTH // 2, ring_bottom - RING_WIDTH // 2)
    return {
        "devices": [device.call(place) for device in (m1, mirror, m2, rb)],
        "sections": place.sections(drawing),
        "labels": place.labels(LNA_CORE_PORTS, labels),
        "width": um(ring_right - ring_left + RING_WIDTH),
        "height": um(ring_top - ring_bottom + RING_WIDTH),
        "m1": m1,
        "place": place,
    }


def lna_core_tcl(design):
    if design.lna is None:
        raise DesignError(f"{design.path}: the lna_core layout needs the [lna] table")
    drawn = _draw(design)
    return decks.render("cell.tcl.j2", source=design.path.as_posix(), description="the LNA core",
                        cell="lna_core", **{key: drawn[key] for key in ("devices", "sections", "labels", "width",
                                                                     "height")})


def m1_box(design):
    """M1's diffusion and poly in the cell's um, for reading its gate back from the GDS."""
    drawn = _draw(design)
    m1, place = drawn["m1"], drawn["place"]
    return tuple(float(value[:-2]) for value in place.box(m1.left, m1.poly_bottom, m1.right, m1.poly_top))
