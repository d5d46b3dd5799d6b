import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from mouse_tuner import cli, design, figures, netlist, ngspice, spectrum, touchstone
from mouse_tuner.touchstone import TouchstoneError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design" / "frontend.toml"
LIMITS = ROOT / "signoff" / "frontend.limits.toml"
GRID = touchstone.START_HZ + touchstone.STEP_HZ * np.arange(touchstone.POINTS)


def series_rlc(frequency):
    """A Zin that passes 50 ohm at 915 MHz."""
    omega = 2 * np.pi * np.asarray(frequency)
    capacitance = 1e-12
    inductance = 1 / ((2 * np.pi * 915e6) ** 2 * capacitance)
    return 50 + 1j * (omega * inductance - 1 / (omega * capacitance))


def write_zin(path, frequency, zin):
    zin = np.asarray(zin, dtype=complex)
    np.savetxt(path, np.column_stack((frequency, zin.real, frequency, zin.imag)), fmt="% .15e")
    return path


@pytest.fixture(scope="module")
def tt():
    return ngspice.corners(LIMITS)["tt"]


@pytest.fixture(scope="module")
def point():
    return design.load(DESIGN)


# ARITHMETIC

@pytest.mark.parametrize("zin", [20 - 30j, 75 + 10j, 5 + 200j, 1e-3 + 0j, 50 + 1e-6j, 400 - 5j])
def test_reflection_agrees_with_s11_db(zin):
    gamma = touchstone.reflection([zin])[0]
    assert 20 * math.log10(abs(gamma)) == pytest.approx(spectrum.s11_db(zin), abs=1e-9)


def test_zin_of_exactly_50_ohm_gives_no_reflection(tmp_path, point, tt):
    zin = np.full(touchstone.POINTS, 50 + 0j)
    assert np.all(touchstone.reflection(zin) == 0)

    path = tmp_path / "matched.s1p"
    path.write_text(touchstone.text(touchstone.network(GRID, zin, "matched", touchstone.header(point, tt))))
    assert np.all(skrf.Network(str(path)).s == 0)

    port = touchstone.Port("tt", path, GRID, zin)
    assert port.s11_db(915e6) == -math.inf


def test_reflection_keeps_the_sign_of_the_reactance():
    gamma = touchstone.reflection([50 + 25j, 50 - 25j])
    assert gamma[0].imag > 0 > gamma[1].imag
    assert gamma[0] == pytest.approx(gamma[1].conjugate(), abs=1e-15)


@pytest.mark.parametrize("zin", [-50 + 0j, -50.0 - 0j])
def test_negative_of_the_reference_fails(zin):
    with pytest.raises(TouchstoneError, match="point 1, the negative of the 50 ohm reference"):
        touchstone.reflection([50, zin])


def test_just_past_the_negative_of_the_reference_gives_a_large_reflection():
    gamma = touchstone.reflection([-50.000001 + 0j])[0]
    assert abs(gamma) == pytest.approx(1e8 * 1.000001, rel=1e-6)


@pytest.mark.parametrize("bad", [complex(math.nan, 0), complex(0, math.nan), complex(math.inf, 0),
                                 complex(0, -math.inf)])
def test_zin_not_finite_fails(bad):
    with pytest.raises(TouchstoneError, match="at point 2"):
        touchstone.reflection([50, 60, bad, 70])


@pytest.mark.parametrize("zin", [[], [[50, 50]]])
def test_zin_of_the_wrong_shape_fails(zin):
    with pytest.raises(TouchstoneError, match="one value or more"):
        touchstone.reflection(zin)


def test_network_needs_one_frequency_per_zin():
    with pytest.raises(TouchstoneError, match="200 frequencies for 201 values"):
        touchstone.network(GRID[:-1], series_rlc(GRID))


# READING

def test_good_file_reads_back(tmp_path):
    zin = series_rlc(GRID)
    frequency, found = touchstone.read_zin(write_zin(tmp_path / "zin.txt", GRID, zin))
    assert np.array_equal(frequency, GRID)
    assert np.allclose(found, zin, rtol=1e-14, atol=1e-12)


@pytest.mark.parametrize("offset_hz", [0.5, -0.5])
def test_grid_just_inside_the_tolerance_reads(tmp_path, offset_hz):
    frequency, _ = touchstone.read_zin(write_zin(tmp_path / "zin.txt", GRID + offset_hz, series_rlc(GRID)))
    assert frequency[0] == GRID[0] + offset_hz


@pytest.mark.parametrize("offset_hz", [1.5, -1.5])
def test_grid_just_past_the_tolerance_fails(tmp_path, offset_hz):
    path = write_zin(tmp_path / "zin.txt", GRID + offset_hz, series_rlc(GRID))
    with pytest.raises(TouchstoneError, match=re.escape(f"frequency 0 is {GRID[0] + offset_hz:.12g} Hz")):
        touchstone.read_zin(path)


@pytest.mark.parametrize("first_hz, last_hz, worst", [(3.0, -2.0, 0), (-2.0, 3.0, 200)])
def test_worst_frequency_is_named_in_either_order(tmp_path, first_hz, last_hz, worst):
    frequency = GRID + np.linspace(first_hz, last_hz, GRID.size)
    path = write_zin(tmp_path / "zin.txt", frequency, series_rlc(GRID))
    with pytest.raises(TouchstoneError, match=f"frequency {worst} is {frequency[worst]:.12g} Hz, "
                                              f"not {GRID[worst]:.12g} Hz"):
        touchstone.read_zin(path)


@pytest.mark.parametrize("points", [touchstone.POINTS - 1, touchstone.POINTS + 1])
def test_one_point_too_few_or_too_many_fails(tmp_path, points):
    frequency = touchstone.START_HZ + touchstone.STEP_HZ * np.arange(points)
    path = write_zin(tmp_path / "zin.txt", frequency, series_rlc(frequency))
    with pytest.raises(TouchstoneError, match=f"{points} frequencies, expected 201 from 800 MHz to 1000 MHz"):
        touchstone.read_zin(path)


@pytest.mark.parametrize("case, message", [
    ("touchstone_empty.txt", "the waveform is empty"),
    ("touchstone_garbled.txt", "can't parse"),
    ("touchstone_nan.txt", "column 0 is nan at sample 115"),
    ("touchstone_one_vector.txt", "1 vectors, expected zin_re and zin_im"),
    ("touchstone_short.txt", "200 frequencies"),
    ("touchstone_match_grid.txt", "71 frequencies"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(TouchstoneError, match=re.escape(str(CASES / case)) + ".*" + re.escape(message)):
        touchstone.read_zin(CASES / case)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError, match="does not exist"):
        touchstone.read_zin(tmp_path / "zin.txt")


def test_three_vectors_fail(tmp_path):
    path = tmp_path / "zin.txt"
    np.savetxt(path, np.column_stack((GRID, GRID, GRID, GRID, GRID, GRID)))
    with pytest.raises(TouchstoneError, match="3 vectors"):
        touchstone.read_zin(path)


@pytest.mark.parametrize("hertz, held", [(800e6, True), (1000e6, True), (799e6, False), (1001e6, False),
                                         (915.5e6, False)])
def test_reported_point_must_lie_on_the_grid(hertz, held):
    port = touchstone.Port("tt", Path("frontend_tt.s1p"), GRID, series_rlc(GRID))
    if held:
        assert math.isfinite(port.s11_db(hertz))
    else:
        with pytest.raises(TouchstoneError, match=f"no point at {hertz / 1e6:g} MHz"):
            port.s11_db(hertz)


# TOUCHSTONE

def test_file_reads_back_with_scikit_rf(tmp_path, point, tt):
    zin = series_rlc(GRID)
    written = touchstone.text(touchstone.network(GRID, zin, "frontend_tt", touchstone.header(point, tt)))
    lines = written.splitlines()
    assert lines[0] == "! Generated by `mouse-tuner touchstone` from " + DESIGN.as_posix() + "; do not edit."
    assert lines[3].split() == ["#", "Hz", "S", "RI", "R", "50.0"]

    path = tmp_path / "frontend_tt.s1p"
    path.write_text(written)
    read = skrf.Network(str(path))
    assert read.nports == 1
    assert np.array_equal(read.f, GRID)
    assert np.all(read.z0 == 50)
    assert np.allclose(read.s[:, 0, 0], touchstone.reflection(zin), rtol=0, atol=1e-9)
    assert np.allclose(read.z[:, 0, 0], zin, rtol=1e-8, atol=1e-6)


# DECK

def test_deck_is_the_match_bench_with_our_sweep(point, tt):
    text = touchstone.deck(point, tt)
    assert text.splitlines()[0] == "Front end input S11 at tt, 800 MHz to 1000 MHz"
    assert ngspice.model_lines(tt) in text
    assert netlist.cells_spice(point) in text
    assert "\nac lin 201 800meg 1000meg\n" in text
    assert "\nwrdata zin.txt zin_re zin_im\n" in text
    assert "ac lin 71" not in text
    assert "RSRC rf_emf rf_src 50\nCB rf_src cb_out" in text
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("corners", [("tt", "xx"), ()])
def test_unknown_or_no_corner_fails_before_running(tmp_path, monkeypatch, corners):
    monkeypatch.chdir(ROOT)
    with pytest.raises(TouchstoneError, match="the corners are tt, ss, ff"):
        touchstone.build(DESIGN, tmp_path / "out", tmp_path / "work", corners)
    assert not (tmp_path / "work").exists()


# NGSPICE

@pytest.mark.ngspice
def test_file_agrees_with_the_match_bench_at_915_mhz(tmp_path, monkeypatch, capsys, point, tt):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "touchstone"
    assert cli.main(["touchstone", "--corners", "tt", "--out", str(out), "--workdir", str(tmp_path / "work")]) == 0
    print(capsys.readouterr().out)
    path = out / "frontend_tt.s1p"
    assert path.read_text().startswith("! Generated by `mouse-tuner touchstone` from design/frontend.toml")
    read = skrf.Network(str(path))
    index = int(np.flatnonzero(read.f == 915e6)[0])

    bench = (ROOT / "benches" / "match.sp").read_text()
    title, body = bench.split("\n", 1)
    cells = netlist.cells_spice(point)
    folder = tmp_path / "match"
    ngspice.run("\n".join((title, ngspice.model_lines(tt), cells, body)), folder, outputs=("match.txt",))
    found = figures.main_figures("match", folder)

    zin = read.z[index, 0, 0]
    assert 20 * math.log10(abs(read.s[index, 0, 0])) == pytest.approx(found["s11_db"], abs=0.01)
    assert zin.real == pytest.approx(found["zin_re_915"], abs=0.01)
    assert zin.imag == pytest.approx(found["zin_im_915"], abs=0.01)
