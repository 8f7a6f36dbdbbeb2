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
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "cases" / "late_decision.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    assert decision_path.main([str(tmp_path / "rtl" / "controller.sv")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["up_loads"]) > 1
    assert int(figures["up_logic_loads"]) >= 1


def test_missing_source_fails(tmp_path, capsys):
    assert decision_path.main([str(tmp_path / "absent.sv")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "controller.sv"
    source.write_text("module controller(input logic up; endmodule\n")
    with pytest.raises(decision_path.SynthesisError):
        decision_path.loads_of(source)
