#!/usr/bin/env python3
"""Pre-layout sizing bench of ab_pgen_1 driving four ab_dlxtp_p_1.

benches/pair_sizing_prelayout.sp holds the pair; this script writes its
stimulus, runs it at each corner and at a sharp and a slow CLK edge, and
measures the waveforms. Each run takes five transients: the pulse with D
settled, a coarse and a fine sweep of setup and hold, and a coarse and a fine
sweep of the chain delay that can be lost before a capture at the setup time
fails. Delay is taken out of the chain by a switch that pulls the last
stage's inner node high early, so that the chain output falls sooner, as it
would with a faster chain.

    pairbench.py run --out DIR [--corner tt_025 ...] [--pgen CDL] [--latch CDL]
"""

import argparse
import concurrent.futures
import os
import sys
from dataclasses import dataclass, field

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from flopbench import NS, PS, BenchError, corner_supply, crossing, settled, simulate, value_at  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "pair_sizing_prelayout.sp")
CORNERS = ["ss_m40", "ss_125", "tt_025", "ff_m40", "ff_125"]
EDGES = ["sharp", "slow"]
LATCHES = 4

PERIOD = 1.5 * NS
START = 1 * NS
RAMP = 50 * PS
SWEEP = 16
PUSH_OUT = 1.10

# limits of the sizing
PEAK_PCT = 90
MARGIN_PCT = 10
HOLD_PS = 120
HOLD_CORNER = "ff_m40"

GATE = "v(xdut.gate4)"
DATA = "v(xdut.d4)"
CHAIN = "v(chain)"
QS = [f"v(q{n})" for n in range(1, LATCHES + 1)]
VECTORS = ["v(clk)", GATE, "v(xdut.gate1)", DATA] + QS + [CHAIN]


# stimulus

@dataclass
class Cycle:
    """One CLK cycle: the value D goes to, and when (from the source edge, None for settled
    well before it); a second change after the edge for hold; the time the switch closes on
    the chain (None for never); and what the cycle is for."""
    value: int
    data_at: float = None
    back_at: float = None
    force_at: float = None
    role: str = "preset"
    point: object = None


@dataclass
class Stimulus:
    cycles: list = field(default_factory=list)
    edges: list = field(default_factory=list)


def build(cycles):
    return Stimulus(cycles=cycles, edges=[START + index * PERIOD for index in range(len(cycles))])


def pwl_points(changes, stop, ramp):
    points = [(0.0, 0)]
    level = 0
    for time, value in sorted(changes):
        if value == level:
            continue
        points += [(time - ramp / 2, level), (time + ramp / 2, value)]
        level = value
    points.append((stop, level))
    for (a, _), (b, _) in zip(points, points[1:]):
        if b < a:
            raise BenchError(f"source changes overlap near {a / NS:.3f} ns")
    return points


def pwl_source(name, node, points):
    words = [f"{time / PS:.2f}p {'{supply}' if level else '0'}" for time, level in points]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(words), 8):
        lines.append("+ " + " ".join(words[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def stimulus_text(stimulus, edge_name, slow_slew, stages):
    """The sharp CLK comes through the deck's driver from 50 ps ramps; the slow one is a
    straight ramp into the pin, rail to rail in slow_slew / 0.6."""
    stop = stimulus.edges[-1] + PERIOD
    clock, data, force = [], [], []
    for edge, cycle in zip(stimulus.edges, stimulus.cycles):
        clock += [(edge, 1), (edge + PERIOD / 2, 0)]
        data.append((edge - PERIOD / 3 if cycle.data_at is None else edge + cycle.data_at, cycle.value))
        if cycle.back_at is not None:
            data.append((edge + cycle.back_at, 1 - cycle.value))
        if cycle.force_at is not None:
            force += [(edge + cycle.force_at, 1), (edge + PERIOD / 2, 0)]
    lines = ["* written by scripts/pairbench.py", ""]
    if edge_name == "sharp":
        lines += [pwl_source("Vclk", "clk_src", pwl_points(clock, stop, RAMP)), "Xclkdrv clk_src clk vpwr vgnd driver"]
    else:
        lines.append(pwl_source("Vclk", "clk", pwl_points(clock, stop, slow_slew / 0.6)))
    lines.append(pwl_source("Vd", "d_src", pwl_points(data, stop, RAMP)))
    lines.append(pwl_source("Vforce", "force", pwl_points(force, stop, 10 * PS)))
    lines.append(".model chain_switch sw vt={supply/2} vh=0.1 ron=200 roff=1e12")
    lines.append(f"Sforce xdut.xpg.c{stages} vpwr force 0 chain_switch")
    lines.append(f"Echain chain 0 xdut.xpg.s{stages} 0 1")
    lines.append(f".tran 1p {stop / PS:.0f}p 0 5p")
    return "\n".join(lines) + "\n"


def settle_cycles():
    """Cycle 0 sets Q to 0, then 1, 0, 1, 0 with D settled: the pulse and the relaxed delays."""
    return [Cycle(0, role="init")] + [Cycle(value, role="relaxed") for value in (1, 0, 1, 0)]


def sweep_cycles(role, points, value):
    """For each point, a preset cycle that stores the other value, then the test cycle.
    A margin point is (data_at, force_at)."""
    cycles = []
    for point in points:
        cycles.append(Cycle(1 - value))
        if role == "setup":
            cycles.append(Cycle(value, data_at=point, role=role, point=point))
        elif role == "hold":
            cycles.append(Cycle(value, back_at=point, role=role, point=point))
        else:
            cycles.append(Cycle(value, data_at=point[0], force_at=point[1], role=role, point=point))
    return cycles


def evenly(first, last, count=SWEEP):
    return [first + (last - first) * index / (count - 1) for index in range(count)]


def between(first, last, count=SWEEP):
    """count points strictly between first and last, for a fine sweep inside a coarse bracket."""
    return [first + (last - first) * index / (count + 1) for index in range(1, count + 1)]


# measures

@dataclass
class Pulse:
    """Times from the CLK pin's rising crossing; lag is that crossing's delay after the source edge."""
    clock_p_rise: float
    clock_p_fall: float
    width: float
    peak: float
    chain_fall: float
    relaxed: dict
    lag: float = 0.0


@dataclass
class Point:
    """One test cycle: its stimulus point, whether it passed, and the D pin's crossing and
    the chain output's fall, both from the CLK pin's crossing."""
    source: object
    passed: bool
    pin: float = None
    chain: float = None


def cycle_edge(waves, edge, supply):
    at = crossing(waves, "v(clk)", supply / 2, True, edge - PERIOD / 3, edge + PERIOD / 3)
    if at is None:
        raise BenchError(f"CLK does not rise near {edge / NS:.3f} ns")
    return at


def measure_pulse(waves, edge, supply):
    """CLK pin crossing, GATE's rise and fall at the far latch, GATE's peak and the chain output's fall."""
    clock_at = cycle_edge(waves, edge, supply)
    end = edge + PERIOD / 2
    rise = crossing(waves, GATE, supply / 2, True, clock_at, end)
    fall = crossing(waves, GATE, supply / 2, False, rise, end) if rise is not None else None
    samples = [value for time, value in zip(waves.time, waves[GATE]) if clock_at <= time <= end]
    if not samples:
        raise BenchError(f"no samples after the CLK edge at {edge / NS:.3f} ns")
    chain = crossing(waves, CHAIN, supply / 2, False, clock_at - PERIOD / 3, end)
    if chain is None:
        raise BenchError(f"the chain output does not fall after the CLK edge at {edge / NS:.3f} ns")
    return clock_at, rise, fall, max(samples), chain


def capture(waves, edge, value, supply, start):
    """Whether every latch holds value at the end of the cycle without crossing back, and
    the latest time a Q crossed half supply towards it."""
    end = edge + PERIOD - 0.05 * NS
    latest = None
    for name in QS:
        if not settled(value_at(waves, name, end), supply if value else 0, supply):
            return False, None
        at = crossing(waves, name, supply / 2, bool(value), start, end)
        if at is None or crossing(waves, name, supply / 2, not value, at, end) is not None:
            return False, None
        latest = at if latest is None else max(latest, at)
    return True, latest


def pulse_figures(waves, stimulus, supply):
    """The pulse over the relaxed cycles: its least width and peak, its latest edges, and the
    GATE-to-Q delay of each value."""
    widths, rises, falls, peaks, chains, lags = [], [], [], [], [], []
    relaxed = {}
    for edge, cycle in zip(stimulus.edges, stimulus.cycles):
        if cycle.role != "relaxed":
            continue
        clock_at, rise, fall, peak, chain = measure_pulse(waves, edge, supply)
        peaks.append(peak)
        chains.append(chain - clock_at)
        lags.append(clock_at - edge)
        if rise is None or fall is None:
            widths.append(None)
            continue
        rises.append(rise - clock_at)
        falls.append(fall - clock_at)
        widths.append(fall - rise)
        captured, q_at = capture(waves, edge, cycle.value, supply, clock_at)
        if captured:
            relaxed.setdefault(cycle.value, []).append(q_at - rise)
    if not peaks:
        raise BenchError("no cycle with D settled")
    lag = sum(lags) / len(lags)
    if None in widths:
        return Pulse(None, None, None, min(peaks), max(chains), {}, lag)
    return Pulse(max(rises), max(falls), min(widths), min(peaks), max(chains),
                 {value: max(delays) for value, delays in relaxed.items()}, lag)


def sweep_results(waves, stimulus, role, value, supply, pulse):
    """The Points of one role and value, in stimulus order."""
    results = []
    for edge, cycle in zip(stimulus.edges, stimulus.cycles):
        if cycle.role != role or cycle.value != value:
            continue
        clock_at = cycle_edge(waves, edge, supply)
        captured, q_at = capture(waves, edge, value, supply, clock_at)
        point = Point(cycle.point, captured)
        if role in ("setup", "hold"):
            change = edge + (cycle.data_at if role == "setup" else cycle.back_at)
            rising = bool(value) if role == "setup" else not value
            at = crossing(waves, DATA, supply / 2, rising, change - PERIOD / 4, change + PERIOD / 4)
            if at is None:
                raise BenchError(f"D does not change near {change / NS:.3f} ns")
            point.pin = at - clock_at
        if role == "setup" and captured:
            rise = crossing(waves, GATE, supply / 2, True, clock_at, edge + PERIOD / 2)
            if rise is None:
                raise BenchError(f"no pulse on GATE at {edge / NS:.3f} ns")
            point.passed = q_at - rise <= PUSH_OUT * pulse.relaxed[value]
        if role == "margin":
            fall = crossing(waves, CHAIN, supply / 2, False, clock_at - PERIOD / 3, edge + PERIOD / 2)
            if fall is None:
                raise BenchError(f"the chain output does not fall at {edge / NS:.3f} ns")
            point.chain = fall - clock_at
        results.append(point)
    return results


def boundary(results, what, passing_first):
    """The last passing and the first failing Point, in the order given.

    With passing_first the first point must pass and a later one fail (setup, margin);
    otherwise the first must fail and a later one pass (hold). A sweep without both
    is undecided, which is an error."""
    if not results:
        raise BenchError(f"{what}: no points")
    if results[0].passed != passing_first:
        raise BenchError(f"{what}: the first point {'fails' if passing_first else 'passes'}, so the sweep is not bracketed")
    for before, after in zip(results, results[1:]):
        if after.passed != passing_first:
            return before, after
    raise BenchError(f"{what}: every point {'passes' if passing_first else 'fails'}, so the sweep is not bracketed")


def pair_hold(rise, fall):
    """The pair's hold is the worse of its two values' holds."""
    return max(rise, fall)


def chain_loss(nominal, chains):
    """Chain delay lost before capture fails: the least, over both values, of how much
    earlier than nominal the chain output fell in the last passing cycle."""
    return min(nominal - chain for chain in chains)


# runs

def run_pair(corner, edge_name, options):
    """Figures of the pair at one corner and CLK edge."""
    corner_file, supply = corner_supply(corner)
    folder = os.path.join(options.out, corner, edge_name)
    where = f"{corner}, {edge_name} CLK"
    count = iter(range(1, 10))

    def run(cycles):
        stimulus = build(cycles)
        run_folder = os.path.join(folder, f"run{next(count)}")
        os.makedirs(run_folder, exist_ok=True)
        stimulus_path = os.path.join(os.path.abspath(run_folder), "stimulus.spice")
        with open(stimulus_path, "w") as out:
            out.write(stimulus_text(stimulus, edge_name, options.slow_slew * PS, options.stages))
        with open(DECK) as deck:
            text = deck.read()
        environment = {"ABLAT_CORNER": corner_file, "ABLAT_PGEN": os.path.abspath(options.pgen),
                       "ABLAT_LATCH": os.path.abspath(options.latch), "ABLAT_STIMULUS": stimulus_path}
        return simulate(run_folder, text, VECTORS, environment), stimulus

    def sweep(waves, stimulus, role, value, passing_first, coarse=None):
        # A fine sweep lies strictly inside the coarse bracket, whose ends keep their coarse results.
        results = sweep_results(waves, stimulus, role, value, supply, pulse)
        if coarse:
            results = [coarse[0]] + results + [coarse[1]]
        return boundary(results, f"{where}, {role} of {value}", passing_first)

    try:
        # pulse with D settled
        waves, stimulus = run(settle_cycles())
        pulse = pulse_figures(waves, stimulus, supply)
        figures = pulse_table(pulse, supply)
        if pulse.width is None or sorted(pulse.relaxed) != [0, 1]:
            return figures

        # setup and hold, coarse then fine
        roles = [("setup", value, True) for value in (1, 0)] + [("hold", value, False) for value in (1, 0)]
        ranges = {"setup": (-PERIOD / 4, pulse.clock_p_fall + 50 * PS), "hold": (-100 * PS, pulse.clock_p_fall + 150 * PS)}
        waves, stimulus = run(sum((sweep_cycles(role, evenly(*ranges[role]), value) for role, value, _ in roles), []))
        found = {(role, value): sweep(waves, stimulus, role, value, first) for role, value, first in roles}
        waves, stimulus = run(sum((sweep_cycles(role, between(found[(role, value)][0].source, found[(role, value)][1].source), value)
                                   for role, value, _ in roles), []))
        found = {(role, value): sweep(waves, stimulus, role, value, first, found[(role, value)]) for role, value, first in roles}
        setups = {}
        for value, sense in ((1, "rise"), (0, "fall")):
            last = found[("setup", value)][0]
            setups[value] = last.source
            figures[f"setup_{sense}_ps"] = (pulse.clock_p_fall - last.pin) / PS
            figures[f"hold_{sense}_ps"] = found[("hold", value)][1].pin / PS
        figures["hold_ps"] = pair_hold(figures["hold_rise_ps"], figures["hold_fall_ps"])

        # capture at the setup time, and the chain delay that can be lost before it fails
        forces = evenly(pulse.chain_fall + pulse.lag, -100 * PS)
        waves, stimulus = run(sum((sweep_cycles("margin", [(setups[value], force) for force in forces], value) for value in (1, 0)), []))
        results = {value: sweep_results(waves, stimulus, "margin", value, supply, pulse) for value in (1, 0)}
        if not all(results[value][0].passed for value in (1, 0)):
            return figures
        figures["captured"] = 1
        found = {value: boundary(results[value], f"{where}, chain loss of a {value} capture", True) for value in (1, 0)}
        waves, stimulus = run(sum((sweep_cycles("margin", [(setups[value], force) for force in between(found[value][0].source[1], found[value][1].source[1])], value)
                                   for value in (1, 0)), []))
        found = {value: sweep(waves, stimulus, "margin", value, True, found[value]) for value in (1, 0)}
        for value, sense in ((1, "rise"), (0, "fall")):
            figures[f"margin_{sense}_ps"] = (pulse.chain_fall - found[value][0].chain) / PS
        lost = chain_loss(pulse.chain_fall, [found[value][0].chain for value in (1, 0)])
        figures["margin_ps"] = lost / PS
        figures["margin_pct"] = 100 * lost / pulse.width
        return figures
    except BenchError as error:
        raise BenchError(f"{where}: {error}")


def pulse_table(pulse, supply):
    """The pulse's figures, with no capture and no margin until the sweeps find them."""
    figures = {"peak_pct": 100 * pulse.peak / supply, "captured": 0, "margin_pct": 0.0}
    if pulse.width is not None:
        figures.update(width_ps=pulse.width / PS, clk_gate_rise_ps=pulse.clock_p_rise / PS, clk_gate_fall_ps=pulse.clock_p_fall / PS)
    return figures


# judgement and table

ROWS = [
    ("width_ps", "pulse width at the far GATE", "ps", 0),
    ("peak_pct", "pulse peak at the far GATE", "% of VDD", 0),
    ("clk_gate_rise_ps", "CLK to GATE rise", "ps", 0),
    ("clk_gate_fall_ps", "CLK to GATE fall", "ps", 0),
    ("setup_rise_ps", "latch setup against GATE fall, D rising", "ps", 0),
    ("setup_fall_ps", "latch setup against GATE fall, D falling", "ps", 0),
    ("captured", "capture of D at that setup", "", 0),
    ("margin_rise_ps", "chain delay lost before a capture of 1 fails", "ps", 0),
    ("margin_fall_ps", "chain delay lost before a capture of 0 fails", "ps", 0),
    ("margin_ps", "chain delay lost before capture fails, the less of both", "ps", 0),
    ("margin_pct", "the same, share of the pulse width", "%", 0),
    ("hold_ps", "pair hold against CLK (worse of both values)", "ps", 0),
]


def judge(corner, edge_name, figures):
    """Misses of one corner and edge, one line each. A figure that is needed and absent is an error."""
    where = f"{corner}, {edge_name} CLK"
    for key in ("peak_pct", "captured", "margin_pct"):
        if key not in figures:
            raise BenchError(f"{where}: no {key} measure")
    misses = []
    if figures["peak_pct"] < PEAK_PCT:
        misses.append(f"{where}: the pulse peaks at {figures['peak_pct']:.0f} % of VDD, below {PEAK_PCT} %")
    if not figures["captured"]:
        misses.append(f"{where}: D applied at the latch's setup time is not captured")
    elif figures["margin_pct"] < MARGIN_PCT:
        misses.append(f"{where}: the capture margin is {figures['margin_pct']:.1f} % of the pulse width, below {MARGIN_PCT} %")
    if corner == HOLD_CORNER and figures["captured"]:
        if "hold_ps" not in figures:
            raise BenchError(f"{where}: no hold_ps measure")
        if figures["hold_ps"] > HOLD_PS:
            misses.append(f"{where}: the pair's hold against CLK is {figures['hold_ps']:.0f} ps, above {HOLD_PS} ps")
    return misses


def table(results, slow_slew):
    """results: {(corner, edge): figures}, in column order."""
    header = "| Figure | Unit | " + " | ".join(f"{corner} {edge_name}" for corner, edge_name in results) + " |"
    lines = [header, "|---|---|" + "---|" * len(results)]
    for key, label, unit, digits in ROWS:
        cells = ["-" if figures.get(key) is None else f"{figures[key]:.{digits}f}" for figures in results.values()]
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"The slow CLK edge is a straight ramp of {slow_slew:.0f} ps from 20 % to 80 %.")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="pre-layout sizing bench of ab_pgen_1 with four ab_dlxtp_p_1")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run")
    command.add_argument("--out", required=True)
    command.add_argument("--corner", nargs="+", default=CORNERS)
    command.add_argument("--edge", nargs="+", default=EDGES, choices=EDGES)
    command.add_argument("--pgen", default=os.path.join(ROOT, "cells", "ab_pgen_1.cdl"))
    command.add_argument("--latch", default=os.path.join(ROOT, "cells", "ab_dlxtp_p_1.cdl"))
    command.add_argument("--stages", type=int, default=1, help="delay stages of the generator")
    command.add_argument("--slow-slew", type=float, default=150, help="20 %% to 80 %% slew of the slow CLK edge, the max_transition intended for CLK, ps")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)
    try:
        for path in (arguments.pgen, arguments.latch):
            if not os.path.isfile(path):
                raise BenchError(f"no netlist at {path}")
        for corner in arguments.corner:
            corner_supply(corner)
        os.makedirs(arguments.out, exist_ok=True)
        jobs = [(corner, edge_name) for corner in arguments.corner for edge_name in arguments.edge]
        results, errors = {}, []
        with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {job: pool.submit(run_pair, *job, arguments) for job in jobs}
            for job, future in futures.items():
                try:
                    results[job] = future.result()
                except BenchError as error:
                    errors.append(str(error))
        if errors:
            raise BenchError("; ".join(errors))
        text = table(results, arguments.slow_slew)
        with open(os.path.join(arguments.out, "table.md"), "w") as out:
            out.write(text + "\n")
        print(text)
        misses = [miss for (corner, edge_name), figures in results.items() for miss in judge(corner, edge_name, figures)]
        print()
        for miss in misses:
            print(f"miss: {miss}")
        print(f"pairbench: {len(misses)} misses" if misses else "pairbench: every limit met")
        return 1 if misses else 0
    except BenchError as error:
        print(f"pairbench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
