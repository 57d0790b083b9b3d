#!/usr/bin/env bash
# ablat char on cells of switches and capacitors: figures against the hand calculation, and inputs that must fail
set -u
cd "$(dirname "$0")/../.."
work=build/tests/char
rm -rf "$work"
mkdir -p "$work"
failed=0
ablat=target/release/ablat
setup=tests/cases/char/setup.toml

. tests/scripts/one_line_failure.sh

# hand calculation
if $ablat char ab_test_buffer --corner tt_025 --setup $setup --out "$work/hand" >"$work/hand.out" 2>&1 \
    && python3 tests/scripts/char_hand.py "$work/hand/lib/ablat__tt_025C_1v80.lib"; then
    echo "ok      hand"
else
    echo "FAILED  hand"
    sed 's/^/    /' "$work/hand.out"
    failed=1
fi

# setup, hold and least width against the hand calculation
if $ablat char ab_test_latch --corner tt_025 --setup $setup --out "$work/latch" >"$work/latch.out" 2>&1 \
    && python3 tests/scripts/char_hand_latch.py "$work/latch/lib/ablat__tt_025C_1v80.lib" >>"$work/latch.out"; then
    echo "ok      latch"
else
    echo "FAILED  latch"
    sed 's/^/    /' "$work/latch.out"
    failed=1
fi

# A sweep whose offsets all pass, and a bisection whose narrowest width passes, bracket nothing.
sed 's/^offsets_ns = .*/offsets_ns = [0.2, 0.5]/' $setup >"$work/narrow.toml"
sed 's/^narrowest_ns = .*/narrowest_ns = 0.05/' $setup >"$work/wide.toml"
expect sweep "passes at every offset down to 0.1025 ns, so the sweep does not bracket" \
    $ablat char ab_test_latch --corner tt_025 --setup "$work/narrow.toml" --out "$work/sweep"
expect width "passes at the narrowest width 0.05 ns, so the bisection does not bracket" \
    $ablat char ab_test_latch --corner tt_025 --setup "$work/wide.toml" --out "$work/width"

# the specify delays of the generated Verilog are the Liberty's entries at the named point
rise=$(python3 -c 'import sys; sys.path.insert(0, "scripts"); import liberty_check as l
t = l.read_cell(sys.argv[1], "ab_test_buffer").one("pin", "Y").one("timing")
print(*(l.numbers(t.one(n).attributes["values"], n)[-1] for n in ("cell_rise", "cell_fall")))' "$work/hand/lib/ablat__tt_025C_1v80.lib")
if grep -Eq "0\.05850* ns" "$work/hand/verilog/ab_test_buffer.v" && grep -Eq "0\.02090* pF" "$work/hand/verilog/ab_test_buffer.v" \
    && python3 - "$work/hand/verilog/ab_test_buffer.v" $rise <<'PY'
import re, sys
text = open(sys.argv[1]).read()
found = re.search(r"\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);", text)
sys.exit(not found or [float(v) for v in found.groups()] != [float(v) for v in sys.argv[2:]])
PY
then
    echo "ok      specify"
else
    echo "FAILED  specify: the (A => Y) delays are not the Liberty's cell_rise and cell_fall at 0.0585 ns, 0.0209 pF"
    failed=1
fi

expect stuck "ab_test_stuck tt_025: slew 0.0585 ns, load 0 pF, step 0 (A rise): Y no rise through 50 %" $ablat char ab_test_stuck --corner tt_025 --setup $setup --out "$work/stuck"
expect slow "ab_test_slow tt_025: slew 0.0585 ns, load 0 pF, step 0 (A rise): Y no rise through 50 %" \
    $ablat char ab_test_slow --corner tt_025 --setup $setup --out "$work/slow"
expect missing "ab_test_missing: " $ablat char ab_test_missing --corner tt_025 --setup $setup --out "$work/missing"
expect garbled "has no .subckt ab_test_garbled" $ablat char ab_test_garbled --corner tt_025 --setup $setup --out "$work/garbled"
expect corner "nokit is not a corner of the specification" $ablat char ab_test_buffer --corner nokit --setup $setup --out "$work/corner"
expect cell "ab_test_none is not a cell of the set-up" $ablat char ab_test_none --corner tt_025 --setup $setup --out "$work/cell"
expect space "must have no white space" $ablat char ab_test_buffer --corner tt_025 --setup $setup --out "$work/with space"
expect comma "must have no white space or comma" $ablat char ab_test_buffer --corner tt_025 --setup $setup --out "$work/with,comma"
expect setup "tests/cases/char/none.toml" $ablat char ab_test_buffer --corner tt_025 --setup tests/cases/char/none.toml --out "$work/setup"

[ "$failed" -eq 0 ] || exit 1
echo "PASS: ablat char matches the hand calculations and refuses what it cannot measure"
