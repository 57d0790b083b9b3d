#!/usr/bin/env bash
# scripts/skew_table.py: hand-written run logs, the corners given in both orders, the lines that explain
# a printed 0, and inputs that must fail
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/skew
work=build/tests/skew_table
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

. tests/scripts/expect_exit.sh

CORNERS=(ss_m40 sf_m40_1v60 fs_m40_1v60 ff_m40)

# variant NAME: a copy of the hand-written runs
variant() {
    rm -rf "${work:?}/$1"
    mkdir -p "$work/$1"
    cp -r "$cases/runs" "$work/$1/runs"
}

# table NAME [CONFIG] CORNER...: the table of the variant's runs
table() {
    local name=$1 config=$cases/skew.toml
    shift
    if [ "${1:-}" = --config ]; then
        config=$2
        shift 2
    fi
    python3 scripts/skew_table.py --config "$config" --runs "$work/$name/runs" --out "$work/$name/out" "$@"
}

# edit NAME BENCH CORNER AWK: the run log rewritten by the awk program
edit() {
    local file=$work/$1/runs/$2/$3/run.log
    awk "$4" "$file" >"$file.new" && mv "$file.new" "$file"
}

# has NAME TEXT: the variant's table holds the line
has() {
    if grep -Fqx -- "$2" "$work/$1/out/table.md"; then
        echo "ok      $1: $2"
        passed=$((passed + 1))
    else
        echo "FAILED  $1: no line '$2' in the table"
        sed 's/^/    /' "$work/$1/out/table.md"
        failed=$((failed + 1))
    fi
}

# base, and the same runs with the corners given in the opposite order
variant base
expect_exit base 0 "^skew_table: 4 corners written" table base "${CORNERS[@]}"
variant reversed
expect_exit reversed 0 "" table reversed ff_m40 fs_m40_1v60 sf_m40_1v60 ss_m40
if cmp -s <(tail -n +2 "$work/base/out/table.md") <(tail -n +2 "$work/reversed/out/table.md") \
    && cmp -s "$work/base/out/values.csv" "$work/reversed/out/values.csv"; then
    echo "ok      reversed: the same table"
    passed=$((passed + 1))
else
    echo "FAILED  reversed: the table depends on the order of the corners"
    failed=$((failed + 1))
fi

# the specification's corner first in each group of supply and temperature, 1.60 V before 1.95 V
if awk '/^pair full:/ { on = 1; next } on && /^\| [a-z]/ { print $2 } /^pair one:/ { exit }' "$work/base/out/table.md" \
    | paste -sd' ' | grep -qx "ss_m40 sf_m40_1v60 fs_m40_1v60 ff_m40"; then
    echo "ok      order: ss_m40 sf_m40_1v60 fs_m40_1v60 ff_m40"
    passed=$((passed + 1))
else
    echo "FAILED  order: the corners of pair full are not ss_m40 sf_m40_1v60 fs_m40_1v60 ff_m40"
    failed=$((failed + 1))
fi

# figures of each fixture from their own print position
has base "| ss_m40 | ss | 1.60 | -40 | 1 | 15.9 | n/a | 241.1 |"
has base "| ss_m40 | ss | 1.60 | -40 | 1 | -0.6 | 102.3 | 291.2 |"
has base "| ss_m40 | ss | 1.60 | -40 | 1 | 3.8 | 109.4 | 307.3 |"
has base "| ff_m40 | ff | 1.95 | -40 | 1 | 0.6 | 96.8 | 110.4 |"
has base "| sf_m40_1v60 | sf | 1.60 | -40 | 1 | no capture in the search | 106.0 | 253.7 |"
has base "| fs_m40_1v60 | fs | 1.60 | -40 | 0 | not searched | n/a | 0.0 |"
has base "| fs_m40_1v60 | fs | 1.60 | -40 | 1 | 6.3 | 88.5 | 230.5 |"

# a margin of 0 without a line that explains it is a measured one, with or without delay lost
variant lost_nonzero
edit lost_nonzero margin sf_m40_1v60 '/^margin: no step of the search of full/ { next }
    /^lost_ps = 0$/ && !done { print "lost_ps = 0.01"; done = 1; next } { print }'
expect_exit lost_nonzero 0 "" table lost_nonzero "${CORNERS[@]}"
has lost_nonzero "| sf_m40_1v60 | sf | 1.60 | -40 | 1 | 0.0 | 106.0 | 253.7 |"

variant measured_zero
edit measured_zero margin sf_m40_1v60 '/^margin: no step of the search of full/ { next } { print }'
expect_exit measured_zero 0 "" table measured_zero "${CORNERS[@]}"
has measured_zero "| sf_m40_1v60 | sf | 1.60 | -40 | 1 | 0.0 | 106.0 | 253.7 |"
has measured_zero "| sf_m40_1v60 | sf | 1.60 | -40 | 1 | no capture in the search | 107.6 | 277.7 |"

# a fixture that captures with no pulse at half supply has no width to take a margin of
variant no_pulse
for bench in capture margin; do
    edit no_pulse $bench ff_m40 '/^width_ps = 124.32$/ { print "width: no pulse of one reached half supply, so 0 is printed"; print "width_ps = 0"; next }
        /^margin_pct = 4.41763$/ { print "margin_pct = 0"; next } /^lost_ps = 5.492$/ { print "lost_ps = 0"; next } { print }'
done
expect_exit no_pulse 0 "" table no_pulse "${CORNERS[@]}"
has no_pulse "| ff_m40 | ff | 1.95 | -40 | 1 | no pulse width | 104.9 | 0.0 |"
has no_pulse "| ff_m40 | ff | 1.95 | -40 | 1 | 0.6 | 96.8 | 110.4 |"

# runs that must fail
variant no_log
rm "$work/no_log/runs/margin/fs_m40_1v60/run.log"
expect_exit no_log 1 "margin/fs_m40_1v60/run.log: no run log" table no_log "${CORNERS[@]}"

variant dropped_figure
edit dropped_figure margin ss_m40 '/^margin_pct = 3.84079$/ { next } { print }'
expect_exit dropped_figure 1 "ss_m40/run.log: printed .* lost_ps lost_ps, expected" table dropped_figure "${CORNERS[@]}"

variant extra_figure
edit extra_figure capture ss_m40 '{ print } /^peak_pct = 109.36$/ { print "peak_pct = 99" }'
expect_exit extra_figure 1 "capture/ss_m40/run.log: printed .*peak_pct peak_pct peak_pct, expected" table extra_figure "${CORNERS[@]}"

variant no_figures
edit no_figures capture ff_m40 '!/ = /'
expect_exit no_figures 1 "capture/ff_m40/run.log: printed no figures, expected captured" table no_figures "${CORNERS[@]}"

variant garbled_number
edit garbled_number margin ff_m40 '/^width_ps = 110.4$/ { print "width_ps = 110.4.2"; next } { print }'
expect_exit garbled_number 1 "margin/ff_m40/run.log:[0-9]+: width_ps: '110.4.2' is not a number" table garbled_number "${CORNERS[@]}"

variant nan_figure
edit nan_figure margin ss_m40 '/^margin_pct = 15.8704$/ { print "margin_pct = nan"; next } { print }'
expect_exit nan_figure 1 "margin_pct: 'nan' is not a number" table nan_figure "${CORNERS[@]}"

variant error_line
edit error_line capture sf_m40_1v60 '{ print } NR == 2 { print "Error: measure  pulse_fall_full  (WHEN) : out of interval" }'
expect_exit error_line 1 "capture/sf_m40_1v60/run.log:3: ngspice error" table error_line "${CORNERS[@]}"

variant half_capture
for bench in capture margin; do
    edit half_capture $bench ff_m40 '/^captured = / && !done { print "captured = 0.5"; done = 1; next } { print }'
done
expect_exit half_capture 1 "captured of ab_dfxtp_sft_1 is 0.5, not 0 or 1" table half_capture "${CORNERS[@]}"

variant disagree
edit disagree capture ss_m40 '/^captured = 1$/ && ++seen == 3 { print "captured = 0"; next } { print }'
expect_exit disagree 1 "corner ss_m40: capture and margin disagree on the capture of pair one" table disagree "${CORNERS[@]}"

# explanatory lines that are missing, misplaced, garbled or at odds with their figures
variant width_without_line
edit width_without_line capture fs_m40_1v60 '!/^width: / { print }'
expect_exit width_without_line 1 "capture/fs_m40_1v60/run.log: width of ab_dfxtp_sft_1 is 0 without the line on no pulse" \
    table width_without_line "${CORNERS[@]}"

variant line_with_width
edit line_with_width margin ff_m40 '/^width_ps = 110.4$/ { print "width: no pulse of full reached half supply, so 0 is printed" } { print }'
expect_exit line_with_width 1 "margin/ff_m40/run.log: width of pair full is 110.4 with the line on no pulse" \
    table line_with_width "${CORNERS[@]}"

variant missed_without_line
edit missed_without_line margin fs_m40_1v60 '!/^margin: sft missed/ { print }'
expect_exit missed_without_line 1 "captured of ab_dfxtp_sft_1 is 0 without the line on no search" \
    table missed_without_line "${CORNERS[@]}"

variant captured_with_line
edit captured_with_line margin ss_m40 '/^margin_pct = 3.84079$/ { print "margin: one missed the capture without the switch, so no search ran and 0 is printed" } { print }'
expect_exit captured_with_line 1 "captured of pair one is 1 with the line on no search" \
    table captured_with_line "${CORNERS[@]}"

variant no_capture_with_margin
edit no_capture_with_margin margin sf_m40_1v60 '/^lost_ps = 0$/ && !done { print "lost_ps = 0.01"; done = 1; next } { print }'
expect_exit no_capture_with_margin 1 "pair full has no margin by its line but prints 0 % and 0.01 ps" \
    table no_capture_with_margin "${CORNERS[@]}"

variant misplaced_line
edit misplaced_line margin sf_m40_1v60 '/^margin: no step of the search of full/ { sub(/ full /, " one ") } { print }'
expect_exit misplaced_line 1 "sf_m40_1v60/run.log:[0-9]+: the line on pair one stands before margin_pct of pair full" \
    table misplaced_line "${CORNERS[@]}"

variant line_in_capture
edit line_in_capture capture fs_m40_1v60 '/^width: / { print "margin: sft missed the capture without the switch, so no search ran and 0 is printed"; next } { print }'
expect_exit line_in_capture 1 "the line on ab_dfxtp_sft_1 stands before width_ps of ab_dfxtp_sft_1" \
    table line_in_capture "${CORNERS[@]}"

variant garbled_line
edit garbled_line margin sf_m40_1v60 '/^margin: no step of the search of one/ { print "margin: no step of the search of one captured"; next } { print }'
expect_exit garbled_line 1 "margin/sf_m40_1v60/run.log:[0-9]+: cannot read 'margin: no step of the search of one captured'" \
    table garbled_line "${CORNERS[@]}"

variant unknown_fixture
edit unknown_fixture margin sf_m40_1v60 '/^margin: no step of the search of one/ { sub(/ one /, " tspc ") } { print }'
expect_exit unknown_fixture 1 "unknown fixture tspc" table unknown_fixture "${CORNERS[@]}"

variant two_lines
edit two_lines margin fs_m40_1v60 '/^margin: sft missed/ { print } { print }'
expect_exit two_lines 1 "margin/fs_m40_1v60/run.log:[0-9]+: two explanatory lines before one figure" \
    table two_lines "${CORNERS[@]}"

variant line_at_end
edit line_at_end margin ss_m40 '{ print } END { print "margin: one missed the capture without the switch, so no search ran and 0 is printed" }'
expect_exit line_at_end 1 "margin/ss_m40/run.log:[0-9]+: no figure after the explanatory line" \
    table line_at_end "${CORNERS[@]}"

variant unknown_corner
expect_exit unknown_corner 1 "corner fs_125_1v95: not in $cases/skew.toml or its includes" table unknown_corner ss_m40 fs_125_1v95
variant unknown_process
expect_exit unknown_process 1 "corner other_m40: unknown process nokit" table unknown_process ss_m40 other_m40
variant twice
expect_exit twice 1 "a corner is given more than once" table twice ss_m40 sf_m40_1v60 ss_m40
variant no_config
expect_exit no_config 1 "no_such.toml: cannot read the configuration" table no_config --config "$cases/no_such.toml" ss_m40
variant garbled_config
expect_exit garbled_config 1 "garbled.toml: " table garbled_config --config "$cases/garbled.toml" ss_m40

echo "skew_table: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
