import json
import math
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import cli, compare, frontend_bench, ngspice
from mouse_tuner.compare import CompareError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "compare_design.toml"

# A SIMULATED VALUE OF EVERY COMPARISON
SIMULATED = {
    "zin_915_ohm": 51.9,
    "s11_band_db": -18.41,
    "conversion_gain_db": 19.05,
    "lna_gain_db": 23.37,
    "iip3_dbm": -20.44,
    "lna_iip3_dbm": -11.81,
    "pair_iip3_dbm": -19.79,
    "lo_margin_db": 0.26,
    "gate_amplitude_v": 0.22,
    "low_gate_amplitude_v": 0.155,
    "feedthrough_nominal_dbc": -60.0,
    "gate_2lo_p_ohm": 250.0,
    "gate_2lo_n_ohm": 246.0,
    "gate_2lo_ratio": 1.0,
    "supply_current_ma": 1.0,
    "rg_term_db": 0.2,
    "cascade_nf_db": 7.56,
}
ALLOWED = {
    "zin_915_ohm": 5.0,
    "s11_band_db": 1.0,
    "conversion_gain_db": 0.5,
    "lna_gain_db": 0.5,
    "iip3_dbm": 1.0,
    "lna_iip3_dbm": 1.0,
    "pair_iip3_dbm": 1.0,
    "lo_margin_db": 0.2,
    "gate_amplitude_v": 0.011,
    "low_gate_amplitude_v": 0.00775,
    "feedthrough_nominal_dbc": 6.0,
    "gate_2lo_p_ohm": 50.0,
    "gate_2lo_n_ohm": 49.2,
    "gate_2lo_ratio": 0.2,
    "supply_current_ma": 0.03,
    "rg_term_db": 0.06,
    "cascade_nf_db": 1.0,
}
EDGES = list(SIMULATED.items()) + [("rg_term_db", 0.03), ("rg_term_db", -0.2)]


def predicted():
    return compare.predictions(DESIGN)[1]


def simulated_from(values):
    """Simulated figures that equal the predictions of values exactly."""
    impedance = {side: abs(complex(values[f"detail.tt.gate_2lo_{side}_re_ohm"],
                                   values[f"detail.tt.gate_2lo_{side}_im_ohm"])) for side in "pn"}
    found = {}
    for corner in compare.CORNERS:
        found.update({
            f"zin_915_re_ohm.{corner}": values[f"detail.{corner}.zin_915_schematic_re_ohm"],
            f"zin_915_im_ohm.{corner}": values[f"detail.{corner}.zin_915_schematic_im_ohm"],
            f"s11_band_db.{corner}": values[f"detail.{corner}.s11_band_schematic_db"],
            f"gain_db.{corner}": values[f"prediction.{corner}.conversion_gain_db"],
            f"iip3_dbm.{corner}": values[f"prediction.{corner}.iip3_dbm"],
            f"lna_iip3_dbm.{corner}": values[f"detail.{corner}.lna_iip3_dbm"],
            f"cascade_nf_db.{corner}": values[f"detail.{corner}.cascade_nf_db"],
        })
    return {
        **found,
        "lna_gain_db.tt": values["detail.tt.lna_gain_db"],
        "lo_margin_db.tt": values["prediction.tt.lo_margin_db"],
        "gate_amplitude_v.tt": values["detail.tt.gate_amplitude_v"],
        "low_gate_amplitude_v.tt": values["detail.tt.low_gate_amplitude_v"],
        "lo_if_dbc.ff": values["detail.ff.feedthrough_nominal_dbc"],
        "gate_2lo_p_ohm.tt": impedance["p"],
        "gate_2lo_n_ohm.tt": impedance["n"],
        "idd_ma.hot_low": values["prediction.hot_low.supply_current_ma"],
        "nf_db.tt": values["detail.tt.nf_without_rg_db"],
        "nf_rg_db.tt": values["prediction.tt.noise_figure_db"],
    }


def write(path, time, *columns):
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]), fmt="% .15e")
    return path


def twotone_time():
    step = frontend_bench.TWOTONE_STEP_S
    return frontend_bench.SETTLE_S + step * np.arange(round(frontend_bench.TWOTONE_WINDOW_S / step) + 1)


def lna_tones(time, low_dbc, high_dbc):
    tone = 0.085
    wave = 0.9 + tone * (np.cos(2 * np.pi * 915e6 * time) + np.cos(2 * np.pi * 916e6 * time + 0.4))
    wave += tone * 10 ** (low_dbc / 20) * np.cos(2 * np.pi * 914e6 * time + 1.0)
    return wave + tone * 10 ** (high_dbc / 20) * np.cos(2 * np.pi * 917e6 * time - 2.0)


def convert_time():
    step = frontend_bench.CONVERT_STEP_S
    return frontend_bench.SETTLE_S + step * np.arange(round(frontend_bench.CONVERT_WINDOW_S / step) + 1)


# TOLERANCES

@pytest.mark.parametrize("name", SIMULATED)
def test_allowed_band(name):
    assert compare.ROWS[name].rule.allowed(SIMULATED[name]) == pytest.approx(ALLOWED[name])


@pytest.mark.parametrize("name, simulated", EDGES)
@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("factor, held", ((0.999, True), (1.001, False)))
def test_tolerance_edges(name, simulated, sign, factor, held):
    allowed = compare.ROWS[name].rule.allowed(simulated)
    item = compare.compare(name, "tt", simulated - sign * factor * allowed, simulated)
    assert item.held is held
    assert item.difference == pytest.approx(sign * factor * allowed)


def test_gate_term_takes_the_larger_band():
    rule = compare.ROWS["rg_term_db"].rule
    assert rule.allowed(0.2) == pytest.approx(0.06)
    assert rule.allowed(0.03) == pytest.approx(0.02)
    assert rule.allowed(-0.2) == pytest.approx(0.06)


@pytest.mark.parametrize("value", (math.nan, math.inf, None, "1.0", True))
def test_unusable_value_is_refused(value):
    with pytest.raises(CompareError, match="not a finite number"):
        compare.compare("conversion_gain_db", "tt", value, 19.0)
    with pytest.raises(CompareError, match="not a finite number"):
        compare.compare("conversion_gain_db", "tt", 19.0, value)


@pytest.mark.parametrize("turn", (1, 1j, -1, -1j))
@pytest.mark.parametrize("factor, held", ((0.999, True), (1.001, False)))
def test_impedance_is_held_as_a_complex_difference(turn, factor, held):
    predicted = complex(48.0, -3.0)
    item = compare.compare("zin_915_ohm", "ss", predicted, predicted + turn * factor * 5.0)
    assert item.held is held
    assert item.difference == pytest.approx(factor * 5.0)
    assert item.predicted == pytest.approx(abs(predicted))


def test_impedance_within_the_band_in_magnitude_but_not_in_phase_misses():
    item = compare.compare("zin_915_ohm", "tt", complex(50.0, 10.0), complex(50.0, -10.0))
    assert item.predicted == pytest.approx(item.simulated)
    assert not item.held


@pytest.mark.parametrize("value", (complex(math.nan, 0.0), complex(50.0, math.inf)))
def test_unusable_impedance_is_refused(value):
    with pytest.raises(CompareError, match="not a finite number"):
        compare.compare("zin_915_ohm", "ff", value, 50.0 + 0j)
    with pytest.raises(CompareError, match="not a finite number"):
        compare.compare("zin_915_ohm", "ff", 50.0 + 0j, value)


# ARITHMETIC

def test_pair_term_with_the_lna_term_larger():
    pair = compare.pair_iip3_dbm(-20.0, -10.0)
    assert pair == pytest.approx(-10 * math.log10(90))
    assert -10 * math.log10(10 ** (-pair / 10) + 10 ** (10 / 10)) == pytest.approx(-20.0)


@pytest.mark.parametrize("lna_dbm", (-25.0, -20.0))
def test_pair_term_with_the_lna_term_not_larger_fails(lna_dbm):
    with pytest.raises(CompareError, match="no pair term"):
        compare.pair_iip3_dbm(-20.0, lna_dbm)


def test_pair_term_of_nan_fails():
    with pytest.raises(CompareError):
        compare.pair_iip3_dbm(math.nan, -10.0)


def test_lna_gain():
    assert compare.lna_gain_db(0.5) == pytest.approx(0.0)
    assert compare.lna_gain_db(5.0) == pytest.approx(20.0)
    for h in (0.0, -1.0, math.nan):
        with pytest.raises(CompareError):
            compare.lna_gain_db(h)


def test_cascade_noise_figure():
    value = compare.cascade_nf_db({"h": 2.5492089112, "onoise": 4.9494319577e-09})
    kt = 4 * 1.380649e-23 * 290 * 50
    assert value == pytest.approx(10 * math.log10(1 + 4.9494319577e-09 ** 2 / (2.5492089112 ** 2 * kt)))


@pytest.mark.parametrize("printed", ({"onoise": 5e-9}, {"h": 2.5}, {"h": 2.5, "onoise": math.nan},
                                     {"h": 0.0, "onoise": 5e-9}))
def test_cascade_noise_figure_without_its_figures_fails(printed):
    with pytest.raises(CompareError):
        compare.cascade_nf_db(printed)


def test_gate_impedances():
    found = compare.gate_impedances({"zp_re": 3.0, "zp_im": -4.0, "zn_re": 6.0, "zn_im": 8.0})
    assert found == {"p": pytest.approx(5.0), "n": pytest.approx(10.0)}
    with pytest.raises(CompareError, match="no zn_im"):
        compare.gate_impedances({"zp_re": 3.0, "zp_im": -4.0, "zn_re": 6.0})


# DESIGN FILE

def test_predictions_of_the_case():
    values = predicted()
    assert len(values) == sum(len(keys) for keys in compare.PREDICTED.values())
    assert values["detail.ff.feedthrough_nominal_dbc"] == -80.8236
    assert values["prediction.hot_low.supply_current_ma"] == 0.948


@pytest.mark.parametrize("case, message", (
    ("compare_design_no_key.toml", r"\[detail.ff\] has no feedthrough_nominal_dbc"),
    ("compare_design_no_table.toml", r"no \[detail.ff\] table"),
    ("compare_design_nan.toml", "cascade_nf_db is nan"),
    ("compare_design_text.toml", "lna_iip3_dbm is '-6.0888'"),
    ("compare_design_rg_zero.toml", "rg_ohm must be positive"),
    ("compare_design_garbled.toml", "not valid TOML"),
    ("compare_design_missing.toml", "can't read the design file"),
))
def test_unusable_design_fails(case, message):
    with pytest.raises(CompareError, match=message):
        compare.predictions(CASES / case)


def test_unusable_design_stops_the_command_before_any_run(tmp_path):
    with pytest.raises(SystemExit, match="not valid TOML"):
        cli.main(["compare", "--design", str(CASES / "compare_design_garbled.toml"), "--workdir", str(tmp_path)])
    assert not any(tmp_path.iterdir())


def test_missing_corner_fails():
    corner = ngspice.Corner("tt", "tt", 1.8, 27.0)
    with pytest.raises(CompareError, match="no corner ff"):
        compare.jobs({"tt": corner, "ss": corner}, 3.0)


# COMPARISONS

def test_equal_figures_all_hold():
    values = predicted()
    results, failures = compare.comparisons(values, simulated_from(values))
    assert not failures
    assert [item.item for item in results] == list(compare.ITEMS)
    assert all(item.held for item in results)
    pair = next(item for item in results if item.name == "pair_iip3_dbm")
    assert pair.simulated == pytest.approx(compare.pair_iip3_dbm(values["prediction.tt.iip3_dbm"],
                                                                 values["detail.tt.lna_iip3_dbm"]))


def test_miss_is_listed_with_its_numbers():
    values = predicted()
    simulated = simulated_from(values)
    simulated["gain_db.tt"] = values["prediction.tt.conversion_gain_db"] + 0.6
    results, failures = compare.comparisons(values, simulated)
    outcome = compare.Outcome("case", results, failures)
    missed = [item.item for item in results if not item.held]
    assert missed == ["conversion_gain_db.tt"]
    line = next(line for line in compare.table(outcome).splitlines() if line.startswith("conversion_gain_db"))
    assert line.split()[3:6] == ["17.9080", "18.5080", "0.6000"]
    assert line.endswith("MISS")
    assert f"{len(compare.ITEMS) - 1} comparisons held, 1 missed, 0 could not be made" in compare.report(outcome)


def test_comparison_that_cannot_be_made_fails_alone():
    values = predicted()
    simulated = simulated_from(values)
    simulated["lna_iip3_dbm.tt"] = values["prediction.tt.iip3_dbm"] - 1.0
    del simulated["cascade_nf_db.ss"]
    simulated["lo_margin_db.tt"] = math.nan
    results, failures = compare.comparisons(values, simulated)
    assert {(item.name, item.corner) for item in failures} == {("pair_iip3_dbm", "tt"), ("cascade_nf_db", "ss"),
                                                              ("lo_margin_db", "tt")}
    assert len(results) == len(compare.ITEMS) - 3
    text = compare.report(compare.Outcome("case", results, failures))
    assert "pair_iip3_dbm" in text and "FAIL, the LNA's IIP3" in text
    assert "3 could not be made" in text


def test_report_files(tmp_path):
    values = predicted()
    results, failures = compare.comparisons(values, simulated_from(values))
    report, data = compare.write(compare.Outcome("case", results, failures, {"gain_db": 17.9}), tmp_path)
    assert report.read_text().count("held") == len(compare.ITEMS) + 1
    rows = json.loads(data.read_text())["comparisons"]
    assert [f"{row['name']}.{row['corner']}" for row in rows] == list(compare.ITEMS)
    assert rows[0]["rule"] == "5 ohm" and rows[0]["held"] is True


# WAVEFORMS

@pytest.mark.parametrize("low_dbc, high_dbc, worse", ((-40.0, -46.0, -15.0), (-46.0, -40.0, -15.0)))
def test_lna_iip3_takes_the_worse_side(tmp_path, low_dbc, high_dbc, worse):
    time = twotone_time()
    path = write(tmp_path / "lna_twotone.txt", time, lna_tones(time, low_dbc, high_dbc))
    found = compare.lna_iip3(path)
    assert found["iip3_low_dbm"] == pytest.approx(-35.0 - low_dbc / 2, abs=1e-6)
    assert found["iip3_high_dbm"] == pytest.approx(-35.0 - high_dbc / 2, abs=1e-6)
    assert found["iip3_dbm"] == pytest.approx(worse, abs=1e-6)


def test_lna_tones_off_the_grid_fail(tmp_path):
    time = twotone_time()
    wave = lna_tones(time, -40.0, -46.0)
    with pytest.raises(CompareError, match="expected one"):
        compare.lna_iip3(write(tmp_path / "two.txt", time, wave, wave))
    with pytest.raises(CompareError, match="time step"):
        compare.lna_iip3(write(tmp_path / "step.txt", time[0] + 2 * (time - time[0]), wave))
    with pytest.raises(CompareError, match="starts at"):
        compare.lna_iip3(write(tmp_path / "late.txt", time + 1e-9, wave))


@pytest.mark.parametrize("case", ("compare_tones_garbled.txt", "compare_tones_missing.txt"))
def test_unreadable_tones_fail(case):
    with pytest.raises(CompareError, match=case):
        compare.lna_iip3(CASES / case)
    with pytest.raises(CompareError, match=case):
        compare.gate_amplitude(CASES / case)


def test_gate_amplitude(tmp_path):
    time = convert_time()
    wave = 0.55 + 0.22 * np.cos(2 * np.pi * 913e6 * time + 0.3) + 0.01 * np.cos(2 * np.pi * 1826e6 * time)
    assert compare.gate_amplitude(write(tmp_path / "gate_full.txt", time, wave)) == pytest.approx(0.22, rel=1e-9)


# SIMULATION
# Every run of one compare call, once for the module. A comparison that misses stays listed with its numbers.

XFAIL = {
    "lna_iip3_dbm.tt": "simulated -7.08 dBm at lna_out against -8.20 dBm predicted, 1.12 dB off with 1 dB allowed; "
                       "the LO's swing at the quad's sources makes the pair's input more linear on the bench",
    "lna_iip3_dbm.ff": "simulated -6.49 dBm at lna_out against -7.99 dBm predicted, 1.50 dB off with 1 dB allowed; "
                       "the LO's swing at the quad's sources makes the pair's input more linear on the bench",
    "feedthrough_nominal_dbc.ff": "simulated -64.03 dBc at ff against -70.95 dBc predicted, 6.92 dB off with 6 dB "
                                  "allowed",
}


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    return compare.run(ROOT / "design" / "frontend.toml", tmp_path_factory.mktemp("compare"),
                       limits=ROOT / ngspice.LIMITS)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=XFAIL[name]))
                                  if name in XFAIL else name for name in compare.ITEMS])
def test_simulated_comparison(outcome, name):
    failure = next((item for item in outcome.failures if f"{item.name}.{item.corner}" == name), None)
    if failure:
        pytest.fail(f"{name} could not be compared: {failure.reason}")
    item = next(item for item in outcome.results if item.item == name)
    assert item.held, (f"{name}: simulated {item.simulated:.4f} against {item.predicted:.4f} predicted, "
                       f"{item.difference:.4f} off with {item.allowed:.4f} allowed")


@pytest.mark.ngspice
def test_every_comparison_was_made(outcome):
    assert not outcome.failures, "; ".join(f"{item.name}: {item.reason}" for item in outcome.failures)
    assert [item.item for item in outcome.results] == list(compare.ITEMS)


def test_bias_control_prints_every_figure():
    text = compare.control("bias")
    lines = text.splitlines()
    assert lines[0] == "op"
    for name, expression in compare.BIAS_FIGURES:
        assert f"let {name} = {expression}" in lines
        assert f'echo "{name} = $&{name}"' in lines
    names = [name for name, _ in compare.BIAS_FIGURES]
    assert len(names) == len(set(names))
    assert "abs(@m.xfe.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6" in dict(compare.BIAS_FIGURES).values()
    assert "abs(@m.xfe.xlna.xm1.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6" in dict(compare.BIAS_FIGURES).values()


def test_bias_at_an_unknown_corner_fails():
    with pytest.raises(CompareError, match="no corner nowhere"):
        compare.bias(CASES / "compare_design.toml", names=("tt", "nowhere"))


def test_bias_table_has_a_column_for_each_corner():
    found = {"tt": {"idd_ma": 0.6719, "m1_ua": 462.3}, "hot_low": {"idd_ma": 0.923, "m1_ua": 637.4}}
    lines = compare.bias_table(found).splitlines()
    assert lines[0].split() == ["figure", "tt", "hot_low"]
    assert lines[1].split() == ["idd_ma", "0.6719", "0.9230"]
    assert lines[2].split() == ["m1_ua", "462.3000", "637.4000"]
