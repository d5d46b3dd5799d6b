"""The constant-gm bias reference with its start-up device: sizes, table model, netlist and benches."""

import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import decks, lookup, ngspice, roots, tables

# DEVICES
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
PROCESSES = ("tt", "ss", "ff")
CORNER_NAMES = ("tt", "ss", "ff", "hot_low")
HOT_LOW = ngspice.Corner("hot_low", "ss", 1.26, 85.0, "low", "low")
TABLE_NAME = "{device}_{process}.npz"
SUBCIRCUIT = "reference"
PORTS = ("VDD", "VSS", "pbias", "nbias")
MIN_LENGTH_UM = 0.35
MIN_FINGER_WIDTH_UM = 0.42
TEMP_TOLERANCE_C = 0.01

# SIZING DEFAULTS
K = 4
K_RANGE = (4, 8)
CORE_LENGTH_UM = 1.0
NFET_GM_ID = 22.0  # weak inversion, so that the current follows T/R
PFET_GM_ID = 10.0  # moderate inversion, for mirror matching at a modest VSG
RREF_WIDTH_UM = 1.41
RREF_LENGTH_RANGE_UM = (5.0, 200.0)
MAX_FINGERS = 64  # of MN2
MIN_HEADROOM_V = 0.15  # VDS of MN2 and VSD of MP1 at tt
GRID_UM = 0.005
SIZING_VDS_V = 0.5

# START-UP AND BIAS LINES
STARTUP_DEVICES = ("msu", "pullup", "pulldown")
STARTUP_GATE = "startup"  # MSU's gate, in the schematic and the layout

# The bias line capacitors hold the core in its zero-current state through a supply ramp. At
# 20 um a side, leakage alone started the core within 60 us of a 10 us ramp at 85 C. At 40 um it
# stays under 10 nA for those 60 us, and still starts by itself after about 250 us at hot_low.
CAP_SIDE_UM = 40.0
MIM_SIDE_RANGE_UM = (2.0, 100.0)

# Magic's MIM generator draws at most 30 um a side, so a larger capacitor is n x n equal units.
MIM_UNIT_RANGE_UM = (2.0, 30.0)

# RESISTOR TEST STRUCTURE
RESISTOR_TEST_LENGTHS_UM = (10.0, 100.0)
RESISTOR_TEST_V = 0.1

# BENCHES
BRANCH_UNITS = 4
BRANCH_VSD_V = 0.6
TOLERANCE = 0.05
RAMP_US = 10.0
STOP_US = 60.0
STEP_US = 0.05
SETTLE_BAND = 0.02  # of the final core current
OFF_FRACTION = 0.01  # of the core current at tt, the most a reference without start-up may carry
STARTUP_BUDGET_UA = 1.0  # start-up path once the core runs


class ModelError(Exception):
    pass


# SIZES

@dataclass(frozen=True)
class Reference:
    k: int  # MN2 has k units, MN1 one
    unit_fingers: int  # fingers of one nfet unit
    finger_width_um: float  # nfet fingers
    n_length_um: float  # MN1 and MN2
    p_fingers: int  # MP1 and MP2, each one pfet unit
    p_finger_width_um: float
    p_length_um: float
    rref_ohm: float  # at tt
    rref_width_um: float
    rref_length_um: float
    msu_width_um: float = 1.0  # start-up device, one finger
    msu_length_um: float = 0.5
    pullup_width_um: float = 0.42  # weak long pfet on the startup net, gate on nbias
    pullup_length_um: float = 10.0
    pulldown_width_um: float = 1.0  # nfet on the startup net, gate on nbias
    pulldown_length_um: float = 1.0
    cap_side_um: float = CAP_SIDE_UM  # MIM capacitors on pbias and nbias

    def __post_init__(self):
        if isinstance(self.k, bool) or not isinstance(self.k, int) or not K_RANGE[0] <= self.k <= K_RANGE[1]:
            raise ModelError(f"K must be a whole number from {K_RANGE[0]} to {K_RANGE[1]}, not {self.k!r}")
        for name in ("unit_fingers", "p_fingers"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ModelError(f"{name} must be a whole number of 1 or more, not {value!r}")
        for name in ("finger_width_um", "p_finger_width_um"):
            if not getattr(self, name) >= MIN_FINGER_WIDTH_UM:
                raise ModelError(f"{name} is {getattr(self, name)!r}, the kit's least finger width is "
                                 f"{MIN_FINGER_WIDTH_UM} um")
        for name in ("n_length_um", "p_length_um"):
            if not getattr(self, name) >= MIN_LENGTH_UM:
                raise ModelError(f"{name} is {getattr(self, name)!r}, the least length is {MIN_LENGTH_UM} um")
        if not (self.rref_ohm > 0 and self.rref_width_um > 0 and self.rref_length_um > 0):
            raise ModelError("RREF needs a positive resistance, width and length")
        mim_units(self.cap_side_um)
        if not MIM_SIDE_RANGE_UM[0] <= self.cap_side_um <= MIM_SIDE_RANGE_UM[1]:
            raise ModelError(f"the bias line capacitors of {self.cap_side_um!r} um a side are outside "
                             f"{MIM_SIDE_RANGE_UM[0]:g} to {MIM_SIDE_RANGE_UM[1]:g} um")
        for name in STARTUP_DEVICES:
            width, length = getattr(self, f"{name}_width_um"), getattr(self, f"{name}_length_um")
            if not (width >= MIN_FINGER_WIDTH_UM and length >= MIN_LENGTH_UM):
                raise ModelError(f"start-up device {name} of {width!r} x {length!r} um is below the kit's "
                                 f"{MIN_FINGER_WIDTH_UM} x {MIN_LENGTH_UM} um")

    @property
    def unit_width_um(self):
        return self.unit_fingers * self.finger_width_um

    @property
    def p_width_um(self):
        return self.p_fingers * self.p_finger_width_um


# KIT RESISTOR

@dataclass(frozen=True)
class Resistor:
    """res_high_po at one corner and width, linear in its length."""
    corner: str
    width_um: float
    ohm0: float  # at zero length, the heads
    ohm_per_um: float

    def resistance(self, length_um):
        return self.ohm0 + self.ohm_per_um * length_um

    def length(self, ohm):
        return (ohm - self.ohm0) / self.ohm_per_um


def measure_resistors(corners, width_um, workdir, lengths_um=RESISTOR_TEST_LENGTHS_UM):
    """res_high_po at width_um, one small ngspice run per corner, by corner name."""
    corners = list(corners.values()) if isinstance(corners, dict) else list(corners)
    short, long = lengths_um
    if not 0 < short < long:
        raise ModelError(f"the resistor test lengths must rise, not {lengths_um}")
    jobs = []
    for corner in corners:
        deck = decks.render("reference_kit.sp.j2", models=ngspice.model_lines(corner), corner=corner.name,
                            width=decks.spice_number(width_um),
                            lengths=[decks.spice_number(length) for length in lengths_um],
                            volts=decks.spice_number(RESISTOR_TEST_V))
        jobs.append((deck, Path(workdir) / f"rref_{corner.name}", (), ("rref_0_a", "rref_1_a")))
    runs = ngspice.run_all(jobs, parallel=2)

    found = {}
    for corner, run in zip(corners, runs):
        ohms = [RESISTOR_TEST_V / run.figure(f"rref_{index}_a") for index in (0, 1)]
        slope = (ohms[1] - ohms[0]) / (long - short)
        ohm0 = ohms[0] - slope * short
        if not (slope > 0 and ohm0 >= 0):
            raise ModelError(f"{run.folder}: the test resistors give {ohms[0]:.1f} and {ohms[1]:.1f} ohm")
        found[corner.name] = Resistor(corner.name, width_um, ohm0, slope)
    return found


# CORNERS AND TABLES

def corners(names=CORNER_NAMES, limits_path=ngspice.LIMITS):
    """tt, ss and ff of the specification, and hot_low (ss devices at 85 C with low resistors)."""
    try:
        known = dict(ngspice.corners(limits_path))
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None
    known.setdefault(HOT_LOW.name, HOT_LOW)
    missing = [name for name in names if name not in known]
    if missing:
        raise ModelError(f"no corner {', '.join(missing)}; the corners are {', '.join(known)}")
    return {name: known[name] for name in names}


@dataclass(frozen=True)
class Devices:
    nfet: lookup.Table
    pfet: lookup.Table


def load_tables(folder, processes=PROCESSES):
    """The nfet and pfet tables of each process, by process."""
    found = {}
    for process in processes:
        pair = []
        for device in (NFET, PFET):
            path = Path(folder) / TABLE_NAME.format(device=device, process=process)
            try:
                table = lookup.load(path)
            except lookup.TableError as error:
                raise ModelError(str(error)) from None
            if table.device != tables.KIT_PREFIX + device or table.info.get("process") != process:
                raise ModelError(f"{path}: holds {table.device} at {table.info.get('process')}, "
                                 f"not {device} at {process}")
            pair.append(table)
        found[process] = Devices(*pair)
    return found


# DEVICE CURRENT

def _outside(table, name, value, axis):
    return lookup.OutsideTable(f"{name} = {value:.6g} V is outside the table, {axis[0]:g} V to {axis[-1]:g} V "
                               f"({table.source})", name, value, float(axis[0]), float(axis[-1]))


def _check_length(table, length):
    if not np.any(np.abs(table.axes["L"] - length) <= 1e-9):
        raise ModelError(f"L = {length:g} um is not a length of {table.source} "
                         f"({', '.join(f'{value:g}' for value in table.axes['L'])} um); the model takes table "
                         f"lengths only, because the lookup interpolates linearly in L")


def _log_current(table, length, vgs, vds, vsb):
    """ln of the drain current per um.

    The lookup interpolates ID linearly in VSB, which puts MN2 10 to 15 % high in weak inversion
    halfway between the 0.2 V steps of the tables. ln ID is interpolated here instead, linearly in
    VDS and through the three nearest points in VSB.
    """
    def nodes(name, value, count):
        axis = table.axes[name]
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise _outside(table, name, value, axis)
        if axis.size == 1:
            return [0]
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
        if count == 2 or axis.size == 2:
            return [index, index + 1]
        start = index if index + 2 < axis.size and value - axis[index] > axis[index + 1] - value else index - 1
        start = int(np.clip(start, 0, axis.size - 3))
        return [start, start + 1, start + 2]

    def weights(axis, points, value):
        if len(points) == 1:
            return [1.0]
        return [math.prod((value - axis[other]) / (axis[point] - axis[other]) for other in points if other != point)
                for point in points]

    vds_axis, vsb_axis = table.axes["VDS"], table.axes["VSB"]
    vds_nodes, vsb_nodes = nodes("VDS", vds, 2), nodes("VSB", vsb, 3)
    total = 0.0
    for vds_node, vds_weight in zip(vds_nodes, weights(vds_axis, vds_nodes, vds)):
        for vsb_node, vsb_weight in zip(vsb_nodes, weights(vsb_axis, vsb_nodes, vsb)):
            current = table.at("ID", length, vgs, vds_axis[vds_node], vsb_axis[vsb_node])
            total += vds_weight * vsb_weight * math.log(max(current, 1e-30))
    return total


def _current(table, length, vgs, vds, vsb):
    return math.exp(_log_current(table, length, vgs, vds, vsb))


def _root(function, low, high, what, tolerance=1e-9):
    return roots.crossing(function, low, high, what, ModelError, tolerance)


def _gate_voltage(table, length, current_per_um, vds, vsb):
    """VGS at which a device carries current_per_um."""
    axis = table.axes["VGS"]
    target = math.log(current_per_um)
    low, high = float(axis[0]), float(axis[-1])
    if not _log_current(table, length, low, vds, vsb) <= target <= _log_current(table, length, high, vds, vsb):
        raise lookup.OutsideTable(f"ID/W = {current_per_um:.4g} A/um is outside the VGS axis at VDS {vds:.4g} V, "
                                  f"VSB {vsb:.4g} V ({table.source})", "ID/W", current_per_um, 0.0, 0.0)
    return _root(lambda vgs: _log_current(table, length, vgs, vds, vsb) - target, low, high, "gate voltage")


# OPERATING POINT

@dataclass(frozen=True)
class Operating:
    corner: str
    vdd_v: float
    temp_c: float
    rref_ohm: float
    core_ua: float  # MN2, MP2 and RREF
    mn1_ua: float  # MN1 and MP1
    nbias_v: float  # VGS of MN1
    vsg_v: float  # of the pfet mirror
    vgs_mn2_v: float
    vs_mn2_v: float  # across RREF
    vds_mn2_v: float
    vsd_mp1_v: float
    branches_ua: dict  # name -> current of an output branch

    @property
    def pbias_v(self):
        return self.vdd_v - self.vsg_v

    @property
    def stack_v(self):
        """The gate drops in series, VGS of MN1 and VSG of the mirror."""
        return self.nbias_v + self.vsg_v

    @property
    def headroom_v(self):
        """The lesser drain voltage of the two devices that are not diodes."""
        return min(self.vds_mn2_v, self.vsd_mp1_v)

    @property
    def supply_ua(self):
        return self.core_ua + self.mn1_ua


def _branch_spec(name, spec):
    units, vsd = (spec, None) if not isinstance(spec, (tuple, list)) else tuple(spec)
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise ModelError(f"branch {name}: the units must be a whole number of 1 or more, not {units!r}")
    return units, vsd


def operating_point(reference, devices, corner, rref_ohm, branches=None):
    """The DC state of the core at one corner, with the pfet output branches.

    branches maps a name to a number of unit pfet mirror devices, or to (units, VSD in V) when
    the branch's drain does not sit at the diode's VSG.
    """
    nfet, pfet = devices.nfet, devices.pfet
    for table in (nfet, pfet):
        if abs(table.temp_c - corner.temp) > TEMP_TOLERANCE_C:
            raise ModelError(f"corner {corner.name} is at {corner.temp:g} C but {table.source} is at "
                             f"{table.temp_c:g} C")
    ln, lp = reference.n_length_um, reference.p_length_um
    _check_length(nfet, ln)
    _check_length(pfet, lp)
    wn, wp, k, vdd = reference.unit_width_um, reference.p_width_um, reference.k, corner.vdd

    def state(vsg):
        core = wp * _current(pfet, lp, vsg, vsg, 0.0)
        vs = core * rref_ohm
        vds2 = vdd - vsg - vs
        vgs2 = _gate_voltage(nfet, ln, core / (k * wn), vds2, vs)
        nbias = vs + vgs2
        mn1 = wp * _current(pfet, lp, vsg, vdd - nbias, 0.0)
        error = _log_current(nfet, ln, nbias, nbias, 0.0) + math.log(wn) - math.log(mn1)
        return error, core, vs, vds2, vgs2, nbias, mn1

    # Below the operating point MN1 takes less than MP1 gives, above it more. The zero-current
    # state is never bracketed, because both currents vanish there together.
    axis = pfet.axes["VGS"]
    grid = np.arange(float(axis[0]), min(float(axis[-1]), vdd), 0.01)
    previous = None
    bracket = None
    for vsg in grid:
        try:
            error = state(vsg)[0]
        except lookup.OutsideTable:
            if previous is not None:
                break
            continue
        if previous is not None and previous[1] < 0 <= error:
            bracket = (previous[0], vsg)
            break
        previous = (vsg, error)
    if bracket is None:
        raise ModelError(f"the core has no operating point at {corner.name} within the tables "
                         f"(RREF {rref_ohm:.0f} ohm, VDD {vdd:g} V)")
    vsg = _root(lambda value: state(value)[0], *bracket, f"operating point at {corner.name}")
    _, core, vs, vds2, vgs2, nbias, mn1 = state(vsg)

    currents = {}
    for name, spec in (branches or {}).items():
        units, vsd = _branch_spec(name, spec)
        drain = vsg if vsd is None else vsd
        currents[name] = float(1e6 * units * wp * _current(pfet, lp, vsg, drain, 0.0))
    return Operating(corner=corner.name, vdd_v=vdd, temp_c=corner.temp, rref_ohm=float(rref_ohm),
                     core_ua=float(1e6 * core), mn1_ua=float(1e6 * mn1), nbias_v=float(nbias), vsg_v=float(vsg),
                     vgs_mn2_v=float(vgs2), vs_mn2_v=float(vs), vds_mn2_v=float(vds2),
                     vsd_mp1_v=float(vdd - nbias), branches_ua=currents)


def predict(reference, tables_by_process, resistors, corner_set, branches=None):
    """The operating point at every corner, by corner name. RREF keeps its length from tt and
    takes each corner's own resistor."""
    found = {}
    for name, corner in corner_set.items():
        if corner.process not in tables_by_process:
            raise ModelError(f"corner {name} needs the {corner.process} tables, which were not loaded")
        if name not in resistors:
            raise ModelError(f"no resistor measured at corner {name}")
        resistor = resistors[name]
        if abs(resistor.width_um - reference.rref_width_um) > 1e-9:
            raise ModelError(f"the resistor at {name} was measured at {resistor.width_um:g} um, RREF is "
                             f"{reference.rref_width_um:g} um wide")
        ohm = resistor.resistance(reference.rref_length_um)
        found[name] = operating_point(reference, tables_by_process[corner.process], corner, ohm, branches)
    return found


def extremes(values):
    """The names of the least and the greatest value."""
    if not values:
        raise ModelError("no values to compare")
    least = min(values, key=lambda name: values[name])
    greatest = max(values, key=lambda name: values[name])
    return least, greatest


# SIZING

def _fingers(table, length, gm_id, current, finger_width):
    id_w = table.at_gm_id("ID_W", gm_id, length, SIZING_VDS_V, 0.0)
    return max(1, math.ceil(current / (id_w * finger_width)))


def size(target_core_ua, devices, resistor, corner, k=K, length_um=CORE_LENGTH_UM, finger_width_um=None,
         rref_width_um=None, nfet_gm_id=NFET_GM_ID, pfet_gm_id=PFET_GM_ID,
         rref_length_range_um=RREF_LENGTH_RANGE_UM, max_fingers=MAX_FINGERS, min_headroom_v=MIN_HEADROOM_V):
    """Sizes for a core current at tt.

    devices are the tt tables, resistor is res_high_po measured at tt at the width of RREF.
    The nfet unit is set by nfet_gm_id and the pfet unit by pfet_gm_id, both at the target.
    RREF's length is solved so that the model gives the target, on a grid of 5 nm.

    The fingers are as wide as those of the tables unless finger_width_um is given, because the
    kit's models are binned in finger width and the tables hold one bin only.
    """
    try:
        target = float(target_core_ua)
    except (TypeError, ValueError):
        target = math.nan
    if not math.isfinite(target) or target <= 0:
        raise ModelError(f"the target core current must be a positive number of uA, not {target_core_ua!r}")
    rref_width_um = resistor.width_um if rref_width_um is None else rref_width_um
    if abs(resistor.width_um - rref_width_um) > 1e-9:
        raise ModelError(f"the resistor was measured at {resistor.width_um:g} um, not {rref_width_um:g} um")
    nfet, pfet = devices.nfet, devices.pfet
    finger_width_um = float(nfet.info["finger_width_um"]) if finger_width_um is None else finger_width_um
    current = target * 1e-6

    try:
        unit = _fingers(nfet, length_um, nfet_gm_id, current, finger_width_um)
        p_fingers = _fingers(pfet, length_um, pfet_gm_id, current, finger_width_um)
    except lookup.TableError as error:
        raise ModelError(f"can't size the units for {target:g} uA: {error}") from None
    if k * unit > max_fingers:
        raise ModelError(f"{target:g} uA needs {unit} fingers a unit at gm/ID {nfet_gm_id:g}, so MN2 would have "
                         f"{k * unit}, more than {max_fingers}")

    # RREF from the core current, working down from the mirror
    wn, wp, vdd = unit * finger_width_um, p_fingers * finger_width_um, corner.vdd
    try:
        vsg = _root(lambda value: _log_current(pfet, length_um, value, value, 0.0) - math.log(current / wp),
                    max(float(pfet.axes["VGS"][0]), float(pfet.axes["VDS"][0])), float(pfet.axes["VGS"][-1]),
                    "mirror VSG")

        # nbias follows from MN1, which carries MP1's current at VSD = VDD - nbias
        def mn1_error(nbias):
            mn1 = wp * _current(pfet, length_um, vsg, vdd - nbias, 0.0)
            return _log_current(nfet, length_um, nbias, nbias, 0.0) + math.log(wn) - math.log(mn1)

        def mn2_error(vs):
            return vs + _gate_voltage(nfet, length_um, current / (k * wn), vdd - vsg - vs, vs) - nbias

        axis = nfet.axes["VGS"]
        nbias = _root(mn1_error, max(float(axis[0]), float(nfet.axes["VDS"][0])),
                      min(float(axis[-1]), vdd - float(pfet.axes["VDS"][0])), "nbias")
        vs = _root(mn2_error, 0.0, min(float(nfet.axes["VSB"][-1]), nbias), "voltage across RREF")
    except lookup.TableError as error:
        raise ModelError(f"{target:g} uA can't be solved in the tables: {error}") from None

    ohm = vs / current
    length = round(resistor.length(ohm) / GRID_UM) * GRID_UM
    shortest, longest = rref_length_range_um
    if not shortest <= length <= longest:
        raise ModelError(f"{target:g} uA needs RREF of {ohm:.0f} ohm, {length:.3f} um long at "
                         f"{rref_width_um:g} um, outside {shortest:g} to {longest:g} um")
    reference = Reference(k, unit, finger_width_um, length_um, p_fingers, finger_width_um, length_um,
                          resistor.resistance(length), rref_width_um, length)

    point = operating_point(reference, devices, corner, reference.rref_ohm)
    if point.headroom_v < min_headroom_v:
        raise ModelError(f"{target:g} uA leaves {point.headroom_v:.3f} V across MN2 or MP1 at {corner.name}, "
                         f"less than {min_headroom_v:g} V")
    return reference


# NETLIST

def _fet(fingers, finger_width, length):
    width = fingers * finger_width
    return {"w": decks.spice_number(width), "l": decks.spice_number(length), "nf": fingers,
            "ad": decks.spice_number(tables.DIFFUSION_AREA_UM * width),
            "pd": decks.spice_number(fingers * (finger_width + tables.DIFFUSION_END_UM))}


def mim_units(side_um):
    """The units per side and the side of one unit in um, for a square MIM capacitor of side_um.

    The count is the least that keeps a unit within MIM_UNIT_RANGE_UM. The unit is rounded down
    to the grid, so the units can add up to a few nm less than side_um.
    """
    least, most = MIM_UNIT_RANGE_UM
    if isinstance(side_um, bool) or not isinstance(side_um, numbers.Real) or not math.isfinite(side_um):
        raise ModelError(f"a MIM capacitor's side must be a finite number of um, not {side_um!r}")
    if side_um < least:
        raise ModelError(f"a MIM capacitor of {side_um:g} um a side is below the kit's {least:g} um")
    steps = round(side_um / GRID_UM)
    if abs(steps * GRID_UM - side_um) > 1e-6:
        raise ModelError(f"a MIM capacitor of {side_um!r} um a side can't be split into units, because it is "
                         f"not a whole number of {1000 * GRID_UM:g} nm grid steps")
    count = -(-steps // round(most / GRID_UM))
    return count, round(steps // count * GRID_UM, 6)


def netlist(reference):
    """The reference as a subcircuit with ports VDD VSS pbias nbias."""
    return _subcircuit(reference, STARTUP_GATE)


def _subcircuit(reference, startup_gate):
    if not isinstance(startup_gate, str) or not startup_gate or any(character.isspace() for character in startup_gate):
        raise ModelError(f"the gate of MSU must be one net name, not {startup_gate!r}")
    startup = {name: _fet(1, getattr(reference, f"{name}_width_um"), getattr(reference, f"{name}_length_um"))
               for name in STARTUP_DEVICES}
    count, unit = mim_units(reference.cap_side_um)
    return decks.render(
        "reference.sp.j2", name=SUBCIRCUIT, ports=" ".join(PORTS), k=reference.k,
        mn1=_fet(reference.unit_fingers, reference.finger_width_um, reference.n_length_um),
        mn2=_fet(reference.k * reference.unit_fingers, reference.finger_width_um, reference.n_length_um),
        mp=_fet(reference.p_fingers, reference.p_finger_width_um, reference.p_length_um),
        rref={"w": decks.spice_number(reference.rref_width_um), "l": decks.spice_number(reference.rref_length_um)},
        startup=startup, startup_gate=startup_gate,
        cap={"count": count, "units": count * count, "side": decks.spice_number(unit)})


# OPERATING POINT IN NGSPICE

OP_FIGURES = ("core_a", "mn1_a", "startup_a", "branch_a", "supply_a", "nbias_v", "pbias_v", "startup_v", "tail_v")


@dataclass(frozen=True)
class Simulated:
    corner: str
    core_ua: float  # through RREF
    mn1_ua: float
    startup_ua: float  # start-up pull-up and MSU
    supply_ua: float  # of the reference, output branch left out
    branch_ua: float  # the output branch of the bench
    nbias_v: float
    pbias_v: float
    startup_v: float
    tail_v: float


def op_deck(reference, corner, branch_units=BRANCH_UNITS, branch_vsd_v=BRANCH_VSD_V):
    """An op of the reference at one corner, with an output branch of branch_units pfet units
    whose drain sits branch_vsd_v under VDD."""
    units, _ = _branch_spec("bench", branch_units)
    return decks.render(
        "reference_op.sp.j2", corner=corner.name, models=ngspice.model_lines(corner), subcircuit=netlist(reference),
        name=SUBCIRCUIT, vdd=decks.spice_number(corner.vdd), branch_units=units,
        branch=_fet(units * reference.p_fingers, reference.p_finger_width_um, reference.p_length_um),
        branch_v=decks.spice_number(corner.vdd - branch_vsd_v), figures=OP_FIGURES)


def simulate_op(reference, corner_set, workdir, branch_units=BRANCH_UNITS, branch_vsd_v=BRANCH_VSD_V):
    """The ngspice operating point at every corner, by corner name."""
    names = list(corner_set)
    jobs = [(op_deck(reference, corner_set[name], branch_units, branch_vsd_v), Path(workdir) / f"op_{name}", (),
             OP_FIGURES) for name in names]
    runs = ngspice.run_all(jobs, parallel=2)
    found = {}
    for name, run in zip(names, runs):
        values = {figure: run.figure(figure) for figure in OP_FIGURES}
        found[name] = Simulated(
            corner=name, core_ua=1e6 * values["core_a"], mn1_ua=1e6 * values["mn1_a"],
            startup_ua=1e6 * values["startup_a"], supply_ua=1e6 * values["supply_a"],
            branch_ua=1e6 * values["branch_a"], nbias_v=values["nbias_v"], pbias_v=values["pbias_v"],
            startup_v=values["startup_v"], tail_v=values["tail_v"])
    return found


def compare(predicted, simulated, tolerance=TOLERANCE):
    """The relative error of the predicted core current at each corner of the simulation.

    Raises when a corner was not simulated or misses by more than tolerance.
    """
    errors = {}
    for name, run in simulated.items():
        if name not in predicted:
            raise ModelError(f"corner {name} was simulated but not predicted")
        if not run.core_ua > 0:
            raise ModelError(f"at {name} ngspice gives a core current of {run.core_ua:.4g} uA")
        errors[name] = predicted[name].core_ua / run.core_ua - 1
    if not errors:
        raise ModelError("no corner to compare")
    misses = [f"{name} {predicted[name].core_ua:.3f} uA predicted, {simulated[name].core_ua:.3f} uA in ngspice "
              f"({100 * error:+.1f} %)" for name, error in errors.items() if not abs(error) <= tolerance]
    if misses:
        raise ModelError(f"the core current misses by more than {100 * tolerance:g} %: {'; '.join(misses)}")
    return errors


# START-UP IN NGSPICE

@dataclass(frozen=True)
class Startup:
    corner: str
    startup_gate: str  # net on the gate of MSU
    final_ua: float  # core current at the end of the run
    peak_ua: float
    half_us: float  # first time at half of final_ua, from the start of the ramp
    settle_us: float  # from the start of the ramp until the current stays within the band about final_ua


def startup_deck(reference, corner, startup_gate=STARTUP_GATE, ramp_us=RAMP_US, stop_us=STOP_US, step_us=STEP_US,
                 output="core.txt"):
    return decks.render(
        "reference_tran.sp.j2", corner=corner.name, models=ngspice.model_lines(corner),
        subcircuit=_subcircuit(reference, startup_gate), name=SUBCIRCUIT, vdd=decks.spice_number(corner.vdd),
        ramp=f"{decks.spice_number(ramp_us)}u", stop=f"{decks.spice_number(stop_us)}u",
        step=f"{decks.spice_number(step_us)}u", output=output)


def read_startup(path, corner, startup_gate, band=SETTLE_BAND):
    """The start-up figures from the wrdata file of a run, time and core current in columns."""
    path = Path(path)
    try:
        columns = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: can't read the core current ({error})") from None
    if columns.shape[0] < 3 or columns.shape[1] != 2:
        raise ModelError(f"{path}: {columns.shape[0]} rows of {columns.shape[1]} columns, expected 3 or more of 2")
    if not np.all(np.isfinite(columns)):
        raise ModelError(f"{path}: the core current holds a value that is not finite")
    times, currents = 1e6 * columns[:, 0], 1e6 * columns[:, 1]
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"{path}: the time column does not rise")
    final = float(currents[-1])
    outside = np.flatnonzero(np.abs(currents - final) > band * abs(final))
    settle = float(times[outside[-1] + 1]) if outside.size else float(times[0])
    half = float(times[np.flatnonzero(currents >= 0.5 * final)[0]]) if final > 0 else math.nan
    return Startup(corner, startup_gate, final, float(np.max(np.abs(currents))), half, settle)


def simulate_startup(reference, corner, workdir, startup_gate=STARTUP_GATE, stop_us=STOP_US):
    """A supply ramp from 0 to VDD in RAMP_US, with MSU's gate on startup_gate (VSS disables the
    start-up)."""
    folder = Path(workdir) / f"startup_{corner.name}_{startup_gate.lower()}"
    output = "core.txt"
    ngspice.run(startup_deck(reference, corner, startup_gate, stop_us=stop_us, output=output), folder, (output,),
                ("points",))
    return read_startup(folder / output, corner.name, startup_gate)


def check_started(result, expected_ua, tolerance=TOLERANCE, stop_us=STOP_US, quiet_us=10.0):
    """The core must end within tolerance of expected_ua and be settled quiet_us before the end."""
    if not abs(result.final_ua / expected_ua - 1) <= tolerance:
        raise ModelError(f"after the ramp at {result.corner} the core carries {result.final_ua:.3f} uA, "
                         f"not {expected_ua:.3f} uA within {100 * tolerance:g} %")
    if not result.settle_us <= stop_us - quiet_us:
        raise ModelError(f"the core at {result.corner} settles at {result.settle_us:.1f} us, later than "
                         f"{stop_us - quiet_us:g} us")


def check_stuck(result, expected_ua, fraction=OFF_FRACTION):
    """Without its start-up the core must stay near zero current for the whole run."""
    if not result.peak_ua <= fraction * expected_ua:
        raise ModelError(f"with MSU's gate on {result.startup_gate} the core at {result.corner} reaches "
                         f"{result.peak_ua:.4g} uA, more than {100 * fraction:g} % of {expected_ua:.3f} uA")


# REPORT

def summary(predicted, simulated=None, started=None, stuck=None):
    """Plain figures for the sizer's report."""
    core = {name: point.core_ua for name, point in predicted.items()}
    least, greatest = extremes(core)
    report = {"corners": {}, "least": least, "greatest": greatest}
    if "tt" in core:
        report["ratios"] = {name: value / core["tt"] for name, value in core.items()}
    for name, point in predicted.items():
        entry = {"core_ua": point.core_ua, "supply_ua": point.supply_ua, "rref_ohm": point.rref_ohm,
                 "stack_v": point.stack_v, "headroom_v": point.headroom_v, "nbias_v": point.nbias_v,
                 "vsg_v": point.vsg_v, "branches_ua": dict(point.branches_ua)}
        if simulated and name in simulated:
            entry["ngspice_core_ua"] = simulated[name].core_ua
            entry["ngspice_supply_ua"] = simulated[name].supply_ua
            entry["ngspice_startup_ua"] = simulated[name].startup_ua
            entry["error"] = point.core_ua / simulated[name].core_ua - 1
        report["corners"][name] = entry
    if started is not None:
        report["half_us"] = started.half_us
        report["settle_us"] = started.settle_us
        report["started_ua"] = started.final_ua
    if stuck is not None:
        report["stuck_peak_ua"] = stuck.peak_ua
    return report
