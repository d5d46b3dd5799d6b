import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import compare, design, figures, frontend_bench, gain_stages, ngspice, sizer
from mouse_tuner.spectrum import emf_amplitude

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
EMF = emf_amplitude(frontend_bench.CONVERT_DBM)


# WINDOW AND DECK

@pytest.mark.parametrize("hertz", [913e6, 915e6, 923e6, 2e6, 10e6])
def test_window_holds_whole_periods_of_every_tone(hertz):
    periods = hertz * gain_stages.WINDOW_S
    assert periods == pytest.approx(round(periods), abs=1e-9)
    steps = gain_stages.WINDOW_S / gain_stages.STEP_S
    assert steps == pytest.approx(round(steps), abs=1e-9)


def test_ammeters_take_the_quads_ports():
    text = f"* cell\n{gain_stages.QUAD_LINE}\n.ends frontend\n"
    found = gain_stages.ammeters(text)
    assert gain_stages.QUAD_LINE not in found
    for line in ("VQSP x_p quad_sp 0", "VQSN x_n quad_sn 0", "VQDP IF_P quad_dp 0", "VQDN IF_N quad_dn 0",
                 "XQUAD quad_dp quad_dn lo_gp lo_gn quad_sp quad_sn VSS gilbert_quad"):
        assert line in found.splitlines()


@pytest.mark.parametrize("count", [0, 2])
def test_ammeters_need_the_quad_line_exactly_once(count):
    text = "* cell\n" + f"{gain_stages.QUAD_LINE}\n" * count
    with pytest.raises(gain_stages.StageError, match="no single line"):
        gain_stages.ammeters(text)


def test_control_writes_every_vector_on_the_window():
    text = gain_stages.control()
    assert "tran 2.5e-11 1.2e-06 2e-07 2.5e-11" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata"))
    assert written.split()[2:] == [f"stage_{name}" for name, _ in gain_stages.VECTORS]


# READING

def _time():
    count = round(gain_stages.WINDOW_S / gain_stages.STEP_S)
    return frontend_bench.SETTLE_S + gain_stages.STEP_S * np.arange(count + 1)


def _write(path, time, columns):
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]), fmt="% .15e")
    return path


def _tones(time, tones):
    return sum(amplitude * np.cos(2 * np.pi * hertz * (time - time[0]) + phase)
               for hertz, amplitude, phase in tones)


def test_read_gives_each_stage_per_volt_of_emf(tmp_path):
    time = _time()
    # each stage with the neighbouring tones the convert transient also holds
    columns = [
        _tones(time, [(915e6, 5.6 * EMF, 0.1), (923e6, 5.5 * EMF, 0.2), (1826e6, 0.8 * EMF, 0.0)]),
        _tones(time, [(915e6, 4.8 * EMF, 0.3), (911e6, 0.05 * EMF, 0.0)]),
        _tones(time, [(915e6, 2.5 * EMF, 0.5), (911e6, 0.7 * EMF, 1.0), (2741e6, 0.4 * EMF, 0.0)]),
        _tones(time, [(915e6, 3.7e-3 * EMF, 0.7), (923e6, 3.6e-3 * EMF, 0.0)]),
        _tones(time, [(2e6, 2.3e-3 * EMF, 0.9), (10e6, 2.2e-3 * EMF, 0.0), (1828e6, 2.8e-3 * EMF, 0.0)]),
        _tones(time, [(2e6, 3.6 * EMF, 1.1), (10e6, 3.0 * EMF, 0.0)]) + 0.01,
    ]
    found = gain_stages.read(_write(tmp_path / gain_stages.RESULT, time, columns).parent)
    assert found.lna_out == pytest.approx(5.6, rel=1e-6)
    assert found.gate == pytest.approx(4.8, rel=1e-6)
    assert found.source == pytest.approx(2.5, rel=1e-6)
    assert found.source_current == pytest.approx(3.7e-3, rel=1e-6)
    assert found.drain_current == pytest.approx(2.3e-3, rel=1e-6)
    assert found.if_out == pytest.approx(3.6, rel=1e-6)
    assert found.b1 == pytest.approx(2 * 2.3 / 3.7, rel=1e-6)
    assert found.if_ohm == pytest.approx(3.6 / 2.3e-3, rel=1e-6)
    # the gain is over the available amplitude, half the EMF
    assert found.gain_db == pytest.approx(20 * math.log10(7.2), abs=1e-6)


def test_read_refuses_a_silent_if(tmp_path):
    time = _time()
    columns = [_tones(time, [(915e6, EMF, 0.0)])] * 4 + [np.zeros_like(time)] * 2
    with pytest.raises(gain_stages.StageError, match="the IF current is 0"):
        gain_stages.read(_write(tmp_path / gain_stages.RESULT, time, columns).parent)


def test_read_refuses_another_time_step(tmp_path):
    # the convert bench's own step, 24.9 ps, over the same window
    step = frontend_bench.CONVERT_STEP_S
    time = frontend_bench.SETTLE_S + step * np.arange(round(gain_stages.WINDOW_S / step) + 1)
    path = _write(tmp_path / gain_stages.RESULT, time, [np.ones_like(time)] * 6)
    with pytest.raises(gain_stages.StageError, match="the time step is"):
        gain_stages.read(path.parent)


def test_read_refuses_a_file_with_other_vectors(tmp_path):
    time = _time()
    path = _write(tmp_path / gain_stages.RESULT, time, [np.zeros_like(time)] * 5)
    with pytest.raises(gain_stages.StageError, match="5 vectors, expected 6"):
        gain_stages.read(path.parent)


def test_read_of_a_missing_file_fails(tmp_path):
    with pytest.raises(gain_stages.StageError, match="does not exist"):
        gain_stages.read(tmp_path)


def test_read_of_a_garbled_file_fails(tmp_path):
    (tmp_path / gain_stages.RESULT).write_text((CASES / "gain_stages_garbled.txt").read_text())
    with pytest.raises(gain_stages.StageError, match="can't parse"):
        gain_stages.read(tmp_path)


def test_model_point_needs_every_table():
    point = design.load(ROOT / "design" / "frontend.toml")
    broken = replace(point, tables={name: table for name, table in point.tables.items() if name != "mixer"})
    with pytest.raises(gain_stages.StageError, match=r"no \[mixer\] table"):
        gain_stages.model_point(None, broken)


# SIMULATION
# The probes at tt, ss and ff on the design point, and the model's stages for the same point.

TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / ngspice.LIMITS


@pytest.fixture(scope="module")
def staged(tmp_path_factory):
    point = design.load(ROOT / "design" / "frontend.toml")
    corners = ngspice.corners(LIMITS)
    simulated = gain_stages.run(point, {name: corners[name] for name in gain_stages.CORNERS},
                                tmp_path_factory.mktemp("stages"))
    ctx = sizer.context(TABLES, LIMITS, tmp_path_factory.mktemp("sizing"))
    predicted = gain_stages.model(ctx, gain_stages.model_point(ctx, point))
    return point, corners, simulated, predicted


@pytest.mark.ngspice
def test_probes_leave_the_convert_benchs_gain(staged, tmp_path):
    # the ammeters and the longer window against the convert bench's own deck and figure
    point, corners, simulated, _ = staged
    job = compare.Job("convert_tt", "convert", corners["tt"], ("convert.txt",))
    (run,) = ngspice.run_all([(compare.deck(point, job), tmp_path / job.name, job.outputs, job.figures)])
    bench = figures.convert_figures(run.folder)["gain_db"]
    assert simulated["tt"][0].gain_db == pytest.approx(bench, abs=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", gain_stages.CORNERS)
def test_model_gain_against_the_probes(staged, name):
    _, _, simulated, predicted = staged
    stages = simulated[name][0]
    assert stages.gain_db == pytest.approx(predicted[name].gain_db, abs=0.5)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", gain_stages.CORNERS)
def test_model_if_impedance_against_the_probes(staged, name):
    _, _, simulated, predicted = staged
    assert simulated[name][0].if_ohm == pytest.approx(predicted[name].if_ohm, rel=0.01)
