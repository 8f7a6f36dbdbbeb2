import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import reset_test  # noqa: E402

HEADER = """$timescale 1ps $end
$scope module reset_test $end
$scope module dut $end
$var wire 1 ! clk $end
$var reg 4 " code [3:0] $end
$var reg 2 # step [1:0] $end
$var parameter 32 $ UNIT $end
$upscope $end
$upscope $end
$enddefinitions $end
"""


def patched_controller(folder, name):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    patch = ROOT / "tests" / "cases" / name
    result = subprocess.run(["patch", "-p1", "-d", str(folder), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "rtl" / "controller.sv"


def write_dump(folder, body):
    path = folder / "dump.vcd"
    path.write_text(HEADER + body)
    return path


def test_shipped_controller_has_no_unknown_output_or_state():
    figures, unknown = reset_test.simulate(ROOT / "rtl" / "controller.sv")
    assert figures["unknown_outputs"] == 0
    assert figures["unknown_state"] == 0 and unknown == []
    assert figures["cycles_checked"] > 1000
    assert figures["variables_checked"] > 30


def test_register_left_out_of_reset_is_counted(tmp_path):
    figures, unknown = reset_test.simulate(patched_controller(tmp_path, "reset_missing_delta_sigma.patch"))
    assert figures["unknown_outputs"] > 0
    assert "reset_test.dut.delta_sigma" in unknown


def test_unit_count_left_out_of_reset_is_counted(tmp_path):
    figures, unknown = reset_test.simulate(patched_controller(tmp_path, "reset_missing_shown_units.patch"))
    assert figures["unknown_state"] > 0
    assert "reset_test.dut.shown_units" in unknown


# VCD reading
def test_unknown_bits_at_any_time_are_counted(tmp_path):
    dump = write_dump(tmp_path, "#90\n$dumpvars\n0!\nb0000 \"\nb01 #\nb1100 $\n$end\n#100\n1!\nb0x10 \"\n#110\nb0010 \"\nbz1 #\n")
    names, unknown = reset_test.unknown_variables(dump)
    assert names == ["reset_test.dut.clk", "reset_test.dut.code", "reset_test.dut.step"]
    assert unknown == ["reset_test.dut.code", "reset_test.dut.step"]


def test_unknown_first_value_is_counted(tmp_path):
    dump = write_dump(tmp_path, "#90\n$dumpvars\nx!\nb0000 \"\nb01 #\n$end\n#100\n1!\n")
    assert reset_test.unknown_variables(dump)[1] == ["reset_test.dut.clk"]


def test_known_dump_has_no_unknown_variable(tmp_path):
    dump = write_dump(tmp_path, "$comment parameters $end\n$dumpall\nbx $\n$end\n#90\n$dumpvars\n0!\nb0000 \"\nb01 #\n$end\n#100\n1!\n")
    assert reset_test.unknown_variables(dump)[1] == []


@pytest.mark.parametrize("body", [
    "#90\n$dumpvars\n0!\nb0000 \"\n$end\n#100\n1!\n",
    "#90\n$dumpvars\n0!\nb0000 \"\nb01 #\n$end\n",
    "#90\n$dumpvars\n0!\nb0000 \"\nb01 #\n$end\n#100\n1%\n",
    "#90\n$dumpvars\n0!\nb0000 \"\nb01 #\n$end\n#100\nq!\n",
    "#90\n$dumpvars\n0!\nb0000 \"\nb01\n",
])
def test_garbled_dump_fails(tmp_path, body):
    with pytest.raises(reset_test.SimulationError):
        reset_test.unknown_variables(write_dump(tmp_path, body))


def test_dump_without_definitions_fails(tmp_path):
    path = tmp_path / "dump.vcd"
    path.write_text("#90\n$dumpvars\n0!\n$end\n#100\n1!\n")
    with pytest.raises(reset_test.SimulationError):
        reset_test.unknown_variables(path)


def test_missing_dump_fails(tmp_path):
    with pytest.raises(reset_test.SimulationError):
        reset_test.unknown_variables(tmp_path / "absent.vcd")


def test_missing_source_fails(tmp_path):
    with pytest.raises(reset_test.SimulationError):
        reset_test.simulate(tmp_path / "absent.sv")


def test_garbled_source_fails(tmp_path):
    source = tmp_path / "controller.sv"
    source.write_text("module controller(; endmodule\n")
    with pytest.raises(reset_test.SimulationError):
        reset_test.simulate(source)
