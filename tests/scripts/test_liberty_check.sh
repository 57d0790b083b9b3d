#!/usr/bin/env bash
# sky130_fd_sc_hs__dfxtp_1 on the flop bench against its own tt_025C_1v80 Liberty, and the planted second-source faults
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
work=$root/build/tests/liberty_check
cell=sky130_fd_sc_hs__dfxtp_1
platform=${FLOW_HOME:-}/platforms/sky130hs
liberty=$platform/lib/sky130_fd_sc_hs__tt_025C_1v80.lib
lef=$platform/lef/sky130_fd_sc_hs_merged.lef
failed=0

command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; exit 1; }
[ -f "$liberty" ] || { echo "FAIL: no Liberty at $liberty (is FLOW_HOME set?)"; exit 1; }

# the platform flop, extracted from the platform's GDS
make -s reference || { echo "FAIL: the extraction of $cell failed"; exit 1; }
netlist=$root/build/reference/$cell.spice

# check [--reuse]: runs the second-source check with the scripts of the current folder
check() {
    python3 scripts/flopbench.py check --out "$work" --liberty "$liberty" \
        --flop "$cell" "$netlist" "$lef" --largest-setup 250 --smallest-setup 0 "$@"
}

rm -rf "$work"
if check >"$root/build/tests/liberty_check.out" 2>&1; then
    cat "$root/build/tests/liberty_check.out"
else
    cat "$root/build/tests/liberty_check.out"
    echo "FAIL: the bench disagrees with the platform's Liberty"
    exit 1
fi

# Each planted fault, applied to a copy of scripts/, must make the check fail on the same waveforms.
for patch in tests/faults/second_source_*.patch; do
    name=$(basename "$patch" .patch)
    copy=$work/faults/$name
    rm -rf "$copy"
    mkdir -p "$copy"
    cp -r scripts benches "$copy/"
    if ! (cd "$copy" && patch -s -p1 <"$root/$patch"); then
        echo "FAIL: $name does not apply"
        failed=1
        continue
    fi
    output=$(cd "$copy" && check --reuse 2>&1)
    status=$?
    if [ $status -eq 1 ] && grep -q '^FAIL' <<<"$output"; then
        echo "ok: $name is caught: $(grep -m1 '^FAIL' <<<"$output" | tr -s ' ')"
    else
        echo "FAIL: $name is not caught (exit $status)"
        echo "$output" | sed 's/^/    /'
        failed=1
    fi
done

[ "$failed" -eq 0 ] || exit 1
echo "PASS: the platform flop agrees with its Liberty, and every planted fault is caught"
