import math
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from mouse_tuner import crossings, design, figures, frontend_bench, lna, netlist, ngspice
from mouse_tuner.crossings import CrossingError, Held

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
DESIGN = ROOT / "design" / "frontend.toml"


@pytest.fixture(scope="module")
def spec():
    return crossings.rows(LIMITS)


@pytest.fixture(scope="module")
def every():
    return crossings.crossings(ngspice.corners(LIMITS))


def by_name(every):
    return {crossing.name: crossing for crossing in every}


# THE CROSSINGS

def test_the_plan_crossings_are_all_there(every):
    names = set(by_name(every))
    assert {"cold_ss", "hot_ff", "hot_low", "ff_high", "lg_high", "lg_low", "ls_high", "ls_low", "package_short",
            "package_long", "stack_high", "stack_low"} <= names
    assert {f"slow_ramp_{corner}" for corner in ("tt", "ss", "ff", "hot_low")} <= names


@pytest.mark.parametrize("name, process, vdd, temp, res", [
    ("cold_ss", "ss", 1.14, -40.0, "high"),
    ("hot_ff", "ff", 1.14, 85.0, "low"),
    ("hot_low", "ss", 1.26, 85.0, "low"),
    ("ff_high", "ff", 1.26, -40.0, "high"),
    ("stack_high", "ss", 1.14, 85.0, "high"),
    ("stack_low", "ff", 1.26, -40.0, "low"),
])
def test_corner_of_each_crossing(every, name, process, vdd, temp, res):
    corner = by_name(every)[name].corner
    assert (corner.process, corner.vdd, corner.temp, corner.res, corner.cap) == (process, vdd, temp, res, res)


@pytest.mark.parametrize("name, package, lg, ls", [
    ("lg_high", "nominal", 1.02, 1.0),
    ("lg_low", "nominal", 0.98, 1.0),
    ("ls_high", "nominal", 1.0, 1.02),
    ("ls_low", "nominal", 1.0, 0.98),
    ("package_short", "short", 1.0, 1.0),
    ("package_long", "long", 1.0, 1.0),
    ("stack_high", "long", 1.02, 0.98),
    ("stack_low", "short", 0.98, 1.02),
])
def test_network_of_each_crossing(every, name, package, lg, ls):
    crossing = by_name(every)[name]
    assert crossing.package == package
    assert crossing.lg_scale == pytest.approx(lg) and crossing.ls_scale == pytest.approx(ls)


def test_every_crossing_runs_every_bench_but_the_slow_ramps(every):
    for crossing in every:
        if crossing.name.startswith("slow_ramp"):
            assert crossing.benches == ("startup",)
            assert crossing.ramp_s == pytest.approx(1e-3) and crossing.stop_s == pytest.approx(1.06e-3)
        else:
            assert set(crossing.benches) == set(frontend_bench.BENCHES)


def test_only_the_plain_crossings_are_judged(every):
    judged = {crossing.name for crossing in every if crossing.judged}
    assert "tt" not in judged and "slow_ramp_tt_startup_removed" not in judged
    assert "slow_ramp_tt" in judged and "cold_ss" in judged


def test_a_missing_corner_fails():
    corners = ngspice.corners(LIMITS)
    del corners["ss"]
    with pytest.raises(CrossingError, match="no corner ss"):
        crossings.crossings(corners)


# DECKS

@pytest.fixture(scope="module")
def point():
    return design.load(DESIGN)


def test_stacked_deck_carries_its_inductors_and_package(point, every):
    crossing = by_name(every)["stack_high"]
    text = crossings.deck(point, crossing, "match", "* cells\n")
    match = point.tables["match"]
    assert f"LG cb_out lg_mid {match['lg_nh'] * 1.02:.6g}n" in text
    assert f"LS deg_land ls_mid {match['ls_nh'] * 0.98:.6g}n" in text
    assert f"{lna.PACKAGES['long'].bond_nh:g}n" in text
    assert ".temp 85" in text and "parameters_res_high" in text


def test_slow_ramp_deck_ramps_for_a_millisecond(point, every):
    text = crossings.deck(point, by_name(every)["slow_ramp_tt"], "startup", "* cells\n")
    assert "pwl(0 0 0.001 {vdd})" in text
    assert "tran 1e-08 0.00106 0 1e-08" in text


def test_deck_models_come_before_the_cells(point, every):
    text = crossings.deck(point, by_name(every)["cold_ss"], "noise", "* CELLS MARK\n")
    assert text.index(".temp -40") < text.index("* CELLS MARK")


# THE SPECIFICATION

def test_rows_of_the_limits_file(spec):
    names = {row.name: row for row in spec}
    assert names["supply_current"].bound == "max" and names["supply_current"].limit == 1.0
    assert names["conversion_gain"].bound == "min" and names["conversion_gain"].limit == 15.0
    assert names["iip3_stretch"].stretch and not names["iip3"].stretch
    assert (names["startup"].bench, names["startup"].figure) == ("startup", "settle_us")


@pytest.mark.parametrize("case, message", [
    ("crossings_limits_garbled.toml", "not valid TOML"),
    ("crossings_limits_both_bounds.toml", "exactly one of min and max"),
    ("crossings_limits_no_bench.toml", "BENCH.NAME"),
    ("crossings_limits_text_limit.toml", "not a number"),
    ("no_such_limits.toml", "can't read"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(CrossingError, match=message):
        crossings.rows(CASES / case)


def _held_one(spec, row, value):
    crossing = crossings.Crossing("case", ngspice.corners(LIMITS)["tt"])
    found = {"case": {bench: {} for bench in frontend_bench.BENCHES}}
    for other in spec:
        found["case"][other.bench][other.figure] = other.limit
    found["case"][row.bench][row.figure] = value
    held = crossings.hold([crossing], found, spec)
    return next(entry for entry in held if entry.row == row.name)


@pytest.mark.parametrize("name", ["s11_915", "s11_band", "conversion_gain", "if_droop", "supply_current",
                                  "lo_feedthrough", "noise_figure", "iip3", "lo_margin", "startup"])
def test_just_past_each_limit_is_a_miss(spec, name):
    row = next(row for row in spec if row.name == name)
    step = 1e-3 if row.bound == "max" else -1e-3
    past = _held_one(spec, row, row.limit + step)
    at = _held_one(spec, row, row.limit)
    inside = _held_one(spec, row, row.limit - step)
    assert past.margin == pytest.approx(-1e-3) and past in crossings.misses([past])
    assert at.margin == 0 and not crossings.misses([at])
    assert inside.margin == pytest.approx(1e-3) and not crossings.misses([inside])


def test_stretch_row_past_its_goal_is_not_a_miss(spec):
    row = next(row for row in spec if row.name == "noise_figure_stretch")
    entry = _held_one(spec, row, row.limit + 0.5)
    assert entry.margin < 0 and not crossings.misses([entry])


@pytest.mark.parametrize("change, message", [
    (lambda found: found["case"].pop("convert"), "convert bench gave no figures"),
    (lambda found: found["case"]["convert"].pop("idd_ma"), "gave no idd_ma"),
    (lambda found: found["case"]["convert"].update(idd_ma=math.nan), "not a number"),
    (lambda found: found["case"]["convert"].update(idd_ma="0.7"), "not a number"),
])
def test_missing_or_garbled_bench_output_fails(spec, change, message):
    crossing = crossings.Crossing("case", ngspice.corners(LIMITS)["tt"])
    found = {"case": {bench: {} for bench in frontend_bench.BENCHES}}
    for row in spec:
        found["case"][row.bench][row.figure] = row.limit
    change(found)
    with pytest.raises(CrossingError, match=message):
        crossings.hold([crossing], found, spec)


# WORST AND VERDICT

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_is_the_least_margin_in_either_order(order):
    values = {"a": Held("a", "supply_current", 0.99, 0.01, False), "b": Held("b", "supply_current", 1.02, -0.02, False)}
    held = [values[name] for name in order]
    assert crossings.worst(held, "supply_current").crossing == "b"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_keeps_to_the_judged_crossings(order):
    values = {"a": Held("a", "startup", 9.0, 11.0, False), "b": Held("b", "startup", 60.0, -40.0, False)}
    held = [values[name] for name in order]
    assert crossings.worst(held, "startup", {"a"}).crossing == "a"


def test_worst_of_a_row_no_crossing_holds_fails():
    with pytest.raises(CrossingError, match="no crossing holds"):
        crossings.worst([Held("a", "iip3", -18.0, 2.0, False)], "startup")


def test_pending_rows_of_the_study():
    found = crossings.listed(CASES / "crossings_pending.txt")
    assert set(found) == {("hot_ff", "supply_current")}


@pytest.mark.parametrize("case, message", [
    ("crossings_pending_garbled.txt", "CROSSING/ROW"),
    ("no_such_pending", "can't read"),
])
def test_bad_pending_fails(case, message):
    with pytest.raises(CrossingError, match=message):
        crossings.listed(CASES / case)


def test_verdict_names_unlisted_and_stale_rows(every):
    held = [Held("hot_ff", "supply_current", 1.04, -0.04, False), Held("hot_low", "supply_current", 1.02, -0.02, False),
            Held("cold_ss", "iip3", -19.0, 1.0, False),
            Held("slow_ramp_tt_startup_removed", "startup", 60.0, -40.0, False)]
    pending = {("hot_ff", "supply_current"): "listed", ("cold_ss", "iip3"): "no longer missed"}
    unlisted, stale = crossings.verdict(held, every, pending)
    assert unlisted == [("hot_low", "supply_current")]
    assert stale == [("cold_ss", "iip3")]


def test_a_fault_crossing_that_misses_is_caught(every):
    held = [Held("slow_ramp_tt_startup_removed", "startup", 60.0, -40.0, False),
            Held("slow_ramp_ss_startup_removed", "startup", 0.0, 20.0, False)]
    caught = crossings.faults_caught(every, held)
    assert caught["slow_ramp_tt_startup_removed"] and not caught["slow_ramp_ss_startup_removed"]


# PREDICTIONS

def _stand_in(case):
    path = CASES / case
    return SimpleNamespace(path=path, tables=tomllib.loads(path.read_text()))


def test_predictions_by_crossing_and_row():
    found = crossings.predictions(_stand_in("crossings_design.toml"), ["hot_low", "stack_high", "stack_low"],
                                  ["supply_current", "noise_figure", "s11_915", "s11_band"])
    assert found == {"hot_low": {"supply_current": 0.948, "noise_figure": 2.7},
                     "stack_high": {"s11_915": -16.0, "s11_band": -12.5}}


def test_feedthrough_is_held_beside_the_nominal_prediction():
    # The crossings run without mismatch: the worst of 40 draws is not their prediction, and a
    # crossing with no nominal figure has none.
    found = crossings.predictions(_stand_in("crossings_design_feedthrough.toml"), ["ff", "tt"],
                                  ["lo_feedthrough", "noise_figure"])
    assert found == {"ff": {"lo_feedthrough": -78.7, "noise_figure": 1.75}}


def test_a_nominal_feedthrough_that_is_text_fails():
    with pytest.raises(CrossingError, match=r"\[detail.ss\] feedthrough_nominal_dbc is not a number"):
        crossings.predictions(_stand_in("crossings_design_feedthrough_text.toml"), ["ss"], ["lo_feedthrough"])


def test_a_prediction_that_is_text_fails():
    with pytest.raises(CrossingError, match="not a number"):
        crossings.predictions(_stand_in("crossings_design_text.toml"), ["hot_low"], ["supply_current"])


# THE SLOW RAMP'S FIGURES

def _slow_ramp(tmp_path, current_of):
    time = np.arange(round(crossings.SLOW_STOP_S / figures.STARTUP_STEP_S) + 1) * figures.STARTUP_STEP_S
    current = current_of(time)
    lines = [f" {t:.12e}  {i:.12e}" for t, i in zip(time, current)]
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    crossing = SimpleNamespace(ramp_s=crossings.SLOW_RAMP_S, stop_s=crossings.SLOW_STOP_S)
    return crossings.bench_figures(DESIGN, crossing, "startup", tmp_path)


def test_slow_ramp_settling_counts_from_the_ramp_end(tmp_path):
    found = _slow_ramp(tmp_path, lambda time: np.where(time < 1.005e-3, 0.2e-3, 0.7e-3))
    assert found["settle_us"] == pytest.approx(5.0, abs=0.02)


def test_slow_ramp_dead_core_gives_the_run_after_the_ramp(tmp_path):
    found = _slow_ramp(tmp_path, lambda time: np.full(time.shape, 1e-6))
    assert found["settle_us"] == pytest.approx(60.0)


def test_slow_ramp_cut_short_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("".join(f" {k * 1e-8:.12e}  {7e-4:.12e}\n" for k in range(6001)))
    crossing = SimpleNamespace(ramp_s=crossings.SLOW_RAMP_S, stop_s=crossings.SLOW_STOP_S)
    with pytest.raises(figures.FigureError, match="ends at"):
        crossings.bench_figures(DESIGN, crossing, "startup", tmp_path)


def test_slow_ramp_without_its_file_fails(tmp_path):
    crossing = SimpleNamespace(ramp_s=crossings.SLOW_RAMP_S, stop_s=crossings.SLOW_STOP_S)
    with pytest.raises(figures.FigureError):
        crossings.bench_figures(DESIGN, crossing, "startup", tmp_path)


# THE FAULT'S COPY

def test_fault_copy_ties_the_startup_gate_to_vss(tmp_path):
    patched = crossings.fault_cells(tmp_path, DESIGN, root=ROOT)
    plain = (ROOT / "cells" / "reference.spice").read_text()
    gates = [line.split()[2] for text in (plain, patched) for line in text.splitlines() if line.startswith("XMSU")]
    assert gates == ["startup", "VSS"]
    assert [line.split()[1] for line in patched.splitlines() if line.startswith(".subckt")] == list(netlist.CELLS)


def test_fault_copy_with_a_stale_patch_fails(tmp_path):
    with pytest.raises(CrossingError, match="failed"):
        crossings.fault_cells(tmp_path, DESIGN, patch="tests/cases/fault_stale.patch", root=ROOT)


# REPORT

def test_report_lists_a_miss_and_its_state(every, spec):
    held = [Held("hot_ff", "supply_current", 1.04, -0.04, False)]
    text = crossings.report([by_name(every)["hot_ff"]], held, spec, {}, [], {}, "abc1234")
    assert "MISS hot_ff supply_current (NOT LISTED)" in text
    text = crossings.report([by_name(every)["hot_ff"]], held, spec, {}, [],
                            {("hot_ff", "supply_current"): "reason"}, "abc1234")
    assert "MISS hot_ff supply_current (listed)" in text


def test_table_marks_a_miss(every, spec):
    held = [Held("hot_ff", "supply_current", 1.04, -0.04, False)]
    text = crossings.table(held, [by_name(every)["hot_ff"]], spec)
    assert "1.04 (−0.04) **miss**" in text
