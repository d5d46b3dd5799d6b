import dataclasses
import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import mismatch, ngspice
from mouse_tuner.mismatch import MismatchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "mismatch_tests"
KIT_FILES = ("continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_resistors.spice",
             "continuous/parameters_res_nom.spice")
EDITS = tomllib.loads((CASES / "mismatch_kit_edits.toml").read_text())["edit"]


# KIT TERMS

def test_terms_are_those_of_the_combined_library():
    terms = mismatch.kit_terms()
    assert terms.threshold == {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}
    assert (terms.high_po_body, terms.high_po_head, terms.generic_po) == (2.06e-2, 6.3e-2, 0.12)
    assert (terms.high_po_sheet, terms.head_sheet) == (325.0, 345.8312)
    assert (terms.body_dw, terms.narrow_slope, terms.narrow_width) == (-0.001, 0.0672, 0.69)
    assert (terms.head_dw, terms.length_extension) == (0.1558, 0.247)


def _kit_copy(folder):
    for name in KIT_FILES:
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(mismatch.kit_terms().folder / name, folder / name)


def test_a_copy_of_the_kit_reads_the_same(tmp_path):
    _kit_copy(tmp_path)
    assert dataclasses.replace(mismatch.kit_terms(tmp_path), folder=None) == \
        dataclasses.replace(mismatch.kit_terms(), folder=None)


@pytest.mark.parametrize("edit", EDITS, ids=[edit["name"] for edit in EDITS])
def test_a_kit_whose_terms_changed_is_refused(tmp_path, edit):
    _kit_copy(tmp_path)
    path = tmp_path / edit["file"]
    text = path.read_text()
    assert text.count(edit["old"]) == 1
    path.write_text(text.replace(edit["old"], edit["new"]))
    with pytest.raises(MismatchError, match=edit["error"].replace("(", r"\(")):
        mismatch.kit_terms(tmp_path)


def test_a_kit_file_that_is_missing_is_refused(tmp_path):
    _kit_copy(tmp_path)
    (tmp_path / "continuous" / "models_resistors.spice").unlink()
    with pytest.raises(MismatchError, match="can't read .*models_resistors.spice"):
        mismatch.kit_terms(tmp_path)


def test_kit_that_is_not_there(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(MismatchError, match="nokit"):
        mismatch.threshold_sigma_v(56, 0.5)
    with pytest.raises(MismatchError, match="nokit"):
        mismatch.measure_spreads(tmp_path)


# ONE DEVICE, AGAINST HAND CALCULATION

def test_threshold_of_the_rf_pair_device():
    # 5.456 mV um over sqrt(56 um x 0.5 um)
    assert mismatch.threshold_sigma_v(56, 0.5) == pytest.approx(1.0311e-3, rel=1e-4)
    assert mismatch.threshold_sigma_v(224, 0.5) == pytest.approx(mismatch.threshold_sigma_v(56, 0.5) / 2)
    assert mismatch.threshold_sigma_v(1, 1, device="sky130_fd_pr__pfet_01v8_lvt") == pytest.approx(10.89e-3)


def test_a_pair_spreads_sqrt2_times_one_device():
    assert mismatch.pair_sigma(1e-3) == pytest.approx(1.4142e-3, rel=1e-4)


def test_high_po_sigma_by_hand():
    # 1.41 x 3.2: head 345.83 / (1.409 + 0.1558) = 221.0 ohm, body 325 x 3.447 / 1.409 = 795.1 ohm,
    # head 221.0 x 6.3 % / sqrt(1.41) = 11.73 ohm, body 795.1 x 2.06 % / sqrt(4.512) = 7.71 ohm
    assert mismatch.resistance_ohm(1.41, 3.2) == pytest.approx(1016.1, rel=1e-4)
    assert mismatch.resistor_sigma(1.41, 3.2) == pytest.approx(math.hypot(11.726, 7.711) / 1016.1, rel=1e-3)


def test_high_po_narrower_than_0p69_loses_width():
    # weff = 0.35 - 0.001 - 0.0672 x (0.69 - 0.35) = 0.326152 um
    assert mismatch.resistance_ohm(0.35, 10) == pytest.approx(
        345.8312 / (0.326152 + 0.1558) + 325 * 10.247 / 0.326152, rel=1e-6)


def test_generic_po_has_one_term():
    assert mismatch.resistor_sigma(2, 8, device="res_generic_po") == pytest.approx(0.12 / 4)


# RESISTOR SIZING

OHM = 2000.0
SHEET = 325.0


def _sigma_at(width):
    return mismatch.resistor_sigma(width, mismatch.resistor_length_um(OHM, width, SHEET), sheet_ohm=SHEET)


def test_length_gives_the_resistance():
    for width in mismatch.HIGH_PO_WIDTHS_UM:
        length = mismatch.resistor_length_um(OHM, width, SHEET)
        assert mismatch.resistance_ohm(width, length, SHEET) == pytest.approx(OHM, rel=1e-9)


@pytest.mark.parametrize("widths", [mismatch.HIGH_PO_WIDTHS_UM, tuple(reversed(mismatch.HIGH_PO_WIDTHS_UM))])
def test_width_just_past_the_limit(widths):
    sigma = _sigma_at(1.41)
    assert _sigma_at(0.69) > sigma > _sigma_at(2.85)
    assert mismatch.resistor_width_um(OHM, sigma * (1 + 1e-9), SHEET, widths) == 1.41
    assert mismatch.resistor_width_um(OHM, sigma * (1 - 1e-9), SHEET, widths) == 2.85


def test_narrowest_width_just_past_its_limit():
    sigma = _sigma_at(0.35)
    assert mismatch.resistor_width_um(OHM, sigma * (1 + 1e-9), SHEET) == 0.35
    assert mismatch.resistor_width_um(OHM, sigma * (1 - 1e-9), SHEET) == 0.69


def test_no_width_holds_a_limit_just_below_the_widest():
    sigma = _sigma_at(5.73)
    assert mismatch.resistor_width_um(OHM, sigma * (1 + 1e-9), SHEET) == 5.73
    with pytest.raises(MismatchError, match="no res_high_po width holds 2000 ohm"):
        mismatch.resistor_width_um(OHM, sigma * (1 - 1e-9), SHEET)


def test_a_width_whose_heads_exceed_the_resistance_is_passed_over():
    # heads alone: 717 ohm at 0.35 um, 409 ohm at 0.69 um, 221 ohm at 1.41 um
    assert mismatch.resistor_length_um(300, 0.69, SHEET) is None
    assert mismatch.resistor_width_um(300, 1.0, SHEET) == 1.41


BAD = [0, -1.0, math.nan, math.inf, "1", None, True]


@pytest.mark.parametrize("value", BAD)
def test_garbled_sizes_are_refused(value):
    with pytest.raises(MismatchError, match="positive finite"):
        mismatch.threshold_sigma_v(value, 0.5)
    with pytest.raises(MismatchError, match="positive finite"):
        mismatch.threshold_sigma_v(56, value)
    with pytest.raises(MismatchError, match="positive finite"):
        mismatch.resistor_sigma(value, 3.2)
    with pytest.raises(MismatchError, match="positive finite"):
        mismatch.resistor_sigma(1.41, value)


@pytest.mark.parametrize("value", BAD)
@pytest.mark.parametrize("position", [0, 1, 2])
def test_garbled_sizing_inputs_are_refused(value, position):
    arguments = [OHM, 0.01, SHEET]
    arguments[position] = value
    with pytest.raises(MismatchError, match="positive finite"):
        mismatch.resistor_width_um(*arguments)


@pytest.mark.parametrize("widths, word", [
    ((), "no widths"),
    ((1.41, -0.35), "positive finite"),
    ((1.41, math.nan), "positive finite"),
    ("wide", "positive finite"),
    (1.41, "list of numbers"),
])
def test_garbled_widths_are_refused(widths, word):
    with pytest.raises(MismatchError, match=word):
        mismatch.resistor_width_um(OHM, 0.01, SHEET, widths)


@pytest.mark.parametrize("call", [
    lambda: mismatch.threshold_sigma_v(56, 0.5, device="nfet_01v8"),
    lambda: mismatch.resistor_sigma(1.41, 3.2, device="res_xhigh_po"),
    lambda: mismatch.resistor_sigma(1.41, 3.2, device=None),
])
def test_a_device_without_terms_is_refused(call):
    with pytest.raises(MismatchError, match="no mismatch terms"):
        call()


# COMPARISON OF A SPREAD

DIFFERENCES = np.random.default_rng(7).normal(0.0, 1e-3, 40)
MEASURED = float(np.std(DIFFERENCES, ddof=1))


@pytest.mark.parametrize("ratio, within", [
    (1.0, True), (1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False), (0.5, False)])
def test_spread_just_past_the_tolerance(ratio, within):
    spread = mismatch.pair_spread("pair", MEASURED / (math.sqrt(2) * ratio), DIFFERENCES)
    assert spread.ratio == pytest.approx(ratio)
    assert spread.within is within


@pytest.mark.parametrize("differences, word", [
    ([1e-3], "two pairs or more"),
    ([], "two pairs or more"),
    ([1e-3, math.nan, 2e-3], "not finite"),
    (["a", "b"], "not numbers"),
])
def test_garbled_differences_are_refused(differences, word):
    with pytest.raises(MismatchError, match=word):
        mismatch.pair_spread("pair", 1e-3, differences)


def test_too_few_samples_are_refused(tmp_path):
    with pytest.raises(MismatchError, match="two or more"):
        mismatch.measure_spreads(tmp_path, samples=1)


# FORTY PAIRS IN NGSPICE

@pytest.fixture(scope="module")
def spreads():
    return {spread.name: spread for spread in mismatch.measure_spreads(BUILD)}


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [structure.name for structure in mismatch.STRUCTURES])
def test_forty_pairs_hold_the_kit_terms(spreads, name):
    """40 samples estimate a sigma to about 11 % (one sigma), so the measured spread must be within 30 %."""
    spread = spreads[name]
    assert spread.samples == 40
    assert spread.within, spread.describe()


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [structure.name for structure in mismatch.STRUCTURES])
def test_a_prediction_off_by_two_fails(spreads, name):
    for factor in (2.0, 0.5):
        wrong = dataclasses.replace(spreads[name], predicted_one=spreads[name].predicted_one * factor)
        assert not wrong.within, wrong.describe()


@pytest.mark.ngspice
def test_resistors_average_their_modelled_value(spreads):
    # The sigma weights head and body by the modelled values, so these must be what ngspice builds.
    for structure in mismatch.STRUCTURES:
        if not structure.fet:
            expected = mismatch.resistance_ohm(structure.width_um, structure.length_um)
            assert spreads[structure.name].mean == pytest.approx(expected, rel=0.01)


@pytest.mark.ngspice
def test_samples_repeat_with_their_seed(spreads):
    again = {spread.name: spread for spread in mismatch.measure_spreads(BUILD / "again")}
    other = {spread.name: spread for spread in mismatch.measure_spreads(BUILD, seed=2)}
    for name, spread in spreads.items():
        assert again[name].measured == spread.measured
        assert other[name].measured != spread.measured


@pytest.mark.ngspice
def test_without_mismatch_the_check_fails():
    with pytest.raises(MismatchError, match="outside 30 %"):
        mismatch.check(BUILD, mismatch=False)
    for spread in mismatch.measure_spreads(BUILD, mismatch=False):
        assert spread.measured < 1e-6 * spread.predicted, spread.describe()


def test_a_kit_without_the_corner_files_fails(monkeypatch, tmp_path):
    _kit_copy(tmp_path)
    monkeypatch.setattr(ngspice, "kit_folder", lambda: tmp_path)
    with pytest.raises(ngspice.SimulationError, match="the kit has no"):
        mismatch.measure_spreads(tmp_path / "run")
