#!/usr/bin/env bash
# scripts/rise_grid.py: the limits on given ngspice figures, inputs that must fail, and stand-ins simulated by ngspice
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
cases=tests/cases/rise_grid
work=build/tests/rise_grid
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

# check NAME STATUS PATTERN ARGUMENT...: the check, started by the command in launch, exits with
# STATUS, prints a line matching PATTERN, and ends with the verdict that STATUS stands for
launch=(python3)
check() {
    local name=$1 expected=$2 pattern=$3
    shift 3
    local verdicts=("PASS" "FAIL" "cannot run")
    "${launch[@]}" "$root/scripts/rise_grid.py" --out "$work/$name" "$@" >"$work/$name.out" 2>&1
    local status=$?
    if [ $status -eq "$expected" ] && grep -Eq -- "$pattern" "$work/$name.out" \
        && tail -n 1 "$work/$name.out" | grep -q "^rise_grid: ${verdicts[$expected]}"; then
        echo "ok      $name"
        passed=$((passed + 1))
    else
        echo "FAILED  $name: exit $status, expected $expected, a line matching '$pattern' and the verdict ${verdicts[$expected]}"
        sed 's/^/    /' "$work/$name.out"
        failed=$((failed + 1))
    fi
}

# run NAME STATUS PATTERN FIGURES [LIB...]: the latch of limits.lib, or the Liberty files given, on ngspice
# figures read from FIGURES, with no simulation
run() {
    local name=$1 status=$2 pattern=$3 figures=$4
    shift 4
    local libraries=("$@")
    [ ${#libraries[@]} -gt 0 ] || libraries=(limits.lib)
    check "$name" "$status" "$pattern" --corner tt_025 --cell ab_grid_latch --netlist "$cases/stand_in.spice" \
        --figures "$cases/$figures.figures" "${libraries[@]/#/$cases/}"
}

# limits: 5 % decides cell_rise at 210 ps, 2 ps decides rise_transition at 20 ps
run exact 0 "^allowance_used_pct = 0\.00$" exact
run rise_inside_high 0 "^ok    ab_grid_latch D-Q cell_rise +0\.05850 ns 0\.02090 pF .* \+4\.90 %$" rise_inside_high
run rise_past_high 1 "^FAIL  ab_grid_latch D-Q cell_rise +0\.05850 ns 0\.02090 pF .* \+5\.10 %$" rise_past_high
run rise_inside_low 0 "^ok    ab_grid_latch D-Q cell_rise .* -4\.90 %$" rise_inside_low
run rise_past_low 1 "^FAIL  ab_grid_latch D-Q cell_rise .* -5\.10 %$" rise_past_low
run slew_inside_high 0 "^ok    ab_grid_latch GATE-Q rise_transition +0\.01000 ns 0\.00000 pF .* \+1\.90 ps" slew_inside_high
run slew_past_high 1 "^FAIL  ab_grid_latch GATE-Q rise_transition +0\.01000 ns 0\.00000 pF .* \+2\.10 ps" slew_past_high
run slew_inside_low 0 "^ok    ab_grid_latch GATE-Q rise_transition .* -1\.90 ps" slew_inside_low
run slew_past_low 1 "^FAIL  ab_grid_latch GATE-Q rise_transition .* -2\.10 ps" slew_past_low
run past_figure 1 "^allowance_used_pct = 102\.00$" rise_past_high

# the worst point of a table, and of the whole check, whichever comes first
run worst_first 0 "^\* ab_grid_latch GATE-Q cell_rise, worst at 0\.01000 ns and 0\.00000 pF$" worst_first
run worst_first_figure 0 "the worst is ab_grid_latch GATE-Q cell_rise at 0\.01000 ns and 0\.00000 pF, 90\.0 % " worst_first
run worst_last 0 "^\* ab_grid_latch GATE-Q cell_rise, worst at 0\.05850 ns and 0\.02090 pF$" worst_last
run worst_last_figure 0 "the worst is ab_grid_latch GATE-Q cell_rise at 0\.05850 ns and 0\.02090 pF, 90\.0 % " worst_last

# Liberty files and figures that must fail
run missing_liberty 2 "no_such.lib: cannot read the Liberty" exact no_such.lib
run garbled_liberty 2 "garbled.lib: unbalanced braces" exact garbled.lib
run no_rise_transition 2 "arc from D: 0 rise_transition tables, expected one" exact no_rise_transition.lib
run other_grid 2 "arc from GATE: rise_transition has another grid than cell_rise" exact other_grid.lib
run no_storage 2 "cell ab_grid_latch: no single ff or latch group" exact no_storage.lib
run foreign_arc 2 "arc from SET_B: a latch arc from SET_B is not one this check drives" exact foreign_arc.lib
run wrong_voltage 2 "operating_conditions tt_025: 1.7 V and 25 C, but" exact wrong_voltage.lib
run two_of_one_corner 2 "corner tt_025: 2 of the Liberty files given are of it, expected one" exact limits.lib limits_again.lib
check no_corner 2 "corner ss_125: 0 of the Liberty files given are of it" --corner ss_125 --cell ab_grid_latch \
    --netlist "$cases/stand_in.spice" --figures "$cases/exact.figures" "$cases/limits.lib"
check unknown_cell 2 "no cell ab_no_such" --corner tt_025 --cell ab_no_such \
    --netlist "$cases/stand_in.spice" --figures "$cases/exact.figures" "$cases/limits.lib"
run missing_point 2 "no figure for every point of ab_grid_latch GATE-Q rise_transition" missing_point
run zero_figure 2 "GATE-Q cell_rise at 0\.01000 ns and 0\.00000 pF: ngspice gives 0\.00 ps" zero
run garbled_figures 2 "garbled.figures:18: expected a cell, a pin, a table, a transition, a load and a figure" garbled
run missing_figures 2 "no_such.figures: cannot read the figures" no_such

# simulation: the stand-ins against their hand calculation, twice their time constant, a Q that
# never rises, and a missing or failing ngspice, netlist, kit or start-up file
stand_in=(--corner tt_025 --cell ab_grid_latch --cell ab_grid_flop --header "$cases/header.spice" "$cases/stand_in.lib")
check stand_in 0 "^ok    ab_grid_flop CLK-Q rise_transition +0\.05850 ns 0\.02090 pF " --netlist "$cases/stand_in.spice" "${stand_in[@]}"
check stand_in_slow 1 "^FAIL  ab_grid_flop CLK-Q cell_rise +0\.05850 ns 0\.02090 pF  Liberty +28\.35 ps  ngspice +49\.[0-9]+ ps" \
    --netlist "$cases/stand_in_slow.spice" "${stand_in[@]}"
check stand_in_stuck 2 "ab_grid_latch D-Q at 0\.01 ns and 0 pF: Q goes from 0\.000 V to 0\.000 V, not from low to high" \
    --netlist "$cases/stand_in_stuck.spice" "${stand_in[@]}"
check missing_netlist 2 "no netlist at $cases/no_such.spice" --netlist "$cases/no_such.spice" "${stand_in[@]}"
check missing_subckt 2 "header\.spice has no \.subckt ab_grid_latch" --netlist "$cases/header.spice" "${stand_in[@]}"
check missing_header 2 "no header at $cases/no_such.spice" --netlist "$cases/stand_in.spice" --corner tt_025 \
    --cell ab_grid_latch --header "$cases/no_such.spice" "$cases/stand_in.lib"
mkdir -p "$root/$work/empty" "$root/$work/bin" "$root/$work/kit"
launch=(env "PATH=$root/$work/empty" "$(python3 -c 'import sys; print(sys.executable)')")
check missing_ngspice 2 "ngspice is not on PATH" --netlist "$cases/stand_in.spice" "${stand_in[@]}"
printf '#!/bin/sh\necho "stand-in ngspice that fails"\nexit 1\n' >"$root/$work/bin/ngspice"
chmod +x "$root/$work/bin/ngspice"
launch=(env "PATH=$root/$work/bin:$PATH" python3)
check failing_ngspice 2 "ngspice failed: exit status 1" --netlist "$cases/stand_in.spice" "${stand_in[@]}"
launch=(env PDK_ROOT= python3)
check no_pdk 2 "PDK_ROOT is not set" --netlist "$cases/stand_in.spice" "${stand_in[@]}"
launch=(env "PDK_ROOT=$root/$work/kit" python3)
check no_startup 2 "no ngspice start-up file at $root/$work/kit/sky130A/libs.tech/ngspice/spinit" \
    --netlist "$cases/stand_in.spice" "${stand_in[@]}"
mkdir -p "$root/$work/kit/sky130A/libs.tech/ngspice"
printf '* comments only\n\n' >"$root/$work/kit/sky130A/libs.tech/ngspice/spinit"
check empty_startup 2 "spinit: no ngspice command in the start-up file" --netlist "$cases/stand_in.spice" "${stand_in[@]}"
printf 'set ngbehavior=hsa\nnosuchcommand\n' >"$root/$work/kit/sky130A/libs.tech/ngspice/spinit"
check refused_startup 2 "ngspice failed: .*nosuchcommand: no such command" --netlist "$cases/stand_in.spice" "${stand_in[@]}"
launch=(python3)

# Every deck must start ngspice with the kit's start-up commands.
if cmp -s <(grep -v '^set num_threads=1$' "$work/stand_in/tt_025/ab_grid_latch_D/.spiceinit") \
    "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit"; then
    echo "ok      startup_commands"
    passed=$((passed + 1))
else
    echo "FAILED  startup_commands: the deck's .spiceinit is not the kit's spinit and one thread"
    failed=$((failed + 1))
fi

# The stand-ins' figures must also be within 0.2 ps of the hand calculation, tighter than the check.
if python3 - "$work/stand_in.out" <<'PY'
import re, sys
hand = {("cell_rise", "0.01000", "0.00000"): 8.05864, ("cell_rise", "0.01000", "0.02090"): 21.7919,
        ("cell_rise", "0.05850", "0.00000"): 9.97183, ("cell_rise", "0.05850", "0.02090"): 28.3513,
        ("rise_transition", "0.01000", "0.00000"): 16.1151, ("rise_transition", "0.01000", "0.02090"): 42.8833,
        ("rise_transition", "0.05850", "0.00000"): 59.0517, ("rise_transition", "0.05850", "0.02090"): 67.7577}
off = []
for line in open(sys.argv[1]):
    match = re.match(r"ok +(\S+ \S+) (\w+) +([0-9.]+) ns ([0-9.]+) pF +Liberty +[0-9.]+ ps +ngspice +([0-9.]+) ps", line)
    if match:
        off.append((match.group(1), match.group(2), float(match.group(5)) - hand[match.group(2, 3, 4)]))
print(" ".join(f"{arc} {table} {value:+.2f} ps" for arc, table, value in off))
sys.exit(len(off) != 24 or any(not abs(value) <= 0.2 for _, _, value in off))
PY
then
    echo "ok      stand_in_hand"
    passed=$((passed + 1))
else
    echo "FAILED  stand_in_hand: a simulated figure of the stand-ins is more than 0.2 ps from the hand calculation"
    failed=$((failed + 1))
fi

echo "rise_grid: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
