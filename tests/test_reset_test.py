import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import reset_test  # noqa: E402


def test_shipped_controller_has_no_unknown_output():
    figures = reset_test.simulate(ROOT / "rtl" / "controller.sv")
    assert figures["unknown_outputs"] == 0
    assert figures["cycles_checked"] > 1000


def test_register_left_out_of_reset_is_counted(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "cases" / "reset_missing_delta_sigma.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = reset_test.simulate(tmp_path / "rtl" / "controller.sv")
    assert figures["unknown_outputs"] > 0


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset_test.SimulationError):
        reset_test.simulate(tmp_path / "absent.sv")


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "controller.sv"
    source.write_text("module controller(; endmodule\n")
    with pytest.raises(reset_test.SimulationError):
        reset_test.simulate(source)
