import shutil
import subprocess
from pathlib import Path

import pytest

from mouse_tuner import ngspice
from mouse_tuner.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "ngspice_tests"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"

OP_DECK = """one device at op
{models}
VD d 0 {{vdd}}
VG g 0 0.6
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={width} l=0.35 nf=2
.control
op
let idd_ua = -i(VD)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
"""


# CORNERS AND MODEL LINES

def test_corners_are_those_of_the_specification():
    corners = ngspice.corners(LIMITS)
    assert set(corners) == {"tt", "ss", "ff"}
    assert (corners["ss"].process, corners["ss"].vdd, corners["ss"].temp) == ("ss", 1.14, 85)
    assert (corners["ff"].res, corners["ff"].cap) == ("low", "low")
    assert (corners["tt"].res, corners["tt"].cap) == ("nom", "nom")


@pytest.mark.parametrize("text, word", [
    ("[[corner]]\nname = \"tt\"\n", "can't be read"),
    ("kind = \"analog\"\n", "no \\[\\[corner\\]\\]"),
    ("[[corner\n", "not valid TOML"),
])
def test_garbled_limits_are_refused(tmp_path, text, word):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(SimulationError, match=word):
        ngspice.corners(path)


def test_missing_limits_are_refused(tmp_path):
    with pytest.raises(SimulationError, match="can't read"):
        ngspice.corners(tmp_path / "none.toml")


def test_kit_that_is_not_there(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.model_lines(ngspice.corners(LIMITS)["tt"])


def test_unknown_resistor_corner_is_refused():
    corner = ngspice.Corner("odd", "tt", 1.2, 27, res="typical")
    with pytest.raises(SimulationError, match="res and cap"):
        ngspice.model_lines(corner)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_model_lines_are_those_that_signoff_writes(tmp_path, name):
    """signoff sim writes its run deck; its lines up to the cells must be ours, but for the comment."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "cells").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff" / "frontend.limits.toml")
    (tmp_path / "signoff" / "probe.toml").write_text(
        'include = "signoff/frontend.limits.toml"\n[library]\ncells = ["probe"]\nlayout = ""\n'
        'schematic = "cells/{cell}.spice"\n[[cell]]\nname = "probe"\nports = "D G S B"\n'
        '[[bench]]\nname = "op"\ndeck = "op.sp"\n')
    (tmp_path / "cells" / "probe.spice").write_text(
        ".subckt probe D G S B\nX1 D G S B sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2\n.ends probe\n")
    (tmp_path / "op.sp").write_text(OP_DECK.format(models="", width=10).replace(
        "X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 nf=2", "Xp d g 0 0 probe"))
    done = subprocess.run(["signoff", "sim", "signoff/probe.toml", "op", "--corner", name, "--schematic"],
                          cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run_deck = next(tmp_path.glob(f"build/signoff/*/spec/op/{name}/run.sp")).read_text().splitlines()
    theirs = [line.rstrip() for line in run_deck[1:run_deck.index(".include cells.spice")]]
    ours = ngspice.model_lines(ngspice.corners(LIMITS)[name]).splitlines()[1:]
    assert ours == theirs


# RUNS

@pytest.mark.ngspice
def test_printed_figure_comes_back():
    models = ngspice.model_lines(ngspice.corners(LIMITS)["tt"])
    done = ngspice.run(OP_DECK.format(models=models, width=10), BUILD / "op", figures=("idd_ua",))
    assert 30 < done.figure("idd_ua") < 45
    assert (BUILD / "op" / ".spiceinit").read_text() == ngspice.SPICEINIT


@pytest.mark.ngspice
def test_size_with_no_model_is_an_error():
    models = ngspice.model_lines(ngspice.corners(LIMITS)["tt"])
    deck = OP_DECK.format(models=models, width=10).replace("l=0.35", "l=0.1")
    with pytest.raises(SimulationError, match="ngspice"):
        ngspice.run(deck, BUILD / "no_model", figures=("idd_ua",))


@pytest.mark.ngspice
def test_missing_figure_is_an_error():
    models = ngspice.model_lines(ngspice.corners(LIMITS)["tt"])
    with pytest.raises(SimulationError, match="printed no gain_db value"):
        ngspice.run(OP_DECK.format(models=models, width=10), BUILD / "no_figure", figures=("gain_db",))


@pytest.mark.ngspice
def test_stale_output_is_removed_before_a_run():
    folder = BUILD / "stale"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "wave.txt").write_text("old\n")
    models = ngspice.model_lines(ngspice.corners(LIMITS)["tt"])
    ngspice.run(OP_DECK.format(models=models, width=10), folder, outputs=("wave.txt",))
    assert not (folder / "wave.txt").exists()


@pytest.mark.ngspice
def test_every_job_runs_and_the_first_failure_is_raised():
    models = ngspice.model_lines(ngspice.corners(LIMITS)["tt"])
    good = (OP_DECK.format(models=models, width=10), BUILD / "all_good", (), ("idd_ua",))
    bad = (OP_DECK.format(models=models, width=10), BUILD / "all_bad", (), ("nothing",))
    with pytest.raises(SimulationError, match="all_bad"):
        ngspice.run_all([bad, good], parallel=2)
    assert "idd_ua" in (BUILD / "all_good" / ngspice.LOG).read_text()


def test_missing_ngspice_is_an_error(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SimulationError, match="not on PATH"):
        ngspice.run("title\n.end\n", BUILD / "no_ngspice")


def test_printed_lines_are_read_and_others_left():
    text = "gain_db = 12.5\nnoise = 3e-9\nDoing analysis at TEMP = 27\nword = x\ngain_db = 13\n"
    assert ngspice.printed(text) == {"gain_db": 13.0, "noise": 3e-9}


@pytest.mark.ngspice
def test_non_finite_figure_is_an_error():
    deck = "nan figure\nR1 a 0 1\nV1 a 0 1\n.control\nop\necho \"x = nan\"\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="x = nan"):
        ngspice.run(deck, BUILD / "nan", figures=("x",))


# WRAPPER AND OWN .SPICEINIT

ONE_FIGURE = "one figure\nR1 a 0 1\nV1 a 0 1\n.control\nop\necho \"x = 1\"\n.endc\n.end\n"


@pytest.mark.ngspice
def test_run_under_time_with_its_own_spiceinit():
    folder = BUILD / "wrapped"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stale.time").write_text("old\n")
    spiceinit = ngspice.SPICEINIT + 'echo "marker = 7"\n'
    (folder / ".spiceinit").write_text(spiceinit)
    done = ngspice.run(ONE_FIGURE, folder, outputs=("stale.time",), figures=("x", "marker"), deck_name="load.sp",
                       log_name="load1.log", wrapper=["/usr/bin/time", "-v", "-o", folder / "load1.time"],
                       own_spiceinit=True)
    assert done.figure("marker") == 7
    assert (folder / ".spiceinit").read_text() == spiceinit
    assert "x = 1" in (folder / "load1.log").read_text()
    assert "Exit status: 0" in (folder / "load1.time").read_text()
    assert not (folder / "stale.time").exists()
    assert not (folder / ngspice.DECK).exists()


def test_missing_wrapper_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="no_time is missing"):
        ngspice.run(ONE_FIGURE, tmp_path, wrapper=[tmp_path / "no_time", "-v"])
    assert not (tmp_path / ngspice.DECK).exists()


def test_failing_wrapper_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="under /usr/bin/false exited with status 1"):
        ngspice.run(ONE_FIGURE, tmp_path, wrapper=["/usr/bin/false"])


def test_missing_own_spiceinit_is_an_error(tmp_path):
    with pytest.raises(SimulationError, match="no .spiceinit of its own"):
        ngspice.run(ONE_FIGURE, tmp_path, own_spiceinit=True)
