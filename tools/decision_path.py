#!/usr/bin/env python3
"""Loads of the controller's latch input after synthesis: it must drive its one capture flop only."""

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


def loads_of(source, port="up", top="controller"):
    """(name, type) of every synthesised cell with the port on one of its inputs."""
    source = Path(source).resolve()
    if not source.is_file():
        raise SynthesisError(f"{source} does not exist")
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "netlist.json"
        script = f"read_verilog -sv {source}; synth -top {top} -flatten; opt_clean; write_json {netlist}"
        result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=folder)
        if result.returncode != 0 or not netlist.is_file():
            raise SynthesisError(f"yosys failed on {source}:\n{result.stdout}{result.stderr}")
        module = json.loads(netlist.read_text())["modules"][top]

    if port not in module["ports"]:
        raise SynthesisError(f"{top} has no port {port}")
    bits = set(module["ports"][port]["bits"])
    loads = []
    for name, cell in module["cells"].items():
        for pin, connected in cell["connections"].items():
            if cell["port_directions"].get(pin) == "input" and bits & set(connected):
                loads.append((name, cell["type"]))
    return loads


def is_flop(cell_type):
    return cell_type.startswith(FLOPS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default="rtl/controller.sv")
    options = parser.parse_args(argv)
    try:
        loads = loads_of(options.source)
    except SynthesisError as error:
        print(f"decision_path.py: {error}", file=sys.stderr)
        return 1
    print(f"up_loads = {len(loads)}")
    print(f"up_logic_loads = {sum(not is_flop(kind) for _, kind in loads)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
