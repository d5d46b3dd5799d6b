"""The bias network between the reference and the front end: pfet copies, mirror masters and gate bias replicas."""

import math
from dataclasses import dataclass
from pathlib import Path

from . import decks, lna, lookup, mixer, ngspice, reference, roots
from .design import MIN_FINGER_WIDTH_UM
from .lna import ModelError

GRID_UM = 0.005
REPLICA_UA = 3.0
DECOUPLING_FF = lna.DECOUPLING_FF  # on vcas, the pair's and the quad's gate bias
BIAS_RESISTOR = "rgate"  # the bias resistors are drawn at its width, so the kit run has them
DIODE_ITERATIONS = 30
NFET_WIDTH_BIAS_V = 0.55  # VGS = VDS at which an nfet's finger width is measured, near the masters' own
COPY_VSD_RANGE_V = (0.05, 1.0)  # where a diode or replica solve looks for its feeding copy's VSD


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


def replica_ohm(ctx, length_um, width_um, target_v):
    """The resistor under a one-finger replica of width_um that puts its gate at target_v at tt,
    with the current that its pfet copy carries at VSD = VDD - target_v and the replica's own
    finger width. Sized at the nominal 3 uA, the pair's gate sat 36 mV high on the schematic."""
    corner, point = ctx.corners["tt"], ctx.bias["tt"]
    p_length = ctx.reference.p_length_um
    fingers, finger_width = pfet_copy(ctx.reference, REPLICA_UA, point.core_ua)
    copy, own = ("pfet", p_length, finger_width, fingers), ("nfet", length_um, width_um, 1)
    factors = width_factors(ctx, [copy, own])["tt"]
    try:
        current = copy_current(ctx.devices[corner.process].pfet, p_length, fingers * finger_width, point.vsg_v,
                               corner.vdd - target_v, factors[copy])
    except lookup.TableError as error:
        raise ModelError(f"the replica for {target_v:.3f} V: {error}") from None
    return replica(ctx.tables["tt"], length_um, width_um * factors[own], target_v, current)


def nominal_lna_bias(ctx, lna_point, drawn, match=None):
    """The LNA's DC point at tt with M1 at its design current, for which MPB is sized."""
    return lna.bias(lna_point, ctx.corners["tt"], ctx.tables["tt"], ctx.kits["tt"], lna_point.m1_current_ma * 1e-3,
                    drawn.rl_length_um, ls_nh=match.ls_nh if match else 0.0)


def nominal_mixer_bias(ctx, mixer_point, quad):
    """The mixer's DC point at tt with the tail at its design current."""
    lengths = mixer.drawn_lengths(mixer_point, ctx.kits["tt"])
    return mixer.bias(mixer_point, quad, ctx.corners["tt"], ctx.tables["tt"], ctx.kits["tt"], lengths,
                      mixer_point.tail_current_ma * 1e-3)


def tail_master_width_um(table, mixer_point, vgs_tail, tail_mirror_ratio):
    """M10 as a diode at its own VDS, sized for the tail over the ratio at the tail's VGS."""
    master_id_w = table.at("ID", mixer_point.tail_length_um, vgs_tail, vgs_tail, 0.0)
    return _grid(1e-3 * mixer_point.tail_current_ma / tail_mirror_ratio / master_id_w)


def network(ctx, point, tail_mirror_ratio):
    """The [bias] table of the design, sized at tt so that every gate bias sits where the sizer put it.

    Every size follows from M1 and the tail at their design currents at tt, not from the modelled
    currents, so that the sizes do not move with the model. The model reads the same sizes from
    lna_sources and mixer_sources.
    """
    resistor_width = getattr(point.mixer, f"{BIAS_RESISTOR}_width_um")
    lna_part = lna_sources(ctx, point.lna, point.drawn, point.match, resistor_width)
    mixer_part = mixer_sources(ctx, point.mixer, point.quad, tail_mirror_ratio)
    found = {"core_ua": round(ctx.bias["tt"].core_ua, 4), "replica_ua": REPLICA_UA}
    for name, (fingers, width) in (("m1_source", lna_part.m1_source), ("tail_source", mixer_part.tail_source),
                                   ("replica_source", lna_part.replica_source)):
        found[f"{name}_fingers"] = fingers
        found[f"{name}_finger_width_um"] = width
    found["tail_master_width_um"] = mixer_part.tail_master_width_um
    # the quad's replica sets no current that the model follows, so it is sized here alone
    quad = point.quad
    side = nominal_mixer_bias(ctx, point.mixer, quad).i_side
    quad_part = _replica(ctx, "quad", quad.length_um, quad.width_um * REPLICA_UA * 1e-6 / (side / 2),
                         mixer_part.quad_target_v, resistor_width)
    for name, sized in (("pair", mixer_part.pair), ("quad", quad_part), ("cascode", lna_part.cascode)):
        found[f"{name}_replica_width_um"] = sized.width_um
        found[f"{name}_replica_ohm"] = sized.ohm
    found["bias_resistor_width_um"] = resistor_width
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


# FINGER WIDTH
# The tables hold one finger width of the kit's binned models, and a device drawn with other
# fingers carries another current at the same bias (the 3 um pfet fingers of the replicas 13 %
# more per um than 5 um at tt). Each such device is measured once against the tables' own
# geometry at every corner, by ngspice, and its current scaled by the ratio.

def _geometry(table):
    fingers = int(table.info["fingers"])
    return fingers, float(table.info["finger_width_um"])


def width_factors(ctx, wanted):
    """The current per um of each (kind, length, finger width, fingers) in wanted over that of the
    tables' geometry, by corner name and then by the tuple. kind is "nfet" or "pfet".

    pfets are measured at the reference's VSG of the corner, with VSD equal to it, and nfets as
    diodes at NFET_WIDTH_BIAS_V. Results are kept in ctx.widths, so a device is run once.
    """
    cache = ctx.widths
    missing = sorted({spec for spec in wanted if any((name, spec) not in cache for name in ctx.corners)})
    for kind, _, finger_width, fingers in missing:
        if (kind not in ("nfet", "pfet") or not finger_width >= MIN_FINGER_WIDTH_UM or isinstance(fingers, bool)
                or not isinstance(fingers, int) or fingers < 1):
            raise ModelError(f"a finger width is measured for an nfet or a pfet of at least {MIN_FINGER_WIDTH_UM} um "
                             f"and whole fingers, not {kind!r} of {fingers!r} x {finger_width!r} um")
    if missing:
        jobs = []
        for name, corner in ctx.corners.items():
            devices = []
            for spec in missing:
                devices += _width_devices(ctx, name, *spec)
            deck = decks.render("bias_widths.sp.j2", corner=name, models=ngspice.model_lines(corner), devices=devices)
            figures = tuple(f"width_{index}_a" for index in range(len(devices)))
            jobs.append((deck, Path(ctx.workdir) / "widths" / name, (), figures))
        runs = ngspice.run_all(jobs, parallel=2)
        ctx.runs += len(jobs)
        for name, run in zip(ctx.corners, runs):
            for index, spec in enumerate(missing):
                own, table = run.figure(f"width_{2 * index}_a"), run.figure(f"width_{2 * index + 1}_a")
                fingers, finger_width = _geometry(getattr(ctx.devices["tt"], spec[0]))
                if not (own > 0 and table > 0):
                    raise ModelError(f"{run.folder}: a finger width test device carries no current")
                cache[(name, spec)] = own / (spec[3] * spec[2]) / (table / (fingers * finger_width))
    return {name: {spec: cache[(name, spec)] for spec in wanted} for name in ctx.corners}


def _width_devices(ctx, name, kind, length, finger_width, count):
    corner = ctx.corners[name]
    table = getattr(ctx.devices["tt"], kind)
    fingers, table_width = _geometry(table)
    if kind == "pfet":
        vsg = ctx.bias[name].vsg_v
        bias = {"gate": decks.spice_number(corner.vdd - vsg), "drain": decks.spice_number(corner.vdd - vsg),
                "source": decks.spice_number(corner.vdd)}
    else:
        volts = decks.spice_number(NFET_WIDTH_BIAS_V)
        bias = {"gate": volts, "drain": volts, "source": "0"}
    model = reference.PFET if kind == "pfet" else reference.NFET
    return [{"model": model, "fet": reference._fet(count, finger_width, length), **bias},
            {"model": model, "fet": reference._fet(fingers, table_width, length), **bias}]


# BIAS CURRENTS AT A CORNER

@dataclass(frozen=True)
class Currents:
    corner: str
    reference_ua: float  # MP1 and MP2
    m1_source_ua: float  # MPB into MB
    m1_ref_v: float  # MB's gate
    vcas_v: float
    m1_ma: float
    tail_source_ua: float  # MPT into M10
    tail_ref_v: float  # M10's gate
    pair_gate_v: float
    tail_v: float  # M9's drain
    tail_ma: float
    replicas_ua: tuple  # pair, quad and cascode gate bias

    @property
    def supply_ma(self):
        microamp = self.reference_ua + self.m1_source_ua + self.tail_source_ua + sum(self.replicas_ua)
        return self.m1_ma + self.tail_ma + 1e-3 * microamp


def copy_current(pfet, length_um, width_um, vsg, vsd, factor=1.0):
    """Drain current in A of a pfet of width_um at the reference's VSG, with its drain VSD below VDD."""
    return factor * width_um * reference._current(pfet, length_um, vsg, vsd, 0.0)


def diode_node(nfet, length_um, width_um, feed, vdd, factor=1.0):
    """Gate voltage and current in A of a diode-connected nfet fed by feed(VSD), a pfet copy of
    the reference.

    The copy sits at VSD = VDD - VGS of the diode, which is not the reference's VSG, so its
    current differs from its width ratio by the pfet's output conductance.
    """
    axis = nfet.axes["VGS"]
    least, most = COPY_VSD_RANGE_V
    low = max(float(axis[0]), float(nfet.axes["VDS"][0]), vdd - most)
    high = min(float(axis[-1]), float(nfet.axes["VDS"][-1]), vdd - least)
    if not low < high:
        raise ModelError(f"a diode fed from {vdd:g} V has no room in the tables")

    def excess(gate):
        return (reference._log_current(nfet, length_um, gate, gate, 0.0) + math.log(factor * width_um)
                - math.log(feed(vdd - gate)))

    gate = roots.crossing(excess, low, high, "gate of a mirror master", ModelError, 1e-7)
    return gate, feed(vdd - gate)


def replica_node(nfet, length_um, width_um, ohm, feed, vdd, factor=1.0):
    """The gate of a diode-connected replica over its resistor, fed by feed(gate), and its current.

    A copy with little VSD changes its current fast with the gate, so the gate is solved as a
    root rather than by repeated substitution, which swings at ss.
    """
    def excess(gate):
        current = feed(gate)
        source = current * ohm
        return source + diode_vgs(nfet, length_um, current / (factor * width_um), source) - gate

    gate = roots.crossing(excess, float(nfet.axes["VGS"][0]), vdd - COPY_VSD_RANGE_V[0], "replica gate", ModelError,
                          1e-7)
    return gate, feed(gate)


def m1_current(nfet, lna_point, rl_ohm, gate_v, vcas_v, vdd, deg_ohm, factors=(1.0, 1.0)):
    """M1's drain current in A for MB's gate at gate_v, with the cascode node solved under M2's
    gate at vcas_v and RL's drop, as lna.bias does for its fixed vcas."""
    l1, l2 = lna_point.m1_length_um, lna_point.m2_length_um
    w1, w2 = factors[0] * lna_point.m1_width_um, factors[1] * lna_point.m2_width_um
    axes = nfet.axes
    node, current = 0.3, 0.0
    for _ in range(DIODE_ITERATIONS):
        previous = current
        current = w1 * reference._current(nfet, l1, gate_v - current * deg_ohm, node, 0.0)
        vout = vdd - current * rl_ohm

        def excess(cascode):
            return w2 * nfet.at("ID", l2, vcas_v - cascode, vout - cascode, cascode) - current

        low = max(axes["VDS"][0], axes["VSB"][0], vcas_v - axes["VGS"][-1], vout - axes["VDS"][-1])
        high = min(axes["VSB"][-1], vcas_v - axes["VGS"][0], vout - axes["VDS"][0])
        node = roots.crossing(excess, float(low), float(high), "cascode node", ModelError, 1e-7)
        if abs(current - previous) < 1e-9 * abs(current):
            return current, node
    raise ModelError(f"M1's current did not settle with its gate at {gate_v:.3f} V")


def tail_current(nfet, mixer_point, rdeg_ohm, tail_ref_v, gate_v, factors=(1.0, 1.0)):
    """M9's drain current in A and its drain voltage, for M10's gate at tail_ref_v.

    The pair's gate sits at gate_v, set by its replica, so the tail node is that less the pair's
    VGS and the drop across Rdeg at the tail's own current.
    """
    length, width = mixer_point.tail_length_um, factors[0] * mixer_point.tail_width_um
    pair_width = factors[1] * mixer_point.pair_width_um
    tail_v = mixer_point.tail_vds_v
    current = width * reference._current(nfet, length, tail_ref_v, tail_v, 0.0)
    for _ in range(DIODE_ITERATIONS):
        side = current / 2
        source = tail_v + side * rdeg_ohm
        pair_vgs = nfet.vgs(mixer_point.pair_length_um, mixer_point.pair_vds_v, source,
                            id_w=side / pair_width)
        previous, tail_v = tail_v, gate_v - pair_vgs - side * rdeg_ohm
        if not float(nfet.axes["VDS"][0]) <= tail_v <= float(nfet.axes["VDS"][-1]):
            raise ModelError(f"the tail node at {tail_v:.3f} V is outside the tables")
        current = width * reference._current(nfet, length, tail_ref_v, tail_v, 0.0)
        if abs(tail_v - previous) < 1e-6:
            return current, tail_v
    raise ModelError(f"the tail node did not settle with M10's gate at {tail_ref_v:.3f} V")


@dataclass(frozen=True)
class Replica:
    length_um: float
    width_um: float  # one finger
    ohm: float  # as the design file writes it
    resistor_length_um: float
    target_v: float  # its gate at tt
    resistor_width_um: float


@dataclass(frozen=True)
class LnaSources:
    """The sizes of the bias network that set M1's current and vcas, as network() draws them."""
    m1_source: tuple  # fingers and finger width of MPB
    replica_source: tuple  # of each replica's pfet
    cascode: Replica


@dataclass(frozen=True)
class MixerSources:
    tail_source: tuple  # fingers and finger width of MPT
    replica_source: tuple
    tail_master_width_um: float  # M10, one finger
    pair: Replica
    quad_target_v: float  # the quad's gate bias at tt


def _replica(ctx, part, length_um, width_um, target_v, resistor_width_um):
    """A replica that carries the replica current at the density of the device it biases, so that
    its gate sits at target_v at tt. Its resistor is poly like RREF, so the drop follows T."""
    width = _grid(width_um)
    if width < MIN_FINGER_WIDTH_UM:
        raise ModelError(f"the {part} replica would be {width:g} um wide, under the kit's least finger")
    ohm = round(replica_ohm(ctx, length_um, width, target_v), 1)
    name = mixer.kit_name(BIAS_RESISTOR, resistor_width_um)
    return Replica(length_um, width, ohm, lna.resistor_length(ctx.kits["tt"], name, ohm), target_v,
                   resistor_width_um)


def lna_sources(ctx, lna_point, drawn, match, resistor_width_um):
    """MPB, the replicas' pfet and the cascode replica as network() sizes them for the LNA."""
    core_ua = ctx.bias["tt"].core_ua
    state = nominal_lna_bias(ctx, lna_point, drawn, match)
    return LnaSources(
        m1_source=pfet_copy(ctx.reference, 1e6 * state.iref_a, core_ua),
        replica_source=pfet_copy(ctx.reference, REPLICA_UA, core_ua),
        cascode=_replica(ctx, "cascode", lna_point.m2_length_um,
                         lna_point.m2_width_um * REPLICA_UA * 1e-6 / state.id_a, lna_point.vcas_v, resistor_width_um))


def mixer_sources(ctx, mixer_point, quad, tail_mirror_ratio):
    """MPT, M10 and the pair's replica as network() sizes them for the mixer."""
    core_ua = ctx.bias["tt"].core_ua
    state = nominal_mixer_bias(ctx, mixer_point, quad)
    current = REPLICA_UA * 1e-6
    resistor_width = getattr(mixer_point, f"{BIAS_RESISTOR}_width_um")
    return MixerSources(
        tail_source=pfet_copy(ctx.reference, 1e3 * mixer_point.tail_current_ma / tail_mirror_ratio, core_ua),
        replica_source=pfet_copy(ctx.reference, REPLICA_UA, core_ua),
        tail_master_width_um=tail_master_width_um(ctx.tables["tt"], mixer_point, state.vgs_tail, tail_mirror_ratio),
        pair=_replica(ctx, "pair", mixer_point.pair_length_um, mixer_point.pair_width_um * current / state.i_side,
                      state.v_gate, resistor_width),
        quad_target_v=state.v_lo_gate)


def _feed(pfet, length_um, source, vsg, factors):
    fingers, width = source
    factor = factors[("pfet", length_um, width, fingers)]
    return lambda vsd: copy_current(pfet, length_um, fingers * width, vsg, vsd, factor)


def _replica_at(nfet, kit, sized, feed, vdd, factors):
    ohm = kit.resistance(mixer.kit_name(BIAS_RESISTOR, sized.resistor_width_um), sized.resistor_length_um)
    factor = factors[("nfet", sized.length_um, sized.width_um, 1)]
    return replica_node(nfet, sized.length_um, sized.width_um, ohm, lambda gate: feed(vdd - gate), vdd, factor)


def lna_devices(ctx, lna_point, sized):
    """The (kind, length, finger width, fingers) of every device behind M1's current."""
    p_length, m1 = ctx.reference.p_length_um, lna_point
    return {"m1_source": ("pfet", p_length, sized.m1_source[1], sized.m1_source[0]),
            "replica_source": ("pfet", p_length, sized.replica_source[1], sized.replica_source[0]),
            "mirror": ("nfet", m1.m1_length_um, m1.m1_finger_width_um, m1.mirror_fingers),
            "m1": ("nfet", m1.m1_length_um, m1.m1_finger_width_um, m1.m1_fingers),
            "m2": ("nfet", m1.m2_length_um, m1.m2_finger_width_um, m1.m2_fingers),
            "cascode": ("nfet", sized.cascode.length_um, sized.cascode.width_um, 1)}


def mixer_devices(ctx, mixer_point, sized):
    """The (kind, length, finger width, fingers) of every device behind the tail's current."""
    p_length = ctx.reference.p_length_um
    return {"tail_source": ("pfet", p_length, sized.tail_source[1], sized.tail_source[0]),
            "replica_source": ("pfet", p_length, sized.replica_source[1], sized.replica_source[0]),
            "master": ("nfet", mixer_point.tail_length_um, sized.tail_master_width_um, 1),
            "tail": ("nfet", mixer_point.tail_length_um, mixer_point.tail_finger_width_um, mixer_point.tail_fingers),
            "pair": ("nfet", mixer_point.pair_length_um, mixer_point.pair_finger_width_um, mixer_point.pair_fingers),
            "pair_replica": ("nfet", sized.pair.length_um, sized.pair.width_um, 1)}


def lna_at(ctx, name, lna_point, drawn, match, sized):
    """MB's current and gate, vcas with its replica's current, and M1's current at one corner."""
    corner, point = ctx.corners[name], ctx.bias[name]
    pfet, nfet, kit = ctx.devices[corner.process].pfet, ctx.tables[name], ctx.kits[name]
    vsg, vdd, p_length = point.vsg_v, corner.vdd, ctx.reference.p_length_um
    devices = lna_devices(ctx, lna_point, sized)
    factors = width_factors(ctx, devices.values())[name]
    try:
        gate, mirror = diode_node(nfet, lna_point.m1_length_um, lna_point.mirror_width_um,
                                  _feed(pfet, p_length, sized.m1_source, vsg, factors), vdd,
                                  factors[devices["mirror"]])
        vcas, cascode = _replica_at(nfet, kit, sized.cascode, _feed(pfet, p_length, sized.replica_source, vsg, factors),
                                    vdd, factors)
        deg_ohm = lna.PACKAGES["nominal"].bond_ohm + 2 * math.pi * lna.F0_HZ * (match.ls_nh if match else 0.0) * 1e-9 / lna.Q
        m1, _ = m1_current(nfet, lna_point, kit.resistance("rl", drawn.rl_length_um), gate, vcas, vdd, deg_ohm,
                           (factors[devices["m1"]], factors[devices["m2"]]))
    except lookup.TableError as error:
        raise ModelError(f"M1's bias at {name}: {error}") from None
    return {"m1_source_ua": 1e6 * mirror, "m1_ref_v": gate, "vcas_v": vcas, "cascode_ua": 1e6 * cascode,
            "m1_ma": 1e3 * m1}


def mixer_at(ctx, name, mixer_point, sized):
    """M10's current and gate, the pair's gate bias and the tail at one corner."""
    corner, point = ctx.corners[name], ctx.bias[name]
    pfet, nfet, kit = ctx.devices[corner.process].pfet, ctx.tables[name], ctx.kits[name]
    vsg, vdd, p_length = point.vsg_v, corner.vdd, ctx.reference.p_length_um
    devices = mixer_devices(ctx, mixer_point, sized)
    factors = width_factors(ctx, devices.values())[name]
    replica_feed = _feed(pfet, p_length, sized.replica_source, vsg, factors)
    try:
        gate, master = diode_node(nfet, mixer_point.tail_length_um, sized.tail_master_width_um,
                                  _feed(pfet, p_length, sized.tail_source, vsg, factors), vdd,
                                  factors[devices["master"]])
        pair_gate, pair_ua = _replica_at(nfet, kit, sized.pair, replica_feed, vdd, factors)
        lengths = mixer.drawn_lengths(mixer_point, ctx.kits["tt"])
        rdeg = kit.resistance(mixer.kit_name("rdeg", mixer_point.rdeg_width_um), lengths["rdeg"])
        tail, tail_v = tail_current(nfet, mixer_point, rdeg, gate, pair_gate,
                                    (factors[devices["tail"]], factors[devices["pair"]]))
    except lookup.TableError as error:
        raise ModelError(f"the tail's bias at {name}: {error}") from None
    return {"tail_source_ua": 1e6 * master, "tail_ref_v": gate, "pair_gate_v": pair_gate, "tail_v": tail_v,
            "tail_ma": 1e3 * tail, "pair_ua": 1e6 * pair_ua}


def quad_replica_at(ctx, name, sized):
    """The current in uA of the quad's replica at one corner.

    It sets no other current, so its copy is taken at the quad's gate bias of tt, and its 3 uA
    moves the supply by a few hundredths of a per cent from corner to corner.
    """
    corner, point = ctx.corners[name], ctx.bias[name]
    pfet, p_length = ctx.devices[corner.process].pfet, ctx.reference.p_length_um
    fingers, width = sized.replica_source
    factor = width_factors(ctx, [("pfet", p_length, width, fingers)])[name][("pfet", p_length, width, fingers)]
    try:
        return 1e6 * copy_current(pfet, p_length, fingers * width, point.vsg_v, corner.vdd - sized.quad_target_v, factor)
    except lookup.TableError as error:
        raise ModelError(f"the quad's replica at {name}: {error}") from None


def currents(name, reference_ua, lna_part, mixer_part, quad_ua):
    """Every bias current of the generated front end at one corner, from the reference's own
    supply, the parts that lna_at and mixer_at give and the quad replica's current.

    Each pfet copy carries the reference's current scaled by its width, by its finger width
    against the tables' and by its own VSD against the reference diode's. MB, M10 and the
    replicas are diodes, so their gates follow from the copy that feeds them, and M1 and M9
    copy their masters at their own VDS.
    """
    return Currents(
        corner=name, reference_ua=reference_ua, m1_source_ua=lna_part["m1_source_ua"],
        m1_ref_v=lna_part["m1_ref_v"], vcas_v=lna_part["vcas_v"], m1_ma=lna_part["m1_ma"],
        tail_source_ua=mixer_part["tail_source_ua"], tail_ref_v=mixer_part["tail_ref_v"],
        pair_gate_v=mixer_part["pair_gate_v"], tail_v=mixer_part["tail_v"], tail_ma=mixer_part["tail_ma"],
        replicas_ua=(mixer_part["pair_ua"], quad_ua, lna_part["cascode_ua"]))
