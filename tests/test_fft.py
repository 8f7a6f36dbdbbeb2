import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
from fft import tone  # noqa: E402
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
