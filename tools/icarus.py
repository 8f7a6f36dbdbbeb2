"""Compile and run one SystemVerilog bench in Icarus Verilog."""

import subprocess
import tempfile
from pathlib import Path


class SimulationError(Exception):
    pass


def run(top, sources, plusargs=()):
    """Standard output of one run of top; raises SimulationError unless it compiles and reaches $finish."""
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise SimulationError(f"{source} does not exist")

    with tempfile.TemporaryDirectory() as folder:
        image = Path(folder) / f"{top}.vvp"
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not image.is_file():
            raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)

    # vvp exits 0 after runtime errors, so its output is searched as well
    output = result.stdout + result.stderr
    if result.returncode != 0 or "error" in output.lower() or "$finish called" not in output:
        raise SimulationError(f"vvp did not run to its end:\n{output}")
    return result.stdout
