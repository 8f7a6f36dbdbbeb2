#!/usr/bin/env python3
"""Icarus reset test of the controller: outputs and variables still unknown after EN is asserted low."""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import icarus
from icarus import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "reset_test.sv"
PRINTED = ("cycles_checked", "unknown_outputs")
FIGURES = (*PRINTED, "variables_checked", "unknown_state")

# Value changes of a VCD body
TIME = re.compile(r"#\d+")
SCALAR = re.compile(r"([01xz])(\S+)", re.I)
VECTOR = re.compile(r"[br]\S+", re.I)
DUMP_KEYWORDS = ("$dumpvars", "$dumpall", "$end")


def read_definitions(text):
    """({identifier: [full names]} of the variables, {identifiers} of the parameters) of a VCD header."""
    words = text.split()
    variables, constants, scopes, position = {}, set(), [], 0
    while position < len(words):
        word = words[position]
        try:
            end = words.index("$end", position)
        except ValueError:
            raise SimulationError(f"the VCD header stops inside {word}") from None
        if word == "$scope" and end == position + 3:
            scopes.append(words[position + 2])
        elif word == "$upscope" and end == position + 1 and scopes:
            scopes.pop()
        elif word == "$var" and end in (position + 5, position + 6):
            kind, identifier, name = words[position + 1], words[position + 3], words[position + 4]
            if kind != "parameter":
                variables.setdefault(identifier, []).append(".".join([*scopes, name]))
            else:
                constants.add(identifier)
        elif word not in ("$date", "$version", "$timescale", "$comment"):
            raise SimulationError(f"unexpected VCD header entry: {' '.join(words[position:end + 1])[:80]}")
        position = end + 1
    return variables, constants


def unknown_variables(path):
    """(every variable, those with an X or Z bit at any time) of a VCD file, by full name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"no VCD from the bench: {error}") from None
    header, marker, body = text.partition("$enddefinitions")
    body = body.split(None, 1)
    if not marker or not body or body[0] != "$end":
        raise SimulationError(f"{path} has no complete $enddefinitions")
    variables, constants = read_definitions(header)
    if not variables:
        raise SimulationError(f"{path} defines no variable")

    valued, unknown = set(), set()
    words = body[1].split() if len(body) > 1 else []
    position, times = 0, 0
    while position < len(words):
        word = words[position]
        if TIME.fullmatch(word):
            times += 1
            position += 1
            continue
        if word in DUMP_KEYWORDS:
            position += 1
            continue
        if word == "$comment":
            try:
                position = words.index("$end", position) + 1
            except ValueError:
                raise SimulationError(f"{path} stops inside a comment") from None
            continue
        scalar = SCALAR.fullmatch(word)
        if scalar:
            value, identifier = scalar[1], scalar[2]
            position += 1
        elif VECTOR.fullmatch(word) and position + 1 < len(words):
            value, identifier = word[1:], words[position + 1]
            position += 2
        else:
            raise SimulationError(f"unexpected VCD value change: {word[:40]}")
        if identifier in constants:
            continue
        if identifier not in variables:
            raise SimulationError(f"VCD value change of an undefined variable {identifier[:40]}")
        valued.add(identifier)
        if word[0] not in "rR" and re.search("[xz]", value, re.I):
            unknown.add(identifier)

    # Every variable needs its first value and the run at least one step after it
    if valued != set(variables) or times < 2:
        raise SimulationError(f"{path} is incomplete: {len(valued)} of {len(variables)} variables have values, {times} time steps")
    names = sorted(name for identifier in variables for name in variables[identifier])
    return names, sorted(name for identifier in unknown for name in variables[identifier])


def simulate(source):
    """Figures of one Icarus run, and the unknown variables; raises SimulationError unless it compiles and reaches its end."""
    with tempfile.TemporaryDirectory() as folder:
        dump = Path(folder) / "reset_test.vcd"
        definition = Path(folder) / "reset_test_vcd.sv"
        definition.write_text(f'`define RESET_TEST_VCD "{dump}"\n')
        stdout = icarus.run("reset_test", [source, definition, BENCH])
        names, unknown = unknown_variables(dump)

    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in PRINTED:
            figures[name] = int(value)
    if set(figures) != set(PRINTED) or figures["cycles_checked"] <= 0:
        raise SimulationError(f"the bench printed no complete result:\n{stdout}")
    figures["variables_checked"] = len(names)
    figures["unknown_state"] = len(unknown)
    return figures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", nargs="?", default=str(ROOT / "rtl" / "controller.sv"))
    options = parser.parse_args(argv)
    try:
        figures, unknown = simulate(options.source)
    except SimulationError as error:
        print(f"reset_test.py: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    if unknown:
        print("unknown after reset: " + " ".join(unknown))
    return 0


if __name__ == "__main__":
    sys.exit(main())
