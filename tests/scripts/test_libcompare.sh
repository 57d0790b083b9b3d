#!/usr/bin/env bash
# scripts/libcompare.py on hand-written tables: exact errors, interpolation and one-line failures
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/libcompare
work=build/tests/libcompare
rm -rf "$work"
mkdir -p "$work"
failed=0

. tests/scripts/one_line_failure.sh

# compare NAME OURS THEIRS [CELL]: the fixtures OURS and THEIRS, the table also written to NAME.md
compare() {
    python3 scripts/libcompare.py --ours "$cases/$2.lib" --theirs "$cases/$3.lib" \
        --cell "${4:-toy_dff_1}" --table "$work/$1.md"
}

# expect_rows NAME OURS THEIRS ROW...: exit 0, each ROW printed as a whole line, and NAME.md the same as the output
expect_rows() {
    local name=$1 ours=$2 theirs=$3 row status
    shift 3
    compare "$name" "$ours" "$theirs" >"$work/$name.out" 2>&1
    status=$?
    if [ $status -ne 0 ]; then
        echo "FAILED  $name: exit $status, expected 0"
        sed 's/^/    /' "$work/$name.out"
        failed=1
        return
    fi
    for row in "$@"; do
        if ! grep -qxF -- "$row" "$work/$name.out"; then
            echo "FAILED  $name: no line \"$row\""
            sed 's/^/    /' "$work/$name.out"
            failed=1
            return
        fi
    done
    if ! cmp -s "$work/$name.out" "$work/$name.md"; then
        echo "FAILED  $name: $work/$name.md differs from the printed table"
        failed=1
        return
    fi
    echo "ok      $name"
}

# identical files
expect_rows identical theirs theirs \
    "| Q | CLK | rising_edge | cell_rise | 6 | 0.00 | +0.00 | (0.01, 0) |" \
    "| Q | CLK | rising_edge | cell_fall | 6 | 0.00 | +0.00 | (0.01, 0) |" \
    "| Q | CLK | rising_edge | rise_transition | 6 | 0.00 | +0.00 | (0.01, 0) |" \
    "| Q | CLK | rising_edge | fall_transition | 6 | 0.00 | +0.00 | (0.01, 0) |" \
    "| all | | | delay | 12 | 0.00 | +0.00 | Q CLK rising_edge cell_rise (0.01, 0) |" \
    "| all | | | slew | 12 | 0.00 | +0.00 | Q CLK rising_edge rise_transition (0.01, 0) |"

# Known offsets, row by row over (0.01, 0), (0.01, 0.01), (0.01, 0.02), (0.1, 0), (0.1, 0.01), (0.1, 0.02).
# cell_rise -10 +2 0 +1 0 +4: abs sorted 0 0 1 2 4 10, median (1 + 2) / 2 = 1.5, worst -10 at the first point
# cell_fall +3 0 0 +1 0 -5: abs sorted 0 0 0 1 3 5, median (0 + 1) / 2 = 0.5, worst -5 at the last point
# rise_transition +20 -5 +3 +10 0 +1: abs sorted 0 1 3 5 10 20, median (3 + 5) / 2 = 4, worst +20 at the first point
# fall_transition -2 0 +6 0 0 +10: abs sorted 0 0 0 2 6 10, median (0 + 2) / 2 = 1, worst +10 at the last point
# delay: abs sorted 0 0 0 0 0 1 1 2 3 4 5 10, median (1 + 1) / 2 = 1, worst -10 of cell_rise
# slew: abs sorted 0 0 0 0 1 2 3 5 6 10 10 20, median (2 + 3) / 2 = 2.5, worst +20 of rise_transition
expect_rows offsets offsets theirs \
    "| Q | CLK | rising_edge | cell_rise | 6 | 1.50 | -10.00 | (0.01, 0) |" \
    "| Q | CLK | rising_edge | cell_fall | 6 | 0.50 | -5.00 | (0.1, 0.02) |" \
    "| Q | CLK | rising_edge | rise_transition | 6 | 4.00 | +20.00 | (0.01, 0) |" \
    "| Q | CLK | rising_edge | fall_transition | 6 | 1.00 | +10.00 | (0.1, 0.02) |" \
    "| all | | | delay | 12 | 1.00 | -10.00 | Q CLK rising_edge cell_rise (0.01, 0) |" \
    "| all | | | slew | 12 | 2.50 | +20.00 | Q CLK rising_edge rise_transition (0.01, 0) |"

# Interpolation at (0.0325, 0.016), load share (0.016 - 0.01) / (0.02 - 0.01) = 0.6, slew share (0.0325 - 0.01) / (0.1 - 0.01) = 0.25.
# at 0.01: 0.200 + 0.6 x (0.300 - 0.200) = 0.260, at 0.1: 0.270 + 0.6 x (0.390 - 0.270) = 0.342
# theirs: 0.260 + 0.25 x (0.342 - 0.260) = 0.2805, error (0.30855 - 0.2805) / 0.2805 = +10 %
# The other three points are 0 %: 0.100 on both indices, 0.260 as above, 0.100 + 0.25 x (0.150 - 0.100) = 0.1125.
expect_rows interpolated interpolated theirs \
    "| Q | CLK | rising_edge | cell_rise | 4 | 0.00 | +10.00 | (0.0325, 0.016) |" \
    "| all | | | delay | 4 | 0.00 | +10.00 | Q CLK rising_edge cell_rise (0.0325, 0.016) |" \
    "| all | | | slew | 0 | no points | no points | |"

# points just past the index of theirs
expect outside_load "theirs.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: load 0.021 lies outside index_2 (0 to 0.02)" \
    compare outside_load outside_load theirs
if [ -e "$work/outside_load.md" ]; then
    echo "FAILED  outside_load: a failed comparison wrote $work/outside_load.md"
    failed=1
fi
expect outside_slew "input transition 0.009 lies outside index_1 (0.01 to 0.1)" \
    compare outside_slew outside_slew theirs

# missing arcs, tables, pins and cells
expect missing_arc "theirs.lib: cell toy_dff_1, pin Q, arc CLK falling_edge, cell_rise: 0 such arcs, expected one" \
    compare missing_arc missing_arc theirs
expect missing_pin "theirs.lib: cell toy_dff_1, pin QN, arc CLK rising_edge, cell_rise: 0 pins QN, expected one" \
    compare missing_pin missing_pin theirs
expect missing_table "missing_table.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, fall_transition: 0 tables, expected one" \
    compare missing_table theirs missing_table
expect duplicate_arc "duplicate_arc.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: 2 such arcs, expected one" \
    compare duplicate_arc theirs duplicate_arc
expect missing_cell_theirs "missing_cell.lib: no cell toy_dff_1" \
    compare missing_cell_theirs theirs missing_cell
expect missing_cell_ours "missing_cell.lib: no cell toy_dff_1" \
    compare missing_cell_ours missing_cell theirs
expect no_tables "missing_cell.lib: cell toy_dff_2 has no cell_rise, cell_fall, rise_transition, fall_transition on an output pin" \
    compare no_tables missing_cell missing_cell toy_dff_2
expect missing_file "no_such.lib: cannot read the Liberty" \
    compare missing_file no_such theirs

# garbled files and tables
expect garbled "garbled.lib: unbalanced braces, 1 group(s) not closed at the end of the file" \
    compare garbled garbled theirs
expect garbled_extra "garbled_extra.lib:69: unbalanced braces, this '}' closes no group" \
    compare garbled_extra theirs garbled_extra
expect ragged "ragged.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: row 1 of values is 1 long for 2 loads" \
    compare ragged ragged theirs
expect not_number "not_number.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise values: '0.3x0' is not a number" \
    compare not_number not_number theirs
expect not_finite "not_finite.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: row 1 of values is not finite" \
    compare not_finite not_finite theirs
expect unsorted "unsorted.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: index_2 is empty or not increasing" \
    compare unsorted interpolated unsorted
expect zero "zero.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: the value at (0.01, 0) is 0" \
    compare zero interpolated zero
expect units "units.lib: the units 1ps and 1 pf differ from 1ns and 1 pf" \
    compare units units theirs
expect swapped "swapped.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: template delay_template2x2 has variables" \
    compare swapped swapped theirs
expect no_template "no_template.lib: cell toy_dff_1, pin Q, arc CLK rising_edge, cell_rise: template 'delay_template9x9' is not defined" \
    compare no_template no_template theirs
expect unwritable_table "cannot write the table" \
    python3 scripts/libcompare.py --ours "$cases/theirs.lib" --theirs "$cases/theirs.lib" --cell toy_dff_1 \
    --table "$work/no_such_folder/table.md"

[ "$failed" -eq 0 ] || exit 1
echo "PASS: libcompare gives the hand-worked errors and fails on every bad input"
