#!/usr/bin/env python3
"""Clock-slew bench of the CLK and GATE pins, and the judge that sets their max_transition.

benches/clock_slew_sweep.sp takes ab_dfxtp_tspc_1, ab_dfxtp_sft_1 and ab_pgen_1 driving
ab_dlxtp_p_1 through every CLK transition of the platform's index, in one ngspice run a corner.
Each CLK pin gets the greatest index point that passes, with every smaller one, at every corner.
GATE of ab_dlxtp_p_1 gets the index point at or above the slowest P edge that the pair gave within
ab_pgen_1's limit, and benches/clock_slew_latch.sp then runs the latch alone at each corner with a
GATE pulse as slow as the corner's own slowest P edge and as narrow as the pair's least width there.

    clock_slew.py run --out DIR [--corner NAME ...] [--jobs N]
    clock_slew.py judge --figures DIR --out DIR [--corner NAME ...] [--slew NS ...]
    clock_slew.py latch --corner NAME --gate-slew NS --gate-width PS --out DIR
"""

import argparse
import concurrent.futures
import datetime
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SWEEP_DECK = "benches/clock_slew_sweep.sp"
LATCH_DECK = "benches/clock_slew_latch.sp"
LIMITS = "signoff/ablat.limits.toml"
LIBERTY = "lib/ablat__tt_025C_1v80.lib"
NETLIST = "build/extracted/{cell}.spice"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = ["tt_025", "ss_125", "ss_m40", "ff_m40", "ff_125"]
INDEX = [0.01, 0.01735, 0.02602, 0.03903, 0.05855, 0.08782, 0.13172, 0.19757, 0.29634, 0.44449, 0.6667, 1.0, 1.5]

# limits, in percent of VDD
RAIL_PCT = 10
GLITCH_PCT = 10
PEAK_PCT = 90

# The latch deck's GATE source must give the pulse that was asked for.
STIMULUS_TOLERANCE = 0.1e-12

NS = 1e-9
PS = 1e-12

TSPC, SFT, PGEN, LATCH = "ab_dfxtp_tspc_1", "ab_dfxtp_sft_1", "ab_pgen_1", "ab_dlxtp_p_1"
FLOPS = {TSPC: "tspc", SFT: "sft"}
EDGES = (1, 3)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = (failed|{NUMBER})$")
MAY_FAIL = re.compile(r"^pair_s\d+_(width|rise|fall)[13]$")


class BenchError(Exception):
    """An input, run or measure that leaves the bench undecided; one line."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Point:
    passed: bool
    reasons: list
    figures: dict


@dataclass
class Pin:
    cell: str
    pin: str
    value: float = None
    failure: tuple = None
    error: str = ""


@dataclass
class Gate:
    value: float
    slowest: tuple
    widths: dict
    # each corner's own GATE transition in ns
    transitions: dict = field(default_factory=dict)


@dataclass
class Verdict:
    corners: list
    slews: list
    points: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    gate: Gate = None
    latch: dict = field(default_factory=dict)
    # latch runs that no straight-ramp pulse could stand for
    unrun: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    misses: list = field(default_factory=list)


# inputs

def tag(slew):
    return f"s{round(slew * 1000)}"


def pct(value, vdd):
    return 100 * value / vdd


def read_corners(names, path=LIMITS):
    try:
        with open(os.path.join(ROOT, path), "rb") as limits:
            data = tomllib.load(limits)
    except OSError:
        raise BenchError(f"{path}: cannot read the specification")
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}")
    known = {entry.get("name"): entry for entry in data.get("corner", [])}
    corners = []
    for name in names:
        if name not in known:
            raise BenchError(f"corner {name}: not in {path}")
        entry = known[name]
        try:
            corners.append(Corner(name, str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"corner {name}: {path} gives no process, vdd and temp for it")
    return corners


def read_slews(values):
    for slew in values:
        if slew not in INDEX:
            raise BenchError(f"{slew:g} ns is not a point of the index")
    return sorted(set(values))


def sweep_names(slews):
    names = ["supply"]
    for slew in slews:
        point = tag(slew)
        for key in FLOPS.values():
            names += [f"{key}_{point}_{figure}" for figure in ("q1", "glitch1", "q0", "glitch0")]
        names += [f"pair_{point}_q1", f"pair_{point}_q0"]
        for edge in EDGES:
            names += [f"pair_{point}_{figure}{edge}" for figure in ("peak", "width", "rise", "fall")]
    return names


LATCH_NAMES = ["supply", "latch_gate_width", "latch_gate_rise", "latch_gate_fall", "latch_q1", "latch_q0"]


def read_figures(path, names, may_fail=None):
    """Figures as "name = number" lines; "name = failed" only for a measure that may fail."""
    try:
        with open(path) as figures:
            lines = figures.read().splitlines()
    except OSError:
        raise BenchError(f"{path}: no figure file")
    wanted = set(names)
    values = {}
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise BenchError(f"{path}:{number}: garbled line: {line}")
        name, text = match.groups()
        if name not in wanted:
            raise BenchError(f"{path}:{number}: {name} is not a figure of this bench")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} given twice")
        if text == "failed":
            if not (may_fail and may_fail.match(name)):
                raise BenchError(f"{path}:{number}: the measure {name} failed")
            values[name] = None
        else:
            values[name] = float(text)
    missing = [name for name in names if name not in values]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise BenchError(f"{path}: missing figure {missing[0]}{more}")
    return values


def check_supply(values, corner, path):
    if abs(values["supply"] - corner.vdd) > 1e-6:
        raise BenchError(f"{path}: supply {values['supply']:g} V, but {corner.name} has {corner.vdd:g} V")


# judge

def judge_rails(values, prefix, vdd, reasons):
    q1, q0 = values[f"{prefix}_q1"], values[f"{prefix}_q0"]
    if abs(q1 - vdd) > RAIL_PCT / 100 * vdd:
        reasons.append(f"Q {pct(q1, vdd):.2f} % of VDD after the capture of a 1")
    if abs(q0) > RAIL_PCT / 100 * vdd:
        reasons.append(f"Q {pct(q0, vdd):.2f} % of VDD after the capture of a 0")
    return {"q1": pct(q1, vdd), "q0": pct(q0, vdd)}


def judge_flop(values, key, slew, vdd):
    prefix = f"{key}_{tag(slew)}"
    reasons = []
    figures = judge_rails(values, prefix, vdd, reasons)
    for level in (1, 0):
        glitch = values[f"{prefix}_glitch{level}"]
        figures[f"glitch{level}"] = pct(glitch, vdd)
        if glitch > GLITCH_PCT / 100 * vdd:
            reasons.append(f"Q moves {pct(glitch, vdd):.2f} % of VDD while D and Q are {level}")
    return Point(not reasons, reasons, figures)


def judge_pair(values, slew, vdd):
    prefix = f"pair_{tag(slew)}"
    reasons = []
    figures = judge_rails(values, prefix, vdd, reasons)
    peaks, widths, rises, falls = [], [], [], []
    for edge in EDGES:
        peak = values[f"{prefix}_peak{edge}"]
        peaks.append(pct(peak, vdd))
        if peak < PEAK_PCT / 100 * vdd:
            reasons.append(f"P peaks at {pct(peak, vdd):.2f} % of VDD after edge {edge}")
        for figure, what, found in (("width", "P does not pass 50 % both ways", widths),
                                    ("rise", "P does not rise from 20 % to 80 %", rises),
                                    ("fall", "P does not fall from 80 % to 20 %", falls)):
            value = values[f"{prefix}_{figure}{edge}"]
            if value is None:
                reasons.append(f"{what} after edge {edge}")
            elif value <= 0:
                reasons.append(f"P's {figure} after edge {edge} is {value / PS:.1f} ps, so P was already high")
            else:
                found.append(value / PS)
    figures.update(peak=min(peaks), width=min(widths, default=None), rise=max(rises, default=None),
                   fall=max(falls, default=None))
    return Point(not reasons, reasons, figures)


def greatest_passing(points, cell, corners, slews):
    """The greatest slew that passes with every smaller one, and the first failing slew with its corners."""
    value = None
    for slew in slews:
        failing = [corner.name for corner in corners if not points[(cell, corner.name, slew)].passed]
        if failing:
            return value, (slew, failing)
        value = slew
    return value, None


def judge_sweep(corners, slews, sweeps):
    verdict = Verdict(corners, slews)
    for corner in corners:
        values = sweeps[corner.name]
        for slew in slews:
            for cell, key in FLOPS.items():
                verdict.points[(cell, corner.name, slew)] = judge_flop(values, key, slew, corner.vdd)
            verdict.points[(PGEN, corner.name, slew)] = judge_pair(values, slew, corner.vdd)

    for cell in (TSPC, SFT, PGEN):
        pin = Pin(cell, "CLK")
        pin.value, pin.failure = greatest_passing(verdict.points, cell, corners, slews)
        if pin.value is None:
            pin.error = f"no CLK transition of the index passes, {failure_text(verdict, pin)}"
            verdict.errors.append(f"{cell} CLK: {pin.error}")
        verdict.pins[cell] = pin

    gate = Pin(LATCH, "GATE")
    verdict.pins[LATCH] = gate
    limit = verdict.pins[PGEN].value
    if limit is None:
        gate.error = f"{PGEN} CLK has no max_transition, so the pair gives no P edge to start from"
        verdict.errors.append(f"{LATCH} GATE: {gate.error}")
        return verdict

    # slowest P edge and least width within ab_pgen_1's limit
    slowest = None
    widths = {}
    own = {}
    for corner in corners:
        values = sweeps[corner.name]
        for slew in [slew for slew in slews if slew <= limit]:
            for edge in EDGES:
                for kind in ("rise", "fall"):
                    value = values[f"pair_{tag(slew)}_{kind}{edge}"]
                    if slowest is None or value > slowest[0]:
                        slowest = (value, corner.name, slew, kind, edge)
                    own[corner.name] = max(own.get(corner.name, 0.0), value)
                width = values[f"pair_{tag(slew)}_width{edge}"]
                if corner.name not in widths or width < widths[corner.name][0]:
                    widths[corner.name] = (width, slew, edge)
    above = [point for point in INDEX if point >= slowest[0] / NS - 1e-9]
    if not above:
        gate.error = f"the slowest P edge, {slowest[0] / PS:.1f} ps, is beyond the index"
        verdict.errors.append(f"{LATCH} GATE: {gate.error}")
        return verdict
    gate.value = above[0]
    transitions = {name: value / NS for name, value in own.items()}
    verdict.gate = Gate(above[0], slowest, widths, transitions)
    return verdict


def latch_pulses(verdict):
    """The GATE pulse of each corner as (transition in ns, width in s), and a miss where none can be drawn."""
    pulses = {}
    if verdict.gate is None:
        return pulses
    for corner in verdict.corners:
        transition = verdict.gate.transitions[corner.name]
        ramp = transition * NS / 0.6
        width = verdict.gate.widths[corner.name][0]
        # The real P is no trapezoid, and its slowest edge and least width can come
        # from different CLK transitions, so no straight-ramp pulse may have both.
        # The pair itself captured there, so the latch alone is then not run.
        if width < ramp:
            reason = (f"a GATE pulse of {transition:g} ns cannot be {width / PS:.1f} ps wide at 50 %, "
                      f"because each of its ramps takes {ramp / PS:.1f} ps")
            verdict.latch[corner.name] = Point(False, [reason], {"width": width / PS})
            verdict.unrun.append(f"{LATCH} GATE at {corner.name}: {reason}")
        else:
            pulses[corner.name] = (transition, width)
    return pulses


def judge_latch(verdict, corner, values, path):
    check_supply(values, corner, path)
    gate, width = verdict.gate.transitions[corner.name], verdict.gate.widths[corner.name][0]
    for name, wanted in (("latch_gate_width", width), ("latch_gate_rise", gate * NS), ("latch_gate_fall", gate * NS)):
        if abs(values[name] - wanted) > STIMULUS_TOLERANCE:
            raise BenchError(f"{path}: {name} is {values[name] / PS:.2f} ps, but the pulse asked for {wanted / PS:.2f} ps")
    reasons = []
    figures = judge_rails(values, "latch", corner.vdd, reasons)
    figures["width"] = width / PS
    verdict.latch[corner.name] = Point(not reasons, reasons, figures)
    if reasons:
        verdict.misses.append(f"{LATCH} GATE at {corner.name}: {', '.join(reasons)}")


# outputs

def failure_text(verdict, pin):
    slew, failing = pin.failure
    parts = [f"{corner} ({', '.join(verdict.points[(pin.cell, corner, slew)].reasons)})" for corner in failing]
    return f"{slew:g} ns fails at {' and '.join(parts)}"


def bound_text(verdict, pin):
    if pin.value is None:
        return pin.error
    if pin.failure is None:
        return "every point passes at every corner, and the sweep ends here"
    return failure_text(verdict, pin)


def gate_text(verdict):
    value, corner, slew, kind, edge = verdict.gate.slowest
    return (f"the slowest P edge within {PGEN}'s limit is the {kind} after edge {edge} at {corner} "
            f"with a CLK transition of {slew:g} ns, {value / PS:.1f} ps from 20 % to 80 %")


def toml_text(verdict):
    corners = ", ".join(corner.name for corner in verdict.corners)
    lines = [f"# Generated by scripts/clock_slew.py from the clock-slew bench ({SWEEP_DECK} and {LATCH_DECK}); not edited by hand.",
             f"# max_transition in ns of each CLK and GATE pin, judged at {corners}."]
    for cell in (TSPC, SFT, PGEN, LATCH):
        pin = verdict.pins[cell]
        lines += ["", f"[{cell}]"]
        if pin.value is None:
            lines.append(f"# {pin.pin} has no max_transition: {pin.error}")
            continue
        lines.append(f"{pin.pin} = {pin.value!r}")
        unrun = [text.split(" at ")[1].split(":")[0] for text in verdict.unrun]
        missed = [corner for corner, point in verdict.latch.items() if not point.passed and corner not in unrun]
        if cell == LATCH and missed:
            lines.append(f"# The latch alone misses its check at {', '.join(missed)}.")
        if cell == LATCH and unrun:
            lines.append(f"# The latch alone is not run at {', '.join(unrun)}, where no straight-ramp pulse has the pair's edge and width.")
    return "\n".join(lines) + "\n"


def number(value, digits):
    return "not measured" if value is None else f"{value:.{digits}f}"


def report_text(verdict, run):
    lines = ["Generated by scripts/clock_slew.py from the clock-slew bench; not edited by hand.", "",
             "# Clock-slew bench", "", run, ""]
    lines += ["## max_transition", "", "| Cell | Pin | max_transition (ns) | Bound by |", "|---|---|---|---|"]
    for cell in (TSPC, SFT, PGEN, LATCH):
        pin = verdict.pins[cell]
        value = "none" if pin.value is None else f"{pin.value:g}"
        bound = gate_text(verdict) if cell == LATCH and verdict.gate else bound_text(verdict, pin)
        lines.append(f"| {cell} | {pin.pin} | {value} | {bound} |")

    lines += ["", "## Errors and misses", ""]
    lines += [f"- error: {error}" for error in verdict.errors] + [f"- miss: {miss}" for miss in verdict.misses]
    if not verdict.errors and not verdict.misses:
        lines.append("None.")

    def result(point):
        return "pass" if point.passed else "fail: " + ", ".join(point.reasons)

    for cell in (TSPC, SFT):
        lines += ["", f"## {cell} CLK", "",
                  "| Corner | CLK transition (ns) | Result | Q after a 1 (% of VDD) | Q after a 0 (% of VDD) "
                  "| Glitch at 1 (% of VDD) | Glitch at 0 (% of VDD) |",
                  "|---|---|---|---|---|---|---|"]
        for corner in verdict.corners:
            for slew in verdict.slews:
                point = verdict.points[(cell, corner.name, slew)]
                figures = point.figures
                lines.append(f"| {corner.name} | {slew:g} | {result(point)} | {figures['q1']:.2f} | {figures['q0']:.2f} "
                             f"| {figures['glitch1']:.2f} | {figures['glitch0']:.2f} |")

    lines += ["", f"## {PGEN} CLK, driving GATE of one {LATCH} at P's max_capacitance", "",
              "| Corner | CLK transition (ns) | Result | Least peak at GATE (% of VDD) | Least width at 50 % (ps) "
              "| Slowest rise, 20 % to 80 % (ps) | Slowest fall, 80 % to 20 % (ps) | Q after a 1 (% of VDD) "
              "| Q after a 0 (% of VDD) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner in verdict.corners:
        for slew in verdict.slews:
            point = verdict.points[(PGEN, corner.name, slew)]
            figures = point.figures
            lines.append(f"| {corner.name} | {slew:g} | {result(point)} | {figures['peak']:.2f} | {number(figures['width'], 1)} "
                         f"| {number(figures['rise'], 1)} | {number(figures['fall'], 1)} | {figures['q1']:.2f} "
                         f"| {figures['q0']:.2f} |")

    lines += ["", f"## {LATCH} GATE, alone", ""]
    if verdict.gate is None:
        lines.append(f"Not run, because {verdict.pins[LATCH].error}.")
    else:
        lines += [f"GATE's max_transition is {verdict.gate.value:g} ns, because {gate_text(verdict)}. "
                  f"At each corner the GATE pulse is as slow as that corner's slowest P edge, and its width at 50 % "
                  f"is the pair's least width at the corner, both within {PGEN}'s limit.", "",
                  "| Corner | GATE transition (ns) | GATE width at 50 % (ps) | Result | Q after a 1 (% of VDD) "
                  "| Q after a 0 (% of VDD) |",
                  "|---|---|---|---|---|---|"]
        for corner in verdict.corners:
            point = verdict.latch[corner.name]
            figures = point.figures
            q1, q0 = (f"{figures['q1']:.2f}", f"{figures['q0']:.2f}") if "q1" in figures else ("not run", "not run")
            outcome = result(point) if "q1" in figures or point.passed else "not run: " + ", ".join(point.reasons)
            lines.append(f"| {corner.name} | {verdict.gate.transitions[corner.name]:.5f} | {figures['width']:.1f} | {outcome} "
                         f"| {q1} | {q0} |")
    return "\n".join(lines) + "\n"


def write_outputs(verdict, out, run):
    os.makedirs(out, exist_ok=True)
    with open(os.path.join(out, "max_transition.toml"), "w") as toml:
        toml.write(toml_text(verdict))
    with open(os.path.join(out, "report.md"), "w") as report:
        report.write(report_text(verdict, run))

    for cell in (TSPC, SFT, PGEN, LATCH):
        pin = verdict.pins[cell]
        if pin.value is None:
            print(f"{cell} {pin.pin}: no max_transition")
            continue
        bound = gate_text(verdict) if cell == LATCH else bound_text(verdict, pin)
        print(f"{cell} {pin.pin} = {pin.value:g} ns: {bound}")
    for error in verdict.errors:
        print(f"error: {error}")
    for miss in verdict.misses:
        print(f"miss: {miss}")
    for unrun in verdict.unrun:
        print(f"not run: {unrun}")
    print(f"wrote {os.path.join(out, 'max_transition.toml')} and {os.path.join(out, 'report.md')}")
    return 1 if verdict.errors or verdict.misses else 0


def clear_outputs(out, corners=()):
    for name in ("max_transition.toml", "report.md"):
        if os.path.exists(os.path.join(out, name)):
            os.remove(os.path.join(out, name))
    for corner in corners:
        shutil.rmtree(os.path.join(out, corner.name), ignore_errors=True)


# simulation

def spice_value(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise BenchError(f"{text} is not a SPICE number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[match.group(2).lower()]
    return float(match.group(1)) * scale


def liberty_group(text, head, where):
    """The body of the first group whose head matches, braces balanced."""
    match = re.search(head + r"\s*\{", text)
    if not match:
        raise BenchError(f"{where}: not found")
    depth, start = 1, match.end()
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start:index]
    raise BenchError(f"{where}: unbalanced braces")


def liberty_attribute(text, path, cell, pin, attribute):
    where = f"{path}, cell {cell}, pin {pin}"
    body = liberty_group(text, rf'cell\s*\(\s*"?{cell}"?\s*\)', f"{path}, cell {cell}")
    body = liberty_group(body, rf'pin\s*\(\s*"?{pin}"?\s*\)', where)
    match = re.search(rf"^\s*{attribute}\s*:\s*({NUMBER})\s*;", body, re.MULTILINE)
    if not match:
        raise BenchError(f"{where}: no {attribute}")
    return float(match.group(1)) * 1e-12


def check_loads(deck, liberty=LIBERTY):
    """The deck's P load must follow the Liberty's max_capacitance of P and GATE capacitance of the latch."""
    match = re.search(r"^\.param\s+p_max_cap=(\S+)\s+gate_cap=(\S+)\s*$", deck, re.MULTILINE)
    if not match:
        raise BenchError(f"{SWEEP_DECK}: no .param p_max_cap and gate_cap line")
    try:
        with open(os.path.join(ROOT, liberty)) as library:
            text = library.read()
    except OSError:
        raise BenchError(f"{liberty}: cannot read the Liberty")
    for name, ours, theirs in (("p_max_cap", match.group(1), liberty_attribute(text, liberty, PGEN, "P", "max_capacitance")),
                               ("gate_cap", match.group(2), liberty_attribute(text, liberty, LATCH, "GATE", "capacitance"))):
        if abs(spice_value(ours) - theirs) > 1e-6 * theirs:
            raise BenchError(f"{SWEEP_DECK}: {name} is {ours}, but {liberty} gives {theirs / 1e-15:g} fF")


def read_deck(path):
    try:
        with open(os.path.join(ROOT, path)) as deck:
            return deck.read()
    except OSError:
        raise BenchError(f"{path}: cannot read the deck")


def compose(deck, corner, cells, params=()):
    """The deck with the corner's header after its title line, as signoff would write it."""
    title, _, body = deck.partition("\n")
    header = [f".lib {os.path.join(os.environ['PDK_ROOT'], MODELS)} {corner.process}",
              f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    header += [f".param {name}={value}" for name, value in params]
    header += [f".include {os.path.join(ROOT, NETLIST.format(cell=cell))}" for cell in cells]
    return "\n".join([title] + header) + "\n" + body


BLOCK_START = re.compile(r"^Measurements for Transient Analysis$")
BLOCK_END = re.compile(r"^Total analysis time")
LOG_MEASURE = re.compile(rf"^([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s+[a-z]+=\s*{NUMBER})*$")
LOG_FAILED = re.compile(r"^Error: measure\s+(\w+)\s")
LOG_FAILED_LINE = re.compile(r"^\.meas.*failed!$")
LOG_ERROR = re.compile(r"error|fatal|timestep too small|aborted|could not find|singular", re.IGNORECASE)


def read_log(path):
    """Measures of an ngspice batch log; a failed measure reads as None."""
    values = {}
    seen = in_block = False
    try:
        with open(path, errors="replace") as log:
            lines = log.read().splitlines()
    except OSError:
        raise BenchError(f"{path}: cannot read the log")
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if BLOCK_START.match(line):
            seen = in_block = True
            continue
        if in_block and BLOCK_END.match(line):
            in_block = False
            continue
        if not in_block:
            if LOG_ERROR.search(line):
                raise BenchError(f"{path}:{number}: ngspice: {line}")
            continue
        if not line or LOG_FAILED_LINE.match(line):
            continue
        failed, measure = LOG_FAILED.match(line), LOG_MEASURE.match(line)
        if failed:
            name, value = failed.group(1), None
        elif measure:
            name, value = measure.group(1), float(measure.group(2))
        else:
            raise BenchError(f"{path}:{number}: unparsed line among the measures: {line}")
        if name in values:
            raise BenchError(f"{path}:{number}: {name} given twice")
        values[name] = value
    if not seen:
        raise BenchError(f"{path}: ngspice printed no measures")
    return values


def simulate(folder, name, text):
    """Runs one deck with ngspice -b in folder and writes its measures to NAME.txt."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.sp"), "w") as deck:
        deck.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment).returncode
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    if status != 0:
        raise BenchError(f"{log_path}: ngspice exited with status {status}")
    values = read_log(log_path)
    with open(os.path.join(folder, f"{name}.txt"), "w") as figures:
        for key, value in values.items():
            figures.write(f"{key} = {'failed' if value is None else format(value, '.9g')}\n")


def check_tools(cells):
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set")
    models = os.path.join(os.environ["PDK_ROOT"], MODELS)
    if not os.path.isfile(models):
        raise BenchError(f"no models at {models}")
    for cell in cells:
        if not os.path.isfile(os.path.join(ROOT, NETLIST.format(cell=cell))):
            raise BenchError(f"no extracted netlist {NETLIST.format(cell=cell)}, which make extract writes")


def run_all(jobs, tasks):
    """Runs (folder, name, text) tasks, at most jobs at a time; the first error stops the bench."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, *task) for task in tasks]
        for future in futures:
            future.result()


def latch_params(gate_ns, width):
    return [("gate_slew", f"{gate_ns!r}n"), ("gate_width", f"{width / PS:.4f}p")]


def commit():
    try:
        head = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
        dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True)
    except FileNotFoundError:
        return "an unknown commit"
    if head.returncode != 0:
        return "an unknown commit"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


# commands

def command_run(arguments):
    corners = read_corners(arguments.corner)
    slews = INDEX
    check_tools([TSPC, SFT, PGEN, LATCH])
    sweep, latch = read_deck(SWEEP_DECK), read_deck(LATCH_DECK)
    check_loads(sweep)
    out = os.path.abspath(arguments.out)
    clear_outputs(out, corners)
    start = time.monotonic()

    run_all(arguments.jobs, [(os.path.join(out, corner.name), "sweep", compose(sweep, corner, [TSPC, SFT, PGEN, LATCH]))
                             for corner in corners])
    sweeps = {}
    for corner in corners:
        path = os.path.join(out, corner.name, "sweep.txt")
        sweeps[corner.name] = read_figures(path, sweep_names(slews), MAY_FAIL)
        check_supply(sweeps[corner.name], corner, path)
    verdict = judge_sweep(corners, slews, sweeps)

    pulses = latch_pulses(verdict)
    by_name = {corner.name: corner for corner in corners}
    run_all(arguments.jobs, [(os.path.join(out, name), "latch", compose(latch, by_name[name], [LATCH], latch_params(*pulse)))
                             for name, pulse in pulses.items()])
    for name in pulses:
        path = os.path.join(out, name, "latch.txt")
        judge_latch(verdict, by_name[name], read_figures(path, LATCH_NAMES), path)

    seconds = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = (f"Run by `python3 scripts/clock_slew.py {' '.join(sys.argv[1:])}` on {datetime.date.today().isoformat()} "
           f"at {commit()}: {len(corners)} sweep runs and {len(pulses)} latch runs, {arguments.jobs} at a time, took "
           f"{seconds:.0f} s of wall time and {usage.ru_utime + usage.ru_stime:.0f} s of one core.")
    return write_outputs(verdict, out, run)


def command_judge(arguments):
    corners = read_corners(arguments.corner)
    slews = read_slews(arguments.slew)
    clear_outputs(arguments.out)
    sweeps = {}
    for corner in corners:
        path = os.path.join(arguments.figures, corner.name, "sweep.txt")
        sweeps[corner.name] = read_figures(path, sweep_names(slews), MAY_FAIL)
        check_supply(sweeps[corner.name], corner, path)
    verdict = judge_sweep(corners, slews, sweeps)
    by_name = {corner.name: corner for corner in corners}
    for name in latch_pulses(verdict):
        path = os.path.join(arguments.figures, name, "latch.txt")
        judge_latch(verdict, by_name[name], read_figures(path, LATCH_NAMES), path)
    run = f"Judged by `python3 scripts/clock_slew.py {' '.join(sys.argv[1:])}` from the figures in {arguments.figures}."
    return write_outputs(verdict, arguments.out, run)


def command_latch(arguments):
    corner = read_corners([arguments.corner])[0]
    check_tools([LATCH])
    width = arguments.gate_width * PS
    ramp = arguments.gate_slew * NS / 0.6
    if width < ramp:
        raise BenchError(f"a GATE pulse of {arguments.gate_slew:g} ns cannot be {arguments.gate_width:g} ps wide at 50 %")
    folder = os.path.abspath(arguments.out)
    simulate(folder, "latch", compose(read_deck(LATCH_DECK), corner, [LATCH], latch_params(arguments.gate_slew, width)))
    path = os.path.join(folder, "latch.txt")
    values = read_figures(path, LATCH_NAMES)
    check_supply(values, corner, path)
    verdict = Verdict([corner], [])
    verdict.gate = Gate(arguments.gate_slew, None, {corner.name: (width, None, None)})
    judge_latch(verdict, corner, values, path)
    point = verdict.latch[corner.name]
    for name in LATCH_NAMES:
        print(f"{name} = {values[name]:.6g}")
    print(f"{LATCH} at {corner.name}: " + ("captures a 1 and a 0" if point.passed else ", ".join(point.reasons)))
    return 0 if point.passed else 1


def main(argv):
    parser = argparse.ArgumentParser(description="clock-slew bench of the CLK and GATE pins")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="simulate every corner and judge")
    run.add_argument("--out", required=True)
    run.add_argument("--corner", nargs="+", default=CORNERS)
    run.add_argument("--jobs", type=int, default=2)
    judge = commands.add_parser("judge", help="judge the figure files of an earlier run")
    judge.add_argument("--figures", required=True)
    judge.add_argument("--out", required=True)
    judge.add_argument("--corner", nargs="+", default=CORNERS)
    judge.add_argument("--slew", nargs="+", type=float, default=INDEX)
    latch = commands.add_parser("latch", help="run ab_dlxtp_p_1 alone with one GATE pulse")
    latch.add_argument("--corner", required=True)
    latch.add_argument("--gate-slew", type=float, required=True, help="20 % to 80 % transition in ns")
    latch.add_argument("--gate-width", type=float, required=True, help="width at 50 % in ps")
    latch.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    if getattr(arguments, "jobs", 1) < 1:
        parser.error("--jobs must be at least 1")

    try:
        return {"run": command_run, "judge": command_judge, "latch": command_latch}[arguments.command](arguments)
    except BenchError as error:
        print(f"clock_slew: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
