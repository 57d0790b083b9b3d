"""Second source for the figures of the flop bench: the platform flop against its own Liberty.

We run the bench on sky130_fd_sc_hs__dfxtp_1 at tt_025 with two loads on Q
and compare each kind of figure with the platform's tt_025C_1v80 tables at
the slews and loads that the bench measured. The heavy load is there because
at 10 fF the Liberty's rise and fall differ by only a few percent, too little
to show a swapped edge.
"""

import re

import flopbench
from flopbench import FF, PS, BenchError

CORNER = "tt_025"
HEAVY_LOAD = 75 * FF

# Limits: (figure, tolerance as a share of the Liberty value)
CLOCK_TO_Q = 0.10
ENERGY = 0.20
CAPACITANCE = 0.20
D_TO_Q = 0.15
SETUP_PS = 25.0
AREA = 0.01


# Liberty

TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.DOTALL)


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.groups = []

    def find(self, kind, argument=None):
        return [group for group in self.groups if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]

    def one(self, kind, argument=None, where=""):
        found = self.find(kind, argument)
        if len(found) != 1:
            name = f'{kind} ("{argument}")' if argument else kind
            raise BenchError(f"Liberty: {where}{name}: {len(found)} groups, expected one")
        return found[0]


def tokens(text, origin, first_line):
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip() == "":
                return
            line = text.count("\n", 0, position) + first_line
            raise BenchError(f"{origin}:{line}: unreadable Liberty text")
        position = match.end()
        comment, string, punctuation, _, word = match.groups()
        if comment:
            continue
        if string is not None:
            yield ("string", string[1:-1], position)
        elif punctuation:
            yield (punctuation, punctuation, position)
        elif word:
            yield ("word", word, position)


def parse(text, origin, first_line=1):
    """Groups, simple attributes (name : value ;) and complex ones (name (values) ;)."""
    stream = list(tokens(text, origin, first_line))

    def fail(index, message):
        at = stream[min(index, len(stream) - 1)][2] if stream else 0
        raise BenchError(f"{origin}:{text.count(chr(10), 0, at) + first_line}: {message}")

    def body(index, group):
        while index < len(stream):
            kind, value, _ = stream[index]
            if kind == "}":
                return index + 1
            if kind not in ("word", "string"):
                fail(index, f"unexpected '{value}'")
            name = value
            index += 1
            if index >= len(stream):
                fail(index, f"'{name}' is cut off")
            kind, value, _ = stream[index]
            if kind == ":":
                if index + 1 >= len(stream) or stream[index + 1][0] not in ("word", "string"):
                    fail(index, f"'{name}' has no value")
                group.attributes[name] = stream[index + 1][1]
                index += 2
                if index < len(stream) and stream[index][0] == ";":
                    index += 1
            elif kind == "(":
                values = []
                index += 1
                while index < len(stream) and stream[index][0] != ")":
                    if stream[index][0] in ("word", "string"):
                        values.append(stream[index][1])
                    elif stream[index][0] != ",":
                        fail(index, f"unexpected '{stream[index][1]}' in the values of '{name}'")
                    index += 1
                if index >= len(stream):
                    fail(index, f"'{name}' is not closed")
                index += 1
                if index < len(stream) and stream[index][0] == "{":
                    child = Group(name, values)
                    group.groups.append(child)
                    index = body(index + 1, child)
                else:
                    group.attributes[name] = values
                    if index < len(stream) and stream[index][0] == ";":
                        index += 1
            else:
                fail(index, f"'{name}' is followed by '{value}'")
        if group.kind != "top":
            fail(index, f"group {group.kind} is not closed")
        return index

    top = Group("top", [])
    body(0, top)
    return top


def read_cell(path, cell):
    """The group of one cell, cut out of the library before parsing."""
    try:
        with open(path, errors="replace") as library:
            text = library.read()
    except OSError:
        raise BenchError(f"{path}: cannot read the Liberty")
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text)
    if not match:
        raise BenchError(f"{path}: no cell {cell}")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                break
    else:
        raise BenchError(f"{path}: cell {cell} is not closed")
    top = parse(text[match.start():position + 1], f"{path} (cell {cell})", text.count("\n", 0, match.start()) + 1)
    return top.one("cell", cell)


def numbers(values, what):
    result = []
    for value in values:
        for part in value.split(","):
            try:
                result.append(float(part))
            except ValueError:
                raise BenchError(f"Liberty: {what}: '{part.strip()}' is not a number")
    return result


def lookup(table, what, first, second=None):
    """Bilinear interpolation inside a table; a point outside its index is an error."""
    index_1 = numbers(table.attributes.get("index_1", []), f"{what} index_1")
    values = numbers(table.attributes.get("values", []), f"{what} values")
    if not index_1:
        raise BenchError(f"Liberty: {what} has no index_1")

    def bracket(index, point, name):
        if len(index) < 2 or not index[0] <= point <= index[-1]:
            raise BenchError(f"Liberty: {what}: {point:g} lies outside {name} ({index[0]:g} to {index[-1]:g})")
        low = max(position for position in range(len(index) - 1) if index[position] <= point)
        return low, (point - index[low]) / (index[low + 1] - index[low])

    low, share = bracket(index_1, first, "index_1")
    if second is None:
        if len(values) != len(index_1):
            raise BenchError(f"Liberty: {what}: {len(values)} values for {len(index_1)} indices")
        return values[low] + share * (values[low + 1] - values[low])
    index_2 = numbers(table.attributes.get("index_2", []), f"{what} index_2")
    if len(values) != len(index_1) * len(index_2):
        raise BenchError(f"Liberty: {what}: {len(values)} values for a {len(index_1)} by {len(index_2)} table")
    column, column_share = bracket(index_2, second, "index_2")

    def at(row, col):
        return values[row * len(index_2) + col]

    near = at(low, column) + column_share * (at(low, column + 1) - at(low, column))
    far = at(low + 1, column) + column_share * (at(low + 1, column + 1) - at(low + 1, column))
    return near + share * (far - near)


def timing(pin, related, kind, where):
    found = [group for group in pin.find("timing") if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise BenchError(f"Liberty: {where}: {len(found)} {kind} arcs from {related}, expected one")
    return found[0]


def expected(cell, figures, load):
    """The Liberty's value for each figure the bench measured at one load, in the bench's units."""
    ns_per_ps = 1e-3
    clock = cell.one("pin", "CLK", "")
    data = cell.one("pin", "D", "")
    output = cell.one("pin", "Q", "")
    arc = timing(output, "CLK", "rising_edge", "pin Q")
    setup = timing(data, "CLK", "setup_rising", "pin D")
    power = clock.one("internal_power", None, 'pin ("CLK") ')
    result = {}
    for sense in ("rise", "fall"):
        slew = figures[f"clk_slew_q_{sense}_ps"] * ns_per_ps
        delay = lookup(arc.one(f"cell_{sense}"), f"cell_{sense}", slew, load / FF * 1e-3)
        result[f"clk_q_{sense}_ps"] = delay / ns_per_ps
        if f"d_q_{sense}_ps" in figures:
            constraint = lookup(setup.one(f"{sense}_constraint"), f"setup {sense}_constraint", figures["d_slew_ps"] * ns_per_ps, slew)
            result[f"setup_{sense}_ps"] = constraint / ns_per_ps
            result[f"d_q_{sense}_ps"] = (constraint + delay) / ns_per_ps
    rise = lookup(power.one("rise_power"), "CLK rise_power", figures["clk_slew_q_rise_ps"] * ns_per_ps)
    fall = lookup(power.one("fall_power"), "CLK fall_power", figures["clk_fall_slew_ps"] * ns_per_ps)
    result["energy_d0_fj"] = result["energy_d1_fj"] = (rise + fall) * 1e3
    for pin, name in ((clock, "clk_cap_ff"), (data, "d_cap_ff")):
        if "capacitance" not in pin.attributes:
            raise BenchError(f"Liberty: pin {pin.arguments[0]} has no capacitance")
        result[name] = numbers([pin.attributes["capacitance"]], "capacitance")[0] * 1e3
    return result


def limits_of(key):
    if key.startswith("clk_q"):
        return CLOCK_TO_Q, None
    if key.startswith("energy"):
        return ENERGY, None
    if key.endswith("cap_ff"):
        return CAPACITANCE, None
    if key.startswith("d_q"):
        return D_TO_Q, None
    if key.startswith("setup"):
        return None, SETUP_PS
    raise BenchError(f"no limit for {key}")


def judge(measured, liberty, load):
    """One line a figure, and whether every figure is within its limit."""
    lines = []
    passed = True
    for key, value in sorted(liberty.items()):
        if key not in measured:
            raise BenchError(f"the bench gave no {key}")
        share, absolute = limits_of(key)
        difference = measured[key] - value
        if share is not None:
            ok = abs(difference) <= share * abs(value)
            limit = f"{share * 100:.0f} %"
            off = f"{difference / value * 100:+.1f} %"
        else:
            ok = abs(difference) <= absolute
            limit = f"{absolute:.0f} ps"
            off = f"{difference:+.1f} ps"
        passed &= ok
        lines.append(f"{'ok  ' if ok else 'FAIL'}  {load / FF:4.0f} fF  {key:16s} bench {measured[key]:9.2f}  Liberty {value:9.2f}  {off:>9s}  limit {limit}")
    return lines, passed


def check(arguments):
    flops = flopbench.parse_flops(arguments.flop)
    if len(flops) != 1:
        raise BenchError("check takes exactly one --flop, the platform's")
    flop = flops[0]
    flop.loads = [flopbench.LOAD, HEAVY_LOAD]
    cell = read_cell(arguments.liberty, flop.cell)
    sweep_offsets = flopbench.offsets(arguments.largest_setup, arguments.smallest_setup)
    results = flopbench.run_corner(CORNER, flops, arguments.out, sweep_offsets, f"{flop.cell} against its Liberty", arguments.reuse)

    passed = True
    for load in flop.loads:
        measured = results[(flop.cell, load)]
        liberty = expected(cell, measured, load)
        if load != flopbench.LOAD:
            liberty = {key: value for key, value in liberty.items() if key.startswith("clk_q")}
        lines, ok = judge(measured, liberty, load)
        passed &= ok
        print("\n".join(lines))

    area = flopbench.lef_area(flop.lef, flop.cell)
    if "area" not in cell.attributes:
        raise BenchError(f"Liberty: cell {flop.cell} has no area")
    liberty_area = numbers([cell.attributes["area"]], "area")[0]
    ok = abs(area - liberty_area) <= AREA * liberty_area
    passed &= ok
    print(f"{'ok  ' if ok else 'FAIL'}  area  LEF {area:.3f} um2  Liberty {liberty_area:.3f} um2  limit {AREA * 100:.0f} %")
    print(f"liberty_check: {flop.cell} {'agrees with' if passed else 'DISAGREES with'} its Liberty at {CORNER}")
    return 0 if passed else 1
