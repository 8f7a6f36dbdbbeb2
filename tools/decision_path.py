#!/usr/bin/env python3
"""Loads of the controller's asynchronous inputs after synthesis.

The latch outputs up, low and high must each drive their one capture flop only. EN must drive the
first flop of its synchroniser only, and that flop's output the second flop only."""

import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

# Yosys fine-grained flip-flops: $_DFF_P_, $_DFFE_PP_, $_DFFSR_PNN_, $_SDFF_PN0_, $_SDFFE_... and so on
FLOPS = ("$_DFF", "$_SDFF")


class SynthesisError(Exception):
    pass


def synthesise(source, top="controller"):
    """The flattened netlist of top as a yosys JSON module."""
    source = Path(source).resolve()
    if not source.is_file():
        raise SynthesisError(f"{source} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "netlist.json"
        script = f"read_verilog -sv {source}; synth -top {top} -flatten; opt_clean; write_json {netlist}"
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=folder)
        if result.returncode != 0 or not netlist.is_file():
            raise SynthesisError(f"yosys failed on {source}:\n{result.stdout}{result.stderr}")
        return json.loads(netlist.read_text())["modules"][top]


def port_bits(module, port):
    if port not in module["ports"]:
        raise SynthesisError(f"the module has no port {port}")
    return set(module["ports"][port]["bits"])


def loads(module, bits):
    """(name, type) of every cell with one of the bits on one of its inputs."""
    found = []
    for name, cell in module["cells"].items():
        for pin, connected in cell["connections"].items():
            if cell["port_directions"].get(pin) == "input" and bits & set(connected):
                found.append((name, cell["type"]))
    return found


def flop_output(module, name):
    cell = module["cells"][name]
    return set(cell["connections"]["Q"])


def loads_of(source, port="up", top="controller"):
    """(name, type) of every synthesised cell with the port on one of its inputs."""
    module = synthesise(source, top)
    return loads(module, port_bits(module, port))


def is_flop(cell_type):
    return cell_type.startswith(FLOPS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default="rtl/controller.sv")
    options = parser.parse_args(argv)
    try:
        module = synthesise(options.source)
        up = loads(module, port_bits(module, "up"))
        low = loads(module, port_bits(module, "low"))
        high = loads(module, port_bits(module, "high"))
        enable = loads(module, port_bits(module, "en"))
        # The second stage is read only behind a single first stage
        sample = []
        if len(enable) == 1 and is_flop(enable[0][1]):
            sample = loads(module, flop_output(module, enable[0][0]))
    except SynthesisError as error:
        print(f"decision_path.py: {error}", file=sys.stderr)
        return 1
    for name, found in (("up", up), ("low", low), ("high", high), ("en", enable), ("en_sample", sample)):
        print(f"{name}_loads = {len(found)}")
        print(f"{name}_logic_loads = {sum(not is_flop(kind) for _, kind in found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
