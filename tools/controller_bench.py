#!/usr/bin/env python3
"""Self-checking controller bench around the real-number analog model, run in Icarus."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "pavdo_analog.sv", ROOT / "model" / "controller_bench.sv"]
FIGURES = ("failures", "checks")


class SimulationError(Exception):
    pass


def simulate(source):
    """Failed-check lines and figures of one run; raises SimulationError unless it reaches its end."""
    source = Path(source).resolve()
    if not source.is_file():
        raise SimulationError(f"{source} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / "controller_bench.vvp"
        command = ["iverilog", "-g2012", "-s", "controller_bench", "-o", str(image), str(source), *map(str, SOURCES)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not image.is_file():
            raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower() or "$finish called" not in output:
        raise SimulationError(f"vvp did not run to its end:\n{output}")

    failed, figures = [], {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
        elif line.startswith("FAILED "):
            failed.append(line)
    if set(figures) != set(FIGURES) or figures["checks"] <= 0 or figures["failures"] != len(failed):
        raise SimulationError(f"the bench printed no complete result:\n{output}")
    return failed, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default=str(ROOT / "rtl" / "controller.sv"))
    options = parser.parse_args(argv)
    try:
        failed, figures = simulate(options.source)
    except SimulationError as error:
        print(f"controller_bench.py: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
