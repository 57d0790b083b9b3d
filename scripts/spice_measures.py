#!/usr/bin/env python3
"""Named measures from an ngspice batch log, printed as "name = number"."""

import re
import sys

BLOCK_START = re.compile(r"^Measurements for .* Analysis$")
BLOCK_END = re.compile(r"^Total analysis time")
MEASURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^({NUMBER})(?:\s+[a-z]+=\s*{NUMBER})*$")
ERROR = re.compile(
    r"^error\b|fatal error|simulation interrupted|timestep too small|aborted",
    re.IGNORECASE,
)


def read_measures(path):
    values = {}
    problems = []
    in_block = False
    with open(path, errors="replace") as log:
        for line_number, line in enumerate(log, 1):
            line = line.strip()
            where = f"{path}:{line_number}"
            if ERROR.search(line):
                problems.append(f"{where}: ngspice error: {line}")
                continue

            # measures run from the block title to the analysis time that ngspice prints after them
            if BLOCK_START.match(line):
                in_block = True
                continue
            if BLOCK_END.match(line):
                in_block = False
                continue
            if not in_block or not line:
                continue

            measure = MEASURE.match(line)
            value = VALUE.match(measure.group(2)) if measure else None
            if not value:
                problems.append(f"{where}: unparsed measure: {line}")
                continue
            name, number = measure.group(1), float(value.group(1))
            if name in values and values[name] != number:
                problems.append(f"{where}: {name} given twice, {values[name]:g} and {number:g}")
            values[name] = number
    return values, problems


def main(arguments):
    if len(arguments) < 2:
        print("usage: spice_measures.py LOG NAME...", file=sys.stderr)
        return 2
    path, names = arguments[0], arguments[1:]

    try:
        values, problems = read_measures(path)
    except OSError as error:
        print(f"{path}: cannot read the log: {error.strerror}", file=sys.stderr)
        return 1

    problems += [f"{path}: missing measure {name}" for name in names if name not in values]
    for problem in problems:
        print(problem, file=sys.stderr)
    if problems:
        return 1

    for name in names:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
