"""Reads the setup, hold and least GATE width of ab_test_latch from a Liberty
written by ablat char and holds them to the hand calculation of its switches."""

import math
import sys

sys.path.insert(0, "scripts")
import liberty_check  # noqa: E402

TAU = 1e3 * 50e-15
RAMP = 0.0585e-9 / 0.6
# The coarse sweep spans -0.6 to 0.6 ns widened by half the two ramps on each
# side, the fine sweep steps by a 17th of its step and keeps the least passing
# offset, so a setup or hold lies at or up to one fine step above the hand value.
STEP = (1.2e-9 + 2 * RAMP) / 15 / 17


def ramp_delay():
    """Delay from the 50 % point of D's ramp to the store's, through R and C."""

    def share(t):
        if t <= RAMP:
            return (t - TAU * (1 - math.exp(-t / TAU))) / RAMP
        return 1 - (TAU / RAMP) * (math.exp(RAMP / TAU) - 1) * math.exp(-t / TAU)

    low, high = 0.0, 1e-9
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if share(middle) < 0.5 else (low, middle)
    return low - RAMP / 2


def main(path):
    cell = liberty_check.read_cell(path, "ab_test_latch")
    data = cell.one("pin", "D")
    delay = ramp_delay()
    wanted = {
        ("setup_falling", "rise_constraint"): delay,
        ("setup_falling", "fall_constraint"): delay,
        ("hold_falling", "rise_constraint"): -delay,
        ("hold_falling", "fall_constraint"): -delay,
    }
    failed = False
    for timing in data.find("timing"):
        kind = timing.attributes["timing_type"].strip('"')
        for table in ("rise_constraint", "fall_constraint"):
            value = liberty_check.numbers(timing.one(table).attributes["values"], table)[0] * 1e-9
            hand = wanted.pop((kind, table))
            ok = hand - 0.5e-12 <= value <= hand + STEP + 0.5e-12
            print(f"{'ok' if ok else 'FAIL'}: {kind} {table} {value * 1e12:.2f} ps, by hand {hand * 1e12:.2f} ps")
            failed |= not ok
    for kind, table in wanted:
        print(f"FAIL: no {kind} {table}")
        failed = True

    # GATE is high for exactly the width between its 50 % points, and the store
    # must charge from the other rail to 50 % in it.
    width = float(cell.one("pin", "GATE").attributes["min_pulse_width_high"]) * 1e-9
    hand = TAU * math.log(2)
    ok = hand - 0.5e-12 <= width <= hand + 1e-12
    print(f"{'ok' if ok else 'FAIL'}: min_pulse_width_high {width * 1e12:.2f} ps, by hand {hand * 1e12:.2f} ps")
    return 1 if failed or not ok else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
