#!/usr/bin/env bash
# scripts/flopbench.py and scripts/liberty_check.py: unit tests, and one-line failures of the commands
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/flopbench
work=build/tests/flopbench
rm -rf "$work"
mkdir -p "$work"
failed=0

python3 -W error -m unittest tests/scripts/flopbench_test.py 2>&1 || failed=1

. tests/scripts/one_line_failure.sh

lef=$cases/toy.lef
printf 'MACRO toy_dff_1\n  SIZE 4.800 BY 3.330 ;\nEND toy_dff_1\n' >"$lef"
expect missing_netlist "no netlist at $cases/no_such.spice" \
    python3 scripts/flopbench.py compare --out "$work/compare" --corner tt_025 \
    --flop toy_dff_1 "$cases/no_such.spice" "$lef" --flop toy_dff_1 "$cases/no_such.spice" "$lef"
expect garbled_liberty "garbled.lib (cell toy_dff_1):50: unexpected '('" \
    python3 scripts/flopbench.py check --out "$work/check" --liberty "$cases/garbled.lib" \
    --flop toy_dff_1 "$cases/no_subckt.spice" "$lef"
expect missing_liberty "cannot read the Liberty" \
    python3 scripts/flopbench.py check --out "$work/check" --liberty "$cases/no_such.lib" \
    --flop toy_dff_1 "$cases/no_subckt.spice" "$lef"
expect missing_corner "no corner file" \
    python3 scripts/flopbench.py compare --out "$work/compare" --corner nokit_025 \
    --flop toy_dff_1 "$cases/no_subckt.spice" "$lef" --flop toy_dff_1 "$cases/no_subckt.spice" "$lef"
rm -f "$lef"

[ "$failed" -eq 0 ] || exit 1
echo "PASS: flopbench measures and inputs"
