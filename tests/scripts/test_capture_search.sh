#!/usr/bin/env bash
# benches/capture_search.inc through capture.sp and margin.sp on stand-in cells worked out by hand
set -u
cd "$(dirname "$0")/../.."
root=$(pwd)
cases=tests/cases/capture_search
work=build/tests/capture_search
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

. tests/scripts/expect_exit.sh

command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; exit 1; }

# Working, at tt_025 (1.80 V, 25 C), times after the CLK edge's 50 % point
#
# CLK and D ramp rail to rail in slew_sharp / 0.6 = 58.55 / 0.6 = 97.5833 ps. The stand-in pulse
# crosses VDD/2 where CLK is at 70 %, (0.7 - 0.5) * 97.5833 = 19.5167 ps after the edge, and falls
# through VDD/2 where the chain output does, chain (+ load_delay * load) after the edge, so
#     width = chain - 19.5167 ps.
# D rises at the Liberty setup time, which is negative here, and reaches VDD half a ramp
# (48.7917 ps) after its 50 % point:
#     sft  95.7467 + 48.7917 = 144.5384 ps   (sft_setup_rise_sharp -95.7467 ps)
#     full 183.7850 + 48.7917 = 232.5767 ps  (full_setup_rise_sharp -183.785 ps)
#     one  167.6420 + 48.7917 = 216.4337 ps  (one_setup_rise_sharp -167.642 ps)
# A stored 1 shows 0.9002 VDD on Q, so Q is above 0.9 VDD only when the latch closed with D within
# 0.022 % of VDD, that is 0.02 ps before D's corner or later. D's corner is a break point of its
# source, so the simulator has a time point there. The 0 of edge 3 binds less: D reaches 0 V
# 139.07, 132.64 and 109.28 ps after edge 3. Capture therefore fails when the chain output falls
# before D reaches VDD, and
#     lost = chain - D's corner,   margin = 100 * lost / width.
# The bisection halves the bracket from -period/8 = -375 ps to chain + 10 ps eleven times, so its
# resolution is (chain + 385 ps) / 2048, and lost is held to one resolution either way. The
# fixtures' switch closes at the first time point after its control passes 1.0 V, which is not the
# same instant at edges 2 and 3, and the bench takes the earlier fall, so lost can also come out a
# few tenths of a picosecond above the working. Widths are held to 0.1 ps, because Gear's method
# integrates the chain node's start, a parabola while CLK ramps, about 0.04 ps out.
#
# base: sft chain 300 ps, pgen chain 250 ps, no load delay
#     sft  width 280.4833  lost 155.4616  margin 55.4263 %  resolution 0.3345 ps
#     full width 230.4833  lost  17.4233  margin  7.5595 %  resolution 0.3101 ps
#     one  width 230.4833  lost  33.5663  margin 14.5635 %  resolution 0.3101 ps
# full_ahead: sft chain 160 ps, pgen chain 250 ps, load_delay 2 ps/fF, so full's chain falls
# 2 * (8 * 1 fF + full_wire 7.38048 fF) = 30.7610 ps later and one's 2 ps later
#     sft  width 140.4833  lost  15.4616  margin 11.0060 %  resolution 0.2661 ps
#     full width 261.2443  lost  48.1843  margin 18.4442 %  resolution 0.3251 ps
#     one  width 232.4833  lost  35.5663  margin 15.2984 %  resolution 0.3110 ps
# The margin's allowance is 100 * resolution / width.

# Liberty points the working takes
liberty=benches/liberty_points.sp
for point in "slew_sharp 5.855000e-11" "sft_setup_rise_sharp -9.574670e-11" \
    "full_setup_rise_sharp -1.837850e-10" "one_setup_rise_sharp -1.676420e-10" \
    "full_wire 7.380480e-15"; do
    set -- $point
    if grep -q "^\.param $1 = {lib_corner == 1 ? $2 :" "$liberty"; then
        echo "ok      working: $1 at tt_025 is $2"
        passed=$((passed + 1))
    else
        echo "FAILED  working: $1 at tt_025 is no longer $2 in $liberty; work the cases out again"
        failed=$((failed + 1))
    fi
done

# variant NAME [PARAMETER=VALUE...]: the base parameters with some replaced
variant() {
    local name=$1 assignment
    shift
    cp "$cases/base.param" "$work/$name.param"
    for assignment in "$@"; do
        if ! grep -q "^\.param ${assignment%%=*} = " "$work/$name.param"; then
            echo "FAILED  $name: no parameter ${assignment%%=*} in the base"
            failed=$((failed + 1))
            continue
        fi
        sed -i "s/^\.param ${assignment%%=*} = .*/.param ${assignment%%=*} = ${assignment#*=}/" "$work/$name.param"
    done
}

# simulate NAME BENCH [SUPPLY TEMP]: the bench behind a corner header and the stand-ins (NAME.spice
# in the work folder if there is one), in NAME.log. Gear's method keeps the stand-in latches from
# ringing.
simulate() {
    local name=$1 bench=$2 supply=${3:-1.8} temp=${4:-25} cells=$root/$cases/cells.spice
    [ -e "$work/$name.spice" ] && cells=$root/$work/$name.spice
    {
        echo "* $bench on the stand-ins of $name"
        echo ".temp $temp"
        echo ".param vdd=$supply"
        echo ".options method=gear"
        echo ".include $root/$work/$name.param"
        echo ".include $cells"
        tail -n +2 "benches/$bench.sp" | sed "s|\$ROOT|$root|g"
    } >"$work/$name.sp"
    (cd "$work" && OMP_NUM_THREADS=1 ngspice -b "$name.sp" >"$name.log" 2>&1)
}

# simulate_shown: simulate, with the log on the output
simulate_shown() {
    simulate "$@"
    local status=$?
    cat "$work/$1.log"
    return $status
}

# run NAME BENCH: simulates, and passes when ngspice exits with 0 and prints no error
run() {
    simulate "$1" "$2"
    local status=$?
    if [ $status -eq 0 ] && ! grep -q "^Error" "$work/$1.log"; then
        echo "ok      $1: $2 ran"
        passed=$((passed + 1))
    else
        echo "FAILED  $1: $2 exited with $status or printed an error, log in $work/$1.log"
        grep "^Error" "$work/$1.log" | head -n 5 | sed 's/^/    /'
        failed=$((failed + 1))
    fi
}

# expect_figures NAME FIGURE "VALUE..." "ALLOWANCE...": the figure's lines, in print order
expect_figures() {
    local name=$1 figure=$2 values=$3 allowances=$4 got
    got=$(awk -v figure="$figure" '
        $1 == figure && $2 == "=" && NF == 3 { printf "%s%s", sep, $3; sep = " " }' "$work/$name.log")
    if awk -v got="$got" -v values="$values" -v allowances="$allowances" 'BEGIN {
            count = split(got, g, " ")
            if (count != split(values, v, " ")) exit 1
            split(allowances, a, " ")
            for (i = 1; i <= count; i++) {
                if (g[i] !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) exit 1
                difference = g[i] - v[i]
                if (difference > a[i] || -difference > a[i]) exit 1
            }
        }'; then
        echo "ok      $name: $figure ${got:-(none)}"
        passed=$((passed + 1))
    else
        echo "FAILED  $name: $figure is ($got), expected ($values) within ($allowances)"
        failed=$((failed + 1))
    fi
}

# expect_no_figures NAME: no line of the log reads as a figure
expect_no_figures() {
    local lines
    lines=$(grep -cE '^[A-Za-z_][A-Za-z0-9_]* *= *-?[0-9.]+([eE][-+]?[0-9]+)?$' "$work/$1.log")
    if [ "$lines" -eq 0 ]; then
        echo "ok      $1: no figure printed"
        passed=$((passed + 1))
    else
        echo "FAILED  $1: $lines figure lines printed"
        grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *-?[0-9.]+' "$work/$1.log" | head -n 5 | sed 's/^/    /'
        failed=$((failed + 1))
    fi
}

# capture at the Liberty setup time
variant base
run base capture
expect_figures base captured "1 1 1" "0 0 0"
expect_figures base width_ps "280.4833 230.4833 230.4833" "0.1 0.1 0.1"
expect_figures base peak_pct "100 100" "0.1 0.1"
expect_figures base margin_pct "" ""
expect_figures base lost_ps "" ""

# Q against 0.9 VDD before edge 3, sft and the pairs each way
variant sft_high_below sft_q_high=0.8998
run sft_high_below capture
expect_figures sft_high_below captured "0 1 1" "0 0 0"
variant latch_high_below latch_q_high=0.8998
run latch_high_below capture
expect_figures latch_high_below captured "1 0 0" "0 0 0"

# Q against 0.1 VDD before edge 2 and at the end (q_low), and at the end alone (q_end_low)
variant sft_low_below sft_q_low=0.0998
run sft_low_below capture
expect_figures sft_low_below captured "1 1 1" "0 0 0"
variant sft_low_above sft_q_low=0.1002
run sft_low_above capture
expect_figures sft_low_above captured "0 1 1" "0 0 0"
variant latch_low_above latch_q_low=0.1002
run latch_low_above capture
expect_figures latch_low_above captured "1 0 0" "0 0 0"
variant sft_end_below sft_q_end_low=0.0998
run sft_end_below capture
expect_figures sft_end_below captured "1 1 1" "0 0 0"
variant sft_end_above sft_q_end_low=0.1002
run sft_end_above capture
expect_figures sft_end_above captured "0 1 1" "0 0 0"
variant latch_end_above latch_q_end_low=0.1002
run latch_end_above capture
expect_figures latch_end_above captured "1 0 0" "0 0 0"

# the pairs apart: a chain of 225 ps closes one after its D's corner (216.43 ps) and full before
# its own (232.58 ps); with 2 ps/fF the chains fall at 210 + 30.76 = 240.76 and 210 + 2 = 212 ps
variant one_captures pgen_chain=225p
run one_captures capture
expect_figures one_captures captured "1 0 1" "0 0 0"
variant full_captures pgen_chain=210p pgen_load_delay=2e3
run full_captures capture
expect_figures full_captures captured "1 1 0" "0 0 0"

# margins, each fixture's own, in both orders
variant base_margin
run base_margin margin
expect_figures base_margin captured "1 1 1" "0 0 0"
expect_figures base_margin width_ps "280.4833 230.4833 230.4833" "0.1 0.1 0.1"
expect_figures base_margin lost_ps "155.4616 17.4233 33.5663" "0.3345 0.3101 0.3101"
expect_figures base_margin margin_pct "55.4263 7.5595 14.5635" "0.1192 0.1345 0.1345"
variant full_ahead sft_chain=160p pgen_load_delay=2e3
run full_ahead margin
expect_figures full_ahead captured "1 1 1" "0 0 0"
expect_figures full_ahead width_ps "140.4833 261.2443 232.4833" "0.1 0.1 0.1"
expect_figures full_ahead lost_ps "15.4616 48.1843 35.5663" "0.2661 0.3251 0.3110"
expect_figures full_ahead margin_pct "11.0060 18.4442 15.2984" "0.1894 0.1244 0.1338"

# a generator whose pulse peaks at 45 % of VDD: no capture and no error; its width and margin
# print as 0, each with a line that says why
variant no_pulse pgen_swing=0.45
run no_pulse margin
expect_exit no_pulse_notes 0 "^width: no pulse of one reached half supply, so 0 is printed" cat "$work/no_pulse.log"
expect_exit no_pulse_search 0 "^margin: full missed the capture without the switch, so no search ran" cat "$work/no_pulse.log"
expect_exit no_pulse_sft_quiet 1 "" grep -E "^(width|margin): .*sft" "$work/no_pulse.log"
expect_figures no_pulse captured "1 0 0" "0 0 0"
expect_figures no_pulse width_ps "280.4833 0 0" "0.1 0 0"
expect_figures no_pulse peak_pct "45 45" "0.1 0.1"
expect_figures no_pulse margin_pct "55.4263 0 0" "0.1192 0 0"
expect_figures no_pulse lost_ps "155.4616 0 0" "0.3345 0 0"

# a pulse that crosses VDD/2 before CLK does (where CLK is at 30 %), as a slow CLK edge can make
# it: the width is 300 + 19.5167 ps and the margin 155.4616 / 319.5167 = 48.6553 %
variant pulse_leads sft_clock_threshold=0.3
run pulse_leads margin
expect_figures pulse_leads captured "1 1 1" "0 0 0"
expect_figures pulse_leads width_ps "319.5167 230.4833 230.4833" "0.1 0.1 0.1"
expect_figures pulse_leads margin_pct "48.6553 7.5595 14.5635" "0.1047 0.1345 0.1345"

# a chain of 140 ps closes the latch before D's corner (144.54 ps), so edge 2 stores about
# 0.9002 * (140 - 46.9550) / 97.5833 = 0.86 VDD and capture fails, wherever the pulse rises
variant short_chain sft_chain=140p
run short_chain capture
expect_figures short_chain captured "0 1 1" "0 0 0"
variant short_chain_leads sft_chain=140p sft_clock_threshold=0.3
run short_chain_leads capture
expect_figures short_chain_leads captured "0 1 1" "0 0 0"

# a chain output that never falls while CLK is high, and a flop without the net clkbd, which then
# floats: ngspice prints an error, which voids the run, although the block goes on to print figures
variant dead_chain pgen_chain=2n
simulate dead_chain margin
expect_exit dead_chain_error 0 "^Error: measure +chain_two_full +when\(WHEN\) : out of interval" cat "$work/dead_chain.log"
variant no_clkbd
sed 's/clkbd/clock_delayed/g' "$cases/cells.spice" >"$work/no_clkbd.spice"
simulate no_clkbd margin
expect_exit no_clkbd_error 0 "^Error: Transient op failed" cat "$work/no_clkbd.log"

# supply and temperature of no Liberty corner: the deck stops before any figure
variant off_corner
for corner in "1.7 25" "1.8 125" "1.95 25"; do
    set -- $corner
    name=off_corner_${1/./v}_${2}c
    cp "$work/off_corner.param" "$work/$name.param"
    expect_exit "$name" 1 "liberty points: no Liberty at $1 V and $2 C" simulate_shown "$name" margin "$1" "$2"
    expect_no_figures "$name"
done

echo "capture_search: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
