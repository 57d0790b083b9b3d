"""OpenSTA on one ab_pgen_1 whose P opens two ab_dlxtp_p_1 in series, held to a
hand calculation of three figures of the latch-to-latch path: the capture edge
of its setup check, the borrow limit of the capturing latch and the edge of its
hold check. The expected figures are given on the command line or, with --hand,
read from the Liberty's P tables at the index point that the SDC selects.

    sta_pulse.py --liberty LIB --case DIR --work DIR (--hand | --capture NS --borrow NS --hold NS)
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
from flopbench import BenchError  # noqa: E402
from libcompare import check_braces, interpolate  # noqa: E402
from liberty_check import numbers, read_cell  # noqa: E402

GENERATOR = "ab_pgen_1"
LATCH = "ab_dlxtp_p_1"
GENERATOR_INSTANCE = "generator"
LAUNCH = "first"
CAPTURE = "second"
PULSE_NET = "pulse"
CLOCK_PORT = "clk"

TOLERANCE_NS = 0.0005
# The SDC puts P's load on an index point for the GATE rise capacitance, and
# the GATE fall capacitance differs from it by a few hundredths of a femtofarad.
LOAD_TOLERANCE_PF = 0.00005
SLEW_TOLERANCE_NS = 1e-6
STA_SECONDS = 300

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
PATH_LINE = re.compile(rf"^\s*((?:{NUMBER}\s+)*{NUMBER})\s+(?:([\^v])\s+)?([A-Za-z].*?)\s*$")
INFO_LINE = re.compile(rf"^(\S.*?)\s+({NUMBER})$")


# report

class Path:
    """One path of report_checks -format full_clock_expanded -fields {cap slew}."""

    def __init__(self):
        self.arrival = []
        self.required = []
        self.borrow = {}
        self.slack = None

    def pin(self, section, name, edge):
        """The numbers of the one line of pin NAME with EDGE in a section, or None."""
        lines = [values for values, line_edge, text in section if text.split(" (")[0] == name and line_edge == edge]
        return lines[0] if len(lines) == 1 else None

    def clock_line(self):
        """The clock edge that the required part starts from, and its time."""
        for values, _, text in self.required:
            if text.startswith("clock ") and text.endswith(" edge)"):
                return text, values[-1]
        return None


def parse_path(lines, what):
    """The path in LINES, or None where OpenSTA says it found none."""
    text = [line.rstrip() for line in lines if line.strip()]
    if any(line.strip() == "No paths found." for line in text):
        return None
    if not any(line.startswith("Startpoint:") for line in text):
        raise BenchError(f"{what}: no path and no 'No paths found.' in the report")
    path = Path()
    phase = "head"
    for line in text:
        stripped = line.strip()
        if set(stripped) <= set("-"):
            continue
        if phase == "head":
            if stripped.startswith(("Delay", "Cap", "Slew")) and stripped.endswith("Description"):
                phase = "arrival"
            elif not line.startswith(("Startpoint:", "Endpoint:", "Path Group:", "Path Type:")):
                raise BenchError(f"{what}: unreadable line ahead of the path: '{stripped}'")
            continue
        if stripped == "Time Borrowing Information":
            phase = "borrow"
            continue
        if phase == "borrow":
            match = INFO_LINE.match(stripped)
            if not match:
                raise BenchError(f"{what}: unreadable line in the borrowing information: '{stripped}'")
            path.borrow[match.group(1)] = float(match.group(2))
            continue
        match = PATH_LINE.match(line)
        if not match:
            raise BenchError(f"{what}: unreadable line of the path: '{stripped}'")
        values = [float(value) for value in match.group(1).split()]
        description = match.group(3)
        if phase == "arrival" and description == "data arrival time":
            phase = "required"
        elif phase == "required" and description == "data required time":
            phase = "summary"
        elif phase == "summary" and description.startswith("slack ("):
            path.slack = values[-1]
        elif phase in ("arrival", "required"):
            (path.arrival if phase == "arrival" else path.required).append((values, match.group(2), description))
    if not path.arrival or not path.required or path.slack is None:
        raise BenchError(f"{what}: the path has no arrival, required part or slack")
    return path


def sections(report):
    """The setup and hold parts of the report that run_sta writes."""
    parts = {}
    name = None
    for line in report.splitlines():
        if line in ("=== setup", "=== hold", "=== end"):
            name = line[4:]
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    for name in ("setup", "hold", "end"):
        if name not in parts:
            raise BenchError(f"OpenSTA report: no {name} part")
    return parts["setup"], parts["hold"]


class Figures:
    """The three figures that OpenSTA gives, None where it finds no path, and what the hand calculation needs."""

    def __init__(self, setup, hold):
        self.setup = setup
        self.hold = hold
        self.capture = self.d_edge = self.d_slew = self.rise_load = None
        self.borrow = self.hold_edge = self.gate_fall_slew = self.fall_load = None
        self.capture_clock = self.hold_clock = None
        gate = f"{CAPTURE}/GATE"
        pulse = f"{GENERATOR_INSTANCE}/P"

        if setup is not None:
            line = setup.pin(setup.required, gate, "^")
            if line is None:
                raise BenchError(f"setup path: no single rising {gate} line in the required part")
            self.capture = line[-1]
            self.capture_clock = setup.clock_line()
            load = setup.pin(setup.required, pulse, "^")
            self.rise_load = load[-4] if load and len(load) == 4 else None
            d_lines = [(values, edge) for values, edge, text in setup.arrival if text.split(" (")[0] == f"{CAPTURE}/D"]
            if len(d_lines) != 1 or len(d_lines[0][0]) < 3:
                raise BenchError(f"setup path: no single {CAPTURE}/D line with a slew in the arrival part")
            self.d_slew, self.d_edge = d_lines[0][0][-3], d_lines[0][1]
            if "max time borrow" not in setup.borrow:
                raise BenchError("setup path: no max time borrow in its Time Borrowing Information")
            self.borrow = setup.borrow["max time borrow"]

        if hold is not None:
            line = hold.pin(hold.required, gate, "v")
            if line is None:
                raise BenchError(f"hold path: no single falling {gate} line in the required part")
            self.hold_edge = line[-1]
            self.gate_fall_slew = line[-3] if len(line) >= 3 else None
            self.hold_clock = hold.clock_line()
            load = hold.pin(hold.required, pulse, "v")
            self.fall_load = load[-4] if load and len(load) == 4 else None


def read_report(report):
    setup_lines, hold_lines = sections(report)
    return Figures(parse_path(setup_lines, "setup path"), parse_path(hold_lines, "hold path"))


# Liberty and SDC

def sdc_value(text, pattern, what, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} lines with {what}, expected one")
    return float(found[0])


def read_sdc(path):
    try:
        with open(path) as sdc:
            text = sdc.read()
    except OSError:
        raise BenchError(f"{path}: cannot read the SDC")
    return {
        "period": sdc_value(text, rf"^create_clock\b.*-period\s+({NUMBER})\s.*\[get_ports {CLOCK_PORT}\]", "the clock's period", path),
        "slew": sdc_value(text, rf"^set_input_transition\s+({NUMBER})\s+\[get_ports {CLOCK_PORT}\]", f"the input transition of {CLOCK_PORT}", path),
        "set_load": sdc_value(text, rf"^set_load\s+({NUMBER})\s+\[get_nets {PULSE_NET}\]", f"set_load on {PULSE_NET}", path),
    }


def library_units(path):
    try:
        with open(path, errors="replace") as library:
            text = library.read()
    except OSError:
        raise BenchError(f"{path}: cannot read the Liberty")
    check_braces(text, path)
    if not re.search(r'time_unit\s*:\s*"1ns"', text) or not re.search(r'capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?pf"?\s*\)', text):
        raise BenchError(f"{path}: the library's units are not 1ns and 1 pf")
    return text


def table(group, name, where):
    """Index_1, index_2 and rows of one table group; a one-point table may leave out its indices."""
    found = group.find(name)
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} {name} groups, expected one")
    attributes = found[0].attributes

    def listed(key):
        value = attributes.get(key)
        if value is None:
            raise BenchError(f"{where}: {name} has no {key}")
        return [value] if isinstance(value, str) else value

    first = numbers(listed("index_1"), f"{where} {name} index_1")
    second = numbers(listed("index_2"), f"{where} {name} index_2")
    rows = [numbers([row], f"{where} {name} values") for row in listed("values")]
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise BenchError(f"{where}: {name} has {len(rows)} rows for a {len(first)} by {len(second)} table")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise BenchError(f"{where}: {name} holds a value that is not finite")
    return first, second, rows


def index_point(index, value, tolerance, what, where):
    """Position of the point of INDEX within TOLERANCE of VALUE."""
    near = [position for position, point in enumerate(index) if abs(point - value) <= tolerance]
    if len(near) != 1:
        listed = ", ".join(f"{point:g}" for point in index)
        raise BenchError(f"{where}: {what} {value:.8g} is no point of the index ({listed}) within {tolerance:g}")
    return near[0]


def pulse_arc(pin, sense, name, where):
    arcs = [
        group for group in pin.find("timing")
        if group.attributes.get("related_pin") == "CLK" and group.attributes.get("timing_sense") == sense and group.find(name)
    ]
    if len(arcs) != 1:
        raise BenchError(f"{where}: {len(arcs)} {sense} arcs from CLK with {name}, expected one")
    return arcs[0]


def pulse_delays(liberty, sdc):
    """CLK to P rise and fall delays at the index point of the SDC's CLK transition and P load."""
    library_units(liberty)
    where = f"{liberty}: cell {GENERATOR}, pin P"
    pin = read_cell(liberty, GENERATOR).one("pin", "P", f"{liberty}: ")
    gate = read_cell(liberty, LATCH).one("pin", "GATE", f"{liberty}: ")

    def capacitance(name):
        value = gate.attributes.get(name, gate.attributes.get("capacitance"))
        if value is None:
            raise BenchError(f"{liberty}: cell {LATCH}, pin GATE has no {name} and no capacitance")
        return numbers([value], f"{liberty}: {LATCH} GATE {name}")[0]

    result = {}
    for edge, sense, delay, transition in (("rise", "positive_unate", "cell_rise", "rise_transition"),
                                           ("fall", "negative_unate", "cell_fall", "fall_transition")):
        load = sdc["set_load"] + 2 * capacitance(f"{edge}_capacitance")
        arc = pulse_arc(pin, sense, delay, where)
        values = {}
        for name in (delay, transition):
            slews, loads, rows = table(arc, name, where)
            row = index_point(slews, sdc["slew"], SLEW_TOLERANCE_NS, "CLK transition", f"{where}, {name}")
            column = index_point(loads, load, LOAD_TOLERANCE_PF, "P load", f"{where}, {name}")
            values[name] = rows[row][column]
        result[edge] = {"load": load, "delay": values[delay], "transition": values[transition]}
    return result


def constraints(liberty):
    """setup_falling and hold_falling of the latch's D against GATE, or None where the Liberty has neither."""
    pin = read_cell(liberty, LATCH).one("pin", "D", f"{liberty}: ")
    found = {}
    for kind in ("setup_falling", "hold_falling"):
        arcs = [group for group in pin.find("timing") if group.attributes.get("related_pin") == "GATE" and group.attributes.get("timing_type") == kind]
        if len(arcs) > 1:
            raise BenchError(f"{liberty}: cell {LATCH}, pin D: {len(arcs)} {kind} arcs from GATE, expected at most one")
        found[kind] = arcs[0] if arcs else None
    if not any(found.values()):
        return None
    missing = [kind for kind, arc in found.items() if arc is None]
    if missing:
        raise BenchError(f"{liberty}: cell {LATCH}, pin D has no {missing[0]} from GATE beside the other check")
    return found


def constraint(arc, d_edge, d_slew, gate_slew, where):
    """The rise_constraint for a rising D and the fall_constraint for a falling one, at the two transitions."""
    name = {"^": "rise_constraint", "v": "fall_constraint"}[d_edge]
    if arc.find(name) and arc.find(name)[0].arguments[:1] == ["scalar"]:
        return numbers(arc.find(name)[0].attributes.get("values", []), f"{where} {name}")[0]
    if gate_slew is None:
        raise BenchError(f"{where}: {name} needs the GATE fall transition, which only the hold path gives")
    first, second, rows = table(arc, name, where)
    return interpolate(first, second, rows, d_slew, gate_slew, f"{where}, {name}")


ZERO_CHECKS = """            timing () {{
                related_pin : "GATE";
                timing_type : "{kind}";
                rise_constraint ("scalar") {{
                    values ("0");
                }}
                fall_constraint ("scalar") {{
                    values ("0");
                }}
            }}
"""


def with_zero_checks(liberty, copy):
    """A copy of LIBERTY whose latch D has setup_falling and hold_falling of zero against GATE."""
    text = library_units(liberty)
    cell = re.search(rf'\bcell\s*\(\s*"?{LATCH}"?\s*\)\s*{{', text)
    if not cell:
        raise BenchError(f"{liberty}: no cell {LATCH}")
    pin = re.compile(r'\bpin\s*\(\s*"?D"?\s*\)\s*\{[^\n]*\n').search(text, cell.end())
    following = re.compile(r'\bcell\s*\(').search(text, cell.end())
    if not pin or (following and following.start() < pin.start()):
        raise BenchError(f"{liberty}: cell {LATCH} has no pin D")
    checks = "".join(ZERO_CHECKS.format(kind=kind) for kind in ("setup_falling", "hold_falling"))
    with open(copy, "w") as output:
        output.write(text[:pin.end()] + checks + text[pin.end():])


# OpenSTA

def run_sta(sta, liberty, case, work):
    program = shutil.which(sta)
    if program is None:
        raise BenchError(f"no OpenSTA at '{sta}'")
    script = os.path.join(work, "pulse_pair.tcl")
    path_options = f"-from [get_pins {LAUNCH}/GATE] -to [get_pins {CAPTURE}/D] -format full_clock_expanded -fields {{cap slew}} -digits 6"
    with open(script, "w") as tcl:
        tcl.write(f"read_liberty {{{os.path.abspath(liberty)}}}\n")
        tcl.write(f"read_verilog {{{os.path.abspath(os.path.join(case, 'pulse_pair.v'))}}}\n")
        tcl.write("link_design pulse_pair\n")
        tcl.write(f"read_sdc {{{os.path.abspath(os.path.join(case, 'pulse_pair.sdc'))}}}\n")
        tcl.write('puts "=== setup"\n')
        tcl.write(f"report_checks -path_delay max {path_options}\n")
        tcl.write('puts "=== hold"\n')
        tcl.write(f"report_checks -path_delay min {path_options}\n")
        tcl.write('puts "=== end"\n')
    try:
        run = subprocess.run([program, "-no_init", "-no_splash", "-exit", script], capture_output=True, text=True, timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"OpenSTA did not finish within {STA_SECONDS} s")
    report = run.stdout + run.stderr
    with open(os.path.join(work, "sta.log"), "w") as log:
        log.write(report)
    errors = [line for line in report.splitlines() if line.startswith("Error")]
    if run.returncode != 0 or errors:
        raise BenchError(f"OpenSTA exits with {run.returncode}: {errors[0] if errors else 'no error line'}")

    # OpenSTA only warns of a table that it cannot read, and leaves the arc without it.
    warnings = [line for line in report.splitlines() if line.startswith("Warning")]
    if warnings:
        raise BenchError(f"OpenSTA warns: {warnings[0]}")
    return report


# judgement

def judge(name, measured, expected, how, tolerance):
    """One line of verdict, and whether it passed."""
    if measured is None:
        return f"FAILED  {name}: OpenSTA finds {how}", False
    passed = abs(measured - expected) <= tolerance
    verdict = "ok     " if passed else "FAILED "
    return f"{verdict} {name} {measured:.6f} ns against {expected:.6f} ns by hand, tolerance {tolerance:g} ns ({how})", passed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--case", required=True, help="the folder of pulse_pair.v and pulse_pair.sdc")
    parser.add_argument("--work", required=True)
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE_NS)
    parser.add_argument("--hand", action="store_true", help="expected figures from the Liberty's P tables")
    parser.add_argument("--capture", type=float)
    parser.add_argument("--borrow", type=float)
    parser.add_argument("--hold", type=float)
    arguments = parser.parse_args(argv)
    given = [arguments.capture, arguments.borrow, arguments.hold]
    if arguments.hand == any(value is not None for value in given) or (not arguments.hand and None in given):
        parser.error("give either --hand or all of --capture, --borrow and --hold")

    try:
        os.makedirs(arguments.work, exist_ok=True)
        liberty = arguments.liberty
        library_units(liberty)
        checks = constraints(liberty)
        if checks is None:
            copy = os.path.join(arguments.work, "zero_checks.lib")
            with_zero_checks(liberty, copy)
            print(f"note: {LATCH} D has no setup_falling or hold_falling against GATE, and OpenSTA checks nothing at a latch D "
                  f"without them, so both are taken as zero in a copy of the Liberty ({copy})")
            liberty = copy
            checks = constraints(liberty)
        figures = read_report(run_sta(arguments.sta, liberty, arguments.case, arguments.work))

        setup = hold = None
        if figures.setup is not None:
            setup = constraint(checks["setup_falling"], figures.d_edge, figures.d_slew, figures.gate_fall_slew,
                               f"{liberty}: cell {LATCH}, pin D, setup_falling")
        if arguments.hand:
            sdc = read_sdc(os.path.join(arguments.case, "pulse_pair.sdc"))
            delays = pulse_delays(arguments.liberty, sdc)
            rise, fall = delays["rise"]["delay"], delays["fall"]["delay"]
            print(f"hand: CLK transition {sdc['slew']:g} ns, P load {delays['rise']['load']:.6f} pF rising and "
                  f"{delays['fall']['load']:.6f} pF falling (set_load {sdc['set_load']:g} pF and two GATE pins)")
            print(f"hand: CLK to P cell_rise {rise:.6f} ns, cell_fall {fall:.6f} ns, a pulse of {fall - rise:.6f} ns")
            for edge, path, load in (("rise", figures.setup, figures.rise_load), ("fall", figures.hold, figures.fall_load)):
                if path is None:
                    continue
                if load is None:
                    raise BenchError(f"OpenSTA's report gives no load of P as it {edge}s")
                if abs(load - delays[edge]["load"]) > 1e-6:
                    raise BenchError(f"OpenSTA loads P with {load:g} pF as it {edge}s, the hand calculation with {delays[edge]['load']:.6f} pF")
                print(f"OpenSTA loads P with {load:g} pF as it {edge}s, as by hand")
            setup_ns = setup if setup is not None else 0.0
            expected = {"capture": sdc["period"] + rise, "borrow": fall - rise - setup_ns, "hold": fall}
        else:
            expected = {"capture": arguments.capture, "borrow": arguments.borrow, "hold": arguments.hold}
    except BenchError as error:
        print(f"FAIL: {error}")
        return 1

    if setup is not None:
        print(f"library setup time {setup:.6f} ns at D {figures.d_edge} {figures.d_slew:g} ns, GATE fall {figures.gate_fall_slew} ns")
    if figures.setup is not None:
        parts = ", ".join(f"{name} {value:g}" for name, value in figures.setup.borrow.items())
        print(f"OpenSTA borrowing: {parts}")
    for name, path in (("setup", figures.setup), ("hold", figures.hold)):
        if path is not None:
            print(f"OpenSTA {name} slack {path.slack:.6f} ns")
    lines = [
        judge("capture edge", figures.capture, expected["capture"],
              f"{figures.capture_clock[0]} at {figures.capture_clock[1]:g}" if figures.capture_clock else f"no setup path from {LAUNCH}/GATE to {CAPTURE}/D",
              arguments.tolerance),
        judge("borrow limit", figures.borrow, expected["borrow"],
              "pulse width less the library setup time" if figures.setup is not None else f"no setup path from {LAUNCH}/GATE to {CAPTURE}/D",
              arguments.tolerance),
        judge("hold edge", figures.hold_edge, expected["hold"],
              f"{figures.hold_clock[0]} at {figures.hold_clock[1]:g}" if figures.hold_clock else f"no hold path from {LAUNCH}/GATE to {CAPTURE}/D",
              arguments.tolerance),
    ]
    for line, _ in lines:
        print(line)
    return 0 if all(passed for _, passed in lines) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
