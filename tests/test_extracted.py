import re
from pathlib import Path

import pytest

from mouse_tuner import crossings, design, extracted, netlist
from mouse_tuner.extracted import Shift, StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"


@pytest.fixture(scope="module")
def cells():
    return netlist.cells_spice(design.load(ROOT / "design" / "frontend.toml"))


# NETLISTS

def test_the_extracted_block_and_its_ports_are_read():
    block = extracted.read_extracted(CASES / "extracted_lna_core.spice")
    assert block.startswith(".subckt lna_core RF_IN RF_DEG LNA_OUT VCAS IREF VSS")
    assert block.rstrip().endswith(".ends")


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "can't read the extracted netlist"),
    ("extracted_garbled.spice", "not a text netlist|no .subckt lna_core"),
    ("extracted_swapped_ports.spice", "has ports RF_DEG RF_IN"),
    ("extracted_no_devices.spice", "holds no device"),
    ("extracted_unclosed.spice", "has no .ends"),
])
def test_a_missing_or_garbled_extraction_fails(case, message):
    with pytest.raises(StudyError, match=message):
        extracted.read_extracted(CASES / case)


def test_the_swap_leaves_one_lna_core_and_it_is_the_extracted_one(cells):
    block = extracted.read_extracted(CASES / "extracted_lna_core.spice")
    swapped = extracted.swap(cells, "lna_core", block)
    assert len(re.findall(r"^\.subckt lna_core\b", swapped, re.MULTILINE)) == 1
    assert "Cw0 RF_IN VSS 1.04e-14" in swapped
    assert "XM1 cascode RF_IN RF_DEG" not in swapped
    for name in ("reference", "gilbert_quad", "frontend"):
        assert len(re.findall(rf"^\.subckt {name}\b", swapped, re.MULTILINE)) == 1


def test_swapping_the_schematic_for_itself_fails(cells):
    block, _ = extracted.subcircuit(cells, "lna_core")
    with pytest.raises(StudyError, match="is the schematic itself"):
        extracted.swap(cells, "lna_core", block)


def test_swapped_ports_fail_in_the_swap_too(cells):
    block = (CASES / "extracted_swapped_ports.spice").read_text()
    with pytest.raises(StudyError, match="are not the schematic's"):
        extracted.swap(cells, "lna_core", extracted.subcircuit(block, "lna_core")[0])


def test_gate_resistance_moves_every_gate_on_the_port_and_no_other():
    block = extracted.read_extracted(CASES / "extracted_lna_core.spice")
    changed, moved = extracted.with_gate_resistance(block, "RF_IN", 3.33)
    assert moved == 2
    assert "RRG_DRAWN RF_IN rg_gate 3.33" in changed
    assert "X0 cascode rg_gate RF_DEG VSS" in changed
    assert "X4 IREF RF_IN VSS" in changed  # RB keeps RF_IN
    assert changed.rstrip().endswith(".ends")


@pytest.mark.parametrize("port, ohm, message", [
    ("RF_DEG", 3.33, "no transistor has its gate on RF_DEG"),
    ("RF_IN", 0.0, "positive number"),
    ("RF_IN", float("nan"), "positive number"),
    ("RF_IN", "3", "positive number"),
])
def test_gate_resistance_refuses_what_it_cannot_place(port, ohm, message):
    block = extracted.read_extracted(CASES / "extracted_lna_core.spice")
    with pytest.raises(StudyError, match=message):
        extracted.with_gate_resistance(block, port, ohm)


# SHIFTS

def _found(schematic, extracted_value, figure="nf_db", corner="ss"):
    figures = {name: -20.0 for _, name in extracted.FIGURES}
    return {corner: {"schematic": {**figures, figure: schematic}, "extracted": {**figures, figure: extracted_value}}}


@pytest.mark.parametrize("value, missed", [(3.51, True), (3.5, False), (3.49, False)])
def test_a_shift_just_past_a_limit_is_a_miss(value, missed):
    spec = crossings.rows(LIMITS)
    every = extracted.shifts(_found(3.0, value), corners=["ss"])
    found = extracted.broken(every, spec)
    assert bool(found) is missed
    if missed:
        assert found[0][1].name == "noise_figure"


def test_a_row_the_schematic_already_misses_is_not_blamed_on_extraction():
    spec = crossings.rows(LIMITS)
    every = extracted.shifts(_found(3.6, 3.7), corners=["ss"])
    assert extracted.broken(every, spec) == []


def test_the_view_with_gate_resistance_is_the_one_judged():
    spec = crossings.rows(LIMITS)
    found = _found(3.0, 3.4)
    found["ss"]["with_rg"] = {**found["ss"]["extracted"], "nf_db": 3.55}
    every = extracted.shifts(found, corners=["ss"])
    entry = next(entry for entry in every if entry.figure == "nf_db")
    assert entry.shift == pytest.approx(0.55)
    assert [row.name for _, row in extracted.broken(every, spec)] == ["noise_figure"]


@pytest.mark.parametrize("first, second", [((0.2, "tt"), (-0.5, "ss")), ((-0.5, "ss"), (0.2, "tt"))])
def test_the_largest_shift_is_found_in_either_order(first, second):
    every = [Shift(corner, "noise", "nf_db", 3.0, 3.0 + shift) for shift, corner in (first, second)]
    assert extracted.largest(every, "nf_db").corner == "ss"


def test_a_figure_that_is_not_a_number_fails():
    found = _found(3.0, float("nan"))
    with pytest.raises(StudyError, match="not a number"):
        extracted.shifts(found, corners=["ss"])
    with pytest.raises(StudyError, match="not a number"):
        extracted.shifts({}, corners=["ss"])


# A NULL RUN

@pytest.mark.ngspice
def test_the_schematic_swapped_in_as_its_own_extraction_shifts_nothing(tmp_path, cells):
    block, _ = extracted.subcircuit(cells, "lna_core")
    assert " cascode " in block
    copy = tmp_path / "lna_core.spice"
    copy.write_text("* the schematic's lna_core with its inner net renamed\n"
                    + block.replace(" cascode ", " cascode_renamed ") + "\n")
    found, failures = extracted.run(ROOT / "design" / "frontend.toml", copy, limits_path=LIMITS,
                                    workdir=tmp_path / "runs", parallel=2, corners=("tt",))
    assert failures == []
    for entry in extracted.shifts(found, corners=["tt"]):
        assert entry.shift == pytest.approx(0.0, abs=1e-6), entry.figure
