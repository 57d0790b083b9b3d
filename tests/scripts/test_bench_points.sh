#!/usr/bin/env bash
# bench_points.py: unit tests, the pair's setup and hold held to a hand calculation, and inputs that must fail
set -u
cd "$(dirname "$0")/../.."
work=build/tests/bench_points
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

. tests/scripts/expect_exit.sh

expect_exit unit 0 '^OK$' python3 -W error -m unittest tests/scripts/bench_points_test.py

libraries=(lib/ablat__tt_025C_1v80.lib lib/ablat__ss_125C_1v60.lib lib/ablat__ss_n40C_1v60.lib lib/ablat__ff_n40C_1v95.lib lib/ablat__ff_125C_1v95.lib)
expect_exit whole 0 '^wrote ' python3 scripts/bench_points.py --out "$work/points.sp" "${libraries[@]}"

# The pair with one latch at tt_025 and a sharp CLK, by hand from the Liberty: P falls
# cell_fall after CLK into GATE's fall_capacitance, with fall_transition; D may rise as late as
# setup_falling's rise_constraint ahead of that fall, and must hold hold_falling's after it.
hand() {
    python3 - "$work/points.sp" <<'PYTHON'
import re, sys
sys.path.insert(0, "scripts")
from liberty_check import lookup, numbers, read_cell, timing
path = "lib/ablat__tt_025C_1v80.lib"
gate = read_cell(path, "ab_dlxtp_p_1").one("pin", "GATE")
data = read_cell(path, "ab_dlxtp_p_1").one("pin", "D")
arc = [group for group in read_cell(path, "ab_pgen_1").one("pin", "P").find("timing") if group.attributes.get("timing_sense") == "negative_unate"][0]
load = numbers([gate.attributes["fall_capacitance"]], "load")[0]
fall = lookup(arc.one("cell_fall"), "cell_fall", 0.05855, load)
slew = lookup(arc.one("fall_transition"), "fall_transition", 0.05855, load)
setup = lookup(timing(data, "GATE", "setup_falling", "D").one("rise_constraint"), "setup", 0.05855, slew) - fall
hold = fall + lookup(timing(data, "GATE", "hold_falling", "D").one("rise_constraint"), "hold", 0.05855, slew)
text = open(sys.argv[1]).read()
worst = 0.0
for name, by_hand in (("one_setup_rise_sharp", setup), ("one_hold_rise_sharp", hold)):
    written = float(re.search(rf"^\.param {name} = {{lib_corner == 1 \? (\S+) :", text, re.MULTILINE).group(1)) * 1e9
    print(f"{name}: written {written:.6f} ns, by hand {by_hand:.6f} ns")
    worst = max(worst, abs(written - by_hand))
print(f"largest difference {worst * 1e3:.3f} ps")
sys.exit(0 if worst < 0.0005 else 1)
PYTHON
}
expect_exit hand 0 '^largest difference' hand
sed 's/^/    /' "$work/hand.out"

# inputs that must fail
expect_exit four_corners 1 '^FAIL: no Liberty of ff_125$' python3 scripts/bench_points.py --out "$work/four.sp" "${libraries[@]:0:4}"
expect_exit twice 1 '^FAIL: .* are both tt_025$' python3 scripts/bench_points.py --out "$work/twice.sp" "${libraries[@]}" lib/ablat__tt_025C_1v80.lib
expect_exit missing 1 '^FAIL: .*none\.lib: cannot read the Liberty' python3 scripts/bench_points.py --out "$work/missing.sp" "${libraries[@]:1}" "$work/none.lib"
sed 's/rise_constraint ("constraint_template3x3") {/rise_constraint ("constraint_template3x3") { garbled/' lib/ablat__tt_025C_1v80.lib >"$work/garbled.lib"
expect_exit garbled 1 '^FAIL: ' python3 scripts/bench_points.py --out "$work/garbled.sp" "${libraries[@]:1}" "$work/garbled.lib"
expect_exit no_sta 1 '^FAIL: no OpenSTA at ' python3 scripts/bench_points.py --sta "$work/nokit/sta" --out "$work/no_sta.sp" "${libraries[@]}"

echo "bench_points: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
