#!/usr/bin/env bash
# ab_dfxtp_tspc_1 captures 1, 0 and 1 at tt_025 before layout
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
work=build/tests/tspc_prelayout

command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT is not set"; exit 1; }

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# simulation
if ! OMP_NUM_THREADS=1 ngspice -b "$root/benches/tspc_capture_prelayout.sp" >ngspice.log 2>&1; then
    tail -n 20 ngspice.log
    echo "FAIL: ngspice exited with an error, log in $work/ngspice.log"
    exit 1
fi

# measures
if ! python3 "$root/scripts/spice_measures.py" ngspice.log supply_volts \
        q_after_rise1 q_after_rise2 q_after_rise3 tcq_rise1 tcq_fall2 clk_slew_rise >measures.txt; then
    echo "FAIL: measures missing or unreadable in $work/ngspice.log"
    exit 1
fi
cat measures.txt

# Q within 10 % of its rail after each edge
awk '
    { value[$1] = $3 }
    END {
        vdd = value["supply_volts"]
        split("1 0 1", expected, " ")
        failed = 0
        for (edge = 1; edge <= 3; edge++) {
            q = value["q_after_rise" edge]
            rail = expected[edge] * vdd
            if (q - rail > 0.1 * vdd || rail - q > 0.1 * vdd) {
                printf "FAIL: edge %d should capture %d, Q is %.3f V\n", edge, expected[edge], q
                failed = 1
            }
        }
        exit failed
    }' measures.txt || exit 1
echo "PASS: 1, 0 and 1 captured"
