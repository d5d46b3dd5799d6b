import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

from mouse_tuner import cli, design, lna, mismatch, sizer

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
COMMITTED = ROOT / "design" / "frontend.toml"
NO_OVERRIDES = CASES / "overrides_none.toml"
TABLE_FILES = [f"{device}_{corner}.npz" for device in ("nfet_01v8_lvt", "pfet_01v8_lvt") for corner in sizer.CORNERS]
STARVED_MA = 0.3
SEARCH = sizer.search


def require_tables():
    missing = [name for name in TABLE_FILES if not (TABLES / name).is_file()]
    if missing:
        pytest.fail(f"{TABLES} has no {', '.join(missing)}; `make tables` builds the gm/ID tables")


def quiet(message):
    pass


def spec_limits():
    data = tomllib.loads(LIMITS.read_text())
    found = {}
    for entry in data["spec"]:
        if entry.get("stretch"):
            continue
        found[entry["name"]] = ("max", entry["max"]) if "max" in entry else ("min", entry["min"])
    return found


def past_limits(tables):
    """Every (row, corner) whose [prediction.CORNER] value in a design file is past its limit."""
    found = set()
    for row, (bound, limit) in spec_limits().items():
        for corner in sizer.CORNERS:
            key = f"{row}_{sizer.ROW_UNITS[row]}"
            value = tables["prediction"][corner][key]
            if (value > limit) if bound == "max" else (value < limit):
                found.add((row, corner))
    return found


def listed_misses(tables):
    return {(entry["row"], entry["corner"]) for entry in tables.get("miss", [])}


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    require_tables()
    return sizer.context(TABLES, LIMITS, tmp_path_factory.mktemp("context"))


@pytest.fixture(scope="module")
def shrunk(tmp_path_factory):
    """One option in every search grid, and one search for every call at the same budget."""
    require_tables()
    searches = {}

    def search(ctx, total_ma=sizer.TOTAL_MA, log=print):
        if total_ma not in searches:
            searches[total_ma] = SEARCH(ctx, total_ma, log)
        return searches[total_ma]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizer, "M1_FINGERS", (40,))
        patch.setattr(sizer, "M1_SHARE", (0.50,))
        patch.setattr(sizer, "RL_OHM", (500.0,))
        patch.setattr(sizer, "PAIR_OPTIONS", ((12, 10.0, 0.5),))
        patch.setattr(sizer, "GM_RDEG", (1.5,))
        patch.setattr(sizer, "QUAD_GM_ID", (18.0,))
        patch.setattr(sizer, "search", search)
        yield tmp_path_factory.mktemp("shrunk")


@pytest.fixture(scope="module")
def starved(shrunk):
    text, data = sizer.size(TABLES, LIMITS, NO_OVERRIDES, shrunk / "best", total_ma=STARVED_MA, best=True,
                            command="mouse-tuner size --best --total-ma 0.3", log=quiet)
    path = shrunk / "starved.toml"
    path.write_text(text)
    return SimpleNamespace(text=text, data=data, design=design.load(path))


# SMALL HELPERS

@pytest.mark.parametrize("lo_margin, kept", [(0.69, True), (0.71, False)])
def test_quad_check_on_both_sides_of_0p7_db(lo_margin, kept):
    room = sizer.quad_check(lo_margin)
    assert room == pytest.approx(0.7 - lo_margin)
    assert (room >= 0) == kept


def limits_only():
    return SimpleNamespace(limits=sizer.limits_of(LIMITS))


@pytest.mark.parametrize("iip3", [(-20.5, -19.2, -19.0), (-19.0, -19.2, -20.5)])
def test_gain_ceiling_takes_the_worst_iip3_in_either_order(iip3):
    rows = {name: {"iip3": value} for name, value in zip(sizer.CORNERS, iip3)}
    gain = {"tt": 21.0, "ss": 20.0, "ff": 21.5}
    assert sizer.gain_ceiling(gain, rows) == pytest.approx(21.5 - (sizer.IIP3_DBM + 20.5))


@pytest.mark.parametrize("worst, ceiling", [(0.01, 21.5), (-0.01, 21.49)])
def test_gain_ceiling_on_both_sides_of_the_budget(worst, ceiling):
    rows = {name: {"iip3": sizer.IIP3_DBM + 1.0} for name in sizer.CORNERS}
    rows["ss"]["iip3"] = sizer.IIP3_DBM + worst
    assert sizer.gain_ceiling({"tt": 21.5}, rows) == pytest.approx(ceiling)


def test_gain_ceiling_without_iip3_fails():
    rows = {name: {"iip3": math.nan if name == "ff" else -19.0} for name in sizer.CORNERS}
    with pytest.raises(sizer.SizingError, match="not a finite number"):
        sizer.gain_ceiling({"tt": 21.0}, rows)


def test_margins_of_a_max_row_and_a_min_row_on_both_sides():
    rows = {"tt": {"noise_figure": 3.49, "conversion_gain": 15.01},
            "ss": {"noise_figure": 3.51, "conversion_gain": 14.99}}
    found = sizer.margins(limits_only(), rows)
    assert found[("tt", "noise_figure")] == pytest.approx(0.01)
    assert found[("ss", "noise_figure")] == pytest.approx(-0.01)
    assert found[("tt", "conversion_gain")] == pytest.approx(0.01)
    assert found[("ss", "conversion_gain")] == pytest.approx(-0.01)


def test_misses_are_the_same_in_either_order_of_corners():
    met = {"noise_figure": 2.2, "conversion_gain": 17.9}
    rows = {"tt": dict(met), "ss": {**met, "noise_figure": 3.74}, "ff": {**met, "conversion_gain": 14.2}}
    backwards = {corner: rows[corner] for corner in reversed(list(rows))}

    def key(found):
        return {tuple(sorted(entry.items())) for entry in found}

    forwards = sizer.misses_of(limits_only(), rows)
    assert key(forwards) == key(sizer.misses_of(limits_only(), backwards))
    assert key(forwards) == {
        (("corner", "ss"), ("limit_max", 3.5), ("margin", -0.24), ("predicted", 3.74), ("row", "noise_figure")),
        (("corner", "ff"), ("limit_min", 15.0), ("margin", -0.8), ("predicted", 14.2), ("row", "conversion_gain")),
    }


# DEGENERATION RESISTOR WIDTH

PAIR_WIDTH_UM, PAIR_LENGTH_UM = 120.0, 0.5


def current_for(ohm, width, factor):
    """The side current at which Rdeg's offset limit is factor times the spread of one resistor of width."""
    terms = mismatch.kit_terms()
    length = mismatch.resistor_length_um(ohm, width, terms.high_po_sheet, terms)
    spread = mismatch.resistor_sigma(width, length, sheet_ohm=terms.high_po_sheet, terms=terms)
    sigma_v = mismatch.threshold_sigma_v(PAIR_WIDTH_UM, PAIR_LENGTH_UM, terms=terms)
    return sizer.RDEG_SHARE * sigma_v / (ohm * spread * factor)


@pytest.mark.parametrize("factor, width", [(0.99, 5.73), (1.01, 2.85)])
def test_rdeg_just_past_the_2p85_um_spread_needs_the_widest(context, factor, width):
    current = current_for(600.0, 2.85, factor)
    assert sizer.rdeg_width_um(context, 600.0, current, PAIR_WIDTH_UM, PAIR_LENGTH_UM) == width


def test_rdeg_that_no_width_holds_is_refused(context):
    current = current_for(4000.0, 5.73, 0.99)
    with pytest.raises(lna.ModelError, match="Rdeg of 4000 ohm: no res_high_po width"):
        sizer.rdeg_width_um(context, 4000.0, current, PAIR_WIDTH_UM, PAIR_LENGTH_UM)
    assert sizer.rdeg_width_um(context, 4000.0, current_for(4000.0, 5.73, 1.01), PAIR_WIDTH_UM,
                               PAIR_LENGTH_UM) == 5.73


def test_rdeg_too_short_at_every_width_is_refused(context):
    with pytest.raises(lna.ModelError, match="Rdeg of 100 ohm is under 1 um long"):
        sizer.rdeg_width_um(context, 100.0, 1e-6, PAIR_WIDTH_UM, PAIR_LENGTH_UM)


# CROSSINGS

CROSSING_KEYS = ["s11_915_db", "s11_band_db", "noise_figure_db"]


def test_crossing_tables_of_a_stand_in():
    rows = {name: {"s11_915": -20.1234, "s11_band": -15.5678, "noise_figure": 2.34567} for name in sizer.CROSSINGS}
    tables = sizer.crossing_tables(rows, {"hot_low": {"supply_current": 0.94812}})
    assert list(tables) == [f"prediction.{name}" for name in sizer.CROSSINGS]
    assert tables["prediction.hot_low"] == {"supply_current_ma": 0.948, "s11_915_db": -20.123,
                                            "s11_band_db": -15.568, "noise_figure_db": 2.346}
    assert list(tables["prediction.hot_low"])[0] == "supply_current_ma"
    for name in sizer.CROSSINGS:
        if name != "hot_low":
            assert list(tables[f"prediction.{name}"]) == CROSSING_KEYS


def test_crossings_take_their_corner_and_case_from_the_models():
    assert sizer.CROSSINGS["hot_low"] == ("hot_low", "nominal")
    assert sizer.CROSSINGS["stack_high"] == ("ss", "stack_high")
    assert sizer.CROSSINGS["stack_low"] == ("ff", "stack_low")
    for name, (corner, case) in sizer.CROSSINGS.items():
        assert case in lna.CASES
        if name not in ("hot_low", "stack_high", "stack_low"):
            assert (corner, case) == ("tt", name)


# THE COMMITTED DESIGN

@pytest.fixture(scope="module")
def committed():
    return design.load(COMMITTED)


def test_committed_design_is_generated(committed):
    assert COMMITTED.read_text().splitlines()[0] == design.GENERATED_HEADER
    assert committed.placeholder is False


def test_committed_design_claims_no_row_it_misses(committed):
    past, listed = past_limits(committed.tables), listed_misses(committed.tables)
    assert past - listed == set(), "past their limits without a [[miss]] entry"
    assert listed - past == set(), "listed as missed but within their limits"
    for entry in committed.tables.get("miss", []):
        key = f"{entry['row']}_{sizer.ROW_UNITS[entry['row']]}"
        assert entry["predicted"] == committed.tables["prediction"][entry["corner"]][key]


def test_committed_design_is_feasible_exactly_when_it_lists_no_miss(committed):
    assert committed.tables["feasible"] is (not committed.tables.get("miss"))


def test_committed_mirror_fault_is_caught_as_its_gain_says(committed):
    fault = committed.tables["fault"]["mirror_halved"]
    bound, limit = spec_limits()["conversion_gain"]
    assert bound == "min"
    assert fault["limit_min"] == limit
    assert fault["corner"] in sizer.CORNERS
    assert fault["caught"] is (fault["conversion_gain_db"] < limit)


def test_committed_crossings_are_those_of_the_point(context, committed):
    point = sizer.point_of(context, committed.tables)
    found = sizer.crossing_rows(context, point)
    assert list(found) == list(sizer.CROSSINGS)
    for name, values in found.items():
        table = committed.tables["prediction"][name]
        for row, value in values.items():
            assert table[f"{row}_{sizer.ROW_UNITS[row]}"] == pytest.approx(value, abs=6e-4), (name, row)


def test_committed_supply_parts_add_up_to_the_tt_prediction(context, committed):
    point = sizer.point_of(context, committed.tables)
    parts = sizer.supply_parts_ma(context, point)
    predicted = committed.tables["prediction"]["tt"]["supply_current_ma"]
    assert sum(parts.values()) == pytest.approx(predicted, abs=5e-4)


# INFEASIBLE BUDGET

MISS_LINE = re.compile(r"^\s+(\w+) at (\w+): best predicted (\S+) against (at most|at least) (\S+)$")


@pytest.mark.parametrize("order", ["tt first", "ff first"])
def test_starved_budget_names_every_row_it_misses(shrunk, starved, monkeypatch, order):
    shrunk_search = sizer.search

    def search(ctx, total_ma=sizer.TOTAL_MA, log=print):
        found = shrunk_search(ctx, total_ma, log)
        if order == "ff first":
            found = replace(found, rows={corner: found.rows[corner] for corner in reversed(list(found.rows))})
        return found

    monkeypatch.setattr(sizer, "search", search)
    with pytest.raises(sizer.SizingError) as caught:
        sizer.size(TABLES, LIMITS, NO_OVERRIDES, shrunk / order.replace(" ", "_"), total_ma=STARVED_MA, log=quiet)

    message = str(caught.value)
    assert message.startswith(f"no point meets every row for {STARVED_MA:g} mA at tt")
    named = {}
    for line in message.splitlines()[1:]:
        found = MISS_LINE.match(line)
        if found:
            named[found.group(1)] = (found.group(2), float(found.group(3)), found.group(4), float(found.group(5)))

    misses = starved.design.tables["miss"]
    assert misses, "the starved point misses nothing, so the case tests no message"
    assert set(named) == {entry["row"] for entry in misses}
    limits = spec_limits()
    for row, (corner, predicted, wording, limit) in named.items():
        bound = limits[row][0]
        worst = min((entry for entry in misses if entry["row"] == row), key=lambda entry: entry["margin"])
        assert corner == worst["corner"]
        assert predicted == pytest.approx(worst["predicted"])
        assert wording == ("at most" if bound == "max" else "at least")
        assert limit == limits[row][1]


def test_starved_best_point_is_written_as_infeasible(starved):
    tables = starved.design.tables
    assert starved.text.splitlines()[0] == design.GENERATED_HEADER
    assert tables["feasible"] is False
    assert tables["command"] == "mouse-tuner size --best --total-ma 0.3"
    assert past_limits(tables), "the starved point misses nothing"
    assert listed_misses(tables) == past_limits(tables)
    assert len(tables["miss"]) == len(listed_misses(tables))


def test_starved_design_has_every_crossing_table(starved):
    predicted = starved.design.tables["prediction"]
    crossings, extra = starved.data["crossings"], starved.data["extra"]
    for name in sizer.CROSSINGS:
        table = predicted[name]
        keys = (["supply_current_ma"] if name == "hot_low" else []) + CROSSING_KEYS
        assert list(table) == keys
        for row, value in crossings[name].items():
            assert table[f"{row}_{sizer.ROW_UNITS[row]}"] == round(value, 3)
    assert predicted["hot_low"]["supply_current_ma"] == round(extra["hot_low"]["supply_current"], 3)

    # the stacked crossings are the corner rows' stacked cases
    for name, corner in (("stack_high", "ss"), ("stack_low", "ff")):
        assert crossings[name]["s11_915"] == pytest.approx(extra[corner]["stacked"][name][0], abs=1e-12)
        assert crossings[name]["s11_band"] == pytest.approx(extra[corner]["stacked"][name][1], abs=1e-12)


def test_starved_search_saw_the_two_stacked_cases_only(starved):
    for corner in sizer.CORNERS:
        assert list(starved.data["extra"][corner]["stacked"]) == ["stack_high", "stack_low"]


# SEARCH GRIDS

def test_search_runs_with_one_option_in_every_grid(context, monkeypatch):
    for name, value in [("M1_FINGERS", (40,)), ("M1_SHARE", (0.50,)), ("RL_OHM", (500.0,)),
                        ("PAIR_OPTIONS", ((12, 10.0, 0.5),)), ("GM_RDEG", (1.5,)), ("QUAD_GM_ID", (18.0,))]:
        monkeypatch.setattr(sizer, name, value)
    found = SEARCH(context, STARVED_MA, quiet)
    assert found.point.quad.fingers in sizer.QUAD_FINGERS


# THE COMMAND ON BAD INPUTS

def out_file(tmp_path, existing):
    path = tmp_path / "out" / "frontend.toml"
    if not existing:
        return path, None
    path.parent.mkdir()
    before = b"# the design before the run\n[quad]\nfingers = 8\n"
    path.write_bytes(before)
    return path, before


def assert_untouched(path, before):
    if before is None:
        assert not path.exists()
    else:
        assert path.read_bytes() == before


def run_size(tmp_path, out, *arguments):
    command = [sys.executable, "-m", "mouse_tuner.cli", "size", "--limits", str(LIMITS), "--out", str(out),
               "--workdir", str(tmp_path / "work"), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def linked_tables(tmp_path, garbled, case):
    folder = tmp_path / "tables"
    folder.mkdir()
    for name in TABLE_FILES:
        if name == garbled:
            shutil.copy(CASES / case, folder / name)
        else:
            (folder / name).symlink_to(TABLES / name)
    return folder


@pytest.mark.parametrize("existing", [False, True], ids=["absent", "existing"])
def test_command_without_a_tables_folder(tmp_path, existing):
    out, before = out_file(tmp_path, existing)
    missing = tmp_path / "no_tables"
    result = run_size(tmp_path, out, "--tables", str(missing), "--overrides", str(NO_OVERRIDES))
    assert result.returncode != 0
    assert result.stderr.startswith("mouse-tuner:"), result.stderr
    assert str(missing) in result.stderr
    assert_untouched(out, before)


@pytest.mark.parametrize("garbled, case", [("nfet_01v8_lvt_ss.npz", "sizer_table_truncated.npz"),
                                           ("pfet_01v8_lvt_tt.npz", "sizer_table_text.npz")])
@pytest.mark.parametrize("existing", [False, True], ids=["absent", "existing"])
def test_command_with_a_garbled_table(tmp_path, existing, garbled, case):
    require_tables()
    out, before = out_file(tmp_path, existing)
    folder = linked_tables(tmp_path, garbled, case)
    result = run_size(tmp_path, out, "--tables", str(folder), "--overrides", str(NO_OVERRIDES))
    assert result.returncode != 0
    assert result.stderr.startswith("mouse-tuner:"), result.stderr
    assert garbled in result.stderr
    assert_untouched(out, before)


@pytest.mark.parametrize("existing", [False, True], ids=["absent", "existing"])
def test_command_with_garbled_overrides(tmp_path, existing):
    require_tables()
    out, before = out_file(tmp_path, existing)
    overrides = CASES / "overrides_garbled.toml"
    result = run_size(tmp_path, out, "--tables", str(TABLES), "--overrides", str(overrides))
    assert result.returncode != 0
    assert result.stderr.startswith(f"mouse-tuner: {overrides}: not valid TOML"), result.stderr
    assert_untouched(out, before)


@pytest.mark.parametrize("existing", [False, True], ids=["absent", "existing"])
def test_command_with_an_override_the_design_has_not(shrunk, tmp_path, capsys, existing):
    out, before = out_file(tmp_path, existing)
    overrides = CASES / "overrides_nothing.toml"
    code = cli.main(["size", "--tables", str(TABLES), "--limits", str(LIMITS), "--overrides", str(overrides),
                     "--out", str(out), "--workdir", str(tmp_path / "work"), "--total-ma", f"{STARVED_MA:g}"])
    error = capsys.readouterr().err
    assert code != 0
    assert error.startswith(f"mouse-tuner: {overrides}: the design has no mixer.nothing to override"), error
    assert_untouched(out, before)
