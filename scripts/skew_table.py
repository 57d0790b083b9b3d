#!/usr/bin/env python3
"""Tables of the capture and margin benches at the skewed process corners.

`signoff sim signoff/skew.toml capture margin` leaves each run's ngspice log in
RUNS/BENCH/CORNER/run.log. We read the figures that the decks print, in their
print order, and write one table a fixture with the corners grouped by supply
and temperature, the specification's corner of each group first. Where the
bench prints 0 for want of a pulse or a search, it says why on the line before
the figure, and the table gives that reason in place of the margin.

    skew_table.py --config signoff/skew.toml --runs DIR --out DIR CORNER ...
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

FIXTURES = ["ab_dfxtp_sft_1", "pair full", "pair one"]
PAIRS = ["pair full", "pair one"]
BENCHES = ["capture", "margin"]

# figures of each bench in print order, with the fixtures that each line belongs to
PRINTED = {
    "capture": [("captured", FIXTURES), ("width_ps", FIXTURES), ("peak_pct", PAIRS)],
    "margin": [("captured", FIXTURES), ("width_ps", FIXTURES), ("peak_pct", PAIRS)]
    + [(name, [fixture]) for fixture in FIXTURES for name in ("margin_pct", "lost_ps")],
}
NAMES = {name for lines in PRINTED.values() for name, _ in lines}

PROCESS_ORDER = ["tt", "ss", "ff", "sf", "fs"]

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (.*)$")

# the bench's own names of the fixtures
DECK_NAMES = {"sft": "ab_dfxtp_sft_1", "full": "pair full", "one": "pair one"}

# lines that explain a printed 0, each with the figure that must follow it
NOTE_START = re.compile(r"^(width|margin):")
NOTES = [
    ("no pulse", "width_ps",
     re.compile(r"^width: no pulse of (\S+) reached half supply, so 0 is printed$")),
    ("not searched", "margin_pct",
     re.compile(r"^margin: (\S+) missed the capture without the switch, so no search ran and 0 is printed$")),
    ("no capture", "margin_pct",
     re.compile(r"^margin: no step of the search of (\S+) captured, so 0 is printed$")),
]


class TableError(Exception):
    """An input that leaves a figure of the table unknown; one line."""


def corners_of(config):
    """Every [[corner]] with process, vdd and temp, following includes from the project's root."""
    found = {}
    pending = [config]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except OSError:
            raise TableError(f"{path}: cannot read the configuration")
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{path}: {error}")
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for corner in data.get("corner", []):
            if all(key in corner for key in ("process", "vdd", "temp")):
                found[corner["name"]] = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
    return found


def read_note(log, number, line):
    """The kind, figure and fixture of one explanatory line."""
    for kind, figure, pattern in NOTES:
        match = pattern.match(line)
        if match:
            if match.group(1) not in DECK_NAMES:
                raise TableError(f"{log}:{number}: unknown fixture {match.group(1)} in '{line}'")
            return kind, figure, DECK_NAMES[match.group(1)]
    raise TableError(f"{log}:{number}: cannot read '{line}'")


def read_run(log, bench):
    """Figures of one run as {fixture: {name: value}} in the deck's print order, and the
    explanatory lines as {fixture: {kind}}."""
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise TableError(f"{log}: no run log")

    printed = []
    placed = []
    waiting = None
    for number, line in enumerate(lines, 1):
        if line.startswith("Error"):
            raise TableError(f"{log}:{number}: ngspice error: {line}")
        if NOTE_START.match(line):
            if waiting:
                raise TableError(f"{log}:{number}: two explanatory lines before one figure")
            waiting = (number, *read_note(log, number, line))
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        if not NUMBER.match(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise TableError(f"{log}:{number}: {match.group(1)}: '{match.group(2)}' is not a number")
        if waiting:
            placed.append((len(printed), *waiting))
            waiting = None
        printed.append((match.group(1), float(match.group(2))))
    if waiting:
        raise TableError(f"{log}:{waiting[0]}: no figure after the explanatory line")

    expected = [(name, fixture) for name, fixtures in PRINTED[bench] for fixture in fixtures]
    names = [name for name, _ in printed]
    if names != [name for name, _ in expected]:
        raise TableError(f"{log}: printed {' '.join(names) or 'no figures'}, expected "
                         + " ".join(name for name, _ in expected))

    figures = {fixture: {} for fixture in FIXTURES}
    for (name, fixture), (_, value) in zip(expected, printed):
        figures[fixture][name] = value
    notes = {fixture: set() for fixture in FIXTURES}
    for place, number, kind, figure, fixture in placed:
        if expected[place] != (figure, fixture):
            raise TableError(f"{log}:{number}: the line on {fixture} stands before "
                             f"{expected[place][0]} of {expected[place][1]}")
        notes[fixture].add(kind)

    for fixture, values in figures.items():
        if values["captured"] not in (0.0, 1.0):
            raise TableError(f"{log}: captured of {fixture} is {values['captured']:g}, not 0 or 1")
        if (values["width_ps"] == 0) != ("no pulse" in notes[fixture]):
            raise TableError(f"{log}: width of {fixture} is {values['width_ps']:g} "
                             + ("with" if values["width_ps"] else "without") + " the line on no pulse")
        if "margin_pct" not in values:
            continue
        if (values["captured"] == 0) != ("not searched" in notes[fixture]):
            raise TableError(f"{log}: captured of {fixture} is {values['captured']:g} "
                             + ("with" if values["captured"] else "without") + " the line on no search")
        unmeasured = notes[fixture] & {"not searched", "no capture"}
        if unmeasured and (values["margin_pct"], values["lost_ps"]) != (0, 0):
            raise TableError(f"{log}: {fixture} has no margin by its line but prints "
                             f"{values['margin_pct']:g} % and {values['lost_ps']:g} ps")
    return figures, notes


def margin_text(values, notes):
    if "not searched" in notes:
        return "not searched"
    if "no capture" in notes:
        return "no capture in the search"
    if "no pulse" in notes:
        return "no pulse width"
    return f"{values['margin_pct']:.1f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="the spec folder of signoff sim")
    parser.add_argument("--out", required=True)
    parser.add_argument("corners", nargs="+")
    arguments = parser.parse_args()

    try:
        known = corners_of(arguments.config)
        if len(set(arguments.corners)) != len(arguments.corners):
            raise TableError("a corner is given more than once")
        for corner in arguments.corners:
            if corner not in known:
                raise TableError(f"corner {corner}: not in {arguments.config} or its includes")
            if known[corner][0] not in PROCESS_ORDER:
                raise TableError(f"corner {corner}: unknown process {known[corner][0]}")

        figures = {}
        margin_notes = {}
        for corner in arguments.corners:
            runs = {bench: read_run(os.path.join(arguments.runs, bench, corner, "run.log"), bench)
                    for bench in BENCHES}
            for fixture in FIXTURES:
                if runs["capture"][0][fixture]["captured"] != runs["margin"][0][fixture]["captured"]:
                    raise TableError(f"corner {corner}: capture and margin disagree on the capture "
                                     f"of {fixture}")
                figures[corner, fixture] = {**runs["margin"][0][fixture], **runs["capture"][0][fixture]}
                margin_notes[corner, fixture] = runs["margin"][1][fixture]
    except TableError as error:
        print(f"skew_table: {error}", file=sys.stderr)
        print("skew_table: FAIL", file=sys.stderr)
        return 1

    order = sorted(arguments.corners, key=lambda name: (known[name][1], known[name][2],
                                                        PROCESS_ORDER.index(known[name][0]), name))
    os.makedirs(arguments.out, exist_ok=True)

    with open(os.path.join(arguments.out, "values.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fixture", "corner", "process", "vdd", "temp",
                         "captured", "margin_pct", "lost_ps", "peak_pct", "width_ps"])
        for fixture in FIXTURES:
            for corner in order:
                values = figures[corner, fixture]
                writer.writerow([fixture, corner, *known[corner], int(values["captured"]),
                                 values["margin_pct"], values["lost_ps"],
                                 values.get("peak_pct", ""), values["width_ps"]])

    lines = [f"<!-- generated by scripts/skew_table.py from {arguments.runs}; not edited by hand -->"]
    for fixture in FIXTURES:
        lines += ["", f"{fixture}:", "",
                  "| Corner | Process | VDD (V) | Temperature (C) | Captured | Margin (%) "
                  "| Peak (% of VDD) | Width (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        for corner in order:
            process, vdd, temp = known[corner]
            values = figures[corner, fixture]
            peak = f"{values['peak_pct']:.1f}" if "peak_pct" in values else "n/a"
            lines.append(f"| {corner} | {process} | {vdd:.2f} | {temp:g} | {int(values['captured'])} "
                         f"| {margin_text(values, margin_notes[corner, fixture])} | {peak} | {values['width_ps']:.1f} |")
    with open(os.path.join(arguments.out, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    print(f"skew_table: {len(arguments.corners)} corners written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
