import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "controller.sv"


def elaborate(*overrides):
    command = ["iverilog", "-g2012", "-o", "/dev/null"]
    command += [f"-Pcontroller.{name}={value}" for name, value in overrides]
    return subprocess.run(command + [str(RTL)], capture_output=True, text=True)


def test_shipped_set_elaborates():
    result = elaborate()
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name, value, message", [
    ("EXIT_RUN", 32, "EXIT_RUN"),
    ("ENTRY_STEP", 256, "fine steps"),
    ("MAX_FINE_STEP", 0, "fine steps"),
    ("MAX_LEAD", 1024, "leads"),
    ("LEAD_QUARTERS", 10000000, "leads"),
    ("SETTLE_REVERSALS", 4, "SETTLE_REVERSALS"),
    ("HALVE_RUN", 7, "runs"),
    ("EMPTY_GROW_RUN", 29, "runs"),
    ("REARM_CYCLES", 64, "REARM_CYCLES"),
    ("REARM_CYCLES", 1, "REARM_CYCLES"),
])
def test_wrapping_set_stops_elaboration(name, value, message):
    result = elaborate((name, value))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_edge_of_each_range_elaborates():
    result = elaborate(("EXIT_RUN", 31), ("MAX_FINE_STEP", 255), ("SETTLE_REVERSALS", 3), ("REARM_CYCLES", 63))
    assert result.returncode == 0, result.stderr
