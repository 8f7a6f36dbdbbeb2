import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import waveform  # noqa: E402
from waveform import WaveError  # noqa: E402


def test_read_names_and_values(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text(" time            vout            en\n"
                    " 0.0000000e+00   0.0000000e+00   0.0000000e+00\n"
                    " 1.0000000e-10   2.5000000e-01   1.2000000e+00\n"
                    "\n"
                    " 3.5000000e-10   1.0010000e+00   1.2000000e+00\n")
    data = waveform.read(path)

    assert list(data) == ["time", "vout", "en"]
    assert np.allclose(data["time"], [0, 1e-10, 3.5e-10])
    assert np.allclose(data["vout"], [0, 0.25, 1.001])


def test_read_names_the_line_of_a_nan(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time vout\n0 1\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(WaveError, match="line 3: vout"):
        waveform.read(path)


# Windows

def test_mean_is_time_weighted():
    # 1 V for 1 ns on two samples, then 0 V for 9 ns on many
    time = np.concatenate(([0.0, 1e-9], np.linspace(1.001e-9, 10e-9, 50)))
    value = np.concatenate(([1.0, 1.0], np.zeros(50)))
    expected = (1e-9 + 0.5 * 0.001e-9) / 10e-9
    assert waveform.mean(time, value, 0, 10e-9) == pytest.approx(expected)


def test_window_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])

    assert waveform.minimum(time, value, 0.5, 1.5) == pytest.approx(0.5)
    assert waveform.maximum(time, value, 0.5, 1.5) == pytest.approx(1.0)
    assert waveform.peak_to_peak(time, value, 0.5, 1.5) == pytest.approx(0.5)
    assert waveform.mean(time, value, 0.5, 1.5) == pytest.approx(0.75)
    assert waveform.value_at(time, value, 0.25) == pytest.approx(0.25)


def test_window_outside_the_record_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(WaveError, match="outside the record"):
        waveform.mean(time, time, 1.0, 3.0)


def test_time_above_interpolates_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waveform.time_above(time, value, 0.5, 0, 4) == pytest.approx(2.0)
    assert waveform.time_above(time, value, 0.5, 1.5, 4) == pytest.approx(1.0)


# Edges

def test_first_rise_skips_a_falling_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    en = np.array([1.2, 1.2, 0.0, 0.0, 1.2])
    assert waveform.first_rise(time, en, 0.6) == pytest.approx(3.5)
    assert waveform.first_rise(time, np.array([1.2, 1.2, 0.0, 0.0, 0.0]), 0.6) is None


def test_settle_time_is_the_last_entry():
    # in band from 2, out once around 6, back at 6.5
    time = np.array([0.0, 2.0, 6.0, 6.25, 6.5, 9.0])
    value = np.array([0.0, 1.0, 1.0, 1.1, 1.0, 1.0])
    assert waveform.settle_time(time, value, 1.0, 0.05) == pytest.approx(6.375)
    assert waveform.settle_time(time, value, 1.0, 0.2, after=1.0) == pytest.approx(1.6)


def test_settle_time_none_when_outside_at_the_end():
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.settle_time(time, np.array([1.0, 1.0, 1.2]), 1.0, 0.05) is None


def test_settle_time_at_start_when_never_outside():
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.settle_time(time, np.ones(3), 1.0, 0.05, after=0.5) == 0.5
