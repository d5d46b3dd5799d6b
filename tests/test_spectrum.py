import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from mouse_tuner import spectrum
from mouse_tuner.spectrum import CYCLE_TOLERANCE, GRID_TOLERANCE, STEP_TOLERANCE, SpectrumError

CASES = Path(__file__).parent / "cases"

STEP = 10e-12
WINDOW = 1e-6
SAMPLES = round(WINDOW / STEP)


def grid(samples=SAMPLES, step=STEP, start=0.0):
    return start + step * np.arange(samples + 1)


def cosine(time, frequency, amplitude, phase=0.0, start=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * (time - start) + phase)


# READING A TONE

def test_sine_with_phase_and_offset_reads_back():
    time = grid()
    wave = spectrum.waveform(time, 0.3 + cosine(time, 915e6, 0.5, phase=0.7))

    tone = spectrum.phasor(wave, 915e6, 0.0, WINDOW)
    assert abs(tone) == pytest.approx(0.5, abs=1e-12)
    assert cmath.phase(tone) == pytest.approx(0.7, abs=1e-11)
    assert spectrum.amplitude(wave, 0.0, 0.0, WINDOW) == pytest.approx(0.3, abs=1e-12)


def test_two_tones_do_not_leak_into_each_other():
    time = grid()
    wave = spectrum.waveform(time, cosine(time, 915e6, 1.0) + cosine(time, 2e6, 1e-3, phase=-1.2))

    assert spectrum.amplitude(wave, 915e6, 0.0, WINDOW) == pytest.approx(1.0, abs=1e-12)
    assert spectrum.amplitude(wave, 2e6, 0.0, WINDOW) == pytest.approx(1e-3, abs=1e-13)
    assert spectrum.amplitude(wave, 913e6, 0.0, WINDOW) < 1e-13


def test_window_after_settling_refers_phase_to_its_start():
    start = 0.2e-6
    time = grid(samples=SAMPLES + 20000)
    wave = spectrum.waveform(time, cosine(time, 2e6, 0.25, phase=0.4, start=start))

    tone = spectrum.phasor(wave, 2e6, start, WINDOW)
    assert abs(tone) == pytest.approx(0.25, abs=1e-13)
    assert cmath.phase(tone) == pytest.approx(0.4, abs=1e-11)


def test_second_column_is_read():
    time = grid(samples=1000, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 3e6, 1.0), cosine(time, 7e6, 0.125))
    assert spectrum.amplitude(wave, 7e6, 0.0, WINDOW, column=1) == pytest.approx(0.125, abs=1e-14)
    assert spectrum.amplitude(wave, 7e6, 0.0, WINDOW, column=0) < 1e-14
    with pytest.raises(SpectrumError, match="no column 2"):
        spectrum.amplitude(wave, 7e6, 0.0, WINDOW, column=2)


# COHERENCE

def test_window_of_fractional_periods_is_refused():
    time = grid(samples=1000, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 2.5e6, 1.0))
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.amplitude(wave, 2.5e6, 0.0, WINDOW)


@pytest.mark.parametrize("fraction, refused", [(0.99, False), (1.01, True)])
def test_cycle_tolerance(fraction, refused):
    time = grid(samples=1000, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 3e6, 1.0))
    frequency = (3 + fraction * CYCLE_TOLERANCE) / WINDOW
    if refused:
        with pytest.raises(SpectrumError, match="number of periods"):
            spectrum.amplitude(wave, frequency, 0.0, WINDOW)
    else:
        assert spectrum.amplitude(wave, frequency, 0.0, WINDOW) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("fraction, refused", [(0.99, False), (1.01, True)])
def test_window_start_grid_tolerance(fraction, refused):
    time = grid(samples=1100, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 3e6, 1.0))
    start = (50 + fraction * GRID_TOLERANCE) * 1e-9
    if refused:
        with pytest.raises(SpectrumError, match="window start"):
            spectrum.amplitude(wave, 3e6, start, WINDOW)
    else:
        assert spectrum.amplitude(wave, 3e6, start, WINDOW) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("fraction, refused", [(0.99, False), (1.01, True)])
def test_window_length_grid_tolerance(fraction, refused):
    time = grid(samples=1100, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 3e6, 1.0))
    length = (1000 + fraction * GRID_TOLERANCE) * 1e-9
    if refused:
        with pytest.raises(SpectrumError, match="window length"):
            spectrum.amplitude(wave, 3e6, 0.0, length)
    else:
        assert spectrum.amplitude(wave, 3e6, 0.0, length) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("start, refused", [(0.0, False), (100e-9, False), (101e-9, True), (-1e-9, True)])
def test_window_must_lie_inside_the_waveform(start, refused):
    time = grid(samples=1100, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 3e6, 1.0))
    if refused:
        with pytest.raises(SpectrumError, match="outside the waveform"):
            spectrum.amplitude(wave, 3e6, start, WINDOW)
    else:
        assert spectrum.amplitude(wave, 3e6, start, WINDOW) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("cycles, refused", [(499, False), (500, True)])
def test_tone_must_lie_below_half_the_sample_rate(cycles, refused):
    time = grid(samples=1000, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 499e6, 1.0))
    if refused:
        with pytest.raises(SpectrumError, match="half the sample rate"):
            spectrum.amplitude(wave, cycles / WINDOW, 0.0, WINDOW)
    else:
        assert spectrum.amplitude(wave, cycles / WINDOW, 0.0, WINDOW) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("frequency, length", [(-1e6, WINDOW), (math.nan, WINDOW), (1e6, 0.0), (1e6, -WINDOW)])
def test_bad_frequency_or_length_is_refused(frequency, length):
    time = grid(samples=1000, step=1e-9)
    wave = spectrum.waveform(time, cosine(time, 1e6, 1.0))
    with pytest.raises(SpectrumError):
        spectrum.amplitude(wave, frequency, 0.0, length)


# WAVEFORM CHECKS

@pytest.mark.parametrize("fraction, refused", [(0.99, False), (1.01, True)])
def test_step_tolerance(fraction, refused):
    time = grid(samples=1000, step=1e-9)
    time[500] += fraction * STEP_TOLERANCE * 1e-9
    values = np.zeros_like(time)
    if refused:
        with pytest.raises(SpectrumError, match="not uniform"):
            spectrum.waveform(time, values)
    else:
        assert spectrum.waveform(time, values).step == pytest.approx(1e-9, rel=1e-12)


def test_time_that_does_not_increase_is_refused():
    time = grid(samples=10, step=1e-9)
    time[4] = time[3]
    with pytest.raises(SpectrumError, match="does not increase at sample 4"):
        spectrum.waveform(time, np.zeros_like(time))


def test_nan_in_values_is_refused():
    time = grid(samples=10, step=1e-9)
    values = np.zeros_like(time)
    values[7] = np.nan
    with pytest.raises(SpectrumError, match="nan at sample 7"):
        spectrum.waveform(time, values)


def test_single_sample_is_refused():
    with pytest.raises(SpectrumError, match="two samples"):
        spectrum.waveform([0.0], [1.0])


# READING WRDATA FILES

def test_wrdata_file_reads_back():
    wave = spectrum.read_wrdata(CASES / "spectrum_tone.txt")
    assert len(wave.columns) == 2
    assert wave.step == pytest.approx(25e-9, rel=1e-12)

    tone = spectrum.phasor(wave, 3e6, 0.0, WINDOW)
    assert abs(tone) == pytest.approx(0.5, abs=1e-12)
    assert cmath.phase(tone) == pytest.approx(0.7, abs=1e-12)
    assert spectrum.amplitude(wave, 0.0, 0.0, WINDOW) == pytest.approx(0.1, abs=1e-12)
    assert spectrum.amplitude(wave, 5e6, 0.0, WINDOW, column=1) == pytest.approx(0.25, abs=1e-12)
    assert spectrum.amplitude(wave, 3e6, 0.0, WINDOW, column=1) < 1e-12


@pytest.mark.parametrize("name, message", [
    ("spectrum_missing.txt", "does not exist"),
    ("spectrum_empty.txt", "empty"),
    ("spectrum_garbled.txt", "can't parse"),
    ("spectrum_ragged.txt", "can't parse"),
    ("spectrum_nan.txt", "nan at sample 2"),
    ("spectrum_nonuniform.txt", "not uniform"),
    ("spectrum_backwards.txt", "does not increase"),
    ("spectrum_odd_columns.txt", "pairs of time and value"),
    ("spectrum_time_mismatch.txt", "time column 2 differs"),
])
def test_bad_wrdata_file_fails(name, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.read_wrdata(CASES / name)


# DB RATIOS

def test_ratio_db():
    assert spectrum.ratio_db(2 / math.pi, 1.0) == pytest.approx(-3.9224, abs=1e-4)
    assert spectrum.ratio_db(10.0, 1.0) == pytest.approx(20.0, abs=1e-12)
    assert spectrum.ratio_db(1e-300, 1.0) == pytest.approx(-6000.0, abs=1e-9)


@pytest.mark.parametrize("value, reference", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0),
                                              (math.nan, 1.0), (math.inf, 1.0)])
def test_ratio_db_refuses_non_positive(value, reference):
    with pytest.raises(SpectrumError, match="must be positive"):
        spectrum.ratio_db(value, reference)


# WORSE OF

@pytest.mark.parametrize("values", [(10.5, -3.0), (-3.0, 10.5)])
def test_worse_with_min_bound_is_the_lower(values):
    assert spectrum.worse(values, "min") == -3.0


@pytest.mark.parametrize("values", [(-41.0, -38.5), (-38.5, -41.0)])
def test_worse_with_max_bound_is_the_higher(values):
    assert spectrum.worse(values, "max") == -38.5


def test_worse_of_several():
    assert spectrum.worse([4.0, 1.0, 7.0, 2.0], "min") == 1.0
    assert spectrum.worse([4.0, 1.0, 7.0, 2.0], "max") == 7.0


@pytest.mark.parametrize("values, bound, message", [
    ([], "min", "no value"),
    ([1.0, math.nan], "max", "NaN"),
    ([1.0, 2.0], "typ", "bound must be"),
])
def test_worse_refuses_bad_input(values, bound, message):
    with pytest.raises(SpectrumError, match=message):
        spectrum.worse(values, bound)


# PORT ARITHMETIC

def test_s11_of_a_match_is_very_low():
    assert spectrum.s11_db(50) < -200
    assert spectrum.s11_db(50 + 1e-9j) < -150


@pytest.mark.parametrize("zin", [25, 100])
def test_s11_of_a_third_mismatch(zin):
    assert spectrum.s11_db(zin) == pytest.approx(20 * math.log10(1 / 3), abs=1e-12)


def test_s11_of_a_reactive_load():
    assert spectrum.s11_db(50 + 50j) == pytest.approx(20 * math.log10(abs(50j / (100 + 50j))), abs=1e-12)


@pytest.mark.parametrize("zin", [complex(math.nan, 0), complex(50, math.inf), -50])
def test_s11_refuses_bad_zin(zin):
    with pytest.raises(SpectrumError, match="Zin"):
        spectrum.s11_db(zin)


def thermal(resistance, kelvin):
    return math.sqrt(4 * spectrum.BOLTZMANN * kelvin * resistance)


@pytest.mark.parametrize("resistance", [10.0, 50.0, 1e3])
def test_noise_figure_of_a_series_resistor(resistance):
    nf = spectrum.noise_figure_db(thermal(resistance, 300.15), 1.0)
    assert nf == pytest.approx(10 * math.log10(1 + (300.15 / 290) * resistance / 50), abs=1e-9)


def test_noise_figure_of_the_source_alone():
    assert spectrum.noise_figure_db(0.0, 3.0) == 0.0
    assert spectrum.noise_figure_db(thermal(50, 290) * 4, 4j) == pytest.approx(10 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("onoise, h", [(1e-9, 0.0), (1e-9, math.nan), (-1e-9, 1.0), (math.inf, 1.0)])
def test_noise_figure_refuses_bad_input(onoise, h):
    with pytest.raises(SpectrumError, match="must be"):
        spectrum.noise_figure_db(onoise, h)


def test_emf_of_available_power():
    # -35 dBm into 50 ohm is 3.16e-7 W, so the EMF is 2*sqrt(2*50*P)
    assert spectrum.emf_amplitude(-35.0) == pytest.approx(11.247e-3, rel=1e-4)
    assert 20 * math.log10(spectrum.emf_amplitude(-29.0) / spectrum.emf_amplitude(-35.0)) == pytest.approx(6.0)


def test_emf_refuses_a_power_that_is_not_finite():
    with pytest.raises(SpectrumError, match="finite"):
        spectrum.emf_amplitude(math.nan)
