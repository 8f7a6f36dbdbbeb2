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
                       "en_sample_loads": 1, "en_sample_logic_loads": 0}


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
