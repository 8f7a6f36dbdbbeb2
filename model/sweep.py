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
# Trains of full-range steps, 0.1 to 2 mA and back every so many ns, twelve changes, with and
# without the rail sine; a dip deeper than this beyond the corner's worst single full step is a
# collapse
TRAIN_INTERVALS_NS = [100, 200, 300, 500]
TRAIN_STEPS = 12
TRAIN_MARGIN_MV = 20.0
# Bursts: full-range and partial steps, each pair both ways, at spacings of 50 ns to 2 us and at
# every phase of the clock. Long spacings take fewer changes, since each step then settles.
BURST_PAIRS = [(0.1, 2.0), (0.1, 1.0), (1.0, 2.0), (0.1, 0.5), (0.5, 2.0)]
BURST_INTERVALS_NS = [50, 100, 200, 300, 500, 1000, 2000]
# Steps during start-up, 0.4 to 1.9 us after EN, once VOUT has first passed 1.00 V and before the
# loop has first settled
START_STEP_US = [round(0.6 + 0.1 * index, 1) for index in range(16)]
START_STEP_PAIRS = [(0.1, 2.0), (0.1, 1.0), (0.5, 2.0)]
REJECTION_DB = 15.0
# Keys that mark a case's place in the table, not plusargs of the bench
TAGS = ("dense", "burst", "grid", "start_step")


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
        # The same steps released, read as peak and the dip after it
        yield {"corner": corner, "bench": "load_step", "step_from_ma": 0.75, "step_to_ma": 0.5}
        yield {"corner": corner, "bench": "load_step", "step_from_ma": 0.35, "step_to_ma": 0.1}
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
    # Trains of full-range steps: every window decision must find its window armed
    for corner in CORNERS:
        for interval in TRAIN_INTERVALS_NS:
            for rail in (False, True):
                case = {"corner": corner, "bench": "train", "train_ns": interval, "train_steps": TRAIN_STEPS,
                        "step_from_ma": 0.1, "up_ma": 2.0}
                if rail:
                    case["rail_sine"] = None
                yield case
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


def phase_cases():
    # Full-range steps at every nanosecond of the clock period, the reference of the trains' collapse
    for corner in CORNERS:
        for phase in range(20):
            if phase not in FULL_PHASES:
                yield {"corner": corner, "bench": "full_step", "step_from_ma": 0.1, "phase_ns": phase, "grid": None}


def burst_cases():
    for corner in CORNERS:
        for low, high in BURST_PAIRS:
            for start, other in ((low, high), (high, low)):
                for interval in BURST_INTERVALS_NS:
                    for phase in FULL_PHASES:
                        yield {"corner": corner, "bench": "train", "train_ns": interval,
                               "train_steps": TRAIN_STEPS if interval <= 500 else 6,
                               "step_from_ma": start, "up_ma": other, "phase_ns": phase, "burst": None}


def start_step_cases():
    for corner in CORNERS:
        for start, other in START_STEP_PAIRS:
            for step_us in START_STEP_US:
                yield {"corner": corner, "bench": "train", "step_us": step_us, "train_steps": 1, "train_ns": 3000,
                       "step_from_ma": start, "up_ma": other, "start_step": None}


def misses(case, figures, untracked, full_worst):
    """Misses of one case; untracked maps a corner and load to the deviation with the code held
    still, and full_worst a corner to its deepest single full-range step."""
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
    elif bench == "train":
        # Before the loop has first settled only the low window is armed, by design
        if figures["unanswered_low"] > 0 or ("start_step" not in case and figures["unanswered_high"] > 0):
            found.append("disarmed")
        if figures["train_undershoot_mv"] > full_worst[case["corner"]] + TRAIN_MARGIN_MV:
            found.append("collapse")
        # Under the rail sine VOUT swings beyond the 15 mV band for good (psrr_deviation)
        if "rail_sine" not in case and figures["train_recovery_us"] > LIMITS["full_recovery_us"]:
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
    case_list = (list(cases()) + list(dense_cases()) + list(phase_cases()) + list(burst_cases())
                 + list(start_step_cases()))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda case: run_case(binary, {k: v for k, v in case.items() if k not in TAGS}),
                                case_list))
    untracked = {(case["corner"], case["load_ma"]): figures["deviation_mv"]
                 for case, figures in zip(case_list, results) if "hold" in case}
    full_worst = {}
    for case, figures in zip(case_list, results):
        if case["bench"] == "full_step":
            full_worst[case["corner"]] = max(full_worst.get(case["corner"], 0.0), figures["full_undershoot_mv"])
    # The phase grid is a reference only; its steps at the table's five phases are judged there
    return [(case, figures, [] if "grid" in case else misses(case, figures, untracked, full_worst))
            for case, figures in zip(case_list, results)]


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


def burst_rows(results):
    """One row for each corner and pair of the burst grid: the deepest dip and highest peak over
    every spacing, phase and direction, and the cases that miss."""
    rows = []
    for corner in CORNERS:
        steps = [(case, figures) for case, figures, _ in results
                 if case["bench"] == "full_step" and case["corner"] == corner and "phase_ns" in case]
        deepest = max(steps, key=lambda item: item[1]["full_undershoot_mv"])
        rows.append((corner, "full_step (1 ns phases)", "0.1-2",
                     f"full_undershoot_mv {deepest[1]['full_undershoot_mv']:g} at +{deepest[0]['phase_ns']:g} ns, "
                     f"the trains' reference", ""))
        for low, high in BURST_PAIRS:
            found = [(case, figures, misses) for case, figures, misses in results
                     if "burst" in case and case["corner"] == corner
                     and {case["step_from_ma"], case["up_ma"]} == {low, high}]
            deepest = max(found, key=lambda item: item[1]["train_undershoot_mv"])
            highest = max(found, key=lambda item: item[1]["train_overshoot_mv"])

            def where(case):
                return f"{case['step_from_ma']:g}>{case['up_ma']:g} /{case['train_ns']:g} ns +{case['phase_ns']:g}"

            text = (f"train_undershoot_mv {deepest[1]['train_undershoot_mv']:g} at {where(deepest[0])}, "
                    f"train_overshoot_mv {highest[1]['train_overshoot_mv']:g} at {where(highest[0])}, "
                    f"unanswered {sum(int(item[1]['unanswered']) for item in found)} of {len(found)} runs")
            missed = " ".join(f"{name}@{where(case)}" for case, _, names in found for name in names)
            rows.append((corner, "train (bursts)", f"{low:g}-{high:g}", text, missed))
    return rows


def start_step_rows(results):
    """One row for each corner: the deepest dip of a step during start-up, and the cases that miss."""
    rows = []
    for corner in CORNERS:
        found = [(case, figures, misses) for case, figures, misses in results
                 if "start_step" in case and case["corner"] == corner]
        deepest = max(found, key=lambda item: item[1]["train_undershoot_mv"])

        def where(case):
            return f"{case['step_from_ma']:g}>{case['up_ma']:g} at {case['step_us'] - 0.2:.1f} us"

        text = (f"train_undershoot_mv {deepest[1]['train_undershoot_mv']:g} at {where(deepest[0])} after EN, "
                f"unanswered low {sum(int(item[1]['unanswered_low']) for item in found)} "
                f"and high {sum(int(item[1]['unanswered_high']) for item in found)} in {len(found)} runs")
        missed = " ".join(f"{name}@{where(case)}" for case, _, names in found for name in names)
        rows.append((corner, "step in start-up", "0.1-2.0", text, missed))
    return rows


def describe(case, figures):
    bench = case["bench"] + (" (held)" if "hold" in case else "")
    load = case.get("load_ma", "")
    if "arrive_from_ma" in case:
        load = f"{case['load_ma']:g}<{case['arrive_from_ma']:g}"
    if "step_from_ma" in case:
        load = f"{case['step_from_ma']:g}-{case.get('step_to_ma', 2.0):g}"
    if case["bench"] == "train":
        load = f"{case['step_from_ma']:g}-{case['up_ma']:g} /{case['train_ns']:g} ns" + (" rail" if "rail_sine" in case else "")
    if "load_ohm" in case:
        load = f"{1.0 / case['load_ohm'] * 1e3:.1f} (R)"
    keys = {
        "steady": ["vout_error_mv", "ripple_mv", "fine_pct", "longest_run", "max_fine_step"],
        "load_step": ["undershoot_mv", "overshoot_mv", "recovery_us", "cycles_to_main"],
        "psrr": ["rejection_db", "vout_tone_mv", "deviation_mv", "fine_pct", "max_fine_step", "longest_run"],
        "startup": ["settle_us", "peak_mv", "vout_error_mv"],
        "full_step": ["full_undershoot_mv", "full_overshoot_mv", "full_rebound_mv", "full_redip_mv",
                      "up_recovery_us", "down_recovery_us", "start_peak_mv"],
        "train": ["train_undershoot_mv", "train_overshoot_mv", "train_recovery_us", "unanswered"],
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
                if not set(TAGS) & set(case)]
        rows += dense_rows(results) + burst_rows(results) + start_step_rows(results)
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
