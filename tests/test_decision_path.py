import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import decision_path  # noqa: E402


def test_up_drives_one_flop():
    loads = decision_path.loads_of(ROOT / "rtl" / "controller.sv")
    assert len(loads) == 1, loads
    assert decision_path.is_flop(loads[0][1]), loads


def test_planted_second_path_is_caught(tmp_path, capsys):
    figures = figures_of(tmp_path, capsys, "late_decision.patch")
    assert figures["up_loads"] > 1
    assert figures["up_logic_loads"] >= 1


def figures_of(tmp_path, capsys, patch_name):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "cases" / patch_name
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert decision_path.main([str(tmp_path / "rtl" / "controller.sv")]) == 0
    return {name: int(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_enable_reaches_two_flops_in_turn(capsys):
    assert decision_path.main([str(ROOT / "rtl" / "controller.sv")]) == 0
    figures = {name: int(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures == {"up_loads": 1, "up_logic_loads": 0, "low_loads": 1, "low_logic_loads": 0,
                       "high_loads": 1, "high_logic_loads": 0, "en_loads": 1, "en_logic_loads": 0,
                       "en_sample_loads": 1, "en_sample_logic_loads": 0,
                       "low_b_registers": 0, "low_b_outputs": 35, "high_b_registers": 0, "high_b_outputs": 35,
                       "rising_to_outputs": 0}


def test_planted_unsynchronised_enable_is_caught(tmp_path, capsys):
    figures = figures_of(tmp_path, capsys, "enable_unsynchronised.patch")
    assert figures["en_loads"] == 1
    assert figures["en_sample_loads"] > 1
    assert figures["en_sample_logic_loads"] >= 1


def test_missing_source_fails(tmp_path, capsys):
    assert decision_path.main([str(tmp_path / "absent.sv")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "controller.sv"
    source.write_text("module controller(input logic up; endmodule\n")
    with pytest.raises(decision_path.SynthesisError):
        decision_path.loads_of(source)


def test_planted_capture_flop_on_the_direct_path_is_caught(tmp_path, capsys):
    figures = figures_of(tmp_path, capsys, "window_direct_capture.patch")
    # the three coarse cells and the 32 units, which the high window's path still gates
    assert figures["rising_to_outputs"] == 35
    assert figures["low_b_outputs"] == 0


def test_planted_latch_to_state_is_caught(tmp_path, capsys):
    figures = figures_of(tmp_path, capsys, "window_latch_to_state.patch")
    assert figures["low_b_registers"] > 0
    assert figures["high_b_registers"] == 0
    assert figures["rising_to_outputs"] == 0


def test_flop_polarity_of_each_yosys_type():
    assert decision_path.clock_polarity("$_DFF_P_") == "P"
    assert decision_path.clock_polarity("$_DFF_N_") == "N"
    assert decision_path.clock_polarity("$_SDFFE_PN0P_") == "P"
    assert decision_path.clock_polarity("$_DFFE_NP_") == "N"
    with pytest.raises(decision_path.SynthesisError):
        decision_path.clock_polarity("$_DFF_")


def test_cone_stops_at_flops_and_follows_logic():
    # a -> AND -> n -> flop_p (rising) -> q -> OR -> y (output); b -> flop_n (falling) -> y2
    module = {
        "ports": {"y": {"direction": "output", "bits": [10]}, "y2": {"direction": "output", "bits": [11]}},
        "cells": {
            "and": {"type": "$_AND_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                    "connections": {"A": [2], "B": [3], "Y": [4]}},
            "flop_p": {"type": "$_DFF_P_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
                       "connections": {"C": [1], "D": [4], "Q": [5]}},
            "or": {"type": "$_OR_", "port_directions": {"A": "input", "B": "input", "Y": "output"},
                   "connections": {"A": [5], "B": [3], "Y": [10]}},
            "flop_n": {"type": "$_DFF_N_", "port_directions": {"C": "input", "D": "input", "Q": "output"},
                       "connections": {"C": [1], "D": [3], "Q": [11]}},
        },
    }
    flops, reached = decision_path.cone(module, {2})
    assert flops == {"flop_p"} and 10 not in reached
    flops, reached = decision_path.cone(module, {3})
    assert flops == {"flop_p", "flop_n"} and 10 in reached
    assert decision_path.rising_to_outputs(module) == {10}
