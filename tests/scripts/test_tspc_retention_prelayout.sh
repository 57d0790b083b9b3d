#!/usr/bin/env bash
# ab_dfxtp_tspc_1 holds Q for 1 us with CLK stopped high or low, at ff_125 and ss_125
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/corner_run.sh

corner_tools || exit 1

names="supply_volts"
for stored in 1 0; do
    for clock in high low; do
        for data in same opposite; do
            names="$names qdev_stored${stored}_clk${clock}_d${data} idd_stored${stored}_clk${clock}_d${data}"
        done
    done
done

failed=0
for corner in ff_125 ss_125; do
    work=$root/build/tests/tspc_retention_prelayout/$corner
    corner_run benches/tspc_retention_prelayout.sp "$corner" "$work" $names || { failed=1; continue; }

    # Q within 10 % of VDD in every case
    # The supply currents are printed for the record and have no limit here.
    awk -v corner="$corner" '
        { value[$1] = $3 }
        END {
            vdd = value["supply_volts"]
            failed = 0
            for (name in value) {
                if (name ~ /^qdev_/ && value[name] > 0.1 * vdd) {
                    printf "FAIL: %s: %s is %.3f V, limit %.3f V\n", corner, name, value[name], 0.1 * vdd
                    failed = 1
                }
            }
            exit failed
        }' "$work/measures.txt" || failed=1
done

[ "$failed" -eq 0 ] || exit 1
echo "PASS: Q held in all 8 cases at ff_125 and ss_125"
