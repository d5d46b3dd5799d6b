"""Schematic netlists of the design point."""

from . import decks, reference, tables
from .design import DesignError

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


# FRONT END

FRONTEND_PORTS = ("VDD", "VSS", "RF_IN", "RF_DEG", "LO_P", "LO_N", "IF_P", "IF_N")
LNA_CORE_PORTS = ("RF_IN", "RF_DEG", "LNA_OUT", "VCAS", "IREF", "VSS")
NFET_COPIES = ("pair", "quad", "cascode")


def _table(design, name):
    tables = design.tables or {}
    if name not in tables or not isinstance(tables[name], dict):
        raise DesignError(f"{design.path}: the [{name}] table is missing, so the front end can't be written "
                          f"(run `mouse-tuner size`)")
    return tables[name]


def _value(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    return table[key]


def _fet(fingers, finger_width, length):
    width = fingers * finger_width
    return {"w": decks.spice_number(width), "l": decks.spice_number(length), "nf": fingers,
            "ad": decks.spice_number(tables.DIFFUSION_AREA_UM * width),
            "pd": decks.spice_number(fingers * (finger_width + tables.DIFFUSION_END_UM))}


def _resistor(width, length):
    return {"w": decks.spice_number(width), "l": decks.spice_number(length)}


def frontend_spice(design, probes=(), rg_ohm=0.0):
    """The front end, its reference and lna_core as subcircuits, from a sized design.

    probes brings inner nets out as extra ports, and rg_ohm puts M1's gate resistance in as an
    explicit resistor. Both are for comparison runs only, never for the signed-off netlist.
    """
    if design.lna is None or design.mixer is None:
        raise DesignError(f"{design.path}: the front end needs the [lna] and [mixer] tables")
    lna, mixer, quad = design.lna, design.mixer, design.quad
    bias, drawn, match = _table(design, "bias"), _table(design, "drawn"), _table(design, "match")
    try:
        sizes = reference.Reference(**_table(design, "reference"))
    except (TypeError, reference.ModelError) as error:
        raise DesignError(f"{design.path} [reference]: {error}") from None

    def get(key):
        return _value(bias, key, f"{design.path} [bias]")

    def length(key):
        return _value(drawn, f"{key}_length_um", f"{design.path} [drawn]")

    def side(key):
        return decks.spice_number(_value(drawn, f"{key}_side_um", f"{design.path} [drawn]"))

    copies = [{"name": name, "drain": drain, "size": _fet(get(f"{source}_fingers"), get(f"{source}_finger_width_um"),
                                                           sizes.p_length_um)}
              for name, drain, source in (("XMPB", "m1_ref", "m1_source"), ("XMPT", "tail_ref", "tail_source"),
                                          ("XMPP", "pair_bias", "replica_source"),
                                          ("XMPQ", "lo_bias", "replica_source"),
                                          ("XMPC", "vcas", "replica_source"))]
    replica_lengths = {"pair": mixer.pair_length_um, "quad": quad.length_um, "cascode": lna.m2_length_um}
    values = {f"{name}_replica": _fet(1, get(f"{name}_replica_width_um"), replica_lengths[name])
              for name in NFET_COPIES}
    values.update({f"{name}_resistor": _resistor(get("bias_resistor_width_um"), length(f"{name}_replica"))
                   for name in NFET_COPIES})
    cex_pf = _value(match, "cex_pf", f"{design.path} [match]")
    return decks.render(
        "frontend.spice.j2", source=design.path.as_posix(), reference=reference.netlist(sizes).rstrip("\n"),
        m1=_fet(lna.m1_fingers, lna.m1_finger_width_um, lna.m1_length_um),
        m2=_fet(lna.m2_fingers, lna.m2_finger_width_um, lna.m2_length_um),
        mb=_fet(lna.mirror_fingers, lna.m1_finger_width_um, lna.m1_length_um),
        rb=_resistor(lna.rb_width_um, length("rb")), rl=_resistor(lna.rl_width_um, length("rl")),
        cex_side=side("cex") if cex_pf > 0 else None,
        copies=copies,
        pair=_fet(mixer.pair_fingers, mixer.pair_finger_width_um, mixer.pair_length_um),
        tail=_fet(mixer.tail_fingers, mixer.tail_finger_width_um, mixer.tail_length_um),
        tail_master=_fet(1, get("tail_master_width_um"), mixer.tail_length_um),
        rdeg=_resistor(mixer.rdeg_width_um, length("rdeg")), rd=_resistor(mixer.rd_width_um, length("rd")),
        rgate=_resistor(mixer.rgate_width_um, length("rgate")), rlo=_resistor(mixer.rlo_width_um, length("rlo")),
        cc_side=side("cc"), twin_side=side("twin"), cif_side=side("cif"), clo_side=side("clo"),
        decoupling_side=side("decoupling"), probes=list(probes),
        rg_ohm=decks.spice_number(rg_ohm) if rg_ohm > 0 else None, **values)
