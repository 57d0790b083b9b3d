#!/usr/bin/env bash
# scripts/pairbench.py: unit tests, and one-line failures of the command
set -u
cd "$(dirname "$0")/../.."
work=build/tests/pairbench
rm -rf "$work"
mkdir -p "$work"
failed=0

python3 -W error -m unittest tests/scripts/pairbench_test.py 2>&1 || failed=1

# expect NAME TEXT COMMAND...: COMMAND exits with 1 and prints exactly one line, which holds TEXT
expect() {
    local name=$1 text=$2
    shift 2
    "$@" >"$work/$name.out" 2>&1
    local status=$? lines
    lines=$(wc -l <"$work/$name.out")
    if [ $status -eq 1 ] && [ "$lines" -eq 1 ] && grep -qF -- "$text" "$work/$name.out"; then
        echo "ok      $name"
    else
        echo "FAILED  $name: exit $status, $lines lines, expected exit 1 and one line with \"$text\""
        sed 's/^/    /' "$work/$name.out"
        failed=1
    fi
}

expect missing_corner "no corner file" python3 scripts/pairbench.py run --out "$work/run" --corner nokit_025
expect missing_pgen "no netlist at" python3 scripts/pairbench.py run --out "$work/run" --pgen "$work/none.cdl"
expect missing_latch "no netlist at" python3 scripts/pairbench.py run --out "$work/run" --latch "$work/none.cdl"

[ "$failed" -eq 0 ] || exit 1
echo "PASS: pairbench"
