#!/usr/bin/env bash
# benches/hold.sp on stand-in cells whose least hold is worked out by hand
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/bench_stand_in.sh
deck=benches/hold.sp
cells=$root/tests/cases/hold/stand_in.spice
work=build/tests/hold_bench
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

# At tt_025 the Liberty points give ab_dfxtp_sft_1 a hold of 232.528 ps, and OpenSTA builds
# 194.633 ps for the pair with eight latches and 178.020 ps with one. hold_ps is the greater of
# that and the simulated hold. The stand-ins' least hold is their delay plus 39.03 ps of D's ramp
# (tests/cases/hold/stand_in.spice), less 1 ps for each stage of 100 ohm and 10 fF that lags the
# ramp: delay + 37.03 ps for the flop, whose master follows D through two such stages, and
# delay + 38.03 ps for the pair, whose P falls within 0.02 ps of its CLK copy. The bisection
# finds it to 0.44 ps, and the simulated holds are held to 1.5 ps. A resistor of 2.1 kohm in place of the first
# stage's 100 ohm lags D by 21 ps in one direction only, which shortens the hold of one sense by
# 20 ps, and the figure is the greater sense in both orders.
defaults=(sample_sft=100p pulse_rise=50p pulse_fall=100p r_rise=100 r_fall=100)
run() {
    stand_in "$1" "$deck" "$cells" "$2" "$3" "$4" "${@:5}"
}

# the Liberty's hold is the greater
run liberty_greater hold_ps "232.528 194.633 178.020" 0.001
run liberty_greater_simulated simulated_hold_ps "137.03 138.03 138.03" 1.5

# the simulated hold is the greater, for the flop and then for the pair
run simulated_flop hold_ps "287.03 194.633 178.020" 1.5 sample_sft=250p
run simulated_pair hold_ps "232.528 338.03 338.03" 1.5 pulse_fall=300p

# the greater of two unequal senses, in both orders
run rise_sense_greater hold_ps "287.03 194.633 178.020" 1.5 sample_sft=250p r_fall=2.1k
run fall_sense_greater hold_ps "287.03 194.633 178.020" 1.5 sample_sft=250p r_rise=2.1k

# just either side of the Liberty's hold
run flop_just_below hold_ps "232.528 194.633 178.020" 0.001 sample_sft=192p
run flop_just_above hold_ps "235.03 194.633 178.020" 1.5 sample_sft=198p

# a hold past the late end of the bracket is undecided and prints that end, 600 ps
run undecided hold_ps "600 194.633 178.020" 0.001 sample_sft=700p
expect_line() {
    if grep -q "$2" "$work/$1.log"; then
        echo "ok      $1 says: $2"
        passed=$((passed + 1))
    else
        echo "FAILED  $1 does not say: $2"
        failed=$((failed + 1))
    fi
}
expect_line undecided "hold: the rise search of sft is undecided"
expect_line undecided "hold: the fall search of sft is undecided"

# a missing cell voids the run
sed '/^.subckt ab_pgen_1/,/^.ends/d' "$cells" >"$work/no_pgen.spice"
stand_in missing_cell "$deck" "$root/$work/no_pgen.spice" hold_ps error 0

echo "hold bench: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
