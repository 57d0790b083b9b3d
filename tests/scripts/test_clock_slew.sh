#!/usr/bin/env bash
# scripts/clock_slew.py: the judge on hand-written figures, each case a few figures away from the base, and a run without ngspice
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/clock_slew
work=build/tests/clock_slew
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0
python=$(python3 -c 'import sys; print(sys.executable)')

. tests/scripts/expect_exit.sh

# variant NAME: a copy of the base case, which passes everywhere
variant() {
    rm -rf "${work:?}/$1"
    cp -r "$cases/base" "$work/$1"
}

# edit NAME CORNER FILE FIGURE [TEXT]: the figure's line becomes TEXT, or is dropped without TEXT
edit() {
    local file=$work/$1/$2/$3.txt
    if ! grep -q "^$4 = " "$file"; then
        echo "FAILED  $1: no $4 in $file to edit"
        failed=$((failed + 1))
        return
    fi
    if [ $# -ge 5 ]; then
        awk -v figure="$4" -v text="$5" '$1 == figure { print text; next } { print }' "$file" >"$file.new"
    else
        awk -v figure="$4" '$1 != figure' "$file" >"$file.new"
    fi
    mv "$file.new" "$file"
}

# set_figure NAME CORNER FILE FIGURE VALUE
set_figure() {
    edit "$1" "$2" "$3" "$4" "$4 = $5"
}

# judge NAME: the judge on the variant's figures at tt_025 and ff_125 and three CLK transitions
judge() {
    "$python" scripts/clock_slew.py judge --figures "$work/$1" --out "$work/$1/out" \
        --corner tt_025 ff_125 --slew 0.01 0.05855 0.29634
}

# expect_limit NAME CELL PIN VALUE: the max_transition written for the pin, "none" for a pin without one
expect_limit() {
    local got
    got=$("$python" -c 'import sys, tomllib
table = tomllib.load(open(sys.argv[1], "rb")).get(sys.argv[2], {})
print(table.get(sys.argv[3], "none"))' "$work/$1/out/max_transition.toml" "$2" "$3" 2>&1)
    if [ "$got" = "$4" ]; then
        echo "ok      $1: $2 $3 = $4"
        passed=$((passed + 1))
    else
        echo "FAILED  $1: $2 $3 is $got, expected $4"
        failed=$((failed + 1))
    fi
}

# expect_no_outputs NAME: an undecided judge leaves no max_transition and no report
expect_no_outputs() {
    if [ -e "$work/$1/out/max_transition.toml" ] || [ -e "$work/$1/out/report.md" ]; then
        echo "FAILED  $1: wrote outputs although the figures were refused"
        failed=$((failed + 1))
    else
        echo "ok      $1: no outputs"
        passed=$((passed + 1))
    fi
}

# base case
variant base
expect_exit base 0 "ab_dlxtp_p_1 GATE = 0.05855 ns: .* rise after edge 1 at tt_025 .* 55.0 ps" judge base
expect_limit base ab_dfxtp_tspc_1 CLK 0.29634
expect_limit base ab_dfxtp_sft_1 CLK 0.29634
expect_limit base ab_pgen_1 CLK 0.29634
expect_limit base ab_dlxtp_p_1 GATE 0.05855

# pulse peak, 90 % of 1.95 V is 1.755 V
variant peak_below
set_figure peak_below ff_125 sweep pair_s59_peak3 1.7549
expect_exit peak_below 0 "ab_pgen_1 CLK = 0.01 ns: 0.05855 ns fails at ff_125 \(P peaks at 89.99 % of VDD after edge 3\)" judge peak_below
expect_limit peak_below ab_pgen_1 CLK 0.01
variant peak_above
set_figure peak_above ff_125 sweep pair_s59_peak3 1.7551
expect_exit peak_above 0 "" judge peak_above
expect_limit peak_above ab_pgen_1 CLK 0.29634

# glitch, 10 % of 1.8 V is 0.18 V; 0.29634 ns still passes, so the limit ends below the first failure
variant glitch_past
set_figure glitch_past tt_025 sweep tspc_s59_glitch0 0.1801
expect_exit glitch_past 0 "0.05855 ns fails at tt_025 \(Q moves 10.01 % of VDD while D and Q are 0\)" judge glitch_past
expect_limit glitch_past ab_dfxtp_tspc_1 CLK 0.01
variant glitch_within
set_figure glitch_within tt_025 sweep tspc_s59_glitch0 0.1799
expect_exit glitch_within 0 "" judge glitch_within
expect_limit glitch_within ab_dfxtp_tspc_1 CLK 0.29634

# Q against its rail, 10 % of 1.95 V is 0.195 V
variant q1_outside
set_figure q1_outside ff_125 sweep sft_s296_q1 1.7549
expect_exit q1_outside 0 "0.29634 ns fails at ff_125 \(Q 89.99 % of VDD after the capture of a 1\)" judge q1_outside
expect_limit q1_outside ab_dfxtp_sft_1 CLK 0.05855
variant q1_inside
set_figure q1_inside ff_125 sweep sft_s296_q1 1.7551
expect_exit q1_inside 0 "" judge q1_inside
expect_limit q1_inside ab_dfxtp_sft_1 CLK 0.29634
variant q0_outside
set_figure q0_outside tt_025 sweep pair_s59_q0 0.1801
expect_exit q0_outside 0 "0.05855 ns fails at tt_025 \(Q 10.01 % of VDD after the capture of a 0\)" judge q0_outside
expect_limit q0_outside ab_pgen_1 CLK 0.01

# least over corners, in both orders
variant tt_first
set_figure tt_first tt_025 sweep tspc_s59_glitch1 0.2
set_figure tt_first ff_125 sweep tspc_s296_glitch1 0.3
expect_exit tt_first 0 "ab_dfxtp_tspc_1 CLK = 0.01 ns: 0.05855 ns fails at tt_025 \(" judge tt_first
expect_limit tt_first ab_dfxtp_tspc_1 CLK 0.01
variant ff_first
set_figure ff_first tt_025 sweep tspc_s296_glitch1 0.2
set_figure ff_first ff_125 sweep tspc_s59_glitch1 0.3
expect_exit ff_first 0 "ab_dfxtp_tspc_1 CLK = 0.01 ns: 0.05855 ns fails at ff_125 \(" judge ff_first
expect_limit ff_first ab_dfxtp_tspc_1 CLK 0.01
variant both_fail
set_figure both_fail tt_025 sweep tspc_s296_glitch1 0.2
set_figure both_fail ff_125 sweep tspc_s296_glitch1 0.3
expect_exit both_fail 0 "0.29634 ns fails at tt_025 \(.*\) and ff_125 \(" judge both_fail
expect_limit both_fail ab_dfxtp_tspc_1 CLK 0.05855

# no passing point is an error, never a value
variant no_pass
set_figure no_pass tt_025 sweep sft_s10_q1 0.0
expect_exit no_pass 1 "error: ab_dfxtp_sft_1 CLK: no CLK transition of the index passes, 0.01 ns fails at tt_025" judge no_pass
expect_limit no_pass ab_dfxtp_sft_1 CLK none
expect_limit no_pass ab_dfxtp_tspc_1 CLK 0.29634
variant no_pass_pgen
set_figure no_pass_pgen ff_125 sweep pair_s10_peak1 1.7
expect_exit no_pass_pgen 1 "error: ab_dlxtp_p_1 GATE: ab_pgen_1 CLK has no max_transition" judge no_pass_pgen
expect_limit no_pass_pgen ab_pgen_1 CLK none
expect_limit no_pass_pgen ab_dlxtp_p_1 GATE none

# measures that may fail and those that may not
variant no_pulse
set_figure no_pulse ff_125 sweep pair_s59_width3 failed
expect_exit no_pulse 0 "0.05855 ns fails at ff_125 \(P does not pass 50 % both ways after edge 3\)" judge no_pulse
expect_limit no_pulse ab_pgen_1 CLK 0.01
variant failed_capture
set_figure failed_capture tt_025 sweep tspc_s10_q1 failed
expect_exit failed_capture 1 "sweep.txt:2: the measure tspc_s10_q1 failed" judge failed_capture
expect_no_outputs failed_capture

# missing and garbled figures
variant missing
edit missing tt_025 sweep pair_s59_fall3
expect_exit missing 1 "tt_025/sweep.txt: missing figure pair_s59_fall3$" judge missing
expect_no_outputs missing
variant garbled
edit garbled tt_025 sweep tspc_s10_q1 "tspc_s10_q1 = 1.8 V"
expect_exit garbled 1 "sweep.txt:2: garbled line: tspc_s10_q1 = 1.8 V" judge garbled
expect_no_outputs garbled
variant unknown
echo "tspc_s17_q1 = 1.8" >>"$work/unknown/tt_025/sweep.txt"
expect_exit unknown 1 "tspc_s17_q1 is not a figure of this bench" judge unknown
variant twice
echo "tspc_s10_q1 = 1.8" >>"$work/twice/ff_125/sweep.txt"
expect_exit twice 1 "tspc_s10_q1 given twice" judge twice
variant no_latch_file
rm "$work/no_latch_file/ff_125/latch.txt"
expect_exit no_latch_file 1 "ff_125/latch.txt: no figure file" judge no_latch_file
variant wrong_supply
set_figure wrong_supply tt_025 sweep supply 1.6
expect_exit wrong_supply 1 "supply 1.6 V, but tt_025 has 1.8 V" judge wrong_supply

# GATE: the index point at or above the slowest P edge
variant gate_at_point
set_figure gate_at_point tt_025 sweep pair_s10_rise1 5.855e-11
set_figure gate_at_point tt_025 latch latch_gate_rise 5.855e-11
set_figure gate_at_point tt_025 latch latch_gate_fall 5.855e-11
expect_exit gate_at_point 0 "" judge gate_at_point
expect_limit gate_at_point ab_dlxtp_p_1 GATE 0.05855
variant gate_above_point
set_figure gate_above_point tt_025 sweep pair_s10_rise1 5.856e-11
set_figure gate_above_point tt_025 latch latch_gate_rise 5.856e-11
set_figure gate_above_point tt_025 latch latch_gate_fall 5.856e-11
expect_exit gate_above_point 0 "ab_dlxtp_p_1 GATE = 0.08782 ns" judge gate_above_point
expect_limit gate_above_point ab_dlxtp_p_1 GATE 0.08782
# a corner whose own slowest P edge is too slow for its least width
variant gate_too_slow
set_figure gate_too_slow ff_125 sweep pair_s10_rise1 7e-11
expect_exit gate_too_slow 0 "not run: ab_dlxtp_p_1 GATE at ff_125: a GATE pulse of 0.07 ns cannot be 107.0 ps wide at 50 %, because each of its ramps takes 116.7 ps" judge gate_too_slow
expect_limit gate_too_slow ab_dlxtp_p_1 GATE 0.08782
variant gate_ff_fall
set_figure gate_ff_fall ff_125 sweep pair_s10_fall3 5.6e-11
set_figure gate_ff_fall ff_125 latch latch_gate_rise 5.6e-11
set_figure gate_ff_fall ff_125 latch latch_gate_fall 5.6e-11
expect_exit gate_ff_fall 0 "GATE = 0.05855 ns: .* fall after edge 3 at ff_125 .* 56.0 ps" judge gate_ff_fall
variant gate_beyond_index
set_figure gate_beyond_index tt_025 sweep pair_s10_rise1 1.6e-9
expect_exit gate_beyond_index 1 "error: ab_dlxtp_p_1 GATE: the slowest P edge, 1600.0 ps, is beyond the index" judge gate_beyond_index
expect_limit gate_beyond_index ab_dlxtp_p_1 GATE none

# only the pair's points within ab_pgen_1's limit give the GATE pulse
variant gate_within_limit
set_figure gate_within_limit ff_125 sweep pair_s296_rise1 9e-11
expect_exit gate_within_limit 0 "not run: ab_dlxtp_p_1 GATE at ff_125: a GATE pulse of 0.09 ns cannot be 107.0 ps wide" judge gate_within_limit
expect_limit gate_within_limit ab_dlxtp_p_1 GATE 0.13172
variant gate_beyond_limit
set_figure gate_beyond_limit ff_125 sweep pair_s59_peak3 1.7549
set_figure gate_beyond_limit ff_125 sweep pair_s296_rise1 9e-11
set_figure gate_beyond_limit tt_025 sweep pair_s296_width1 1.5e-10
expect_exit gate_beyond_limit 0 "GATE = 0.05855 ns" judge gate_beyond_limit
expect_limit gate_beyond_limit ab_dlxtp_p_1 GATE 0.05855

# the least width at a corner, in both orders
variant width_elsewhere
set_figure width_elsewhere tt_025 sweep pair_s59_width3 1.59e-10
set_figure width_elsewhere tt_025 latch latch_gate_width 1.59e-10
expect_exit width_elsewhere 0 "" judge width_elsewhere
variant width_mismatch
set_figure width_mismatch tt_025 sweep pair_s59_width3 1.59e-10
expect_exit width_mismatch 1 "latch_gate_width is 160.00 ps, but the pulse asked for 159.00 ps" judge width_mismatch
expect_no_outputs width_mismatch

# the GATE source of the latch deck against the pulse asked for, 0.1 ps either way
variant stimulus_within
set_figure stimulus_within ff_125 latch latch_gate_fall 4.5091e-11
expect_exit stimulus_within 0 "" judge stimulus_within
variant stimulus_past
set_figure stimulus_past ff_125 latch latch_gate_fall 4.5111e-11
expect_exit stimulus_past 1 "latch_gate_fall is 45.11 ps, but the pulse asked for 45.00 ps" judge stimulus_past

# the latch alone
variant latch_miss
set_figure latch_miss tt_025 latch latch_q0 0.1801
expect_exit latch_miss 1 "miss: ab_dlxtp_p_1 GATE at tt_025: Q 10.01 % of VDD after the capture of a 0" judge latch_miss
expect_limit latch_miss ab_dlxtp_p_1 GATE 0.05855
variant latch_inside
set_figure latch_inside tt_025 latch latch_q1 1.6201
expect_exit latch_inside 0 "" judge latch_inside

# the deck's P load held to the Liberty
check_loads() {
    "$python" -c 'import sys
sys.path.insert(0, "scripts")
import clock_slew
try:
    clock_slew.check_loads(clock_slew.read_deck(clock_slew.SWEEP_DECK), sys.argv[1])
except clock_slew.BenchError as error:
    print(error)
    sys.exit(1)
print("the deck agrees with", sys.argv[1])' "$1"
}
expect_exit liberty_committed 0 "agrees" check_loads lib/ablat__tt_025C_1v80.lib
expect_exit liberty_good 0 "agrees" check_loads "$cases/liberty/good.lib"
expect_exit liberty_gate_cap 1 "gate_cap is 1.68994f, but .*gate_cap.lib gives 1.7 fF" check_loads "$cases/liberty/gate_cap.lib"
expect_exit liberty_max_cap 1 "p_max_cap is 20.9f, but .*max_cap.lib gives 25.08 fF" check_loads "$cases/liberty/max_cap.lib"
expect_exit liberty_no_pin 1 "cell ab_pgen_1, pin P: not found" check_loads "$cases/liberty/no_pin.lib"
expect_exit liberty_no_capacitance 1 "cell ab_dlxtp_p_1, pin GATE: no capacitance" check_loads "$cases/liberty/no_capacitance.lib"
expect_exit liberty_truncated 1 "cell ab_pgen_1: unbalanced braces" check_loads "$cases/liberty/truncated.lib"
expect_exit liberty_missing 1 "cannot read the Liberty" check_loads "$cases/liberty/no_such.lib"

# measures read from an ngspice log, a failed measure as "failed"
read_log() {
    "$python" -c 'import sys
sys.path.insert(0, "scripts")
import clock_slew
try:
    values = clock_slew.read_log(sys.argv[1])
except clock_slew.BenchError as error:
    print(error)
    sys.exit(1)
print(" ".join(f"{name}={value}" for name, value in values.items()))' "$1"
}
expect_exit log_good 0 "^w2=None r2=None w1=1.1e-09 r1=5.05e-09 r3=9.05e-09 pk=1.0 w3=-2.9e-09$" read_log "$cases/logs/good.txt"
expect_exit log_error 1 "ngspice_error.txt:9: ngspice: Error: unknown subckt" read_log "$cases/logs/ngspice_error.txt"
expect_exit log_no_measures 1 "no_measures.txt: ngspice printed no measures" read_log "$cases/logs/no_measures.txt"
expect_exit log_unparsed 1 "unparsed.txt:35: unparsed line among the measures: r3 .* volts" read_log "$cases/logs/unparsed.txt"
expect_exit log_twice 1 "twice.txt:35: r1 given twice" read_log "$cases/logs/twice.txt"
expect_exit log_missing 1 "no_such.txt: cannot read the log" read_log "$cases/logs/no_such.txt"

# corners, index and tools
expect_exit unknown_corner 1 "corner nokit_025: not in signoff/ablat.limits.toml" \
    "$python" scripts/clock_slew.py judge --figures "$cases/base" --out "$work/unknown_corner" --corner nokit_025
expect_exit off_index 1 "0.02 ns is not a point of the index" \
    "$python" scripts/clock_slew.py judge --figures "$cases/base" --out "$work/off_index" --corner tt_025 --slew 0.02
mkdir -p "$work/empty_path"
expect_exit no_ngspice 1 "ngspice is not on PATH" \
    env PATH="$work/empty_path" "$python" scripts/clock_slew.py run --out "$work/no_ngspice_run"

echo "clock_slew: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
