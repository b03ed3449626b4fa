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


def _magnitudes(record, periods):
    record = np.asarray(record, dtype=float)
    magnitudes = np.abs(np.fft.rfft(record - record.mean()))
    if magnitudes[periods] == 0:
        raise SpectrumError("no fundamental in the record")
    return magnitudes


def harmonics(record, periods, highest=9):
    """Level of each harmonic in dBc, from an FFT of a record of exactly 'periods' cycles."""
    if len(record) < 2 * periods * (highest + 1):
        raise SpectrumError(f"{len(record)} samples cannot resolve harmonic {highest} of {periods} periods")
    magnitudes = _magnitudes(record, periods)
    return {order: 20 * math.log10(max(magnitudes[order * periods], 1e-300) / magnitudes[periods])
            for order in range(2, highest + 1)}


def spectrum_dbc(record, periods, frequency):
    """Every bin of the record, in dBc against the fundamental, with its frequency."""
    magnitudes = _magnitudes(record, periods)
    bins = np.arange(len(magnitudes)) * frequency / periods
    return bins, 20 * np.log10(np.maximum(magnitudes, 1e-300) / magnitudes[periods])
