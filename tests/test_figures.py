import math
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import figures, spectrum
from mouse_tuner.figures import FigureError

CASES = Path(__file__).parent / "cases"
DESIGN = CASES / "figures_prediction_tt_lowest.txt"
FLOOR_A = 0.5 * 0.62e-3  # half of tt in the case above

EMF_HALF = spectrum.emf_amplitude(-40.0) / 2
SWEEP = 880e6 + 1e6 * np.arange(71)

# CONVERSION AT THE TT PREDICTION
GAIN_DB = 17.908
DROOP_DB = -1.58
LO_DBC = -51.454
IDD_MA = 0.709
IF_2MHZ = EMF_HALF * 10 ** (GAIN_DB / 20)
IF_10MHZ = IF_2MHZ * 10 ** (DROOP_DB / 20)
LO_IF = IF_2MHZ * 10 ** (LO_DBC / 20)
CONVERT_EXPECTED = {
    "gain_db": GAIN_DB,
    "if_droop_db": DROOP_DB,
    "lo_if_dbc": LO_DBC,
    "idd_ma": IDD_MA,
    "if_2mhz_mv": 1e3 * IF_2MHZ,
    "if_10mhz_mv": 1e3 * IF_10MHZ,
    "lo_if_uv": 1e6 * LO_IF,
}


def grid(start, step, length):
    return start + step * np.arange(round(length / step) + 1)


def cosine(time, frequency, amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write(path, time, *columns):
    path.unlink(missing_ok=True)  # a link to a case file must not be written through
    np.savetxt(path, np.column_stack([array for column in columns for array in (time, column)]), fmt="% .15e")
    return path


def convert_time():
    return grid(0.2e-6, 0.5e-6 / (913 * 22), 0.5e-6)


def convert_waves(time, lo=LO_IF):
    if_out = cosine(time, 2e6, IF_2MHZ) + cosine(time, 10e6, IF_10MHZ) + cosine(time, 913e6, lo)
    idd = 1e-3 * IDD_MA + 0.05e-3 * np.cos(2 * np.pi * 1826e6 * time)
    return if_out, idd


def twotone_time():
    return grid(0.2e-6, 25e-12, 1e-6)


def twotone_wave(time, low_dbc, high_dbc):
    fund_low, fund_high = 0.12, 0.1
    return (3e-3 + cosine(time, 2e6, fund_low) + cosine(time, 3e6, fund_high, 1.1)
            + cosine(time, 1e6, fund_low * 10 ** (low_dbc / 20), -0.3)
            + cosine(time, 4e6, fund_high * 10 ** (high_dbc / 20), 2.0)
            + cosine(time, 913e6, 2e-4) + cosine(time, 915e6, 1e-4))


def reflection(magnitudes):
    gamma = np.asarray(magnitudes) * np.exp(1j * np.linspace(-0.7, 1.3, len(magnitudes)))
    return 50 * (1 + gamma) / (1 - gamma)


def match_profile(low_edge, high_edge):
    magnitudes = 0.02 + 0.001 * np.abs(SWEEP - 915e6) / 1e6
    magnitudes[SWEEP == 902e6] = low_edge
    magnitudes[SWEEP == 928e6] = high_edge
    magnitudes[(SWEEP == 901e6) | (SWEEP == 929e6)] = 0.5  # just outside the band
    return magnitudes


def write_match(folder, magnitudes, frequency=SWEEP):
    zin = reflection(magnitudes)
    return write(folder / "match.txt", frequency, zin.real, zin.imag)


def noise_curves():
    onoise = 6e-9 * (1 + 0.01 * (SWEEP - 915e6) / 1e6)
    h = 4.0 - 0.02 * np.abs(SWEEP - 915e6) / 1e6
    return onoise, h


def startup_time():
    return grid(0.0, 10e-9, 60e-6)


def settling(time):
    """A 10 us ramp to 0.35 mA, then an exponential to 0.7 mA with a time constant of 1 us."""
    return np.where(time < 10e-6, 0.35e-3 * time / 10e-6, 0.7e-3 - 0.35e-3 * np.exp(-(time - 10e-6) / 1e-6))


@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    """A folder of good files for every bench."""
    root = tmp_path_factory.mktemp("benches")
    folders = {bench: root / bench for bench in figures.BENCHES}
    for folder in folders.values():
        folder.mkdir()

    time = convert_time()
    write(folders["convert"] / "convert.txt", time, *convert_waves(time))
    time = twotone_time()
    write(folders["twotone"] / "twotone.txt", time, twotone_wave(time, -40.0, -44.0))
    time = convert_time()
    write(folders["switching"] / "switching_full.txt", time, cosine(time, 2e6, IF_2MHZ))
    write(folders["switching"] / "switching_low.txt", time, cosine(time, 2e6, 0.975 * IF_2MHZ))
    write_match(folders["match"], match_profile(0.2, 0.15))
    onoise, h = noise_curves()
    write(folders["noise"] / "noise.txt", SWEEP, onoise)
    write(folders["noise"] / "noise_gain.txt", SWEEP, h)
    time = startup_time()
    write(folders["startup"] / "startup.txt", time, settling(time))
    return folders


def beside(benches, bench, folder):
    """Links in folder to the good files of a bench."""
    for path in benches[bench].iterdir():
        (folder / path.name).symlink_to(path)
    return folder


def close(found, expected):
    return abs(found / expected - 1) <= 1e-6


# CONVERSION

@pytest.fixture(scope="module")
def converted(benches):
    return figures.main_figures("convert", benches["convert"])


# With the LO in the waveform the IF bins and the LO bin leak into each other (see the next
# test for the bound), so these figures miss the 1e-6 readback.
CONVERT_MISSES = {
    "if_droop_db": "reads -1.5799655 dB for -1.58 dB (relative error -2.2e-5)",
    "lo_if_dbc": "reads -51.458822 dBc for -51.454 dBc (relative error 9.4e-5, 0.0048 dB)",
    "if_2mhz_mv": "reads 24.854172 mV for 24.854212 mV (relative error -1.6e-6)",
    "if_10mhz_mv": "reads 20.720538 mV for 20.720489 mV (relative error 2.4e-6)",
    "lo_if_uv": "reads 66.444376 uV for 66.481376 uV (relative error -5.6e-4)",
}
LEAK = ("the 913 MHz LO makes 456.5 periods in the 0.5 us window of the IF bins, and the 2 MHz IF "
        "makes 0.9989 periods in the 456 LO periods of the LO bin")


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=f"listed miss: {name} {CONVERT_MISSES[name]}, "
                                                                    f"because {LEAK}"))
    if name in CONVERT_MISSES else name
    for name in CONVERT_EXPECTED])
def test_convert_reads_back_its_tones(converted, name):
    assert list(converted) == list(CONVERT_EXPECTED)
    assert close(converted[name], CONVERT_EXPECTED[name]), f"{converted[name]!r} against {CONVERT_EXPECTED[name]!r}"


def test_convert_leak_between_lo_and_if_bins_is_small(converted):
    # The 10 MHz IF leaks into the LO bin at up to about 1.2e-5 of its amplitude and the 2 MHz
    # IF at about 2.4e-6, which is 0.04 dB at -51 dBc, depending on their phases.
    assert converted["lo_if_dbc"] == pytest.approx(LO_DBC, abs=0.05)
    assert converted["if_droop_db"] == pytest.approx(DROOP_DB, abs=1e-4)
    for name in ("if_2mhz_mv", "if_10mhz_mv", "gain_db"):
        assert converted[name] == pytest.approx(CONVERT_EXPECTED[name], rel=1e-5)


def test_convert_without_lo_reads_back_the_if(tmp_path):
    time = convert_time()
    write(tmp_path / "convert.txt", time, *convert_waves(time, lo=0.0))
    found = figures.main_figures("convert", tmp_path)
    for name in ("gain_db", "if_droop_db", "idd_ma", "if_2mhz_mv", "if_10mhz_mv"):
        assert close(found[name], CONVERT_EXPECTED[name]), name
    assert found["lo_if_dbc"] < -95  # the IF alone, leaking into the LO bin


@pytest.mark.parametrize("step", [2.489296027e-11, 2.48929603e-11])
def test_convert_on_a_rounded_step(tmp_path, step):
    time = 0.2e-6 + step * np.arange(20087)
    write(tmp_path / "convert.txt", time, *convert_waves(time, lo=0.0))
    found = figures.main_figures("convert", tmp_path)
    for name in ("gain_db", "if_droop_db", "idd_ma"):
        assert close(found[name], CONVERT_EXPECTED[name]), name


def test_supply_current_is_the_mean_over_the_window_samples(tmp_path):
    time = convert_time()
    if_out, idd = convert_waves(time)
    samples = time.size - 1
    idd[0] += samples * 1e-6  # counts, raising the mean by 1 uA
    idd[-1] += 1.0  # at the window's end, so it must not count
    write(tmp_path / "convert.txt", time, if_out, idd)
    assert close(figures.main_figures("convert", tmp_path)["idd_ma"], IDD_MA + 1e-3)


@pytest.mark.parametrize("current", [0.0, -0.709e-3])
def test_supply_current_out_of_the_block_fails(tmp_path, current):
    time = convert_time()
    if_out, _ = convert_waves(time)
    path = write(tmp_path / "convert.txt", time, if_out, np.full(time.size, current))
    with pytest.raises(FigureError, match="mean supply current") as caught:
        figures.main_figures("convert", tmp_path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("shift, message", [(-1, "ends at"), (1, "starts at")])
def test_convert_grid_a_step_short_fails(tmp_path, shift, message):
    time = convert_time()
    if_out, idd = convert_waves(time)
    kept = slice(None, -1) if shift < 0 else slice(1, None)
    write(tmp_path / "convert.txt", time[kept], if_out[kept], idd[kept])
    with pytest.raises(FigureError, match=message):
        figures.main_figures("convert", tmp_path)


def test_convert_grid_from_zero_fails(tmp_path):
    (tmp_path / "convert.txt").symlink_to(CASES / "figures_convert_start_zero.txt")
    with pytest.raises(FigureError, match="starts at 0 s, not at 2e-07 s"):
        figures.main_figures("convert", tmp_path)


def test_convert_on_the_twotone_step_fails(tmp_path):
    time = grid(0.2e-6, 25e-12, 0.5e-6)
    write(tmp_path / "convert.txt", time, *convert_waves(time))
    with pytest.raises(FigureError, match="time step"):
        figures.main_figures("convert", tmp_path)


# TWO TONES

@pytest.mark.parametrize("low_dbc, high_dbc", [(-30.0, -34.0), (-34.0, -30.0)], ids=["lower worse", "upper worse"])
def test_twotone_takes_the_worse_side(tmp_path, low_dbc, high_dbc):
    time = twotone_time()
    write(tmp_path / "twotone.txt", time, twotone_wave(time, low_dbc, high_dbc))
    found = figures.main_figures("twotone", tmp_path)

    low, high = -35.0 - low_dbc / 2, -35.0 - high_dbc / 2
    expected = {
        "iip3_dbm": min(low, high),
        "iip3_low_dbm": low,
        "iip3_high_dbm": high,
        "if_2mhz_mv": 120.0,
        "if_3mhz_mv": 100.0,
        "im3_1mhz_uv": 1.2e5 * 10 ** (low_dbc / 20),
        "im3_4mhz_uv": 1e5 * 10 ** (high_dbc / 20),
    }
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert close(found[name], value), f"{name}: {found[name]!r} against {value!r}"


@pytest.mark.parametrize("dbc, refused", [(-139.0, False), (-141.0, True), (None, True)])
def test_twotone_im3_under_the_floor_fails(tmp_path, dbc, refused):
    time = twotone_time()
    wave = cosine(time, 2e6, 0.12) + cosine(time, 3e6, 0.1) + cosine(time, 4e6, 1e-3)
    if dbc is not None:
        wave += cosine(time, 1e6, 0.12 * 10 ** (dbc / 20))
    path = write(tmp_path / "twotone.txt", time, wave)
    if refused:
        with pytest.raises(FigureError, match="floor") as caught:
            figures.main_figures("twotone", tmp_path)
        assert str(path) in str(caught.value)
    else:
        assert figures.main_figures("twotone", tmp_path)["iip3_low_dbm"] == pytest.approx(-35.0 + 139.0 / 2,
                                                                                           abs=1e-6)


@pytest.mark.parametrize("change, message", [("last", "ends at"), ("step", "time step")])
def test_twotone_grid_fails(tmp_path, change, message):
    time = twotone_time() if change == "last" else grid(0.2e-6, 0.5e-6 / (913 * 22), 1e-6)
    wave = twotone_wave(time, -40.0, -44.0)
    if change == "last":
        time, wave = time[:-1], wave[:-1]
    write(tmp_path / "twotone.txt", time, wave)
    with pytest.raises(FigureError, match=message):
        figures.main_figures("twotone", tmp_path)


def test_twotone_grid_from_zero_fails(tmp_path):
    (tmp_path / "twotone.txt").symlink_to(CASES / "figures_twotone_start_zero.txt")
    with pytest.raises(FigureError, match="starts at 0 s"):
        figures.main_figures("twotone", tmp_path)


# QUAD SWITCHING

def test_switching_reads_both_gains(benches):
    found = figures.main_figures("switching", benches["switching"])
    expected = {"gain_full_db": GAIN_DB, "gain_low_db": GAIN_DB + 20 * math.log10(0.975),
                "lo_margin_db": -20 * math.log10(0.975)}
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert close(found[name], value), name


def test_switching_low_starting_late_fails(benches, tmp_path):
    time = convert_time()[1:]
    (tmp_path / "switching_full.txt").symlink_to(benches["switching"] / "switching_full.txt")
    path = write(tmp_path / "switching_low.txt", time, cosine(time, 2e6, IF_2MHZ))
    with pytest.raises(FigureError, match="starts at") as caught:
        figures.main_figures("switching", tmp_path)
    assert str(path) in str(caught.value)


# MATCH

@pytest.mark.parametrize("low_edge, high_edge", [(0.2, 0.15), (0.15, 0.2)], ids=["lower edge", "upper edge"])
def test_match_takes_the_worst_in_the_band(tmp_path, low_edge, high_edge):
    magnitudes = match_profile(low_edge, high_edge)
    write_match(tmp_path, magnitudes)
    found = figures.main_figures("match", tmp_path)

    zin = reflection(magnitudes)[35]
    expected = {
        "s11_db": 20 * math.log10(0.02),
        "s11_band_db": 20 * math.log10(0.2),
        "s11_902_db": 20 * math.log10(low_edge),
        "s11_928_db": 20 * math.log10(high_edge),
        "zin_re_915": zin.real,
        "zin_im_915": zin.imag,
    }
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert close(found[name], value), f"{name}: {found[name]!r} against {value!r}"


@pytest.mark.parametrize("offset_hz, refused", [(0.9, False), (1.1, True), (-1.1, True)])
def test_match_frequency_tolerance(tmp_path, offset_hz, refused):
    write_match(tmp_path, match_profile(0.2, 0.15), SWEEP + offset_hz)
    if refused:
        with pytest.raises(FigureError, match="frequency 0 is"):
            figures.main_figures("match", tmp_path)
    else:
        assert figures.main_figures("match", tmp_path)["s11_band_db"] == pytest.approx(20 * math.log10(0.2))


@pytest.mark.parametrize("case, message", [("figures_match_short.txt", "70 frequencies, expected 71"),
                                           ("figures_match_shifted.txt", "not 880000000 Hz")])
def test_match_on_another_grid_fails(tmp_path, case, message):
    (tmp_path / "match.txt").symlink_to(CASES / case)
    with pytest.raises(FigureError, match=message):
        figures.main_figures("match", tmp_path)


# NOISE

def noise_figure(onoise, h):
    return 10 * math.log10(1 + onoise**2 / (h**2 * 4 * 1.380649e-23 * 290 * 50))


def test_noise_figure_at_915_mhz(benches):
    found = figures.main_figures("noise", benches["noise"])
    onoise, h = noise_curves()
    expected = {"nf_db": noise_figure(onoise[35], h[35]), "onoise_915": onoise[35], "h_915": h[35]}
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert close(found[name], value), name


def test_noise_figure_curve(benches):
    frequency, figure = figures.noise_figure_curve(benches["noise"])
    onoise, h = noise_curves()
    assert np.array_equal(frequency, SWEEP)
    for index in (0, 22, 35, 70):
        assert close(figure[index], noise_figure(onoise[index], h[index])), index


def test_noise_files_on_different_frequencies_fail(tmp_path):
    onoise, h = noise_curves()
    write(tmp_path / "noise.txt", SWEEP + 0.6, onoise)
    write(tmp_path / "noise_gain.txt", SWEEP - 0.6, h)
    with pytest.raises(FigureError, match="in one and"):
        figures.main_figures("noise", tmp_path)


@pytest.mark.parametrize("onoise_at, h_at, message", [
    (6e-9, -4.0, "can't be negative"), (6e-9, 0.0, "must be positive"), (-6e-9, 4.0, "not negative")])
def test_noise_bad_value_fails(tmp_path, onoise_at, h_at, message):
    onoise, h = noise_curves()
    onoise[50], h[50] = onoise_at, h_at
    write(tmp_path / "noise.txt", SWEEP, onoise)
    write(tmp_path / "noise_gain.txt", SWEEP, h)
    with pytest.raises(FigureError, match=message) as caught:
        figures.main_figures("noise", tmp_path)
    assert "930000000 Hz" in str(caught.value)


def test_noise_gain_on_another_grid_fails(benches, tmp_path):
    (tmp_path / "noise.txt").symlink_to(benches["noise"] / "noise.txt")
    (tmp_path / "noise_gain.txt").symlink_to(CASES / "figures_match_shifted.txt")
    with pytest.raises(FigureError, match="should be h, but the file holds 2"):
        figures.main_figures("noise", tmp_path)
    _, h = noise_curves()
    write(tmp_path / "noise_gain.txt", SWEEP + 1e6, h)
    with pytest.raises(FigureError, match="noise_gain.txt: frequency 0"):
        figures.main_figures("noise", tmp_path)


# START-UP

def test_reference_settles_near_the_analytic_time():
    time = startup_time()
    analytic = 10e-6 + 1e-6 * math.log(10)
    assert figures.settle_time(time, settling(time), FLOOR_A) == pytest.approx(analytic, abs=2 * 10e-9)


def test_late_start_reports_the_late_time():
    time = startup_time()
    current = np.where(time < 35e-6, 1e-6, 0.7e-3)
    assert figures.settle_time(time, current, FLOOR_A) == pytest.approx(35e-6, abs=10e-9)


def test_reference_that_never_starts_reports_the_run_length():
    time = startup_time()
    assert figures.settle_time(time, np.full(time.size, 1e-6), FLOOR_A) == pytest.approx(60e-6, abs=1e-15)


@pytest.mark.parametrize("factor, expected", [(1.001, 0.0), (0.999, 60e-6)], ids=["above floor", "below floor"])
def test_floor_edge(factor, expected):
    time = startup_time()
    current = np.full(time.size, factor * FLOOR_A)
    assert figures.settle_time(time, current, FLOOR_A) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("excursion, expected", [(0.0501, 30e-6), (-0.0501, 30e-6), (0.0499, 0.0), (-0.0499, 0.0)])
def test_band_edge(excursion, expected):
    time = startup_time()
    current = np.full(time.size, 0.7e-3)
    current[3000] *= 1 + excursion
    assert figures.settle_time(time, current, FLOOR_A) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("origin, expected", [(10e-6, 2.30e-6), (20e-6, 0.0)])
def test_settling_counts_from_the_origin(origin, expected):
    time = startup_time()
    assert figures.settle_time(time, settling(time), FLOOR_A, origin_s=origin) == pytest.approx(expected, abs=1e-12)


def test_excursion_before_the_origin_is_ignored():
    time = startup_time()
    current = np.full(time.size, 0.7e-3)
    current[500] = 0.0
    assert figures.settle_time(time, current, FLOOR_A) == pytest.approx(5e-6, abs=1e-15)
    assert figures.settle_time(time, current, FLOOR_A, origin_s=10e-6) == 0.0
    stuck = np.full(time.size, 1e-6)
    assert figures.settle_time(time, stuck, FLOOR_A, origin_s=10e-6) == pytest.approx(50e-6, abs=1e-15)


def test_final_current_is_the_mean_of_the_last_5_us():
    time = startup_time()
    current = np.where(time < 55e-6 - 5e-9, 0.0, 0.7e-3)
    current[-1] = 0.7e-3 + 501 * 0.1e-3
    assert figures.final_current(time, current) == pytest.approx(0.8e-3, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    ("nan current", "current is nan"), ("short current", "two samples or more"),
    ("time backwards", "does not increase"), ("nan floor", "positive current"), ("zero floor", "positive current"),
    ("long final", "final stretch"), ("origin outside", "origin"), ("zero band", "band")])
def test_settle_time_refuses_bad_input(change, message):
    time, floor, options = startup_time(), FLOOR_A, {}
    current = settling(time)
    if change == "nan current":
        current[100] = math.nan
    elif change == "short current":
        current = current[:-1]
    elif change == "time backwards":
        time = time.copy()
        time[10] = time[9]
    elif change == "nan floor":
        floor = math.nan
    elif change == "zero floor":
        floor = 0.0
    elif change == "long final":
        options["final_s"] = 61e-6
    elif change == "origin outside":
        options["origin_s"] = 61e-6
    else:
        options["band"] = 0.0
    with pytest.raises(FigureError, match=message):
        figures.settle_time(time, current, floor, **options)


@pytest.mark.parametrize("case, floor", [("figures_prediction_tt_lowest.txt", 0.31e-3),
                                         ("figures_prediction_ff_lowest.txt", 0.32e-3)])
def test_floor_is_half_the_lowest_prediction(case, floor):
    assert figures.supply_floor_a(CASES / case) == pytest.approx(floor, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("figures_prediction_no_key.txt", "no prediction.ss.supply_current_ma"),
    ("figures_prediction_text.txt", "positive number, not '0.68'"),
    ("figures_prediction_nan.txt", "positive number, not nan"),
    ("figures_prediction_garbled.txt", "can't parse"),
    ("figures_prediction_absent.txt", "no design file")])
def test_bad_design_file_fails(case, message):
    with pytest.raises(FigureError, match=message):
        figures.supply_floor_a(CASES / case)


def test_startup_figures(benches):
    found = figures.main_figures("startup", benches["startup"], design=DESIGN)
    assert list(found) == ["settle_us", "final_ma", "floor_ma"]
    assert found["settle_us"] == pytest.approx(12.30, abs=1e-9)
    assert close(found["final_ma"], 0.7)
    assert close(found["floor_ma"], 0.31)


@pytest.mark.parametrize("start, step, stop, message", [
    (10e-9, 10e-9, 60e-6, "starts at"), (0.0, 20e-9, 60e-6, "time step"), (0.0, 10e-9, 59.99e-6, "ends at")])
def test_startup_grid_fails(tmp_path, start, step, stop, message):
    time = grid(start, step, stop - start)
    write(tmp_path / "startup.txt", time, settling(time))
    with pytest.raises(FigureError, match=message):
        figures.main_figures("startup", tmp_path, design=DESIGN)


def test_startup_without_a_design_file_fails(benches):
    with pytest.raises(FigureError, match="no design file"):
        figures.main_figures("startup", benches["startup"], design=CASES / "figures_prediction_absent.txt")


# BROKEN FILES

TARGETS = [("convert", "convert.txt"), ("twotone", "twotone.txt"), ("switching", "switching_full.txt"),
           ("switching", "switching_low.txt"), ("match", "match.txt"), ("noise", "noise.txt"),
           ("noise", "noise_gain.txt"), ("startup", "startup.txt")]
BROKEN = [(None, "does not exist"), ("figures_empty.txt", "empty"), ("figures_garbled.txt", "can't parse"),
          ("figures_nan.txt", "is nan at sample 3"), ("figures_three_vectors.txt", "holds 3"),
          ("figures_odd_columns.txt", "3 columns")]


@pytest.mark.parametrize("case, message", BROKEN)
@pytest.mark.parametrize("bench, name", TARGETS)
def test_broken_file_fails(benches, tmp_path, bench, name, case, message):
    beside(benches, bench, tmp_path)
    path = tmp_path / name
    path.unlink()
    if case is not None:
        path.symlink_to(CASES / case)
    with pytest.raises(FigureError, match=message) as caught:
        figures.main_figures(bench, tmp_path, design=DESIGN)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("bench, name", [("convert", "convert.txt"), ("match", "match.txt")])
def test_one_vector_of_two_fails(tmp_path, bench, name):
    (tmp_path / name).symlink_to(CASES / "figures_one_vector.txt")
    with pytest.raises(FigureError, match="should be .*, but the file holds 1"):
        figures.main_figures(bench, tmp_path)


# BENCHES AND PRINTING

def test_unknown_bench_or_folder_fails(benches, tmp_path):
    with pytest.raises(FigureError, match="not 'lna'"):
        figures.main_figures("lna", benches["convert"])
    with pytest.raises(FigureError, match="bench folder does not exist"):
        figures.main_figures("convert", tmp_path / "absent")


def test_bench_folder(tmp_path):
    other = tmp_path / "other"
    other.mkdir()
    assert figures.bench_folder(str(other), {"SIGNOFF_DIR": str(tmp_path)}) == other
    assert figures.bench_folder(None, {"SIGNOFF_DIR": str(tmp_path)}) == tmp_path
    with pytest.raises(FigureError, match="SIGNOFF_DIR"):
        figures.bench_folder(None, {})
    with pytest.raises(FigureError, match="does not exist"):
        figures.bench_folder(None, {"SIGNOFF_DIR": str(tmp_path / "absent")})


def test_printed_figures_read_back(converted):
    text = figures.print_figures(converted)
    lines = text.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(converted)
    for line, value in zip(lines, converted.values()):
        assert float(line.split(" = ")[1]) == pytest.approx(value, rel=1e-8)
    assert lines[0] == f"gain_db = {converted['gain_db']:.9g}"


@pytest.mark.parametrize("found, message", [
    ({}, "no figures"), ({"gain_db": math.nan}, "not a number"), ({"gain_db": True}, "not a number"),
    ({"gain_db": "17.9"}, "not a number"), ({"gain db": 17.9}, "can't be a figure name")])
def test_printing_refuses_bad_figures(found, message):
    with pytest.raises(FigureError, match=message):
        figures.print_figures(found)
