#!/usr/bin/env python3
"""Controller through the OpenROAD flow at 50 MHz, with its timing, clock load and current.

--judge FOLDER reads the figures of a flow's work folder without running anything."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "controller.sdc"
REPORT_TCL = FLOW / "corner_report.tcl"
SUPPLY_V = 1.2

# Liberty variable of the flow for each corner of the reports
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "TYP_LIB_FILES"}

# Timing sessions: the corner, and clk_ctrl's high share of the period at the two ends of the
# datasheet's CLK duty (45 to 55 %), since the clock buffer inverts CLK onto clk_ctrl. The flow
# itself repairs at 0.445, with CLK at 55 %.
SESSIONS = {"slow": ("slow", 0.445), "slow_clk45": ("slow", 0.555), "fast": ("fast", 0.445),
            "fast_clk45": ("fast", 0.555), "typical": ("typical", 0.445)}
TIMED = ("slow", "slow_clk45", "fast", "fast_clk45")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class Missing(Exception):
    pass


def fail(message):
    print(f"run.py: {message}", file=sys.stderr)
    return 1


def tail(path, lines=30):
    if not path.is_file():
        return f"{path} was not written"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def flow_environment():
    environment = dict(os.environ)
    # Tools keep their own settings under HOME, so they get a fresh one in the work folder
    environment["HOME"] = str(WORK / "home")
    environment.pop("MAKEFLAGS", None)
    environment.pop("MFLAGS", None)
    return environment


def make_command(*targets):
    return ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
            "FLOW_VARIANT=base", *targets]


def liberty_files(environment):
    """The Liberty file of each corner as the flow sees it."""
    result = subprocess.run(make_command("-s", *(f"print-{name}" for name in CORNERS.values())),
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise Missing(f"make could not read the flow's Liberty files:\n{result.stderr}")
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        found[name] = value.split()
    files = {}
    for corner, name in CORNERS.items():
        paths = found.get(name, [])
        if len(paths) != 1 or not Path(paths[0]).is_file():
            raise Missing(f"{name} should name one Liberty file, not {paths}")
        files[corner] = paths[0]
    return files


def run_flow(environment):
    log = WORK / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(make_command("finish"), stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise Missing(f"the flow failed, see {log}:\n{tail(log)}")


def run_corner(session, liberty, results, environment):
    corner, high_share = SESSIONS[session]
    report = WORK / f"corner_{session}.rpt"
    log = WORK / f"corner_{session}.log"
    environment = dict(environment, RESULTS_DIR=str(results), CORNER_NAME=corner, CORNER_LIBERTY=liberty,
                       CORNER_REPORT=str(report), CONTROLLER_SDC=str(SDC), CONTROLLER_HIGH_SHARE=str(high_share))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(REPORT_TCL)]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=WORK)
    if result.returncode != 0 or not report.is_file():
        raise Missing(f"the {corner} corner's session failed, see {log}:\n{tail(log)}")
    return report.read_text()


def one(pattern, text, what, flags=0):
    found = re.findall(pattern, text, re.MULTILINE | flags)
    if len(found) != 1:
        raise Missing(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    return found[0]


def worst_slacks(text, corner):
    setup = float(one(rf"^worst slack max {NUMBER}$", text, f"{corner} setup slack"))
    hold = float(one(rf"^worst slack min {NUMBER}$", text, f"{corner} hold slack"))
    return setup, hold


def check_constraints(text, corner):
    section = one(r"^check_setup begin\n(.*?)^check_setup end$", text, f"{corner} check_setup", re.DOTALL)
    if section.strip():
        raise Missing(f"check_setup at the {corner} corner is not clean:\n{section}")


def violators(text, corner):
    """Lines of the slew, capacitance and fanout violator report, which must be empty."""
    section = one(r"^violators begin\n(.*?)^violators end$", text, f"{corner} violators", re.DOTALL)
    return sum(1 for line in section.splitlines() if line.strip())


def check_decision_paths(text, corner):
    section = one(r"^up paths begin\n(.*?)^up paths end$", text, f"{corner} paths from up", re.DOTALL)
    ends = re.findall(r"^Startpoint: up \(input port clocked by clk\)\nEndpoint: (\S+)", section, re.MULTILINE)
    slacks = re.findall(r"^\s*\S+\s+slack \((?:MET|VIOLATED)\)$", section, re.MULTILINE)
    if len(ends) != 2 or len(slacks) != 2 or not all(end.startswith("decision") for end in ends):
        raise Missing(f"up is not timed to its capture flop at the {corner} corner, ends {ends}")


def clock_pin_ff(text):
    one(r"^\s*capacitance (1fF)$", text, "capacitance unit")
    block = one(r"^Net clk\n((?:.+\n)+?)^\s*Number of drivers", text, "clk net report")
    value = one(rf"^\s*Total capacitance: {NUMBER}(?:-{NUMBER})?$", block, "clk total capacitance")
    return max(float(item) for item in value if item)


def controller_ua(text):
    one(r"Power \(Watts\)", text, "power header")
    row = one(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+100\.0%$", text, "power total")
    return float(row[3]) / SUPPLY_V * 1e6


def structure(text):
    registers = int(one(r"^registers (\d+)$", text, "register count"))
    loads = re.findall(r"^up_load (register|logic) (\S+) (\S+)$", text, re.MULTILINE)
    register_loads = sum(kind == "register" for kind, _, _ in loads)
    logic_loads = len(loads) - register_loads
    return registers, register_loads, logic_loads


def metric_values(path, name):
    """Every value of a metric in an ORFS JSON log, in the order written, each a number."""
    if not path.is_file():
        raise Missing(f"{path} was not written")
    pairs = json.loads(path.read_text(), object_pairs_hook=lambda items: items)
    values = [value for key, value in pairs if key == name]
    if not all(isinstance(value, (int, float)) for value in values):
        raise Missing(f"{path.name}: expected numbers for {name}, found {values}")
    return values


def metric(path, name):
    """One metric of an ORFS JSON log, which must hold the name exactly once."""
    values = metric_values(path, name)
    if len(values) != 1:
        raise Missing(f"{path.name}: expected one number for {name}, found {values}")
    return values[0]


def antenna_nets(logs, reports):
    """Nets with antenna violations after detailed routing, from the router's last check.

    5_2_route.json records the check after each repair pass; the last one stands. Its report
    names each violating net, so an empty count with a report that lists nets is a misread."""
    name = "detailedroute__antenna__violating__nets"
    values = metric_values(logs / "5_2_route.json", name)
    if not values:
        raise Missing(f"5_2_route.json: expected numbers for {name}, found none")
    report = reports / "drt_antennas.log"
    if not report.is_file():
        raise Missing(f"{report} was not written")
    # "Net NAME" in the report of recent OpenROAD versions, "Net: NAME" in earlier ones
    listed = len(re.findall(r"^\s*Net:?\s+\S", report.read_text(), re.MULTILINE))
    if values[-1] == 0 and listed:
        raise Missing(f"the router counts no antenna violations and its report lists {listed} nets")
    return int(values[-1])


def route_violations(logs, reports):
    count = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    drc_report = reports / "5_route_drc.rpt"
    if not drc_report.is_file():
        raise Missing(f"{drc_report} was not written")
    listed = len(re.findall(r"^\s*violation type:", drc_report.read_text(), re.MULTILINE))
    if listed != count:
        raise Missing(f"the router counts {count} violations and its report lists {listed}")
    return int(count)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--judge"]:
        if len(argv) != 2 or not Path(argv[1]).is_dir():
            return fail("--judge takes the flow's work folder")
        return judge(Path(argv[1]))
    if argv:
        return fail(f"unknown arguments {argv}; give none to run the flow, or --judge FOLDER")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            return fail(f"{name} is not set to a folder")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            return fail(f"{tool} is not on PATH")

    started = time.monotonic()
    if WORK.exists():
        shutil.rmtree(WORK)
    (WORK / "home").mkdir(parents=True)
    environment = flow_environment()

    try:
        liberty = liberty_files(environment)
        run_flow(environment)
    except Missing as error:
        return fail(str(error))

    results = WORK / "results" / "ihp-sg13g2" / "controller" / "base"
    problems = []
    for session, (corner, _) in SESSIONS.items():
        try:
            run_corner(session, liberty[corner], results, environment)
        except Missing as error:
            problems.append(str(error))

    status = judge(WORK, problems)
    print(f"flow and reports took {time.monotonic() - started:.0f} s", file=sys.stderr)
    return status


def judge(work, problems=()):
    """Print the figures of a flow's work folder (its corner reports, logs and reports) and return 1
    if any is missing or a check fails."""
    logs = work / "logs" / "ihp-sg13g2" / "controller" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "controller" / "base"

    # Each figure is printed once it is read, and a missing one stops nothing but itself
    figures = {}
    problems = list(problems)

    def take(names, reader):
        try:
            values = reader()
        except (Missing, OSError, ValueError) as error:
            problems.append(str(error))
            return
        for name, value in zip(names, values if isinstance(values, tuple) else (values,)):
            figures[name] = value

    texts = {}
    for session in SESSIONS:
        path = work / f"corner_{session}.rpt"
        if path.is_file():
            texts[session] = path.read_text()
        else:
            problems.append(f"{path} was not written")

    take(["route_violations"], lambda: route_violations(logs, reports))
    take(["antenna_nets"], lambda: antenna_nets(logs, reports))
    for corner in TIMED:
        if corner in texts:
            take([], lambda: check_constraints(texts[corner], corner))
            take([], lambda: check_decision_paths(texts[corner], corner))
            take([f"setup_slack_{corner}_ns", f"hold_slack_{corner}_ns"],
                 lambda: worst_slacks(texts[corner], corner))
            take([f"violators_{corner}"], lambda: violators(texts[corner], corner))
    if all(f"setup_slack_{corner}_ns" in figures for corner in TIMED):
        figures["setup_slack_ns"] = min(figures[f"setup_slack_{corner}_ns"] for corner in TIMED)
        figures["hold_slack_ns"] = min(figures[f"hold_slack_{corner}_ns"] for corner in TIMED)
    if all(f"violators_{corner}" in figures for corner in TIMED):
        figures["violators"] = sum(figures[f"violators_{corner}"] for corner in TIMED)
    take(["cell_count"], lambda: int(metric(logs / "6_report.json", "finish__design__instance__count__stdcell")))
    take(["area_um2"], lambda: metric(logs / "6_report.json", "finish__design__instance__area__stdcell"))
    if "typical" in texts:
        take(["clock_pin_ff"], lambda: clock_pin_ff(texts["typical"]))
        take(["controller_ua"], lambda: controller_ua(texts["typical"]))
        take(["flops", "up_loads", "up_logic_loads"], lambda: structure(texts["typical"]))

    order = ["route_violations", "antenna_nets", "violators", *(f"violators_{corner}" for corner in TIMED),
             "setup_slack_ns", "hold_slack_ns",
             *(f"{kind}_slack_{corner}_ns" for corner in TIMED for kind in ("setup", "hold")),
             "cell_count", "area_um2", "clock_pin_ff", "controller_ua", "flops", "up_loads", "up_logic_loads"]
    formats = {"area_um2": "{:.1f}", "clock_pin_ff": "{:.2f}", "controller_ua": "{:.1f}"}
    for name in order:
        if name in figures:
            value = figures[name]
            text = formats.get(name, "{:.4f}").format(value) if isinstance(value, float) else str(value)
            print(f"{name} = {text}")

    # The latch output must reach exactly one register, its capture flop, and no logic
    if figures.get("up_loads", 1) != 1 or figures.get("up_logic_loads", 0) != 0:
        problems.append("up does not load exactly its one capture flop in the routed netlist")

    # The slack holds only inside the Liberty tables, and an antenna violation is a layout error
    if figures.get("violators", 0) != 0:
        problems.append("slew, capacitance or fanout violators at the slow or fast corner: " + ", ".join(
            f"{figures.get(f'violators_{corner}')} report lines in {corner}" for corner in TIMED))
    if figures.get("antenna_nets", 0) != 0:
        problems.append(f"{figures['antenna_nets']} nets violate the antenna rules after routing")

    for problem in problems:
        fail(problem)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
