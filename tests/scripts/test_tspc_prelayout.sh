#!/usr/bin/env bash
# ab_dfxtp_tspc_1 captures 1, 0 and 1 at tt_025 before layout
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/corner_run.sh
work=$root/build/tests/tspc_prelayout

corner_tools || exit 1

# The deck sets the tt_025 models itself.
corner_run benches/tspc_capture_prelayout.sp tt_025 "$work" supply_volts \
    q_after_rise1 q_after_rise2 q_after_rise3 tcq_rise1 tcq_fall2 clk_slew_rise || exit 1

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
    }' "$work/measures.txt" || exit 1
echo "PASS: 1, 0 and 1 captured"
