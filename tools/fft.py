"""Tone amplitudes and ripple spectra of non-uniform transient records."""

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


# Spectrum

# Fewest record steps in a spectrum window, so that a few bins remain above the
# three that largest_spur skips.
MINIMUM_STEPS = 16


def _check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise WaveError(f"time {time.shape} and value {value.shape} must be 1-D and of equal length")
    if len(time) < 2:
        raise WaveError(f"record has {len(time)} points, needs at least 2")

    for name, array in (("time", time), ("value", value)):
        bad = np.flatnonzero(~np.isfinite(array))
        if len(bad):
            raise WaveError(f"{name} at point {bad[0]} is {array[bad[0]]}")

    steps = np.diff(time)
    if np.any(steps <= 0):
        point = int(np.argmax(steps <= 0)) + 1
        raise WaveError(f"time {time[point]:.9g} s at point {point} does not increase")
    return time, value


def spectrum(time, value, start, stop, resolution=None):
    """Frequencies (Hz) and peak amplitudes (V) of the Hann-windowed record over [start, stop].

    The record is resampled on a uniform grid that is never coarser than the
    record, or than resolution (s) when given. Bins are 1 / (stop - start) apart.
    """
    time, value = _check_record(time, value)
    t, v = window(time, value, start, stop)
    if len(t) - 1 < MINIMUM_STEPS:
        raise WaveError(f"{start:.6g} s to {stop:.6g} s holds {len(t) - 1} steps of the record, "
                        f"needs at least {MINIMUM_STEPS}")

    start, stop = t[0], t[-1]
    span = stop - start
    count = len(t) - 1
    if resolution is not None:
        if not resolution > 0:
            raise WaveError(f"resolution {resolution:.6g} s must be positive")
        count = max(count, math.ceil(span / resolution))

    # uniform grid without the end point
    step = span / count
    samples = np.interp(start + np.arange(count) * step, t, v)
    samples -= samples.mean()

    # The periodic Hann window has a coherent gain of exactly 1/2, so a tone on a
    # bin reads its amplitude. A tone halfway between bins reads up to 1.42 dB
    # (15 %) low, which is the scalloping loss of the window.
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    amplitude = 2 * np.abs(np.fft.rfft(samples * hann)) / hann.sum()

    # DC and Nyquist have no mirror image
    amplitude[0] /= 2
    if count % 2 == 0:
        amplitude[-1] /= 2

    return np.fft.rfftfreq(count, step), amplitude


def largest_spur(frequency, amplitude, lowest=None):
    """Frequency and amplitude of the largest bin above lowest (Hz), by default above the first three bins."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != amplitude.shape:
        raise WaveError(f"frequency {frequency.shape} and amplitude {amplitude.shape} "
                        f"must be 1-D and of equal length")

    # Leave out bins 0 to 2 by default, because a slow drift or a residual mean
    # leaks into them through the main lobe of the window.
    if lowest is None:
        if len(frequency) < 4:
            raise WaveError(f"spectrum has {len(frequency)} bins, needs more than 3")
        lowest = frequency[2]

    above = np.flatnonzero(frequency > lowest)
    if not len(above):
        raise WaveError(f"no bin lies above {lowest:.6g} Hz")

    peak = above[np.argmax(amplitude[above])]
    return float(frequency[peak]), float(amplitude[peak])
