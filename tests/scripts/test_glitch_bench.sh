#!/usr/bin/env bash
# benches/glitch.sp on stand-in cells whose Q moves off its rail by set shares of VDD
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/bench_stand_in.sh
deck=benches/glitch.sp
cells=$root/tests/cases/glitch/stand_in.spice
work=build/tests/glitch_bench
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

defaults=(low_tspc=0 high_tspc=0 apart_tspc=0 dead_tspc=1 low_sft=0 high_sft=0 apart_sft=0 dead_sft=1
    low_latch=0 high_latch=0 apart_latch=0 dead_latch=1 low_odd=0 high_odd=0 nan_at=1)
run() {
    stand_in "$1" "$deck" "$cells" glitch_pct "$2" 0.01 "${@:3}"
}

# one latch of the eight made another stand-in, whose figures differ from the other seven
odd_latch() {
    sed "/^Xlatch_full$1 /s/ab_dlxtp_p_1\$/ab_dlxtp_p_1_odd/" "$deck" >"$work/odd_$1.sp"
    if ! grep -q "ab_dlxtp_p_1_odd" "$work/odd_$1.sp"; then
        echo "FAILED  odd_latch_$1: no Xlatch_full$1 in $deck"
        failed=$((failed + 1))
    fi
}

# each fixture in its place, with Q at 0 and at 1
run clean "0 0 0"
run order "5 3 7" low_tspc=0.05 high_sft=0.03 low_latch=0.07
run low_and_high "4 6 2" low_tspc=0.04 high_sft=0.06 high_latch=0.02

# the greater of unequal excursions, in both orders
run greater_high "0 0 6" low_latch=0.04 high_latch=0.06
run greater_low "0 0 6" low_latch=0.06 high_latch=0.04
odd_latch 0
odd_latch 7
stand_in greater_first_latch "$work/odd_0.sp" "$cells" glitch_pct "0 0 8" 0.01 low_odd=0.08 low_latch=0.02
stand_in greater_last_latch "$work/odd_7.sp" "$cells" glitch_pct "0 0 8" 0.01 low_odd=0.08 low_latch=0.02
stand_in lesser_first_latch "$work/odd_0.sp" "$cells" glitch_pct "0 0 2" 0.01 high_odd=0.01 high_latch=0.02

# either side of the row's 10 %
run below_limit "9.8 0 0" high_tspc=0.098
run past_limit "10.2 0 0" high_tspc=0.102

# Q apart from D before a capture is left out, and a capture that fails counts the whole swing
run apart "1 1 1" apart_tspc=0.5 apart_sft=0.5 apart_latch=0.5 high_tspc=0.01 low_sft=0.01 high_latch=0.01
run no_capture "100 100 100" dead_tspc=38n dead_sft=12n dead_latch=20n

# a transient that stops early, a missing cell and a garbled one
run stops_early error nan_at=30n
sed '/^.subckt ab_dfxtp_sft_1/,/^.ends/d' "$cells" >"$work/no_sft.spice"
stand_in missing_cell "$deck" "$root/$work/no_sft.spice" glitch_pct error 0
sed 's/^Bp P VGND v = /Bp P VGND v = (/' "$cells" >"$work/garbled.spice"
stand_in garbled_cell "$deck" "$root/$work/garbled.spice" glitch_pct error 0

echo "glitch bench: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
