#!/usr/bin/env python3
"""Sign-off figures of one PAVDO bench, read from its wave.dat."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import waveform
from fft import tone, whole_periods
from waveform import WaveError

# A window opens on a settled loop once VOUT has stayed within this of the window's mean
SETTLED_V = 15e-3

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


# Option values

def spice_number(text):
    """Number with an optional SPICE scale and unit (4u, 200n, 15mV, 1e-6)."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def span(text):
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not a window START:STOP")
    start, stop = (spice_number(part) for part in parts)
    if not stop > start:
        raise argparse.ArgumentTypeError(f"window '{text}' does not end after it starts")
    return start, stop


def spans(text):
    return [span(part) for part in text.split(",")]


# Figures

class Figures:
    def __init__(self):
        self.values = {}
        self.missing = {}

    def add(self, name, value, why=None):
        if value is None or not math.isfinite(value):
            self.missing[name] = why or "no finite value"
        else:
            self.values[name] = value


def enable_time(data):
    time, en = data["time"], data["en"]
    if not en[-1] > 0:
        raise WaveError(f"en ends at {en[-1]:.6g}, never asserted")
    rise = waveform.first_rise(time, en, en[-1] / 2)
    if rise is None:
        raise WaveError(f"en never rises through {en[-1] / 2:.6g}")
    return rise


def settled_margin(time, value, start, stop, band):
    """Time from the last sample outside the window's mean +/- band, before the window, to its
    start: positive when the loop had settled before the window opened."""
    centre = waveform.mean(time, value, start, stop)
    before = (time <= start) & (np.abs(value - centre) > band)
    if not before.any():
        return None
    return start - time[before][-1]


def add_margin(figures, name, margin):
    figures.add(name, None if margin is None else 1e6 * margin, "the signal never leaves the band before the window")


def steady(data, options, figures):
    time, vout = data["time"], data["vout"]
    enable = enable_time(data)
    start, stop = (enable + edge for edge in options.window)

    figures.add("vout_v", waveform.mean(time, vout, start, stop))
    figures.add("ripple_mv", 1e3 * waveform.peak_to_peak(time, vout, start, stop))
    high = waveform.time_above(time, data["fine"], data["en"][-1] / 2, start, stop)
    figures.add("fine_pct", 100 * high / (stop - start))
    add_margin(figures, "settled_margin_us", settled_margin(time, vout, start, stop, SETTLED_V))


def load_range(data, options, figures):
    time, vout = data["time"], data["vout"]
    means = [waveform.mean(time, vout, start, stop) for start, stop in options.windows]

    figures.add("vout_error_mv", 1e3 * max(abs(mean - options.target) for mean in means))
    for number, mean in enumerate(means, 1):
        figures.add(f"vout_mean_v_{number}", mean)
    margins = [settled_margin(time, vout, start, stop, SETTLED_V) for start, stop in options.windows]
    add_margin(figures, "settled_margin_us", None if None in margins else min(margins))
    if options.up is not None or options.down is not None:
        full_range(time, vout, options, means, figures)
        waveform.require(data, ("en",), "the start-up peak")
        enable = enable_time(data)
        figures.add("start_peak_mv", 1e3 * (waveform.maximum(time, vout, enable, options.windows[0][0]) - options.target))


def full_range(time, vout, options, means, figures):
    """Undershoot after the step up, overshoot after the step down, the rebound and the dip that
    follow them, and the slower recovery.

    Each step is judged against the window that ends last before it, and recovers into the
    window that opens first after it."""
    if options.up is None or options.down is None or not options.down > options.up:
        raise WaveError("the full-range steps need --up and then --down")

    def before(step):
        found = [index for index, (start, stop) in enumerate(options.windows) if stop <= step]
        if not found:
            raise WaveError(f"no window ends before the step at {step:.6g} s")
        return found[-1]

    def after(step):
        found = [index for index, (start, stop) in enumerate(options.windows) if start >= step]
        if not found:
            raise WaveError(f"no window opens after the step at {step:.6g} s")
        return found[0]

    settled_up = after(options.up)
    settled_down = after(options.down)
    # The step up: its lowest point, then the highest VOUT after it until the release, which the
    # hand-over must not lift above the settled 2 mA level
    rising = waveform.window(time, vout, options.up, options.down)[1]
    lowest = np.argmin(rising)
    figures.add("full_undershoot_mv", 1e3 * (means[before(options.up)] - rising[lowest]))
    figures.add("full_rebound_mv", 1e3 * (np.max(rising[lowest:]) - means[settled_up]))
    # The release: its highest point, then the lowest VOUT after it until the next window opens
    falling = waveform.window(time, vout, options.down, options.windows[settled_down][0])[1]
    highest = np.argmax(falling)
    figures.add("full_overshoot_mv", 1e3 * (falling[highest] - means[before(options.down)]))
    figures.add("full_redip_mv", 1e3 * (means[settled_down] - np.min(falling[highest:])))
    recoveries = []
    for step, index in ((options.up, settled_up), (options.down, settled_down)):
        start = options.windows[index][0]
        t, v = waveform.window(time, vout, step, start)
        outside = np.flatnonzero(np.abs(v - means[index]) > options.band)
        if len(outside) and outside[-1] == len(t) - 1:
            recoveries.append(None)
        else:
            recoveries.append(0.0 if not len(outside) else t[outside[-1] + 1] - step)
    figures.add("full_recovery_us", None if None in recoveries else 1e6 * max(recoveries),
                "vout is not back within the band when the window after a step opens")

    # The other level changes between windows, where no full-range step lies: the lowest VOUT below
    # the level before, and the highest VOUT after that point above the level after
    dips, rebounds = [], []
    for index in range(len(options.windows) - 1):
        start, stop = options.windows[index][1], options.windows[index + 1][0]
        if any(start <= step <= stop for step in (options.up, options.down)):
            continue
        values = waveform.window(time, vout, start, stop)[1]
        lowest = np.argmin(values)
        dips.append(means[index] - values[lowest])
        rebounds.append(np.max(values[lowest:]) - means[index + 1])
    if dips:
        figures.add("other_undershoot_mv", 1e3 * max(dips))
        figures.add("other_rebound_mv", 1e3 * max(rebounds))


def load_step(data, options, figures):
    time, vout = data["time"], data["vout"]
    step, end = options.step, time[-1]
    before = waveform.mean(time, vout, step - options.before, step)
    add_margin(figures, "settled_margin_us", settled_margin(time, vout, step - options.before, step, SETTLED_V))

    # overshoot counts only after the lowest point, so a spike at the step itself is not one
    values = waveform.window(time, vout, step, end)[1]
    lowest = np.argmin(values)
    figures.add("undershoot_mv", 1e3 * (before - values[lowest]))
    figures.add("overshoot_mv", 1e3 * (np.max(values[lowest:]) - before))
    settled = waveform.settle_time(time, vout, before, options.band, after=step)
    figures.add("recovery_us", None if settled is None else 1e6 * (settled - step),
                f"vout is still outside {before:.6g} V +/- {1e3 * options.band:.6g} mV at the end")


def psrr(data, options, figures):
    time, vin, vout = data["time"], data["vin"], data["vout"]
    # Without --start, the window is the record's last periods (at least --least long), so that the
    # deck alone decides how long the loop settles first.
    start = options.start
    if start is None:
        start = time[-1] - max(options.periods / options.fin, options.least)
        if start < time[0]:
            raise WaveError(f"the record is shorter than the {time[-1] - start:.6g} s window")
    _, stop = whole_periods(options.fin, start, time[-1])
    vin_tone = tone(time, vin, options.fin, start, stop)
    vout_tone = tone(time, vout, options.fin, start, stop)

    figures.add("vin_tone_mv", 1e3 * vin_tone)
    figures.add("vout_tone_mv", 1e3 * vout_tone)
    if vin_tone > 0 and vout_tone > 0:
        figures.add("rejection_db", 20 * math.log10(vin_tone / vout_tone))
    else:
        figures.add("rejection_db", None, "no tone on vin or vout")

    centre = waveform.mean(time, vout, start, stop)
    figures.add("deviation_mv", 1e3 * np.max(np.abs(waveform.window(time, vout, start, stop)[1] - centre)))

    # Time outside fine mode is measured as time below the level, so that a window spent
    # wholly in fine mode gives exactly zero.
    level = data["en"][-1] / 2
    figures.add("fine_pct", 100 * waveform.time_above(time, data["fine"], level, start, stop) / (stop - start))
    figures.add("main_ns", 1e9 * waveform.time_above(time, -data["fine"], -level, start, stop))
    low = (time <= start) & (data["fine"] < level)
    figures.add("fine_margin_us", 1e6 * (start - time[low][-1]) if low.any() else None,
                "fine is never low before the window")


def startup(data, options, figures):
    time, vout = data["time"], data["vout"]
    enable = enable_time(data)

    settled = waveform.settle_time(time, vout, options.target, options.band, after=enable)
    figures.add("settle_us", None if settled is None else 1e6 * (settled - enable),
                f"vout is still outside {options.target:.6g} V +/- {1e3 * options.band:.6g} mV at the end")
    last = waveform.mean(time, vout, time[-1] - options.last, time[-1])
    figures.add("settled_error_mv", 1e3 * (last - options.target))
    figures.add("peak_mv", 1e3 * (waveform.maximum(time, vout, enable, time[-1]) - options.target))


def late_reference(data, options, figures):
    time, vout = data["time"], data["vout"]
    enable = enable_time(data)
    arrival = waveform.first_rise(time, data["vref"], options.level)
    if arrival is None:
        raise WaveError(f"vref never rises through {options.level:.6g} V")
    if not arrival > enable:
        raise WaveError(f"vref rises through {options.level:.6g} V at {arrival:.6g} s, "
                        f"not after en at {enable:.6g} s")

    figures.add("off_mv", 1e3 * waveform.maximum(time, vout, enable, arrival))
    settled = waveform.settle_time(time, vout, options.target, options.band, after=arrival)
    figures.add("settle_us", None if settled is None else 1e6 * (settled - arrival),
                f"vout is still outside {options.target:.6g} V +/- {1e3 * options.band:.6g} mV at the end")
    figures.add("peak_mv", 1e3 * (waveform.maximum(time, vout, arrival, time[-1]) - options.target))


def quiescent(data, options, figures):
    time, vout = data["time"], data["vout"]
    enable = enable_time(data)
    start, stop = (enable + edge for edge in options.window)

    supply = waveform.mean(time, data["ivin"] + data["ivdda"], start, stop)
    load = waveform.mean(time, data["iload"], start, stop)
    # Part of the supply current charges the output capacitor while vout drifts,
    # so take that charge out to leave the static current alone.
    charge = options.cout * (waveform.value_at(time, vout, stop) - waveform.value_at(time, vout, start))
    figures.add("analog_iq_ua", 1e6 * (supply - load - charge / (stop - start)))
    add_margin(figures, "settled_margin_us", settled_margin(time, vout, start, stop, SETTLED_V))


def load_train(data, options, figures):
    """Dips of a train of load changes, when the low window answers each step up, and whether
    the array's drive holds through each window event's hand-over from the direct path to the
    state."""
    time, vout = data["time"], data["vout"]
    # drive in units: the controller's outputs over their high level
    high = data["en"][-1]
    drive = (data["main"] + data["coarse"]) / high
    coarse = data["coarse"] / high
    changes = options.changes
    if len(changes) < 2 or sorted(changes) != changes:
        raise WaveError("the train needs two or more --changes in time order")
    level_start, level_stop = options.level
    final_start, final_stop = options.final
    if not (level_stop <= changes[0] and changes[-1] < final_start):
        raise WaveError("the level window must end before the train and the final window open after it")

    before = waveform.mean(time, vout, level_start, level_stop)
    after = waveform.mean(time, vout, final_start, final_stop)
    add_margin(figures, "settled_margin_us", settled_margin(time, vout, level_start, level_stop, SETTLED_V))
    figures.add("train_undershoot_mv", 1e3 * (before - waveform.minimum(time, vout, changes[0], final_start)))
    figures.add("first_undershoot_mv", 1e3 * (before - waveform.minimum(time, vout, changes[0], changes[1])))
    figures.add("train_overshoot_mv", 1e3 * (waveform.maximum(time, vout, changes[0], final_start) - before))
    settled = waveform.settle_time(time, vout, after, options.band, after=changes[-1])
    figures.add("train_recovery_us", None if settled is None or settled > final_start else 1e6 * (settled - changes[-1]),
                "vout is not back within the band of the final level when its window opens")

    # Each step up whose VOUT passes the low window must turn a coarse cell on. The answer is
    # timed from VOUT's crossing, and a crossing with no answer before the next change leaves the
    # figure unmeasured.
    ends = changes[1:] + [final_start]
    delays, drops, answered = [], [], 0
    for start, stop in zip(changes[::2], ends[::2]):
        t, v = waveform.window(time, vout, start, stop)
        below = np.flatnonzero(v < options.window_low)
        if not len(below):
            continue
        crossing = t[below[0]]
        on = np.flatnonzero((time >= start) & (time <= stop) & (coarse > 0.5))
        if not len(on):
            figures.add("answer_ns", None, f"the step at {start:.6g} s passed the low window and no coarse cell turned on")
            return
        answer = time[on[0]]
        answered += 1
        delays.append(answer - crossing)
        # From the answer until just past the state update that takes the coarse units into the
        # main array, the drive may only rise
        t, d = waveform.window(time, drive, answer, answer + options.handover)
        drops.append(np.max(np.maximum.accumulate(d) - d))
    figures.add("answered_steps", answered)
    if delays:
        figures.add("answer_ns", 1e9 * max(delays))
        figures.add("handover_drop_units", max(drops))
    else:
        figures.add("answer_ns", None, "no step up passed the low window")


# bench: (function, columns, options as (flag, type, default, help))
BENCHES = {
    "steady": (steady, ("vout", "en", "fine"), [
        ("--window", span, "4u:6u", "window relative to t_en")]),
    "load_range": (load_range, ("vout",), [
        ("--windows", spans, "3u:4u,6u:7u,9u:10u", "absolute windows, comma separated"),
        ("--target", spice_number, "1.0", "target output voltage"),
        ("--up", spice_number, None, "absolute time of the full-range step up, if there is one"),
        ("--down", spice_number, None, "absolute time of the full-range step down"),
        ("--band", spice_number, "15m", "recovery band around the following window's mean")]),
    "load_step": (load_step, ("vout",), [
        ("--step", spice_number, "5u", "absolute time of the load step"),
        ("--band", spice_number, "15m", "recovery band around the pre-step mean"),
        ("--before", spice_number, "1u", "length of the pre-step window")]),
    "psrr": (psrr, ("vin", "vout", "fine", "en"), [
        ("--fin", spice_number, "1e6", "tone frequency"),
        ("--start", spice_number, None, "absolute start of the window, else the record's last periods"),
        ("--periods", int, 4, "periods at the end of the record, without --start"),
        ("--least", spice_number, "1u", "shortest window at the end of the record, without --start")]),
    "startup": (startup, ("vout", "en"), [
        ("--target", spice_number, "1.0", "target output voltage"),
        ("--band", spice_number, "15m", "settling band around the target"),
        ("--last", spice_number, "1u", "length of the final window")]),
    "late_reference": (late_reference, ("vout", "en", "vref"), [
        ("--level", spice_number, "0.3", "vref level that marks the reference's arrival"),
        ("--target", spice_number, "1.0", "target output voltage"),
        ("--band", spice_number, "15m", "settling band around the target")]),
    "load_train": (load_train, ("vout", "en", "coarse", "main"), [
        ("--level", span, "1.79u:2.09u", "absolute window of the level before the train"),
        ("--changes", lambda text: [spice_number(part) for part in text.split(",")], "2.098u,2.298u,2.498u",
         "absolute times of the load changes, steps up first and then alternating"),
        ("--final", span, "3.1u:3.4u", "absolute window of the level after the train"),
        ("--window-low", spice_number, "0.8", "VOUT threshold of the low window"),
        ("--handover", spice_number, "21n", "time from a window's answer past the state update that takes it over"),
        ("--band", spice_number, "15m", "recovery band around the final level")]),
    "quiescent": (quiescent, ("vout", "en", "ivin", "ivdda", "iload"), [
        ("--window", span, "4u:6u", "window relative to t_en"),
        ("--cout", spice_number, "200p", "output capacitance")]),
}


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--file", type=Path, help="wave file (default $SIGNOFF_DIR/wave.dat)")
    top = argparse.ArgumentParser(prog="measure.py", description="Print the sign-off figures of a bench.")
    benches = top.add_subparsers(dest="bench", required=True, metavar="BENCH")
    for name, (_, _, options) in BENCHES.items():
        bench = benches.add_parser(name, parents=[common])
        for flag, kind, default, about in options:
            bench.add_argument(flag, type=kind, default=default, help=f"{about} (default {default})")
    return top


def main(argv=None):
    top = parser()
    options = top.parse_args(argv)
    if options.file is None:
        if not os.environ.get("SIGNOFF_DIR"):
            top.error("give --file or set SIGNOFF_DIR")
        options.file = Path(os.environ["SIGNOFF_DIR"]) / "wave.dat"
    function, columns, _ = BENCHES[options.bench]

    try:
        data = waveform.read(options.file)
        waveform.require(data, columns, str(options.file))
    except WaveError as error:
        print(f"measure.py {options.bench}: {error}", file=sys.stderr)
        return 1

    figures = Figures()
    try:
        function(data, options, figures)
    except WaveError as error:
        print(f"measure.py {options.bench}: {options.file}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.values.items():
        print(f"{name} = {value:.6g}")
    for name, why in figures.missing.items():
        print(f"measure.py {options.bench}: {name} not measured, {why}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
