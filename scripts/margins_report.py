#!/usr/bin/env python3
"""Margins of the robustness rows, from a run's values and the logs of its benches.

signoff's values.csv keeps only the distinct values of a row at a corner, in the order first printed, and
no cell. So each cell's value is read from its bench's own run.log of the same run, which prints the row's
figure once for each cell of the print order below, and the distinct values of those lines must be the
row's values in values.csv.

Rows of the configuration's own, outside the limits, are named and left out.

    margins_report.py --run "DATE COMMIT COMMAND" [--values FILE] [--logs FOLDER] [--limits FILE] [--config FILE]
                      [--pending FILE] [--out FILE]
"""

import argparse
import csv
import datetime
import math
import os
import re
import sys
import tomllib

VALUES = "build/signoff/ablat/spec/values.csv"
LIMITS = "signoff/ablat.limits.toml"
CONFIG = "signoff/ablat.toml"
PENDING = "signoff/pending"
OUT = "doc/margins.md"
CONFIGURATION = "ablat"
HEADER = ["row", "where", "value", "unit", "netlist"]
SURVEY = "survey_"

SFT, TSPC = "ab_dfxtp_sft_1", "ab_dfxtp_tspc_1"
FULL, ONE = "pair full", "pair one"
PULSED = [SFT, FULL, ONE]

# print order of each bench's figures
ORDER = {
    "capture.captured": PULSED,
    "capture.width_ps": PULSED,
    "capture.peak_pct": [FULL, ONE],
    "margin.margin_pct": PULSED,
    "margin.lost_ps": PULSED,
    "margin.captured": PULSED,
    "margin.width_ps": PULSED,
    "margin.peak_pct": [FULL, ONE],
    "clock_slew.captured": PULSED + [TSPC],
    "clock_slew.width_ps": PULSED,
    "clock_slew.peak_pct": [FULL, ONE],
    "clock_slew.margin_pct": PULSED,
    "clock_slew.lost_ps": PULSED,
    "hold.hold_ps": PULSED,
    "hold.simulated_hold_ps": PULSED,
    "hold.liberty_hold_ps": PULSED,
    "retention.held_us": [TSPC, ONE],
    "glitch.glitch_pct": [TSPC, SFT, FULL],
}


class ReportError(Exception):
    """An input that cannot be read or does not agree with the limits; one line."""


# limits

def read_limits(path):
    try:
        with open(path, "rb") as stream:
            text = stream.read()
        limits = tomllib.loads(text.decode())
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read the limits ({getattr(error, 'strerror', None) or error})")
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}")
    lines = text.decode().splitlines()
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise ReportError(f"{path}: no [[corner]] with a name")
    # a [[bench]] may share a row's name, so each row's line is found after its own [[spec]] header
    headers = [index for index, line in enumerate(lines, 1) if re.fullmatch(r"\s*\[\[\s*spec\s*\]\]\s*(#.*)?", line)]
    rows = []
    for number, spec in enumerate(limits.get("spec", []), 1):
        name = spec.get("name")
        if not isinstance(name, str):
            raise ReportError(f"{path}: [[spec]] number {number} has no name")
        start = headers[number - 1] if len(headers) >= number else 0
        line = next((index for index, text in enumerate(lines[start:], start + 1)
                     if re.fullmatch(rf'\s*name\s*=\s*"{re.escape(name)}"\s*(#.*)?', text)), start)
        where = f"{path}:{line}"
        binding = spec.get("corners", corners)
        if unknown := [corner for corner in binding if corner not in corners]:
            raise ReportError(f"{where}: row {name} binds at {', '.join(unknown)}, which is not a corner of the file")
        for key in ("min", "max"):
            if key in spec and (not isinstance(spec[key], (int, float)) or isinstance(spec[key], bool)):
                raise ReportError(f"{where}: row {name}: {key} is not a number")
        stretch = spec.get("stretch", False) is True
        if not stretch and "min" not in spec and "max" not in spec:
            raise ReportError(f"{where}: row {name} has no min or max and is not a stretch row")
        rows.append({
            "name": name, "where": where, "figure": spec.get("figure", ""), "unit": spec.get("unit", ""),
            "min": spec.get("min"), "max": spec.get("max"), "stretch": stretch,
            "corners": [corner for corner in corners if corner in binding],
        })
    if not rows:
        raise ReportError(f"{path}: no [[spec]] rows")
    return corners, rows


def read_own_rows(path):
    """Names of the [[spec]] rows that the configuration holds itself, not those of the files it includes."""
    try:
        with open(path, "rb") as stream:
            configuration = tomllib.loads(stream.read().decode())
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read the configuration ({getattr(error, 'strerror', None) or error})")
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}")
    names = [spec.get("name") for spec in configuration.get("spec", [])]
    if not all(isinstance(name, str) for name in names):
        raise ReportError(f"{path}: a [[spec]] has no name")
    return names


def read_pending(path):
    """Keys of the pending list, the first word of each line that is not blank or a comment."""
    try:
        with open(path) as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read the pending list ({getattr(error, 'strerror', None) or error})")
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_key(keys, row):
    """The first key of the list that covers the row: NAME:spec:ITEM, or NAME:spec for every row."""
    for key in keys:
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "spec" and matches(name, CONFIGURATION) and (not item or matches(item, row)):
            return key
    return None


# values

def read_values(path, corners, rows, own=()):
    """{(row, corner): [(value, line, text)]} in file order, and the rows of OWN that have values."""
    known = {row["name"]: row for row in rows}
    left_out = []
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: cannot read the values ({getattr(error, 'strerror', None) or error})")
    except csv.Error as error:
        raise ReportError(f"{path}: {error}")
    if not lines:
        raise ReportError(f"{path}:1: empty, expected the header {','.join(HEADER)}")
    if lines[0] != HEADER:
        raise ReportError(f"{path}:1: header {','.join(lines[0])}, expected {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise ReportError(f"{where}: {len(fields)} columns, expected {len(HEADER)}")
        name, corner, text, unit, netlist = fields
        if name not in known and name in own:
            left_out += [name] * (name not in left_out)
            continue
        if name not in known:
            raise ReportError(f"{where}: row {name} is not in the limits or the configuration")
        survey = known[name]["stretch"] and name.startswith(SURVEY)
        if corner not in corners and not survey:
            raise ReportError(f"{where}: {corner} is not a corner of the limits")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{where}: value '{text}' is not a number")
        if not math.isfinite(value):
            raise ReportError(f"{where}: value '{text}' is not a finite number")
        if unit != known[name]["unit"]:
            raise ReportError(f"{where}: unit '{unit}', but row {name} is in '{known[name]['unit']}'")
        if netlist != "layout":
            raise ReportError(f"{where}: netlist {netlist}, but a margin is taken on the extracted layout only")
        values.setdefault((name, corner), []).append((value, number, text))
    return values, left_out


# logs

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_log(path, logs):
    """The log's lines, read once for all the rows of its bench."""
    if path not in logs:
        try:
            # a byte outside UTF-8 only garbles its own line, which fails if it is a figure line
            with open(path, errors="backslashreplace") as stream:
                logs[path] = stream.read().splitlines()
        except OSError as error:
            raise ReportError(f"{path}: cannot read the log ({getattr(error, 'strerror', None) or error})")
    return logs[path]


def printed(path, lines, name):
    """[(value, text)] of every line NAME = NUMBER, in order."""
    pattern = re.compile(rf"\s*{re.escape(name)}\s*=(.*)")
    found = []
    for number, line in enumerate(lines, 1):
        match = pattern.fullmatch(line)
        if not match:
            continue

        # a measure prints at= or targ= after its number, and signoff reads the number alone
        rest = match.group(1).strip()
        text = rest.split()[0] if rest else ""
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise ReportError(f"{path}:{number}: {name} is followed by '{rest}', which is not a number")
        found.append((float(text), text))
    return found


# judgement

def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {number(row['min'])}{unit}")
    if row["max"] is not None:
        parts.append(f"at most {number(row['max'])}{unit}")
    return " and ".join(parts) if parts and not row["stretch"] else "none"


def margin_of(row, value):
    """Value less min, max less value, the lesser where a row has both; None for a stretch row."""
    if row["stretch"]:
        return None
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def missed(row, value):
    if row["stretch"]:
        return False
    return (row["min"] is not None and value < row["min"]) or (row["max"] is not None and value > row["max"])


def number(value):
    """Three decimals, or three significant digits below 0.01, so that a near miss still shows."""
    if value != 0 and abs(value) < 0.01:
        return f"{value:.3g}"
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def cells_at(row, corner, order, values_path, values, logs_path, logs):
    """The row's value of each cell at the corner, from its bench's log, checked against values.csv."""
    found = values.get((row["name"], corner))
    if not found:
        raise ReportError(f"{row['where']}: row {row['name']} has no value at {corner} in {values_path}")

    bench, name = row["figure"].split(".", 1)
    path = os.path.join(logs_path, bench, corner, "run.log")
    cells = printed(path, read_log(path, logs), name)
    if not cells:
        raise ReportError(f"{path}: no line {name} = NUMBER")
    if len(cells) != len(order):
        raise ReportError(f"{path}: {name} is printed {len(cells)} times, but bench {bench} prints it for "
                          f"{len(order)} cells ({', '.join(order)})")

    distinct = []
    for value, text in cells:
        if value not in [seen for seen, _ in distinct]:
            distinct.append((value, text))
    if [value for value, _ in distinct] != [value for value, _, _ in found]:
        raise ReportError(
            f"{path}: {name} is {', '.join(text for _, text in cells)}, and its distinct values "
            f"{', '.join(text for _, text in distinct)} differ from row {row['name']} at {corner} in "
            f"{values_path}:{found[0][1]}, {', '.join(text for _, _, text in found)}")
    return [value for value, _ in cells]


def judge(values_path, logs_path, corners, rows, values):
    """Table lines in row, cell and corner order, and unjudged values."""
    judged = [row for row in rows if not (row["stretch"] and row["name"].startswith(SURVEY))]
    lines = []
    logs = {}
    for row in judged:
        order = ORDER.get(row["figure"])
        if order is None:
            raise ReportError(f"{row['where']}: row {row['name']}: the figure {row['figure']} has no print order in the report")
        by_cell = {cell: {} for cell in order}
        for corner in row["corners"]:
            for cell, value in zip(order, cells_at(row, corner, order, values_path, values, logs_path, logs)):
                by_cell[cell][corner] = value
        for cell in order:
            for corner in row["corners"]:
                value = by_cell[cell][corner]
                lines.append({"row": row, "cell": cell, "corner": corner, "value": value,
                              "margin": margin_of(row, value), "missed": missed(row, value)})
    outside = sorted({f"{name} at {corner}" for name, corner in values for row in judged
                      if row["name"] == name and corner not in row["corners"]})
    return judged, lines, outside


# report

def with_unit(text, row):
    return f"{text} {row['unit']}" if row["unit"] else text


def report(run, judged, lines, outside, skipped, keys, left_out=(), config=CONFIG):
    date, commit, command = run
    text = ["<!-- Generated by scripts/margins_report.py (make margins); edit the script, not this file. -->",
            "# Margins of the robustness rows", "",
            f"These margins are taken from the values of `{command}`, run on {date} at commit {commit}.", "",
            "| Row | Cell | Corner | Value | Limit | Margin |", "|---|---|---|---|---|---|"]
    for line in lines:
        row = line["row"]
        margin = "" if line["margin"] is None else with_unit(number(line["margin"]), row)
        text.append(f"| {row['name']} | {line['cell']} | {line['corner']} | {with_unit(number(line['value']), row)} "
                    f"| {limit_text(row)} | {margin} |")
    if any(line["cell"] in (FULL, ONE) for line in lines):
        text += ["", f"The pair is ab_pgen_1 driving ab_dlxtp_p_1, with P loaded to its max_capacitance by eight latches "
                 f"and wire ({FULL}) or by one latch ({ONE})."]
    if outside:
        text += ["", f"Values outside the corners that their row binds at are not judged: {', '.join(outside)}."]
    if skipped:
        text += ["", f"The {skipped} rows of the survey study (survey_*) are left out, because the survey bench is not written yet."]
    if left_out:
        text += ["", f"The rows of {config} that are not in the specification are left out: {', '.join(left_out)}."]

    text += ["", "## Misses", ""]
    misses = [line for line in lines if line["missed"]]
    if not misses:
        text.append("No row misses its limit.")
    for row in judged:
        own = sorted((line for line in misses if line["row"] is row), key=lambda line: line["margin"])
        if not own:
            continue
        key = pending_key(keys, row["name"])
        points = ", ".join(f"{line['cell']} at {line['corner']} {with_unit(number(line['value']), row)}" for line in own)
        status = f"pending as {key}" if key else "not on the pending list"
        text.append(f"- {row['name']}, {limit_text(row)}: {points} ({status})")
    return "\n".join(text) + "\n", len(misses)


def parse_run(text):
    parts = text.split(None, 2)
    if len(parts) < 3:
        raise ReportError(f"--run '{text}': expected the date, the commit and the command")
    date, commit, command = parts
    try:
        datetime.date.fromisoformat(date)
    except ValueError:
        raise ReportError(f"--run: '{date}' is not a date of the form 2026-12-20")
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise ReportError(f"--run: '{commit}' is not a commit")
    return date, commit, command


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run's date, commit and command, as in '2026-12-20 6d8bfc9 signoff run signoff/ablat.toml'")
    parser.add_argument("--values", default=VALUES)
    parser.add_argument("--logs", help="the folder of BENCH/CORNER/run.log, by default the one that holds the values")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--config", default=CONFIG, help="the configuration, whose own rows are left out")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUT)
    arguments = parser.parse_args(argv)
    try:
        run = parse_run(arguments.run)
        corners, rows = read_limits(arguments.limits)
        own = [name for name in read_own_rows(arguments.config) if name not in {row["name"] for row in rows}]
        keys = read_pending(arguments.pending)
        values, left_out = read_values(arguments.values, corners, rows, own)
        logs = arguments.logs if arguments.logs is not None else os.path.dirname(arguments.values)
        judged, lines, outside = judge(arguments.values, logs, corners, rows, values)
        skipped = sum(row["stretch"] and row["name"].startswith(SURVEY) for row in rows)
        text, misses = report(run, judged, lines, outside, skipped, keys, left_out, arguments.config)
    except ReportError as error:
        print(f"margins_report: {error}")
        return 1

    # write whole or not at all
    folder = os.path.dirname(os.path.abspath(arguments.out))
    os.makedirs(folder, exist_ok=True)
    temporary = arguments.out + ".new"
    with open(temporary, "w") as stream:
        stream.write(text)
    os.replace(temporary, arguments.out)
    print(f"margins_report: {len(lines)} lines, {misses} misses, wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
