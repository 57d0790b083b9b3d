#!/usr/bin/env python3
"""Liberty points of the robustness benches.

The benches apply D at the setup time that a user of the library would be
given, so this script reads each corner's Liberty and writes the figures as
ngspice parameters, one expression for the five corners, with a control block
that picks the corner by supply and temperature. The flip-flops' setup and
hold come from their tables at grid points. The pair's setup and hold against
CLK are the ones OpenSTA builds from both cells' arcs, on one ab_pgen_1 whose P
opens one ab_dlxtp_p_1, or LATCHES of them with wire up to P's max_capacitance.

    bench_points.py --out FILE lib/ablat__*.lib
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from flopbench import BenchError  # noqa: E402
from liberty_check import lookup, numbers, read_cell, timing  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAR = os.path.join(ROOT, "tech", "char.toml")

GENERATOR = "ab_pgen_1"
LATCH = "ab_dlxtp_p_1"
FLOPS = {"sft": "ab_dfxtp_sft_1", "tspc": "ab_dfxtp_tspc_1"}
LATCHES = 8
SHARP_NS = 0.05855
PERIOD_NS = 8.0
STA_SECONDS = 300

# the five corners in the order that the parameter expressions number them
CORNERS = [("tt_025", 1.80, 25), ("ss_125", 1.60, 125), ("ss_m40", 1.60, -40), ("ff_m40", 1.95, -40), ("ff_125", 1.95, 125)]

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


# Liberty

def library_head(path):
    try:
        with open(path, errors="replace") as library:
            text = library.read(20000)
    except OSError:
        raise BenchError(f"{path}: cannot read the Liberty")
    figures = {}
    for key in ("nom_voltage", "nom_temperature"):
        found = re.findall(rf"^\s*{key}\s*:\s*({NUMBER})\s*;", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{path}: {len(found)} {key} lines, expected one")
        figures[key] = float(found[0])
    if not re.search(r'time_unit\s*:\s*"1ns"', text) or not re.search(r'capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?pf"?\s*\)', text):
        raise BenchError(f"{path}: the library's units are not 1ns and 1 pf")
    return figures["nom_voltage"], figures["nom_temperature"]


def corner_of(path):
    voltage, temperature = library_head(path)
    for name, corner_voltage, corner_temperature in CORNERS:
        if abs(voltage - corner_voltage) < 1e-6 and abs(temperature - corner_temperature) < 1e-6:
            return name
    raise BenchError(f"{path}: no corner of the benches at {voltage:g} V and {temperature:g} C")


def attribute(group, key, where):
    value = group.attributes.get(key)
    if value is None:
        raise BenchError(f"{where}: no {key}")
    return numbers([value], f"{where} {key}")[0]


def pin_capacitance(cell, pin, where):
    """The greatest of a pin's capacitance, rise_capacitance and fall_capacitance."""
    group = cell.one("pin", pin, f"{where}: ")
    values = [attribute(group, key, f"{where}, pin {pin}") for key in ("capacitance", "rise_capacitance", "fall_capacitance") if key in group.attributes]
    if not values:
        raise BenchError(f"{where}, pin {pin}: no capacitance")
    return max(values)


def wire_capacitance(p_max, gate, where):
    """The wire that brings LATCHES GATE pins up to P's max_capacitance, in pF."""
    wire = p_max - LATCHES * gate
    if wire < 0:
        raise BenchError(f"{where}: {LATCHES} GATE pins of {gate:g} pF exceed P's max_capacitance of {p_max:g} pF")
    return wire


def flop_points(path, cell_name, clock_max):
    """Setup and hold of D against the CLK rise, D at the sharp point, CLK sharp and at its max_transition."""
    cell = read_cell(path, cell_name)
    where = f"{path}: cell {cell_name}"
    pin = cell.one("pin", "D", f"{where}: ")
    points = {}
    for check in ("setup", "hold"):
        arc = timing(pin, "CLK", f"{check}_rising", f"{where}, pin D")
        for edge in ("rise", "fall"):
            table = arc.one(f"{edge}_constraint", None, f"{where}, {check}_rising: ")
            for clock, slew in (("sharp", SHARP_NS), ("max", clock_max)):
                points[f"{check}_{edge}_{clock}"] = lookup(table, f"{where} {check}_rising {edge}_constraint", SHARP_NS, slew)
    return points


def clock_max_transition(path, cell_name, pin):
    cell = read_cell(path, cell_name)
    return attribute(cell.one("pin", pin, f"{path}: cell {cell_name}: "), "max_transition", f"{path}: cell {cell_name}, pin {pin}")


# OpenSTA

def pair_netlist(latches):
    lines = ["module pair (clk, d, q);", "    input clk;", "    input d;", f"    output [{latches - 1}:0] q;", "    wire pulse;",
             f"    {GENERATOR} generator (.CLK(clk), .P(pulse));"]
    lines += [f"    {LATCH} latch{index} (.D(d), .GATE(pulse), .Q(q[{index}]));" for index in range(latches)]
    return "\n".join(lines + ["endmodule", ""])


def run_sta(sta, liberty, work, latches, wire_pf, clock_slew, q_load):
    program = shutil.which(sta)
    if program is None:
        raise BenchError(f"no OpenSTA at '{sta}'")
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "pair.v"), "w") as netlist:
        netlist.write(pair_netlist(latches))
    checks = "-format full_clock_expanded -digits 6"
    script = [
        f"read_liberty {{{os.path.abspath(liberty)}}}",
        "read_verilog pair.v",
        "link_design pair",
        f"create_clock -name clk -period {PERIOD_NS} [get_ports clk]",
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {clock_slew} [get_ports clk]",
        f"set_input_transition {SHARP_NS} [get_ports d]",
        "set_input_delay 0 -clock clk [get_ports d]",
        f"set_load {q_load} [get_ports q]",
        f"set_load {wire_pf:.8f} [get_nets pulse]",
    ]
    for edge in ("rise", "fall"):
        for check, delay in (("setup", "max"), ("hold", "min")):
            script.append(f'puts "=== {check} {edge}"')
            script.append(f"report_checks -path_delay {delay} -{edge}_to [get_pins latch0/D] {checks}")
    script.append('puts "=== end"')
    with open(os.path.join(work, "pair.tcl"), "w") as tcl:
        tcl.write("\n".join(script) + "\n")
    try:
        run = subprocess.run([program, "-no_init", "-no_splash", "-exit", "pair.tcl"], cwd=work, capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"OpenSTA did not finish within {STA_SECONDS} s")
    report = run.stdout + run.stderr
    with open(os.path.join(work, "sta.log"), "w") as log:
        log.write(report)
    trouble = [line for line in report.splitlines() if line.startswith(("Error", "Warning"))]
    if run.returncode != 0 or trouble:
        raise BenchError(f"OpenSTA exits with {run.returncode}: {trouble[0] if trouble else 'no error line'}")
    return report


def report_parts(report):
    parts = {}
    name = None
    for line in report.splitlines():
        if line.startswith("=== "):
            name = line[4:]
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    return parts


def path_time(lines, pattern, what, last=False):
    found = [float(match.group(1)) for match in (re.match(rf"^\s*(?:{NUMBER}\s+)?({NUMBER})\s+{pattern}\s*$", line) for line in lines) if match]
    if not found:
        raise BenchError(f"OpenSTA report, {what}: no line of {pattern}")
    return found[-1] if last else found[0]


def pair_points(report):
    """Setup and hold against the CLK rise, in ns, from the four paths of run_sta.

    OpenSTA checks setup at the latch's opening edge plus the borrow it allows, which
    is the pulse width less the library setup time, so D may arrive as late as the
    GATE rise plus that borrow. The hold check's required time is taken from the CLK
    rise at zero."""
    parts = report_parts(report)
    points = {}
    for edge in ("rise", "fall"):
        for check in ("setup", "hold"):
            name = f"{check} {edge}"
            if name not in parts:
                raise BenchError(f"OpenSTA report: no {name} part")
            lines = parts[name]
            if any(line.strip() == "No paths found." for line in lines):
                raise BenchError(f"OpenSTA report, {name}: no path")
            if check == "setup":
                edge_at = path_time(lines, r"clock clk \(rise edge\)", name + " capture edge", last=True)
                capture = [line for line in lines if re.search(r"[\^] latch0/GATE \(", line)]
                if len(capture) != 1:
                    raise BenchError(f"OpenSTA report, {name}: {len(capture)} rising latch0/GATE lines, expected one")
                gate = float(capture[0].split()[1])
                borrow = [float(match.group(1)) for match in (re.match(rf"^max time borrow\s+({NUMBER})$", line.strip()) for line in lines) if match]
                if len(borrow) != 1:
                    raise BenchError(f"OpenSTA report, {name}: {len(borrow)} max time borrow lines, expected one")
                points[f"setup_{edge}"] = edge_at - (gate + borrow[0])
            else:
                points[f"hold_{edge}"] = path_time(lines, r"data required time", name)
    return points


# output

def expression(values):
    text = "0"
    for index in reversed(range(len(values))):
        text = f"lib_corner == {index + 1} ? {values[index]:.6e} : {text}"
    return "{" + text + "}"


def write(out, figures, sources):
    names = list(figures[CORNERS[0][0]])
    lines = [
        f"* Liberty points of the robustness benches; generated by scripts/bench_points.py from {' '.join(sources)}; not edited by hand.",
        "* Times in seconds, capacitances in farads. Corners: " + ", ".join(f"{index + 1} {name}" for index, (name, _, _) in enumerate(CORNERS)) + ".",
        ".param lib_corner = 0",
    ]
    for name in names:
        lines.append(f".param {name} = {expression([figures[corner][name] for corner, _, _ in CORNERS])}")
    lines += [
        "",
        "* corner by supply and temperature; a skewed process takes the Liberty of its supply and temperature.",
        "* ngspice takes two threads unless told otherwise, and every bench includes this block first.",
        ".control",
        "set num_threads=1",
        "let bench_supply = @vvpwr[dc]",
        "let bench_temp = $temp",
        "let bench_corner = 0",
    ]
    for index, (name, voltage, temperature) in enumerate(CORNERS):
        lines += [f"if abs(bench_supply - {voltage}) < 0.001 & abs(bench_temp - ({temperature})) < 0.5",
                  f"  let bench_corner = {index + 1}",
                  "end"]
    lines += [
        "if bench_corner = 0",
        '  echo "liberty points: no Liberty at $&bench_supply V and $temp C"',
        "  quit 1",
        "end",
        "alterparam lib_corner = $&bench_corner",
        "reset",
        ".endc",
        "",
    ]
    with open(out, "w") as output:
        output.write("\n".join(lines))


def corner_figures(path, work, sta, q_load):
    figures = {"slew_sharp": SHARP_NS * 1e-9, "q_load": q_load * 1e-12}
    clock_max = {"sft": clock_max_transition(path, FLOPS["sft"], "CLK"), "tspc": clock_max_transition(path, FLOPS["tspc"], "CLK"),
                 "pgen": clock_max_transition(path, GENERATOR, "CLK")}
    for tag, slew in clock_max.items():
        figures[f"{tag}_clk_max"] = slew * 1e-9
    for tag, cell in FLOPS.items():
        for name, value in flop_points(path, cell, clock_max[tag]).items():
            figures[f"{tag}_{name}"] = value * 1e-9

    generator = read_cell(path, GENERATOR)
    p_max = attribute(generator.one("pin", "P", f"{path}: cell {GENERATOR}: "), "max_capacitance", f"{path}: cell {GENERATOR}, pin P")
    gate = pin_capacitance(read_cell(path, LATCH), "GATE", f"{path}: cell {LATCH}")
    wire = wire_capacitance(p_max, gate, path)
    figures["full_wire"] = wire * 1e-12
    for tag, latches, wire_pf in (("full", LATCHES, wire), ("one", 1, 0.0)):
        for clock, slew in (("sharp", SHARP_NS), ("max", clock_max["pgen"])):
            report = run_sta(sta, path, os.path.join(work, f"{tag}_{clock}"), latches, wire_pf, slew, q_load)
            for name, value in pair_points(report).items():
                check, edge = name.split("_")
                figures[f"{tag}_{check}_{edge}_{clock}"] = value * 1e-9
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="folder for OpenSTA's runs (default: beside --out)")
    parser.add_argument("--sta", default="sta")
    parser.add_argument("liberty", nargs="+")
    arguments = parser.parse_args(argv)
    work = arguments.work or os.path.join(os.path.dirname(os.path.abspath(arguments.out)), "bench_points")
    try:
        with open(CHAR, "rb") as char:
            q_load = tomllib.load(char)["constraint"]["load_pf"]
        by_corner = {}
        for path in arguments.liberty:
            corner = corner_of(path)
            if corner in by_corner:
                raise BenchError(f"{path} and {by_corner[corner]} are both {corner}")
            by_corner[corner] = path
        missing = [name for name, _, _ in CORNERS if name not in by_corner]
        if missing:
            raise BenchError(f"no Liberty of {', '.join(missing)}")
        figures = {corner: corner_figures(path, os.path.join(work, corner), arguments.sta, q_load) for corner, path in by_corner.items()}
        write(arguments.out, figures, [os.path.relpath(by_corner[name], ROOT) if os.path.isabs(by_corner[name]) else by_corner[name] for name, _, _ in CORNERS])
    except BenchError as error:
        print(f"FAIL: {error}")
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
