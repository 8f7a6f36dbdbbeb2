#!/usr/bin/env python3
"""Loop-model sweep: the controller RTL around the real-number plant, over corners, loads and benches."""
import argparse
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import verilator  # noqa: E402
from icarus import SimulationError  # noqa: E402

SOURCES = ["rtl/controller.sv", "model/pavdo_analog.sv", "model/loop_bench.sv"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_1v3"]
LOADS = [0.1, 0.5, 1.0, 2.0]
# Steady loads between the rows' loads, where a step stuck above its cap showed (review R7)
DENSE_LOADS = [round(0.1 + 0.05 * index, 2) for index in range(39)]

# Limits the sweep is judged by: the specification's rows, with the systematic error budget
LIMITS = {
    "vout_error_mv": 8.0,
    "ripple_mv": 10.0,
    "undershoot_mv": 200.0,
    "recovery_us": 2.0,
    "settle_us": 3.0,
    "overshoot_mv": 60.0,
    "peak_mv": 60.0,
    "full_undershoot_mv": 200.0,
    "full_overshoot_mv": 200.0,
    "full_recovery_us": 2.0,
}
# Phases of the full-range steps against the clock, ns
FULL_PHASES = [0, 4, 8, 12, 16]
REJECTION_DB = 15.0


def controller_defaults():
    """Parameter defaults of the controller RTL, so that the model always runs the shipped set."""
    text = (ROOT / "rtl/controller.sv").read_text()
    found = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text))
    if not found:
        sys.exit("no parameters found in rtl/controller.sv")
    return found


def build(parameters, folder):
    defaults = controller_defaults()
    unknown = set(parameters) - set(defaults)
    if unknown:
        sys.exit(f"not controller parameters: {', '.join(sorted(unknown))}")
    overrides = [f"-G{name}={value}" for name, value in sorted({**defaults, **parameters}.items())]
    try:
        return verilator.build("loop_bench", [ROOT / source for source in SOURCES], folder, overrides)
    except SimulationError as error:
        sys.exit(str(error))


def run_case(binary, case):
    arguments = [f"+{key}" if value is None else f"+{key}={value}" for key, value in case.items()]
    result = subprocess.run([str(binary), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"loop model failed for {case}:\n{result.stderr}")
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("-"):
            name, value = line.split(" = ", 1)
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                figures[name.strip()] = value.strip()
    return figures


def cases():
    for corner in CORNERS:
        for load in LOADS:
            yield {"corner": corner, "bench": "steady", "load_ma": load}
        yield {"corner": corner, "bench": "load_step"}
        # A quarter-milliamp step from light load, below the rows' step
        yield {"corner": corner, "bench": "load_step", "step_from_ma": 0.1, "step_to_ma": 0.35}
        for load in LOADS:
            yield {"corner": corner, "bench": "psrr", "load_ma": load, "fin": 1e6}
            yield {"corner": corner, "bench": "psrr", "load_ma": load, "fin": 1e6, "hold": None}
        yield {"corner": corner, "bench": "startup", "load_ohm": 500}
        yield {"corner": corner, "bench": "startup", "load_ma": 0.5}
    # Start-up into the lightest load at the strongest corner
    yield {"corner": "ff_cold", "bench": "startup", "load_ma": 0.1}
    # Full-range steps, 0.1 to 2 mA and back with 1 ns edges, at five phases of the clock
    for corner in CORNERS:
        for phase in FULL_PHASES:
            yield {"corner": corner, "bench": "full_step", "step_from_ma": 0.1, "phase_ns": phase}
    # Review cases between the grid's loads: a fine step held between halving and growth
    # (R13), and the rail at light load (R14)
    for load in (0.77, 0.93, 0.96):
        yield {"corner": "ff_cold", "bench": "steady", "load_ma": load}
    for load, arrival in ((0.54, 1.54), (0.62, 1.62), (1.04, 1.29)):
        yield {"corner": "ff_cold", "bench": "steady", "load_ma": load, "arrive_from_ma": arrival}
    # The same lock with a 16 LSB step and no unit on, which a random power-up also reaches
    yield {"corner": "tt", "bench": "steady", "load_ma": 0.1, "arrive_from_ma": 0.15}
    for corner, load in (("ss_hot", 0.14), ("ss_hot", 0.16), ("ff_cold", 0.14), ("ff_cold", 0.38)):
        yield {"corner": corner, "bench": "psrr", "load_ma": load, "fin": 1e6}
        yield {"corner": corner, "bench": "psrr", "load_ma": load, "fin": 1e6, "hold": None}


def dense_cases():
    # Each load from EN and arriving from a quarter milliamp above and below
    for corner in CORNERS:
        for load in DENSE_LOADS:
            yield {"corner": corner, "bench": "steady", "load_ma": load, "dense": None}
            for arrival in (load - 0.25, load + 0.25):
                if 0.1 <= arrival <= 2.0:
                    yield {"corner": corner, "bench": "steady", "load_ma": load, "dense": None,
                           "arrive_from_ma": round(arrival, 2)}


def misses(case, figures, untracked):
    """Misses of one case; untracked maps a corner to its deviation with the code held still."""
    found = []
    bench = case["bench"]
    if bench == "steady":
        if abs(figures["vout_error_mv"]) > LIMITS["vout_error_mv"]:
            found.append("error")
        if figures["ripple_mv"] > LIMITS["ripple_mv"]:
            found.append("ripple")
        # The windows must never fire once the loop has settled
        if figures["low_fires"] or figures["high_fires"]:
            found.append("window")
    elif bench == "full_step":
        if figures["full_undershoot_mv"] > LIMITS["full_undershoot_mv"]:
            found.append("undershoot")
        if figures["full_overshoot_mv"] > LIMITS["full_overshoot_mv"]:
            found.append("overshoot")
        if max(figures["up_recovery_us"], figures["down_recovery_us"]) > LIMITS["full_recovery_us"]:
            found.append("recovery")
    elif bench == "load_step":
        if figures["undershoot_mv"] > LIMITS["undershoot_mv"]:
            found.append("undershoot")
        if figures["overshoot_mv"] > LIMITS["overshoot_mv"]:
            found.append("overshoot")
        if figures["recovery_us"] > LIMITS["recovery_us"]:
            found.append("recovery")
    elif bench == "psrr" and "hold" not in case:
        if case["load_ma"] == 1.0 and figures["rejection_db"] < REJECTION_DB:
            found.append("rejection")
        # R3: the rail must not push the loop out of fine mode, nor beyond the untracked swing
        if figures["fine_pct"] < 100.0:
            found.append("main")
        if figures["deviation_mv"] >= untracked[(case["corner"], case["load_ma"])]:
            found.append("deviation")
    elif bench == "startup":
        if figures["settle_us"] > LIMITS["settle_us"]:
            found.append("settle")
        if figures["peak_mv"] > LIMITS["peak_mv"]:
            found.append("peak")
    return found


def evaluate(parameters, folder, jobs):
    binary = build(parameters, folder)
    case_list = list(cases()) + list(dense_cases())
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(binary, {k: v for k, v in case.items() if k != "dense"}),
                                case_list))
    untracked = {(case["corner"], case["load_ma"]): figures["deviation_mv"]
                 for case, figures in zip(case_list, results) if "hold" in case}
    return [(case, figures, misses(case, figures, untracked)) for case, figures in zip(case_list, results)]


def dense_rows(results):
    """One row for each corner's dense steady sweep: its worst ripple and error, and the loads that miss."""
    rows = []
    for corner in CORNERS:
        found = [(case, figures, misses) for case, figures, misses in results
                 if "dense" in case and case["corner"] == corner]
        worst_ripple = max(found, key=lambda item: item[1]["ripple_mv"])
        worst_error = max(found, key=lambda item: abs(item[1]["vout_error_mv"]))
        text = (f"worst ripple_mv {worst_ripple[1]['ripple_mv']:g} at {worst_ripple[0]['load_ma']:g} mA, "
                f"worst vout_error_mv {worst_error[1]['vout_error_mv']:g} at {worst_error[0]['load_ma']:g} mA")
        missed = " ".join(f"{name}@{case['load_ma']:g}" + (f"<{case['arrive_from_ma']:g}" if "arrive_from_ma" in case else "")
                          for case, _, names in found for name in names)
        rows.append((corner, "steady (dense)", "0.1-2.0", text, missed))
    return rows


def describe(case, figures):
    bench = case["bench"] + (" (held)" if "hold" in case else "")
    load = case.get("load_ma", "")
    if "arrive_from_ma" in case:
        load = f"{case['load_ma']:g}<{case['arrive_from_ma']:g}"
    if "step_from_ma" in case:
        load = f"{case['step_from_ma']:g}-{case.get('step_to_ma', 2.0):g}"
    if "load_ohm" in case:
        load = f"{1.0 / case['load_ohm'] * 1e3:.1f} (R)"
    keys = {
        "steady": ["vout_error_mv", "ripple_mv", "fine_pct", "longest_run", "max_fine_step"],
        "load_step": ["undershoot_mv", "overshoot_mv", "recovery_us", "cycles_to_main"],
        "psrr": ["rejection_db", "vout_tone_mv", "deviation_mv", "fine_pct", "max_fine_step", "longest_run"],
        "startup": ["settle_us", "peak_mv", "vout_error_mv"],
        "full_step": ["full_undershoot_mv", "full_overshoot_mv", "up_recovery_us", "down_recovery_us", "start_peak_mv"],
    }[case["bench"]]
    if "phase_ns" in case:
        bench += f" +{case['phase_ns']:g} ns"
    text = ", ".join(f"{key} {figures[key]:g}" for key in keys if key in figures)
    return case["corner"], bench, str(load), text


def table(rows):
    header = ("corner", "bench", "load mA", "figures", "misses")
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    line = "  ".join("=" * width for width in widths)
    out = [line, "  ".join(h.ljust(w) for h, w in zip(header, widths)), line]
    out += ["  ".join(str(cell).ljust(w) for cell, w in zip(row, widths)) for row in rows]
    out.append(line)
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="controller parameter override")
    parser.add_argument("--grid", action="append", default=[], metavar="NAME=V1,V2",
                        help="search these values and rank the sets by their misses")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", help="write the table of the single set here")
    parser.add_argument("--work", default="build/model")
    args = parser.parse_args()

    base = dict(item.split("=", 1) for item in args.set)
    grid = [(name, values.split(",")) for name, values in (item.split("=", 1) for item in args.grid)]
    combos = [dict(zip([name for name, _ in grid], values))
              for values in itertools.product(*[values for _, values in grid])] or [{}]

    ranking = []
    for combo in combos:
        parameters = {**base, **combo}
        tag = "_".join(f"{k}{v}" for k, v in sorted(parameters.items())) or "default"
        results = evaluate(parameters, ROOT / args.work / tag, args.jobs)
        rows = [(*describe(case, figures), " ".join(found)) for case, figures, found in results
                if "dense" not in case] + dense_rows(results)
        count = sum(len(found) for _, _, found in results)
        ranking.append((count, tag))
        if len(combos) == 1:
            text = table(rows)
            print(text)
            print(f"misses = {count}")
            if args.out:
                header = ".. Generated by model/sweep.py (make loop-model) from the controller RTL; do not edit.\n\n"
                Path(args.out).write_text(header + text + "\n")
        else:
            print(f"{count:3d} misses  {tag}", flush=True)

    if len(combos) > 1:
        print("best:", sorted(ranking)[:5])
    return 0


if __name__ == "__main__":
    sys.exit(main())
