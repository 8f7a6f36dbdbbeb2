import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import characterise  # noqa: E402
from characterise import CharacteriseError  # noqa: E402


def triode_grid(beta, threshold, vdd=1.2):
    vin, vout = np.meshgrid([vdd - 0.03, vdd, vdd + 0.03], np.arange(0.85, 1.0501, 0.025), indexing="ij")
    return vin.ravel(), vout.ravel(), characterise.triode_current(beta, threshold, vin.ravel(), vout.ravel())


# Triode fit

@pytest.mark.parametrize("beta, threshold, vdd", [(1.8e-3, 0.52, 1.2), (2.2e-3, 0.58, 1.1), (1.2e-3, 0.35, 1.3)])
def test_triode_fit_recovers_beta_and_threshold(beta, threshold, vdd):
    vin, vout, current = triode_grid(beta, threshold, vdd)
    found_beta, found_threshold, error = characterise.fit_triode(vin, vout, current)
    assert found_beta == pytest.approx(beta, rel=0.01)
    assert found_threshold == pytest.approx(threshold, rel=0.01)
    assert error < 0.01


def test_triode_fit_with_saturated_points():
    vin, vout, _ = triode_grid(1.5e-3, 0.45)
    vout = vout - 0.5
    current = characterise.triode_current(1.5e-3, 0.45, vin, vout)
    assert np.any(vin - vout > vin - 0.45)
    beta, threshold, _ = characterise.fit_triode(vin, vout, current)
    assert beta == pytest.approx(1.5e-3, rel=0.01)
    assert threshold == pytest.approx(0.45, rel=0.01)


def test_triode_fit_error_is_the_worst_point_in_either_order():
    vin, vout, current = triode_grid(1.8e-3, 0.52)
    current = current * (1 + 0.02 * np.sin(np.arange(len(current))))
    forward = characterise.fit_triode(vin, vout, current)
    backward = characterise.fit_triode(vin[::-1], vout[::-1], current[::-1])
    assert backward == pytest.approx(forward, rel=1e-6)
    beta, threshold, error = forward
    fitted = characterise.triode_current(beta, threshold, vin, vout)
    assert error == pytest.approx(100 * np.max(np.abs(fitted / current - 1)), rel=1e-9)
    assert 0.5 < error < 5


@pytest.mark.parametrize("spoil", [np.nan, 0.0, -1e-6])
def test_triode_fit_refuses_bad_currents(spoil):
    vin, vout, current = triode_grid(1.8e-3, 0.52)
    current[4] = spoil
    with pytest.raises(CharacteriseError):
        characterise.fit_triode(vin, vout, current)


# Decision fit

def test_decision_fit_recovers_the_curve():
    magnitudes = np.array([0.1e-3, 1e-3, 10e-3, 100e-3])
    times = 2.4 + 0.19 * np.log(1e-3 / magnitudes)
    t0, tau, error = characterise.fit_decision(magnitudes, times)
    assert t0 == pytest.approx(2.4, abs=1e-9)
    assert tau == pytest.approx(0.19, abs=1e-9)
    assert error < 1e-9


def test_decision_means_average_both_signs_in_any_order():
    points = []
    for magnitude in (0.1e-3, 1e-3, 10e-3, 100e-3):
        time = 2.4 + 0.19 * np.log(1e-3 / magnitude)
        points += [(magnitude, time - 0.05), (-magnitude, time + 0.05)]
    for ordered in (points, points[::-1]):
        magnitudes, means = characterise.decision_means(ordered)
        assert list(magnitudes) == [0.1e-3, 1e-3, 10e-3, 100e-3]
        assert characterise.fit_decision(magnitudes, means) == pytest.approx((2.4, 0.19, 0.0), abs=1e-9)


def test_decision_fit_worst_residual_in_either_order():
    magnitudes = np.array([0.1e-3, 1e-3, 10e-3, 100e-3])
    times = 2.4 + 0.19 * np.log(1e-3 / magnitudes) + np.array([0.01, -0.03, 0.02, 0.0])
    forward = characterise.fit_decision(magnitudes, times)
    backward = characterise.fit_decision(magnitudes[::-1], times[::-1])
    assert backward == pytest.approx(forward, rel=1e-9)
    logs = np.log(1e-3 / magnitudes)
    residuals = times - (forward[0] + forward[1] * logs)
    assert forward[2] == pytest.approx(np.max(np.abs(residuals)))


def test_decision_needs_both_signs():
    with pytest.raises(CharacteriseError, match="lacks one sign"):
        characterise.decision_means([(1e-3, 2.4), (-1e-3, 2.5), (10e-3, 2.0)])


def test_decision_fit_needs_three_magnitudes():
    with pytest.raises(CharacteriseError):
        characterise.fit_decision([1e-3, 10e-3], [2.4, 2.0])


# Threshold from the up and down ramp

def comparator_ramp(threshold, hysteresis, span=12e-3, rise_time=2.4e-6, start=200e-9, vdd=1.2):
    """VOUT ramp and a clocked latch output with 100 ps edges, 'up' low above the threshold."""
    time = np.arange(round((start + 2 * rise_time) / 0.1e-9)) * 0.1e-9
    vout = np.interp(time, [0, start, start + rise_time, start + 2 * rise_time],
                     [1 - span, 1 - span, 1 + span, 1 - span])

    # clock edges every 200 samples from 5 ns, decisions 2 ns later
    q = np.empty_like(time)
    state = target = 1.0
    for index in range(len(time)):
        if index % 200 == 50:
            high = vout[index] > threshold + (hysteresis / 2 if state else -hysteresis / 2)
            target = 0.0 if high else 1.0
        if index % 200 == 70:
            state = target
        q[index] = state
    q = np.convolve(q, np.ones(3) / 3, mode="same")
    q[0], q[-1] = 1.0, 1.0
    return time, vout, q * vdd


def test_ramp_threshold_and_hysteresis():
    time, vout, q = comparator_ramp(1.0004, 0.6e-3)
    up, down = characterise.ramp_thresholds(time, vout, q, 0.6, 200e-9, 2.6e-6)
    assert (up + down) / 2 == pytest.approx(1.0004, abs=0.2e-3)
    assert up - down == pytest.approx(0.6e-3, abs=0.4e-3)
    assert up > 1.0004 > down


def test_ramp_threshold_outside_the_span_fails():
    time, vout, q = comparator_ramp(1.02, 0.0)
    with pytest.raises(CharacteriseError, match="does not fall"):
        characterise.ramp_thresholds(time, vout, q, 0.6, 200e-9, 2.6e-6)


def test_ramp_threshold_needs_the_changes_on_either_side_of_the_turn():
    time, vout, q = comparator_ramp(1.0, 0.0)
    with pytest.raises(CharacteriseError, match="turn"):
        characterise.ramp_thresholds(time, vout, q, 0.6, 200e-9, 1.0e-6)


# ngspice output

def test_figures_are_read():
    text = "Note: something\nunit_a = 2.10842E-04\n  cell_a = 2.6355e-05\nx = 3\n"
    assert characterise.read_figures(text, ("unit_a", "cell_a")) == {"unit_a": 2.10842e-4, "cell_a": 2.6355e-5}


@pytest.mark.parametrize("text, message", [
    ("unit_a = 1e-4\n", "no value for cell_a"),
    ("unit_a = 1e-4\ncell_a = nan\n", "not finite"),
    ("unit_a = 1e-4\ncell_a = -inf\n", "not finite"),
    ("unit_a = 1e-4\ncell_a = $&cell_a\n", "not a number"),
    ("unit_a = 1e-4\ncell_a = 1.2.3\n", "not a number"),
    ("unit_a = 1e-4\nunit_a = 1e-4\ncell_a = 1e-5\n", "twice"),
    ("", "no value"),
])
def test_bad_figures_fail(text, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_figures(text, ("unit_a", "cell_a"))


def test_table_is_read(tmp_path):
    path = tmp_path / "iv.dat"
    path.write_text(" v-sweep v(vin) i(vout)\n 0.85 1.2 3e-4\n 0.875 1.2 2.9e-4\n")
    table = characterise.read_table(path, ("v(vin)", "i(vout)"))
    assert list(table["i(vout)"]) == [3e-4, 2.9e-4]


@pytest.mark.parametrize("text, message", [
    (" v-sweep v(vin)\n 0.85 1.2\n", "missing column"),
    (" v-sweep v(vin) i(vout)\n 0.85 1.2 nan\n", "not finite"),
    (" v-sweep v(vin) i(vout)\n 0.85 1.2\n", "fields"),
    (" v-sweep v(vin) i(vout)\n 0.85 1.2 abc\n", "not a number"),
    (" v-sweep v(vin) i(vout)\n", "no data"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "iv.dat"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_table(path, ("v(vin)", "i(vout)"))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_wave(tmp_path / "clock.dat", ("v(clk_cmp)",))


def test_nan_in_wave_fails(tmp_path):
    path = tmp_path / "clock.dat"
    path.write_text(" time v(clk_cmp)\n 0 0\n 1e-9 nan\n 2e-9 1.2\n")
    with pytest.raises(CharacteriseError, match="not finite"):
        characterise.read_wave(path, ("v(clk_cmp)",))


def test_missing_crossing_fails():
    data = {"time": np.array([0, 1e-9, 2e-9]), "v(q)": np.array([0, 0.1, 0.2])}
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.crossing(data, "v(q)", 0.6, 0, 2e-9)


# Clock load from the top level

def test_clock_load_is_parsed():
    text = "* top\nXclock clk en clk_cmp clk_ctrl vdda vddd vss clock_buffer\nCclock clk_ctrl vss 300f\n"
    assert characterise.clock_load(text) == pytest.approx(300e-15)
    assert characterise.clock_load("cclock clk_ctrl vss 0.05p ; estimate\n") == pytest.approx(50e-15)
    assert characterise.clock_load((MODEL.parent / "ip" / "pavdo.sp").read_text()) > 0


@pytest.mark.parametrize("text", ["Cup up vss 3f\n", "Cclock clk_ctrl vss big\n", "* Cclock clk_ctrl vss 300f\n"])
def test_clock_load_missing_or_garbled_fails(text):
    with pytest.raises(CharacteriseError, match="Cclock"):
        characterise.clock_load(text)


# Runs, with a stand-in for ngspice

def fake_ngspice(folder, script):
    folder.mkdir(exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: unknown subckt: x1 unit_switch'\n", "Error: unknown subckt"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "Timestep too small"),
    ("echo 'Note: Transient op started'\necho 'Note: Transient op finished successfully'\n", "Transient op"),
    ("exit 1\n", "exited with 1"),
    ("echo fine\n", "wrote no out.dat"),
])
def test_failed_simulation_fails(tmp_path, monkeypatch, script, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", script))
    runner = characterise.Runner(tmp_path)
    with pytest.raises(CharacteriseError, match=message):
        runner.run("deck", "title\n.end\n", ["out.dat"])


def test_stale_output_is_removed(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo fine\n"))
    (tmp_path / "out.dat").write_text("left from an earlier run\n")
    with pytest.raises(CharacteriseError, match="wrote no out.dat"):
        characterise.Runner(tmp_path).run("deck", "title\n.end\n", ["out.dat"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CharacteriseError, match="cannot start ngspice"):
        characterise.Runner(tmp_path).run("deck", "title\n.end\n")


def test_main_exits_nonzero_when_a_deck_fails(tmp_path, monkeypatch, capsys):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'Error: no such model'\n"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "parameters.txt").write_text("supply_v = 1.2\n")
    assert characterise.main(["--out", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such model" in captured.err
    assert not (tmp_path / "out" / "parameters.txt").exists()


def test_main_without_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main(["--out", str(tmp_path)]) == 1
    assert "not set" in capsys.readouterr().err
