#!/usr/bin/env bash
# ab_dfxtp_tspc_1 captures with a sharp and a 300 ps clock edge at tt_025, ss_125 and ff_125
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/corner_run.sh

corner_tools || exit 1

names="supply_volts"
for edge in sharp slow; do
    names="$names ${edge}_clk_slew ${edge}_q_after_rise1 ${edge}_q_after_rise2 ${edge}_q_after_rise4"
    names="$names ${edge}_tcq_rise1 ${edge}_tcq_fall2 ${edge}_glitch_q0 ${edge}_glitch_q1"
done

failed=0
for corner in tt_025 ss_125 ff_125; do
    work=$root/build/tests/tspc_clock_slew_prelayout/$corner
    corner_run benches/tspc_clock_slew_prelayout.sp "$corner" "$work" $names || { failed=1; continue; }

    # Q within 10 % of its rail after each edge
    # The glitch measures are printed for the record and have no limit here.
    awk -v corner="$corner" '
        { value[$1] = $3 }
        END {
            vdd = value["supply_volts"]
            expected[1] = 1; expected[2] = 0; expected[4] = 1
            failed = 0
            for (e = 1; e <= 2; e++) {
                edge = (e == 1) ? "sharp" : "slow"
                for (n in expected) {
                    q = value[edge "_q_after_rise" n]
                    rail = expected[n] * vdd
                    if (q - rail > 0.1 * vdd || rail - q > 0.1 * vdd) {
                        printf "FAIL: %s: %s clock, edge %d should capture %d, Q is %.3f V\n", corner, edge, n, expected[n], q
                        failed = 1
                    }
                }
            }
            exit failed
        }' "$work/measures.txt" || failed=1
done

[ "$failed" -eq 0 ] || exit 1
echo "PASS: both values captured with both clock edges at tt_025, ss_125 and ff_125"
