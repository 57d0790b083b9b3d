#!/usr/bin/env python3
"""Tables of the capture and margin benches at the skewed process corners.

`signoff sim signoff/skew.toml capture margin` leaves each run's ngspice log in
RUNS/BENCH/CORNER/run.log. We read the figures that the decks print, in their
print order, and write one table a fixture with the corners grouped by supply
and temperature, the specification's corner of each group first.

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


def read_run(log, bench):
    """Figures of one run as {fixture: {name: value}}, in the deck's print order."""
    try:
        with open(log) as handle:
            lines = handle.read().splitlines()
    except OSError:
        raise TableError(f"{log}: no run log")

    printed = []
    for number, line in enumerate(lines, 1):
        if line.startswith("Error"):
            raise TableError(f"{log}:{number}: ngspice error: {line}")
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in NAMES:
            continue
        if not NUMBER.match(match.group(2)) or not math.isfinite(float(match.group(2))):
            raise TableError(f"{log}:{number}: {match.group(1)}: '{match.group(2)}' is not a number")
        printed.append((match.group(1), float(match.group(2))))

    expected = [(name, fixture) for name, fixtures in PRINTED[bench] for fixture in fixtures]
    names = [name for name, _ in printed]
    if names != [name for name, _ in expected]:
        raise TableError(f"{log}: printed {' '.join(names) or 'no figures'}, expected "
                         + " ".join(name for name, _ in expected))

    figures = {fixture: {} for fixture in FIXTURES}
    for (name, fixture), (_, value) in zip(expected, printed):
        figures[fixture][name] = value
    for fixture, values in figures.items():
        if values["captured"] not in (0.0, 1.0):
            raise TableError(f"{log}: captured of {fixture} is {values['captured']:g}, not 0 or 1")
    return figures


def margin_text(values):
    # The search runs only when the run without the switch captured, and its lost delay stays
    # at 0 unless a step of the bisection captured, so 0 with 0 lost is no measured margin.
    if values["captured"] == 0:
        return "not searched"
    if values["margin_pct"] == 0 and values["lost_ps"] == 0:
        return "no capture in the search"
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
        for corner in arguments.corners:
            runs = {bench: read_run(os.path.join(arguments.runs, bench, corner, "run.log"), bench)
                    for bench in BENCHES}
            for fixture in FIXTURES:
                if runs["capture"][fixture]["captured"] != runs["margin"][fixture]["captured"]:
                    raise TableError(f"corner {corner}: capture and margin disagree on the capture "
                                     f"of {fixture}")
                figures[corner, fixture] = {**runs["margin"][fixture], **runs["capture"][fixture]}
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
                         f"| {margin_text(values)} | {peak} | {values['width_ps']:.1f} |")
    with open(os.path.join(arguments.out, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    print(f"skew_table: {len(arguments.corners)} corners written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
