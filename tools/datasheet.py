#!/usr/bin/env python3
"""Electrical characteristics table and plots of the PAVDO datasheet, from a signoff run folder."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import waveform  # noqa: E402
from waveform import WaveError  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "extracted"}
MODEL = "model"

# Load levels of benches/load_range.sp, one for each of its post's --windows
LOAD_RANGE_MA = (0.1, 2.0, 0.1, 1.0)
FULL_STEP_BEFORE_US = 0.3
FULL_STEP_AFTER_US = 1.5
STEP_US = 2.5
MODEL_STEP_US = 2.2
STEP_PLOT_US = (2.0, 4.0)
ENABLE_US = 0.2
STARTUP_PLOT_US = (0.0, 3.0)
MODEL_REJECTION = {1e5: "rejection_100khz_db", 1e6: "rejection_1mhz_db", 1e7: "rejection_10mhz_db"}
TRANSISTOR_REJECTION = ["rejection_1mhz", "rejection_10mhz"]
REJECTION_LIMIT_ROW = "rejection_1mhz"
TRANSISTOR_MARKER = {"marker": "s", "markersize": 8, "linestyle": "none", "markerfacecolor": "none",
                     "markeredgewidth": 1.5}
SPECTRUM_HZ = (5e3, 25e6)
SPECTRUM_FLOOR_V = 1e-7

FIGURE_INCHES = (6.4, 4.0)
DPI = 100
MAX_PNG_BYTES = 80_000


class DatasheetError(Exception):
    pass


# Configuration

@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    stretch: bool = False
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None],
                   default=0.0)


@dataclass
class Config:
    corners: list
    typical: str
    rows: list
    logic: set = field(default_factory=set)
    posts: dict = field(default_factory=dict)


def read_config(path):
    """Corners and rows of a signoff configuration, with the included files' entries first."""
    corners, rows, logic, posts = [], [], set(), {}

    def visit(path, chain):
        if path in chain:
            raise DatasheetError(f"{path}: included twice in one chain")
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except OSError as error:
            raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None

        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            visit(ROOT / include, chain + [path])

        for entry in data.get("corner", []):
            corners.append((entry["name"], entry.get("process", "")))
        # Command benches that no transistor corner bears on run the RTL or its flow
        for entry in data.get("bench", []):
            if "no_corners" in entry:
                logic.add(entry["name"])
            if "post" in entry:
                posts[entry["name"]] = entry["post"]
        for entry in data.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{path}: a [[spec]] row lacks its name or figure")
            rows.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                            unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
                            corners=tuple(entry.get("corners", ())), samples=entry.get("samples", 0),
                            statistic=entry.get("statistic", "worst"), stretch=entry.get("stretch", False),
                            at=entry.get("at", {})))

    visit(Path(path), [])
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")
    names = [name for name, _ in corners]
    typical = next((name for name, process in corners if process == "tt"), names[0])
    return Config(names, typical, rows, logic, posts)


def load_range_times(config):
    """Windows (start, stop), step up and release of load_range in us, from its post's options."""
    post = config.posts.get("load_range")
    if post is None:
        raise DatasheetError("the configuration has no load_range bench with a post command")
    words = shlex.split(post)

    def option(name):
        if name not in words or words.index(name) + 1 >= len(words):
            raise DatasheetError(f"load_range's post command lacks {name}")
        return words[words.index(name) + 1]

    def microseconds(text):
        match = re.fullmatch(r"([0-9.]+)u", text)
        if match is None:
            raise DatasheetError(f"load_range's post command: {text!r} is not a time in us")
        return float(match.group(1))

    windows = [tuple(microseconds(bound) for bound in window.split(":"))
               for window in option("--windows").split(",")]
    if len(windows) != len(LOAD_RANGE_MA) or any(len(window) != 2 for window in windows):
        raise DatasheetError(f"load_range's post command has {len(windows)} windows, "
                             f"and its deck {len(LOAD_RANGE_MA)} levels")
    return windows, microseconds(option("--up")), microseconds(option("--down"))


# Figures of the run

@dataclass
class Figure:
    value: float
    where: str
    corner: str
    netlist: str


def read_values(path, config):
    """{row: [Figure]} from values.csv. Every line must belong to a row and a corner of the configuration."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise DatasheetError(f"{path}: file is empty")

    header = [name.strip() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)} (header is {','.join(header)})")
    index = {name: header.index(name) for name in COLUMNS}
    rows = {row.name: row for row in config.rows}

    figures = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, the header has {len(header)}")
        entry = {name: fields[column].strip() for name, column in index.items()}
        try:
            value = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}: line {number}: value '{entry['value']}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: line {number}: value {entry['value']} is not finite")
        row = rows.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{path}: line {number}: row '{entry['row']}' is not in the configuration")
        if entry["unit"] != row.unit:
            raise DatasheetError(f"{path}: line {number}: unit '{entry['unit']}', "
                                 f"the row {row.name} has '{row.unit}'")
        corner = re.split(r"[ ,]", entry["where"], maxsplit=1)[0]
        if corner not in config.corners:
            raise DatasheetError(f"{path}: line {number}: '{entry['where']}' names no corner of the configuration")
        if entry["netlist"] not in NETLISTS:
            raise DatasheetError(f"{path}: line {number}: netlist '{entry['netlist']}' is not one of "
                                 f"{', '.join(NETLISTS)}")
        figures.setdefault(row.name, []).append(Figure(value, entry["where"], corner, NETLISTS[entry["netlist"]]))
    return figures


class Run:
    def __init__(self, folder, config_path, partial=False, name=None):
        self.folder = Path(folder)
        self.name = name
        self.spec = self.folder / "spec"
        self.config = read_config(config_path)
        self.figures = read_values(self.spec / "values.csv", self.config)
        self.partial = partial

    @property
    def label(self):
        if self.name:
            return self.name
        folder = self.folder.resolve()
        return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)

    def row(self, name):
        return next(row for row in self.config.rows if row.name == name)

    def file(self, bench, corner, name):
        """Path of a file in a bench's run folder, or None where it is missing and --partial is given."""
        path = self.spec / bench / corner / name
        if path.is_file():
            return path
        what = "file" if path.parent.is_dir() else "run folder"
        if not self.partial:
            raise DatasheetError(f"{path}: no such {what} (--partial plots what there is)")
        return None

    def printed(self, bench, corner, name):
        """A figure that a command bench printed in its command.log, or None with --partial."""
        path = self.file(bench, corner, "command.log")
        if path is None:
            return None
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
        if not found:
            if self.partial:
                return None
            raise DatasheetError(f"{path}: no line '{name} = number'")
        try:
            value = float(found[-1])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = '{found[-1]}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}: {name} is {found[-1]}")
        return value

    def worst(self, name, corner):
        """The least favourable figure of a row at a corner, or None with --partial."""
        row = self.row(name)
        here = [figure.value for figure in self.figures.get(name, []) if figure.corner == corner]
        if here:
            return min(here, key=row.margin)
        if not self.partial:
            raise DatasheetError(f"{self.spec / 'values.csv'}: no figure of {name} at {corner} "
                                 "(--partial plots what there is)")
        return None

    def netlist(self, bench, corners):
        kinds = sorted({figure.netlist for row in self.config.rows if row.bench == bench
                        for figure in self.figures.get(row.name, []) if figure.corner in corners})
        if not kinds:
            return "netlist not recorded"
        return " and ".join(kinds) + (" netlists" if len(kinds) > 1 else " netlist")


# Table

def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        if row.min == row.max:
            return f"{row.min:g}{unit}"
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.min is not None:
        return f"at least {row.min:g}{unit}"
    if row.max is not None:
        return f"at most {row.max:g}{unit}"
    return "none"


def required_corners(row, config):
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [config.typical]
    return list(config.corners)


def corner_cell(row, figures):
    value = min((figure.value for figure in figures), key=row.margin)
    text = f"{value:.4g}"
    statistic = re.search(r", (\S+ of \d+ samples)$", figures[0].where)
    samples = {figure.where for figure in figures if re.search(r"\bsample \d+", figure.where)}
    if statistic:
        text += f" ({statistic[1]})"
    elif samples:
        text += f" (worst of {len(samples)} samples)"
    return text


def status(row, figures, required):
    if not figures:
        text = "not run"
    elif row.min is None and row.max is None:
        text = "reported"
    elif any(row.margin(figure.value) < 0 for figure in figures):
        text = "not met"
    elif set(required) <= {figure.corner for figure in figures}:
        text = "met"
    else:
        text = "met where run"
    return text + " (stretch)" if row.stretch else text


def source(row, figures, config):
    if row.bench == MODEL:
        return "model"
    if row.bench == "flow":
        return "routed controller"
    if row.bench in config.logic:
        return "controller RTL"
    return ", ".join(sorted({figure.netlist for figure in figures}))


def table_rows(run):
    """Header and cells of the table, one line per row of the configuration."""
    config = run.config
    lines = [["Row", "Description", "Limit", *config.corners, "Source", "Status"]]
    for row in config.rows:
        figures = run.figures.get(row.name, [])
        required = required_corners(row, config)
        cells = []
        for corner in config.corners:
            here = [figure for figure in figures if figure.corner == corner]
            cells.append(corner_cell(row, here) if here else "not run" if corner in required else "")
        lines.append([row.name, row.about, limit_text(row), *cells, source(row, figures, run.config),
                      status(row, figures, required)])
    return lines


def rst_text(text):
    return re.sub(r"([\\`*|])", r"\\\1", text)


def table(run):
    lines = [f".. Generated by tools/datasheet.py (make datasheet) from {run.label}.", "",
             ".. list-table:: Electrical characteristics", "   :header-rows: 1", ""]
    for cells in table_rows(run):
        for number, cell in enumerate(cells):
            text = f"``{cell}``" if number == 0 and cell != "Row" else rst_text(cell)
            lines.append(f"   {'* -' if number == 0 else '  -'} {text}".rstrip())
    return "\n".join(lines) + "\n"


# Plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing: python3 -m pip install --target build/python matplotlib, "
                             "then run with PYTHONPATH=build/python") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def read_wave(path, names):
    try:
        data = waveform.read(path)
        waveform.require(data, names, str(path))
    except WaveError as error:
        raise DatasheetError(str(error)) from None
    return data


def clipped(data, name, start, stop, shift=0.0):
    """Samples of a column between start and stop, after moving the record by shift seconds."""
    time = data["time"] + shift
    start, stop = max(start, time[0]), min(stop, time[-1])
    if not stop > start:
        return np.array([]), np.array([])
    return waveform.window(time, data[name], start, stop)


def read_spectrum(path):
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or lines[0] != ["frequency", "amplitude"]:
        raise DatasheetError(f"{path}: header is not 'frequency amplitude'")
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise DatasheetError(f"{path}: a line holds something other than two numbers") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise DatasheetError(f"{path}: needs two finite numbers on each of at least 2 lines")
    return table[:, 0], table[:, 1]


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def shown(run, bench, corners, missing):
    """Caption sentence that names the bench, the corners plotted and the netlist."""
    plotted = [corner for corner in corners if corner not in missing]
    if not plotted:
        return f"The {bench} bench was not run at {listing(corners)}."
    text = f"The {bench} bench at {listing(plotted)}, {run.netlist(bench, plotted)}."
    if missing:
        text += f" Not run at {listing(missing)}."
    return text


def colours(run):
    return {corner: f"C{number}" for number, corner in enumerate(run.config.corners)}


def plot_vout_load(run, axes):
    windows = load_range_times(run.config)[0]
    order = sorted(range(len(windows)), key=lambda number: LOAD_RANGE_MA[number])
    loads = [LOAD_RANGE_MA[number] for number in order]
    missing, levels = [], [1.0]
    for corner in run.config.corners:
        path = run.file("load_range", corner, "wave.dat")
        if path is None:
            missing.append(corner)
            continue
        data = read_wave(path, ["vout"])
        try:
            vout = [waveform.mean(data["time"], data["vout"], windows[number][0] * 1e-6,
                                  windows[number][1] * 1e-6) for number in order]
        except WaveError as error:
            raise DatasheetError(f"{path}: {error}") from None
        axes.plot(loads, vout, marker="o", color=colours(run)[corner], label=corner, linestyle="none")
        levels += vout

    # At least 20 mV tall, so a few millivolts of load regulation don't fill the plot.
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(min(0.99, min(levels) - 0.002), max(1.01, max(levels) + 0.002))
    axes.ticklabel_format(axis="y", useOffset=False)
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("VOUT (V)")
    axes.set_xlim(0, 2.1)
    length = windows[0][1] - windows[0][0]
    return (f"VOUT against load current, each point the mean of the last {length:g} us at one level of "
            "load_range (0.1 mA before and after the full-range steps). "
            + shown(run, "load_range", run.config.corners, missing))


def plot_corners(run, axes, bench, start, stop):
    """VOUT of a bench at each corner between start and stop; returns the corners with no record."""
    missing = []
    for corner in run.config.corners:
        path = run.file(bench, corner, "wave.dat")
        if path is None:
            missing.append(corner)
            continue
        time, vout = clipped(read_wave(path, ["vout"]), "vout", start, stop)
        axes.plot(time * 1e6, vout, color=colours(run)[corner], linewidth=1, label=corner)
    return missing


def plot_load_step(run, axes):
    start, stop = (bound * 1e-6 for bound in STEP_PLOT_US)
    missing = plot_corners(run, axes, "load_step", start, stop)

    typical = run.config.typical
    model = run.file(MODEL, typical, "model_step.dat")
    if model is not None:
        # The model's step is moved onto the transistors' step, should the two benches differ.
        shift = (STEP_US - MODEL_STEP_US) * 1e-6
        time, vout = clipped(read_wave(model, ["vout"]), "vout", start, stop, shift)
        axes.plot(time * 1e6, vout, color=colours(run)[typical], linestyle="--", linewidth=1,
                  label=f"model, {typical}")

    axes.axvline(STEP_US, color="grey", linestyle=":", linewidth=1, label="step")
    axes.set_xlim(*STEP_PLOT_US)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    text = (f"VOUT through the 0.5 to 0.75 mA load step at {STEP_US:g} us. "
            + shown(run, "load_step", run.config.corners, missing))
    if model is None:
        return text + f" The model's step at {typical} is missing."
    moved = f", moved by {STEP_US - MODEL_STEP_US:g} us onto the same step" if STEP_US != MODEL_STEP_US else ""
    return text + f" Dashed, the model bench's step at {typical}{moved}."


def plot_startup(run, axes):
    start, stop = (bound * 1e-6 for bound in STARTUP_PLOT_US)
    missing = plot_corners(run, axes, "startup", start, stop)

    axes.axvline(ENABLE_US, color="grey", linestyle=":", linewidth=1, label="EN")
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(*STARTUP_PLOT_US)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    return (f"Start-up into 2 mA, EN asserted at {ENABLE_US * 1e3:g} ns. "
            + shown(run, "startup", run.config.corners, missing))


def plot_full_step(run, axes):
    _, up, down = load_range_times(run.config)
    start, stop = up - FULL_STEP_BEFORE_US, down + FULL_STEP_AFTER_US
    missing = plot_corners(run, axes, "load_range", start * 1e-6, stop * 1e-6)

    axes.axvline(up, color="grey", linestyle=":", linewidth=1, label="steps")
    axes.axvline(down, color="grey", linestyle=":", linewidth=1)
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(start, stop)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    return (f"VOUT through the full-range load steps, 0.1 to 2 mA at {up:g} us and 2 to 0.1 mA at "
            f"{down:g} us, each with a 1 ns edge. "
            + shown(run, "load_range", run.config.corners, missing))


def plot_startup_light(run, axes):
    windows = load_range_times(run.config)[0]
    stop = windows[0][1]
    missing = plot_corners(run, axes, "load_range", 0.0, stop * 1e-6)

    axes.axvline(ENABLE_US, color="grey", linestyle=":", linewidth=1, label="EN")
    axes.axhline(1.0, color="grey", linestyle=":", linewidth=1)
    axes.set_xlim(0.0, stop)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    return (f"Start-up into 0.1 mA, EN asserted at {ENABLE_US * 1e3:g} ns, the first level of load_range. "
            + shown(run, "load_range", run.config.corners, missing))


def tone(row):
    if "fin" not in row.at:
        raise DatasheetError(f"the row {row.name} sets no tone frequency (at = {{fin = ...}})")
    return row.at["fin"]


def plot_rejection(run, axes):
    model_missing, transistor_missing, levels = [], [], []
    for corner in run.config.corners:
        colour = colours(run)[corner]
        model = {frequency: run.printed(MODEL, corner, name) for frequency, name in MODEL_REJECTION.items()}
        points = [(frequency, value) for frequency, value in model.items() if value is not None]
        if len(points) < len(model):
            model_missing.append(corner)
        if points:
            axes.plot(*zip(*points), marker="o", color=colour, label=corner)
            levels += [value for _, value in points]
        named = bool(points)

        transistors = {tone(run.row(name)): run.worst(name, corner) for name in TRANSISTOR_REJECTION}
        points = [(frequency, value) for frequency, value in transistors.items() if value is not None]
        if len(points) < len(transistors):
            transistor_missing.append(corner)
        if points:
            axes.plot(*zip(*points), color=colour, label=None if named else corner, **TRANSISTOR_MARKER)
            levels += [value for _, value in points]

    # legend entries for the two kinds of figure, in grey
    axes.plot([], [], marker="o", color="grey", label="model")
    axes.plot([], [], color="grey", label="transistors", **TRANSISTOR_MARKER)
    bar = run.row(REJECTION_LIMIT_ROW).min
    axes.axhline(bar, color="grey", linestyle=":", linewidth=1, label=f"limit {bar:g} dB")
    axes.set_xscale("log")
    axes.set_xlim(5e4, 2e7)
    axes.set_ylim(0, max([40, *levels]) + 5)
    axes.set_xlabel("rail tone frequency (Hz)")
    axes.set_ylabel("rejection (dB)")

    plotted = [corner for corner in run.config.corners if corner not in model_missing]
    text = "Rejection of a 30 mV rail tone at 1 mA. "
    text += (f"Lines, the model bench at {listing(plotted)}." if plotted else "The model bench was not run.")
    if plotted and model_missing:
        text += f" Model not run at {listing(model_missing)}."
    psrr = [corner for corner in run.config.corners if corner not in transistor_missing]
    if psrr:
        text += f" Squares, the psrr bench at {listing(psrr)}, {run.netlist('psrr', psrr)}."
        if transistor_missing:
            text += f" The psrr bench was not run at {listing(transistor_missing)}."
    else:
        text += " The psrr bench was not run."
    return text


def plot_spectrum(run, axes):
    typical = run.config.typical
    ripple = {corner: run.printed(MODEL, corner, "ripple_mv") for corner in run.config.corners if corner != typical}
    missing = [corner for corner, value in ripple.items() if value is None]
    known = {corner: value for corner, value in ripple.items() if value is not None}
    worst = max(known, key=known.get) if known else None

    shown_corners = []
    for corner, style in ((worst, {"alpha": 0.8}), (typical, {})):
        if corner is None:
            continue
        path = run.file(MODEL, corner, "model_spectrum.dat")
        if path is None:
            missing.append(corner)
            continue
        frequency, amplitude = read_spectrum(path)
        inside = (frequency >= SPECTRUM_HZ[0]) & (frequency <= SPECTRUM_HZ[1])
        level = 20 * np.log10(np.maximum(amplitude[inside], SPECTRUM_FLOOR_V))
        axes.plot(frequency[inside], level, color=colours(run)[corner], linewidth=0.8, label=corner, **style)
        shown_corners.append(corner)

    axes.set_xscale("log")
    axes.set_xlim(*SPECTRUM_HZ)
    axes.set_ylim(bottom=20 * math.log10(SPECTRUM_FLOOR_V) - 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("VOUT peak amplitude (dBV)")
    text = "Spectrum of VOUT over the model's 200 us record at 1 mA, Hann window."
    if not shown_corners:
        return text + " The model bench was not run."
    text += f" The model bench at {listing(reversed(shown_corners))}"
    text += f", {worst} having the largest ripple of the other corners." if worst in shown_corners else "."
    if missing:
        text += f" Not run at {listing(corner for corner in run.config.corners if corner in missing)}."
    return text


PLOTS = [
    ("datasheet_vout_load.png", "VOUT against load", plot_vout_load),
    ("datasheet_load_step.png", "Load step", plot_load_step),
    ("datasheet_startup.png", "Start-up", plot_startup),
    ("datasheet_full_step.png", "Full-range load steps", plot_full_step),
    ("datasheet_startup_light.png", "Start-up at light load", plot_startup_light),
    ("datasheet_rejection.png", "Rail rejection", plot_rejection),
    ("datasheet_spectrum.png", "Ripple spectrum", plot_spectrum),
]


def write_plots(run, out):
    """Write every PNG and return the figures' reStructuredText with their captions."""
    plt = pyplot()
    lines = [f".. Generated by tools/datasheet.py (make datasheet) from {run.label}.", ""]
    for name, title, draw in PLOTS:
        figure, axes = plt.subplots(figsize=FIGURE_INCHES)
        try:
            caption = draw(run, axes)
            axes.grid(True, which="major", linewidth=0.5, alpha=0.5)
            if axes.get_legend_handles_labels()[0]:
                axes.legend(fontsize="small", ncol=2 if len(axes.get_legend_handles_labels()[0]) > 4 else 1)
            else:
                axes.text(0.5, 0.5, "no data", transform=axes.transAxes, ha="center", va="center")
            figure.tight_layout()
            path = out / name
            # The generator names itself and the run rather than the plotting library's
            # version, so the committed files change only with their data.
            figure.savefig(path, dpi=DPI, metadata={
                "Software": "tools/datasheet.py (make datasheet)",
                "Description": f"Generated by tools/datasheet.py from {run.label}"})
        finally:
            plt.close(figure)
        if path.stat().st_size > MAX_PNG_BYTES:
            raise DatasheetError(f"{path}: {path.stat().st_size} bytes, more than {MAX_PNG_BYTES}")
        lines += [f".. figure:: {name}", f"   :alt: {title}", "", f"   {rst_text(caption)}", ""]
    return "\n".join(lines)


# Model table

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# name printed by the model bench, label, unit, scale, digits
MODEL_ENTRIES = [
    ("unit_beta", "unit β", "mA/V²", 1e3, 3),
    ("unit_threshold_v", "unit V\\ :sub:`T`", "V", 1, 3),
    ("cell_ratio", "unit to cell ratio k", "", 1, 3),
    ("switch_on_ns", "switch on delay", "ns", 1, 3),
    ("switch_off_ns", "switch off delay", "ns", 1, 3),
    ("node_capacitance_f", "VOUT node C", "pF", 1e12, 1),
    ("divider_res_ohm", "R\\ :sub:`div`", "kΩ", 1e-3, 1),
    ("divider_ratio", "divider ratio r", "", 1, 4),
    ("threshold_v", "VOUT threshold V\\ :sub:`th`", "V", 1, 4),
    ("decision_t0_ns", "decision t\\ :sub:`0` at 1 mV", "ns", 1, 3),
    ("decision_tau_ns", "decision τ", "ns", 1, 3),
    ("cmp_rise_ns", "comparator clock rise delay", "ns", 1, 3),
    ("ctrl_rise_ns", "controller clock rise delay", "ns", 1, 3),
    ("undershoot_mv", "load-step undershoot", "mV", 1, 1),
    ("recovery_us", "load-step recovery", "µs", 1, 2),
    ("vout_error_mv", "mean VOUT error, 200 µs at 1 mA", "mV", 1, 2),
    ("ripple_mv", "ripple, 200 µs at 1 mA", "mV", 1, 2),
    ("spur_khz", "largest spur", "kHz", 1, 0),
    ("spur_mv", "largest spur", "mV", 1, 3),
    ("rejection_100khz_db", "rejection at 100 kHz", "dB", 1, 1),
    ("rejection_1mhz_db", "rejection at 1 MHz", "dB", 1, 1),
    ("rejection_10mhz_db", "rejection at 10 MHz", "dB", 1, 1),
    ("transistor_undershoot_mv", "transistor undershoot, same step", "mV", 1, 1),
    ("undershoot_error_pct", "undershoot error against transistors", "%", 1, 1),
]
TYPICAL_ONLY = {"transistor_undershoot_mv", "undershoot_error_pct"}


def model_table(run):
    """Fitted parameters and figures of the model bench at each corner, as printed in its logs."""
    lines = [f".. Generated by tools/datasheet.py (make datasheet) from {run.label}.", "",
             ".. list-table:: Fitted parameters and figures of the model bench", "   :header-rows: 1", "",
             "   * - quantity", "     - unit", *[f"     - {corner}" for corner in CORNERS]]
    for name, label, unit, scale, digits in MODEL_ENTRIES:
        lines += [f"   * - {label}", f"     - {unit}".rstrip()]
        for corner in CORNERS:
            if name in TYPICAL_ONLY and corner != "tt":
                lines.append("     -")
                continue
            value = run.printed("model", corner, name)
            lines.append("     - not run" if value is None else f"     - {value * scale:.{digits}f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/pavdo", help="signoff run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the table, figures and PNGs")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/pavdo.toml")
    parser.add_argument("--name", help="words that name the run in the generated files (default: its folder)")
    parser.add_argument("--partial", action="store_true",
                        help="plot what the run holds and name the missing corners in the captions")
    options = parser.parse_args(argv)

    try:
        run = Run(options.run, options.config, options.partial, options.name)
        options.out.mkdir(parents=True, exist_ok=True)
        text = table(run)
        figures = write_plots(run, options.out)
        (options.out / "datasheet_table.rst").write_text(text)
        (options.out / "datasheet_figures.rst").write_text(figures)
        (options.out / "model_table.rst").write_text(model_table(run))
    except DatasheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
