#!/usr/bin/env python3
"""Reads the capture bench's run logs of the five corners under the planted fault pgen_short_chain.
Each log prints captured and width_ps for ab_dfxtp_sft_1, pair full and pair one, in that order,
and a corner fails when either pair misses. The reading passes only when exactly one slow corner
fails while tt_025, ff_m40 and ff_125 capture."""

import math
import re
import sys

CORNERS = ["tt_025", "ss_125", "ss_m40", "ff_m40", "ff_125"]
SLOW = ["ss_125", "ss_m40"]
PAIRS = ["full", "one"]
FIXTURES = ["sft"] + PAIRS
FIGURE = re.compile(r"^(captured|width_ps) = (.*)$")
NGSPICE_ERROR = re.compile(r"^Error\b")


class ReadError(Exception):
    pass


def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise ReadError(f"{where}: {name} is not a number: {text}")
    if not math.isfinite(value):
        raise ReadError(f"{where}: {name} is not a number: {text}")
    return value


def read_log(path):
    """captured and width of each pair, {pair: (captured, width_ps)}"""
    try:
        with open(path, errors="replace") as log:
            lines = [line.rstrip("\n") for line in log]
    except OSError as error:
        raise ReadError(f"{path}: cannot read the log: {error.strerror}")

    # signoff voids a run with an ngspice error, so its figures are not read either
    errors = [line for line in lines if NGSPICE_ERROR.match(line)]
    if errors:
        raise ReadError(f"{path}: the run is void, ngspice says: {errors[0]}")

    figures = {"captured": [], "width_ps": []}
    for line_number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if match:
            name = match.group(1)
            figures[name].append(number(match.group(2).strip(), name, f"{path}:{line_number}"))
    for name, values in figures.items():
        if len(values) != len(FIXTURES):
            raise ReadError(f"{path}: {len(values)} figures {name}, expected {len(FIXTURES)} ({', '.join(FIXTURES)})")

    result = {}
    for pair in PAIRS:
        index = FIXTURES.index(pair)
        captured, width = figures["captured"][index], figures["width_ps"][index]
        if captured not in (0, 1):
            raise ReadError(f"{path}: captured of pair {pair} is {captured:g}, neither 0 nor 1")
        if width < 0:
            raise ReadError(f"{path}: width_ps of pair {pair} is negative, {width:g}")
        result[pair] = (captured == 1, width)
    return result


def describe(captured, width):
    pulse = f"{width:.1f} ps" if width > 0 else "no pulse"
    return f"{'captured' if captured else 'missed'}, {pulse}"


def main(arguments):
    if not arguments:
        print("usage: pgen_short_chain_judge.py CORNER=LOG ... (one for each of " + ", ".join(CORNERS) + ")", file=sys.stderr)
        return 2

    logs = {}
    problems = []
    for argument in arguments:
        corner, _, path = argument.partition("=")
        if corner not in CORNERS or not path:
            problems.append(f"not CORNER=LOG for a corner of {', '.join(CORNERS)}: {argument}")
        elif corner in logs:
            problems.append(f"{corner} given twice")
        else:
            logs[corner] = path
    problems += [f"{corner}: no log given" for corner in CORNERS if corner not in logs]

    # each corner's pairs
    failing = []
    for corner in CORNERS:
        if corner not in logs:
            continue
        try:
            pairs = read_log(logs[corner])
        except ReadError as error:
            problems.append(f"{corner}: {error}")
            continue
        print(f"{corner:8} " + "   ".join(f"{pair}: {describe(*pairs[pair])}" for pair in PAIRS))
        if not all(captured for captured, _ in pairs.values()):
            failing.append(corner)

    if problems:
        for problem in problems:
            print(f"FAIL: {problem}")
        return 1

    # the requirement's reading
    slow_failing = [corner for corner in SLOW if corner in failing]
    others_failing = [corner for corner in failing if corner not in SLOW]
    verdicts = []
    if len(slow_failing) == 0:
        verdicts.append("neither slow corner fails")
    elif len(slow_failing) == 2:
        verdicts.append("both slow corners fail, where exactly one may")
    if len(others_failing) == 1:
        verdicts.append(f"{others_failing[0]} fails, where it must capture")
    elif others_failing:
        verdicts.append(f"{', '.join(others_failing[:-1])} and {others_failing[-1]} fail, where they must capture")
    if verdicts:
        print(f"FAIL: {'; '.join(verdicts)}")
        return 1
    print(f"PASS: of the slow corners only {slow_failing[0]} fails, and tt_025, ff_m40 and ff_125 capture")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
