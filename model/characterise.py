#!/usr/bin/env python3
"""Block simulations at one corner and the real-number model's parameters fitted from them."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import waveform  # noqa: E402
from measure import spice_number  # noqa: E402
from waveform import WaveError  # noqa: E402

PARAMETERS = (
    "supply_v", "unit_beta", "unit_threshold_v", "unit_fit_error_pct", "cell_ratio",
    "switch_on_ns", "switch_off_ns", "node_capacitance_f", "divider_res_ohm", "divider_ratio",
    "threshold_v", "hysteresis_v", "decision_t0_ns", "decision_tau_ns", "decision_fit_error_ns",
    "cmp_rise_ns", "cmp_fall_ns", "ctrl_fall_ns", "ctrl_rise_ns",
)

SUPPLY_OFFSETS = (-0.03, 0.0, 0.03)
OUTPUT_VOLTAGES = tuple(round(0.85 + 0.025 * step, 3) for step in range(9))
DECISION_MAGNITUDES = (0.1e-3, 1e-3, 10e-3, 100e-3)
CAPACITANCE_HZ = 1e6
REFERENCE_V = 0.6
CLOCK_PERIOD = 20e-9

# The threshold bench's full ramp. Shorter ones moved the result by up to 0.2 mV, because the kick
# charge on fb settles through the divider with a time constant of about 0.5 us.
RAMP_SPAN = 12e-3
RAMP_RISE = 2.4e-6
RAMP_START = 200e-9

# A failed operating point falls back to a transient one without an error, so that note fails too.
LOG_FAILURES = re.compile(r"\berror\b|timestep too small|aborted|singular matrix|transient op", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class CharacteriseError(Exception):
    pass


# Output readers

def read_figures(text, names, source="log"):
    """{name: value} of the 'name = value' lines that a deck echoes; every name must appear once, finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise CharacteriseError(f"{source}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise CharacteriseError(f"{source}: {match[1]} = '{match[2]}' is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{source}: {match[1]} = {match[2]} is not finite")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{source}: no value for {', '.join(missing)}")
    return found


def read_table(path, names):
    """Columns of a wrdata file whose scale is not time (a dc or ac sweep)."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise CharacteriseError(f"{path}: no data rows")

    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise CharacteriseError(f"{path}: missing column {', '.join(missing)} (has {' '.join(header)})")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise CharacteriseError(f"{path}: line {number} has {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}: line {number} holds a field that is not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: holds a value that is not finite")
    return {name: table[:, header.index(name)] for name in names}


def read_wave(path, names):
    try:
        data = waveform.read(path)
        waveform.require(data, names, str(path))
    except WaveError as error:
        raise CharacteriseError(str(error)) from None
    return data


def crossing(data, name, level, start, stop, rising=True):
    """First time inside [start, stop] at which data[name] crosses level in the given direction."""
    time = data["time"]
    try:
        t, v = waveform.window(time, data[name], start, stop)
    except WaveError as error:
        raise CharacteriseError(f"{name}: {error}") from None
    found = waveform.first_rise(t, v, level) if rising else waveform.first_rise(t, -v, -level)
    if found is None:
        way = "rise" if rising else "fall"
        raise CharacteriseError(f"{name} does not {way} through {level:.6g} between "
                                f"{start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    return found


# Fits

def triode_current(beta, threshold, vin, vout):
    overdrive = np.asarray(vin, float) - threshold
    vds = np.minimum(np.asarray(vin, float) - np.asarray(vout, float), overdrive)
    return beta * (overdrive * vds - vds ** 2 / 2)


def fit_triode(vin, vout, current):
    """(beta, threshold, largest relative error in %) of the triode law, least squares on relative error."""
    vin, vout, current = (np.asarray(values, float).ravel() for values in (vin, vout, current))
    if not len(vin) == len(vout) == len(current) or len(current) < 3:
        raise CharacteriseError("triode fit needs at least 3 points of vin, vout and current")
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise CharacteriseError("triode fit needs finite, positive currents")

    # For a given threshold the best beta is linear, so only the threshold is searched.
    def residual(threshold):
        shape = triode_current(1.0, threshold, vin, vout)
        if np.any(shape <= 0):
            return math.inf, 0.0
        ratio = shape / current
        beta = np.sum(ratio) / np.sum(ratio ** 2)
        return float(np.sum((beta * ratio - 1) ** 2)), float(beta)

    highest = float(np.min(vin))
    grid = np.linspace(0.0, highest, 1001)
    costs = [residual(threshold)[0] for threshold in grid]
    best = int(np.argmin(costs))
    if not math.isfinite(costs[best]):
        raise CharacteriseError("no threshold gives a positive triode current at every point")
    if best == 0 or best == len(grid) - 1 or not math.isfinite(costs[best + 1]):
        raise CharacteriseError(f"triode threshold {grid[best]:.4g} V lies at the edge of its range")

    # golden section between the grid neighbours
    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    threshold = (low + high) / 2
    beta = residual(threshold)[1]
    error = np.abs(triode_current(beta, threshold, vin, vout) / current - 1)
    return beta, threshold, float(100 * np.max(error))


def decision_means(points):
    """Mean decision time of both signs for each magnitude, from (differential, time) pairs."""
    signs = {}
    for differential, time in points:
        if differential == 0 or not math.isfinite(time):
            raise CharacteriseError(f"decision point ({differential}, {time}) is unusable")
        signs.setdefault(abs(differential), {}).setdefault(differential > 0, []).append(time)
    magnitudes = sorted(signs)
    for magnitude in magnitudes:
        if len(signs[magnitude]) != 2:
            raise CharacteriseError(f"decision at {magnitude * 1e3:.4g} mV lacks one sign")
    means = [np.mean([np.mean(signs[magnitude][sign]) for sign in (True, False)]) for magnitude in magnitudes]
    return np.array(magnitudes), np.array(means)


def fit_decision(magnitudes, times):
    """(t0, tau, largest residual) of t = t0 + tau ln(1 mV / |dv|), least squares."""
    magnitudes, times = np.asarray(magnitudes, float), np.asarray(times, float)
    if len(magnitudes) != len(times) or len(np.unique(np.abs(magnitudes))) < 3:
        raise CharacteriseError("decision fit needs at least 3 distinct magnitudes")
    if not np.all(np.isfinite(times)) or np.any(magnitudes == 0):
        raise CharacteriseError("decision fit needs finite times and nonzero inputs")
    logs = np.log(1e-3 / np.abs(magnitudes))
    matrix = np.column_stack((np.ones_like(logs), logs))
    (t0, tau), *_ = np.linalg.lstsq(matrix, times, rcond=None)
    residuals = times - (t0 + tau * logs)
    return float(t0), float(tau), float(np.max(np.abs(residuals)))


def ramp_thresholds(time, vout, q, level, start, turn):
    """VOUT at the latch's fall on the rising ramp and at its rise on the falling ramp after it."""
    data = {"time": np.asarray(time, float), "vout": np.asarray(vout, float), "q": np.asarray(q, float)}
    stop = data["time"][-1]
    up = crossing(data, "q", level, start, stop, rising=False)
    down = crossing(data, "q", level, up, stop, rising=True)
    if not up < turn < down:
        raise CharacteriseError(f"latch changes at {up * 1e9:.5g} ns and {down * 1e9:.5g} ns, "
                                f"not on either side of the ramp's turn at {turn * 1e9:.5g} ns")
    return waveform.value_at(data["time"], data["vout"], up), waveform.value_at(data["time"], data["vout"], down)


# Decks

def clock_load(text):
    """Capacitance of Cclock in the top-level netlist, in farads."""
    match = re.search(r"^\s*Cclock\s+\S+\s+\S+\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharacteriseError("no Cclock capacitor found in ip/pavdo.sp")
    try:
        value = spice_number(match[1])
    except argparse.ArgumentTypeError:
        raise CharacteriseError(f"Cclock value '{match[1]}' is not a number") from None
    if not value > 0:
        raise CharacteriseError(f"Cclock value '{match[1]}' is not positive")
    return value


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


class Decks:
    def __init__(self, header, netlist, vdd, cclock):
        self.header, self.netlist, self.vdd, self.cclock = header, netlist, vdd, cclock

    def start(self, title, arrays=False, options="reltol=1e-4"):
        lines = [title, f".options method=gear {options}", f".include {self.header}", f".include {self.netlist}"]
        if arrays:
            lines += [f".include {ROOT / 'ip' / name}" for name in ("switch_array.sp", "dither_array.sp", "coarse_array.sp")]
        return "\n".join(lines) + "\n"

    def iv(self):
        supplies = [self.vdd + offset for offset in SUPPLY_OFFSETS]
        return self.start("unit switch on-current over supply and output, and one dither cell") + f"""
* unit switch on, vddd tied to vin
Vin vin 0 {{vdd}}
Von on 0 {{vdd}}
Vout vout 0 1.0
Xunit on vin vout vin 0 unit_switch

* dither cell on its own sources
Vin_cell vin_cell 0 {{vdd}}
Vout_cell vout_cell 0 1.0
Xcell on vin_cell vout_cell vin_cell 0 dither_cell

.control
set wr_singlescale
set wr_vecnames
op
let unit_a = i(Vout)
let cell_a = i(Vout_cell)
echo "unit_a = $&unit_a"
echo "cell_a = $&cell_a"
dc Vout {OUTPUT_VOLTAGES[0]} {OUTPUT_VOLTAGES[-1]} 0.025 Vin {supplies[0]:.6g} {supplies[-1]:.6g} {SUPPLY_OFFSETS[1] - SUPPLY_OFFSETS[0]:.6g}
wrdata iv.dat v(vin) v(vout) i(vout)
.endc
.end
"""

    def switching(self):
        vdd = self.vdd
        ramp = pwl([(0, 0), (5e-9, 0), (5.2e-9, vdd), (25e-9, vdd), (25.2e-9, 0)])
        return self.start("unit switch current edges after its on input") + f"""
Vin vin 0 {{vdd}}
Vout vout 0 1.0
Xunit on vin vout vin 0 unit_switch

* the controller's 0.2 ns output ramp
Von on 0 {ramp}

.save v(on) i(Vout)
.tran 5p 45n

.control
set wr_singlescale
set wr_vecnames
run
wrdata switching.dat v(on) i(vout)
.endc
.end
"""

    def capacitance(self):
        off = " ".join(["off"] * 32)
        cells_off = " ".join(["off"] * 8)
        return self.start("output node capacitance and divider current at VOUT 1.00 V", arrays=True) + f"""
* the divider on its own source, so that its DC current is read alone
Vin vin 0 {{vdd}}
Voff off 0 0
Vout vout 0 dc 1.0 ac 1
Vdiv vout_div 0 dc 1.0 ac 1
Xdecap vout 0 decap
Xdivider vout_div fb tap_low tap_high 0 divider
Xmain {off} vin vout vin 0 switch_array
Xdither {cells_off} vin vout vin 0 dither_array
Xcoarse off off off vin vout vin 0 coarse_array

.control
op
let divider_a = -i(Vdiv)
let divider_ratio = v(fb)
echo "divider_a = $&divider_a"
echo "divider_ratio = $&divider_ratio"
ac lin 1 {CAPACITANCE_HZ:.6g} {CAPACITANCE_HZ:.6g}
let node_f = -imag(i(Vout) + i(Vdiv)) / (2 * pi * {CAPACITANCE_HZ:.6g})
echo "node_f = $&node_f"
.endc
.end
"""

    def clock_source(self, supply):
        """The bench clock into clock_buffer on one supply, with the controller's clock load."""
        return f"""* 50 MHz clock through 1 kohm with 200 ps edges
Vck ck_src 0 pulse(0 {{vdd}} 5n 200p 200p 9.8n 20n)
Rck ck_src clk_in 1k
Ven en 0 {{vdd}}
Xbuf clk_in en clk_cmp clk_ctrl {supply} {supply} 0 clock_buffer
Cctrl clk_ctrl 0 {self.cclock:.6g}
"""

    def threshold(self, centre=1.0, span=RAMP_SPAN, rise_time=RAMP_RISE, start=RAMP_START):
        low, high = centre - span, centre + span
        ramp = pwl([(0, low), (start, low), (start + rise_time, high), (start + 2 * rise_time, low)])
        return self.start("comparator threshold through the divider and reference filter, beside the windows",
                          options="reltol=1e-4 trtol=1") + f"""
* trtol at 1 as in the threshold bench, which stopped with "timestep too small" at the default.
Vdda vdda 0 {{vdd}}

{self.clock_source('vdda')}
* reference, 0.6 V through 1 kohm
Vref ref_src 0 0.6
Rref ref_src vref 1k
Xref vref 0 ref_filter

* output ramp, 0.2 mV a clock up and then down
Vout vout 0 {ramp}
Xdiv vout fb tap_low tap_high 0 divider
Xcmp clk_cmp vref fb outp outn vdda 0 comparator
Xlat outp outn q qb vdda 0 sr_latch
Cq q 0 3f
Cqb qb 0 3f

* window comparators beside it, as in the top level
Xwindow_ref vref window_ref 0 window_reference
Xlow clk_cmp window_ref tap_low low_now low_off vdda 0 comparator
Xlow_latch low_now low_off low low_b vdda 0 sr_latch
Xhigh clk_cmp tap_high window_ref high_now high_off vdda 0 comparator
Xhigh_latch high_now high_off high high_b vdda 0 sr_latch
Clow low 0 3f
Chigh high 0 3f
Clow_b low_b 0 3f
Chigh_b high_b 0 3f

.save v(vout) v(q)
.tran 0.5n {start + 2 * rise_time:.6g}

.control
set wr_singlescale
set wr_vecnames
run
wrdata threshold.dat v(vout) v(q)
.endc
.end
"""

    def decision(self, differentials):
        # each differential holds for one clock cycle, changing 10 ns before its rising edge
        positive, negative = [(0, 0.6 + differentials[0] / 2)], [(0, 0.6 - differentials[0] / 2)]
        for cycle in range(1, len(differentials)):
            change = 15e-9 + CLOCK_PERIOD * (cycle - 1)
            positive += [(change, 0.6 + differentials[cycle - 1] / 2), (change + 0.2e-9, 0.6 + differentials[cycle] / 2)]
            negative += [(change, 0.6 - differentials[cycle - 1] / 2), (change + 0.2e-9, 0.6 - differentials[cycle] / 2)]
        stop = 5e-9 + CLOCK_PERIOD * len(differentials)
        return self.start("comparator and latch decision time against the input difference") + f"""
Vcmp vdda 0 {{vdd}}
Vclk vclk 0 {{vdd}}

{self.clock_source('vclk')}
* inputs about 0.6 V through 1 kohm
Vp p_src 0 {pwl(positive)}
Vn n_src 0 {pwl(negative)}
Rp p_src inp 1k
Rn n_src inn 1k

Xcmp clk_cmp inp inn outp outn vdda 0 comparator
Xlat outp outn q qb vdda 0 sr_latch
Cq q 0 3f
Cqb qb 0 3f

.save v(clk_cmp) v(q)
.tran 10p {stop:.6g}

.control
set wr_singlescale
set wr_vecnames
run
wrdata decision.dat v(clk_cmp) v(q)
.endc
.end
"""

    def clock(self):
        return self.start("clock buffer delays into the comparator and the controller clock load") + f"""
Vdda vdda 0 {{vdd}}

{self.clock_source('vdda')}
* the comparator's clock pin as the other load
Xcmp clk_cmp inp inn outp outn vdda 0 comparator
Vinp inp 0 0.601
Vinn inn 0 0.6

.save v(ck_src) v(clk_cmp) v(clk_ctrl)
.tran 10p 90n

.control
set wr_singlescale
set wr_vecnames
run
wrdata clock.dat v(ck_src) v(clk_cmp) v(clk_ctrl)
.endc
.end
"""


# Runs

class Runner:
    def __init__(self, folder):
        self.folder = folder
        self.seconds = {}

    def run(self, name, deck, outputs=()):
        """Run one deck in the output folder and return its log; fails on any sign of a failed simulation."""
        deck_path, log_path = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck_path.write_text(deck)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                    capture_output=True, text=True)
        except OSError as error:
            raise CharacteriseError(f"{name}: cannot start ngspice ({error.strerror})") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.seconds[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode != 0:
            raise CharacteriseError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
        failure = LOG_FAILURES.search(log)
        if failure:
            line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0].strip()
            raise CharacteriseError(f"{name}: ngspice reported '{line}', see {log_path}")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise CharacteriseError(f"{name}: ngspice wrote no {output}, see {log_path}")
        return log


def unit_parameters(runner, decks, vdd):
    log = runner.run("iv", decks.iv(), ["iv.dat"])
    single = read_figures(log, ("unit_a", "cell_a"), "iv.log")
    if not (single["unit_a"] > 0 and single["cell_a"] > 0):
        raise CharacteriseError(f"iv.log: unit {single['unit_a']:.4g} A and cell {single['cell_a']:.4g} A")

    table = read_table(runner.folder / "iv.dat", ("v(vin)", "v(vout)", "i(vout)"))
    vin, vout, current = table["v(vin)"], table["v(vout)"], table["i(vout)"]

    # every grid point exactly once, so a short or stale sweep is caught
    points = []
    for offset in SUPPLY_OFFSETS:
        for output in OUTPUT_VOLTAGES:
            match = np.flatnonzero((np.abs(vin - (vdd + offset)) < 1e-6) & (np.abs(vout - output) < 1e-6))
            if len(match) != 1:
                raise CharacteriseError(f"iv.dat: {len(match)} rows at vin {vdd + offset:.4g} V, vout {output:.4g} V")
            points.append(match[0])
    beta, threshold, error = fit_triode(vin[points], vout[points], current[points])
    return {"unit_beta": beta, "unit_threshold_v": threshold, "unit_fit_error_pct": error,
            "cell_ratio": single["unit_a"] / single["cell_a"]}


def switch_parameters(runner, decks, vdd):
    runner.run("switching", decks.switching(), ["switching.dat"])
    data = read_wave(runner.folder / "switching.dat", ("v(on)", "i(vout)"))
    time, current = data["time"], data["i(vout)"]
    off_before = waveform.mean(time, current, 3e-9, 5e-9)
    on = waveform.mean(time, current, 20e-9, 25e-9)
    off_after = waveform.mean(time, current, 40e-9, 45e-9)
    if not on > 10 * max(abs(off_before), abs(off_after)):
        raise CharacteriseError(f"switching.dat: on current {on:.4g} A against off {off_before:.4g} A")

    on_edge = crossing(data, "v(on)", vdd / 2, 4e-9, 10e-9, rising=True)
    on_current = crossing(data, "i(vout)", (off_before + on) / 2, on_edge, 20e-9, rising=True)
    off_edge = crossing(data, "v(on)", vdd / 2, 24e-9, 30e-9, rising=False)
    off_current = crossing(data, "i(vout)", (on + off_after) / 2, off_edge, 40e-9, rising=False)
    return {"switch_on_ns": 1e9 * (on_current - on_edge), "switch_off_ns": 1e9 * (off_current - off_edge)}


def node_parameters(runner, decks):
    log = runner.run("capacitance", decks.capacitance())
    figures = read_figures(log, ("divider_a", "divider_ratio", "node_f"), "capacitance.log")
    if not figures["divider_a"] > 0 or not figures["node_f"] > 0 or not 0 < figures["divider_ratio"] < 1:
        raise CharacteriseError(f"capacitance.log: divider {figures['divider_a']:.4g} A, "
                                f"ratio {figures['divider_ratio']:.4g}, node {figures['node_f']:.4g} F")
    return {"node_capacitance_f": figures["node_f"], "divider_res_ohm": 1.0 / figures["divider_a"],
            "divider_ratio": figures["divider_ratio"]}


def threshold_parameters(runner, decks, vdd, divider_ratio, span=RAMP_SPAN, rise_time=RAMP_RISE, start=RAMP_START):
    # The ramp is centred where the divider's DC ratio puts FB at the reference, so that a divider
    # off its ratio moves the threshold instead of leaving it outside the ramp.
    centre = REFERENCE_V / divider_ratio
    runner.run("threshold", decks.threshold(centre, span, rise_time, start), ["threshold.dat"])
    data = read_wave(runner.folder / "threshold.dat", ("v(vout)", "v(q)"))
    try:
        up, down = ramp_thresholds(data["time"], data["v(vout)"], data["v(q)"], vdd / 2, start, start + rise_time)
    except CharacteriseError as error:
        raise CharacteriseError(f"threshold.dat, ramp of +-{span * 1e3:.3g} mV about {centre:.4f} V: {error}") from None
    return {"threshold_v": (up + down) / 2, "hysteresis_v": up - down}


def decision_sequence():
    """Differentials of the decision deck: three warm-up cycles, then each magnitude with both signs."""
    warm_up = [-1e-3, 1e-3, -1e-3]
    measured = [sign * magnitude for magnitude in DECISION_MAGNITUDES for sign in (1, -1)]
    return warm_up + measured, len(warm_up)


def decision_parameters(runner, decks, vdd):
    differentials, first = decision_sequence()
    runner.run("decision", decks.decision(differentials), ["decision.dat"])
    data = read_wave(runner.folder / "decision.dat", ("v(clk_cmp)", "v(q)"))

    # the latch must change at every cycle, rising for a positive input
    points = []
    for cycle in range(first, len(differentials)):
        edge = 5.1e-9 + CLOCK_PERIOD * cycle
        clock = crossing(data, "v(clk_cmp)", vdd / 2, edge - 1e-9, edge + 5e-9, rising=True)
        decided = crossing(data, "v(q)", vdd / 2, clock, edge + 10e-9, rising=differentials[cycle] > 0)
        points.append((differentials[cycle], 1e9 * (decided - clock)))
    magnitudes, means = decision_means(points)
    t0, tau, error = fit_decision(magnitudes, means)
    return {"decision_t0_ns": t0, "decision_tau_ns": tau, "decision_fit_error_ns": error}


def clock_parameters(runner, decks, vdd):
    runner.run("clock", decks.clock(), ["clock.dat"])
    data = read_wave(runner.folder / "clock.dat", ("v(ck_src)", "v(clk_cmp)", "v(clk_ctrl)"))
    half = vdd / 2

    # the fourth cycle, long after start-up
    source_rise = crossing(data, "v(ck_src)", half, 62e-9, 68e-9, rising=True)
    source_fall = crossing(data, "v(ck_src)", half, source_rise, source_rise + 12e-9, rising=False)
    next_rise = source_rise + CLOCK_PERIOD
    return {
        "cmp_rise_ns": 1e9 * (crossing(data, "v(clk_cmp)", half, source_rise, source_fall, True) - source_rise),
        "cmp_fall_ns": 1e9 * (crossing(data, "v(clk_cmp)", half, source_fall, next_rise, False) - source_fall),
        "ctrl_fall_ns": 1e9 * (crossing(data, "v(clk_ctrl)", half, source_rise, source_fall, False) - source_rise),
        "ctrl_rise_ns": 1e9 * (crossing(data, "v(clk_ctrl)", half, source_fall, next_rise, True) - source_fall),
    }


def characterise(folder, environment):
    try:
        header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
        vdd = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        raise CharacteriseError(f"{error.args[0]} is not set; run under signoff") from None
    except ValueError:
        raise CharacteriseError(f"SIGNOFF_VDD '{environment['SIGNOFF_VDD']}' is not a number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise CharacteriseError(f"{path} does not exist")

    decks = Decks(header.resolve(), netlist.resolve(), vdd, clock_load((ROOT / "ip" / "pavdo.sp").read_text()))
    runner = Runner(folder)
    parameters = {"supply_v": vdd}
    parameters.update(unit_parameters(runner, decks, vdd))
    parameters.update(switch_parameters(runner, decks, vdd))
    parameters.update(node_parameters(runner, decks))
    parameters.update(threshold_parameters(runner, decks, vdd, parameters["divider_ratio"]))
    parameters.update(decision_parameters(runner, decks, vdd))
    parameters.update(clock_parameters(runner, decks, vdd))
    return parameters, runner.seconds


def parameter_text(parameters):
    return "\n".join(f"{name} = {parameters[name]:.6g}" for name in PARAMETERS)


def write_parameters(folder, parameters):
    (Path(folder) / "parameters.txt").write_text(parameter_text(parameters) + "\n")


def timing_line(seconds):
    timing = ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items())
    return (f"{os.environ.get('SIGNOFF_CORNER', 'corner not set')}: ngspice CPU {sum(seconds.values()):.1f} s "
            f"({timing})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="folder for decks, logs and parameters.txt (default $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    folder = options.out or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if folder is None:
        parser.error("give --out or set SIGNOFF_DIR")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").unlink(missing_ok=True)

    try:
        parameters, seconds = characterise(folder, os.environ)
    except (CharacteriseError, OSError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1

    write_parameters(folder, parameters)
    print(parameter_text(parameters))
    print(f"characterise.py: {timing_line(seconds)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
