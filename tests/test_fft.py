import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from fft import largest_spur, spectrum, tone  # noqa: E402
from waveform import WaveError  # noqa: E402


def sine(time, amplitude, frequency, phase=0.3):
    return amplitude * np.sin(2 * math.pi * frequency * time + phase)


def test_amplitude_is_peak():
    time = np.linspace(0, 10e-6, 5001)
    vin = 1.2 + sine(time, 30e-3, 1e6)
    assert tone(time, vin, 1e6, 4e-6, 10e-6) == pytest.approx(30e-3, rel=0.01)


def test_frequency_between_bins_of_a_power_of_two_record():
    # 1024 points over 10 us put 1.37 MHz at bin 13.7
    time = np.arange(1024) * (10e-6 / 1024)
    value = 1.0 + sine(time, 5e-3, 1.37e6)
    assert tone(time, value, 1.37e6, 0, time[-1]) == pytest.approx(5e-3, rel=0.01)


def test_non_uniform_steps():
    random = np.random.default_rng(7)
    steps = random.uniform(0.1e-9, 5e-9, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    value = 1.0 + sine(time, 2e-3, 1e6, phase=1.1)
    assert tone(time, value, 1e6, 1e-6, time[-1]) == pytest.approx(2e-3, rel=0.01)


def test_other_tones_stay_out():
    # a larger tone at 2.5 MHz and the 50 MHz loop ripple
    time = np.linspace(0, 10e-6, 20001)
    value = 1.0 + sine(time, 3e-3, 1e6) + sine(time, 50e-3, 2.5e6) + sine(time, 5e-3, 50e6)
    assert tone(time, value, 1e6, 4e-6, 10e-6) == pytest.approx(3e-3, rel=0.01)
    assert tone(time, value, 2.5e6, 4e-6, 10e-6) == pytest.approx(50e-3, rel=0.01)


def test_less_than_one_period_fails():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(WaveError, match="less than one period"):
        tone(time, sine(time, 1.0, 1e5), 1e5, 0, 9.9e-6)


# Spectrum

# Hann reading of a tone halfway between bins, 1.42 dB low
SCALLOPING = 8 / (3 * math.pi)


def uniform(span, count):
    return np.arange(count + 1) * (span / count)


def bin_of(frequency, wanted):
    return int(np.argmin(np.abs(frequency - wanted)))


def test_spectrum_tone_on_bin():
    # 10 us record, so bins are 100 kHz apart
    time = uniform(10e-6, 2000)
    value = 1.2 + sine(time, 30e-3, 1e6)
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    assert frequency[1] == pytest.approx(100e3, rel=1e-9)
    assert frequency[10] == pytest.approx(1e6, rel=1e-9)
    assert amplitude[10] == pytest.approx(30e-3, rel=0.01)
    assert amplitude[10] == pytest.approx(tone(time, value, 1e6, 0, 10e-6), rel=0.01)
    assert largest_spur(frequency, amplitude) == (frequency[10], amplitude[10])


@pytest.mark.parametrize("offset", [0.25, 0.5, 0.75])
def test_spectrum_tone_between_bins(offset):
    time = uniform(10e-6, 2000)
    wanted = (10 + offset) * 100e3
    frequency, amplitude = spectrum(time, 1.0 + sine(time, 5e-3, wanted), 0, 10e-6)
    peak, reading = largest_spur(frequency, amplitude)
    assert peak in (frequency[10], frequency[11])
    assert 0.99 * SCALLOPING * 5e-3 <= reading <= 1.01 * 5e-3
    if offset == 0.5:
        assert reading == pytest.approx(SCALLOPING * 5e-3, rel=0.01)


@pytest.mark.parametrize("first, second", [(3e-3, 1e-3), (1e-3, 3e-3)])
def test_largest_spur_picks_the_larger_tone(first, second):
    time = uniform(10e-6, 2000)
    value = 1.0 + sine(time, first, 1.2e6) + sine(time, second, 3.1e6, phase=2.0)
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    peak, reading = largest_spur(frequency, amplitude)
    larger = 12 if first > second else 31
    assert bin_of(frequency, peak) == larger
    assert peak == pytest.approx(larger * 100e3, rel=1e-9)
    assert reading == pytest.approx(3e-3, rel=0.01)


def test_largest_spur_is_not_off_by_two():
    # The tones differ by exactly two in frequency and in amplitude, so either a
    # scale error of two or a mix-up of the tones reads the other tone.
    time = uniform(10e-6, 2000)
    value = 1.0 + sine(time, 2e-3, 2e6) + sine(time, 4e-3, 4e6, phase=1.0)
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    peak, reading = largest_spur(frequency, amplitude)
    assert bin_of(frequency, peak) == 40
    assert reading == pytest.approx(4e-3, rel=0.01)
    assert amplitude[20] == pytest.approx(2e-3, rel=0.01)

    peak, reading = largest_spur(frequency, amplitude, lowest=5e6)
    assert reading < 1e-5


def test_largest_spur_above_lowest():
    time = uniform(10e-6, 2000)
    value = 1.0 + sine(time, 8e-3, 0.5e6) + sine(time, 1e-3, 7e6)
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    assert bin_of(frequency, largest_spur(frequency, amplitude)[0]) == 5
    assert bin_of(frequency, largest_spur(frequency, amplitude, lowest=1e6)[0]) == 70


def test_largest_spur_skips_the_first_bins():
    # a slow drift over the record stays out of the default search
    time = uniform(10e-6, 2000)
    value = 1.0 + 20e-3 * time / 10e-6 + sine(time, 1e-3, 2.5e6)
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    assert amplitude[1] > 1e-3
    assert bin_of(frequency, largest_spur(frequency, amplitude)[0]) == 25


def test_spectrum_non_uniform_steps():
    random = np.random.default_rng(7)
    steps = random.uniform(0.1e-9, 5e-9, 5000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    value = 1.0 + sine(time, 2e-3, 1.25e6, phase=1.1)

    # 8 us window, so bins are 125 kHz apart
    frequency, amplitude = spectrum(time, value, 1e-6, 9e-6)
    peak, reading = largest_spur(frequency, amplitude)
    assert bin_of(frequency, peak) == 10
    assert peak == pytest.approx(1.25e6, rel=1e-9)
    assert reading == pytest.approx(2e-3, rel=0.01)


def test_spectrum_resolution():
    time = uniform(10e-6, 1000)
    value = 1.0 + sine(time, 1e-3, 1e6)
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    assert frequency[-1] == pytest.approx(50e6)

    finer, finer_amplitude = spectrum(time, value, 0, 10e-6, resolution=1e-9)
    assert finer[-1] == pytest.approx(500e6)
    assert finer_amplitude[10] == pytest.approx(1e-3, rel=0.01)

    # a grid coarser than the record is not used
    coarser, _ = spectrum(time, value, 0, 10e-6, resolution=100e-9)
    assert len(coarser) == len(frequency)


def test_spectrum_of_a_long_record():
    # 200 us at 1 ns, 50 MHz switching ripple and a 120 kHz tone
    time = uniform(200e-6, 200_000)
    value = 1.0 + sine(time, 5e-3, 50e6) + sine(time, 0.4e-3, 120e3, phase=0.7)
    frequency, amplitude = spectrum(time, value, 0, 200e-6)
    assert len(frequency) == 100_001
    peak, reading = largest_spur(frequency, amplitude)
    assert bin_of(frequency, peak) == 10_000
    assert reading == pytest.approx(5e-3, rel=0.01)
    assert amplitude[24] == pytest.approx(0.4e-3, rel=0.01)


def garbled(kind):
    time = uniform(10e-6, 1000)
    value = 1.0 + sine(time, 1e-3, 1e6)
    if kind == "nan value":
        value[500] = np.nan
    elif kind == "nan time":
        time[500] = np.nan
    elif kind == "time goes back":
        time[500], time[501] = time[501], time[500]
    elif kind == "time repeats":
        time[501] = time[500]
    elif kind == "lengths differ":
        value = value[:-1]
    return time, value


@pytest.mark.parametrize("kind, message", [
    ("nan value", "value at point 500 is nan"),
    ("nan time", "time at point 500 is nan"),
    ("time goes back", "point 501 does not increase"),
    ("time repeats", "point 501 does not increase"),
    ("lengths differ", "equal length"),
])
def test_spectrum_rejects_garbled_records(kind, message):
    time, value = garbled(kind)
    with pytest.raises(WaveError, match=message):
        spectrum(time, value, 0, 10e-6)


@pytest.mark.parametrize("start, stop, message", [
    (2e-6, 2.1e-6, "holds 10 steps"),
    (2e-6, 2e-6, "empty window"),
    (2e-6, 11e-6, "outside the record"),
])
def test_spectrum_rejects_short_windows(start, stop, message):
    time, value = garbled("none")
    with pytest.raises(WaveError, match=message):
        spectrum(time, value, start, stop)


def test_largest_spur_with_no_bin_above_lowest():
    time, value = garbled("none")
    frequency, amplitude = spectrum(time, value, 0, 10e-6)
    with pytest.raises(WaveError, match="no bin"):
        largest_spur(frequency, amplitude, lowest=60e6)
