import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import icarus  # noqa: E402


def write(folder, text):
    source = folder / "tiny.sv"
    source.write_text(text)
    return source


def test_finished_bench_returns_its_output(tmp_path):
    source = write(tmp_path, 'module tiny; initial begin $display("value = %0d", 7); $finish; end endmodule\n')
    assert "value = 7" in icarus.run("tiny", [source]).splitlines()


def test_bench_without_finish_fails(tmp_path):
    source = write(tmp_path, 'module tiny; initial $display("value = 7"); endmodule\n')
    with pytest.raises(icarus.SimulationError, match="did not run to its end"):
        icarus.run("tiny", [source])


def test_runtime_error_fails(tmp_path):
    source = write(tmp_path, 'module tiny; initial begin $error("stuck"); $finish; end endmodule\n')
    with pytest.raises(icarus.SimulationError, match="did not run to its end"):
        icarus.run("tiny", [source])


def test_compile_error_fails(tmp_path):
    source = write(tmp_path, "module tiny(; endmodule\n")
    with pytest.raises(icarus.SimulationError, match="iverilog failed"):
        icarus.run("tiny", [source])


def test_missing_source_fails(tmp_path):
    source = write(tmp_path, "module tiny; initial $finish; endmodule\n")
    with pytest.raises(icarus.SimulationError, match="does not exist"):
        icarus.run("tiny", [source, tmp_path / "absent.sv"])
