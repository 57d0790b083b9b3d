#!/usr/bin/env python3
"""Delay and slew tables of one cell in our Liberty against the same cell in the platform's.

Every timing arc of every output pin in our file is matched in theirs by pin,
related_pin, timing_type and when. At each grid point of our own table we take
their value by bilinear interpolation in their table, exact on their index, and
the error is (ours - theirs) / theirs. A point beyond their index, or a table
that cannot be read, is an error, so the comparison never covers less than all
of our points.

    libcompare.py --ours OURS.lib --theirs PLATFORM.lib --cell CELL [--table OUT.md]
"""

import argparse
import math
import re
import statistics
import sys

from flopbench import BenchError
from liberty_check import numbers, parse, read_cell

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUMMARIES = (("delay", ("cell_rise", "cell_fall")), ("slew", ("rise_transition", "fall_transition")))
VARIABLES = ["input_net_transition", "total_output_net_capacitance"]

BRACE = re.compile(r'/\*.*?\*/|"[^"\\]*(?:\\.[^"\\]*)*"|[{}]', re.DOTALL)
FIRST_CELL = re.compile(r'\bcell\s*\(')


class Library:
    """One cell of a Liberty file, with the library's units and table templates."""

    def __init__(self, path, cell_name):
        self.path = path
        self.cell_name = cell_name
        try:
            with open(path, errors="replace") as library:
                text = library.read()
        except OSError:
            raise BenchError(f"{path}: cannot read the Liberty")
        check_braces(text, path)
        self.cell = read_cell(path, cell_name)

        # Only the text ahead of the first cell is parsed for the header, because
        # the platform's library is 72 MB and the parser keeps every token.
        first = FIRST_CELL.search(text)
        head = parse(text[:first.start()] + "}", f"{path} (header)").one("library", None, f"{path}: ")
        self.head = head
        self.units = units(head, path)
        self.templates = {group.arguments[0]: group for group in head.find("lu_table_template") if group.arguments}

    def where(self, pin, arc, table):
        return f"{self.path}: cell {self.cell_name}, pin {pin}, arc {arc}, {table}"


def check_braces(text, path):
    depth = 0
    for match in BRACE.finditer(text):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth < 0:
                line = text.count("\n", 0, match.start()) + 1
                raise BenchError(f"{path}:{line}: unbalanced braces, this '}}' closes no group")
    if depth:
        raise BenchError(f"{path}: unbalanced braces, {depth} group(s) not closed at the end of the file")


def units(head, path):
    time_unit = head.attributes.get("time_unit")
    load_unit = head.attributes.get("capacitive_load_unit")
    if not isinstance(time_unit, str) or not isinstance(load_unit, list) or len(load_unit) != 2:
        raise BenchError(f"{path}: the library needs a time_unit and a capacitive_load_unit (value, unit)")
    scale = numbers(load_unit[:1], f"{path}: capacitive_load_unit")[0]
    return time_unit.strip().lower(), f"{scale:g} {load_unit[1].strip().lower()}"


# tables

def arc_key(timing):
    """Related pin, timing type and condition, the way an arc is matched across files."""
    related = " ".join(str(timing.attributes.get("related_pin", "")).split())
    kind = str(timing.attributes.get("timing_type", "combinational"))
    when = timing.attributes.get("when")
    return related, kind, "".join(str(when).split()) if when is not None else ""


def arc_name(key):
    related, kind, when = key
    return f"{related} {kind}" + (f" when {when}" if when else "")


def grid(library, table, where):
    """Index_1, index_2 and the rows of one table, checked against its template."""
    template_name = table.arguments[0] if table.arguments else ""
    template = library.templates.get(template_name)
    if template is None:
        raise BenchError(f"{where}: template '{template_name}' is not defined in the library")
    variables = [template.attributes.get("variable_1"), template.attributes.get("variable_2")]
    if variables != VARIABLES:
        raise BenchError(f"{where}: template {template_name} has variables {variables}, expected {VARIABLES}")

    def values_of(name):
        value = table.attributes.get(name)
        if value is None:
            raise BenchError(f"{where}: no {name}")
        return [value] if isinstance(value, str) else value

    slews = numbers(values_of("index_1"), f"{where} index_1")
    loads = numbers(values_of("index_2"), f"{where} index_2")
    for name, index in (("index_1", slews), ("index_2", loads)):
        if not index or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise BenchError(f"{where}: {name} is empty or not increasing")
    rows = values_of("values")
    if len(rows) != len(slews):
        raise BenchError(f"{where}: {len(rows)} rows of values for {len(slews)} input transitions")
    table_rows = []
    for number, row in enumerate(rows, 1):
        row_values = numbers([row], f"{where} values")
        if len(row_values) != len(loads):
            raise BenchError(f"{where}: row {number} of values is {len(row_values)} long for {len(loads)} loads")
        if not all(math.isfinite(value) for value in row_values):
            raise BenchError(f"{where}: row {number} of values is not finite")
        table_rows.append(row_values)
    return slews, loads, table_rows


def weights(index, point):
    """Positions and weights of POINT on INDEX, one position when POINT is on it."""
    if point in index:
        return [(index.index(point), 1.0)]
    if not index[0] < point < index[-1]:
        return None
    high = next(position for position, value in enumerate(index) if value > point)
    share = (point - index[high - 1]) / (index[high] - index[high - 1])
    return [(high - 1, 1.0 - share), (high, share)]


def interpolate(slews, loads, rows, slew, load, where):
    across = weights(slews, slew)
    if across is None:
        raise BenchError(f"{where}: input transition {slew:g} lies outside index_1 ({slews[0]:g} to {slews[-1]:g})")
    down = weights(loads, load)
    if down is None:
        raise BenchError(f"{where}: load {load:g} lies outside index_2 ({loads[0]:g} to {loads[-1]:g})")
    return sum(row_weight * column_weight * rows[row][column] for row, row_weight in across for column, column_weight in down)


# comparison

def matching_timing(library, pin_name, timing, where):
    pins = library.cell.find("pin", pin_name)
    if len(pins) != 1:
        raise BenchError(f"{where}: {len(pins)} pins {pin_name}, expected one")
    found = [group for group in pins[0].find("timing") if arc_key(group) == arc_key(timing)]
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} such arcs, expected one")
    return found[0]


def compare(ours, theirs):
    """One entry a table: pin, arc key, table name and (error in %, slew, load) for each point."""
    if ours.units != theirs.units:
        ours_units = " and ".join(ours.units)
        theirs_units = " and ".join(theirs.units)
        raise BenchError(f"{ours.path}: the units {ours_units} differ from {theirs_units} in {theirs.path}")
    results = []
    for pin in ours.cell.find("pin"):
        if pin.attributes.get("direction") != "output" or not pin.arguments:
            continue
        pin_name = pin.arguments[0]
        keys = [arc_key(timing) for timing in pin.find("timing")]
        for timing, key in zip(pin.find("timing"), keys):
            arc = arc_name(key)
            if keys.count(key) != 1:
                raise BenchError(f"{ours.where(pin_name, arc, 'timing')}: {keys.count(key)} arcs alike")
            their_timing = None
            for name in TABLES:
                if not timing.find(name):
                    continue
                our_where = ours.where(pin_name, arc, name)
                their_where = theirs.where(pin_name, arc, name)
                if their_timing is None:
                    their_timing = matching_timing(theirs, pin_name, timing, their_where)
                our_table = timing.one(name, None, f"{our_where}: ")
                their_tables = their_timing.find(name)
                if len(their_tables) != 1:
                    raise BenchError(f"{their_where}: {len(their_tables)} tables, expected one")
                our_slews, our_loads, our_rows = grid(ours, our_table, our_where)
                their_grid = grid(theirs, their_tables[0], their_where)
                points = []
                for row, slew in enumerate(our_slews):
                    for column, load in enumerate(our_loads):
                        their_value = interpolate(*their_grid, slew, load, their_where)
                        if their_value == 0:
                            raise BenchError(f"{their_where}: the value at ({slew:g}, {load:g}) is 0, so no error can be given")
                        points.append(((our_rows[row][column] - their_value) / their_value * 100, slew, load))
                results.append((pin_name, key, name, points))
    if not results:
        raise BenchError(f"{ours.path}: cell {ours.cell_name} has no {', '.join(TABLES)} on an output pin")
    return results


def worst(points):
    return max(points, key=lambda point: abs(point[0]))


def median_magnitude(points):
    return statistics.median(abs(point[0]) for point in points)


def report(ours, theirs, results):
    time_unit, load_unit = ours.units
    lines = [
        f"{ours.cell_name} in {ours.path} against {theirs.path}, error = (ours - theirs) / theirs, "
        f"grid points as (input transition, load) in {time_unit} and {load_unit}",
        "",
        "| pin | related pin | arc | table | points | median of abs error (%) | worst error (%) | worst at |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for pin, (related, kind, when), name, points in results:
        error, slew, load = worst(points)
        kind += f" when {when}" if when else ""
        lines.append(f"| {pin} | {related} | {kind} | {name} | {len(points)} | "
                     f"{median_magnitude(points):.2f} | {error:+.2f} | ({slew:g}, {load:g}) |")
    for summary, names in SUMMARIES:
        tagged = [(point, f"{pin} {arc_name(key)} {name}") for pin, key, name, points in results if name in names for point in points]
        if not tagged:
            lines.append(f"| all | | | {summary} | 0 | no points | no points | |")
            continue
        (error, slew, load), label = max(tagged, key=lambda entry: abs(entry[0][0]))
        lines.append(f"| all | | | {summary} | {len(tagged)} | {median_magnitude([point for point, _ in tagged]):.2f} | "
                     f"{error:+.2f} | {label} ({slew:g}, {load:g}) |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="delay and slew tables of one cell against the platform's Liberty")
    parser.add_argument("--ours", required=True)
    parser.add_argument("--theirs", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--table", help="also write the table to this markdown file")
    arguments = parser.parse_args(argv)
    try:
        ours = Library(arguments.ours, arguments.cell)
        theirs = Library(arguments.theirs, arguments.cell)
        text = report(ours, theirs, compare(ours, theirs))
        if arguments.table:
            try:
                with open(arguments.table, "w") as table:
                    table.write(text)
            except OSError as error:
                raise BenchError(f"{arguments.table}: cannot write the table ({error.strerror})")
    except BenchError as error:
        print(f"libcompare: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
