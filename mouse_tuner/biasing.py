"""The bias network between the reference and the front end: pfet copies, mirror masters and gate bias replicas."""

import math

from . import lna, mixer
from .design import MIN_FINGER_WIDTH_UM
from .lna import ModelError

GRID_UM = 0.005
REPLICA_UA = 3.0
DECOUPLING_FF = lna.DECOUPLING_FF  # on vcas, the pair's and the quad's gate bias
BIAS_RESISTOR = "rgate"  # the bias resistors are drawn at its width, so the kit run has them
DIODE_ITERATIONS = 30


def _grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 6)


def pfet_copy(reference, current_ua, core_ua):
    """Fingers and finger width of a pfet that carries current_ua at the reference's VSG, whole
    units of the reference's own pfet where the current allows."""
    units = current_ua / core_ua
    whole = max(1, round(units))
    width = _grid(reference.p_finger_width_um * units / whole)
    if width < MIN_FINGER_WIDTH_UM:
        raise ModelError(f"a pfet copy of {current_ua:.3g} uA needs fingers of {width:g} um, under the kit's least")
    return reference.p_fingers * whole, width


def diode_vgs(table, length_um, id_w, vsb):
    """VGS of a diode-connected nfet, whose VDS is its VGS."""
    vgs = 0.5
    for _ in range(DIODE_ITERATIONS):
        previous, vgs = vgs, table.vgs(length_um, vgs, vsb, id_w=id_w)
        if abs(vgs - previous) < 1e-7:
            return vgs
    raise ModelError(f"the diode's VGS did not settle at {id_w:.4g} A/um")


def replica(table, length_um, width_um, target_v, current_a):
    """The resistor under a diode-connected replica of width_um that puts its gate at target_v."""
    source = 0.0
    for _ in range(DIODE_ITERATIONS):
        vgs = diode_vgs(table, length_um, current_a / width_um, source)
        previous, source = source, target_v - vgs
        if abs(source - previous) < 1e-7:
            break
    else:
        raise ModelError(f"the replica for {target_v:.3f} V did not settle")
    if source <= 0:
        raise ModelError(f"a replica of {width_um:g} um can't reach {target_v:.3f} V: its VGS alone is {vgs:.3f} V")
    return source / current_a


def network(ctx, point, extra, tail_mirror_ratio):
    """The [bias] table of the design, sized at tt so that every gate bias sits where the sizer put it."""
    table = ctx.tables["tt"]
    core_ua = ctx.bias["tt"].core_ua
    lna_bias, mixer_bias = extra["tt"]["lna_bias"], extra["tt"]["bias"]
    lna_point, mixer_point, quad = point.lna, point.mixer, point.quad
    current = REPLICA_UA * 1e-6
    found = {"core_ua": round(core_ua, 4), "replica_ua": REPLICA_UA}

    # PFET COPIES OF THE REFERENCE
    sources = {"m1_source": 1e6 * lna_bias.iref_a,
               "tail_source": 1e3 * mixer_point.tail_current_ma / tail_mirror_ratio,
               "replica_source": REPLICA_UA}
    for name, microamp in sources.items():
        fingers, width = pfet_copy(ctx.reference, microamp, core_ua)
        found[f"{name}_fingers"] = fingers
        found[f"{name}_finger_width_um"] = width

    # TAIL MIRROR MASTER
    # The master is a diode, so it is sized at its own VDS against the tail's.
    master_id_w = table.at("ID", mixer_point.tail_length_um, mixer_bias.vgs_tail, mixer_bias.vgs_tail, 0.0)
    master = 1e-3 * mixer_point.tail_current_ma / tail_mirror_ratio / master_id_w
    found["tail_master_width_um"] = _grid(master)

    # GATE BIAS REPLICAS
    # Each carries the replica current at the device's own current density, so that its gate
    # sits at the sizer's voltage at tt. Its resistor is poly like RREF, so the drop follows T.
    replicas = {
        "pair": (mixer_point.pair_length_um, mixer_point.pair_width_um * current / mixer_bias.i_side,
                 mixer_bias.v_gate),
        "quad": (quad.length_um, quad.width_um * current / (mixer_bias.i_side / 2), mixer_bias.v_lo_gate),
        "cascode": (lna_point.m2_length_um, lna_point.m2_width_um * current / lna_bias.id_a, lna_point.vcas_v),
    }
    for name, (length, width, target) in replicas.items():
        width = _grid(width)
        if width < MIN_FINGER_WIDTH_UM:
            raise ModelError(f"the {name} replica would be {width:g} um wide, under the kit's least finger")
        found[f"{name}_replica_width_um"] = width
        found[f"{name}_replica_ohm"] = round(replica(table, length, width, target, current), 1)
    found["bias_resistor_width_um"] = getattr(mixer_point, f"{BIAS_RESISTOR}_width_um")
    found["decoupling_ff"] = DECOUPLING_FF
    return found


def drawn(ctx, point, bias):
    """Lengths of the bias resistors and sides of every MIM capacitor, drawn square, at tt."""
    kit = ctx.kits["tt"]
    name = mixer.kit_name(BIAS_RESISTOR, bias["bias_resistor_width_um"])
    found = {f"{part}_replica_length_um": lna.resistor_length(kit, name, bias[f"{part}_replica_ohm"])
             for part in ("pair", "quad", "cascode")}
    capacitors = {"cc": point.mixer.cc_ff, "twin": point.mixer.twin_ff, "cif": point.mixer.cif_ff,
                  "clo": point.mixer.clo_ff, "decoupling": bias["decoupling_ff"],
                  "cex": 1e3 * point.match.cex_pf}
    for part, femtofarad in capacitors.items():
        found[f"{part}_side_um"] = lna.mim_side(kit, femtofarad * 1e-15) if femtofarad > 0 else 0.0
    for part, side in found.items():
        if not math.isfinite(side) or (part.endswith("_length_um") and not side > 0):
            raise ModelError(f"{part} came out as {side}")
    return found
