#!/usr/bin/env bash
# tests/scripts/sft_capture_judge.sh on measures just inside and just outside its limits
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/sft_capture
work=build/tests/sft_capture_judge
rm -rf "$work"
mkdir -p "$work"
failed=0

. tests/scripts/one_line_failure.sh

if bash tests/scripts/sft_capture_judge.sh "$cases/good.txt" case >"$work/good.out" 2>&1; then
    echo "ok      good"
else
    echo "FAILED  good: the judge refused measures inside its limits"
    sed 's/^/    /' "$work/good.out"
    failed=1
fi
expect q_off_rail "edge 2 should capture 0, Q is 0.181 V" bash tests/scripts/sft_capture_judge.sh "$cases/q_off_rail.txt" case
expect peak_low "pulse peak at pc is 1.619 V" bash tests/scripts/sft_capture_judge.sh "$cases/peak_low.txt" case
expect missing "no q_after_rise2 in" bash tests/scripts/sft_capture_judge.sh "$cases/missing.txt" case
expect garbled "q_after_rise2 is not a number" bash tests/scripts/sft_capture_judge.sh "$cases/garbled.txt" case

[ "$failed" -eq 0 ] || exit 1
echo "PASS: the capture judge accepts the limits and rejects a step past them"
