#!/usr/bin/env bash
# ab_dfxtp_sft_1 captures 1, 0 and 1 at tt_025 and ss_125 before layout
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/corner_run.sh

corner_tools || exit 1

names="supply_volts q_after_rise1 q_after_rise2 q_after_rise3 tcq_rise1 tcq_fall2 tcq_rise3"
names="$names pulse_width pulse_peak clk_to_pc_rise clk_to_pc_fall"

failed=0
for corner in tt_025 ss_125; do
    work=$root/build/tests/sft_prelayout/$corner
    corner_run benches/sft_capture_prelayout.sp "$corner" "$work" $names || { failed=1; continue; }
    bash tests/scripts/sft_capture_judge.sh "$work/measures.txt" "$corner" || failed=1
done

[ "$failed" -eq 0 ] || exit 1
echo "PASS: 1, 0 and 1 captured with a full pulse at tt_025 and ss_125"
