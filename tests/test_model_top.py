"""The model as an integrator instantiates it, in Icarus."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/pavdo_model.sv", ROOT / "model/pavdo_analog.sv", ROOT / "rtl/controller.sv"]


def run(tmp_path, top):
    image = tmp_path / "top.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(top), *map(str, SOURCES)],
                   check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return result.returncode, result.stdout


def test_regulates_at_both_loads(tmp_path):
    code, output = run(tmp_path, ROOT / "tests/cases/pavdo_model_top.sv")
    assert code == 0
    figures = dict(re.findall(r"(\w+) = (\S+)", output))
    assert set(figures) == {"vout_1ma", "fine_1ma", "vout_2ma", "fine_2ma"}
    assert abs(float(figures["vout_1ma"]) - 1.0) < 0.010
    assert abs(float(figures["vout_2ma"]) - 1.0) < 0.010
    assert figures["fine_1ma"] == figures["fine_2ma"] == "1"


def test_unknown_corner_stops(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text((ROOT / "tests/cases/pavdo_model_top.sv").read_text().replace('"ss_hot"', '"nocorner"'))
    code, output = run(tmp_path, top)
    assert "unknown corner nocorner" in output
    assert "vout_1ma" not in output


def test_missing_parameter_file_stops(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text((ROOT / "tests/cases/pavdo_model_top.sv").read_text()
                   .replace('.CORNER("ss_hot")', f'.CORNER("ss_hot"), .PARAMETERS("{tmp_path}/none.txt")'))
    code, output = run(tmp_path, top)
    assert "cannot open" in output
    assert "vout_1ma" not in output
