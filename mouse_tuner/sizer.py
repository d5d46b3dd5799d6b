"""The sizer: a design point of the front end from the budgets, with its predicted rows at every corner."""

import math
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import biasing, design, frontend_bench, lna, lookup, mismatch, mixer, network, ngspice, plot, reference
from .design import Lna, Mixer, Switch
from .lna import ModelError

# BUDGETS AT TT
TOTAL_MA = 0.72
M1_SHARE = (0.47, 0.50)  # of 0.72 mA, as mA
TAIL_SHARE = 0.16
BIAS_SHARE = 0.05
NF_SS_DB = 3.3
IIP3_DBM = -19.0
GAIN_SS_DB = 16.0
FEEDTHROUGH_DBC = -42.0
HOT_LOW_MA = 0.95
GAIN_TARGET_SS_DB = 17.0  # RD is set for this, the rest goes into IIP3
IF_POLE_SS_HZ = 12e6
DROOP_MARGIN_DB = 0.5
STARTUP_SETTLE_FACTOR = math.log(20)  # time constants to 5 %
STARTUP_RUN_US = 1e6 * frontend_bench.STARTUP_STOP_S  # the startup bench's length

# SEARCH
M1_FINGERS = (40, 48)
M1_FINGER_WIDTH_UM = 5.0
M1_LENGTH_UM = 0.35
RL_OHM = (300.0, 350.0, 400.0, 500.0)
LNA_TRIES = 4  # LNA candidates given a mixer search, each with less gain than the last
PAIR_OPTIONS = ((8, 7.0, 0.5), (8, 10.0, 0.5), (12, 10.0, 0.5))  # fingers, finger width, length: 28, 40 and 60 um^2
GM_RDEG = (1.0, 1.5, 2.0)
QUAD_GM_ID = (15.0, 18.0, 21.0, 24.0)  # at balance, at tt
QUAD_FINGERS = (2, 4, 6, 8)
QUAD_LENGTH_UM = 0.35
QUAD_WIDTH_RANGE_UM = (1.0, 5.0)  # per finger, what the layout writer draws
TAIL_GM_ID = 20.0
TAIL_LENGTH_UM = 0.5
TAIL_FINGER_WIDTH_UM = 5.0
SATURATION_MARGIN_V = 0.05
GRID_V = 0.01
MIM_GRID_FF = 10.0
CMIX_FIRST_FF = 70.0

# FIXED PARTS
FIXED_LNA = {"m2_length_um": 0.35, "vcas_v": 0.9, "rl_width_um": 5.73, "rb_ohm": 20000.0, "rb_width_um": 0.35,
             "cwire_ff": 20.0}
FIXED_MIXER = {"rdeg_width_um": 1.41, "rd_width_um": 1.41, "cc_ff": 2000.0, "rgate_ohm": 50000.0,
               "rgate_width_um": 0.35, "clo_ff": 1000.0, "rlo_ohm": 50000.0, "rlo_width_um": 0.35,
               "cwire_x_ff": 10.0, "cwire_lo_ff": 10.0}

HOT_LOW = reference.HOT_LOW
REFERENCE_CORE_UA = 5.0
REPLICA_UA = biasing.REPLICA_UA  # each of the pair's gate bias, the quad's gate bias and the cascode bias
REPLICAS = 3
TAIL_MIRROR_RATIO = 32
CORNERS = ("tt", "ss", "ff")

# CROSSINGS
# corner of the models and package case at each crossing of the crossings study
CROSSINGS = {
    "hot_low": ("hot_low", "nominal"),
    "stack_high": ("ss", "stack_high"),
    "stack_low": ("ff", "stack_low"),
    "package_short": ("tt", "package_short"),
    "package_long": ("tt", "package_long"),
    "lg_high": ("tt", "lg_high"),
    "lg_low": ("tt", "lg_low"),
    "ls_high": ("tt", "ls_high"),
    "ls_low": ("tt", "ls_low"),
}


class SizingError(Exception):
    pass


# every error with which a sizing run stops cleanly
ERRORS = (SizingError, ModelError, reference.ModelError, lookup.TableError, network.NetworkError,
          ngspice.SimulationError)


@dataclass
class Context:
    corners: dict
    tables: dict
    kits: dict
    limits: dict
    workdir: Path
    reference: object = None
    bias: dict = None  # the reference's operating point at every corner
    devices: dict = None  # the reference's tables by process
    rref: dict = None  # its resistor at every corner
    runs: int = 0
    pair_expansions: dict = field(default_factory=dict)  # by corner, pair device and bias
    widths: dict = field(default_factory=dict)  # finger width factors, see biasing.width_factors
    currents: dict = field(default_factory=dict)  # modelled bias currents, by part, point and corner


def limits_of(path):
    data = tomllib.loads(Path(path).read_text())
    rows = {}
    for entry in data.get("spec", []):
        if entry.get("stretch"):
            continue
        bound = "max" if "max" in entry else "min"
        rows[entry["name"]] = (bound, float(entry[bound]))
    return rows


def _round(value, grid):
    return round(round(value / grid) * grid, 6)


# CONTEXT

def context(tables_folder, limits_path, workdir, pattern=lna.TABLE_NAME):
    corners = ngspice.corners(limits_path)
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SizingError(f"{limits_path}: no corner {missing[0]}")
    corners = {name: corners[name] for name in CORNERS}
    corners["hot_low"] = HOT_LOW
    tables = lna.load_tables(tables_folder, CORNERS, pattern)
    tables["hot_low"] = tables["ss"]  # the ss table is at 85 C
    probe_lna = _lna_point(M1_FINGERS[0], M1_SHARE[0], RL_OHM[0], CMIX_FIRST_FF)
    probe_mixer = _mixer_defaults()
    resistors = {**lna.resistors_of(probe_lna), **mixer.resistors_of(probe_mixer, mismatch.HIGH_PO_WIDTHS_UM)}
    kits = lna.measure_kit(list(corners.values()), probe_lna, Path(workdir) / "kit", resistors)
    found = Context(corners, tables, kits, limits_of(limits_path), Path(workdir))
    found.runs += len(corners)

    # the reference sets every current, so its own model gives each corner's ratio to tt
    devices = reference.load_tables(tables_folder)
    rref = reference.measure_resistors(corners, reference.RREF_WIDTH_UM, Path(workdir) / "reference")
    found.runs += len(corners)
    found.devices, found.rref = devices, rref
    set_reference(found, reference.size(REFERENCE_CORE_UA, devices["tt"], rref["tt"], corners["tt"]))
    return found


def set_reference(ctx, sizes):
    ctx.reference = sizes
    ctx.bias = reference.predict(sizes, ctx.devices, ctx.rref, ctx.corners)
    ctx.widths.clear()
    ctx.currents.clear()


def _lna_point(fingers, current_ma, rl_ohm, cmix_ff):
    return Lna(m1_fingers=fingers, m1_finger_width_um=M1_FINGER_WIDTH_UM, m1_length_um=M1_LENGTH_UM,
               m1_current_ma=current_ma, m2_fingers=fingers, m2_finger_width_um=M1_FINGER_WIDTH_UM,
               mirror_fingers=2, rl_ohm=rl_ohm, cmix_ff=cmix_ff, **FIXED_LNA)


def _mixer_defaults():
    return Mixer(pair_fingers=8, pair_finger_width_um=7.0, pair_length_um=0.5, pair_vds_v=0.2,
                 tail_current_ma=TAIL_SHARE, tail_vds_v=0.2, tail_fingers=8, tail_finger_width_um=TAIL_FINGER_WIDTH_UM,
                 tail_length_um=TAIL_LENGTH_UM, rdeg_ohm=1000.0, rd_ohm=4000.0, cif_ff=2000.0, twin_ff=100.0,
                 **FIXED_MIXER)


def ratios(ctx):
    """The reference's core current at each corner over that at tt, for sizing before the bias
    network exists. The corner currents themselves come from biasing.currents."""
    return {name: ctx.bias[name].core_ua / ctx.bias["tt"].core_ua for name in ctx.corners}


# MODELLED BIAS CURRENTS

BIAS_RESISTOR_WIDTH_UM = FIXED_MIXER[f"{biasing.BIAS_RESISTOR}_width_um"]


def lna_bias_at(ctx, point, drawn, match, name):
    """MB's and M1's currents, vcas and the cascode replica's current at a corner, as the bias
    network of the point carries them."""
    key = ("lna", point, drawn, match, name)
    if key not in ctx.currents:
        sized = ctx.currents.get(("lna sources", point, drawn, match))
        if sized is None:
            sized = biasing.lna_sources(ctx, point, drawn, match, BIAS_RESISTOR_WIDTH_UM)
            ctx.currents[("lna sources", point, drawn, match)] = sized
        ctx.currents[key] = biasing.lna_at(ctx, name, point, drawn, match, sized)
    return ctx.currents[key]


def mixer_sources_of(ctx, mixer_point, quad):
    key = ("mixer sources", mixer_point, quad)
    if key not in ctx.currents:
        ctx.currents[key] = biasing.mixer_sources(ctx, mixer_point, quad, TAIL_MIRROR_RATIO)
    return ctx.currents[key]


def mixer_bias_at(ctx, mixer_point, quad, name):
    """M10's and the tail's currents and the pair's replica at a corner."""
    key = ("mixer", mixer_point, quad, name)
    if key not in ctx.currents:
        sized = mixer_sources_of(ctx, mixer_point, quad)
        for corner in ctx.corners:
            ctx.currents[("mixer", mixer_point, quad, corner)] = biasing.mixer_at(ctx, corner, mixer_point, sized)
    return ctx.currents[key]


def bias_currents(ctx, point, name):
    """Every bias current of the point at one corner."""
    lna_part = lna_bias_at(ctx, point.lna, point.drawn, point.match, name)
    mixer_part = mixer_bias_at(ctx, point.mixer, point.quad, name)
    quad_ua = biasing.quad_replica_at(ctx, name, mixer_sources_of(ctx, point.mixer, point.quad))
    return biasing.currents(name, ctx.bias[name].supply_ua, lna_part, mixer_part, quad_ua)


# LNA

def lna_drawn(ctx, point):
    kit_tt = ctx.kits["tt"]
    rl_length = lna.resistor_length(kit_tt, "rl", point.rl_ohm)
    rb_length = lna.resistor_length(kit_tt, "rb", point.rb_ohm)
    first = lna.bias(point, ctx.corners["tt"], ctx.tables["tt"], kit_tt, point.m1_current_ma * 1e-3, rl_length)
    return lna.Drawn(rl_length, rb_length, lna.esd_side(kit_tt, first.vgs_mirror), lna.esd_side(kit_tt, first.v_deg))


def lna_states(ctx, point, drawn, match=None, scale=1.0, names=CORNERS):
    currents = {name: lna_bias_at(ctx, point, drawn, match, name)["m1_ma"] * 1e-3 * scale for name in names}
    corners = {name: ctx.corners[name] for name in names}
    return lna.states_for(point, corners, ctx.tables, ctx.kits, drawn, currents, match)


def size_lna(ctx, cmix_ff, total_scale=1.0):
    """Every LNA candidate with its match and its noise figure at ss, best first."""
    found = []
    limits = {"s11_915": ctx.limits["s11_915"][1], "s11_band": ctx.limits["s11_band"][1],
              "noise_figure": ctx.limits["noise_figure"][1]}
    for current in M1_SHARE:
        for fingers in M1_FINGERS:
            for rl in RL_OHM:
                point = _lna_point(fingers, round(current * total_scale, 4), rl, cmix_ff)
                try:
                    drawn = lna_drawn(ctx, point)
                    states = lna_states(ctx, point, drawn)
                    search = lna.choose(point, states, limits)
                except ModelError as error:
                    found.append({"point": point, "error": str(error)})
                    continue
                match = search["chosen"]["match"]
                states = lna_states(ctx, point, drawn, match)
                rg = lna.gate_resistance(point)
                responses = {name: lna.response(point, state, match, lna.F0_HZ, rg_ohm=rg)
                             for name, state in states.items()}
                found.append({"point": point, "match": match, "drawn": drawn, "search": search,
                              "nf": {name: value["nf_db"] for name, value in responses.items()},
                              "gain": {name: value["gain_db"] for name, value in responses.items()}})
    usable = [entry for entry in found if "match" in entry]
    if not usable:
        raise SizingError("no LNA candidate has an input network: " + found[0]["error"])
    # the contest: a point over the hot supply budget ranks after every point within it
    usable.sort(key=lambda entry: (hot_supply_estimate(ctx, entry["point"], entry["drawn"], entry["match"],
                                                       total_scale) > HOT_LOW_MA * total_scale,
                                   entry["nf"]["ss"], entry["point"].m1_current_ma))
    return usable, found


def hot_supply_estimate(ctx, point, drawn, match, total_scale=1.0):
    """Supply at 85 C with low resistors for an LNA with the mixer's tail and the bias at their
    budgets. M1 and its mirror branch are modelled, and the rest follows the reference."""
    others = (TAIL_SHARE * (1 + 1 / TAIL_MIRROR_RATIO)) * total_scale + REPLICAS * REPLICA_UA * 1e-3
    hot = lna_bias_at(ctx, point, drawn, match, "hot_low")
    return (hot["m1_ma"] + 1e-3 * hot["m1_source_ua"] + others * ratios(ctx)["hot_low"]
            + ctx.bias["hot_low"].supply_ua * 1e-3)


# MIXER

def _round_up(value, grid):
    return round(math.ceil(value / grid - 1e-9) * grid, 6)


def _sized_device(table, length, vds, vsb, gm_id, current, finger_width, corner_table=None):
    """Fingers of a device for a gm/ID at tt, and its gm/ID at the corner of corner_table."""
    vgs = table.vgs(length, vds, vsb, gm_id=gm_id)
    width = current / table.at("ID_W", length, vgs, vds, vsb)
    fingers = max(1, math.ceil(width / finger_width - 1e-9))
    if corner_table is None:
        return fingers, gm_id
    vgs_corner = corner_table.vgs(length, vds, vsb, id_w=current / (fingers * finger_width))
    return fingers, corner_table.at("GM_ID", length, vgs_corner, vds, vsb)


def mixer_candidate(ctx, pair, gm_rdeg, quad_gm_id, tail_ma, rd_ohm=4000.0, twin_ff=100.0):
    """A mixer for one pair, one gm*Rdeg and one quad inversion level: the tail and the pair's VDS
    from their saturation at ss, RD for the gain target at ss within the headroom, and CIF for the
    IF pole at ss."""
    factor = ratios(ctx)
    table_tt, table_ss = ctx.tables["tt"], ctx.tables["ss"]
    fingers, finger_width, length = pair
    i_tail = tail_ma * 1e-3
    i_side_tt, i_side_ss = i_tail / 2, i_tail / 2 * factor["ss"]

    tail_fingers, tail_gm_id_ss = _sized_device(table_tt, TAIL_LENGTH_UM, 0.2, 0.0, TAIL_GM_ID, i_tail,
                                                TAIL_FINGER_WIDTH_UM, table_ss)
    tail_vds = _round_up(2 / tail_gm_id_ss + SATURATION_MARGIN_V, GRID_V)

    pair_width = fingers * finger_width
    vsb_guess = tail_vds + 0.1
    vgs = table_ss.vgs(length, 0.2, vsb_guess, id_w=i_side_ss / pair_width)
    pair_vds = _round_up(2 / table_ss.at("GM_ID", length, vgs, 0.2, vsb_guess) + SATURATION_MARGIN_V, GRID_V)
    vgs_tt = table_tt.vgs(length, pair_vds, vsb_guess, id_w=i_side_tt / pair_width)
    gm_tt = table_tt.at("GM", length, vgs_tt, pair_vds, vsb_guess) * pair_width
    rdeg = round(gm_rdeg / gm_tt, -1)
    rdeg_width = rdeg_width_um(ctx, rdeg, i_side_tt, pair_width, length)

    base = replace(_mixer_defaults(), pair_fingers=fingers, pair_finger_width_um=finger_width, pair_length_um=length,
                   pair_vds_v=pair_vds, tail_current_ma=tail_ma, tail_vds_v=tail_vds, tail_fingers=tail_fingers,
                   rdeg_ohm=rdeg, rdeg_width_um=rdeg_width, rd_ohm=rd_ohm, twin_ff=twin_ff)

    # quad: width for its gm/ID at balance at tt
    kit_tt = ctx.kits["tt"]
    lengths = mixer.drawn_lengths(base, kit_tt)
    b_tt = mixer.bias(base, design.Switch(design.QUAD_DEVICE, 4, 2.0, QUAD_LENGTH_UM), ctx.corners["tt"],
                      table_tt, kit_tt, lengths, i_tail)
    vgs_q = table_tt.vgs(QUAD_LENGTH_UM, b_tt.vds_quad, b_tt.v_x, gm_id=quad_gm_id)
    width = i_side_tt / 2 / table_tt.at("ID_W", QUAD_LENGTH_UM, vgs_q, b_tt.vds_quad, b_tt.v_x)
    # the fewest fingers whose width the layout writer draws
    low, high = QUAD_WIDTH_RANGE_UM
    fitting = [count for count in QUAD_FINGERS if low <= _round(width / count, 0.05) <= high]
    if not fitting:
        raise ModelError(f"a quad switch at gm/ID {quad_gm_id:g} is {width:.2f} um wide, which no count of "
                         f"{', '.join(map(str, QUAD_FINGERS))} fingers of {low:g} to {high:g} um gives")
    quad = design.Switch(design.QUAD_DEVICE, fitting[0], _round(width / fitting[0], 0.05), QUAD_LENGTH_UM)
    return base, quad


RDEG_SHARE = 0.5  # Rdeg's offset against the pair's threshold spread


def rdeg_width_um(ctx, ohm, current, pair_width, pair_length):
    """The narrowest kit width at which the offset of the two degeneration resistors, I*dR, is at
    most half the pair's threshold spread, and which is at least 1 um long."""
    limit = RDEG_SHARE * mismatch.threshold_sigma_v(pair_width, pair_length) / (current * ohm)
    try:
        narrowest = mismatch.resistor_width_um(ohm, limit, mismatch.kit_terms().high_po_sheet)
    except mismatch.MismatchError as error:
        raise ModelError(f"Rdeg of {ohm:g} ohm: {error}") from None
    for width in mismatch.HIGH_PO_WIDTHS_UM:
        if width < narrowest:
            continue
        try:
            lna.resistor_length(ctx.kits["tt"], mixer.kit_name("rdeg", width), ohm)
        except ModelError:
            continue
        return width
    raise ModelError(f"Rdeg of {ohm:g} ohm is under 1 um long at every width from {narrowest:g} um")


def _state(ctx, mixer_point, quad, name, tail_scale=1.0):
    lengths = mixer.drawn_lengths(mixer_point, ctx.kits["tt"])
    tail = mixer_bias_at(ctx, mixer_point, quad, name)["tail_ma"]
    return mixer.state_at(mixer_point, quad, ctx.corners[name], ctx.tables[name], ctx.kits[name], ctx.kits["tt"],
                          lengths, tail * 1e-3 * tail_scale)


def set_rd_and_cif(ctx, lna_point, lna_state_ss, match, mixer_point, quad):
    """RD for the gain target at ss, held under the quad's saturation at ss, then CIF for the IF
    pole at ss. Returns the mixer and whether the gain target was reached."""
    point = mixer_point
    for _ in range(3):
        state = _state(ctx, point, quad, "ss")
        full = mixer.gate_amplitude(state, mixer.LO_V)
        response = mixer.rf_response(lna_point, lna_state_ss, match, state, full, mixer.F_RF_HZ)
        gain = mixer.conversion_gain_db(state, full, response, mixer.F_IF_HZ)
        wanted = point.rd_ohm * 10 ** ((GAIN_TARGET_SS_DB - gain) / 20)
        b = state.bias
        room = ctx.corners["ss"].vdd - b.v_x - 2 / b.gm_id_quad - SATURATION_MARGIN_V
        rd_ss_max = room / b.i_side
        rd_max = rd_ss_max * point.rd_ohm / b.rd  # back to its value at tt
        rd = round(min(wanted, rd_max), -1)
        if rd <= 0:
            raise ModelError(f"the quad has no room at ss: its sources at {b.v_x:.3f} V")
        point = replace(point, rd_ohm=rd)
        state = _state(ctx, point, quad, "ss")
        capacitance = 1 / (2 * math.pi * state.bias.rd * IF_POLE_SS_HZ)
        fixed = capacitance - mixer.IF_LOAD_F - _if_parasitic(state)
        cif = max(_round(fixed * 1e15 / _mim_ratio(state), MIM_GRID_FF), 100.0)
        point = replace(point, cif_ff=cif)
    return point, wanted <= rd_max


def _mim_ratio(state):
    return state.mim(1000.0) / 1e-12


def _if_parasitic(state):
    b, table, quad = state.bias, state.table, state.quad
    drains = 2 * table.at("CDD", quad.length_um, b.vgs_quad, b.vds_quad, b.v_x) * quad.width_um
    return drains + state.kit.end_capacitance(mixer.kit_name("rd", state.mixer.rd_width_um), state.lengths["rd"])


# EVALUATION

@dataclass(frozen=True)
class Point:
    lna: Lna
    match: lna.Match
    drawn: lna.Drawn
    mixer: Mixer
    quad: Switch


def twin_capacitance_ff(point, state, match):
    """The capacitance of lna_out without the mixer: M2's drain, RL's body and the wiring."""
    bare = replace(point, cmix_ff=0.0)
    net, _ = lna.build(bare, state, match)
    omega = 2 * math.pi * lna.F0_HZ
    (voltages,) = net.solve(omega, {"lna_out": 1.0})
    return (1 / voltages.across("lna_out", "vss")).imag / omega * 1e15


def supply_parts_ma(ctx, point, name="tt"):
    """The supply current's parts at a corner, as modelled."""
    found = bias_currents(ctx, point, name)
    return {
        "M1": found.m1_ma,
        "M1 mirror branch": found.m1_source_ua * 1e-3,
        "mixer tail": found.tail_ma,
        "tail mirror branch": found.tail_source_ua * 1e-3,
        "reference core": found.reference_ua * 1e-3,
        "bias replicas": sum(found.replicas_ua) * 1e-3,
    }


def supply_ma(ctx, point):
    """Supply current at every corner and at 85 C with low resistors, from the modelled bias
    currents."""
    found = {name: bias_currents(ctx, point, name).supply_ma for name in ctx.corners}
    return found, found["tt"]


def evaluate(ctx, point, expansions=None, tail_scale=1.0, m1_scale=1.0, detail=True, twin=True):
    """Every row of the specification predicted at tt, ss and ff. IIP3 needs the expansions of M1
    and M2 at every corner, and is NaN without them."""
    rows, extra = {}, {}
    lna_point = point.lna
    states = lna_states(ctx, lna_point, point.drawn, point.match, scale=m1_scale)
    rg = lna.gate_resistance(lna_point)
    supply, supply_tt = supply_ma(ctx, point)
    mixer_states = {name: _state(ctx, point.mixer, point.quad, name, tail_scale) for name in CORNERS}
    pair = pair_expansions(ctx, mixer_states) if expansions else None
    for name in CORNERS:
        state = states[name]
        match_rows = {case: lna.match_figures(lna_point, state, point.match, case) for case in lna.STACKS}
        schematic = lna.schematic_match(lna_point, state, point.match)
        lna_response = lna.response(lna_point, state, point.match, lna.F0_HZ, rg_ohm=rg)
        mixer_state = mixer_states[name]
        margin, full, low = mixer.lo_margin(mixer_state)
        response = mixer.rf_response(lna_point, state, point.match, mixer_state, full, mixer.F_RF_HZ, twin=twin)
        gain = mixer.conversion_gain_db(mixer_state, full, response, mixer.F_IF_HZ)
        high = mixer.rf_response(lna_point, state, point.match, mixer_state, full, mixer.F_RF_HIGH_HZ, twin=twin)
        droop = mixer.conversion_gain_db(mixer_state, full, high, mixer.F_IF_HIGH_HZ) - gain
        intercepts = {"lna": {"worse": math.nan}, "total": {"worse": math.nan}, "pair": math.nan}
        if expansions:
            intercepts = mixer.iip3(lna_point, state, point.match, mixer_state, full, expansions[name], pair[name])
        ft = (mixer.feedthrough(lna_point, state, point.match, mixer_state, full, response["current"], twin)
              if detail else None)
        rows[name] = {
            "s11_915": match_rows["nominal"]["s11_915_db"],
            "s11_band": match_rows["nominal"]["s11_band_db"],
            "conversion_gain": gain,
            "if_droop": droop,
            "supply_current": supply[name],
            "lo_feedthrough": ft.worst_dbc if ft else math.nan,
            "noise_figure": lna_response["nf_db"],
            "iip3": intercepts["total"]["worse"],
            "lo_margin": margin,
            "startup": startup_us(point, state),
        }
        extra[name] = {
            "stacked": {case: (row["s11_915_db"], row["s11_band_db"]) for case, row in match_rows.items()
                        if case != "nominal"},
            "lna_gain_db": lna_response["gain_db"],
            "lna_iip3_dbm": intercepts["lna"]["worse"],
            "pair_iip3_dbm": intercepts["pair"],
            "cascade_nf_db": mixer.cascade_nf_db(lna_point, state, point.match, mixer_state, twin=twin),
            "feedthrough": ft,
            "gate_amplitude_v": full.gate_amplitude,
            "low_gate_amplitude_v": low.gate_amplitude,
            "switching_b1": full.harmonics[0],
            "if_pole_mhz": mixer.if_pole_hz(mixer_state, full) / 1e6,
            "headroom": {**mixer.headroom(point.mixer, mixer_state.bias, ctx.corners[name].vdd),
                         "reference": ctx.bias[name].headroom_v - reference.MIN_HEADROOM_V},
            "bias": mixer_state.bias,
            "lna_bias": state["bias"],
            "gm_rdeg": mixer_state.bias.gm_pair * mixer_state.bias.rdeg,
            "cmix_ff": mixer.input_capacitance(mixer_state, full, state) * 1e15,
            "gate_impedances": {order: mixer.gate_impedances(lna_point, state, point.match, mixer_state, full, order,
                                                             twin) for order in (2, 4)},
            "quad_narrowed": mixer.narrowed_feedthrough(mixer_state, full, response["current"]) if detail else None,
            "rg_ohm": rg,
            "nf_without_rg_db": lna.response(lna_point, state, point.match, lna.F0_HZ)["nf_db"],
            "schematic_match": schematic,
        }
    extra["hot_low"] = {"supply_current": supply["hot_low"]}
    extra["supply_tt_ma"] = supply_tt
    return rows, extra


def crossing_rows(ctx, point):
    """S11 and the noise figure with Rg at every crossing, found as the corner rows are."""
    corners = tuple(dict.fromkeys(corner for corner, _ in CROSSINGS.values()))
    states = lna_states(ctx, point.lna, point.drawn, point.match, names=corners)
    rg = lna.gate_resistance(point.lna)
    found = {}
    for name, (corner, case) in CROSSINGS.items():
        state = states[corner]
        match_row = lna.match_figures(point.lna, state, point.match, case)
        found[name] = {
            "s11_915": match_row["s11_915_db"],
            "s11_band": match_row["s11_band_db"],
            "noise_figure": lna.response(point.lna, state, point.match, lna.F0_HZ, case=case, rg_ohm=rg)["nf_db"],
        }
    return found


def startup_us(point, state):
    """The ramp plus the time for M1's gate to charge through RB into the DC block to 5 %."""
    rb = state["kit"].resistance("rb", point.drawn.rb_length_um)
    return 10.0 + STARTUP_SETTLE_FACTOR * rb * point.match.cb_pf * 1e-12 * 1e6


def margins(ctx, rows):
    """Margin of every row at every corner against its limit, positive when met."""
    found = {}
    for corner, values in rows.items():
        for row, value in values.items():
            bound, limit = ctx.limits[row]
            found[(corner, row)] = (limit - value) if bound == "max" else (value - limit)
    return found


def budget_margins(ctx, rows, extra):
    """Margins against the sizer's own budgets, which sit inside the limits."""
    found = {
        "noise_figure at ss": NF_SS_DB - rows["ss"]["noise_figure"],
        "conversion_gain at ss": rows["ss"]["conversion_gain"] - GAIN_SS_DB,
        "supply at 85 C, low R": HOT_LOW_MA - extra["hot_low"]["supply_current"],
    }
    for corner in CORNERS:
        found[f"iip3 at {corner}"] = rows[corner]["iip3"] - IIP3_DBM
        found[f"lo_feedthrough at {corner}"] = FEEDTHROUGH_DBC - rows[corner]["lo_feedthrough"]
        found[f"lo_margin at {corner}"] = mixer.LO_MARGIN_LIMIT_DB - rows[corner]["lo_margin"]
        found[f"if_droop at {corner}"] = rows[corner]["if_droop"] - (ctx.limits["if_droop"][1] + DROOP_MARGIN_DB)
    return found


# SEARCH

def lna_expansions(ctx, point, match, drawn, scale=1.0):
    """M1's and M2's expansions at every corner."""
    states = lna_states(ctx, point, drawn, match, scale)
    corners = {name: ctx.corners[name] for name in CORNERS}
    folder = ctx.workdir / f"expansions_{point.m1_fingers}_{point.m1_current_ma * scale:g}_{point.rl_ohm:g}"
    ctx.runs += 4 * len(CORNERS)
    return lna.measure_expansions(point, corners, states, folder)


def pair_expansions(ctx, states):
    """The pair device's expansion at every corner, swept once for each device and bias."""
    def key(name):
        b = states[name].bias
        return (name, mixer.pair_fet(states[name].mixer), round(b.vgs_pair, 6), round(b.v_x - b.v_source, 6),
                round(b.v_source, 6))

    missing = {name: state for name, state in states.items() if key(name) not in ctx.pair_expansions}
    if missing:
        folder = ctx.workdir / f"pair_{len(ctx.pair_expansions)}"
        found = mixer.measure_pair_expansions(missing, ctx.corners, folder)
        ctx.runs += 2 * len(missing)
        ctx.pair_expansions.update({key(name): terms for name, terms in found.items()})
    return {name: ctx.pair_expansions[key(name)] for name in states}


@dataclass
class Candidate:
    point: Point
    rows: dict
    extra: dict
    score: float  # the least budget margin, dB
    gain_reached: bool
    label: str



def _score(ctx, rows, extra):
    budget = budget_margins(ctx, rows, extra)
    headroom = min(min(extra[name]["headroom"].values()) for name in CORNERS)
    limit = min(margins(ctx, rows).values())
    switching = min(quad_check(rows[name]["lo_margin"]) for name in CORNERS)
    # a point that misses a limit, has no headroom at a corner, or whose quad is rejected ranks
    # below every point that does not
    penalty = 0.0 if min(limit, headroom, switching) >= 0 else -100.0 + min(limit, 100 * headroom, switching)
    return min(budget.values()) + penalty


def quad_check(lo_margin_db):
    """Room under the quad's rejection level, 0.7 dB of lo_margin; negative for a rejected quad."""
    return mixer.LO_MARGIN_LIMIT_DB - lo_margin_db


def _candidate(ctx, lna_entry, twin_ff, expansions, pair, gm_rdeg, quad_gm_id, tail_ma, log):
    lna_point, match, drawn = lna_entry["point"], lna_entry["match"], lna_entry["drawn"]
    label = f"pair {pair[0]}x{pair[1]:g}/{pair[2]:g}, gm*Rdeg {gm_rdeg:g}, quad gm/ID {quad_gm_id:g}"
    try:
        mixer_point, quad = mixer_candidate(ctx, pair, gm_rdeg, quad_gm_id, tail_ma,
                                            twin_ff=twin_ff)
        states = lna_states(ctx, lna_point, drawn, match)
        mixer_point, reached = set_rd_and_cif(ctx, lna_point, states["ss"], match, mixer_point, quad)
        point = Point(lna_point, match, drawn, mixer_point, quad)
        rows, extra = evaluate(ctx, point, expansions)
    except (ModelError, lookup.TableError) as error:
        log(f"  {label}: {error}")
        return None
    found = Candidate(point, rows, extra, _score(ctx, rows, extra), reached, label)
    (corner, row), margin = min(margins(ctx, rows).items(), key=lambda item: item[1])
    headroom = min((value, f"{part} at {name}") for name in CORNERS for part, value in extra[name]["headroom"].items())
    log(f"  {label}: RD {mixer_point.rd_ohm:g} ohm, CIF {mixer_point.cif_ff:g} fF, quad "
        f"{quad.fingers}x{quad.finger_width_um:g}, least budget margin {found.score:.2f}, least limit margin "
        f"{margin:.2f} ({row} at {corner}), least headroom {headroom[0]:.3f} V ({headroom[1]})")
    return found


def search(ctx, total_ma=TOTAL_MA, log=print):
    """The best point for a total supply budget at tt."""
    scale = total_ma / TOTAL_MA
    tail_ma = round(TAIL_SHARE * scale, 4)
    log(f"LNA candidates (M1 {', '.join(f'{value * scale:.3f}' for value in M1_SHARE)} mA)")
    lna_candidates, _ = size_lna(ctx, CMIX_FIRST_FF, scale)
    for entry in lna_candidates:
        point = entry["point"]
        log(f"  M1 {point.m1_fingers}x{point.m1_finger_width_um:g}, {point.m1_current_ma:g} mA, RL {point.rl_ohm:g}: "
            f"NF at ss {entry['nf']['ss']:.2f} dB, supply at 85 C low R "
            f"{hot_supply_estimate(ctx, point, entry['drawn'], entry['match'], scale):.3f} mA, Lg {entry['match'].lg_nh:g} nH, Ls {entry['match'].ls_nh:g} nH")

    # IIP3 follows the LNA's gain dB for dB, so when the best mixer behind one LNA misses it, the
    # next LNA tried is the best for noise among those with at least that much less gain
    best, most_gain, tries = None, math.inf, 0
    for entry in lna_candidates:
        if tries == LNA_TRIES or (best and best.score >= 0):
            break
        if max(entry["gain"].values()) > most_gain:
            continue
        tries += 1
        lna_point, match = entry["point"], entry["match"]
        states = lna_states(ctx, lna_point, entry["drawn"], match)
        twin = _round(twin_capacitance_ff(lna_point, states["tt"], match), 1.0)
        expansions = lna_expansions(ctx, lna_point, match, entry["drawn"])
        log(f"mixer candidates behind M1 {lna_point.m1_fingers} fingers, RL {lna_point.rl_ohm:g} ohm")
        first_quad = QUAD_GM_ID[(len(QUAD_GM_ID) - 1) // 2]
        found = [_candidate(ctx, entry, twin, expansions, pair, gm_rdeg, first_quad, tail_ma, log)
                 for pair in PAIR_OPTIONS for gm_rdeg in GM_RDEG]
        found = [item for item in found if item]
        if not found:
            continue
        leader = max(found, key=lambda item: item.score)
        pair = (leader.point.mixer.pair_fingers, leader.point.mixer.pair_finger_width_um,
                leader.point.mixer.pair_length_um)
        gm_rdeg = float(leader.label.split("gm*Rdeg ")[1].split(",")[0])
        for quad_gm_id in QUAD_GM_ID:
            if quad_gm_id != first_quad:
                item = _candidate(ctx, entry, twin, expansions, pair, gm_rdeg, quad_gm_id, tail_ma, log)
                if item:
                    found.append(item)
        leader = max(found, key=lambda item: item.score)
        if best is None or leader.score > best.score:
            best = leader
        most_gain = gain_ceiling(entry["gain"], leader.rows)
    if best is None:
        raise SizingError("no mixer candidate could be biased")
    return refine(ctx, best, tail_ma, log)


def gain_ceiling(gain, rows):
    """The most gain, at its highest corner, that the next LNA tried may have: this LNA's less the
    worst corner's IIP3 shortfall against the budget."""
    values = [rows[name]["iip3"] for name in CORNERS]
    if not all(math.isfinite(value) for value in values):
        raise SizingError(f"IIP3 of {values} has a value that is not a finite number")
    return max(gain.values()) - max(max(IIP3_DBM - value for value in values), 0.0)


def refine(ctx, chosen, tail_ma, log):
    """The LNA's load set to the mixer's input, the match solved again, and the twin and RD set
    for that LNA."""
    point = chosen.point
    cmix = _round(chosen.extra["tt"]["cmix_ff"], 1.0)
    lna_point = replace(point.lna, cmix_ff=cmix)
    limits = {"s11_915": ctx.limits["s11_915"][1], "s11_band": ctx.limits["s11_band"][1],
              "noise_figure": ctx.limits["noise_figure"][1]}
    drawn = lna_drawn(ctx, lna_point)
    states = lna_states(ctx, lna_point, drawn)
    match = lna.choose(lna_point, states, limits)["chosen"]["match"]
    states = lna_states(ctx, lna_point, drawn, match)
    twin = _round(twin_capacitance_ff(lna_point, states["tt"], match), 1.0)
    mixer_point = replace(point.mixer, twin_ff=twin)
    mixer_point, reached = set_rd_and_cif(ctx, lna_point, states["ss"], match, mixer_point, point.quad)
    final = Point(lna_point, match, drawn, mixer_point, point.quad)
    rows, extra = evaluate(ctx, final, lna_expansions(ctx, lna_point, match, drawn))
    log(f"refined: mixer input {cmix:g} fF at lna_out, twin {twin:g} fF, Lg {match.lg_nh:g} nH, Ls {match.ls_nh:g} nH")
    return Candidate(final, rows, extra, _score(ctx, rows, extra), reached, chosen.label)


# THE DESIGN FILE

ROW_UNITS = {"s11_915": "db", "s11_band": "db", "conversion_gain": "db", "if_droop": "db", "supply_current": "ma",
             "lo_feedthrough": "dbc", "noise_figure": "db", "iip3": "dbm", "lo_margin": "db", "startup": "us"}


def sections_of(ctx, point):
    """The design as named tables of plain values, in the order they are written."""
    lengths = mixer.drawn_lengths(point.mixer, ctx.kits["tt"])
    drawn = dict(vars(point.drawn))
    drawn.update({f"{name}_length_um": value for name, value in lengths.items()})
    return {
        "quad": {"device": point.quad.device, "fingers": point.quad.fingers,
                 "finger_width_um": point.quad.finger_width_um, "length_um": point.quad.length_um},
        "lna": dict(vars(point.lna)),
        "match": dict(vars(point.match)),
        "mixer": dict(vars(point.mixer)),
        "reference": dict(vars(ctx.reference)),
        "drawn": drawn,
    }


def point_of(ctx, sections):
    """A point from its tables, the reference's sizes set in ctx."""
    try:
        quad = design.Switch(**sections["quad"])
        lna_point = Lna(**sections["lna"])
        mixer_point = Mixer(**sections["mixer"])
        set_reference(ctx, reference.Reference(**sections["reference"]))
    except TypeError as error:
        raise SizingError(f"a table of the design can't be read ({error})") from None
    match = lna.Match(**sections["match"])
    drawn = lna_drawn(ctx, lna_point)
    return Point(lna_point, match, drawn, mixer_point, quad)


def misses_of(ctx, rows):
    found = []
    for (corner, row), margin in margins(ctx, rows).items():
        if margin < 0:
            bound, limit = ctx.limits[row]
            found.append({"row": row, "corner": corner, "predicted": round(rows[corner][row], 3),
                          f"limit_{bound}": limit, "margin": round(margin, 3)})
    return found


def mirror_halved(ctx, point):
    """The worst corner's conversion gain with M1's current halved, as the mirror_halved fault does
    by doubling the reference device's fingers."""
    rows, _ = evaluate(ctx, point, m1_scale=0.5, detail=False)
    worst = min(CORNERS, key=lambda name: rows[name]["conversion_gain"])
    limit = ctx.limits["conversion_gain"][1]
    return {"corner": worst, "conversion_gain_db": round(rows[worst]["conversion_gain"], 3),
            "limit_min": limit, "caught": rows[worst]["conversion_gain"] < limit}


def quad_narrowed(ctx, extra):
    """LO feedthrough at each corner with one quad switch at a quarter of its width, as the
    quad_narrowed fault plants it."""
    found = {name: extra[name]["quad_narrowed"] for name in CORNERS}
    worst = max(CORNERS, key=lambda name: found[name].dbc)
    limit = ctx.limits["lo_feedthrough"][1]
    table = {f"lo_feedthrough_{name}_dbc": round(found[name].dbc, 3) for name in CORNERS}
    table.update({"corner": worst, "commutation_dbc": round(found[worst].commutation_dbc, 3),
                  "capacitive_dbc": round(found[worst].capacitive_dbc, 3),
                  "offset_mv": round(1e3 * found[worst].offset_v, 2), "limit_max": limit,
                  "caught": found[worst].dbc > limit})
    return table


def startup_removed(ctx):
    """A core that never leaves its zero-current state ends under the floor, so the row reads the run
    length."""
    limit = ctx.limits["startup"][1]
    return {"startup_us": STARTUP_RUN_US, "limit_max": limit, "caught": STARTUP_RUN_US > limit}


def detail_of(extra):
    """The figures behind the rows that the benches are compared with."""
    impedance_p, impedance_n = extra["gate_impedances"][2]
    feedthrough = extra["feedthrough"]
    schematic = extra["schematic_match"]
    values = {
        "lna_gain_db": extra["lna_gain_db"],
        "lna_iip3_dbm": extra["lna_iip3_dbm"],
        "pair_iip3_dbm": extra["pair_iip3_dbm"],
        "cascade_nf_db": extra["cascade_nf_db"],
        "rg_ohm": extra["rg_ohm"],
        "nf_without_rg_db": extra["nf_without_rg_db"],
        "gate_amplitude_v": extra["gate_amplitude_v"],
        "low_gate_amplitude_v": extra["low_gate_amplitude_v"],
        "feedthrough_nominal_dbc": feedthrough.nominal_dbc if feedthrough else math.nan,
        "feedthrough_median_dbc": feedthrough.median_dbc if feedthrough else math.nan,
        "if_pole_mhz": extra["if_pole_mhz"],
        "gm_rdeg": extra["gm_rdeg"],
        "gate_2lo_p_re_ohm": impedance_p.real,
        "gate_2lo_p_im_ohm": impedance_p.imag,
        "gate_2lo_n_re_ohm": impedance_n.real,
        "gate_2lo_n_im_ohm": impedance_n.imag,
        "s11_915_schematic_db": schematic["s11_915_db"],
        "s11_band_schematic_db": schematic["s11_band_db"],
        **{f"zin_{frequency}_schematic_{part}_ohm": getattr(schematic["zin"][frequency], attribute)
           for frequency in (902, 915, 928) for part, attribute in (("re", "real"), ("im", "imag"))},
    }
    return {key: round(float(value), 4) for key, value in values.items() if math.isfinite(value)}


def crossing_tables(rows, extra):
    """The [prediction.CROSSING] tables, hot_low's supply current first."""
    tables = {name: {} for name in rows}
    tables["hot_low"] = {"supply_current_ma": round(extra["hot_low"]["supply_current"], 3)}
    for name, values in rows.items():
        tables[name].update({f"{row}_{ROW_UNITS[row]}": round(value, 3) for row, value in values.items()})
    return {f"prediction.{name}": table for name, table in tables.items()}


def design_text(ctx, point, rows, extra, crossings, fault, overrides, command, feasible):
    sections = sections_of(ctx, point)
    bias = biasing.network(ctx, point, TAIL_MIRROR_RATIO)
    sections = {**{name: table for name, table in sections.items() if name != "drawn"}, "bias": bias,
                "drawn": {**sections["drawn"], **biasing.drawn(ctx, point, bias)}}
    for name in CORNERS:
        sections[f"prediction.{name}"] = {f"{row}_{ROW_UNITS[row]}": round(value, 3)
                                          for row, value in rows[name].items()}
    sections.update(crossing_tables(crossings, extra))
    for name in CORNERS:
        sections[f"detail.{name}"] = detail_of(extra[name])
    sections["budget"] = {key.replace(" ", "_").replace(",", ""): round(value, 3)
                          for key, value in budget_margins(ctx, rows, extra).items()}
    sections["fault.mirror_halved"] = fault
    sections["fault.quad_narrowed"] = quad_narrowed(ctx, extra)
    sections["fault.startup_removed"] = startup_removed(ctx)
    lists = {"miss": misses_of(ctx, rows),
             "override": [{"name": f"{item.table}.{item.key}", "value": item.value, "run": item.run}
                          for item in overrides]}
    top = {"placeholder": False, "feasible": feasible, "command": command}
    return design.dump(sections, lists, top=top)


def size(tables_folder, limits_path, overrides_path, workdir, total_ma=TOTAL_MA, best=False,
         command="mouse-tuner size", log=print):
    """The sized design as the text of design/frontend.toml, and the report's data."""
    started = time.monotonic()
    ctx = context(tables_folder, limits_path, workdir)
    overrides = design.read_overrides(overrides_path)
    chosen = search(ctx, total_ma, log)
    point = chosen.point

    # overrides after the solve, then every figure again for the point as written
    if overrides:
        sections = design.apply_overrides(sections_of(ctx, point), overrides, str(overrides_path))
        point = point_of(ctx, sections)
    rows, extra = chosen.rows, chosen.extra
    if overrides:
        rows, extra = evaluate(ctx, point, lna_expansions(ctx, point.lna, point.match, point.drawn))
    fault = mirror_halved(ctx, point)
    misses = misses_of(ctx, rows)
    if misses and not best:
        worst = {}
        for miss in misses:
            if miss["row"] not in worst or miss["margin"] < worst[miss["row"]]["margin"]:
                worst[miss["row"]] = miss
        lines = [f"{row} at {miss['corner']}: best predicted {miss['predicted']:g} against "
                 f"{'at most' if 'limit_max' in miss else 'at least'} "
                 f"{miss.get('limit_max', miss.get('limit_min')):g}" for row, miss in worst.items()]
        raise SizingError(f"no point meets every row for {total_ma:g} mA at tt; rows that can't be met:\n  "
                          + "\n  ".join(lines) + "\n(`mouse-tuner size --best` writes the best point anyway)")
    crossings = crossing_rows(ctx, point)
    text = design_text(ctx, point, rows, extra, crossings, fault, overrides, command, not misses)
    return text, {"context": ctx, "point": point, "rows": rows, "extra": extra, "crossings": crossings,
                  "fault": fault, "misses": misses,
                  "overrides": overrides, "seconds": time.monotonic() - started, "runs": ctx.runs,
                  "supply_parts": supply_parts_ma(ctx, point), "total_ma": total_ma}


# REPORT

def report(data):
    ctx, point, rows, extra = data["context"], data["point"], data["rows"], data["extra"]
    lna_point, mixer_point, quad, match = point.lna, point.mixer, point.quad, point.match
    lines = [
        "CONTEST",
        f"noise figure at ss {rows['ss']['noise_figure']:.2f} dB (budget {NF_SS_DB:g}, limit "
        f"{ctx.limits['noise_figure'][1]:g}) against supply at 85 C with low resistors "
        f"{extra['hot_low']['supply_current']:.3f} mA (budget {HOT_LOW_MA:g}, limit {ctx.limits['supply_current'][1]:g})",
        "",
        "POINT",
        f"M1 and M2 {lna_point.m1_fingers} x {lna_point.m1_finger_width_um:g} / {lna_point.m1_length_um:g} um, "
        f"M1 {lna_point.m1_current_ma:g} mA at tt, mirror ratio {lna_point.mirror_ratio:g}, RL {lna_point.rl_ohm:g} ohm, "
        f"RB {lna_point.rb_ohm:g} ohm",
        f"Lg {match.lg_nh:g} nH, Ls {match.ls_nh:g} nH, Cb {match.cb_pf:g} pF, Cex {match.cex_pf:g} pF",
        f"pair {mixer_point.pair_fingers} x {mixer_point.pair_finger_width_um:g} / {mixer_point.pair_length_um:g} um, "
        f"tail {mixer_point.tail_current_ma:g} mA, Rdeg {mixer_point.rdeg_ohm:g} ohm ({mixer_point.rdeg_width_um:g} um "
        f"wide), RD {mixer_point.rd_ohm:g} ohm, CIF {mixer_point.cif_ff:g} fF, twin {lna_point.rl_ohm:g} ohm with "
        f"{mixer_point.twin_ff:g} fF",
        f"quad {quad.fingers} x {quad.finger_width_um:g} / {quad.length_um:g} um per switch, LO coupling "
        f"{mixer_point.clo_ff:g} fF",
        f"reference core {ctx.bias['tt'].core_ua:.2f} uA at tt, K {ctx.reference.k}, RREF {ctx.reference.rref_ohm:.0f} ohm",
        "",
        f"{'ROW':<28}" + "".join(f"{name:>10}" for name in CORNERS) + f"{'limit':>10}",
    ]
    for row in ROW_UNITS:
        bound, limit = ctx.limits[row]
        lines.append(f"{row + ' (' + ROW_UNITS[row] + ')':<28}" + "".join(f"{rows[name][row]:>10.2f}" for name in CORNERS)
                     + f"{('<= ' if bound == 'max' else '>= ') + format(limit, 'g'):>10}")
        if row == "noise_figure":
            lines.append(f"{'  at the pair drains (dB)':<28}" + "".join(f"{extra[name]['cascade_nf_db']:>10.2f}"
                                                                         for name in CORNERS) + f"{'no row':>10}")
    details = [
        ("LNA gain (dB)", "lna_gain_db"), ("LNA IIP3, pair on (dBm)", "lna_iip3_dbm"),
        ("pair IIP3, inferred (dBm)", "pair_iip3_dbm"), ("gm*Rdeg", "gm_rdeg"), ("LO at the quad gates (V)", "gate_amplitude_v"),
        ("IF pole (MHz)", "if_pole_mhz"), ("mixer input at lna_out (fF)", "cmix_ff"),
    ]
    lines += ["", "DETAIL"]
    for label, key in details:
        lines.append(f"{label:<28}" + "".join(f"{extra[name][key]:>10.2f}" for name in CORNERS))
    lines.append(f"{'feedthrough nominal (dBc)':<28}" + "".join(f"{extra[name]['feedthrough'].nominal_dbc:>10.1f}" for name in CORNERS))
    lines.append(f"{'feedthrough median (dBc)':<28}" + "".join(f"{extra[name]['feedthrough'].median_dbc:>10.1f}" for name in CORNERS))
    for order in (2, 4):
        for index, gate in enumerate(("M3", "M4")):
            lines.append(f"{gate + ' gate at ' + str(order) + ' f_LO (ohm)':<28}" + "".join(
                f"{abs(extra[name]['gate_impedances'][order][index]):>10.1f}" for name in CORNERS))
    for case in ("stack_high", "stack_low"):
        lines.append(f"{'S11 band ' + case + ' (dB)':<28}" + "".join(f"{extra[name]['stacked'][case][1]:>10.2f}" for name in CORNERS))
    for part in ("tail", "pair", "quad", "pair_gate_bias", "quad_gate_bias", "reference"):
        lines.append(f"{'headroom ' + part + ' (V)':<28}" + "".join(f"{extra[name]['headroom'][part]:>10.3f}" for name in CORNERS))
    crossings = data["crossings"]
    lines.append(f"crossings: S11 band {crossings['stack_high']['s11_band']:.2f} dB at stack_high (ss) and "
                 f"{crossings['stack_low']['s11_band']:.2f} dB at stack_low (ff), noise figure "
                 f"{crossings['hot_low']['noise_figure']:.2f} dB at hot_low")
    lines += ["", "SUPPLY AT TT (mA)"]
    lines += [f"  {name:<24}{value:>8.4f}" for name, value in data["supply_parts"].items()]
    lines.append(f"  {'total':<24}{sum(data['supply_parts'].values()):>8.4f}")
    fault = data["fault"]
    lines += ["", "BUDGET MARGINS"]
    lines += [f"  {name:<28}{value:>8.2f}" for name, value in budget_margins(ctx, rows, extra).items()]
    lines += ["", f"mirror_halved: conversion gain {fault['conversion_gain_db']:.2f} dB at {fault['corner']}, "
              f"{'caught' if fault['caught'] else 'NOT caught'} by the row (at least {fault['limit_min']:g} dB)"]
    if data["misses"]:
        lines += ["", "MISSES"]
        lines += [f"  {miss['row']} at {miss['corner']}: {miss['predicted']:g} (margin {miss['margin']:g})"
                  for miss in data["misses"]]
    lines += ["", f"{data['runs']} ngspice runs, {data['seconds']:.0f} s"]
    return "\n".join(lines)


# TRADE STUDY

TRADE_RL_OHM = (250.0, 300.0, 350.0, 400.0, 450.0, 500.0, 600.0)
TRADE_GM_RDEG = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)


def _trade_row(ctx, point, expansions, label, value, twin=True):
    rows, extra = evaluate(ctx, point, expansions, twin=twin)
    return {
        "sweep": label, "value": value,
        "lna_gain_ss_db": extra["ss"]["lna_gain_db"],
        "nf_ss_db": rows["ss"]["noise_figure"],
        "cascade_nf_ss_db": extra["ss"]["cascade_nf_db"],
        "iip3_worst_dbm": min(rows[name]["iip3"] for name in CORNERS),
        "gain_least_db": min(rows[name]["conversion_gain"] for name in CORNERS),
        "feedthrough_worst_dbc": max(rows[name]["lo_feedthrough"] for name in CORNERS),
        "feedthrough_nominal_ff_dbc": extra["ff"]["feedthrough"].nominal_dbc,
    }


def trade(ctx, point, log=print):
    """RL, the pair's degeneration, its area and the twin, each moved alone about the point."""
    found = []
    for rl in TRADE_RL_OHM:
        lna_point = replace(point.lna, rl_ohm=rl)
        moved = replace(point, lna=lna_point, drawn=lna_drawn(ctx, lna_point))
        expansions = lna_expansions(ctx, lna_point, point.match, moved.drawn)
        found.append(_trade_row(ctx, moved, expansions, "rl_ohm", rl))
        log(f"  RL {rl:g} ohm: {found[-1]}")
    expansions = lna_expansions(ctx, point.lna, point.match, point.drawn)
    gm = _state(ctx, point.mixer, point.quad, "tt").bias.gm_pair
    for gm_rdeg in TRADE_GM_RDEG:
        moved = replace(point, mixer=replace(point.mixer, rdeg_ohm=round(gm_rdeg / gm, -1)))
        found.append(_trade_row(ctx, moved, expansions, "gm_rdeg", gm_rdeg))
        log(f"  gm*Rdeg {gm_rdeg:g}: {found[-1]}")
    for fingers, width, length in PAIR_OPTIONS:
        moved = replace(point, mixer=replace(point.mixer, pair_fingers=fingers, pair_finger_width_um=width,
                                             pair_length_um=length))
        try:
            found.append(_trade_row(ctx, moved, expansions, "pair_area_um2", fingers * width * length))
        except (ModelError, lookup.TableError) as error:
            log(f"  pair {fingers} x {width:g} / {length:g}: {error}")
    found.append(_trade_row(ctx, point, expansions, "twin", 1.0))
    found.append(_trade_row(ctx, point, expansions, "twin", 0.0, twin=False))
    return found


def trade_plots(rows, command):
    """Two SVG plots: the rows' margins against the LNA's gain as RL moves, and the pair's
    degeneration against noise figure, IIP3, gain and feedthrough."""
    header = f"<!-- Generated by `{command}`; do not edit. -->\n"
    rl = [row for row in rows if row["sweep"] == "rl_ohm"]
    gain = [row["lna_gain_ss_db"] for row in rl]
    first = plot.lines(
        "RL: LNA gain traded against IIP3 and feedthrough", "LNA gain at ss (dB), RL 250 to 600 ohm",
        "margin to the limit, worst corner (dB)",
        {"IIP3": (gain, [row["iip3_worst_dbm"] + 20 for row in rl]),
         "LO feedthrough": (gain, [-40 - row["feedthrough_worst_dbc"] for row in rl]),
         "conversion gain": (gain, [row["gain_least_db"] - 15 for row in rl])}, zero=True)
    degeneration = [row for row in rows if row["sweep"] == "gm_rdeg"]
    x = [row["value"] for row in degeneration]
    second = plot.lines(
        "Pair degeneration", "gm*Rdeg of the RF pair at tt", "margin to the limit, worst corner (dB)",
        {"IIP3": (x, [row["iip3_worst_dbm"] + 20 for row in degeneration]),
         "LO feedthrough": (x, [-40 - row["feedthrough_worst_dbc"] for row in degeneration]),
         "conversion gain": (x, [row["gain_least_db"] - 15 for row in degeneration]),
         "NF with mixer, ss": (x, [3.5 - row["cascade_nf_ss_db"] for row in degeneration])}, zero=True)
    return header + first, header + second
