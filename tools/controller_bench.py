#!/usr/bin/env python3
"""Self-checking controller bench around the real-number analog model.

The cases run in Icarus, where unknown values show, one process a case. With --random-start the
bench powers up from random register states instead, in Verilator, which randomises every
register from a seed, once for each corner, load and seed."""

import argparse
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import icarus
import verilator
from icarus import SimulationError

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "pavdo_analog.sv", ROOT / "benches" / "controller_bench.sv"]
FIGURES = ("failures", "checks")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LOADS_MA = (0.1, 1.0, 2.0)
SEEDS = 40


def read_run(stdout):
    """Failed-check lines, window lines and figures of one run; raises SimulationError if incomplete."""
    failed, windows, figures = [], [], {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            figures[name] = int(value)
        elif line.startswith("FAILED "):
            failed.append(line)
        elif line.startswith("window "):
            windows.append(line)
    if set(figures) != set(FIGURES) or figures["checks"] <= 0 or figures["failures"] != len(failed):
        raise SimulationError(f"the bench printed no complete result:\n{stdout}")
    return failed, windows, figures


def window_figures(line):
    """Mean error and ripple in mV from a line 'window NAME: mean M mV, ripple R mV, ...'."""
    try:
        fields = line.split(": ", 1)[1].split(", ")
        return float(fields[0].split()[1]), float(fields[1].split()[1])
    except (IndexError, ValueError):
        raise SimulationError(f"unreadable window line: {line}") from None


def early_activity(stdout):
    """Window events and coarse turn-ons too early: low ones before VOUT first passed the low window,
    high ones before the loop first settled."""
    lines = [line for line in stdout.splitlines() if line.startswith("start ") and line.endswith("too early")]
    if len(lines) != 1:
        raise SimulationError(f"the run printed no window activity line:\n{stdout}")
    try:
        words = lines[0].split(": ", 1)[1].split()
        return int(words[0]) + int(words[4])
    except (IndexError, ValueError):
        raise SimulationError(f"unreadable window activity line: {lines[0]}") from None


def start_dip(stdout):
    """mV of the lowest VOUT below 1.00 V after it first rose to 1.00 V, or None if it never did."""
    lines = [line for line in stdout.splitlines() if line.startswith("start ") and not line.endswith("too early")]
    if len(lines) != 1:
        raise SimulationError(f"the run printed no start-up line:\n{stdout}")
    if lines[0].endswith("never rose to 1.00 V"):
        return None
    try:
        return float(lines[0].split(": dip ", 1)[1].split()[0])
    except (IndexError, ValueError):
        raise SimulationError(f"unreadable start-up line: {lines[0]}") from None


def case_names(source):
    names = [line.split()[1] for line in icarus.run("controller_bench", [source, *SOURCES], ["+list"]).splitlines()
             if line.startswith("case ")]
    if not names:
        raise SimulationError("the bench lists no case")
    return names


def simulate(source, jobs=4):
    """Failed-check lines, window lines and summed figures of every Icarus case."""
    def run(name):
        return read_run(icarus.run("controller_bench", [source, *SOURCES], [f"+case={name}"]))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, case_names(source)))
    failed = [line for lines, _, _ in results for line in lines]
    windows = [line for _, lines, _ in results for line in lines]
    figures = {name: sum(result[2][name] for result in results) for name in FIGURES}
    return failed, windows, figures


def random_starts(source, jobs, seeds=SEEDS):
    """One record (corner, load, seed, failed lines, mean, ripple, start-up dip, early window
    activity) for each power-up from a random state."""
    with tempfile.TemporaryDirectory() as folder:
        binary = verilator.build("controller_bench", [source, *SOURCES], folder)

        def run(case):
            corner, load, seed = case
            result = subprocess.run([str(binary), "+random_start", f"+corner={corner}", f"+load_ma={load}",
                                     "+verilator+rand+reset+2", f"+verilator+seed+{seed}"],
                                    capture_output=True, text=True)
            if result.returncode != 0:
                raise SimulationError(f"random start {corner} {load} mA seed {seed} stopped:\n"
                                      f"{result.stdout}{result.stderr}")
            failed, windows, _ = read_run(result.stdout)
            if len(windows) != 1:
                raise SimulationError(f"random start {corner} {load} mA seed {seed} printed no window:\n{result.stdout}")
            return (corner, load, seed, failed, *window_figures(windows[0]), start_dip(result.stdout),
                    early_activity(result.stdout))

        cases = [(corner, load, seed) for corner in CORNERS for load in LOADS_MA for seed in range(1, seeds + 1)]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(run, cases))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default=str(ROOT / "rtl" / "controller.sv"))
    parser.add_argument("--random-start", action="store_true", help="power up from random states instead")
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once (default 4)")
    options = parser.parse_args(argv)
    try:
        if options.random_start:
            starts = random_starts(options.source, options.jobs)
        else:
            failed, windows, figures = simulate(options.source, options.jobs)
    except SimulationError as error:
        print(f"controller_bench.py: {error}", file=sys.stderr)
        return 1

    if options.random_start:
        missed = [start for start in starts if start[3]]
        for corner, load, seed, lines, *_ in missed:
            for line in lines:
                print(f"MISSED random start {corner} {load:g} mA seed {seed}: {line}")
        # A start that never rose to 1.00 V has no dip to read, and counts apart
        unreached = [start for start in starts if start[6] is None]
        for corner, load, seed, *_ in unreached:
            print(f"UNREACHED random start {corner} {load:g} mA seed {seed}: VOUT never rose to 1.00 V")
        dips = [start for start in starts if start[6] is not None]
        armed = [start for start in starts if start[7]]
        for corner, load, seed, *_, activity in armed:
            print(f"ARMED random start {corner} {load:g} mA seed {seed}: {activity} window actions too early")
        print(f"runs = {len(starts)}")
        print(f"misses = {len(missed)}")
        print(f"worst_mean_mv = {max(abs(start[4]) for start in starts):.2f}")
        print(f"worst_ripple_mv = {max(start[5] for start in starts):.2f}")
        print(f"unreached = {len(unreached)}")
        print(f"armed_starts = {len(armed)}")
        if dips:
            worst = max(dips, key=lambda start: start[6])
            print(f"worst_start_dip_mv = {worst[6]:.2f}")
            print(f"worst start-up dip at {worst[0]} {worst[1]:g} mA, seed {worst[2]}")
        return 0

    for line in windows + failed:
        print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
