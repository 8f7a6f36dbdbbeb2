#!/usr/bin/env python3
"""Model bench: fit the real-number model to block simulations at this corner, run its long records,
and at typical compare its load step with the transistors'."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import sweep  # noqa: E402
import waveform  # noqa: E402
from fft import largest_spur, spectrum, tone, whole_periods  # noqa: E402
from waveform import WaveError  # noqa: E402

STEP_US = 2.5             # load step, late enough for fine mode at every corner
STEP_STOP_US = 3.6
BEFORE_US = 0.8           # pre-step mean
BAND_V = 0.015
RIPPLE_WINDOW_US = 200.0
REJECTION_HZ = (1e5, 1e6, 1e7)
LOAD_MA = 1.0
RAIL_OHM = 1.0


class BenchError(Exception):
    pass


def read_parameters(path):
    parameters = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise BenchError(f"{path}: line {number} is not 'name = value': {line}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"{path}: {match.group(1)} is {value}")
        parameters[match.group(1)] = value
    if not parameters:
        raise BenchError(f"{path}: no parameters")
    return parameters


def characterise(folder):
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([sys.executable, str(ROOT / "model/characterise.py"), "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "characterise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"block characterisation failed:\n{result.stdout}{result.stderr}")
    return folder / "parameters.txt", read_parameters(folder / "parameters.txt")


def run_model(binary, corner, parameters, wave, **case):
    arguments = {"corner": corner, "parameters": parameters, "rail_ohm": RAIL_OHM, "wave": wave, **case}
    result = subprocess.run([str(binary), *(f"+{key}={value}" for key, value in arguments.items())],
                            capture_output=True, text=True)
    if result.returncode != 0 or "vout_v = " not in result.stdout:
        raise BenchError(f"model run {case} failed:\n{result.stdout}{result.stderr}")
    return waveform.read(wave)


def load_step_figures(data, step):
    time, vout = data["time"], data["vout"]
    before = waveform.mean(time, vout, step - BEFORE_US * 1e-6, step)
    values = waveform.window(time, vout, step, time[-1])[1]
    lowest = int(np.argmin(values))
    settled = waveform.settle_time(time, vout, before, BAND_V, after=step)
    if settled is None:
        raise BenchError(f"VOUT still outside {before:.4f} V +- {BAND_V * 1e3:.0f} mV at the record's end")
    return {"undershoot_mv": 1e3 * (before - values[lowest]),
            "overshoot_mv": 1e3 * (np.max(values[lowest:]) - before),
            "recovery_us": 1e6 * (settled - step)}


def ripple_figures(data):
    time, vout = data["time"], data["vout"]
    frequency, amplitude = spectrum(time, vout, time[0], time[-1])
    spur_hz, spur_v = largest_spur(frequency, amplitude)
    figures = {"vout_v": float(np.mean(vout)),
               "vout_error_mv": 1e3 * (float(np.mean(vout)) - 1.0),
               "ripple_mv": 1e3 * float(np.max(vout) - np.min(vout)),
               "spur_khz": spur_hz * 1e-3,
               "spur_mv": spur_v * 1e3}
    return figures, frequency, amplitude


def rejection_db(data, frequency):
    time = data["time"]
    _, stop = whole_periods(frequency, time[0], time[-1])
    vin = tone(time, data["vin"], frequency, time[0], stop)
    vout = tone(time, data["vout"], frequency, time[0], stop)
    if not (vin > 0 and vout > 0):
        raise BenchError(f"no tone at {frequency:.3g} Hz")
    return 20 * math.log10(vin / vout)


def start_transistor_load_step(folder):
    """Start the regulator on transistors through the same step, short, from the corner's own netlist.

    It runs beside the block fits and the model, as one more single-threaded ngspice process."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set for the transistor load step")

    # The fixture's own includes and the controller library's $ROOT are resolved here, since
    # this deck is not one that signoff rewrites.
    fixture = (ROOT / "benches/fixture.sp").read_text()
    fixture = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / match.group(1)}", fixture, flags=re.M)
    top = (ROOT / "ip/pavdo.sp").read_text().replace("$ROOT", str(ROOT))
    fixture = fixture.replace(f".include {ROOT / 'ip/pavdo.sp'}", top)
    step = STEP_US
    deck = f"""PAVDO load step from 0.5 to 0.75 mA, short, for the model bench
.include {header}
.include {netlist}
{fixture}
Vrail rail 0 {{vdd}}
Vload_level level 0 pwl(0 0.5 {step}u 0.5 {step + 0.001}u 0.75)
Bload vout 0 I={{1m * v(level) * tanh(max(v(vout), 0) / 0.02)}}
.tran 1n {STEP_STOP_US}u 0 2n
.save v(vout)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let vout = v(vout)
wrdata {folder / 'transistor_step.dat'} vout
.endc
.end
"""
    path = folder / "transistor_step.sp"
    path.write_text(deck)
    log = open(folder / "transistor_step.log", "w")
    return subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_transistor_load_step(folder, process):
    process.wait()
    text = (folder / "transistor_step.log").read_text(errors="replace")
    if process.returncode != 0 or "error" in text.lower():
        raise BenchError(f"transistor load step failed, see {folder / 'transistor_step.log'}")
    return load_step_figures(waveform.read(folder / "transistor_step.dat"), STEP_US * 1e-6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    options = parser.parse_args(argv)
    if options.out is None or options.corner is None:
        parser.error("give --out and --corner, or run under signoff")
    folder = options.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    transistors = None
    try:
        if options.corner == "tt":
            transistors = start_transistor_load_step(folder)
        parameter_file, parameters = characterise(folder / "blocks")
        binary = sweep.build({}, folder / "build")
        figures = {}

        step = run_model(binary, options.corner, parameter_file, folder / "model_step.dat",
                         bench="load_step", step_us=STEP_US, wave_every=20)
        figures.update(load_step_figures(step, STEP_US * 1e-6))

        steady = run_model(binary, options.corner, parameter_file, folder / "model_ripple.dat",
                           bench="steady", load_ma=LOAD_MA, window_us=RIPPLE_WINDOW_US, wave_every=20)
        ripple, frequency, amplitude = ripple_figures(steady)
        figures.update(ripple)
        np.savetxt(folder / "model_spectrum.dat", np.column_stack([frequency, amplitude]),
                   header="frequency amplitude", comments="", fmt="%.6e")

        for tone_hz in REJECTION_HZ:
            rail = run_model(binary, options.corner, parameter_file, folder / f"model_psrr_{tone_hz:.0e}.dat",
                             bench="psrr", load_ma=LOAD_MA, fin=tone_hz, wave_every=20)
            label = f"{tone_hz / 1e6:g}mhz" if tone_hz >= 1e6 else f"{tone_hz / 1e3:g}khz"
            figures[f"rejection_{label}_db"] = rejection_db(rail, tone_hz)

        if transistors is not None:
            transistors = finish_transistor_load_step(folder, transistors)
            figures["transistor_undershoot_mv"] = transistors["undershoot_mv"]
            figures["transistor_recovery_us"] = transistors["recovery_us"]
            # a magnitude, since the specification bounds the error either way
            figures["undershoot_error_pct"] = (100 * abs(figures["undershoot_mv"] - transistors["undershoot_mv"])
                                               / transistors["undershoot_mv"])
    except (BenchError, WaveError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    finally:
        if isinstance(transistors, subprocess.Popen) and transistors.poll() is None:
            transistors.kill()

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
