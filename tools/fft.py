"""Amplitude of one tone in a non-uniform transient record."""

import math

import numpy as np

from waveform import WaveError, window


def whole_periods(frequency, start, stop):
    """Number of whole periods in [start, stop] and the time at which the last one ends."""
    if not frequency > 0:
        raise WaveError(f"tone frequency {frequency:.6g} Hz must be positive")

    # a record that ends exactly on a period must not lose it to rounding
    periods = math.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise WaveError(f"{start:.6g} s to {stop:.6g} s holds less than one period of {frequency:.6g} Hz")
    return periods, start + periods / frequency


def tone(time, value, frequency, start, stop, points_per_period=64):
    """Peak amplitude of the tone at frequency over the whole periods that fit in [start, stop]."""
    periods, stop = whole_periods(frequency, start, stop)
    period = 1 / frequency
    t, v = window(time, value, start, stop)

    # Resample at least as densely as the record itself, so that the switching
    # ripple is carried over rather than aliased onto the tone.
    per_period = max(points_per_period, math.ceil(len(t) / periods))
    count = periods * per_period
    grid = start + np.arange(count) * (period / per_period)
    samples = np.interp(grid, t, v)
    samples -= samples.mean()

    # single DFT bin, exactly periods cycles long
    phase = 2 * np.pi * periods * np.arange(count) / count
    real = np.dot(samples, np.cos(phase))
    imaginary = np.dot(samples, np.sin(phase))
    return float(2 * math.hypot(real, imaginary) / count)
