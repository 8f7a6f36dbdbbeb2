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
from types import SimpleNamespace

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import measure  # noqa: E402
import sweep  # noqa: E402
import waveform  # noqa: E402
from characterise import CharacteriseError  # noqa: E402
from fft import largest_spur, spectrum, tone, whole_periods  # noqa: E402
from waveform import WaveError  # noqa: E402

STEP_US = 2.2             # load step, after the transistors at tt stay within 15 mV (from 1.0 us)
STEP_STOP_US = 3.0        # twice the transistors' 0.4 us recovery at tt, and more
BEFORE_US = 0.6           # pre-step mean
BAND_V = 0.015
RIPPLE_WINDOW_US = 200.0
REJECTION_HZ = (1e5, 1e6, 1e7)
LOAD_MA = 1.0
RAIL_OHM = 1.0


class BenchError(Exception):
    pass


def fit_blocks(folder):
    """Block simulations of this corner and the parameter file that the model reads."""
    folder.mkdir(parents=True, exist_ok=True)
    parameters, seconds = characterise.characterise(folder, os.environ)
    characterise.write_parameters(folder, parameters)
    (folder / "characterise.log").write_text(characterise.timing_line(seconds) + "\n")
    return folder / "parameters.txt", parameters


def run_model(binary, corner, parameters, wave, **case):
    figures = sweep.run_case(binary, {"corner": corner, "parameters": parameters, "rail_ohm": RAIL_OHM,
                                      "wave": wave, **case})
    if "vout_v" not in figures:
        raise BenchError(f"model run {case} printed no result")
    return waveform.read(wave)


# Figures of the step that the model bench reads. The load_step bench's settled margin is not one:
# the model writes its record from the window before the step on, so it has no sample before it.
STEP_FIGURES = ("undershoot_mv", "overshoot_mv", "recovery_us")


def load_step_figures(data, step):
    """The load_step bench's own measurement, so that model and transistors are read alike."""
    figures = measure.Figures()
    measure.load_step(data, SimpleNamespace(step=step, before=BEFORE_US * 1e-6, band=BAND_V), figures)
    missing = {name: why for name, why in figures.missing.items() if name in STEP_FIGURES}
    if missing:
        raise BenchError("; ".join(f"{name} not measured, {why}" for name, why in missing.items()))
    return {name: figures.values[name] for name in STEP_FIGURES}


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
set numdgt=15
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

    transistor_run = None
    try:
        if options.corner == "tt":
            transistor_run = start_transistor_load_step(folder)
        parameter_file, parameters = fit_blocks(folder / "blocks")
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

        if transistor_run is not None:
            transistors = finish_transistor_load_step(folder, transistor_run)
            figures["transistor_undershoot_mv"] = transistors["undershoot_mv"]
            figures["transistor_recovery_us"] = transistors["recovery_us"]
            # a magnitude, since the specification bounds the error either way
            figures["undershoot_error_pct"] = (100 * abs(figures["undershoot_mv"] - transistors["undershoot_mv"])
                                               / transistors["undershoot_mv"])
    except (BenchError, CharacteriseError, WaveError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    finally:
        if transistor_run is not None and transistor_run.poll() is None:
            transistor_run.kill()

    print(characterise.parameter_text(parameters))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
