import math

import numpy as np
import pytest

from alcentro import spectrum

FREQUENCY = 1e6
PERIODS = 16
POINTS = 64


def tone(time, third_dbc=-60.0, second_dbc=-80.0, order=3):
    omega = 2 * math.pi * FREQUENCY
    return (0.5 * np.sin(omega * time)
            + 0.5 * 10 ** (second_dbc / 20) * np.sin(2 * omega * time + 0.3)
            + 0.5 * 10 ** (third_dbc / 20) * np.sin(order * omega * time + 1.1))


def record(**kwargs):
    time = np.arange(PERIODS * POINTS) / (FREQUENCY * POINTS)
    return tone(time, **kwargs)


def test_known_third_harmonic():
    levels = spectrum.harmonics(record(), PERIODS)
    assert levels[3] == pytest.approx(-60.0, abs=0.01)
    assert levels[2] == pytest.approx(-80.0, abs=0.01)


def test_twice_the_harmonic_reads_six_db_higher():
    levels = spectrum.harmonics(record(third_dbc=-60 + 20 * math.log10(2)), PERIODS)
    assert levels[3] == pytest.approx(-53.98, abs=0.01)


def test_harmonic_in_another_bin_is_not_the_third():
    levels = spectrum.harmonics(record(order=4), PERIODS)
    assert levels[3] < -150
    assert levels[4] == pytest.approx(-60.0, abs=0.01)


def test_harmonics_refuse_a_short_record():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics(record()[:100], PERIODS)


def test_harmonics_refuse_a_silent_record():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.harmonics(np.zeros(PERIODS * POINTS), PERIODS)


def test_coherent_record_from_uneven_steps():
    start = 4 / FREQUENCY
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[start - 1e-8, start + PERIODS / FREQUENCY + 1e-8],
                                   rng.uniform(start, start + PERIODS / FREQUENCY, 200000)]))
    sampled = spectrum.coherent_record(time, tone(time), start, FREQUENCY, PERIODS, POINTS)
    exact = tone(start + np.arange(PERIODS * POINTS) / (FREQUENCY * POINTS))
    assert len(sampled) == PERIODS * POINTS
    assert np.max(np.abs(sampled - exact)) < 1e-5


def test_coherent_record_refuses_a_short_run():
    time = np.linspace(0, 10 / FREQUENCY, 10001)
    with pytest.raises(spectrum.SpectrumError, match="spans"):
        spectrum.coherent_record(time, tone(time), 4 / FREQUENCY, FREQUENCY, PERIODS, POINTS)


def test_coherent_record_refuses_time_going_back():
    time = np.array([0.0, 2e-6, 1e-6, 30e-6])
    with pytest.raises(spectrum.SpectrumError, match="increase"):
        spectrum.coherent_record(time, np.zeros(4), 0.0, FREQUENCY, PERIODS, POINTS)


def test_spectrum_bins_are_in_hertz_against_the_fundamental():
    bins, dbc = spectrum.spectrum_dbc(record(), PERIODS, FREQUENCY)
    assert bins[PERIODS] == pytest.approx(1e6)
    assert bins[3 * PERIODS] == pytest.approx(3e6)
    assert dbc[PERIODS] == pytest.approx(0.0)
    assert dbc[3 * PERIODS] == pytest.approx(-60.0, abs=0.01)
