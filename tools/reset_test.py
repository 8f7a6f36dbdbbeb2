#!/usr/bin/env python3
"""Icarus reset test of the controller: output bits still unknown after EN is asserted low."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_test.sv"
FIGURES = ("cycles_checked", "unknown_outputs")


class SimulationError(Exception):
    pass


def simulate(source):
    """Figures of one Icarus run; raises SimulationError unless it compiles and reaches its end."""
    source = Path(source).resolve()
    if not source.is_file():
        raise SimulationError(f"{source} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "reset_test.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(source), str(BENCH)],
                                capture_output=True, text=True)
        if result.returncode != 0 or not image.is_file():
            raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower() or "$finish called" not in output:
        raise SimulationError(f"vvp did not run to its end:\n{output}")

    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
    if set(figures) != set(FIGURES) or figures["cycles_checked"] <= 0:
        raise SimulationError(f"the bench printed no complete result:\n{output}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default=str(ROOT / "rtl" / "controller.sv"))
    options = parser.parse_args(argv)
    try:
        figures = simulate(options.source)
    except SimulationError as error:
        print(f"reset_test.py: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
