"""Reads the figures of ab_test_buffer from a Liberty written by ablat char and
holds them to the hand calculation of its switches and capacitors."""

import math
import sys

sys.path.insert(0, "scripts")
import liberty_check  # noqa: E402

VDD = 1.8
LOAD = 20.9e-15
INSIDE = 10e-15
RISE_TAU = 1e3 * (INSIDE + LOAD)
FALL_TAU = 2e3 * (INSIDE + LOAD)

# figure, hand value, tolerance as a share
HAND = [
    ("cell_rise", math.log(2) * RISE_TAU / 1e-9, 0.03),
    ("cell_fall", math.log(2) * FALL_TAU / 1e-9, 0.03),
    ("rise_transition", math.log(4) * RISE_TAU / 1e-9, 0.03),
    ("fall_transition", math.log(4) * FALL_TAU / 1e-9, 0.03),
    ("rise_power", INSIDE * VDD * VDD / 1e-12, 0.03),
]


def main(path):
    cell = liberty_check.read_cell(path, "ab_test_buffer")
    pin = cell.one("pin", "Y")
    timing = pin.one("timing")
    power = pin.one("internal_power")
    failed = 0
    for name, hand, tolerance in HAND:
        group = (power if name.endswith("power") else timing).one(name)
        values = liberty_check.numbers(group.attributes["values"], name)
        value = values[-1]
        share = value / hand - 1
        verdict = "ok" if abs(share) <= tolerance else "FAILED"
        failed |= verdict != "ok"
        print(f"{verdict:7} {name} at 0.0585 ns, 0.0209 pF: {value:.5f} against {hand:.5f} by hand ({share * 100:+.1f} %)")
    fall = liberty_check.numbers(power.one("fall_power").attributes["values"], "fall_power")[-1]
    verdict = "ok" if abs(fall) < 0.001 else "FAILED"
    failed |= verdict != "ok"
    print(f"{verdict:7} fall_power {fall:.5f} against 0 by hand, the supply charging nothing as Y falls")
    return failed


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
