import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import measure  # noqa: E402


def write_wave(path, time, **columns):
    names = ["time", *columns]
    table = np.column_stack([time, *columns.values()])
    lines = ["".join(f" {name:<20}" for name in names)]
    lines += ["".join(f" {value: .13e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, path, *arguments):
    code = measure.main([*arguments, "--file", str(path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, captured.err


def steps(*points):
    """Piecewise-linear waveform through (time, value) corners, sampled every 1 ns."""
    corners, values = zip(*points)
    # round to 1 fs so that a grid point and a corner cannot fall a few ulp apart
    time = np.unique(np.round(np.concatenate((np.arange(0, corners[-1], 1e-9), corners)), 15))
    return time, np.interp(time, corners, values)


# Option values

@pytest.mark.parametrize("text, value", [
    ("4u", 4e-6), ("200n", 200e-9), ("1e-6", 1e-6), ("15m", 15e-3),
    ("200p", 200e-12), ("1meg", 1e6), ("1.0", 1.0), ("15mV", 15e-3), ("5us", 5e-6)])
def test_spice_numbers(text, value):
    assert measure.spice_number(text) == pytest.approx(value)


def test_bad_option_fails(tmp_path):
    time, vout = steps((0, 1.0), (10e-6, 1.0))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout)
    with pytest.raises(SystemExit) as raised:
        measure.main(["load_step", "--step", "five", "--file", str(path)])
    assert raised.value.code != 0


# steady

def test_steady(tmp_path, capsys):
    sample = np.arange(20000)
    time = sample * 0.5e-9
    # en starts high and drops before the real enable at 1 us
    en = np.where((time < 0.3e-6) | (time >= 1e-6), 1.2, 0.0)
    inside = (time >= 4.9e-6) & (time <= 7.1e-6)
    vout = np.where(inside, 1.0 + 2e-3 * np.sin(2 * math.pi * 50e6 * time), 0.8)
    fine = np.where(sample % 40 < 10, 1.2, 0.0)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en, fine=fine)

    code, figures, _ = run(capsys, path, "steady", "--window", "4u:6u")
    assert code == 0
    assert figures["vout_v"] == pytest.approx(1.0, abs=1e-5)
    assert figures["ripple_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["fine_pct"] == pytest.approx(25.0, abs=0.1)


# load_range

@pytest.mark.parametrize("levels", [(1.012, 0.980, 1.005), (0.980, 1.012, 1.005),
                                    (0.988, 1.020, 0.995), (1.020, 0.988, 0.995)])
def test_load_range_takes_the_worst_window(tmp_path, capsys, levels):
    first, second, third = levels
    time, vout = steps((0, 1.0), (3e-6, first), (4e-6, first), (5e-6, second),
                       (7e-6, second), (8e-6, third), (10e-6, third))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout)

    code, figures, _ = run(capsys, path, "load_range", "--windows", "3u:4u,5u:7u,8u:10u", "--target", "1.0")
    assert code == 0
    assert figures["vout_error_mv"] == pytest.approx(20.0)
    assert [figures[f"vout_mean_v_{number}"] for number in (1, 2, 3)] == pytest.approx(levels)


# Full-range steps in load_range

def full_range_wave(tmp_path, up_back, down_back):
    """0.1 mA level 1.000 V, dip of 300 mV at 3 us, 2 mA level 0.998 V, peak of 150 mV at 5 us,
    0.1 mA level 1.001 V; the start-up peaks at 1.080 V. Recoveries end at up_back and down_back
    after their steps."""
    time, vout = steps((0, 0.0), (0.2e-6, 0.0), (0.4e-6, 1.080), (0.6e-6, 1.0), (3e-6, 1.0), (3.02e-6, 0.700),
                       (3e-6 + up_back, 0.998 - 0.015), (3e-6 + up_back + 1e-9, 0.998), (5e-6, 0.998),
                       (5.02e-6, 1.148), (5e-6 + down_back, 1.001 + 0.015), (5e-6 + down_back + 1e-9, 1.001),
                       (8e-6, 1.001))
    en = np.where(time >= 0.2e-6, 1.2, 0.0)
    return write_wave(tmp_path / "wave.dat", time, vout=vout, en=en)


@pytest.mark.parametrize("up_back, down_back", [(0.5e-6, 0.3e-6), (0.3e-6, 0.5e-6)])
def test_full_range_steps(tmp_path, capsys, up_back, down_back):
    path = full_range_wave(tmp_path, up_back, down_back)
    code, figures, _ = run(capsys, path, "load_range", "--windows", "2u:3u,4u:5u,7u:8u", "--target", "1.0",
                           "--up", "3u", "--down", "5u")
    assert code == 0
    assert figures["full_undershoot_mv"] == pytest.approx(300.0, abs=0.01)
    assert figures["full_overshoot_mv"] == pytest.approx(150.0, abs=0.01)
    assert figures["full_recovery_us"] == pytest.approx(0.5, abs=0.002)
    assert figures["start_peak_mv"] == pytest.approx(80.0, abs=0.01)
    assert figures["full_rebound_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["full_redip_mv"] == pytest.approx(0.0, abs=0.01)


def test_full_range_rebound_and_dip(tmp_path, capsys):
    """A rebound to 1.038 V after the step to 2 mA (settled at 0.998 V) and a dip to 0.981 V after
    the release (settled at 1.001 V)."""
    time, vout = steps((0, 1.0), (3e-6, 1.0), (3.02e-6, 0.700), (3.3e-6, 1.038), (3.6e-6, 0.998), (5e-6, 0.998),
                       (5.02e-6, 1.148), (5.5e-6, 0.981), (6e-6, 1.001), (8e-6, 1.001))
    en = np.where(time >= 0.2e-6, 1.2, 0.0)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en)
    code, figures, _ = run(capsys, path, "load_range", "--windows", "2u:3u,4u:5u,7u:8u", "--target", "1.0",
                           "--up", "3u", "--down", "5u")
    assert code == 0
    assert figures["full_rebound_mv"] == pytest.approx(40.0, abs=0.01)
    assert figures["full_redip_mv"] == pytest.approx(20.0, abs=0.01)


def test_load_range_other_level_change(tmp_path, capsys):
    """After the release, a step from the 0.1 mA level (1.001 V) to a 1 mA level (0.999 V) that dips
    to 0.801 V and then rises to 1.059 V."""
    time, vout = steps((0, 1.0), (3e-6, 1.0), (3.02e-6, 0.700), (3.6e-6, 0.998), (5e-6, 0.998),
                       (5.02e-6, 1.148), (6e-6, 1.001), (8e-6, 1.001), (8.1e-6, 0.801), (8.3e-6, 1.059),
                       (8.6e-6, 0.999), (10e-6, 0.999))
    en = np.where(time >= 0.2e-6, 1.2, 0.0)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en)
    code, figures, _ = run(capsys, path, "load_range", "--windows", "2u:3u,4u:5u,7u:8u,9u:10u",
                           "--target", "1.0", "--up", "3u", "--down", "5u")
    assert code == 0
    assert figures["other_undershoot_mv"] == pytest.approx(200.0, abs=0.01)
    assert figures["other_rebound_mv"] == pytest.approx(60.0, abs=0.01)
    assert figures["full_redip_mv"] == pytest.approx(0.0, abs=0.01)


def test_full_range_needs_both_steps(tmp_path, capsys):
    path = full_range_wave(tmp_path, 0.5e-6, 0.3e-6)
    code, _, error = run(capsys, path, "load_range", "--windows", "2u:3u,4u:5u,7u:8u", "--target", "1.0",
                         "--up", "3u")
    assert code == 1
    assert "--up and then --down" in error


def test_full_range_not_back_before_the_window(tmp_path, capsys):
    path = full_range_wave(tmp_path, 1.5e-6, 0.3e-6)
    code, figures, error = run(capsys, path, "load_range", "--windows", "2u:3u,4u:5u,7u:8u", "--target", "1.0",
                               "--up", "3u", "--down", "5u")
    assert code == 0
    assert "full_recovery_us" not in figures
    assert "not back within the band" in error


def test_startup_peak(tmp_path, capsys):
    time, vout = steps((0, 0.0), (1e-6, 0.0), (1.3e-6, 1.046), (1.6e-6, 1.0), (4e-6, 1.0))
    en = np.where(time >= 1e-6, 1.2, 0.0)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en)
    code, figures, _ = run(capsys, path, "startup", "--target", "1.0", "--band", "15m", "--last", "1u")
    assert code == 0
    assert figures["peak_mv"] == pytest.approx(46.0, abs=0.01)


# Settling before a window

@pytest.mark.parametrize("settle, margin", [(2.0e-6, 1.0e-6), (2.5e-6, 0.5e-6)])
def test_settled_margin(settle, margin):
    time, vout = steps((0, 0.9), (settle, 0.9), (settle + 1e-9, 1.0), (5e-6, 1.0))
    assert measure.settled_margin(time, vout, 3e-6, 4e-6, 15e-3) == pytest.approx(margin, abs=1e-12)


def test_settled_margin_is_zero_for_a_window_that_opens_unsettled():
    time, vout = steps((0, 0.9), (3.5e-6, 0.9), (3.501e-6, 1.0), (5e-6, 1.0))
    assert measure.settled_margin(time, vout, 3e-6, 4.5e-6, 15e-3) == pytest.approx(0.0, abs=1e-12)


def test_settled_margin_of_a_signal_that_never_left_the_band():
    time, vout = steps((0, 1.0), (5e-6, 1.001))
    assert measure.settled_margin(time, vout, 3e-6, 4e-6, 15e-3) is None


@pytest.mark.parametrize("settles", [(2.0e-6, 4.8e-6), (2.8e-6, 4.0e-6)])
def test_load_range_margin_is_the_worst_window(tmp_path, capsys, settles):
    first, second = settles
    time, vout = steps((0, 0.9), (first, 0.9), (first + 1e-9, 1.0), (3.5e-6, 1.0), (3.501e-6, 0.9),
                       (second, 0.9), (second + 1e-9, 1.0), (7e-6, 1.0))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout)

    code, figures, _ = run(capsys, path, "load_range", "--windows", "3u:3.5u,5u:6u", "--target", "1.0")
    assert code == 0
    assert figures["settled_margin_us"] == pytest.approx(min(3e-6 - first, 5e-6 - second) * 1e6, abs=1e-6)


# load_step

def test_load_step(tmp_path, capsys):
    # 1.002 V before the step, 100 mV dip, back by 6 us, one late excursion at 8 us
    time, vout = steps((0, 1.002), (5e-6, 1.002), (5.1e-6, 0.902), (6e-6, 1.002),
                       (8e-6, 1.002), (8.05e-6, 1.030), (8.1e-6, 1.002), (10e-6, 1.002))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout)

    code, figures, _ = run(capsys, path, "load_step", "--step", "5u", "--band", "15m", "--before", "1u")
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(100.0, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(28.0, abs=1e-6)
    assert figures["recovery_us"] == pytest.approx(3.05 + 0.05 * 13 / 28, abs=1e-5)


@pytest.mark.parametrize("spike, ring", [(0.040, 0.010), (0.010, 0.040)])
def test_load_step_overshoot_follows_the_dip(tmp_path, capsys, spike, ring):
    # a spike at the step and a ring after the dip, each larger in turn
    time, vout = steps((0, 1.0), (5e-6, 1.0), (5.01e-6, 1.0 + spike), (5.02e-6, 1.0),
                       (5.2e-6, 0.85), (5.6e-6, 1.0 + ring), (6e-6, 1.0), (10e-6, 1.0))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout)

    code, figures, _ = run(capsys, path, "load_step")
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(150.0, abs=1e-6)
    assert figures["overshoot_mv"] == pytest.approx(1e3 * ring, abs=1e-6)


def test_load_step_not_recovered(tmp_path, capsys):
    time, vout = steps((0, 1.0), (5e-6, 1.0), (5.1e-6, 0.9), (10e-6, 0.95))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout)

    code, figures, errors = run(capsys, path, "load_step")
    assert code == 0
    assert figures["undershoot_mv"] == pytest.approx(100.0)
    assert "recovery_us" not in figures
    assert "recovery_us not measured" in errors


# psrr

def psrr_wave(path, vin_tone, vout_tone, main=None):
    """main: (start, stop) of a spell out of fine mode, else fine mode throughout."""
    random = np.random.default_rng(3)
    time = np.concatenate(([0.0], np.cumsum(random.uniform(0.2e-9, 2e-9, 9500))))
    time = time[time < 10.5e-6]
    phase = 2 * math.pi * 1e6 * time
    vin = 1.2 + vin_tone * np.sin(phase)
    vout = 1.0 + vout_tone * np.sin(phase - 0.7) + 0.5e-3 * np.sin(2 * math.pi * 50e6 * time)
    en = np.where(time < 0.2e-6, 0.0, 1.2)
    fine = np.where(time < 1e-6, 0.0, 1.2)
    if main is not None:
        grid = np.unique(np.concatenate((time, [main[0], main[0] + 1e-12, main[1], main[1] + 1e-12])))
        vin, vout, en = (np.interp(grid, time, values) for values in (vin, vout, en))
        time = grid
        fine = np.where((time > main[0]) & (time <= main[1]), 0.0, np.where(time < 1e-6, 0.0, 1.2))
    return write_wave(path, time, vin=vin, vout=vout, fine=fine, en=en)


def test_psrr(tmp_path, capsys):
    path = psrr_wave(tmp_path / "wave.dat", 30e-3, 3e-3)

    code, figures, _ = run(capsys, path, "psrr", "--fin", "1e6", "--start", "4u")
    assert code == 0
    assert figures["vin_tone_mv"] == pytest.approx(30.0, rel=0.01)
    assert figures["vout_tone_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["deviation_mv"] == pytest.approx(3.5, rel=0.02)
    assert figures["fine_pct"] == 100.0
    assert figures["main_ns"] == 0.0
    assert figures["fine_margin_us"] == pytest.approx(3.0, abs=0.01)


def test_psrr_window_at_the_end_of_the_record(tmp_path, capsys):
    # four periods at 1 MHz before the record's end near 10.5 us, or the least window at 10 MHz
    path = psrr_wave(tmp_path / "wave.dat", 30e-3, 3e-3, main=(5e-6, 5.3e-6))
    end = 1e6 * float(path.read_text().splitlines()[-1].split()[0])

    code, figures, _ = run(capsys, path, "psrr", "--fin", "1e6", "--periods", "4", "--least", "1u")
    assert code == 0
    assert figures["rejection_db"] == pytest.approx(20.0, abs=0.1)
    assert figures["main_ns"] == 0.0
    assert figures["fine_margin_us"] == pytest.approx(end - 4 - 5.3, abs=0.01)

    code, figures, _ = run(capsys, path, "psrr", "--fin", "1e7", "--periods", "4", "--least", "1u")
    assert code == 0
    assert figures["fine_margin_us"] == pytest.approx(end - 1 - 5.3, abs=0.01)


def test_psrr_record_shorter_than_its_window(tmp_path, capsys):
    path = psrr_wave(tmp_path / "wave.dat", 30e-3, 3e-3)
    assert run(capsys, path, "psrr", "--fin", "1e5", "--periods", "4")[0] == 1


def test_psrr_time_out_of_fine_mode(tmp_path, capsys):
    # 300 ns in main mode inside a window of 6 periods from 4 us
    path = psrr_wave(tmp_path / "wave.dat", 30e-3, 3e-3, main=(5e-6, 5.3e-6))

    code, figures, _ = run(capsys, path, "psrr", "--fin", "1e6", "--start", "4u")
    assert code == 0
    assert figures["main_ns"] == pytest.approx(300.0, abs=0.01)
    assert figures["fine_pct"] == pytest.approx(95.0, abs=0.01)


def test_psrr_gain_is_negative_rejection(tmp_path, capsys):
    path = psrr_wave(tmp_path / "wave.dat", 30e-3, 60e-3)
    assert run(capsys, path, "psrr")[1]["rejection_db"] == pytest.approx(-6.02, abs=0.1)

    # the same record with vin and vout swapped
    text = path.read_text().splitlines()
    text[0] = text[0].replace("vin", "tmp").replace("vout", "vin").replace("tmp", "vout")
    path.write_text("\n".join(text) + "\n")
    assert run(capsys, path, "psrr")[1]["rejection_db"] == pytest.approx(6.02, abs=0.1)


# startup

@pytest.mark.parametrize("final", [1.004, 0.996])
def test_startup(tmp_path, capsys, final):
    # false falling edge at 0.2 us, enable at 1 us, ramp, one late dip at 4 us
    time, vout = steps((0, 0.0), (1e-6, 0.0), (2e-6, 1.0), (4e-6, 1.0), (4.05e-6, 0.97),
                       (4.1e-6, 1.0), (8e-6, final), (10e-6, final))
    en = np.interp(time, [0, 0.2e-6, 0.201e-6, 0.999e-6, 1.001e-6], [1.2, 1.2, 0.0, 0.0, 1.2])
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en)

    code, figures, _ = run(capsys, path, "startup", "--target", "1.0", "--band", "15m", "--last", "1u")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(3.075, abs=1e-5)
    assert figures["settled_error_mv"] == pytest.approx(1e3 * (final - 1.0))


def test_startup_not_settled(tmp_path, capsys):
    time, vout = steps((0, 0.0), (1e-6, 0.0), (10e-6, 0.9))
    en = np.where(time >= 1e-6, 1.2, 0.0)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en)

    code, figures, errors = run(capsys, path, "startup")
    assert code == 0
    assert "settle_us" not in figures and "settle_us not measured" in errors
    assert "settled_error_mv" in figures


# late_reference

def late_reference_wave(path, vref_points=None, en_rise=0.5e-6):
    """A 30 mV drift before the reference, which arrives at 1.505 us, a 80 mV peak and one late
    20 mV excursion at 3 us. A 200 mV spike before EN must not count."""
    time, vout = steps((0, 0.0), (0.2e-6, 0.0), (0.21e-6, 0.2), (0.22e-6, 0.0), (1e-6, 0.03),
                       (1.4e-6, 0.0), (1.5e-6, 0.0), (1.9e-6, 1.08), (2.3e-6, 1.0), (3e-6, 1.0),
                       (3.025e-6, 1.02), (3.05e-6, 1.0), (5e-6, 1.0))
    corners, values = zip(*(vref_points or [(0, 0.0), (1.5e-6, 0.0), (1.51e-6, 0.6), (5e-6, 0.6)]))
    vref = np.interp(time, corners, values)
    en = np.where(time >= en_rise, 1.2, 0.0)
    return write_wave(path, time, vout=vout, en=en, vref=vref)


def test_late_reference(tmp_path, capsys):
    path = late_reference_wave(tmp_path / "wave.dat")

    code, figures, _ = run(capsys, path, "late_reference", "--level", "0.3", "--target", "1.0", "--band", "15m")
    assert code == 0
    assert figures["off_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["settle_us"] == pytest.approx(3.03125 - 1.505, abs=1e-5)
    assert figures["peak_mv"] == pytest.approx(80.0, abs=1e-6)


def test_late_reference_arrival_level(tmp_path, capsys):
    # a slower reference edge, 0 to 0.6 V in 100 ns, crosses 0.3 V at 1.55 us and 0.45 V at 1.575 us
    path = late_reference_wave(tmp_path / "wave.dat", [(0, 0.0), (1.5e-6, 0.0), (1.6e-6, 0.6), (5e-6, 0.6)])

    assert run(capsys, path, "late_reference")[1]["settle_us"] == pytest.approx(3.03125 - 1.55, abs=1e-5)
    assert run(capsys, path, "late_reference", "--level", "0.45")[1]["settle_us"] == pytest.approx(3.03125 - 1.575, abs=1e-5)


def test_late_reference_not_settled(tmp_path, capsys):
    time, vout = steps((0, 0.0), (1.5e-6, 0.0), (2e-6, 1.0), (4e-6, 1.0), (5e-6, 1.03))
    vref = np.where(time >= 1.5e-6, 0.6, 0.0)
    en = np.where(time >= 0.5e-6, 1.2, 0.0)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en, vref=vref)

    code, figures, errors = run(capsys, path, "late_reference")
    assert code == 0
    assert "settle_us" not in figures and "settle_us not measured" in errors
    assert figures["peak_mv"] == pytest.approx(30.0, abs=1e-6)


@pytest.mark.parametrize("case, vref_points, en_rise", [
    ("reference from the start", [(0, 0.6), (5e-6, 0.6)], 0.5e-6),
    ("reference never arrives", [(0, 0.0), (5e-6, 0.2)], 0.5e-6),
    ("reference before EN", None, 2e-6),
])
def test_late_reference_bad_order(tmp_path, capsys, case, vref_points, en_rise):
    path = late_reference_wave(tmp_path / "wave.dat", vref_points, en_rise)

    code, figures, errors = run(capsys, path, "late_reference")
    assert code != 0
    assert figures == {}
    assert "vref" in errors


def test_late_reference_needs_vref(tmp_path, capsys):
    time, vout = steps((0, 0.0), (5e-6, 1.0))
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=np.full_like(time, 1.2))

    code, figures, errors = run(capsys, path, "late_reference")
    assert code != 0
    assert figures == {}
    assert "missing column vref" in errors


@pytest.mark.parametrize("text", [
    None,
    "",
    "time vout en vref\n0 0 0 0\n1e-6 1.0x 1.2 0.6\n2e-6 1 1.2 0.6\n",
    "time vout en vref\n0 0 0 0\n1e-6 nan 1.2 0.6\n2e-6 1 1.2 0.6\n",
    "time vout en vref\n0 0 0 0\n1e-6 1 1.2\n2e-6 1 1.2 0.6\n",
], ids=["missing file", "empty", "not a number", "nan", "short row"])
def test_late_reference_garbled(tmp_path, capsys, text):
    if text is not None:
        (tmp_path / "wave.dat").write_text(text)

    code, figures, errors = run(capsys, tmp_path / "wave.dat", "late_reference")
    assert code != 0
    assert figures == {}
    assert "wave.dat" in errors


# quiescent

@pytest.mark.parametrize("static", [0.0, 12e-6])
def test_quiescent_removes_the_output_charge(tmp_path, capsys, static):
    # vout rises 0.1 V over the window, so 200 pF takes 10 uA
    time, vout = steps((0, 0.0), (1e-6, 0.0), (5e-6, 0.9), (7e-6, 1.0), (10e-6, 1.0))
    en = np.where(time >= 1e-6, 1.2, 0.0)
    iload = np.full_like(time, 1e-3)
    ivin = iload + 200e-12 * np.gradient(vout, time) + static / 3
    ivdda = np.full_like(time, 2 * static / 3)
    path = write_wave(tmp_path / "wave.dat", time, vout=vout, en=en, ivin=ivin, ivdda=ivdda, iload=iload)

    code, figures, _ = run(capsys, path, "quiescent", "--window", "4u:6u", "--cout", "200p")
    assert code == 0
    assert figures["analog_iq_ua"] == pytest.approx(1e6 * static, abs=0.1)


# load_train

def train_wave(path, answer_at=None, gap=None):
    """A settled 0.1 mA level, a step up at 2 us whose dip passes 0.8 V at about 2.013 us, and a
    coarse cell of 8 units that the update 20 ns later hands to the main array, optionally with a
    gap in the drive at the capture edge between them."""
    time, vout = steps((0, 0.0), (0.5e-6, 1.0), (2.0e-6, 1.0), (2.02e-6, 0.7), (2.2e-6, 1.0), (3.0e-6, 1.0))
    high = 1.2
    en = np.where(time >= 0.2e-6, high, 0.0)
    coarse = np.zeros_like(time)
    main = np.full_like(time, 2 * high)
    if answer_at is not None:
        update = answer_at + 20e-9
        coarse[(time >= answer_at) & (time < update)] = 8 * high
        main[time >= update] = 10 * high
        if gap is not None:
            coarse[(time >= answer_at + 7e-9) & (time < answer_at + 7e-9 + gap)] = 0.0
    return write_wave(path, time, vout=vout, en=en, coarse=coarse, main=main)


TRAIN = ["load_train", "--level", "1.5u:1.99u", "--changes", "2u,2.4u", "--final", "2.6u:2.9u"]


def test_load_train_answer_and_handover(tmp_path, capsys):
    path = train_wave(tmp_path / "wave.dat", answer_at=2.025e-6)
    code, figures, _ = run(capsys, path, *TRAIN)
    assert code == 0
    assert figures["answered_steps"] == 1
    assert figures["answer_ns"] == pytest.approx(11.3, abs=1.5)
    assert figures["handover_drop_units"] == pytest.approx(0.0, abs=1e-9)
    assert figures["train_undershoot_mv"] == pytest.approx(300, abs=2)


def test_load_train_gap_at_the_capture_edge(tmp_path, capsys):
    path = train_wave(tmp_path / "wave.dat", answer_at=2.025e-6, gap=2e-9)
    code, figures, _ = run(capsys, path, *TRAIN)
    assert code == 0
    assert figures["handover_drop_units"] == pytest.approx(8.0, abs=0.01)


def test_load_train_step_never_answered(tmp_path, capsys):
    path = train_wave(tmp_path / "wave.dat")
    code, figures, err = run(capsys, path, *TRAIN)
    assert "answer_ns" not in figures
    assert "no coarse cell turned on" in err


def test_load_train_needs_its_windows_around_the_train(tmp_path, capsys):
    path = train_wave(tmp_path / "wave.dat", answer_at=2.025e-6)
    code, _, err = run(capsys, path, "load_train", "--level", "1.5u:2.1u", "--changes", "2u,2.4u",
                       "--final", "2.6u:2.9u")
    assert code == 1
    assert "level window" in err


# bad input through the command line

GOOD = "time vout en\n0 0 0\n1e-6 1 1.2\n2e-6 1 1.2\n"

BAD = {
    "missing file": None,
    "empty": "",
    "blank lines": "\n\n",
    "no header": "0 0 0\n1e-6 1 1.2\n2e-6 1 1.2\n",
    "header only": "time vout en\n",
    "one row": "time vout en\n0 0 0\n",
    "missing column": "time vout\n0 0\n1e-6 1\n2e-6 1\n",
    "short row": "time vout en\n0 0 0\n1e-6 1\n2e-6 1 1.2\n",
    "not a number": "time vout en\n0 0 0\n1e-6 1.0x 1.2\n2e-6 1 1.2\n",
    "nan": "time vout en\n0 0 0\n1e-6 nan 1.2\n2e-6 1 1.2\n",
    "repeated time": "time vout en\n0 0 0\n1e-6 1 1.2\n1e-6 1 1.2\n2e-6 1 1.2\n",
    "time going back": "time vout en\n0 0 0\n1e-6 1 1.2\n0.5e-6 1 1.2\n2e-6 1 1.2\n",
    "en never rises": "time vout en\n0 0 1.2\n1e-6 1 0\n2e-6 1 0\n",
}


def start_cli(directory, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.Popen([sys.executable, str(TOOLS / "measure.py"), *arguments], env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(process):
    output, errors = process.communicate(timeout=60)
    return process.returncode, output, errors


def test_cli_reads_signoff_dir(tmp_path):
    (tmp_path / "wave.dat").write_text(GOOD)
    code, output, errors = finish(start_cli(tmp_path, "startup", "--last", "1u"))
    assert code == 0, errors
    assert "settled_error_mv = 0\n" in output


@pytest.fixture(scope="module")
def bad_runs(tmp_path_factory):
    # Start every case at once, because each run spends most of its time importing numpy.
    processes = {}
    for number, (case, text) in enumerate(BAD.items()):
        folder = tmp_path_factory.mktemp(f"bad{number}")
        if text is not None:
            (folder / "wave.dat").write_text(text)
        processes[case] = start_cli(folder, "startup")
    return {case: finish(process) for case, process in processes.items()}


@pytest.mark.parametrize("case", BAD)
def test_cli_bad_input(bad_runs, case):
    code, output, errors = bad_runs[case]
    assert code != 0
    assert output == ""
    assert "wave.dat" in errors
