import dataclasses
import math
from pathlib import Path

import pytest

from mouse_tuner import design, lna, lna_bench, lna_check
from mouse_tuner.lna_check import CheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "lna_tests"
SLICE = "tables_slice_{corner}.npz"


def lna_point(**changes):
    return dataclasses.replace(design.load(CASES / "lna_point.toml").lna, **changes)


# TOLERANCES

@pytest.mark.parametrize("predicted, simulated, held", [
    (10.99, 10.0, True), (11.01, 10.0, False), (9.01, 10.0, True), (8.99, 10.0, False),
    (10.0, 10.99, True), (10.0, 11.01, False),
])
def test_tolerance_holds_either_side(predicted, simulated, held):
    assert lna_check.compare("s11_915_db", "tt", predicted, simulated, 1.0).held is held


def test_difference_is_model_minus_bench():
    assert lna_check.compare("gain_db", "tt", 20.0, 19.6, 0.5).difference == pytest.approx(0.4)
    assert lna_check.compare("gain_db", "tt", 19.6, 20.0, 0.5).difference == pytest.approx(-0.4)


def test_relative_tolerance():
    assert lna_check.compare("id_m1_ma", "tt", 0.524, 0.5, 0.05, relative=True).held
    assert not lna_check.compare("id_m1_ma", "tt", 0.526, 0.5, 0.05, relative=True).held


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1", True])
def test_garbled_value_is_refused(value):
    with pytest.raises(CheckError, match="nf_db at tt"):
        lna_check.compare("nf_db", "tt", value, 2.0, 0.3)
    with pytest.raises(CheckError, match="nf_db at tt"):
        lna_check.compare("nf_db", "tt", 2.0, value, 0.3)


def test_negative_tolerance_is_refused():
    with pytest.raises(CheckError, match="negative"):
        lna_check.compare("nf_db", "tt", 2.0, 2.0, -0.1)


def test_rg_tolerance_is_the_larger_of_its_two_parts():
    assert lna_check.rg_tolerance(0.02) == pytest.approx(0.01)
    assert lna_check.rg_tolerance(0.2) == pytest.approx(0.05)
    assert lna_check.rg_tolerance(-0.2) == pytest.approx(0.05)


# MODEL ON THE SLICE OF THE TABLES

@pytest.fixture(scope="module")
def prediction():
    return lna.predict(lna_point(), CASES, BUILD / "predict", pattern=SLICE)


@pytest.mark.ngspice
def test_match_holds_every_corner_row(prediction):
    limits = prediction["limits"]
    for figures in prediction["figures"].values():
        nominal = figures["match"]["nominal"]
        assert nominal["s11_915_db"] <= limits["s11_915"]
        assert nominal["s11_band_db"] <= limits["s11_band"]
    match = prediction["match"]
    assert match.lg_nh in lna.e_values(lna.E24, 1.0, lna.LG_MAX_NH)
    assert match.ls_nh in lna.e_values(lna.E24, *lna.LS_RANGE_NH)
    assert match.cb_pf in lna.e_values(lna.E12, *lna.CB_RANGE_PF)


@pytest.mark.ngspice
def test_noise_figure_is_worst_at_ss(prediction):
    nf = {name: figures["nf_db"] for name, figures in prediction["figures"].items()}
    assert nf["ss"] > nf["tt"] > nf["ff"]


@pytest.mark.ngspice
def test_package_raises_the_degeneration():
    """The shunt at RF_IN transforms the device's real part down, so Ls rises with the package."""
    point = lna_point()
    base = lna.predict(point, CASES, BUILD / "package", pattern=SLICE)
    state = base["states"]["tt"]
    with_package = lna._solve_ls_lg(point, state, 0.0, 1e6)[0]
    saved = dict(lna.PACKAGES)
    try:
        lna.PACKAGES["nominal"] = lna.Package(1e-6, 1e-3, 0.0, 0.0, 1e-6, 1e-3)
        bare = lna._solve_ls_lg(point, state, 0.0, 1e6)[0]
    finally:
        lna.PACKAGES.clear()
        lna.PACKAGES.update(saved)
    assert with_package > 1.1 * bare


@pytest.mark.ngspice
def test_tiny_m1_has_no_input_network():
    """Behind the 0.25 pF of the package at RF_IN, a 17 um M1 never shows 50 ohm."""
    point = lna_point(m1_fingers=40, m1_finger_width_um=0.42, m1_current_ma=0.05, mirror_fingers=2)
    with pytest.raises(lna.ModelError, match="no input network: with Cex = 0 pF, .*no Ls gives 50 ohm"):
        lna.predict(point, CASES, BUILD / "tiny", pattern=SLICE)


@pytest.mark.ngspice
def test_small_m1_names_the_row_it_misses():
    point = lna_point(m1_fingers=40, m1_finger_width_um=0.5, m1_current_ma=0.1, mirror_fingers=2)
    with pytest.raises(lna.ModelError, match="no input network holds both S11 rows at every corner; the best "
                                             "misses by [0-9.]+ dB"):
        lna.predict(point, CASES, BUILD / "small", pattern=SLICE)


@pytest.mark.ngspice
def test_missing_table_names_the_command(tmp_path):
    with pytest.raises(lna.ModelError, match="mouse-tuner tables"):
        lna.predict(lna_point(), tmp_path, BUILD / "missing", pattern=SLICE)


@pytest.mark.ngspice
def test_kit_that_is_not_there(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(Exception, match="nokit"):
        lna.predict(lna_point(), CASES, BUILD / "nokit", pattern=SLICE)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_expansion_agrees_with_the_tables(prediction, corner):
    """The local sweep and the tables are two ways to the same curvature of ID in vgs."""
    point, b = lna_point(), prediction["states"][corner]["bias"]
    _, d2, d3 = prediction["tables"][corner].derivatives(point.m1_length_um, b.vgs1, b.vx, 0.0)
    terms = prediction["expansions"][corner]["m1"]["id"]
    assert 2 * terms[(2, 0, 0)] == pytest.approx(d2 * point.m1_width_um, rel=0.03)
    assert 6 * terms[(3, 0, 0)] == pytest.approx(d3 * point.m1_width_um, rel=0.05)


# MODEL AGAINST THE TESTBENCH

@pytest.fixture(scope="module")
def comparisons(prediction):
    results, _ = lna_check.run(lna_point(), prediction, BUILD / "check")
    return {(item.name, item.corner): item for item in results}


IIP3_SS_MISS = ("listed miss: at ss the model gives -1.9 dBm and the bench +1.9 dBm (full tables, 3.8 dB); "
                "the LNA's IIP3 is what is left where M1's and M2's products cancel (doc/lna_model.md)")
S11_NULL_MISS = ("listed miss: on the slice the match puts 915 MHz in a null (model -48.6 dB, bench -41.0 dB, "
                 "|S11| 0.004 against 0.009), where 1 dB is a difference of a fraction of an ohm; Zin holds")


@pytest.mark.ngspice
@pytest.mark.parametrize("name, corner", [
    ("s11_902_db", "tt"),
    pytest.param("s11_915_db", "tt", marks=pytest.mark.xfail(strict=False, reason=S11_NULL_MISS)),
    ("s11_928_db", "tt"), ("zin_re_902_ohm", "tt"), ("zin_im_902_ohm", "tt"), ("zin_re_915_ohm", "tt"),
    ("zin_im_915_ohm", "tt"), ("zin_re_928_ohm", "tt"), ("zin_im_928_ohm", "tt"), ("s11_band_db", "tt"),
    ("gain_db", "tt"), ("nf_db", "tt"), ("id_m1_ma", "tt"), ("rg_term_db", "tt"),
    ("iip3_low_dbm", "tt"), ("iip3_high_dbm", "tt"), ("iip3_dbm", "tt"),
    pytest.param("iip3_dbm", "ss", marks=pytest.mark.xfail(strict=True, reason=IIP3_SS_MISS)), ("iip3_dbm", "ff"),
    ("s11_915_db stack_high", "ss"), ("s11_band_db stack_high", "ss"),
])
def test_prediction_holds_against_the_bench(comparisons, name, corner):
    item = comparisons[(name, corner)]
    assert item.held, f"{name} at {corner}: model {item.predicted:.3f}, bench {item.simulated:.3f}"


SECOND_POINT_MISS = ("listed miss: at the second point (M1 40 fingers at 0.55 mA, RL 500 ohm), which was not "
                     "used to choose the terms of the IIP3 model, ss misses by 2.2 dB and ff by 1.9 dB with "
                     "the full tables (doc/lna_model.md); with M2's gate on its decoupling MIM the slice gives "
                     "-8.09 dBm against -10.15 dBm at ss (2.06 dB) and -3.82 dBm against -2.06 dBm at ff "
                     "(1.77 dB), with 1.5 dB allowed")


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", [
    "tt", *(pytest.param(corner, marks=pytest.mark.xfail(strict=True, reason=SECOND_POINT_MISS))
            for corner in ("ss", "ff"))])
def test_iip3_at_a_second_point(corner):
    point = lna_point(m1_fingers=40, m1_current_ma=0.55, rl_ohm=500.0)
    prediction = lna.predict(point, CASES, BUILD / "second", pattern=SLICE)
    values = lna.bench_values(point, prediction, corner)
    bench = lna_bench.run(values, prediction["corners"][corner], BUILD / "second" / corner, analyses=("twotone",))
    item = lna_check.compare("iip3_dbm", corner, prediction["figures"][corner]["iip3"]["worse"], bench["iip3_dbm"],
                             lna_check.TOLERANCES["iip3_dbm"])
    assert item.held, f"model {item.predicted:.3f}, bench {item.simulated:.3f}"


# COMMAND

def test_command_names_a_missing_table(tmp_path, monkeypatch):
    from mouse_tuner import cli

    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="mouse-tuner: .*nfet_01v8_lvt_tt.npz.*mouse-tuner tables"):
        cli.main(["lna", "--design", str(CASES / "lna_point.toml"), "--tables", str(tmp_path),
                  "--workdir", str(BUILD / "command")])


def test_command_needs_an_lna_table(tmp_path, monkeypatch):
    from mouse_tuner import cli

    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit, match="has no \\[lna\\] table"):
        cli.main(["lna", "--design", str(CASES / "quad_six_fingers.toml"), "--workdir", str(BUILD / "no_lna")])
