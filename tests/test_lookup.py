import json
import math

import numpy as np
import pytest

from mouse_tuner import lookup
from mouse_tuner.lookup import OutsideTable, TableError

LENGTHS = np.array([0.35, 0.5, 0.7, 1.0])
GATE = np.round(np.arange(127) * 0.01, 2)
DRAIN = np.array([0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.26])
BULK = np.array([0.0, 0.2, 0.4, 0.6, 0.8])
AXES = {"L": LENGTHS, "VGS": GATE, "VDS": DRAIN, "VSB": BULK}

TEMP_C = 27.0
THERMAL_V = 1.380649e-23 * (TEMP_C + 273.15) / 1.602176634e-19
SLOPE = 1.4
GAMMA = 2 / 3


def info(**changes):
    fields = {
        "device": "sky130_fd_pr__nfet_01v8_lvt", "corner": "tt", "process": "tt", "temp_c": TEMP_C,
        "vdd": 1.2, "res": "nom", "cap": "nom", "width_um": 10.0, "fingers": 2, "finger_width_um": 5.0,
        "ac_hz": 1e6, "noise_hz": 915e6, "diffusion": "ad = as = 0.145*W, pd = ps = nf*(W/nf + 0.29)",
        "command": "synthetic table of tests/test_lookup.py", "kit": "/opt/pdk/sky130A",
    }
    fields.update(changes)
    return json.dumps(fields)


def grids(axes):
    return np.meshgrid(axes["L"], axes["VGS"], axes["VDS"], axes["VSB"], indexing="ij")


def assemble(axes, current, gm, temp_c=TEMP_C):
    """A full table around ID and GM, with smooth made-up caps and output terms."""
    length, vgs, vds, vsb = grids(axes)
    gds = 0.05 * gm + 1e-9 * (1 + vgs)
    gmb = 0.2 * gm
    cgg = 1e-15 * (0.6 + length) * (1.5 + np.tanh((vgs - 0.45) / 0.1)) * (1 - 0.1 * vds) * (1 - 0.05 * vsb)
    cgs, cgd, cgb = 0.7 * cgg, 0.2 * cgg, 0.1 * cgg
    cdd = 0.4e-15 * (1 + length) * (1 + 0.3 * vgs)
    sth = 4 * 1.380649e-23 * (temp_c + 273.15) * GAMMA * gm

    conductance = np.zeros(gm.shape + (4, 4))
    conductance[..., 0, 0], conductance[..., 0, 1], conductance[..., 0, 3] = gds, gm, gmb
    conductance[..., 0, 2] = -(gm + gds + gmb)
    conductance[..., 2, :] = -conductance[..., 0, :]
    capacitance = np.zeros(gm.shape + (4, 4))
    capacitance[..., 1, 1] = cgg
    capacitance[..., 1, 0], capacitance[..., 1, 2], capacitance[..., 1, 3] = -cgd, -cgs, -cgb
    capacitance[..., 0, 0], capacitance[..., 0, 1] = cdd, -cgd

    arrays = dict(axes)
    arrays.update(ID=current, GM=gm, GDS=gds, GMB=gmb, CGG=cgg, CGS=cgs, CGD=cgd, CGB=cgb, CDD=cdd, STH=sth,
                  GMAT=conductance, CMAT=capacitance, INFO=info(temp_c=temp_c))
    return arrays


def threshold(length, vds, vsb):
    return 0.38 + 0.15 * (np.sqrt(0.7 + vsb) - np.sqrt(0.7)) - 0.03 * vds + 0.01 / length


def ekv(axes=AXES):
    length, vgs, vds, vsb = grids(axes)
    scale = 2 * SLOPE * THERMAL_V
    specific = 2 * SLOPE * (300e-6 / length) * THERMAL_V**2 * (1 + 0.1 * vds)
    forward = (vgs - threshold(length, vds, vsb)) / scale
    reverse = forward - SLOPE * vds / scale

    def charge(x):
        return np.logaddexp(0.0, x)

    def sigmoid(x):
        return 0.5 * (1 + np.tanh(0.5 * x))

    current = specific * (charge(forward)**2 - charge(reverse)**2)
    gm = specific * 2 * (charge(forward) * sigmoid(forward) - charge(reverse) * sigmoid(reverse)) / scale
    return assemble(axes, current, gm)


def write(path, arrays):
    np.savez(path, **arrays)
    return path


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return lookup.load(write(tmp_path_factory.mktemp("tables") / "ekv.npz", ekv()))


@pytest.fixture(scope="module")
def arrays():
    return ekv()


def index(axis, value):
    return int(np.flatnonzero(np.isclose(AXES[axis], value, rtol=0, atol=1e-12))[0])


# READING

def test_table_properties(table):
    assert table.device == "sky130_fd_pr__nfet_01v8_lvt"
    assert table.corner == "tt"
    assert table.temp_c == TEMP_C
    assert table.info["noise_hz"] == 915e6
    for name, axis in AXES.items():
        assert np.array_equal(table.axes[name], axis)


# GRID POINTS AND MIDPOINTS

@pytest.mark.parametrize("name", lookup.QUANTITIES)
@pytest.mark.parametrize("point", [(0.35, 0.0, 0.05, 0.0), (0.5, 0.47, 0.6, 0.4), (1.0, 1.26, 1.26, 0.8),
                                   (0.7, 0.01, 1.0, 0.2), (0.35, 1.25, 0.3, 0.6)])
def test_grid_points_come_back_exactly(table, arrays, name, point):
    where = tuple(index(axis, value) for axis, value in zip(lookup.AXES, point))
    assert table.at(name, *point) == arrays[name][where]


def test_matrices_come_back_exactly_on_the_grid(table, arrays):
    where = (index("L", 0.5), index("VGS", 0.61), index("VDS", 0.4), index("VSB", 0.2))
    conductance, capacitance = table.matrix(0.5, 0.61, 0.4, 0.2)
    assert conductance.shape == capacitance.shape == (4, 4)
    assert np.array_equal(conductance, arrays["GMAT"][where])
    assert np.array_equal(capacitance, arrays["CMAT"][where])


def test_matrix_terms_match_the_named_quantities_off_the_grid(table):
    point = (0.43, 0.537, 0.45, 0.1)
    conductance, capacitance = table.matrix(*point)
    assert conductance[0, 1] == pytest.approx(table.at("GM", *point), rel=1e-12)
    assert conductance[0, 0] == pytest.approx(table.at("GDS", *point), rel=1e-12)
    assert conductance[0, 3] == pytest.approx(table.at("GMB", *point), rel=1e-12)
    assert capacitance[1, 1] == pytest.approx(table.at("CGG", *point), rel=1e-12)
    assert -capacitance[1, 2] == pytest.approx(table.at("CGS", *point), rel=1e-12)
    assert -capacitance[1, 0] == pytest.approx(table.at("CGD", *point), rel=1e-12)


def test_matrix_is_a_copy(table, arrays):
    conductance, _ = table.matrix(0.5, 0.61, 0.4, 0.2)
    conductance[:] = 0
    again, _ = table.matrix(0.5, 0.61, 0.4, 0.2)
    assert again[0, 1] == arrays["GM"][index("L", 0.5), index("VGS", 0.61), index("VDS", 0.4), index("VSB", 0.2)]


def test_midpoint_in_length_is_the_mean(table, arrays):
    column = arrays["GM"][:, index("VGS", 0.52), index("VDS", 0.6), index("VSB", 0.4)]
    assert table.at("GM", 0.425, 0.52, 0.6, 0.4) == pytest.approx((column[0] + column[1]) / 2, rel=1e-12)
    assert table.at("GM", 0.85, 0.52, 0.6, 0.4) == pytest.approx((column[2] + column[3]) / 2, rel=1e-12)


def test_quarter_point_in_drain_voltage(table, arrays):
    row = arrays["ID"][index("L", 0.7), index("VGS", 0.8), :, index("VSB", 0.0)]
    expected = 0.75 * row[index("VDS", 1.0)] + 0.25 * row[index("VDS", 1.26)]
    assert table.at("ID", 0.7, 0.8, 1.065, 0.0) == pytest.approx(expected, rel=1e-12)


def test_midpoint_of_a_cell_is_the_mean_of_its_corners(table, arrays):
    cell = arrays["CGG"][1:3, index("VGS", 0.33), 3:5, 2:4]
    assert table.at("CGG", 0.6, 0.33, 0.35, 0.5) == pytest.approx(cell.mean(), rel=1e-12)


def test_midpoint_in_gate_voltage_is_the_cubic_through_four_points(table, arrays):
    column = arrays["ID"][index("L", 0.35), :, index("VDS", 0.6), index("VSB", 0.0)]
    first = index("VGS", 0.3)
    expected = (-column[first - 1] + 9 * column[first] + 9 * column[first + 1] - column[first + 2]) / 16
    assert table.at("ID", 0.35, 0.305, 0.6, 0.0) == pytest.approx(expected, rel=1e-9)
    assert expected != pytest.approx((column[first] + column[first + 1]) / 2, rel=1e-6)


def test_first_interval_in_gate_voltage_uses_the_first_four_points(table, arrays):
    column = arrays["GM"][index("L", 0.5), :4, index("VDS", 0.2), index("VSB", 0.2)]
    expected = (5 * column[0] + 15 * column[1] - 5 * column[2] + column[3]) / 16
    assert table.at("GM", 0.5, 0.005, 0.2, 0.2) == pytest.approx(expected, rel=1e-9)


def test_last_interval_in_gate_voltage_uses_the_last_four_points(table, arrays):
    column = arrays["GM"][index("L", 0.5), -4:, index("VDS", 0.2), index("VSB", 0.2)]
    expected = (column[0] - 5 * column[1] + 15 * column[2] + 5 * column[3]) / 16
    assert table.at("GM", 0.5, 1.255, 0.2, 0.2) == pytest.approx(expected, rel=1e-9)


# DERIVED QUANTITIES

def test_derived_quantities_on_the_grid(table, arrays):
    point = (0.5, 0.55, 0.6, 0.2)
    where = tuple(index(axis, value) for axis, value in zip(lookup.AXES, point))
    gm, current, cgg = arrays["GM"][where], arrays["ID"][where], arrays["CGG"][where]
    assert table.at("GM_ID", *point) == pytest.approx(gm / current, rel=1e-14)
    assert table.at("ID_W", *point) == current
    assert table.at("FT", *point) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-14)
    assert table.at("GAMMA", *point) == pytest.approx(GAMMA, rel=1e-12)


def test_gamma_uses_the_table_temperature(tmp_path):
    hot = ekv()
    hot.update(assemble(AXES, hot["ID"], hot["GM"], temp_c=85.0))
    table = lookup.load(write(tmp_path / "hot.npz", hot))
    assert table.temp_c == 85.0
    assert table.at("GAMMA", 0.43, 0.577, 0.33, 0.1) == pytest.approx(GAMMA, rel=1e-12)


def test_gamma_off_the_grid(table):
    assert table.at("GAMMA", 0.43, 0.577, 0.33, 0.1) == pytest.approx(GAMMA, rel=1e-12)


def test_unknown_quantity_is_refused(table):
    with pytest.raises(TableError, match="no quantity 'VTH'"):
        table.at("VTH", 0.35, 0.5, 0.6)


@pytest.mark.parametrize("argument", [float("nan"), float("inf"), "x", None, True])
def test_bad_bias_is_refused(table, argument):
    with pytest.raises(TableError, match="VGS must be"):
        table.at("GM", 0.35, argument, 0.6)


# EDGES OF THE AXES

EDGES = [(name, end) for name in lookup.AXES for end in ("low", "high")]


def point_at(name, value):
    point = {"L": 0.5, "VGS": 0.6, "VDS": 0.6, "VSB": 0.2}
    point[name] = value
    return point["L"], point["VGS"], point["VDS"], point["VSB"]


@pytest.mark.parametrize("name, end", EDGES)
def test_just_inside_each_edge_answers(table, name, end):
    edge = AXES[name][0] if end == "low" else AXES[name][-1]
    inward = 1 if end == "low" else -1
    for value in (edge, edge + inward * 1e-6):
        assert table.at("ID", *point_at(name, value)) > 0


@pytest.mark.parametrize("name, end", EDGES)
def test_edge_tolerance_takes_the_edge(table, name, end):
    edge = AXES[name][0] if end == "low" else AXES[name][-1]
    outward = -1 if end == "low" else 1
    just_over = table.at("ID", *point_at(name, edge + outward * 0.5e-9))
    assert just_over == table.at("ID", *point_at(name, edge))


@pytest.mark.parametrize("name, end", EDGES)
@pytest.mark.parametrize("step", [1e-6, 2e-9])
def test_just_outside_each_edge_is_refused(table, name, end, step):
    axis = AXES[name]
    edge = axis[0] if end == "low" else axis[-1]
    value = edge - step if end == "low" else edge + step
    unit = lookup.UNITS[name]
    message = (f"{name} = {value:.10g} {unit} is outside the table, "
               f"{axis[0]:.10g} {unit} to {axis[-1]:.10g} {unit}")
    with pytest.raises(OutsideTable, match=message.replace(".", r"\.")) as refused:
        table.at("GM", *point_at(name, value))
    assert refused.value.quantity == name
    assert refused.value.value == value
    with pytest.raises(OutsideTable, match=f"{name} = "):
        table.matrix(*point_at(name, value))


def test_outside_message_reads_plainly(table):
    with pytest.raises(OutsideTable, match=r"^VDS = 1\.3 V is outside the table, 0\.05 V to 1\.26 V"):
        table.at("ID", 0.35, 0.5, 1.3)


@pytest.mark.parametrize("name", ["L", "VDS", "VSB"])
def test_inversions_refuse_a_bias_outside(table, name):
    length, _, vds, vsb = point_at(name, AXES[name][-1] + 1e-6)
    with pytest.raises(OutsideTable, match=f"{name} = "):
        table.vgs(length, vds, vsb, gm_id=10.0)
    with pytest.raises(OutsideTable, match=f"{name} = "):
        table.at_id_w("GM", 1e-6, length, vds, vsb)


# INVERSION AT A GM/ID

def branch(arrays, length, vds, vsb):
    where = (index("L", length), slice(None), index("VDS", vds), index("VSB", vsb))
    ratio = arrays["GM"][where] / arrays["ID"][where]
    return ratio[int(np.argmax(ratio)):]


def test_gm_id_branch_of_the_synthetic_table_falls(arrays):
    ratio = branch(arrays, 0.35, 0.6, 0.0)
    assert np.all(np.diff(ratio) < 0)
    assert ratio[0] > 25 and ratio[-1] < 5


@pytest.mark.parametrize("fraction, refused", [(1 - 1e-9, False), (1 + 1e-9, True)])
def test_largest_gm_id(table, arrays, fraction, refused):
    largest = branch(arrays, 0.5, 0.6, 0.2)[0]
    if refused:
        with pytest.raises(OutsideTable, match=r"gm/ID = .* S/A is outside the table") as error:
            table.vgs(0.5, 0.6, 0.2, gm_id=largest * fraction)
        assert error.value.quantity == "gm/ID"
        assert error.value.high == largest
    else:
        vgs = table.vgs(0.5, 0.6, 0.2, gm_id=largest * fraction)
        assert table.at("GM_ID", 0.5, vgs, 0.6, 0.2) == pytest.approx(largest * fraction, rel=1e-6)


@pytest.mark.parametrize("fraction, refused", [(1 + 1e-9, False), (1 - 1e-9, True)])
def test_smallest_gm_id(table, arrays, fraction, refused):
    smallest = branch(arrays, 0.5, 0.6, 0.2)[-1]
    if refused:
        with pytest.raises(OutsideTable, match=r"gm/ID = .* S/A is outside the table") as error:
            table.at_gm_id("GM", smallest * fraction, 0.5, 0.6, 0.2)
        assert error.value.low == smallest
    else:
        vgs = table.vgs(0.5, 0.6, 0.2, gm_id=smallest * fraction)
        assert 1.25 < vgs <= 1.26
        assert table.at("GM_ID", 0.5, vgs, 0.6, 0.2) == pytest.approx(smallest * fraction, rel=1e-6)


@pytest.mark.parametrize("bias", [(0.35, 0.6, 0.0), (0.43, 0.37, 0.13), (1.0, 0.05, 0.8), (0.77, 1.26, 0.5)])
@pytest.mark.parametrize("gm_id", [24.0, 15.0, 7.3])
def test_gm_id_round_trip(table, bias, gm_id):
    length, vds, vsb = bias
    vgs = table.vgs(length, vds, vsb, gm_id=gm_id)
    assert table.at("GM_ID", length, vgs, vds, vsb) == pytest.approx(gm_id, rel=1e-6)
    assert table.at_gm_id("GM_ID", gm_id, length, vds, vsb) == pytest.approx(gm_id, rel=1e-6)
    for name in ("ID", "FT", "CGG", "GAMMA"):
        assert table.at_gm_id(name, gm_id, length, vds, vsb) == table.at(name, length, vgs, vds, vsb)


def test_gm_id_on_a_node_returns_the_node(table, arrays):
    where = (index("L", 0.7), index("VGS", 0.64), index("VDS", 0.8), index("VSB", 0.6))
    gm_id = arrays["GM"][where] / arrays["ID"][where]
    assert table.vgs(0.7, 0.8, 0.6, gm_id=gm_id) == 0.64


def test_gm_id_lookup_interpolates_in_length_before_inverting(table):
    # On the mean column in L, not the mean of the two inverted gate voltages
    vgs = table.vgs(0.425, 0.6, 0.0, gm_id=12.0)
    short, long = table.vgs(0.35, 0.6, 0.0, gm_id=12.0), table.vgs(0.5, 0.6, 0.0, gm_id=12.0)
    assert table.at("GM_ID", 0.425, vgs, 0.6, 0.0) == pytest.approx(12.0, rel=1e-6)
    assert abs(vgs - (short + long) / 2) > 1e-5


def test_gm_id_branch_that_is_not_monotone_is_refused(tmp_path):
    bumped = ekv()
    bumped["GM"] = bumped["GM"].copy()
    bumped["GM"][0, 90, 6, 0] *= 1.2
    table = lookup.load(write(tmp_path / "bumped.npz", bumped))
    with pytest.raises(TableError, match="gm/ID does not fall monotonically above its peak") as error:
        table.vgs(0.35, 0.6, 0.0, gm_id=20.0)
    assert not isinstance(error.value, OutsideTable)
    assert "at VGS 0.89 V, then" in str(error.value)
    assert table.vgs(0.5, 0.6, 0.0, gm_id=20.0) > 0


# INVERSION AT A CURRENT DENSITY

def column(arrays, length, vds, vsb):
    return arrays["ID"][index("L", length), :, index("VDS", vds), index("VSB", vsb)]


@pytest.mark.parametrize("end, fraction, refused", [
    ("low", 1 + 1e-9, False), ("low", 1 - 1e-9, True), ("high", 1 - 1e-9, False), ("high", 1 + 1e-9, True)])
def test_current_density_edges(table, arrays, end, fraction, refused):
    current = column(arrays, 0.7, 0.3, 0.4)
    edge = current[0] if end == "low" else current[-1]
    if refused:
        with pytest.raises(OutsideTable, match=r"ID/W = .* A/um is outside the table") as error:
            table.vgs(0.7, 0.3, 0.4, id_w=edge * fraction)
        assert (error.value.low, error.value.high) == (current[0], current[-1])
    else:
        vgs = table.vgs(0.7, 0.3, 0.4, id_w=edge * fraction)
        assert table.at("ID", 0.7, vgs, 0.3, 0.4) == pytest.approx(edge * fraction, rel=1e-6)


@pytest.mark.parametrize("bias", [(0.35, 0.6, 0.0), (0.61, 0.15, 0.7)])
@pytest.mark.parametrize("id_w", [1e-8, 3.3e-6, 2e-5])
def test_current_density_round_trip(table, bias, id_w):
    length, vds, vsb = bias
    vgs = table.vgs(length, vds, vsb, id_w=id_w)
    assert table.at("ID_W", length, vgs, vds, vsb) == pytest.approx(id_w, rel=1e-6)
    assert table.at_id_w("ID", id_w, length, vds, vsb) == pytest.approx(id_w, rel=1e-6)
    assert table.at_id_w("GM_ID", id_w, length, vds, vsb) == table.at("GM_ID", length, vgs, vds, vsb)


def test_current_density_where_id_does_not_rise_is_refused(tmp_path):
    dipped = ekv()
    dipped["ID"] = dipped["ID"].copy()
    dipped["ID"][0, :3, 6, 0] = [3e-11, 2e-11, 1e-11]
    table = lookup.load(write(tmp_path / "dipped.npz", dipped))
    assert dipped["ID"][0, 3, 6, 0] > 3e-11

    # 2.5e-11 A/um is reached twice, near 0.005 V and near 0.025 V
    for id_w in (2.5e-11, 3e-11, 5e-12):
        with pytest.raises(OutsideTable, match="ID does not rise with VGS below 0.02 V") as error:
            table.vgs(0.35, 0.6, 0.0, id_w=id_w)
        assert error.value.low == 3e-11
    vgs = table.vgs(0.35, 0.6, 0.0, id_w=3e-11 * (1 + 1e-9))
    assert 0.02 < vgs < 0.03
    assert table.at("ID", 0.35, vgs, 0.6, 0.0) == pytest.approx(3e-11, rel=1e-6)


@pytest.mark.parametrize("choice", [{}, {"gm_id": 10.0, "id_w": 1e-6}])
def test_vgs_needs_exactly_one_target(table, choice):
    with pytest.raises(TableError, match="exactly one of gm_id and id_w"):
        table.vgs(0.35, 0.6, 0.0, **choice)


def test_gm_id_is_undefined_where_id_is_zero(tmp_path):
    arrays = cubic_table()
    table = lookup.load(write(tmp_path / "cubic.npz", arrays))
    with pytest.raises(TableError, match="GM_ID is undefined .* because ID is 0"):
        table.at("GM_ID", 0.35, 0.1, 0.1, 0.0)


# DERIVATIVES

CUBIC_THRESHOLD = 0.3


def coefficient(length, vds):
    return 2e-4 * (1 + length) * (1 + 0.5 * vds)


def cubic_table():
    """ID = A*(VGS - VT)^3 above VT, with A linear in L and VDS so that the lookup is exact."""
    axes = {"L": np.array([0.35, 0.5]), "VGS": GATE, "VDS": np.array([0.1, 0.6]), "VSB": np.array([0.0, 0.4])}
    length, vgs, vds, _ = grids(axes)
    overdrive = np.maximum(vgs - CUBIC_THRESHOLD, 0.0)
    return assemble(axes, coefficient(length, vds) * overdrive**3, 3 * coefficient(length, vds) * overdrive**2)


def exponential_table(scale):
    length, vgs, vds, _ = grids(AXES)
    current = 1e-18 * np.exp(vgs / scale) * (1 + length) * (1 + 0.1 * vds)
    return assemble(AXES, current, current / scale)


@pytest.mark.parametrize("vgs", [0.6, 0.555, 1.083])
def test_derivatives_of_a_cubic(tmp_path, vgs):
    table = lookup.load(write(tmp_path / "cubic.npz", cubic_table()))
    scale = coefficient(0.41, 0.35)
    overdrive = vgs - CUBIC_THRESHOLD
    gm, gm2, gm3 = table.derivatives(0.41, vgs, 0.35, 0.2)
    assert gm == pytest.approx(3 * scale * overdrive**2, rel=1e-2)
    assert gm2 == pytest.approx(6 * scale * overdrive, rel=1e-2)
    assert gm3 == pytest.approx(6 * scale, rel=1e-2)


def test_derivatives_of_a_cubic_are_distinct_at_the_test_point():
    # Swapped terms, a factor of 2 or a sign would not pass the test above at 0.6 V
    gm, gm2, gm3 = 3 * 0.3**2, 6 * 0.3, 6.0
    for first, second in ((gm, gm2), (gm2, gm3), (gm, gm3)):
        for factor in (1, 2, 0.5, -1, -2, -0.5):
            assert abs(first * factor / second - 1) > 0.05


@pytest.mark.parametrize("vgs", [0.2, 0.305, 0.4, 0.5171, 0.93])
def test_derivatives_of_an_exponential(tmp_path, vgs):
    scale = SLOPE * THERMAL_V
    table = lookup.load(write(tmp_path / "exponential.npz", exponential_table(scale)))
    current = 1e-18 * math.exp(vgs / scale) * 1.6 * 1.05
    gm, gm2, gm3 = table.derivatives(0.6, vgs, 0.5, 0.1)
    assert gm == pytest.approx(current / scale, rel=1e-2)
    assert gm2 == pytest.approx(current / scale**2, rel=1e-2)
    assert gm3 == pytest.approx(current / scale**3, rel=1e-2)


def finite_differences(values, step):
    """Fourth-order central differences of the first three derivatives at the middle of seven values."""
    first = (values[1] - 8 * values[2] + 8 * values[4] - values[5]) / (12 * step)
    second = (-values[1] + 16 * values[2] - 30 * values[3] + 16 * values[4] - values[5]) / (12 * step**2)
    third = (-values[6] + 8 * values[5] - 13 * values[4] + 13 * values[2] - 8 * values[1] + values[0]) / (8 * step**3)
    return first, second, third


@pytest.mark.parametrize("vgs", [0.25, 0.33, 0.6, 0.9])
@pytest.mark.parametrize("bias", [(0.35, 0.6, 0.0), (1.0, 1.26, 0.8)])
def test_derivatives_match_finite_differences_of_id(table, arrays, vgs, bias):
    length, vds, vsb = bias
    middle = index("VGS", vgs)
    current = arrays["ID"][index("L", length), middle - 3:middle + 4, index("VDS", vds), index("VSB", vsb)]
    expected = finite_differences(current, 0.01)
    assert table.derivatives(length, vgs, vds, vsb) == pytest.approx(expected, rel=1e-2)


def test_derivatives_are_continuous_between_nodes(table):
    below = table.derivatives(0.35, 0.455 - 1e-9, 0.6, 0.0)
    above = table.derivatives(0.35, 0.455 + 1e-9, 0.6, 0.0)
    assert above == pytest.approx(below, rel=1e-6)


@pytest.mark.parametrize("vgs, refused", [(0.03, False), (0.03 - 1e-6, True), (1.23, False), (1.23 + 1e-6, True)])
def test_derivative_window_must_lie_on_the_axis(table, vgs, refused):
    if refused:
        with pytest.raises(OutsideTable, match=r"VGS = .* V is outside the table, 0\.03 V to 1\.23 V") as error:
            table.derivatives(0.35, vgs, 0.6, 0.0)
        assert error.value.quantity == "VGS"
    else:
        assert all(math.isfinite(value) for value in table.derivatives(0.35, vgs, 0.6, 0.0))


# GARBLED TABLES

def small():
    axes = {"L": np.array([0.35, 0.5]), "VGS": np.round(np.arange(8) * 0.1, 2), "VDS": np.array([0.1, 0.6, 1.2]),
            "VSB": np.array([0.0, 0.4])}
    length, vgs, _, _ = grids(axes)
    current = 1e-6 * np.exp(vgs / 0.2) / length
    return assemble(axes, current, current / 0.2)


def test_small_table_loads(tmp_path):
    table = lookup.load(write(tmp_path / "small.npz", small()))
    assert table.at("ID", 0.5, 0.3, 0.6, 0.4) == pytest.approx(2e-6 * math.exp(1.5), rel=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(TableError, match=r"none\.npz: no table, the file does not exist"):
        lookup.load(tmp_path / "none.npz")


def test_folder_instead_of_a_file(tmp_path):
    with pytest.raises(TableError, match="can't read the table"):
        lookup.load(tmp_path)


def test_not_an_npz(tmp_path):
    path = tmp_path / "table_text.npz"
    path.write_text("VGS ID\n0.1 1e-9\n")
    with pytest.raises(TableError, match=r"table_text\.npz: not a \.npz archive"):
        lookup.load(path)


def test_npy_instead_of_npz(tmp_path):
    path = tmp_path / "table.npy"
    np.save(path, small()["ID"])
    with pytest.raises(TableError, match=r"not a \.npz archive"):
        lookup.load(path)


@pytest.mark.parametrize("keep", [0.5, 0.9, 0.99])
def test_truncated_npz(tmp_path, keep):
    path = write(tmp_path / "table_truncated.npz", small())
    data = path.read_bytes()
    path.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(TableError, match=r"table_truncated\.npz: can't read the \.npz archive"):
        lookup.load(path)


def test_corrupted_npz(tmp_path):
    path = tmp_path / "table_corrupted.npz"
    np.savez_compressed(path, **small())
    data = bytearray(path.read_bytes())
    middle = len(data) // 3
    data[middle:middle + 16] = bytes(16)
    path.write_bytes(bytes(data))
    with pytest.raises(TableError, match=r"table_corrupted\.npz: can't read the \.npz archive"):
        lookup.load(path)


@pytest.mark.parametrize("name", lookup.AXES + lookup.QUANTITIES + lookup.MATRICES + ("INFO",))
def test_missing_array(tmp_path, name):
    arrays = small()
    del arrays[name]
    with pytest.raises(TableError, match=f"no array {name} in the table"):
        lookup.load(write(tmp_path / "table_missing.npz", arrays))


@pytest.mark.parametrize("name, shape", [("GM", (2, 7, 3, 2)), ("STH", (2, 8, 3)), ("CGG", (2, 8, 3, 2, 1)),
                                         ("GMAT", (2, 8, 3, 2, 4, 3)), ("CMAT", (2, 8, 3, 2))])
def test_wrong_shape(tmp_path, name, shape):
    arrays = small()
    arrays[name] = np.ones(shape)
    with pytest.raises(TableError, match=rf"{name} has shape \({', '.join(map(str, shape))},?\), the axes make it"):
        lookup.load(write(tmp_path / "table_shape.npz", arrays))


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
def test_non_finite_value_inside(tmp_path, value):
    arrays = small()
    arrays["GDS"] = arrays["GDS"].copy()
    arrays["GDS"][1, 5, 2, 1] = value
    with pytest.raises(TableError, match=rf"GDS is {value} at L 0\.5 um, VGS 0\.5 V, VDS 1\.2 V, VSB 0\.4 V"):
        lookup.load(write(tmp_path / "table_nan.npz", arrays))


def test_non_finite_entry_of_a_matrix(tmp_path):
    arrays = small()
    arrays["CMAT"] = arrays["CMAT"].copy()
    arrays["CMAT"][0, 2, 1, 0, 3, 1] = np.nan
    with pytest.raises(TableError, match=r"CMAT is nan at L 0\.35 um, VGS 0\.2 V, VDS 0\.6 V, VSB 0 V, entry \(3, 1\)"):
        lookup.load(write(tmp_path / "table_nan.npz", arrays))


@pytest.mark.parametrize("name", ["ID", "CGG", "STH"])
def test_negative_value(tmp_path, name):
    arrays = small()
    arrays[name] = arrays[name].copy()
    arrays[name][0, 3, 0, 1] = -1e-12
    with pytest.raises(TableError, match=rf"{name} is negative \(-1e-12\) at L 0\.35 um, VGS 0\.3 V"):
        lookup.load(write(tmp_path / "table_negative.npz", arrays))


def test_negative_transconductance_is_accepted(tmp_path):
    arrays = small()
    arrays["GDS"] = arrays["GDS"].copy()
    arrays["GDS"][0, 3, 0, 1] = -1e-12
    assert lookup.load(write(tmp_path / "table.npz", arrays)).at("GDS", 0.35, 0.3, 0.1, 0.4) == -1e-12


@pytest.mark.parametrize("name, values, message", [
    ("VDS", [0.1, 1.2, 0.6], r"VDS axis does not increase at point 2 \(1\.2 V then 0\.6 V\)"),
    ("L", [0.5, 0.35], r"L axis does not increase at point 1 \(0\.5 um then 0\.35 um\)"),
    ("VSB", [0.4, 0.4], r"VSB axis does not increase at point 1 \(0\.4 V then 0\.4 V\)"),
    ("VSB", [0.0, np.nan], r"VSB axis is nan at point 1"),
    ("VGS", [[0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7]], r"VGS axis must be a 1-D array"),
    ("VDS", ["a", "b", "c"], r"VDS axis must hold numbers"),
])
def test_bad_axis(tmp_path, name, values, message):
    arrays = small()
    arrays[name] = np.array(values)
    with pytest.raises(TableError, match=message):
        lookup.load(write(tmp_path / "table_axis.npz", arrays))


def test_too_few_gate_points(tmp_path):
    axes = {"L": np.array([0.35]), "VGS": np.array([0.0, 0.5, 1.0]), "VDS": np.array([0.6]), "VSB": np.array([0.0])}
    length, vgs, _, _ = grids(axes)
    arrays = assemble(axes, 1e-6 * (1 + vgs), 1e-6 + 0 * vgs)
    with pytest.raises(TableError, match="the VGS axis has 3 points, the lookup needs 4 or more"):
        lookup.load(write(tmp_path / "table_axis.npz", arrays))


@pytest.mark.parametrize("entry, message", [
    ("{device", r"INFO is not valid JSON"),
    ("[1, 2]", r"INFO must be a JSON object, not list"),
    (info(temp_c="hot"), r"INFO temp_c must be a finite number, not 'hot'"),
    (info(temp_c=-300), r"INFO temp_c is -300, at or below absolute zero"),
    (info(ac_hz=0), r"INFO ac_hz must be positive, not 0"),
    (info(fingers=2.5), r"INFO fingers must be a whole number of 1 or more, not 2\.5"),
    (info(corner=""), r"INFO corner must be a non-empty string"),
    (info(device=None), r"INFO device must be a non-empty string, not None"),
    (np.array(["{}", "{}"]), r"INFO must be one JSON string"),
    (np.array(1.5), r"INFO must be one JSON string"),
])
def test_bad_info(tmp_path, entry, message):
    arrays = small()
    arrays["INFO"] = entry
    with pytest.raises(TableError, match=message):
        lookup.load(write(tmp_path / "table_info.npz", arrays))


@pytest.mark.parametrize("key", ["device", "corner", "temp_c", "noise_hz", "fingers", "command"])
def test_info_without_a_key(tmp_path, key):
    arrays = small()
    fields = json.loads(info())
    del fields[key]
    arrays["INFO"] = json.dumps(fields)
    with pytest.raises(TableError, match=rf"table_info\.npz: INFO has no {key}"):
        lookup.load(write(tmp_path / "table_info.npz", arrays))


def test_info_as_bytes_loads(tmp_path):
    arrays = small()
    arrays["INFO"] = np.bytes_(info().encode())
    assert lookup.load(write(tmp_path / "table.npz", arrays)).corner == "tt"
