"""Build a SystemVerilog bench into a Verilator binary."""

import subprocess
from pathlib import Path

from icarus import SimulationError

# The real-number plant assigns ports procedurally and leaves widths to the casts
WAIVERS = ["-Wno-fatal", "-Wno-WIDTH", "-Wno-TIMESCALEMOD", "-Wno-LATCH", "-Wno-MULTIDRIVEN", "-Werror-USERFATAL"]


def build(top, sources, folder, overrides=()):
    """Path of the binary of top; raises SimulationError unless Verilator builds it."""
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} does not exist")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / top
    command = ["verilator", "--binary", "--timing", "-O2", *WAIVERS, "--Mdir", str(folder / "obj"),
               "--top-module", top, "-o", str(binary), *overrides, *map(str, sources)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise SimulationError(f"verilator failed:\n{result.stdout}{result.stderr}")
    return binary
