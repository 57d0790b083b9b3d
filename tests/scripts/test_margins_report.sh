#!/usr/bin/env bash
# scripts/margins_report.py: margins and misses of hand-written values and logs, each case a few values away from the base, and inputs that must fail
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/margins
work=build/tests/margins_report
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0
run="2026-12-20 6d8bfc9 signoff run signoff/ablat.toml"

. tests/scripts/expect_exit.sh

# variant NAME: a copy of the base run, whose values and logs pass everywhere
variant() {
    cp -r "$cases/spec" "$work/$1"
}

# set_values NAME ROW CORNER VALUE...: the row's values at the corner become VALUE..., where the first one stood
set_values() {
    local file=$work/$1/values.csv row=$2 corner=$3
    shift 3
    if ! grep -q "^$row,$corner," "$file"; then
        echo "FAILED  $1: no $row at $corner to edit"
        failed=$((failed + 1))
        return
    fi
    awk -v row="$row" -v corner="$corner" -v values="$*" 'BEGIN { FS = OFS = "," }
        $1 == row && $2 == corner {
            if (!done) { count = split(values, list, " "); for (i = 1; i <= count; i++) { $3 = list[i]; print } }
            done = 1
            next
        }
        { print }' "$file" >"$file.new"
    mv "$file.new" "$file"
}

# set_line NAME NUMBER TEXT: line NUMBER of the values becomes TEXT
set_line() {
    awk -v number="$2" -v text="$3" 'NR == number { print text; next } { print }' "$work/$1/values.csv" >"$work/$1/values.csv.new"
    mv "$work/$1/values.csv.new" "$work/$1/values.csv"
}

# set_printed NAME BENCH.FIGURE CORNER VALUE...: the log's lines of the figure become VALUE..., where the first one stood
set_printed() {
    local figure=${2#*.} corner=$3
    local file=$work/$1/${2%%.*}/$corner/run.log
    shift 3
    if ! grep -q "^$figure = " "$file"; then
        echo "FAILED  $(dirname "$file"): no $figure to edit"
        failed=$((failed + 1))
        return
    fi
    awk -v figure="$figure" -v values="$*" '
        $1 == figure && $2 == "=" {
            if (!done) { count = split(values, list, " "); for (i = 1; i <= count; i++) print figure " = " list[i] }
            done = 1
            next
        }
        { print }' "$file" >"$file.new"
    mv "$file.new" "$file"
}

# set_printed_line NAME BENCH.FIGURE CORNER COUNT TEXT: the figure's line number COUNT in the log becomes TEXT
set_printed_line() {
    local file=$work/$1/${2%%.*}/$3/run.log
    awk -v figure="${2#*.}" -v count="$4" -v text="$5" '
        $1 == figure && $2 == "=" && ++seen == count { print text; next }
        { print }' "$file" >"$file.new"
    mv "$file.new" "$file"
}

# rows_of BENCH.FIGURE: the rows of the case's limits that judge the figure
rows_of() {
    awk -v figure="$1" '/^\[\[/ { spec = ($0 == "[[spec]]") }
        spec && /^name = / { name = $3; gsub(/"/, "", name) }
        spec && $0 == "figure = \"" figure "\"" { print name }' "$cases/limits.toml"
}

# set_cells NAME BENCH.FIGURE CORNER VALUE...: the bench prints VALUE... for its cells, and the values of every
# row of the figure that has values at the corner become their distinct values, as signoff writes them
set_cells() {
    local name=$1 figure=$2 corner=$3 row distinct
    shift 3
    set_printed "$name" "$figure" "$corner" "$@"
    distinct=$(printf '%s\n' "$@" | awk '!seen[$0 + 0]++' | tr '\n' ' ')
    for row in $(rows_of "$figure"); do
        if grep -q "^$row,$corner," "$work/$name/values.csv"; then
            set_values "$name" "$row" "$corner" $distinct
        fi
    done
}

# report NAME [ARGUMENT...]: the report of the variant's values against the case's limits and pending list
report() {
    local name=$1
    shift
    python3 scripts/margins_report.py --run "$run" --values "$work/$name/values.csv" --limits "$cases/limits.toml" \
        --pending "$cases/pending" --out "$work/$name.md" "$@"
}

# has NAME LINE: the report holds exactly this line
has() {
    if grep -Fxq -- "$2" "$work/$1.md" 2>/dev/null; then
        echo "ok      $1: $2"
        passed=$((passed + 1))
    else
        echo "FAILED  $1: no line '$2' in $work/$1.md"
        failed=$((failed + 1))
    fi
}

# lacks NAME TEXT: no line of the report holds TEXT
lacks() {
    if [ -f "$work/$1.md" ] && ! grep -Fq -- "$2" "$work/$1.md"; then
        echo "ok      $1: without '$2'"
        passed=$((passed + 1))
    else
        echo "FAILED  $1: '$2' in $work/$1.md, or no report"
        failed=$((failed + 1))
    fi
}

# fails NAME TEXT COMMAND...: COMMAND exits with 1, prints one line that holds TEXT, and writes no report
fails() {
    local name=$1 text=$2
    shift 2
    "$@" >"$work/$name.out" 2>&1
    local status=$? lines
    lines=$(wc -l <"$work/$name.out")
    if [ $status -eq 1 ] && [ "$lines" -eq 1 ] && grep -Fq -- "$text" "$work/$name.out" && [ ! -e "$work/$name.md" ]; then
        echo "ok      $name"
        passed=$((passed + 1))
    else
        echo "FAILED  $name: exit $status, $lines lines, expected exit 1, one line with \"$text\" and no report"
        sed 's/^/    /' "$work/$name.out"
        failed=$((failed + 1))
    fi
}

# base case
variant base
expect_exit base 0 "^margins_report: 74 lines, 0 misses" report base
has base "These margins are taken from the values of \`signoff run signoff/ablat.toml\`, run on 2026-12-20 at commit 6d8bfc9."
has base "| margin | pair full | tt_025 | 11 % | at least 10 % | 1 % |"
has base "| peak | pair one | ff_m40 | 103 % of VDD | at least 90 % of VDD | 13 % of VDD |"
has base "| hold | pair full | ff_m40 | 110 ps | at most 120 ps | 10 ps |"
has base "| retention | pair one | ss_125 | 2.5 us | at least 1 us | 1.5 us |"
has base "| glitch | ab_dfxtp_sft_1 | ff_m40 | 7 % of VDD | at most 10 % of VDD | 3 % of VDD |"
has base "| slew_capture | ab_dfxtp_tspc_1 | ff_m40 | 1 | at least 1 | 0 |"
has base "No row misses its limit."
has base "The 2 rows of the survey study (survey_*) are left out, because the survey bench is not written yet."
lacks base "| survey_"
lacks base "| hold | ab_dfxtp_sft_1 | tt_025 "
lacks base "| retention | pair one | ff_m40 "

# a min just inside, at and just past
variant min_inside
set_cells min_inside margin.margin_pct tt_025 12.5 10.001 13
expect_exit min_inside 0 "0 misses" report min_inside
has min_inside "| margin | pair full | tt_025 | 10.001 % | at least 10 % | 0.001 % |"
variant min_at
set_cells min_at margin.margin_pct tt_025 12.5 10 13
expect_exit min_at 0 "0 misses" report min_at
variant min_past
set_cells min_past margin.margin_pct tt_025 12.5 9.999 13
expect_exit min_past 0 "1 misses" report min_past
has min_past "| margin | pair full | tt_025 | 9.999 % | at least 10 % | -0.001 % |"
has min_past "- margin, at least 10 %: pair full at tt_025 9.999 % (pending as ablat:spec:margin)"

# a max just inside, at and just past
variant max_inside
set_cells max_inside hold.hold_ps ff_m40 119.999 110 105
expect_exit max_inside 0 "0 misses" report max_inside
has max_inside "| hold | ab_dfxtp_sft_1 | ff_m40 | 119.999 ps | at most 120 ps | 0.001 ps |"
variant max_at
set_cells max_at hold.hold_ps ff_m40 120 110 105
expect_exit max_at 0 "0 misses" report max_at
variant max_past
set_cells max_past hold.hold_ps ff_m40 120.001 110 105
expect_exit max_past 0 "1 misses" report max_past
has max_past "| hold | ab_dfxtp_sft_1 | ff_m40 | 120.001 ps | at most 120 ps | -0.001 ps |"
has max_past "- hold, at most 120 ps: ab_dfxtp_sft_1 at ff_m40 120.001 ps (pending as ablat:spec:hold)"

# pending rows: a pattern covers, another configuration's row does not
variant glitch_past
set_cells glitch_past glitch.glitch_pct ss_125 3 4 10.001
expect_exit glitch_past 0 "1 misses" report glitch_past
has glitch_past "- glitch, at most 10 % of VDD: pair full at ss_125 10.001 % of VDD (not on the pending list)"
variant slew_past
set_cells slew_past clock_slew.margin_pct ff_m40 26 9.5 28
expect_exit slew_past 0 "1 misses" report slew_past
has slew_past "- slew_margin, at least 10 %: pair full at ff_m40 9.5 % (pending as ablat:spec:slew_*)"

# the least margin leads a row's misses, in both orders, over cells and over corners
variant least_full
set_cells least_full margin.margin_pct tt_025 8 6 13
expect_exit least_full 0 "2 misses" report least_full
has least_full "- margin, at least 10 %: pair full at tt_025 6 %, ab_dfxtp_sft_1 at tt_025 8 % (pending as ablat:spec:margin)"
variant least_sft
set_cells least_sft margin.margin_pct tt_025 6 8 13
expect_exit least_sft 0 "2 misses" report least_sft
has least_sft "- margin, at least 10 %: ab_dfxtp_sft_1 at tt_025 6 %, pair full at tt_025 8 % (pending as ablat:spec:margin)"
variant greatest_tspc
set_cells greatest_tspc glitch.glitch_pct ff_m40 12 11 8
expect_exit greatest_tspc 0 "2 misses" report greatest_tspc
has greatest_tspc "- glitch, at most 10 % of VDD: ab_dfxtp_tspc_1 at ff_m40 12 % of VDD, ab_dfxtp_sft_1 at ff_m40 11 % of VDD (not on the pending list)"
variant greatest_sft
set_cells greatest_sft glitch.glitch_pct ff_m40 11 12 8
expect_exit greatest_sft 0 "2 misses" report greatest_sft
has greatest_sft "- glitch, at most 10 % of VDD: ab_dfxtp_sft_1 at ff_m40 12 % of VDD, ab_dfxtp_tspc_1 at ff_m40 11 % of VDD (not on the pending list)"
variant least_ff
set_cells least_ff margin.margin_pct tt_025 9 11 13
set_cells least_ff margin.margin_pct ff_m40 7 18 19
expect_exit least_ff 0 "2 misses" report least_ff
has least_ff "- margin, at least 10 %: ab_dfxtp_sft_1 at ff_m40 7 %, ab_dfxtp_sft_1 at tt_025 9 % (pending as ablat:spec:margin)"
variant least_tt
set_cells least_tt margin.margin_pct tt_025 7 11 13
set_cells least_tt margin.margin_pct ff_m40 9 18 19
expect_exit least_tt 0 "2 misses" report least_tt
has least_tt "- margin, at least 10 %: ab_dfxtp_sft_1 at tt_025 7 %, ab_dfxtp_sft_1 at ff_m40 9 % (pending as ablat:spec:margin)"

# a stretch row has no limit, and a row is judged only at its own corners
variant stretch
set_cells stretch hold.hold_ps tt_025 90 500 92
expect_exit stretch 0 "0 misses" report stretch
has stretch "| hold_every_corner | pair full | tt_025 | 500 ps | none |  |"
variant outside
echo "hold,tt_025,500.0,ps,layout" >>"$work/outside/values.csv"
echo "hold,tt_025,501.0,ps,layout" >>"$work/outside/values.csv"
echo "hold,tt_025,502.0,ps,layout" >>"$work/outside/values.csv"
expect_exit outside 0 "0 misses" report outside
has outside "Values outside the corners that their row binds at are not judged: hold at tt_025."
lacks outside "| hold | ab_dfxtp_sft_1 | tt_025 "

# equal values are written once in values.csv, and each cell keeps its own value from the log
variant capture_missed
set_cells capture_missed capture.captured ss_125 1 0 1
expect_exit capture_missed 0 "1 misses" report capture_missed
has capture_missed "| capture | ab_dfxtp_sft_1 | ss_125 | 1 | at least 1 | 0 |"
has capture_missed "| capture | pair full | ss_125 | 0 | at least 1 | -1 |"
has capture_missed "| capture | pair one | ss_125 | 1 | at least 1 | 0 |"
has capture_missed "- capture, at least 1: pair full at ss_125 0 (not on the pending list)"
variant capture_first
set_cells capture_first capture.captured ss_125 0 1 1
expect_exit capture_first 0 "1 misses" report capture_first
has capture_first "- capture, at least 1: ab_dfxtp_sft_1 at ss_125 0 (not on the pending list)"
has capture_first "| capture | pair full | ss_125 | 1 | at least 1 | 0 |"
variant capture_last
set_cells capture_last capture.captured ss_125 1 1 0
expect_exit capture_last 0 "1 misses" report capture_last
has capture_last "- capture, at least 1: pair one at ss_125 0 (not on the pending list)"
variant capture_none
set_cells capture_none capture.captured ss_125 0 0 0
expect_exit capture_none 0 "3 misses" report capture_none
has capture_none "- capture, at least 1: ab_dfxtp_sft_1 at ss_125 0, pair full at ss_125 0, pair one at ss_125 0 (not on the pending list)"
variant slew_tspc
set_cells slew_tspc clock_slew.captured ff_m40 1 1 1 0
expect_exit slew_tspc 0 "1 misses" report slew_tspc
has slew_tspc "- slew_capture, at least 1: ab_dfxtp_tspc_1 at ff_m40 0 (pending as ablat:spec:slew_*)"
has slew_tspc "| slew_capture | pair one | ff_m40 | 1 | at least 1 | 0 |"

# the log must print the figure once for each cell of the print order, equal or not
variant count_two
set_cells count_two capture.captured ss_125 1 0
fails count_two "count_two/capture/ss_125/run.log: captured is printed 2 times, but bench capture prints it for 3 cells (ab_dfxtp_sft_1, pair full, pair one)" report count_two
variant count_equal
set_cells count_equal capture.captured ss_125 1 1
fails count_equal "count_equal/capture/ss_125/run.log: captured is printed 2 times, but bench capture prints it for 3 cells" report count_equal
variant count_four
set_cells count_four margin.margin_pct tt_025 12.5 11 13 14
fails count_four "count_four/margin/tt_025/run.log: margin_pct is printed 4 times, but bench margin prints it for 3 cells" report count_four
variant count_retention
set_cells count_retention retention.held_us ss_125 1.5 2.5 3.5
fails count_retention "count_retention/retention/ss_125/run.log: held_us is printed 3 times, but bench retention prints it for 2 cells (ab_dfxtp_tspc_1, pair one)" report count_retention
variant count_glitch
set_cells count_glitch glitch.glitch_pct tt_025 4 5
fails count_glitch "glitch_pct is printed 2 times, but bench glitch prints it for 3 cells (ab_dfxtp_tspc_1, ab_dfxtp_sft_1, pair full)" report count_glitch
variant count_tspc
set_cells count_tspc clock_slew.captured ff_m40 1 1 1
fails count_tspc "count_tspc/clock_slew/ff_m40/run.log: captured is printed 3 times, but bench clock_slew prints it for 4 cells" report count_tspc

# the log's distinct values, in the order first printed, must be the values that signoff judged
variant csv_other
set_values csv_other margin tt_025 12.5 11.5 13.0
fails csv_other "csv_other/margin/tt_025/run.log: margin_pct is 12.5, 11, 13, and its distinct values 12.5, 11, 13 differ from row margin at tt_025 in $work/csv_other/values.csv:5, 12.5, 11.5, 13.0" report csv_other
variant csv_order
set_values csv_order margin tt_025 11.0 12.5 13.0
fails csv_order "margin_pct is 12.5, 11, 13, and its distinct values 12.5, 11, 13 differ from row margin at tt_025 in $work/csv_order/values.csv:5, 11.0, 12.5, 13.0" report csv_order
variant csv_shared
set_printed csv_shared capture.captured ss_125 1 0 1
fails csv_shared "csv_shared/capture/ss_125/run.log: captured is 1, 0, 1, and its distinct values 1, 0 differ from row capture at ss_125 in $work/csv_shared/values.csv:3, 1.0" report csv_shared
variant csv_repeated
set_printed csv_repeated capture.captured ss_125 1 0 1
set_values csv_repeated capture ss_125 1 0 1
fails csv_repeated "captured is 1, 0, 1, and its distinct values 1, 0 differ from row capture at ss_125 in $work/csv_repeated/values.csv:3, 1, 0, 1" report csv_repeated
variant csv_stretch
set_printed csv_stretch hold.hold_ps tt_025 90 95 93
fails csv_stretch "csv_stretch/hold/tt_025/run.log: hold_ps is 90, 95, 93, and its distinct values 90, 95, 93 differ from row hold_every_corner at tt_025" report csv_stretch
variant foreign_log
cp "$cases/spec/margin/ss_125/run.log" "$work/foreign_log/margin/tt_025/run.log"
fails foreign_log "foreign_log/margin/tt_025/run.log: margin_pct is 14, 15, 16, and its distinct values 14, 15, 16 differ from row margin at tt_025 in $work/foreign_log/values.csv:5" report foreign_log

# numbers are compared as numbers, and a measure's text after its number is left alone
variant number_forms
set_printed number_forms margin.margin_pct tt_025 1.25e+01 11.000 +13
set_printed_line number_forms capture.captured tt_025 2 "captured            =  1.000000e+00 at=  4.675992e-09"
expect_exit number_forms 0 "0 misses" report number_forms
has number_forms "| margin | ab_dfxtp_sft_1 | tt_025 | 12.5 % | at least 10 % | 2.5 % |"
has number_forms "| capture | pair full | tt_025 | 1 | at least 1 | 0 |"

# missing, empty, garbled and foreign logs
variant missing_log
rm "$work/missing_log/hold/ff_m40/run.log"
fails missing_log "missing_log/hold/ff_m40/run.log: cannot read the log" report missing_log
variant logs_elsewhere
fails logs_elsewhere "$work/no_such_logs/capture/tt_025/run.log: cannot read the log" report logs_elsewhere --logs "$work/no_such_logs"
variant no_lines
set_printed no_lines glitch.glitch_pct tt_025
fails no_lines "no_lines/glitch/tt_025/run.log: no line glitch_pct = NUMBER" report no_lines
variant empty_log
: >"$work/empty_log/retention/ss_125/run.log"
fails empty_log "empty_log/retention/ss_125/run.log: no line held_us = NUMBER" report empty_log
variant garbled_log
set_printed_line garbled_log margin.margin_pct tt_025 2 "margin_pct = 1O.5"
fails garbled_log "garbled_log/margin/tt_025/run.log:15: margin_pct is followed by '1O.5', which is not a number" report garbled_log
variant bare_log
set_printed_line bare_log margin.margin_pct tt_025 3 "margin_pct ="
fails bare_log "bare_log/margin/tt_025/run.log:17: margin_pct is followed by '', which is not a number" report bare_log
variant nan_log
set_printed_line nan_log glitch.glitch_pct ff_m40 1 "glitch_pct = nan"
fails nan_log "nan_log/glitch/ff_m40/run.log:5: glitch_pct is followed by 'nan', which is not a number" report nan_log
variant unit_log
set_printed_line unit_log hold.hold_ps ff_m40 1 "hold_ps = 100ps"
fails unit_log "unit_log/hold/ff_m40/run.log:5: hold_ps is followed by '100ps', which is not a number" report unit_log
variant byte_log
printf 'Note: \xb5s\n' >>"$work/byte_log/capture/tt_025/run.log"
expect_exit byte_log 0 "0 misses" report byte_log
variant byte_figure
set_printed_line byte_figure glitch.glitch_pct ff_m40 2 "$(printf 'glitch_pct = 7\xb5')"
fails byte_figure "byte_figure/glitch/ff_m40/run.log:6: glitch_pct is followed by '7\\xb5', which is not a number" report byte_figure

# a row with no value at a corner it binds at, and survey rows that need none
# limit_line FILE ROW: the line of the row's name, after its [[spec]] header
limit_line() {
    awk -v row="$2" '/^\[\[/ { spec = ($0 == "[[spec]]") } spec && $0 == "name = \"" row "\"" { print NR; exit }' "$1"
}
variant no_retention
set_values no_retention retention ss_125
fails no_retention "limits.toml:$(limit_line "$cases/limits.toml" retention): row retention has no value at ss_125 in $work/no_retention/values.csv" report no_retention
variant no_hold
set_values no_hold hold ff_m40
fails no_hold "limits.toml:$(limit_line "$cases/limits.toml" hold): row hold has no value at ff_m40" report no_hold
variant no_stretch
set_values no_stretch hold_every_corner tt_025
fails no_stretch "row hold_every_corner has no value at tt_025" report no_stretch
variant no_survey
grep -v "^survey_" "$cases/spec/values.csv" >"$work/no_survey/values.csv"
expect_exit no_survey 0 "0 misses" report no_survey

# garbled and missing values
variant garbled_value
set_line garbled_value 5 "margin,tt_025,1O.5,%,layout"
fails garbled_value ".csv:5: value '1O.5' is not a number" report garbled_value
variant empty_value
set_line empty_value 5 "margin,tt_025,,%,layout"
fails empty_value ".csv:5: value '' is not a number" report empty_value
variant nan_value
set_line nan_value 5 "margin,tt_025,nan,%,layout"
fails nan_value ".csv:5: value 'nan' is not a finite number" report nan_value
variant short_line
set_line short_line 5 "margin,tt_025,12.5,%"
fails short_line ".csv:5: 4 columns, expected 5" report short_line
variant long_line
set_line long_line 8 "margin,ss_125,14.0,%,layout,extra"
fails long_line ".csv:8: 6 columns, expected 5" report long_line
variant header
set_line header 1 "row,corner,value,unit,netlist"
fails header ".csv:1: header row,corner,value,unit,netlist, expected row,where,value,unit,netlist" report header
variant empty
: >"$work/empty/values.csv"
fails empty "empty/values.csv:1: empty" report empty
fails missing "no_such.csv: cannot read the values" \
    python3 scripts/margins_report.py --run "$run" --values "$work/no_such.csv" --limits "$cases/limits.toml" \
    --pending "$cases/pending" --out "$work/missing.md"
variant unknown_row
echo "setup,tt_025,12.0,ps,layout" >>"$work/unknown_row/values.csv"
fails unknown_row ".csv:62: row setup is not in the limits" report unknown_row
variant unknown_corner
set_line unknown_corner 5 "margin,tt_099,12.5,%,layout"
fails unknown_corner ".csv:5: tt_099 is not a corner of the limits" report unknown_corner
variant wrong_unit
set_line wrong_unit 20 "hold,ff_m40,0.1,ns,layout"
fails wrong_unit ".csv:20: unit 'ns', but row hold is in 'ps'" report wrong_unit
variant schematic
set_line schematic 20 "hold,ff_m40,100.0,ps,schematic"
fails schematic ".csv:20: netlist schematic" report schematic

# rows of the configuration's own, outside the limits
variant own_row
echo "rise_grid,ff_m40,40.5,% of the allowed error,layout" >>"$work/own_row/values.csv"
expect_exit own_row 0 "^margins_report: 74 lines, 0 misses" report own_row --config "$cases/config.toml"
has own_row "The rows of $cases/config.toml that are not in the specification are left out: rise_grid."
lacks own_row "| rise_grid |"
lacks base "are left out: rise_grid"
variant not_own_row
echo "rise_grid,ff_m40,40.5,% of the allowed error,layout" >>"$work/not_own_row/values.csv"
fails not_own_row ".csv:62: row rise_grid is not in the limits or the configuration" \
    report not_own_row --config "$cases/limits.toml"
for name in no_config garbled_config; do
    variant $name
done
fails no_config "no_such.toml: cannot read the configuration" report no_config --config "$work/no_such.toml"
fails garbled_config "garbled_limits.toml: " report garbled_config --config "$cases/garbled_limits.toml"

# limits, pending list and run
for name in no_limits garbled_limits no_pending run_date run_commit run_short; do
    variant $name
done
fails no_limits "no_such.toml: cannot read the limits" report no_limits --limits "$work/no_such.toml"
fails garbled_limits "garbled_limits.toml: " report garbled_limits --limits "$cases/garbled_limits.toml"
fails no_pending "no_such_pending: cannot read the pending list" report no_pending --pending "$work/no_such_pending"
fails run_date "--run: 'yesterday' is not a date" report run_date --run "yesterday 6d8bfc9 signoff run signoff/ablat.toml"
fails run_commit "--run: 'HEAD' is not a commit" report run_commit --run "2026-12-20 HEAD signoff run signoff/ablat.toml"
fails run_short "expected the date, the commit and the command" report run_short --run "2026-12-20 6d8bfc9"

# the committed limits file: every row that binds has a print order; each bench's log is the same at every corner
for bench in capture margin hold retention clock_slew glitch; do
    for corner in tt_025 ss_125 ss_m40 ff_m40 ff_125; do
        mkdir -p "$work/committed/$bench/$corner"
        cp "$cases/every_row/$bench.log" "$work/committed/$bench/$corner/run.log"
    done
done
expect_exit committed 0 "^margins_report: 122 lines, 0 misses" \
    python3 scripts/margins_report.py --run "$run" --values "$cases/every_row/values.csv" --logs "$work/committed" \
    --out "$work/committed.md"
has committed "The 56 rows of the survey study (survey_*) are left out, because the survey bench is not written yet."
has committed "| glitch | pair full | ff_125 | 6 % of VDD | at most 10 % of VDD | 4 % of VDD |"
grep -v "^margin," "$cases/every_row/values.csv" >"$work/committed_no_margin.csv"
fails committed_no_margin "signoff/ablat.limits.toml:$(limit_line signoff/ablat.limits.toml margin): row margin has no value at tt_025" \
    python3 scripts/margins_report.py --run "$run" --values "$work/committed_no_margin.csv" --logs "$work/committed" \
    --out "$work/committed_no_margin.md"

echo "margins_report: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
