import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CAPTURED = ROOT / "tests" / "fixtures" / "make_sim"
CAPTURED_BENCHES = ("steady", "load_range", "load_step", "psrr", "startup", "quiescent")


def make(*arguments):
    # The outer make of `make test` must not pass its flags or job server on
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    return subprocess.run(["make", "-s", "-C", str(ROOT), *arguments], capture_output=True, text=True, env=environment)


def read_figures(folder, benches=CAPTURED_BENCHES):
    return make("sim-figures", f"SIM_FOLDER={folder}", "REGULATOR_BENCHES=" + " ".join(benches))


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.fixture
def captured(tmp_path):
    folder = tmp_path / "sim"
    shutil.copytree(CAPTURED, folder)
    return folder


# Captured make sim folder
def test_captured_run_prints_every_bench(captured):
    result = read_figures(captured)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    for bench in CAPTURED_BENCHES:
        assert sum(line.startswith(f"{bench} tt") for line in lines) == 1, bench
    assert "psrr tt fin=1000000.0: vin_tone_mv=30.015, vout_tone_mv=13.614, rejection_db=6.8673," in result.stdout
    assert "steady tt: vout_v=0.99942, ripple_mv=1.8597, fine_pct=100" in result.stdout
    assert "every bench ran" in lines[-1]


def test_missed_row_still_counts_as_run(captured):
    assert (captured / "psrr.status").read_text().strip() == "1"
    assert read_figures(captured, ["psrr"]).returncode == 0


@pytest.mark.parametrize("damage", ["log", "status", "table"])
def test_missing_file_fails(captured, damage):
    path = {"log": captured / "steady.log", "status": captured / "steady.status", "table": captured / "steady" / "spec" / "table.md"}[damage]
    path.unlink()
    result = read_figures(captured)
    assert result.returncode != 0
    assert "steady did not run" in result.stdout


def test_bench_absent_from_folder_fails(captured):
    result = read_figures(captured, [*CAPTURED_BENCHES, "late_reference"])
    assert result.returncode != 0
    assert "late_reference did not run" in result.stdout


@pytest.mark.parametrize("status", ["2", "137", ""])
def test_crashed_signoff_fails(captured, status):
    (captured / "quiescent.status").write_text(status + "\n")
    assert read_figures(captured).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("steady tt: vout_v=0.99942, ripple_mv=1.8597, fine_pct=100",
     "steady tt: ngspice: Timestep too small; see build/sim/steady/spec/steady/tt/run.log"),
    ("steady tt: vout_v=0.99942, ripple_mv=1.8597, fine_pct=100", "steady tt: no line 'name = number' was printed"),
    ("ripple_mv=1.8597", "ripple_mv=none"),
    ("ripple_mv=1.8597", "ripple_mv=1.8597x"),
    ("steady tt: vout_v=0.99942, ripple_mv=1.8597, fine_pct=100\n", ""),
])
def test_garbled_figures_fail(captured, old, new):
    replace_in(captured / "steady.log", old, new)
    result = read_figures(captured)
    assert result.returncode != 0
    assert "steady did not run" in result.stdout


def test_row_without_value_fails(captured):
    replace_in(captured / "startup" / "spec" / "table.md", "| met on the schematic |", "| not measured |")
    assert read_figures(captured).returncode != 0


# The target itself
def test_every_bench_runs_nominal_at_typical(tmp_path):
    listed = make("--eval", "print-benches: ; @echo $(REGULATOR_BENCHES)", "print-benches").stdout.split()
    assert "psrr" in listed
    result = make("-n", "sim", f"SIM_FOLDER={tmp_path}")
    assert result.returncode == 0, result.stderr
    for bench in listed:
        command = re.search(rf"signoff sim signoff/pavdo\.toml {bench} (.*?)--out", result.stdout)
        assert command, bench
        assert command[1].startswith("--corner tt --samples 0 ") and command[1].rstrip().endswith("-j 1"), command[1]
        assert ("--at fin=1e6" in command[1]) if bench == "psrr" else ("fin=" not in command[1]), command[1]


def test_real_bench_through_the_target(tmp_path):
    result = make("sim", f"SIM_FOLDER={tmp_path / 'sim'}", "REGULATOR_BENCHES=divider")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^divider tt: .*\bratio_error_pct=", result.stdout, re.M), result.stdout
