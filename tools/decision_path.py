#!/usr/bin/env python3
"""Loads of the controller's asynchronous inputs after synthesis.

The latch outputs up, low and high must each drive their one capture flop only. EN must drive the
first flop of its synchroniser only, and that flop's output the second flop only. The window
latches' other outputs, low_b and high_b, feed the direct path to the switch drivers and must reach
no register, and no flop of the rising edge, where the decisions are captured, may reach an output
through logic alone."""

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


def clock_polarity(cell_type):
    """'P' or 'N' for a yosys flop type such as $_DFF_P_, $_DFFE_PN_ or $_SDFF_PN0_."""
    parts = cell_type.split("_")
    if len(parts) < 3 or not parts[2] or parts[2][0] not in "PN":
        raise SynthesisError(f"unknown flop type {cell_type}")
    return parts[2][0]


def cone(module, bits):
    """(flops, bits) reached from bits through logic alone: the flops whose inputs are reached, and
    every bit driven on the way, the starting bits included."""
    readers = {}
    for name, cell in module["cells"].items():
        for pin, connected in cell["connections"].items():
            if cell["port_directions"].get(pin) == "input":
                for bit in connected:
                    readers.setdefault(bit, []).append(name)
    flops, reached, frontier = set(), set(bits), list(bits)
    while frontier:
        for name in readers.get(frontier.pop(), ()):
            cell = module["cells"][name]
            if is_flop(cell["type"]):
                flops.add(name)
                continue
            for pin, connected in cell["connections"].items():
                if cell["port_directions"].get(pin) == "output":
                    for bit in connected:
                        if bit not in reached:
                            reached.add(bit)
                            frontier.append(bit)
    return flops, reached


def output_bits(module):
    return {bit for port in module["ports"].values() if port["direction"] == "output" for bit in port["bits"]}


def rising_to_outputs(module):
    """Output bits that a rising-edge flop reaches through logic alone."""
    starts = set()
    for name, cell in module["cells"].items():
        if is_flop(cell["type"]) and clock_polarity(cell["type"]) == "P":
            starts |= flop_output(module, name)
    return cone(module, starts)[1] & output_bits(module)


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
        direct = {port: cone(module, port_bits(module, port)) for port in ("low_b", "high_b")}
        rising = rising_to_outputs(module)
    except SynthesisError as error:
        print(f"decision_path.py: {error}", file=sys.stderr)
        return 1
    for name, found in (("up", up), ("low", low), ("high", high), ("en", enable), ("en_sample", sample)):
        print(f"{name}_loads = {len(found)}")
        print(f"{name}_logic_loads = {sum(not is_flop(kind) for _, kind in found)}")
    for port, (flops, reached) in direct.items():
        print(f"{port}_registers = {len(flops)}")
        print(f"{port}_outputs = {len(reached & output_bits(module))}")
    print(f"rising_to_outputs = {len(rising)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
