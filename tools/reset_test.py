#!/usr/bin/env python3
"""Icarus reset test of the controller: output bits still unknown after EN is asserted low."""

import argparse
import sys
from pathlib import Path

import icarus
from icarus import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_test.sv"
FIGURES = ("cycles_checked", "unknown_outputs")


def simulate(source):
    """Figures of one Icarus run; raises SimulationError unless it compiles and reaches its end."""
    stdout = icarus.run("reset_test", [source, BENCH])

    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
    if set(figures) != set(FIGURES) or figures["cycles_checked"] <= 0:
        raise SimulationError(f"the bench printed no complete result:\n{stdout}")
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
