#!/usr/bin/env python3
"""Every grid point of the Q-rise delay and transition tables against ngspice.

signoff's arcs check simulates one grid point of each table, so an offset
that grows with the load can hide between its points. This check simulates
every point of cell_rise and rise_transition of each arc of a flop's or
latch's output, with the commands of the kit's ngspice start-up file, and
holds each value to 5 % of ngspice or 2 ps, whichever is larger. One deck
an arc runs every load as its own copy of the cell and each input
transition as its own transient. signoff runs it once a corner as the
command of a bench, and its row judges the printed allowance_used_pct.
The exit status is 0 when every point is within its limit, 1 when one is
not, and 2 when the check cannot run.

    rise_grid.py --corner NAME --cell CELL ... --netlist FILE [--header FILE] [--out DIR] LIB ...
"""

import argparse
import concurrent.futures
import math
import os
import re
import sys
from dataclasses import dataclass

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from flopbench import NS, PS, BenchError, crossing, read_waves, run_deck, settled, subckt_ports, value_at  # noqa: E402
from libcompare import Library, grid  # noqa: E402
from pulse_arc_check import Corner, crossings, header, one_number, operating_point  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
STARTUP = "sky130A/libs.tech/ngspice/spinit"

RELATIVE = 0.05
ABSOLUTE = 2 * PS
TABLES = ("cell_rise", "rise_transition")

START = 1 * NS
SETTLE = 3 * NS
MAX_STEP = 2.5 * PS
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


@dataclass
class Arc:
    """One arc of the output: the input changes that raise it through the arc, the last of them
    measured, and the Liberty's tables in seconds, in rows by input transition and columns by load."""
    cell: str
    related: str
    output: str
    levels: dict
    changes: list
    slews: list
    loads: list
    tables: dict

    @property
    def name(self):
        return f"{self.cell} {self.related}-{self.output}"


# Liberty

def sequence(kind, clock, data, related):
    """The pins' first levels and the changes, one a slot, that leave the output low and then raise it
    through the arc from RELATED, or None for an arc of another kind."""
    if kind == "ff" and related == clock:
        # A 0 is captured first, because the operating point may leave the flop in either state.
        return {clock: 0, data: 0}, [(clock, 1), (clock, 0), (data, 1), (clock, 1)]
    if kind == "latch" and related == clock:
        return {clock: 1, data: 0}, [(clock, 0), (data, 1), (clock, 1)]
    if kind == "latch" and related == data:
        return {clock: 1, data: 0}, [(data, 1)]
    return None


def storage(cell, where):
    """The kind of the cell's storage group, its clock or enable pin and its data pin."""
    for kind, clock_key, data_key in (("ff", "clocked_on", "next_state"), ("latch", "enable", "data_in")):
        groups = cell.find(kind)
        if len(groups) == 1:
            clock, data = groups[0].attributes.get(clock_key), groups[0].attributes.get(data_key)
            if not all(isinstance(pin, str) and re.fullmatch(r"\w+", pin) for pin in (clock, data)):
                raise BenchError(f"{where}: the {kind} group's {clock_key} and {data_key} are not single pins")
            return kind, clock, data
    raise BenchError(f"{where}: no single ff or latch group")


def cell_arcs(path, corner, cell_name):
    """Every arc of the cell's output that holds a Q-rise table, with both tables on one grid."""
    library = Library(path, cell_name)
    where = f"{path}: cell {cell_name}"
    kind, clock, data = storage(library.cell, where)
    outputs = [pin for pin in library.cell.find("pin") if pin.attributes.get("direction") == "output"]
    if len(outputs) != 1:
        raise BenchError(f"{where}: {len(outputs)} output pins, expected one")
    output = outputs[0].arguments[0]
    arcs = []
    for timing in outputs[0].find("timing"):
        if not any(timing.find(table) for table in TABLES):
            continue
        related = timing.attributes.get("related_pin")
        arc_where = f"{where}, pin {output}, arc from {related}"
        stimulus = sequence(kind, clock, data, related)
        if stimulus is None:
            raise BenchError(f"{arc_where}: a {kind} arc from {related} is not one this check drives")
        tables, index = {}, None
        for table in TABLES:
            groups = timing.find(table)
            if len(groups) != 1:
                raise BenchError(f"{arc_where}: {len(groups)} {table} tables, expected one")
            slews, loads, rows = grid(library, groups[0], f"{arc_where}, {table}")
            if index is not None and index != (slews, loads):
                raise BenchError(f"{arc_where}: {table} has another grid than {TABLES[0]}")
            index = (slews, loads)
            tables[table] = [[value * corner.time_unit for value in row] for row in rows]
        slews, loads = index
        arcs.append(Arc(cell_name, related, output, *stimulus, [slew * corner.time_unit for slew in slews],
                        [load * corner.load_unit for load in loads], tables))
    if not arcs:
        raise BenchError(f"{where}: no arc of {output} holds {' or '.join(TABLES)}")
    if len({arc.related for arc in arcs}) != len(arcs):
        raise BenchError(f"{where}: two arcs of {output} from one pin hold Q-rise tables")
    return arcs


def read_corner(paths, name, spec, cell):
    """The one Liberty of the corner NAME among PATHS, held to the specification's voltage and temperature.
    Only the files whose default operating conditions name the corner are parsed."""
    found = []
    for path in dict.fromkeys(paths):
        try:
            with open(path, errors="replace") as source:
                text = source.read()
        except OSError:
            raise BenchError(f"{path}: cannot read the Liberty")
        if not re.search(rf'^\s*default_operating_conditions\s*:\s*"?{re.escape(name)}"?\s*;', text, re.MULTILINE):
            continue
        corner = Corner(path)
        library = Library(path, cell)
        header(corner, library)
        operating_point(corner, library.head, spec)
        for sense in ("rise", "fall"):
            share = one_number(library.head, f"input_threshold_pct_{sense}", path) / 100
            if not 0 < share < 1:
                raise BenchError(f"{path}: input_threshold_pct_{sense} is {share * 100:g}")
            corner.thresholds[f"input_threshold_pct_{sense}"] = share
        found.append(corner)
    if len(found) != 1:
        raise BenchError(f"corner {name}: {len(found)} of the Liberty files given are of it, expected one")
    return found[0]


# simulation

def full_ramp(corner, slew):
    """Rail-to-rail time of a straight ramp whose slew thresholds lie the index value apart, derated."""
    lower = corner.thresholds["slew_lower_threshold_pct_rise"]
    upper = corner.thresholds["slew_upper_threshold_pct_rise"]
    return slew * corner.derate / (upper - lower)


def timing(arc, corner):
    """One slot a change, long enough for the slowest ramp; the measured change is the last."""
    slot = max(full_ramp(corner, slew) for slew in arc.slews) + SETTLE
    edges = [START + number * slot for number in range(1, len(arc.changes) + 1)]
    return edges, edges[-1] + slot


def sources(arc, corner, edges):
    """PWL sources whose changes cross the input threshold at their edges; the ramp is the parameter ramp."""
    lines = []
    for pin, level in arc.levels.items():
        points = [f"0 {level * corner.vdd:g}"]
        for (changed, new), edge in zip(arc.changes, edges):
            if changed != pin:
                continue
            share = corner.thresholds["input_threshold_pct_rise" if new else "input_threshold_pct_fall"]
            ahead = share if new else 1 - share
            points += [f"{{{edge:.6e}-{ahead:g}*ramp}} {(1 - new) * corner.vdd:g}",
                       f"{{{edge:.6e}+{1 - ahead:g}*ramp}} {new * corner.vdd:g}"]
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl({' '.join(points)})")
    return lines


def vectors(arc):
    return [f"v({pin.lower()})" for pin in arc.levels] + [f"v({arc.output.lower()}{number})" for number in range(len(arc.loads))]


def deck(arc, corner, ports, netlist, models, header_file):
    edges, stop = timing(arc, corner)
    unknown = [port for port in ports if port not in SUPPLIES and port not in arc.levels and port != arc.output]
    if unknown or arc.output not in ports or any(pin not in ports for pin in arc.levels):
        raise BenchError(f"{arc.cell}: ports {' '.join(ports)} are not the Liberty's pins and the supplies")
    head = [f".include {os.path.abspath(header_file)}"] if header_file else [f".lib {models} {corner.process}", f".temp {corner.temp:g}"]
    lines = [f"{arc.name} rise at every grid point at {corner.name}, generated by scripts/rise_grid.py", *head,
             f".include {os.path.abspath(netlist)}", f".param ramp={full_ramp(corner, arc.slews[0]):.6e}", "",
             f"Vvpwr vpwr 0 {corner.vdd:g}", *sources(arc, corner, edges)]
    for number, load in enumerate(arc.loads):
        nets = [SUPPLIES.get(port, f"{port.lower()}{number}" if port == arc.output else port.lower()) for port in ports]
        lines.append(f"X{number} {' '.join(nets)} {arc.cell}")
        if load > 0:
            lines.append(f"C{number} {arc.output.lower()}{number} 0 {load:.6g}")
    lines += ["", f".tran 1p {stop / PS:.0f}p 0 {MAX_STEP / PS:g}p", "", ".control", "set wr_singlescale", "set wr_vecnames"]
    for number, slew in enumerate(arc.slews):
        lines += [f"alterparam ramp={full_ramp(corner, slew):.6e}", "reset", "run",
                  f"wrdata waves_{number}.txt {' '.join(vectors(arc))}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_file():
    """The kit's ngspice start-up commands, with one thread."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = os.path.join(root, STARTUP)
    try:
        with open(path) as source:
            text = source.read()
    except OSError:
        raise BenchError(f"no ngspice start-up file at {path}")
    if not any(line.strip() and not line.lstrip().startswith("*") for line in text.splitlines()):
        raise BenchError(f"{path}: no ngspice command in the start-up file")
    return text.rstrip("\n") + "\nset num_threads=1\n"


def run_ngspice(folder, text, startup):
    """Runs the deck in folder with the start-up file as its .spiceinit, which ngspice finds by SPICE_USERINIT_DIR."""
    os.makedirs(folder, exist_ok=True)
    for name in os.listdir(folder):
        if name.startswith("waves_"):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, ".spiceinit"), "w") as out:
        out.write(startup)
    run_deck(folder, text, {"SPICE_USERINIT_DIR": os.path.abspath(folder)})


def measure(arc, corner, waves, slew, edges, stop):
    """Delay and transition of each load's output at the measured change, in seconds."""
    vdd, share = corner.vdd, corner.thresholds
    ramp = full_ramp(corner, slew)
    edge = edges[-1]
    related = f"v({arc.related.lower()})"
    where = f"{arc.name} at {slew / NS:g} ns"
    start = edge - ramp
    source = crossing(waves, related, share["input_threshold_pct_rise"] * vdd, True, start, edge + ramp)
    if source is None:
        raise BenchError(f"{where}: {arc.related} does not rise near {edge / NS:.3f} ns")
    result = []
    for number, load in enumerate(arc.loads):
        name = f"v({arc.output.lower()}{number})"
        at = f"{where} and {load * 1e12:g} pF"
        before, after = value_at(waves, name, start), value_at(waves, name, stop - MAX_STEP)
        if not settled(before, 0, vdd) or not settled(after, vdd, vdd):
            raise BenchError(f"{at}: {arc.output} goes from {before:.3f} V to {after:.3f} V, not from low to high")
        middle = crossings(waves, name, share["output_threshold_pct_rise"] * vdd, start, stop)
        if [rising for _, rising in middle] != [True]:
            raise BenchError(f"{at}: {arc.output} crosses {share['output_threshold_pct_rise'] * 100:g} % "
                             f"{len(middle)} times after {edge / NS:.3f} ns, expected one rise")
        middle = middle[0][0]
        lower = [time for time, rising in crossings(waves, name, share["slew_lower_threshold_pct_rise"] * vdd, start, middle) if rising]
        upper = crossing(waves, name, share["slew_upper_threshold_pct_rise"] * vdd, True, middle, stop)
        if not lower or upper is None:
            raise BenchError(f"{at}: {arc.output} does not pass both slew thresholds around its rise")
        result.append({"cell_rise": middle - source, "rise_transition": (upper - lower[-1]) / corner.derate})
    return result


def simulated(arc, corner, netlist, header_file, out, startup):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = os.path.join(root, MODELS)
    if not header_file and not os.path.isfile(models):
        raise BenchError(f"no models at {models}")
    if header_file and not os.path.isfile(header_file):
        raise BenchError(f"no header at {header_file}")
    if not os.path.isfile(netlist):
        raise BenchError(f"no netlist at {netlist}")
    ports = subckt_ports(netlist, arc.cell)
    folder = os.path.join(out, f"{arc.cell}_{arc.related}")
    run_ngspice(folder, deck(arc, corner, ports, netlist, models, header_file), startup)
    edges, stop = timing(arc, corner)
    figures = {table: [] for table in TABLES}
    for number, slew in enumerate(arc.slews):
        waves = read_waves(os.path.join(folder, f"waves_{number}.txt"), vectors(arc))
        row = measure(arc, corner, waves, slew, edges, stop)
        for table in TABLES:
            figures[table].append([point[table] for point in row])
    return figures


def read_figures(path, arcs):
    """For the tests only: ngspice's figures as lines of cell, related pin, table, transition in ns,
    load in pF and the figure in ns, for every point of every arc."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError:
        raise BenchError(f"{path}: cannot read the figures")
    given = {}
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            cell, related, table, slew, load, value = words
            slew, load, value = float(slew) * NS, float(load) * 1e-12, float(value) * NS
        except ValueError:
            raise BenchError(f"{path}:{number}: expected a cell, a pin, a table, a transition, a load and a figure")
        if table not in TABLES or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: unknown table {table} or figure {words[5]}")
        given[(cell, related, table, round(slew / PS, 3), round(load * 1e18))] = value
    result = {}
    for arc in arcs:
        figures = {}
        for table in TABLES:
            try:
                figures[table] = [[given[(arc.cell, arc.related, table, round(slew / PS, 3), round(load * 1e18))]
                                   for load in arc.loads] for slew in arc.slews]
            except KeyError:
                raise BenchError(f"{path}: no figure for every point of {arc.name} {table}")
        result[arc.name] = figures
    return result


# comparison

def judge(arc, measured):
    """One line a point, and for each table the greatest error as a share of its allowance."""
    lines, worst = [], {}
    for table in TABLES:
        for row, slew in enumerate(arc.slews):
            for column, load in enumerate(arc.loads):
                value, reference = arc.tables[table][row][column], measured[table][row][column]
                point = f"{slew / NS:.5f} ns and {load * 1e12:.5f} pF"
                if not reference > 0:
                    raise BenchError(f"{arc.name} {table} at {point}: ngspice gives {reference / PS:.2f} ps")
                difference = value - reference
                used = abs(difference) / max(RELATIVE * reference, ABSOLUTE)
                lines.append(f"{'ok  ' if used <= 1 else 'FAIL'}  {arc.name} {table:15s} {slew / NS:8.5f} ns {load * 1e12:7.5f} pF  "
                             f"Liberty {value / PS:8.2f} ps  ngspice {reference / PS:8.2f} ps  {difference / PS:+7.2f} ps  "
                             f"{difference / reference * 100:+6.2f} %")
                if table not in worst or used > worst[table][0]:
                    worst[table] = (used, point)
    return lines, worst


def main(argv):
    parser = argparse.ArgumentParser(description="Q-rise tables of flops and latches against ngspice at every grid point")
    parser.add_argument("liberty", nargs="+", help="Liberty files, among which one is of the corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--netlist", required=True, help="the cells' netlists in one file")
    parser.add_argument("--header", help="models, temperature and parameters of the corner, in place of the kit's library")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "rise_grid"))
    parser.add_argument("--spec", default=os.path.join(ROOT, "signoff", "ablat.limits.toml"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--figures", help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    try:
        corner = read_corner(arguments.liberty, arguments.corner, arguments.spec, arguments.cell[0])
        arcs = [arc for cell in dict.fromkeys(arguments.cell) for arc in cell_arcs(corner.path, corner, cell)]
        if arguments.figures:
            figures = read_figures(arguments.figures, arcs)
        else:
            startup = startup_file()
            out = os.path.join(arguments.out, corner.name)
            with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
                futures = {arc.name: pool.submit(simulated, arc, corner, arguments.netlist, arguments.header, out, startup)
                           for arc in arcs}
            figures = {name: future.result() for name, future in futures.items()}
        judged = [judge(arc, figures[arc.name]) for arc in arcs]
    except BenchError as error:
        print(f"FAIL  {error}")
        print(f"rise_grid: cannot run at {arguments.corner}")
        return 2

    # One figure a table: its greatest error as a share of the allowance, which signoff's row judges.
    misses, points, worst = 0, 0, None
    for arc, (lines, tables) in zip(arcs, judged):
        print("\n".join(lines))
        misses += sum(line.startswith("FAIL") for line in lines)
        points += len(lines)
        for table, (used, point) in tables.items():
            print(f"* {arc.name} {table}, worst at {point}")
            print(f"allowance_used_pct = {used * 100:.2f}")
            if worst is None or used > worst[0]:
                worst = (used, f"{arc.name} {table} at {point}")
    limit = f"{RELATIVE * 100:g} % or {ABSOLUTE / PS:g} ps of ngspice"
    summary = f"the worst is {worst[1]}, {worst[0] * 100:.1f} % of its allowance"
    if misses:
        print(f"rise_grid: FAIL at {corner.name}, {misses} of {points} points are not within {limit}; {summary}")
        return 1
    print(f"rise_grid: PASS at {corner.name}, all {points} points are within {limit}; {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
