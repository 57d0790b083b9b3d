#!/usr/bin/env python3
"""ab_pgen_1's CLK to P arcs in each corner's Liberty against ngspice.

signoff's arcs check does not simulate the CLK to P fall arc of the pulse
generator, so we simulate the extracted cell once a corner and hold the
Liberty to it at one grid point. One transient gives both arcs: the
positive_unate arc's cell_rise and rise_transition and the negative_unate
arc's cell_fall and fall_transition, each within 5 % of ngspice or 2 ps.

    pulse_arc_check.py [--out DIR] [--jobs N] LIB ...
"""

import argparse
import concurrent.futures
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from flopbench import NS, PS, BenchError, crossing, settled, simulate, subckt_ports, value_at  # noqa: E402
from libcompare import Library, grid  # noqa: E402
from liberty_check import numbers  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "ab_pgen_1"
CLOCK = "CLK"
OUTPUT = "P"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

# The characteriser keeps the Verilog specify transition, 0.05855 ns, in every
# slew index, and 12.1 fF is an inner point of every pulse load grid. It is
# about the load the generator was sized for, four GATE pins and their wire.
SLEW_NS = 0.05855
LOAD_PF = 0.0121

RELATIVE = 0.05
ABSOLUTE = 2 * PS

ARCS = {
    "positive_unate": ("cell_rise", "rise_transition"),
    "negative_unate": ("cell_fall", "fall_transition"),
}
TABLES = [table for tables in ARCS.values() for table in tables]
PULSE_CLOCK = "rise_triggered_high_pulse"
TIMING_TYPES = ("combinational", "rising_edge")

START = 1 * NS
SETTLE = 3 * NS
PORT_NETS = {"CLK": "clk", "P": "p", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
VECTORS = ["v(clk)", "v(p)"]

TIME_UNITS = {"1ns": NS, "100ps": 100 * PS, "10ps": 10 * PS, "1ps": PS}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}
THRESHOLDS = [
    "input_threshold_pct_rise",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_fall",
]


@dataclass
class Corner:
    """One Liberty: its corner, thresholds as shares of VDD, and the tables that it holds at the point.
    problems are the lines that fail it before any simulation."""
    path: str
    name: str = ""
    process: str = ""
    vdd: float = 0.0
    temp: float = 0.0
    time_unit: float = NS
    load_unit: float = 1e-12
    thresholds: dict = field(default_factory=dict)
    derate: float = 1.0
    values: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)


# Liberty

def one_number(group, name, where):
    value = group.attributes.get(name)
    if not isinstance(value, str):
        raise BenchError(f"{where}: no {name}")
    result = numbers([value], f"{where} {name}")
    if len(result) != 1 or not math.isfinite(result[0]):
        raise BenchError(f"{where}: {name} is not one finite number")
    return result[0]


def spec_corner(spec, name):
    try:
        with open(spec, "rb") as spec_file:
            corners = tomllib.load(spec_file).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{spec}: cannot read the specification ({error})")
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1:
        raise BenchError(f"corner {name}: {len(found)} entries in {spec}, expected one")
    return found[0]


def operating_point(corner, head, spec):
    """Corner name, VDD and temperature from the default operating conditions, held to the specification."""
    name = head.attributes.get("default_operating_conditions")
    if not isinstance(name, str):
        raise BenchError(f"{corner.path}: no default_operating_conditions")
    conditions = head.one("operating_conditions", name, f"{corner.path}: ")
    where = f"{corner.path}: operating_conditions {name}"
    corner.name = name
    corner.vdd = one_number(conditions, "voltage", where)
    corner.temp = one_number(conditions, "temperature", where)

    entry = spec_corner(spec, name)
    corner.process = str(entry.get("process", ""))
    if not corner.process:
        raise BenchError(f"corner {name}: no process in {spec}")
    vdd, temp = entry.get("vdd"), entry.get("temp")
    if not all(isinstance(value, (int, float)) for value in (vdd, temp)):
        raise BenchError(f"corner {name}: no vdd or temp in {spec}")
    if abs(corner.vdd - vdd) > 1e-4 or abs(corner.temp - temp) > 1e-3:
        raise BenchError(f"{where}: {corner.vdd:g} V and {corner.temp:g} C, but {spec} gives {vdd:g} V and {temp:g} C")


def header(corner, library):
    head = library.head
    time_unit, load_unit = library.units
    scale, _, unit = load_unit.partition(" ")
    if time_unit not in TIME_UNITS or unit not in LOAD_UNITS:
        raise BenchError(f"{corner.path}: units {time_unit} and {load_unit} are not known here")
    corner.time_unit = TIME_UNITS[time_unit]
    corner.load_unit = float(scale) * LOAD_UNITS[unit]
    for name in THRESHOLDS:
        share = one_number(head, name, corner.path) / 100
        if not 0 < share < 1:
            raise BenchError(f"{corner.path}: {name} is {share * 100:g}")
        corner.thresholds[name] = share
    for sense in ("rise", "fall"):
        if corner.thresholds[f"slew_lower_threshold_pct_{sense}"] >= corner.thresholds[f"slew_upper_threshold_pct_{sense}"]:
            raise BenchError(f"{corner.path}: slew_lower_threshold_pct_{sense} is not below slew_upper_threshold_pct_{sense}")
    corner.derate = one_number(head, "slew_derate_from_library", corner.path)
    if corner.derate <= 0:
        raise BenchError(f"{corner.path}: slew_derate_from_library is {corner.derate:g}")


def at_point(index, point, name, where):
    """Position of POINT on INDEX; the check reads grid points only, never between them."""
    for position, value in enumerate(index):
        if math.isclose(value, point, rel_tol=1e-6, abs_tol=1e-12):
            return position
    raise BenchError(f"{where}: {point:g} is not a point of {name}")


def arc_tables(corner, library, pin):
    """The value of each table at the point, and one problem line for each table that cannot be read."""
    where = f"{corner.path}: cell {CELL}, pin {OUTPUT}"
    pulse_clock = pin.attributes.get("pulse_clock")
    if pulse_clock != PULSE_CLOCK:
        written = f"pulse_clock is {pulse_clock}" if pulse_clock else "no pulse_clock"
        corner.problems.append(f"{where}: {written}, expected {PULSE_CLOCK}")
    if "function" in pin.attributes:
        corner.problems.append(f"{where}: has a function, and a pulse_clock pin must have none")

    slew = SLEW_NS * NS / corner.time_unit
    load = LOAD_PF * 1e-12 / corner.load_unit
    timings = [timing for timing in pin.find("timing") if timing.attributes.get("related_pin") == CLOCK]
    for sense, tables in ARCS.items():
        found = [timing for timing in timings if timing.attributes.get("timing_sense") == sense]
        if len(found) != 1:
            for table in tables:
                corner.problems.append(f"{where}: {table}: {len(found)} {sense} timing groups related to {CLOCK}, expected one")
            continue
        timing = found[0]
        kind = timing.attributes.get("timing_type", "combinational")
        arc_where = f"{where}, {sense} arc"
        if kind not in TIMING_TYPES:
            corner.problems.append(f"{arc_where}: timing_type {kind} is not an arc from the {CLOCK} rise")
        others = [table for table in TABLES if table not in tables and timing.find(table)]
        if others:
            corner.problems.append(f"{arc_where}: holds {' and '.join(others)}, expected only {' and '.join(tables)}")
        for table in tables:
            try:
                groups = timing.find(table)
                if len(groups) != 1:
                    raise BenchError(f"{arc_where}, {table}: {len(groups)} tables, expected one")
                slews, loads, rows = grid(library, groups[0], f"{arc_where}, {table}")
                row = at_point(slews, slew, "index_1", f"{arc_where}, {table}")
                column = at_point(loads, load, "index_2", f"{arc_where}, {table}")
                corner.values[table] = rows[row][column] * corner.time_unit
            except BenchError as error:
                corner.problems.append(str(error))
    unknown = [timing.attributes.get("timing_sense") for timing in timings if timing.attributes.get("timing_sense") not in ARCS]
    if unknown:
        corner.problems.append(f"{where}: timing groups related to {CLOCK} with timing_sense {', '.join(map(str, unknown))}")


def read_corner(path, spec):
    """A Corner whose problems hold every flaw found; a Liberty that cannot be read raises."""
    corner = Corner(path)
    library = Library(path, CELL)
    header(corner, library)
    operating_point(corner, library.head, spec)
    pins = library.cell.find("pin", OUTPUT)
    if len(pins) != 1:
        raise BenchError(f"{path}: cell {CELL}: {len(pins)} pins {OUTPUT}, expected one")
    arc_tables(corner, library, pins[0])
    return corner


# simulation

@dataclass
class Plan:
    ramp: float
    edges: list
    stop: float


def plan(corner):
    """CLK rises, falls, rises and falls again, one slot apart; the second rise is measured.

    The index value is the time between the slew thresholds, derated, so a
    straight ramp from rail to rail takes that time over their distance."""
    lower = corner.thresholds["slew_lower_threshold_pct_rise"]
    upper = corner.thresholds["slew_upper_threshold_pct_rise"]
    ramp = SLEW_NS * NS * corner.derate / (upper - lower)
    slot = ramp + SETTLE
    edges = [START + index * slot for index in range(4)]
    return Plan(ramp, edges, edges[-1] + slot)


def deck(corner, netlist, models, bench):
    ports = subckt_ports(netlist, CELL)
    if sorted(ports) != sorted(PORT_NETS):
        raise BenchError(f"{CELL}: ports {' '.join(ports)} in {netlist} are not {' '.join(sorted(PORT_NETS))}")

    # Each edge is placed by its input threshold crossing, which for a straight ramp is a share of its length.
    threshold = corner.thresholds["input_threshold_pct_rise"]
    points = ["0 0"]
    for index, edge in enumerate(bench.edges):
        low, high = ("0", f"{corner.vdd:g}") if index % 2 == 0 else (f"{corner.vdd:g}", "0")
        begin = edge - threshold * bench.ramp if index % 2 == 0 else edge - (1 - threshold) * bench.ramp
        points += [f"{begin / PS:.3f}p {low}", f"{(begin + bench.ramp) / PS:.3f}p {high}"]
    source = ["Vclk clk 0 pwl("] + [f"+ {' '.join(points[index:index + 4])}" for index in range(0, len(points), 4)] + ["+ )"]

    lines = [
        f"{CELL} CLK to P arcs at {corner.name}, generated by scripts/pulse_arc_check.py",
        f".lib {models} {corner.process}",
        f".include {os.path.abspath(netlist)}",
        f".temp {corner.temp:g}",
        "",
        f"Vvpwr vpwr 0 {corner.vdd:g}",
        *source,
        f"Xdut {' '.join(PORT_NETS[port] for port in ports)} {CELL}",
        f"Cload p 0 {LOAD_PF * 1e-12:.6g}",
        "",
        f".tran 0.1p {bench.stop / PS:.0f}p 0 1p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossings(waves, name, level, start, end):
    """Every crossing of level within [start, end] as (time, rising)."""
    time, values = waves.time, waves[name]
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        at = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
        if start <= at <= end:
            found.append((at, after > before))
    return found


def last_crossing(waves, name, level, rising, start, end):
    found = [at for at, up in crossings(waves, name, level, start, end) if up == rising]
    return found[-1] if found else None


def measure(corner, bench, waves):
    """cell_rise, rise_transition, cell_fall and fall_transition of the second CLK rise, in seconds."""
    vdd, share = corner.vdd, corner.thresholds
    where = CELL
    fall_at, rise_at, end_at = bench.edges[1], bench.edges[2], bench.edges[3]
    start, end = rise_at - bench.ramp, end_at - bench.ramp

    # P rests low around each CLK fall and pulses once on the measured rise
    for at in (fall_at - bench.ramp, rise_at - bench.ramp, end):
        level = value_at(waves, "v(p)", at)
        if not settled(level, 0, vdd):
            raise BenchError(f"{where}: P is {level:.3f} V at {at / NS:.3f} ns, not low")
    quiet = crossings(waves, "v(p)", share["output_threshold_pct_fall"] * vdd, fall_at - bench.ramp, start)
    if quiet:
        raise BenchError(f"{where}: P crosses {share['output_threshold_pct_fall'] * 100:g} % after the CLK fall at {quiet[0][0] / NS:.3f} ns")
    clock = crossing(waves, "v(clk)", share["input_threshold_pct_rise"] * vdd, True, start, end)
    if clock is None:
        raise BenchError(f"{where}: CLK does not rise near {rise_at / NS:.3f} ns")
    up = [at for at, rising in crossings(waves, "v(p)", share["output_threshold_pct_rise"] * vdd, start, end) if rising]
    down = [at for at, rising in crossings(waves, "v(p)", share["output_threshold_pct_fall"] * vdd, start, end) if not rising]
    if len(up) != 1 or len(down) != 1 or not clock < up[0] < down[0]:
        raise BenchError(f"{where}: P rises {len(up)} and falls {len(down)} times after the CLK rise at {clock / NS:.3f} ns, expected one pulse")
    up, down = up[0], down[0]

    # slews around each 50 % point
    low = last_crossing(waves, "v(p)", share["slew_lower_threshold_pct_rise"] * vdd, True, start, up)
    high = crossing(waves, "v(p)", share["slew_upper_threshold_pct_rise"] * vdd, True, up, down)
    fall_high = last_crossing(waves, "v(p)", share["slew_upper_threshold_pct_fall"] * vdd, False, up, down)
    fall_low = crossing(waves, "v(p)", share["slew_lower_threshold_pct_fall"] * vdd, False, down, end)
    if None in (low, high, fall_high, fall_low):
        raise BenchError(f"{where}: the pulse on P does not pass both slew thresholds on each edge")
    return {
        "cell_rise": up - clock,
        "rise_transition": (high - low) / corner.derate,
        "cell_fall": down - clock,
        "fall_transition": (fall_low - fall_high) / corner.derate,
    }


def simulated(corner, out, netlist):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = os.path.join(root, MODELS)
    if not os.path.isfile(models):
        raise BenchError(f"no models at {models}")
    if not os.path.isfile(netlist):
        raise BenchError(f"{CELL}: no netlist at {netlist}")
    bench = plan(corner)
    text = deck(corner, netlist, models, bench)
    waves = simulate(os.path.join(out, corner.name), text, VECTORS)
    return measure(corner, bench, waves)


def read_figures(path):
    """For the tests only: ngspice's figures as lines of corner, table and nanoseconds."""
    figures = {}
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError:
        raise BenchError(f"{path}: cannot read the figures")
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        try:
            name, table, value = words
            value = float(value) * NS
        except ValueError:
            raise BenchError(f"{path}:{number}: expected a corner, a table and a time in ns")
        if table not in TABLES or not math.isfinite(value):
            raise BenchError(f"{path}:{number}: unknown table {table} or value {words[2]}")
        figures.setdefault(name, {})[table] = value
    return figures


# comparison

def judge(corner, measured):
    """One line a table, and whether every table is within its limit."""
    lines = []
    passed = True
    for table in TABLES:
        sense = next(sense for sense, tables in ARCS.items() if table in tables)
        label = f"{corner.name:8s} {sense} {table:16s}"
        value, reference = corner.values.get(table), measured.get(table)
        if value is None or reference is None:
            liberty = "no table" if value is None else f"{value / PS:.2f} ps"
            ngspice = "no figure" if reference is None else f"{reference / PS:.2f} ps"
            lines.append(f"FAIL  {label} Liberty {liberty:>11s}  ngspice {ngspice:>11s}")
            passed = False
            continue
        if not reference > 0:
            lines.append(f"FAIL  {label} ngspice gives {reference / PS:.2f} ps")
            passed = False
            continue
        difference = value - reference
        ok = abs(difference) <= max(RELATIVE * reference, ABSOLUTE)
        passed &= ok
        lines.append(f"{'ok  ' if ok else 'FAIL'}  {label} Liberty {value / PS:8.2f} ps  ngspice {reference / PS:8.2f} ps  "
                     f"{difference / PS:+7.2f} ps  {difference / reference * 100:+6.1f} %")
    return lines, passed


def figures_of(corner, arguments, figures):
    if figures is None:
        return simulated(corner, arguments.out, arguments.netlist)
    if corner.name not in figures:
        raise BenchError(f"{arguments.figures}: no figures for {corner.name}")
    return figures[corner.name]


def main(argv):
    parser = argparse.ArgumentParser(description=f"{CELL}'s CLK to P arcs against ngspice at every corner given")
    parser.add_argument("liberty", nargs="+", help="one Liberty file a corner")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "pulse_arcs"))
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted", f"{CELL}.spice"))
    parser.add_argument("--spec", default=os.path.join(ROOT, "signoff", "ablat.limits.toml"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--figures", help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    figures = None
    if arguments.figures:
        try:
            figures = read_figures(arguments.figures)
        except BenchError as error:
            print(f"FAIL  {error}")
            print("pulse_arc_check: FAIL, the figures cannot be read")
            return 1

    # Liberty files
    lines = {path: [] for path in arguments.liberty}
    corners = {}
    failed = []
    for path in dict.fromkeys(arguments.liberty):
        try:
            corner = read_corner(path, arguments.spec)
        except BenchError as error:
            lines[path].append(f"FAIL  {error}")
            failed.append(path)
            continue
        lines[path] += [f"FAIL  {corner.name:8s} {problem}" for problem in corner.problems]
        if any(other.name == corner.name for other in corners.values()):
            lines[path].append(f"FAIL  {corner.name:8s} {path} gives a corner that another Liberty gave already")
            failed.append(path)
            continue
        corners[path] = corner
    for path in lines:
        if arguments.liberty.count(path) > 1:
            lines[path].append(f"FAIL  {path}: given {arguments.liberty.count(path)} times")
            failed.append(path)

    # simulation, a corner a process
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {path: pool.submit(figures_of, corner, arguments, figures) for path, corner in corners.items()}
    for path, corner in corners.items():
        try:
            judged, passed = judge(corner, futures[path].result())
        except BenchError as error:
            judged, passed = [f"FAIL  {corner.name:8s} {error}"], False
        lines[path] += judged
        if not passed or corner.problems:
            failed.append(corner.name)

    for path in lines:
        print("\n".join(lines[path]))
    point = f"at {SLEW_NS:g} ns and {LOAD_PF:g} pF"
    if failed:
        print(f"pulse_arc_check: FAIL at {', '.join(dict.fromkeys(failed))}, {CELL}'s CLK to P arcs {point} "
              f"are not all within {RELATIVE * 100:g} % or {ABSOLUTE / PS:g} ps of ngspice")
        return 1
    names = ", ".join(corner.name for corner in corners.values())
    print(f"pulse_arc_check: PASS, {CELL}'s CLK to P arcs {point} are within {RELATIVE * 100:g} % or "
          f"{ABSOLUTE / PS:g} ps of ngspice at {names}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
