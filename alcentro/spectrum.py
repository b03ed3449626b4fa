import math

import numpy as np


class SpectrumError(ValueError):
    pass


def coherent_record(time, value, start, frequency, periods, points_per_period):
    """Uniform samples over a whole number of periods, from a simulator's uneven time steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(time) != len(value):
        raise SpectrumError("no record to sample")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase")
    count = periods * points_per_period
    samples = start + np.arange(count) / (frequency * points_per_period)
    stop = start + periods / frequency
    if time[0] > start or time[-1] < samples[-1] or time[-1] < stop - 1 / (frequency * points_per_period):
        raise SpectrumError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    return np.interp(samples, time, value)


def harmonics(record, periods, highest=9):
    """Level of each harmonic in dBc, from an FFT of a record of exactly 'periods' cycles."""
    record = np.asarray(record, dtype=float)
    if len(record) < 2 * periods * (highest + 1):
        raise SpectrumError(f"{len(record)} samples cannot resolve harmonic {highest} of {periods} periods")
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    fundamental = spectrum[periods]
    if fundamental == 0:
        raise SpectrumError("no fundamental in the record")
    levels = {}
    for order in range(2, highest + 1):
        levels[order] = 20 * math.log10(max(spectrum[order * periods], 1e-300) / fundamental)
    return levels


def spectrum_dbc(record, periods, frequency):
    """Every bin of the record, in dBc against the fundamental, with its frequency."""
    record = np.asarray(record, dtype=float)
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    if spectrum[periods] == 0:
        raise SpectrumError("no fundamental in the record")
    bins = np.arange(len(spectrum)) * frequency / periods
    return bins, 20 * np.log10(np.maximum(spectrum, 1e-300) / spectrum[periods])
