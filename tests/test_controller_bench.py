"""Cases of the controller bench against planted slips of the window state."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import controller_bench  # noqa: E402
import icarus  # noqa: E402
from test_reset_test import patched_controller  # noqa: E402


def run_case(source, name):
    output = icarus.run("controller_bench", [source, *controller_bench.SOURCES], [f"+case={name}"])
    return controller_bench.read_run(output)


def test_start_is_disarmed():
    failed, _, figures = run_case(ROOT / "rtl" / "controller.sv", "startup")
    assert figures["failures"] == 0, failed


def test_windows_armed_at_reset_are_caught(tmp_path):
    failed, _, figures = run_case(patched_controller(tmp_path, "window_armed_at_reset.patch"), "startup")
    assert figures["failures"] >= 1
    assert any("startup.disarmed" in line for line in failed), failed


def test_start_lines_are_read():
    stdout = ("start random_start: 2 window events and 1 coarse turn-ons too early\n"
              "start random_start: dip 12.50 mV\n")
    assert controller_bench.early_activity(stdout) == 3
    assert controller_bench.start_dip(stdout) == 12.5


def test_start_that_never_rose_has_no_dip():
    stdout = ("start random_start: 0 window events and 0 coarse turn-ons too early\n"
              "start random_start: never rose to 1.00 V\n")
    assert controller_bench.start_dip(stdout) is None


def test_missing_start_line_fails():
    try:
        controller_bench.start_dip("window random_start: mean 0.10 mV, ripple 2.00 mV, code swing 3 LSB\n")
    except icarus.SimulationError:
        return
    raise AssertionError("a run without its start-up line was read")
