import dataclasses
import math
import shutil
from pathlib import Path

import pytest

from mouse_tuner import ngspice, tables
from mouse_tuner import reference as bias
from mouse_tuner.reference import ModelError

CASES = Path(__file__).resolve().parent / "cases"
SLICE = CASES / "tables_slice_tt.npz"
TARGET_UA = 5.0
ZERO_CELSIUS = 273.15

# The model's tests sweep their own small tables at L = 1 um, over the part of the grid that
# the core visits, because CI has no full tables.
TEST_VGS_V = tuple(round(0.2 + 0.01 * step, 2) for step in range(61))
TEST_AXES = {
    "nfet_01v8_lvt": tables.Axes((1.0,), TEST_VGS_V, (0.4, 0.6, 0.8), (0.0, 0.1)),
    "pfet_01v8_lvt": tables.Axes((1.0,), TEST_VGS_V, (0.4, 0.6, 0.8, 1.0), (0.0,)),
}


def reference_at(**changes):
    values = dict(k=4, unit_fingers=5, finger_width_um=5.0, n_length_um=1.0, p_fingers=2, p_finger_width_um=5.0,
                  p_length_um=1.0, rref_ohm=10000.0, rref_width_um=1.41, rref_length_um=43.6)
    values.update(changes)
    return bias.Reference(**values)


def operating(corner, core_ua):
    return bias.Operating(corner=corner, vdd_v=1.2, temp_c=27.0, rref_ohm=1e4, core_ua=core_ua, mn1_ua=core_ua,
                          nbias_v=0.46, vsg_v=0.57, vgs_mn2_v=0.41, vs_mn2_v=0.05, vds_mn2_v=0.58, vsd_mp1_v=0.74,
                          branches_ua={})


def simulated(corner, core_ua):
    return bias.Simulated(corner=corner, core_ua=core_ua, mn1_ua=core_ua, startup_ua=0.1, supply_ua=2 * core_ua,
                          branch_ua=4 * core_ua, nbias_v=0.46, pbias_v=0.63, startup_v=0.03, tail_v=0.05)


# FIXTURES

@pytest.fixture(scope="module")
def corner_set():
    return bias.corners()


@pytest.fixture(scope="module")
def test_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference_tables")
    for device, axes in TEST_AXES.items():
        written, failures = tables.build(folder, (device,), bias.PROCESSES, parallel=2, command="test_reference",
                                         axes=axes)
        assert not failures, failures
    return bias.load_tables(folder)


@pytest.fixture(scope="module")
def resistors(tmp_path_factory, corner_set):
    return bias.measure_resistors(corner_set, bias.RREF_WIDTH_UM, tmp_path_factory.mktemp("reference_kit"))


@pytest.fixture(scope="module")
def sized(test_tables, resistors, corner_set):
    return bias.size(TARGET_UA, test_tables["tt"], resistors["tt"], corner_set["tt"])


@pytest.fixture(scope="module")
def predicted(sized, test_tables, resistors, corner_set):
    return bias.predict(sized, test_tables, resistors, corner_set,
                        branches={"bench": (bias.BRANCH_UNITS, bias.BRANCH_VSD_V)})


@pytest.fixture(scope="module")
def simulated_op(sized, corner_set, tmp_path_factory):
    return bias.simulate_op(sized, corner_set, tmp_path_factory.mktemp("reference_op"))


@pytest.fixture(scope="module")
def slice_devices():
    if not SLICE.is_file():
        pytest.fail(f"{SLICE} is missing, make it with mouse-tuner tables --slice")
    table = bias.lookup.load(SLICE)
    return bias.Devices(table, table)


# CORNERS AND INPUTS

def test_corners_add_hot_low_to_the_specification():
    found = bias.corners()
    assert list(found) == ["tt", "ss", "ff", "hot_low"]
    assert found["hot_low"] == ngspice.Corner("hot_low", "ss", 1.26, 85.0, "low", "low")
    assert (found["ss"].process, found["ss"].temp, found["ss"].res) == ("ss", 85.0, "high")


def test_unknown_corner_fails():
    with pytest.raises(ModelError, match="no corner warm"):
        bias.corners(("tt", "warm"))


def test_garbled_limits_fail():
    with pytest.raises(ModelError, match="not valid TOML"):
        bias.corners(limits_path=CASES / "reference_garbled_limits.toml")


def test_missing_table_fails(tmp_path):
    with pytest.raises(ModelError, match="does not exist"):
        bias.load_tables(tmp_path, ("tt",))


def test_garbled_table_fails():
    with pytest.raises(ModelError, match="not a .npz"):
        bias.load_tables(CASES / "reference_garbled", ("tt",))


def test_table_of_the_other_device_fails(tmp_path):
    for device in (bias.NFET, bias.PFET):
        shutil.copy(SLICE, tmp_path / f"{device}_tt.npz")
    with pytest.raises(ModelError, match="not pfet_01v8_lvt at tt"):
        bias.load_tables(tmp_path, ("tt",))


def test_table_at_another_temperature_fails(slice_devices):
    warm = ngspice.Corner("warm", "tt", 1.2, 85.0)
    with pytest.raises(ModelError, match="at 85 C but .* at 27 C"):
        bias.operating_point(reference_at(n_length_um=0.35, p_length_um=0.35), slice_devices, warm, 1e4)


def test_length_off_the_table_fails(slice_devices):
    tt = ngspice.Corner("tt", "tt", 1.2, 27.0)
    with pytest.raises(ModelError, match="L = 0.5 um is not a length"):
        bias.operating_point(reference_at(n_length_um=0.5, p_length_um=0.35), slice_devices, tt, 1e4)


def test_corner_without_resistor_fails(test_tables, resistors, corner_set):
    partial = {name: resistors[name] for name in ("tt", "ss", "ff")}
    with pytest.raises(ModelError, match="no resistor measured at corner hot_low"):
        bias.predict(reference_at(), test_tables, partial, corner_set)


def test_corner_without_tables_fails(test_tables, resistors, corner_set):
    with pytest.raises(ModelError, match="needs the ss tables"):
        bias.predict(reference_at(), {"tt": test_tables["tt"]}, resistors, corner_set)


# SIZES

@pytest.mark.parametrize("change, good", [
    ({"k": 3}, False), ({"k": 4}, True), ({"k": 8}, True), ({"k": 9}, False),
    ({"finger_width_um": 0.41}, False), ({"finger_width_um": 0.42}, True),
    ({"p_length_um": 0.34}, False), ({"p_length_um": 0.35}, True),
    ({"pullup_width_um": 0.41}, False), ({"msu_length_um": 0.34}, False),
    ({"unit_fingers": 0}, False), ({"cap_side_um": 101.0}, False), ({"cap_side_um": 100.0}, True),
])
def test_reference_limits(change, good):
    if good:
        reference_at(**change)
    else:
        with pytest.raises(ModelError):
            reference_at(**change)


def test_netlist_is_a_subcircuit_without_multipliers():
    text = bias.netlist(reference_at())
    lines = text.splitlines()
    assert ".subckt reference VDD VSS pbias nbias" in lines
    assert " m=" not in text and "mult" not in text
    assert "XMN2 pbias nbias tail VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=20" in text
    assert "XRREF tail VSS VSS sky130_fd_pr__res_high_po w=1.41 l=43.6" in text
    msu = [line for line in lines if line.startswith("XMSU")]
    assert bias.STARTUP_GATE == "startup"
    assert len(msu) == 1 and msu[0].split()[:5] == ["XMSU", "pbias", bias.STARTUP_GATE, "VSS", "VSS"]


def test_tied_startup_gate_changes_only_msu(corner_set):
    normal = bias.startup_deck(reference_at(), corner_set["tt"]).splitlines()
    tied = bias.startup_deck(reference_at(), corner_set["tt"], startup_gate="VSS").splitlines()
    changed = [(a, b) for a, b in zip(normal, tied) if a != b]
    assert len(normal) == len(tied) and len(changed) == 1
    assert changed[0][1].split()[:3] == ["XMSU", "pbias", "VSS"]


@pytest.mark.parametrize("gate", ["", "start up", None])
def test_startup_gate_must_be_one_net(corner_set, gate):
    with pytest.raises(ModelError, match="one net name"):
        bias.startup_deck(reference_at(), corner_set["tt"], startup_gate=gate)


# BIAS LINE CAPACITORS

@pytest.mark.parametrize("side, units", [
    (40.0, (2, 20.0)), (30.0, (1, 30.0)), (30.005, (2, 15.0)), (2.0, (1, 2.0)), (60.0, (2, 30.0)),
    (60.005, (3, 20.0)), (100.0, (4, 25.0)), (40, (2, 20.0)),
])
def test_mim_units(side, units):
    count, unit = bias.mim_units(side)
    assert (count, unit) == pytest.approx(units)
    assert unit <= bias.MIM_UNIT_RANGE_UM[1]
    assert abs(unit / bias.GRID_UM - round(unit / bias.GRID_UM)) < 1e-6
    assert 0 <= side - count * unit < count * bias.GRID_UM


@pytest.mark.parametrize("side, message", [
    (1.995, "below the kit's 2 um"), (0.0, "below"), (-40.0, "below"), (None, "finite number"),
    ("40", "finite number"), (math.nan, "finite number"), (math.inf, "finite number"), (True, "finite number"),
    (40.002, "5 nm grid"),
])
def test_mim_units_fail(side, message):
    with pytest.raises(ModelError, match=message):
        bias.mim_units(side)


def test_garbled_cap_side_fails_as_a_model_error():
    with pytest.raises(ModelError, match="finite number"):
        reference_at(cap_side_um=None)


def test_bias_line_capacitors_are_written_as_units():
    lines = bias.netlist(reference_at()).splitlines()
    for name, pins in (("XCP", ["pbias", "VDD"]), ("XCN", ["nbias", "VSS"])):
        units = [line.split() for line in lines if line.split()[:1] and line.split()[0].startswith(name)]
        assert [unit[0] for unit in units] == [f"{name}_{index}" for index in range(1, 5)]
        assert all(unit[1:] == [*pins, "sky130_fd_pr__cap_mim_m3_1", "w=20", "l=20"] for unit in units)
    assert not any(line.split()[:1] in (["XCP"], ["XCN"]) for line in lines)
    single = bias.netlist(reference_at(cap_side_um=30.0))
    assert "XCP_1 pbias VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30" in single and "XCP_2" not in single


def test_branch_of_no_units_fails(corner_set):
    with pytest.raises(ModelError, match="whole number of 1 or more"):
        bias.op_deck(reference_at(), corner_set["tt"], branch_units=0)


# LEAST AND GREATEST

def test_extremes_in_both_orders():
    assert bias.extremes({"tt": 5.0, "hot_low": 6.7}) == ("tt", "hot_low")
    assert bias.extremes({"hot_low": 6.7, "tt": 5.0}) == ("tt", "hot_low")
    assert bias.extremes({"tt": 6.7, "hot_low": 5.0}) == ("hot_low", "tt")
    assert bias.extremes({"hot_low": 5.0, "tt": 6.7}) == ("hot_low", "tt")
    with pytest.raises(ModelError):
        bias.extremes({})


# COMPARISON

@pytest.mark.parametrize("factor, good", [(1.049, True), (1.051, False), (0.951, True), (0.949, False),
                                          (2.0, False), (0.5, False)])
def test_compare_edges(factor, good):
    predicted = {"tt": operating("tt", TARGET_UA * factor), "ss": operating("ss", 4.8)}
    runs = {"tt": simulated("tt", TARGET_UA), "ss": simulated("ss", 4.8)}
    if good:
        assert bias.compare(predicted, runs)["tt"] == pytest.approx(factor - 1)
    else:
        with pytest.raises(ModelError, match="tt"):
            bias.compare(predicted, runs)


def test_compare_needs_every_simulated_corner_predicted():
    with pytest.raises(ModelError, match="hot_low was simulated but not predicted"):
        bias.compare({"tt": operating("tt", 5.0)}, {"tt": simulated("tt", 5.0), "hot_low": simulated("hot_low", 6.7)})
    with pytest.raises(ModelError, match="no corner"):
        bias.compare({"tt": operating("tt", 5.0)}, {})
    with pytest.raises(ModelError, match="core current of 0 uA"):
        bias.compare({"tt": operating("tt", 5.0)}, {"tt": simulated("tt", 0.0)})


# START-UP FIGURES

def test_startup_figures_of_a_step():
    found = bias.read_startup(CASES / "reference_startup_step.txt", "tt", "startup")
    assert found.final_ua == pytest.approx(5.0)
    assert found.peak_ua == pytest.approx(5.2)
    assert found.half_us == pytest.approx(2.0)
    assert found.settle_us == pytest.approx(4.0)


@pytest.mark.parametrize("name, message", [("reference_startup_garbled.txt", "can't read"),
                                           ("reference_startup_backwards.txt", "does not rise"),
                                           ("reference_startup_missing.txt", "can't read")])
def test_bad_startup_file_fails(name, message):
    with pytest.raises(ModelError, match=message):
        bias.read_startup(CASES / name, "tt", "startup")


@pytest.mark.parametrize("final, settle, good", [(5.24, 50.0, True), (5.26, 50.0, False), (4.76, 50.0, True),
                                                 (4.74, 50.0, False), (5.0, 50.1, False)])
def test_started_edges(final, settle, good):
    result = bias.Startup("tt", "startup", final, final, 5.0, settle)
    if good:
        bias.check_started(result, TARGET_UA)
    else:
        with pytest.raises(ModelError):
            bias.check_started(result, TARGET_UA)


@pytest.mark.parametrize("peak, good", [(0.0499, True), (0.0501, False)])
def test_stuck_edges(peak, good):
    result = bias.Startup("tt", "VSS", 0.001, peak, 1.0, 60.0)
    if good:
        bias.check_stuck(result, TARGET_UA)
    else:
        with pytest.raises(ModelError, match="more than 1 %"):
            bias.check_stuck(result, TARGET_UA)


# KIT RESISTOR

def test_resistor_against_the_kit_sheet_resistance(resistors):
    # 325 ohm a square at tt in the kit's parameters, with the body about as wide as drawn, and
    # heads of 345.8 ohm um over the width plus 0.16 um, with the body 0.247 um longer than drawn
    tt = resistors["tt"]
    assert tt.ohm_per_um * bias.RREF_WIDTH_UM == pytest.approx(325.0, rel=0.03)
    assert tt.ohm0 == pytest.approx(345.8312 / (bias.RREF_WIDTH_UM + 0.1558) + 0.247 * tt.ohm_per_um, rel=0.05)
    per_um = {name: resistor.ohm_per_um for name, resistor in resistors.items()}
    assert bias.extremes(per_um) == ("ff", "ss")
    assert per_um["hot_low"] < per_um["tt"] < per_um["ss"]


# SIZING

def test_size_meets_the_target(sized, predicted):
    assert predicted["tt"].core_ua == pytest.approx(TARGET_UA, rel=0.002)
    assert sized.rref_length_um == pytest.approx(round(sized.rref_length_um / bias.GRID_UM) * bias.GRID_UM, abs=1e-9)
    assert 4 <= sized.k <= 8
    assert sized.n_length_um >= 0.35 and sized.finger_width_um >= 0.42


@pytest.mark.parametrize("target, good", [(1.15, False), (1.2, True)])
def test_target_just_past_the_longest_resistor(test_tables, resistors, corner_set, target, good):
    if good:
        assert bias.size(target, test_tables["tt"], resistors["tt"], corner_set["tt"]).rref_length_um <= 200.0
    else:
        with pytest.raises(ModelError, match=r"um long at 1.41 um, outside 5 to 200 um"):
            bias.size(target, test_tables["tt"], resistors["tt"], corner_set["tt"])


@pytest.mark.parametrize("factor, good", [(0.99, True), (1.01, False)])
def test_target_just_past_the_most_fingers(test_tables, resistors, corner_set, factor, good):
    nfet = test_tables["tt"].nfet
    id_w = nfet.at_gm_id("ID_W", bias.NFET_GM_ID, bias.CORE_LENGTH_UM, bias.SIZING_VDS_V, 0.0)
    most = bias.MAX_FINGERS // bias.K * 5.0 * id_w * 1e6
    if good:
        bias.size(most * factor, test_tables["tt"], resistors["tt"], corner_set["tt"])
    else:
        with pytest.raises(ModelError, match="more than 64"):
            bias.size(most * factor, test_tables["tt"], resistors["tt"], corner_set["tt"])


@pytest.mark.parametrize("side", ["longest", "shortest"])
def test_resistor_length_limits_edges(test_tables, resistors, corner_set, sized, side):
    length = sized.rref_length_um
    inside = (length - 1.0, length) if side == "shortest" else (length, length + 1.0)
    outside = (length + bias.GRID_UM, length + 1.0) if side == "shortest" else (length - 1.0, length - bias.GRID_UM)
    arguments = (TARGET_UA, test_tables["tt"], resistors["tt"], corner_set["tt"])
    assert bias.size(*arguments, rref_length_range_um=inside) == sized
    with pytest.raises(ModelError, match="outside"):
        bias.size(*arguments, rref_length_range_um=outside)


def test_headroom_limit_edges(test_tables, resistors, corner_set, predicted):
    headroom = predicted["tt"].headroom_v
    arguments = (TARGET_UA, test_tables["tt"], resistors["tt"], corner_set["tt"])
    bias.size(*arguments, min_headroom_v=headroom - 0.001)
    with pytest.raises(ModelError, match="across MN2 or MP1"):
        bias.size(*arguments, min_headroom_v=headroom + 0.001)


@pytest.mark.parametrize("target", [0.0, -5.0, math.nan, "five"])
def test_bad_target_fails(test_tables, resistors, corner_set, target):
    with pytest.raises(ModelError, match="positive number of uA"):
        bias.size(target, test_tables["tt"], resistors["tt"], corner_set["tt"])


def test_resistor_of_another_width_fails(test_tables, resistors, corner_set):
    with pytest.raises(ModelError, match="measured at 1.41 um"):
        bias.size(TARGET_UA, test_tables["tt"], resistors["tt"], corner_set["tt"], rref_width_um=2.85)
    with pytest.raises(ModelError, match="measured at 1.41 um"):
        bias.predict(dataclasses.replace(reference_at(), rref_width_um=2.85), {"tt": test_tables["tt"]},
                     {"tt": resistors["tt"]}, {"tt": corner_set["tt"]})


# MODEL AGAINST NGSPICE

def test_core_current_within_five_percent_of_ngspice(predicted, simulated_op):
    errors = bias.compare(predicted, simulated_op)
    assert set(errors) == {"tt", "ss", "ff", "hot_low"}
    assert all(abs(error) <= bias.TOLERANCE for error in errors.values())


def test_prediction_twice_too_high_fails_against_ngspice(predicted, simulated_op):
    doubled = {name: dataclasses.replace(point, core_ua=2 * point.core_ua) for name, point in predicted.items()}
    with pytest.raises(ModelError, match="misses by more than 5 %"):
        bias.compare(doubled, simulated_op)


def test_output_branch_against_ngspice(predicted, simulated_op):
    for name, point in predicted.items():
        assert point.branches_ua["bench"] == pytest.approx(simulated_op[name].branch_ua, rel=bias.TOLERANCE)


def test_gate_voltages_against_ngspice(predicted, simulated_op):
    for name, point in predicted.items():
        run = simulated_op[name]
        assert point.nbias_v == pytest.approx(run.nbias_v, abs=0.01)
        assert point.pbias_v == pytest.approx(run.pbias_v, abs=0.01)
        assert point.vs_mn2_v == pytest.approx(run.tail_v, abs=0.005)
    ff = predicted["ff"]
    assert ff.stack_v == pytest.approx(simulated_op["ff"].nbias_v + ff.vdd_v - simulated_op["ff"].pbias_v, abs=0.02)
    assert ff.stack_v < ff.vdd_v - bias.MIN_HEADROOM_V


def test_hot_low_follows_temperature_over_resistance(predicted):
    tt, hot = predicted["tt"], predicted["hot_low"]
    expected = (hot.temp_c + ZERO_CELSIUS) / (tt.temp_c + ZERO_CELSIUS) * tt.rref_ohm / hot.rref_ohm
    assert hot.core_ua / tt.core_ua == pytest.approx(expected, rel=0.05)
    assert bias.extremes({name: point.core_ua for name, point in predicted.items()}) == ("ss", "hot_low")


def test_startup_path_within_its_budget(simulated_op):
    for run in simulated_op.values():
        assert 0 < run.startup_ua <= bias.STARTUP_BUDGET_UA
        assert run.supply_ua == pytest.approx(run.core_ua + run.mn1_ua + run.startup_ua, rel=0.01)


# START-UP IN NGSPICE

def test_core_starts_after_a_supply_ramp(sized, predicted, corner_set, tmp_path):
    result = bias.simulate_startup(sized, corner_set["tt"], tmp_path)
    bias.check_started(result, predicted["tt"].core_ua)
    assert bias.RAMP_US / 2 < result.half_us < bias.RAMP_US + 1.0


def test_core_stays_off_with_the_startup_gate_on_vss(sized, predicted, corner_set, tmp_path):
    result = bias.simulate_startup(sized, corner_set["tt"], tmp_path, startup_gate="VSS")
    bias.check_stuck(result, predicted["tt"].core_ua)


def test_summary(predicted, simulated_op):
    report = bias.summary(predicted, simulated_op)
    assert report["least"] == "ss" and report["greatest"] == "hot_low"
    assert report["ratios"]["tt"] == 1.0
    assert abs(report["corners"]["ff"]["error"]) <= bias.TOLERANCE
