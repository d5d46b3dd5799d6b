import math
import tomllib
from pathlib import Path

import pytest

from mouse_tuner import design
from mouse_tuner.design import DesignError, Override

CASES = Path(__file__).resolve().parent / "cases"

QUAD = {"device": design.QUAD_DEVICE, "fingers": 8, "finger_width_um": 4.85, "length_um": 0.35}


def small_design():
    sections = {
        "quad": dict(QUAD),
        "reference": {"k": 4, "rref_ohm": 10323.867642},
        "prediction.tt": {"conversion_gain_db": 17.908, "noise_figure_db": 2.176},
    }
    lists = {"miss": [{"row": "iip3", "corner": "ff", "predicted": -20.25, "limit_min": -20.0, "margin": -0.25}],
             "override": [{"name": "mixer.cif_ff", "value": 5950.0, "run": "convert at ss: if_droop -2.3 dB"}]}
    top = {"placeholder": False, "feasible": False, "command": "mouse-tuner size --best"}
    return sections, lists, top


# DUMP

def test_dump_reads_back_through_tomllib_and_load(tmp_path):
    sections, lists, top = small_design()
    text = design.dump(sections, lists, top=top)
    assert text.splitlines()[0] == design.GENERATED_HEADER

    data = tomllib.loads(text)
    assert data == {**top, "quad": sections["quad"], "reference": sections["reference"],
                    "prediction": {"tt": sections["prediction.tt"]}, **lists}
    assert isinstance(data["reference"]["k"], int)

    path = tmp_path / "frontend.toml"
    path.write_text(text)
    loaded = design.load(path)
    assert loaded.quad == design.Switch(**QUAD)
    assert loaded.placeholder is False
    assert loaded.tables["miss"] == lists["miss"]


def test_dump_rounds_floats_to_six_places():
    text = design.dump({"mixer": {"rd_ohm": 1480.00000012}})
    assert tomllib.loads(text)["mixer"]["rd_ohm"] == 1480.0


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_dump_refuses_a_non_finite_float(value):
    with pytest.raises(DesignError, match="can't write"):
        design.dump({"mixer": {"cif_ff": value}})


@pytest.mark.parametrize("value", [None, [1.0, 2.0], {"rd_ohm": 1480.0}, 1 + 2j])
def test_dump_refuses_an_unsupported_type(value):
    with pytest.raises(DesignError, match="can't write"):
        design.dump({"mixer": {"cif_ff": value}})


def test_dump_refuses_a_bad_value_in_a_list_entry():
    with pytest.raises(DesignError, match="can't write"):
        design.dump({}, {"miss": [{"row": "iip3", "margin": math.nan}]})


@pytest.mark.parametrize("text", ['signoff sim "convert" at ss', 'C:\\runs\\convert', "it's the ss run",
                                  'both \\" together', "tab\there"])
def test_dump_keeps_quotes_and_backslashes(text):
    dumped = design.dump({"run": {"command": text}}, {"override": [{"run": text}]}, top={"command": text})
    data = tomllib.loads(dumped)
    assert data["command"] == text
    assert data["run"]["command"] == text
    assert data["override"][0]["run"] == text


def test_dump_keeps_a_line_break_or_refuses_it():
    text = "convert at ss\nif_droop -2.3 dB"
    try:
        dumped = design.dump({"run": {"command": text}})
    except DesignError:
        return
    assert tomllib.loads(dumped)["run"]["command"] == text


# READ OVERRIDES

def test_two_overrides_are_read_in_order():
    found = design.read_overrides(CASES / "overrides_good.toml")
    assert found == [Override("mixer", "cif_ff", 5600.0, "convert at ss: if_droop -2.6 dB"),
                     Override("quad", "fingers", 6, "switching at ss: lo_margin 0.42 dB")]


def test_an_empty_overrides_file_has_no_entries():
    assert design.read_overrides(CASES / "overrides_none.toml") == []


@pytest.mark.parametrize("case, message", [
    ("overrides_garbled.toml", "not valid TOML"),
    ("overrides_no_run.toml", "override 1: needs exactly name, value and run"),
    ("overrides_empty_run.toml", "override 1: run must name the run"),
    ("overrides_string_value.toml", "override 1: value must be a number, not '5600'"),
    ("overrides_bool_value.toml", "override 1: value must be a number, not True"),
    ("overrides_nan_value.toml", "override 1: value must be a number, not nan"),
    ("overrides_no_table.toml", "override 1: name must be TABLE.KEY .* not 'cif_ff'"),
    ("overrides_unknown_table.toml", "override 1: name must be TABLE.KEY .* not 'baseband.cif_ff'"),
    ("overrides_repeated.toml", "mixer.cif_ff is overridden twice"),
    ("overrides_unknown_key.toml", "unknown key corner"),
    ("overrides_missing.toml", "can't read the overrides"),
])
def test_a_bad_overrides_file_is_refused_by_name(case, message):
    path = CASES / case
    with pytest.raises(DesignError, match=message) as caught:
        design.read_overrides(path)
    assert str(caught.value).startswith(str(path))


# APPLY OVERRIDES

def sections():
    return {"quad": dict(QUAD), "mixer": {"rd_ohm": 1480.0, "cif_ff": 5950.0, "tail_fingers": 35}}


def test_a_float_field_is_changed_and_the_input_is_kept():
    original = sections()
    updated = design.apply_overrides(original, [Override("mixer", "cif_ff", 5600, "convert at ss")])
    assert updated["mixer"]["cif_ff"] == 5600.0
    assert isinstance(updated["mixer"]["cif_ff"], float)
    assert updated["mixer"]["rd_ohm"] == 1480.0
    assert original == sections()


@pytest.mark.parametrize("value", [6, 6.0])
def test_a_count_given_a_whole_number_stays_an_int(value):
    updated = design.apply_overrides(sections(), [Override("quad", "fingers", value, "switching at ss")])
    assert updated["quad"]["fingers"] == 6
    assert type(updated["quad"]["fingers"]) is int


def test_a_count_given_a_fraction_is_refused():
    with pytest.raises(DesignError, match=r"overrides_good.toml: quad.fingers is a count, not 2.5"):
        design.apply_overrides(sections(), [Override("quad", "fingers", 2.5, "switching at ss")],
                               str(CASES / "overrides_good.toml"))


@pytest.mark.parametrize("table, key", [("mixer", "nothing"), ("reference", "k")])
def test_a_name_the_design_has_not_is_refused(table, key):
    where = str(CASES / "overrides_nothing.toml")
    with pytest.raises(DesignError, match=f"the design has no {table}.{key} to override") as caught:
        design.apply_overrides(sections(), [Override(table, key, 1.0, "convert at ss")], where)
    assert str(caught.value).startswith(where)


# MIXER TABLE

def _mixer_table():
    return dict(tomllib.loads((CASES / "mixer_point.toml").read_text())["mixer"])


@pytest.mark.parametrize("key, value, good", [
    ("pair_finger_width_um", 0.42, True), ("pair_finger_width_um", 0.41, False),
    ("tail_length_um", 0.35, True), ("tail_length_um", 0.34, False),
    ("cwire_x_ff", 0.0, True), ("cwire_x_ff", -1.0, False),
    ("cif_ff", 1.0, True), ("cif_ff", 0.0, False),
    ("pair_fingers", 1, True), ("pair_fingers", 0, False),
])
def test_mixer_limits(key, value, good):
    table = _mixer_table()
    table[key] = value
    if good:
        assert getattr(design._mixer(table, "case"), key) == value
    else:
        with pytest.raises(DesignError, match=key):
            design._mixer(table, "case")


def test_mixer_with_an_unknown_key_is_refused():
    table = _mixer_table()
    table["pair_area_um2"] = 60.0
    with pytest.raises(DesignError, match="unknown key pair_area_um2"):
        design._mixer(table, "case")
