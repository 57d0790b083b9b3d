#!/usr/bin/env bash
# scripts/pairbench.py: unit tests, and one-line failures of the command
set -u
cd "$(dirname "$0")/../.."
work=build/tests/pairbench
rm -rf "$work"
mkdir -p "$work"
failed=0

python3 -W error -m unittest tests/scripts/pairbench_test.py 2>&1 || failed=1

. tests/scripts/one_line_failure.sh

expect missing_corner "no corner file" python3 scripts/pairbench.py run --out "$work/run" --corner nokit_025
expect missing_pgen "no netlist at" python3 scripts/pairbench.py run --out "$work/run" --pgen "$work/none.cdl"
expect missing_latch "no netlist at" python3 scripts/pairbench.py run --out "$work/run" --latch "$work/none.cdl"

[ "$failed" -eq 0 ] || exit 1
echo "PASS: pairbench"
