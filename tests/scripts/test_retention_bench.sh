#!/usr/bin/env bash
# benches/retention.sp on stand-in cells whose Q leaves its band at times worked out by hand
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
. tests/scripts/bench_stand_in.sh
deck=benches/retention.sp
cells=$root/tests/cases/retention/stand_in.spice
work=build/tests/retention_bench
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

# The hold starts at 7.5 ns and ends 1 us later, and the next edge begins 2.95 ns after that.
# With amp 0.2, Q leaves the band after tau * ln 2, so leave T asks for tau = T / ln 2.
leave() {
    awk -v seconds="$1" 'BEGIN { printf "%.9g", seconds / log(2) }'
}
defaults=(hold_start=7.5n leak_stop=1.0105u amp_tspc=0.2 amp_latch=0.2 tau_tspc_1h=1 tau_tspc_1l=1
    tau_tspc_0h=1 tau_tspc_0l=1 tau_latch_1=1 tau_latch_0=1 dead_tspc=1 dead_latch=1 nan_at=1)
run() {
    stand_in "$1" "$deck" "$cells" held_us "$2" 0.0005 "${@:3}"
}

# every case holds, and one case of each fixture leaves first
run clean "1 1"
run tspc_1h "0.6 1" tau_tspc_1h="$(leave 0.6e-6)"
run tspc_1l "0.6 1" tau_tspc_1l="$(leave 0.6e-6)"
run tspc_0h "0.6 1" tau_tspc_0h="$(leave 0.6e-6)"
run tspc_0l "0.6 1" tau_tspc_0l="$(leave 0.6e-6)"
run one_1 "1 0.3" tau_latch_1="$(leave 0.3e-6)"
run one_0 "1 0.3" tau_latch_0="$(leave 0.3e-6)"

# the least of unequal cases, in both orders
run least_first "0.6 1" tau_tspc_1h="$(leave 0.6e-6)" tau_tspc_0l="$(leave 0.8e-6)"
run least_last "0.6 1" tau_tspc_1h="$(leave 0.8e-6)" tau_tspc_0l="$(leave 0.6e-6)"
run least_pair_first "1 0.3" tau_latch_1="$(leave 0.3e-6)" tau_latch_0="$(leave 0.7e-6)"
run least_pair_last "1 0.3" tau_latch_1="$(leave 0.7e-6)" tau_latch_0="$(leave 0.3e-6)"

# the band of 10 % of VDD: a Q that settles 9.9 % away holds, one bound for 10.1 % leaves after
# 0.1 us * ln(0.101 / 0.001), which the steps of the run find within 2 ns
run band_inside "1 1" amp_tspc=0.099 tau_tspc_1l=0.1u
stand_in band_past "$deck" "$cells" held_us "0.4615 1" 0.002 amp_tspc=0.101 tau_tspc_1l=0.1u

# the end of the hold: leaving 2 ns before it counts, leaving 2 ns after it before the next edge
# holds for 0 us, and a Q that is still inside when the next edge begins holds
run leaves_before_end "0.998 1" tau_tspc_0l="$(leave 0.998e-6)"
run leaves_after_end "0 1" tau_tspc_0l="$(leave 1.002e-6)"
run leaves_after_edge "1 1" tau_tspc_0l="$(leave 1.02e-6)"

# captures that fail: the next edge, and the capture before the hold
run next_edge_fails "0 1" dead_tspc=0.5u
run next_edge_fails_pair "1 0" dead_latch=0.5u
run first_capture_fails "1 0" dead_latch=2n

# a transient that stops early, a missing cell and a garbled one
run stops_early error nan_at=0.5u
sed '/^.subckt ab_pgen_1/,/^.ends/d' "$cells" >"$work/no_pgen.spice"
stand_in missing_cell "$deck" "$root/$work/no_pgen.spice" held_us error 0
sed 's/^Bp P VGND v = /Bp P VGND v = (/' "$cells" >"$work/garbled.spice"
stand_in garbled_cell "$deck" "$root/$work/garbled.spice" held_us error 0

echo "retention bench: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
