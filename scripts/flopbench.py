#!/usr/bin/env python3
"""Side-by-side bench of flip-flops on their extracted netlists.

One ngspice session per corner drives every flop from its own copy of one
input driver, from one clock and one data source, with the same load on Q.
The transient has two parts. The first runs CLK at 4 ns and gives clock-to-Q
with D settled, energy per cycle with D held, and the CLK and D charge. The
second runs CLK at 1.5 ns and moves the D edge against the CLK edge on a
5 ps grid, a Q-rising and a Q-falling capture for each offset, each after an
edge that sets Q to the opposite value. Everything is measured from the
waveforms that ngspice writes, so a crossing that is not there is an error.

    flopbench.py compare --out DIR --corner tt_025 ... --flop CELL NETLIST LEF ...
    flopbench.py check --out DIR --liberty LIB --flop CELL NETLIST LEF
"""

import argparse
import bisect
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = os.path.join(ROOT, "benches", "corners")

PS = 1e-12
NS = 1e-9
FF = 1e-15

RAMP = 50 * PS
START = 2 * NS
SLOW_PERIOD = 4 * NS
SLOW_EDGES = 10
SWEEP_PERIOD = 1.5 * NS
SWEEP_STEP = 5 * PS
DATA_LEAD = 1.5 * NS
LOAD = 10 * FF


class BenchError(Exception):
    """A run, input or measure that cannot give a figure; one line."""


# inputs

@dataclass
class Flop:
    cell: str
    netlist: str
    lef: str
    tag: str = ""
    loads: list = field(default_factory=lambda: [LOAD])


def corner_supply(corner):
    path = os.path.join(CORNERS, f"{corner}.spice")
    try:
        with open(path) as corner_file:
            text = corner_file.read()
    except OSError:
        raise BenchError(f"corner {corner}: no corner file {path}")
    match = re.search(r"^\.param\s+supply\s*=\s*([0-9.]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"corner {corner}: {path} sets no .param supply")
    return path, float(match.group(1))


def subckt_ports(path, cell):
    """Port names of CELL's .subckt line in a SPICE file, continuation lines included."""
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except OSError:
        raise BenchError(f"{cell}: no netlist at {path}")
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise BenchError(f"{cell}: {path} has no .subckt {cell}")


def lef_area(path, cell):
    """Area in um2 from the SIZE line of CELL's MACRO."""
    try:
        with open(path) as lef:
            text = lef.read()
    except OSError:
        raise BenchError(f"{cell}: no LEF at {path}")
    macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not macro:
        raise BenchError(f"{cell}: {path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise BenchError(f"{cell}: MACRO {cell} in {path} has no SIZE")
    return float(size.group(1)) * float(size.group(2))


# stimulus

@dataclass
class Plan:
    """Source edges and the windows that the measures read, in seconds.

    Edge times are the 50 % points of the sources. The driver delays both
    pins alike, and every figure is taken from the pins' own crossings."""
    clock: list = field(default_factory=list)
    data: list = field(default_factory=list)
    captures: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    clock_charge: tuple = ()
    data_charge: dict = field(default_factory=dict)
    sweep: list = field(default_factory=list)
    stop: float = 0.0


def offsets(largest_ps, smallest_ps):
    count = int(round((largest_ps - smallest_ps) / (SWEEP_STEP / PS))) + 1
    return [(largest_ps - index * SWEEP_STEP / PS) * PS for index in range(count)]


def plan(sweep_offsets):
    result = Plan()

    # part one: CLK at 4 ns
    # Edges 0 to 3 capture 0, edge 4 a 1, edges 5 to 7 hold it, edge 8 captures 0.
    edges = [START + index * SLOW_PERIOD for index in range(SLOW_EDGES)]
    for edge in edges:
        result.clock.append((edge, SLOW_PERIOD / 2))
    rise_data, fall_data = edges[4] - DATA_LEAD, edges[8] - DATA_LEAD
    result.data += [(rise_data, 1), (fall_data, 0)]
    result.captures = {"rise": edges[4], "fall": edges[8]}
    quarter = SLOW_PERIOD / 4
    result.energy = {0: (edges[1] - quarter, edges[3] - quarter, 2), 1: (edges[5] - quarter, edges[7] - quarter, 2)}
    result.clock_charge = ((edges[2] - quarter, edges[2] + quarter), (edges[2] + quarter, edges[2] + 3 * quarter))
    result.data_charge = {
        "rise": (rise_data - 0.4 * NS, rise_data + 1.0 * NS),
        "fall": (fall_data - 0.4 * NS, fall_data + 1.0 * NS),
    }

    # part two: CLK at 1.5 ns, four edges an offset
    # Edge 0 sets Q to 0, edge 1 captures a late 1, edge 2 sets Q to 1 and edge 3 captures a late 0.
    start = edges[-1] + SLOW_PERIOD
    for index, offset in enumerate(sweep_offsets):
        group = [start + (4 * index + step) * SWEEP_PERIOD for step in range(4)]
        for edge in group:
            result.clock.append((edge, SWEEP_PERIOD / 2))
        result.data += [(group[1] - offset, 1), (group[3] - offset, 0)]
        result.sweep.append({"offset": offset, "rise": group[1], "fall": group[3]})
    last = result.clock[-1][0]
    result.stop = last + SWEEP_PERIOD if result.sweep else last + SLOW_PERIOD
    return result


def pwl(name, node, changes, stop):
    """A PWL source of 50 ps ramps whose 50 % points are the given times."""
    points = ["0 0"]
    level = 0
    for time, value in changes:
        if value == level:
            raise BenchError(f"source {name}: no change at {time / NS:.3f} ns")
        low, high = ("0", "{supply}") if value else ("{supply}", "0")
        points.append(f"{(time - RAMP / 2) / PS:.1f}p {low}")
        points.append(f"{(time + RAMP / 2) / PS:.1f}p {high}")
        level = value
    points.append(f"{stop / PS:.1f}p {'{supply}' if level else '0'}")
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def clock_changes(clock):
    changes = []
    for edge, high in clock:
        changes += [(edge, 1), (edge + high, 0)]
    return changes


# deck

DRIVER = """* input driver, two inverters, the second as wide as the kit's inv_1
.subckt driver in out VPWR VGND
XP1 mid in VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
XN1 mid in VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out mid VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN2 out mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends"""

PORT_NETS = {"CLK": "clk_{tag}", "D": "d_{tag}", "Q": "q_{tag}", "VGND": "vgnd", "VNB": "vgnd", "VPB": "pwr_{tag}", "VPWR": "pwr_{tag}"}


def instances(flops):
    """Each flop and load as (tag, flop, load), tagged f0, f1 and so on."""
    result = []
    for flop in flops:
        for load in flop.loads:
            result.append((f"f{len(result)}", flop, load))
    return result


def vectors(tag):
    return [f"v(clk_{tag})", f"v(d_{tag})", f"v(q_{tag})", f"i(vpwr_{tag})", f"i(vclk_{tag})", f"i(vd_{tag})"]


def deck(title, corner_file, flops, bench):
    lines = [title, "* written by scripts/flopbench.py", f".include {corner_file}"]
    for netlist in dict.fromkeys(flop.netlist for flop in flops):
        lines.append(f".include {os.path.abspath(netlist)}")
    lines += ["", DRIVER, "", "* supplies", "Vvpwr vpwr 0 {supply}", "Vvgnd vgnd 0 0", "", "* stimulus"]
    lines.append(pwl("Vclk", "clk_src", clock_changes(bench.clock), bench.stop))
    lines.append(pwl("Vd", "d_src", sorted(bench.data), bench.stop))

    probes = []
    for tag, flop, load in instances(flops):
        ports = subckt_ports(flop.netlist, flop.cell)
        unknown = [port for port in ports if port not in PORT_NETS]
        if unknown or sorted(ports) != sorted(PORT_NETS):
            raise BenchError(f"{flop.cell}: ports {' '.join(ports)} are not CLK D VGND VNB VPB VPWR Q")
        nets = " ".join(PORT_NETS[port].format(tag=tag) for port in ports)
        lines += [
            "",
            f"* {flop.cell}, {load / FF:g} fF on Q",
            f"Vpwr_{tag} pwr_{tag} 0 {{supply}}",
            f"Xclk_{tag} clk_src clkdrv_{tag} vpwr vgnd driver",
            f"Vclk_{tag} clkdrv_{tag} clk_{tag} 0",
            f"Xd_{tag} d_src ddrv_{tag} vpwr vgnd driver",
            f"Vd_{tag} ddrv_{tag} d_{tag} 0",
            f"X{tag} {nets} {flop.cell}",
            f"Cload_{tag} q_{tag} 0 {load / FF:g}f",
        ]
        probes += vectors(tag)
    lines += [
        "",
        f".tran 1p {bench.stop / PS:.0f}p 0 5p",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata waves.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text, vectors_wanted, environment=None):
    """Runs the deck text as bench.sp in folder, with environment added to ngspice's, and reads waves.txt."""
    if os.path.exists(os.path.join(folder, "waves.txt")):
        os.remove(os.path.join(folder, "waves.txt"))
    run_deck(folder, text, environment)
    return read_waves(os.path.join(folder, "waves.txt"), vectors_wanted)


def run_deck(folder, text, environment=None):
    """Runs the deck text as bench.sp in folder, with environment added to ngspice's; a failed run raises."""
    os.makedirs(folder, exist_ok=True)
    if os.path.exists(os.path.join(folder, "ngspice.log")):
        os.remove(os.path.join(folder, "ngspice.log"))
    with open(os.path.join(folder, "bench.sp"), "w") as out:
        out.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", **(environment or {}))
    try:
        with open(os.path.join(folder, "ngspice.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, env=environment).returncode
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH")
    with open(os.path.join(folder, "ngspice.log"), errors="replace") as log:
        log_text = log.read()
    problem = re.search(r"^.*(error|could not find|no such|timestep too small|aborted).*$", log_text, re.IGNORECASE | re.MULTILINE)
    if status != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit status {status}"
        raise BenchError(f"{folder}: ngspice failed: {reason}")


# waveforms and measures

@dataclass
class Waves:
    time: list
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_waves(path, names):
    """ngspice wrdata output with one time column and a header of vector names."""
    try:
        with open(path) as waves:
            lines = waves.read().splitlines()
    except OSError:
        raise BenchError(f"{path}: no waveform file")
    if not lines:
        raise BenchError(f"{path}: empty waveform file")
    header = lines[0].split()
    if len(header) != len(names) + 1:
        raise BenchError(f"{path}: {len(header) - 1} vectors in the header, expected {len(names)}")
    time = []
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: unreadable row")
        if len(values) != len(names) + 1:
            raise BenchError(f"{path}:{number}: {len(values)} columns, expected {len(names) + 1}")
        if time and values[0] < time[-1]:
            raise BenchError(f"{path}:{number}: time runs backwards")
        time.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    return Waves(time, dict(zip(names, columns)))


def crossing(waves, name, level, rising, start, end):
    """Time of the first crossing of level in one direction within [start, end], or None."""
    time, values = waves.time, waves[name]
    first = max(bisect.bisect_left(time, start), 1)
    for index in range(first, len(time)):
        if time[index - 1] > end:
            break
        before, after = values[index - 1], values[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            at = time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
            if start <= at <= end:
                return at
    return None


def value_at(waves, name, at):
    time, values = waves.time, waves[name]
    index = bisect.bisect_left(time, at)
    if index <= 0 or index >= len(time):
        raise BenchError(f"{name}: no sample at {at / NS:.3f} ns")
    share = (at - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def integral(waves, name, start, end):
    """Trapezoidal integral of a vector over [start, end]."""
    time, values = waves.time, waves[name]
    if start < time[0] or end > time[-1]:
        raise BenchError(f"{name}: window {start / NS:.3f} to {end / NS:.3f} ns lies outside the run")
    points = [(start, value_at(waves, name, start))]
    first, last = bisect.bisect_right(time, start), bisect.bisect_left(time, end)
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((end, value_at(waves, name, end)))
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def settled(value, rail, supply):
    return abs(value - rail) <= 0.1 * supply


def least_d_to_q(points, what):
    """The least D-to-Q of a sweep, and the setup at which it occurs.

    points are (setup, d_to_q) in sweep order, d_to_q None where Q missed the
    value. The least must have a capture at a larger setup and, at the next
    smaller setup, a longer D-to-Q or a miss; anything else is undecided."""
    captured = [(index, point) for index, point in enumerate(points) if point[1] is not None]
    if not captured:
        raise BenchError(f"{what}: no offset of the sweep captured")
    index, (setup, least) = min(captured, key=lambda item: item[1][1])
    by_setup = sorted(range(len(points)), key=lambda position: -points[position][0])
    rank = by_setup.index(index)
    if rank == 0 or points[by_setup[rank - 1]][1] is None:
        raise BenchError(f"{what}: no capture at a larger setup than the least D-to-Q ({setup / PS:.0f} ps), so it is not bracketed")
    if rank == len(points) - 1:
        raise BenchError(f"{what}: the least D-to-Q lies at the smallest setup of the sweep ({setup / PS:.0f} ps), so it is not bracketed")
    return least, setup


def measure(waves, tag, bench, supply, cell, corner):
    clock, data, q = f"v(clk_{tag})", f"v(d_{tag})", f"v(q_{tag})"
    where = f"{cell} at {corner}"
    half = supply / 2
    figures = {}

    # clock-to-Q with D settled
    for sense, edge in bench.captures.items():
        rising = sense == "rise"
        start = crossing(waves, clock, half, True, edge - 0.3 * NS, edge + 0.3 * NS)
        if start is None:
            raise BenchError(f"{where}: CLK does not rise at {edge / NS:.3f} ns")
        before = value_at(waves, q, edge - 0.1 * NS)
        if not settled(before, 0 if rising else supply, supply):
            raise BenchError(f"{where}: Q is {before:.3f} V before the capture at {edge / NS:.3f} ns")
        end = crossing(waves, q, half, rising, start, edge + SLOW_PERIOD / 2)
        if end is None:
            raise BenchError(f"{where}: clock-to-Q {sense} does not resolve, Q never crosses {half:.2f} V")
        figures[f"clk_q_{sense}_ps"] = (end - start) / PS
        low = crossing(waves, clock, 0.2 * supply, True, edge - 0.3 * NS, edge + 0.3 * NS)
        high = crossing(waves, clock, 0.8 * supply, True, edge - 0.3 * NS, edge + 0.3 * NS)
        if low is None or high is None:
            raise BenchError(f"{where}: the CLK slew at {edge / NS:.3f} ns does not resolve")
        figures[f"clk_slew_q_{sense}_ps"] = (high - low) / PS

    edge = bench.clock_charge[0][1] - SLOW_PERIOD / 4
    high = crossing(waves, clock, 0.8 * supply, False, edge + SLOW_PERIOD / 4, edge + 3 * SLOW_PERIOD / 4)
    low = crossing(waves, clock, 0.2 * supply, False, edge + SLOW_PERIOD / 4, edge + 3 * SLOW_PERIOD / 4)
    if low is None or high is None:
        raise BenchError(f"{where}: the CLK fall slew does not resolve")
    figures["clk_fall_slew_ps"] = (low - high) / PS

    # energy from VPWR with D held
    for level, (start, end, cycles) in bench.energy.items():
        figures[f"energy_d{level}_fj"] = -supply * integral(waves, f"i(vpwr_{tag})", start, end) / cycles / 1e-15

    # pin capacitance, charge over swing
    (rise_start, rise_end), (fall_start, fall_end) = bench.clock_charge
    charge = integral(waves, f"i(vclk_{tag})", rise_start, rise_end) - integral(waves, f"i(vclk_{tag})", fall_start, fall_end)
    figures["clk_cap_ff"] = charge / (2 * supply) / FF
    charge = integral(waves, f"i(vd_{tag})", *bench.data_charge["rise"]) - integral(waves, f"i(vd_{tag})", *bench.data_charge["fall"])
    figures["d_cap_ff"] = charge / (2 * supply) / FF
    low = crossing(waves, data, 0.2 * supply, True, *bench.data_charge["rise"])
    high = crossing(waves, data, 0.8 * supply, True, *bench.data_charge["rise"])
    if low is None or high is None:
        raise BenchError(f"{where}: the D slew does not resolve")
    figures["d_slew_ps"] = (high - low) / PS

    # D-to-Q sweep
    if bench.sweep:
        for sense in ("rise", "fall"):
            rising = sense == "rise"
            points = []
            for group in bench.sweep:
                edge = group[sense]
                before = value_at(waves, q, edge - 0.05 * NS)
                if not settled(before, 0 if rising else supply, supply):
                    raise BenchError(f"{where}: Q is {before:.3f} V before the sweep edge at {edge / NS:.3f} ns")
                clock_at = crossing(waves, clock, half, True, edge - 0.3 * NS, edge + 0.3 * NS)
                data_at = crossing(waves, data, half, rising, edge - SWEEP_PERIOD + 0.1 * NS, edge + 0.3 * NS)
                if clock_at is None or data_at is None:
                    raise BenchError(f"{where}: CLK or D does not cross at the sweep edge at {edge / NS:.3f} ns")
                end = edge + SWEEP_PERIOD - 0.05 * NS
                q_at = crossing(waves, q, half, rising, clock_at, end)
                captured = q_at is not None and settled(value_at(waves, q, end), supply if rising else 0, supply)
                points.append((clock_at - data_at, q_at - data_at if captured else None))
            least, setup = least_d_to_q(points, f"{where}, Q {'rising' if rising else 'falling'}")
            figures[f"d_q_{sense}_ps"] = least / PS
            figures[f"setup_{sense}_ps"] = setup / PS
    return figures


def run_corner(corner, flops, out, sweep_offsets, title, reuse=False):
    """Figures of every flop and load at one corner: {(cell, load): figures}.
    With reuse, the waveforms of the last run in the same folder are measured again."""
    corner_file, supply = corner_supply(corner)
    bench = plan(sweep_offsets)
    names = [name for tag, _, _ in instances(flops) for name in vectors(tag)]
    folder = os.path.join(out, corner)
    if reuse:
        waves = read_waves(os.path.join(folder, "waves.txt"), names)
    else:
        waves = simulate(folder, deck(f"{title} at {corner}", corner_file, flops, bench), names)
    results = {}
    for tag, flop, load in instances(flops):
        results[(flop.cell, load)] = measure(waves, tag, bench, supply, flop.cell, corner)
    return results


# table

ROWS = [
    ("clk_q_rise_ps", "clock-to-Q, Q rising", "ps", 0),
    ("clk_q_fall_ps", "clock-to-Q, Q falling", "ps", 0),
    ("d_q_rise_ps", "least D-to-Q, Q rising", "ps", 0),
    ("setup_rise_ps", "setup at that point, Q rising", "ps", 0),
    ("d_q_fall_ps", "least D-to-Q, Q falling", "ps", 0),
    ("setup_fall_ps", "setup at that point, Q falling", "ps", 0),
    ("energy_d0_fj", "energy a cycle, D held at 0", "fJ", 2),
    ("energy_d1_fj", "energy a cycle, D held at 1", "fJ", 2),
    ("clk_cap_ff", "CLK capacitance", "fF", 2),
    ("d_cap_ff", "D capacitance", "fF", 2),
]
DELAYS = ["clk_q_rise_ps", "clk_q_fall_ps", "d_q_rise_ps", "d_q_fall_ps"]


def table(corners, flops, results, areas):
    first, second = flops
    lines = [
        f"| Corner | Figure | {first.cell} | {second.cell} | Ratio |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        a, b = results[corner][(first.cell, LOAD)], results[corner][(second.cell, LOAD)]
        for key, label, unit, digits in ROWS:
            ratio = f"{a[key] / b[key]:.2f}" if b[key] else "-"
            lines.append(f"| {corner} | {label} | {a[key]:.{digits}f} {unit} | {b[key]:.{digits}f} {unit} | {ratio} |")
    lines.append(f"| all | area | {areas[first.cell]:.2f} um2 | {areas[second.cell]:.2f} um2 | {areas[first.cell] / areas[second.cell]:.2f} |")
    return "\n".join(lines)


def slower(corners, flops, results):
    first, second = flops
    found = []
    for corner in corners:
        a, b = results[corner][(first.cell, LOAD)], results[corner][(second.cell, LOAD)]
        for key in DELAYS:
            if a[key] > b[key]:
                found.append(f"{corner} {key[:-3]}: {a[key]:.0f} ps against {b[key]:.0f} ps")
    return found


def parse_flops(specs):
    return [Flop(cell, netlist, lef) for cell, netlist, lef in specs]


def run_all(corners, flops, out, sweep_offsets, title, jobs):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {corner: pool.submit(run_corner, corner, flops, out, sweep_offsets, title) for corner in corners}
        errors = []
        for corner, future in futures.items():
            try:
                results[corner] = future.result()
            except BenchError as error:
                errors.append(str(error))
        if errors:
            raise BenchError("; ".join(errors))
    return results


def compare(arguments):
    flops = parse_flops(arguments.flop)
    if len(flops) != 2:
        raise BenchError("compare takes exactly two --flop")
    areas = {flop.cell: lef_area(flop.lef, flop.cell) for flop in flops}
    sweep_offsets = offsets(arguments.largest_setup, arguments.smallest_setup)
    title = f"{flops[0].cell} beside {flops[1].cell}"
    results = run_all(arguments.corner, flops, arguments.out, sweep_offsets, title, arguments.jobs)
    text = table(arguments.corner, flops, results, areas)
    with open(os.path.join(arguments.out, "table.md"), "w") as out:
        out.write(text + "\n")
    print(text)
    found = slower(arguments.corner, flops, results)
    print()
    if found:
        print(f"{flops[0].cell} is slower than {flops[1].cell} in {len(found)} delays:")
        for line in found:
            print(f"  {line}")
    else:
        print(f"{flops[0].cell} is no slower than {flops[1].cell} in any delay")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="side-by-side bench of flip-flops after extraction")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("compare", "check"):
        command = commands.add_parser(name)
        command.add_argument("--out", required=True)
        command.add_argument("--flop", nargs=3, action="append", required=True, metavar=("CELL", "NETLIST", "LEF"))
        command.add_argument("--jobs", type=int, default=3)
        command.add_argument("--largest-setup", type=float, default=400, help="ps")
        command.add_argument("--smallest-setup", type=float, default=-150, help="ps")
    commands.choices["compare"].add_argument("--corner", nargs="+", default=["tt_025", "ss_125", "ff_m40"])
    commands.choices["check"].add_argument("--liberty", required=True)
    commands.choices["check"].add_argument("--reuse", action="store_true", help="measure the waveforms of the last run again")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "compare":
            return compare(arguments)
        import liberty_check
        return liberty_check.check(arguments)
    except BenchError as error:
        print(f"flopbench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    # Run as the module liberty_check imports, so that both raise one BenchError.
    import flopbench
    sys.exit(flopbench.main(sys.argv[1:]))
