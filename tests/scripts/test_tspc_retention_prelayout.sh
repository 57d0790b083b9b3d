#!/usr/bin/env bash
# ab_dfxtp_tspc_1 holds Q for 1 us with CLK stopped high or low, at ff_125 and ss_125
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)

command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT is not set"; exit 1; }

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
    rm -rf "$work"
    mkdir -p "$work"
    cd "$work"

    # simulation
    if ! ABLAT_CORNER=$root/benches/corners/$corner.spice OMP_NUM_THREADS=1 \
            ngspice -b "$root/benches/tspc_retention_prelayout.sp" >ngspice.log 2>&1; then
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
        }' measures.txt || failed=1
done

[ "$failed" -eq 0 ] || exit 1
echo "PASS: Q held in all 8 cases at ff_125 and ss_125"
