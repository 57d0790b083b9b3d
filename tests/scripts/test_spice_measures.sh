#!/usr/bin/env bash
# scripts/spice_measures.py on good, garbled, incomplete and missing ngspice logs
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/spice_measures
names="supply_volts q_after_rise1 q_after_rise2 q_after_rise3 tcq_rise1"
failed=0

# expect LOG STATUS TEXT: the parser exits with STATUS and prints TEXT
expect() {
    local log=$1 status=$2 text=$3 output actual
    output=$(python3 scripts/spice_measures.py "$log" $names 2>&1)
    actual=$?
    if [ "$actual" -ne "$status" ] || ! grep -qF -- "$text" <<<"$output"; then
        echo "FAIL: $log: exit $actual, expected $status with \"$text\""
        echo "$output" | sed 's/^/    /'
        failed=1
    else
        echo "ok: $log: exit $actual, \"$text\""
    fi
}

expect "$cases/good.txt" 0 "q_after_rise2 = 4.01154e-07"
expect "$cases/garbled.txt" 1 "unparsed measure: q_after_rise2       =   failed"
expect "$cases/missing.txt" 1 "missing measure q_after_rise3"
expect "$cases/error.txt" 1 "ngspice error: Error: measure  q_after_rise3"
expect "$cases/no_such.txt" 1 "cannot read the log"

[ "$failed" -eq 0 ] || exit 1
echo "PASS: spice_measures.py accepts the good log and rejects the others"
