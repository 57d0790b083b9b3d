#!/usr/bin/env bash
# ab_dfxtp_tspc_1 captures with a sharp and a 300 ps clock edge at tt_025, ss_125 and ff_125
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)

command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT is not set"; exit 1; }

names="supply_volts"
for edge in sharp slow; do
    names="$names ${edge}_clk_slew ${edge}_q_after_rise1 ${edge}_q_after_rise2 ${edge}_q_after_rise4"
    names="$names ${edge}_tcq_rise1 ${edge}_tcq_fall2 ${edge}_glitch_q0 ${edge}_glitch_q1"
done

failed=0
for corner in tt_025 ss_125 ff_125; do
    work=$root/build/tests/tspc_clock_slew_prelayout/$corner
    rm -rf "$work"
    mkdir -p "$work"
    cd "$work"

    # simulation
    if ! ABLAT_CORNER=$root/benches/corners/$corner.spice OMP_NUM_THREADS=1 \
            ngspice -b "$root/benches/tspc_clock_slew_prelayout.sp" >ngspice.log 2>&1; then
        tail -n 20 ngspice.log
        echo "FAIL: $corner: ngspice exited with an error, log in $work/ngspice.log"
        failed=1
        continue
    fi

    # measures
    if ! python3 "$root/scripts/spice_measures.py" ngspice.log $names >measures.txt; then
        echo "FAIL: $corner: measures missing or unreadable in $work/ngspice.log"
        failed=1
        continue
    fi
    sed "s/^/$corner /" measures.txt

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
        }' measures.txt || failed=1
done

[ "$failed" -eq 0 ] || exit 1
echo "PASS: both values captured with both clock edges at tt_025, ss_125 and ff_125"
