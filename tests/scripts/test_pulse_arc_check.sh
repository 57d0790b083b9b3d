#!/usr/bin/env bash
# scripts/pulse_arc_check.py: the limits on given ngspice figures, Liberty files that must fail, and stand-ins simulated by ngspice
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
cases=tests/cases/pulse_arcs
work=build/tests/pulse_arc_check
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

# check NAME STATUS PATTERN ARGUMENT...: the check, started by the command in launch, exits with
# STATUS, prints a line matching PATTERN, and ends with its verdict
launch=(python3)
check() {
    local name=$1 expected=$2 pattern=$3 verdict=PASS
    shift 3
    [ "$expected" -eq 0 ] || verdict=FAIL
    "${launch[@]}" "$root/scripts/pulse_arc_check.py" --out "$work/$name" "$@" >"$work/$name.out" 2>&1
    local status=$?
    if [ $status -eq "$expected" ] && grep -Eq -- "$pattern" "$work/$name.out" \
        && tail -n 1 "$work/$name.out" | grep -q "^pulse_arc_check: $verdict"; then
        echo "ok      $name"
        passed=$((passed + 1))
    else
        echo "FAILED  $name: exit $status, expected $expected, a line matching '$pattern' and the verdict $verdict"
        sed 's/^/    /' "$work/$name.out"
        failed=$((failed + 1))
    fi
}

# figures FILE LIB...: the check on ngspice figures read from FILE, with no simulation
figures() {
    local file=$1
    shift
    printf -- "--figures\n%s\n" "$cases/$file.figures"
    printf -- "$cases/%s.lib\n" "$@"
}

run() {
    local name=$1 status=$2 pattern=$3
    shift 3
    local arguments
    mapfile -t arguments < <(figures "$@")
    check "$name" "$status" "$pattern" "${arguments[@]}"
}

# limits: 5 % decides cell_fall at 200 ps, 2 ps decides fall_transition at 20 ps
run exact 0 "^ok    ss_125   negative_unate cell_fall" exact tt_025 ss_125
run fall_inside_high 0 "^ok .* cell_fall .* \+4\.9 %" fall_inside_high tt_025
run fall_past_high 1 "^FAIL  tt_025   negative_unate cell_fall .* \+5\.1 %" fall_past_high tt_025
run fall_inside_low 0 "^ok .* cell_fall .* -4\.9 %" fall_inside_low tt_025
run fall_past_low 1 "^FAIL  tt_025   negative_unate cell_fall .* -5\.1 %" fall_past_low tt_025
run slew_inside_high 0 "^ok .* fall_transition .* \+1\.90 ps" slew_inside_high tt_025
run slew_past_high 1 "^FAIL  tt_025   negative_unate fall_transition .* \+2\.10 ps" slew_past_high tt_025
run slew_inside_low 0 "^ok .* fall_transition .* -1\.90 ps" slew_inside_low tt_025
run slew_past_low 1 "^FAIL  tt_025   negative_unate fall_transition .* -2\.10 ps" slew_past_low tt_025
run rise_inside 0 "^ok .* cell_rise .* \+4\.9 %" rise_inside tt_025
run rise_past 1 "^FAIL  tt_025   positive_unate cell_rise .* \+5\.3 %" rise_past tt_025
run rise_slew_past 1 "^FAIL  tt_025   positive_unate rise_transition .* -2\.50 ps" rise_slew_past tt_025
run one_corner_fails 1 "^pulse_arc_check: FAIL at tt_025," fall_past_high tt_025 ss_125

# Liberty files and figures that must fail
run no_fall_table 1 "negative_unate arc, cell_fall: 0 tables, expected one" exact no_fall_table
run no_fall_table_line 1 "^FAIL  tt_025   negative_unate cell_fall +Liberty +no table  ngspice +200.00 ps$" exact no_fall_table
run no_negative_arc 1 "cell_fall: 0 negative_unate timing groups related to CLK" exact no_negative_arc
run single_arc 1 "positive_unate arc: holds cell_fall and fall_transition" exact single_arc
run no_pulse_clock 1 "pin P: no pulse_clock, expected rise_triggered_high_pulse" exact no_pulse_clock
run off_grid 1 "fall_transition: 0.0121 is not a point of index_2" exact off_grid
run garbled_liberty 1 "garbled.lib: unbalanced braces" exact garbled
run garbled_value 1 "cell_fall values: '0.2O' is not a number" exact garbled_value
run missing_liberty 1 "no_such.lib: cannot read the Liberty" exact no_such
run wrong_voltage 1 "operating_conditions tt_025: 1.7 V and 25 C, but" exact wrong_voltage
run unknown_corner 1 "corner tt_099: 0 entries in" exact unknown_corner
run same_corner_twice 1 "no_pulse_clock.lib gives a corner that another Liberty gave already" exact tt_025 ss_125 no_pulse_clock
run same_file_twice 1 "ss_125.lib: given 2 times" exact tt_025 ss_125 ss_125
run no_figure 1 "^FAIL  tt_025   negative_unate cell_fall +Liberty +200.00 ps  ngspice +no figure$" no_cell_fall tt_025
run no_corner_figures 1 "no figures for ss_125" fall_inside_high tt_025 ss_125
run garbled_figures 1 "garbled.figures:4: expected a corner, a table and a time in ns" garbled tt_025

# simulation: the stand-in of switches against its hand calculation, a P that never ends its
# pulse, and ngspice missing or failing
stand_in=(--netlist "$cases/stand_in.spice" "$cases/stand_in.lib")
check stand_in 0 "^ok    tt_025   negative_unate cell_fall " "${stand_in[@]}"
check stand_in_level 1 "P is 1\.[0-9]+ V at [0-9.]+ ns, not low" --netlist "$cases/stand_in_level.spice" "$cases/stand_in.lib"
check missing_netlist 1 "no netlist at $cases/no_such.spice" --netlist "$cases/no_such.spice" "$cases/stand_in.lib"
mkdir -p "$root/$work/empty" "$root/$work/bin"
launch=(env "PATH=$root/$work/empty" "$(python3 -c 'import sys; print(sys.executable)')")
check missing_ngspice 1 "ngspice is not on PATH" "${stand_in[@]}"
printf '#!/bin/sh\necho "stand-in ngspice that fails"\nexit 1\n' >"$root/$work/bin/ngspice"
chmod +x "$root/$work/bin/ngspice"
launch=(env "PATH=$root/$work/bin:$PATH" python3)
check failing_ngspice 1 "ngspice failed: exit status 1" "${stand_in[@]}"
launch=(env PDK_ROOT= python3)
check no_pdk 1 "PDK_ROOT is not set" "${stand_in[@]}"
launch=(python3)

# The stand-in's figures must also be within 1 ps of the hand calculation, tighter than the check.
if python3 - "$work/stand_in.out" <<'PY'
import re, sys
hand = {"cell_rise": 44.594, "rise_transition": 30.637, "cell_fall": 267.853, "fall_transition": 61.274}
found = {}
for line in open(sys.argv[1]):
    match = re.match(r"ok +tt_025 +\w+ (\w+) +Liberty +[0-9.]+ ps +ngspice +([0-9.]+) ps", line)
    if match:
        found[match.group(1)] = float(match.group(2))
off = {name: found.get(name, float("inf")) - value for name, value in hand.items()}
print(" ".join(f"{name} {value:+.2f} ps" for name, value in off.items()))
sys.exit(any(not abs(value) <= 1.0 for value in off.values()))
PY
then
    echo "ok      stand_in_hand"
    passed=$((passed + 1))
else
    echo "FAILED  stand_in_hand: a simulated figure of the stand-in is more than 1 ps from the hand calculation"
    failed=$((failed + 1))
fi

echo "pulse_arc_check: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
