#!/usr/bin/env python3
"""Self-checking controller bench around the real-number analog model, run in Icarus."""

import argparse
import sys
from pathlib import Path

import icarus
from icarus import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "pavdo_analog.sv", ROOT / "model" / "controller_bench.sv"]
FIGURES = ("failures", "checks")


def simulate(source):
    """Failed-check lines and figures of one run; raises SimulationError unless it reaches its end."""
    stdout = icarus.run("controller_bench", [source, *SOURCES])

    failed, figures = [], {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
        elif line.startswith("FAILED "):
            failed.append(line)
    if set(figures) != set(FIGURES) or figures["checks"] <= 0 or figures["failures"] != len(failed):
        raise SimulationError(f"the bench printed no complete result:\n{stdout}")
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
