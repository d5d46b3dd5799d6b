"""Schematic netlists of the design point."""

from . import decks

QUAD_PORTS = ("IF_P", "IF_N", "LO_P", "LO_N", "X_P", "X_N", "VSS")

# QUAD SWITCHES
# name, drain, gate, source
QUAD_SWITCHES = (
    ("M5", "IF_P", "LO_P", "X_P"),
    ("M6", "IF_N", "LO_N", "X_P"),
    ("M7", "IF_P", "LO_N", "X_N"),
    ("M8", "IF_N", "LO_P", "X_N"),
)


def quad_sizes(design):
    """Size of each quad switch by name, so that one switch can be sized apart from the others."""
    return {name: design.quad for name, *_ in QUAD_SWITCHES}


def quad_spice(design):
    sizes = quad_sizes(design)
    switches = []
    for name, drain, gate, source in QUAD_SWITCHES:
        size = sizes[name]
        switches.append({
            "name": name,
            "drain": drain,
            "gate": gate,
            "source": source,
            "device": size.device,
            "fingers": size.fingers,
            "width": decks.spice_number(size.width_um),
            "length": decks.spice_number(size.length_um),
        })
    return decks.render("gilbert_quad.spice.j2", source=design.path.as_posix(),
                        ports=QUAD_PORTS, switches=switches)
