#!/usr/bin/env bash
# scripts/margins_report.py: margins and misses of hand-written values, each case a few values away from the base, and inputs that must fail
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

# variant NAME: a copy of the base values, which pass everywhere
variant() {
    cp "$cases/values.csv" "$work/$1.csv"
}

# set_values NAME ROW CORNER VALUE...: the row's values at the corner become VALUE..., where the first one stood
set_values() {
    local file=$work/$1.csv row=$2 corner=$3
    shift 3
    if ! grep -q "^$row,$corner," "$file"; then
        echo "FAILED  $(basename "$file" .csv): no $row at $corner to edit"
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
    awk -v number="$2" -v text="$3" 'NR == number { print text; next } { print }' "$work/$1.csv" >"$work/$1.csv.new"
    mv "$work/$1.csv.new" "$work/$1.csv"
}

# report NAME [ARGUMENT...]: the report of the variant's values against the case's limits and pending list
report() {
    local name=$1
    shift
    python3 scripts/margins_report.py --run "$run" --values "$work/$name.csv" --limits "$cases/limits.toml" \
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
set_values min_inside margin tt_025 12.5 10.001 13.0
expect_exit min_inside 0 "0 misses" report min_inside
has min_inside "| margin | pair full | tt_025 | 10.001 % | at least 10 % | 0.001 % |"
variant min_at
set_values min_at margin tt_025 12.5 10.0 13.0
expect_exit min_at 0 "0 misses" report min_at
variant min_past
set_values min_past margin tt_025 12.5 9.999 13.0
expect_exit min_past 0 "1 misses" report min_past
has min_past "| margin | pair full | tt_025 | 9.999 % | at least 10 % | -0.001 % |"
has min_past "- margin, at least 10 %: pair full at tt_025 9.999 % (pending as ablat:spec:margin)"

# a max just inside, at and just past
variant max_inside
set_values max_inside hold ff_m40 119.999 110.0 105.0
expect_exit max_inside 0 "0 misses" report max_inside
has max_inside "| hold | ab_dfxtp_sft_1 | ff_m40 | 119.999 ps | at most 120 ps | 0.001 ps |"
variant max_at
set_values max_at hold ff_m40 120.0 110.0 105.0
expect_exit max_at 0 "0 misses" report max_at
variant max_past
set_values max_past hold ff_m40 120.001 110.0 105.0
expect_exit max_past 0 "1 misses" report max_past
has max_past "| hold | ab_dfxtp_sft_1 | ff_m40 | 120.001 ps | at most 120 ps | -0.001 ps |"
has max_past "- hold, at most 120 ps: ab_dfxtp_sft_1 at ff_m40 120.001 ps (pending as ablat:spec:hold)"

# pending rows: a pattern covers, another configuration's row does not
variant glitch_past
set_values glitch_past glitch ss_125 3.0 4.0 10.001
expect_exit glitch_past 0 "1 misses" report glitch_past
has glitch_past "- glitch, at most 10 % of VDD: pair full at ss_125 10.001 % of VDD (not on the pending list)"
variant slew_past
set_values slew_past slew_margin ff_m40 26.0 9.5 28.0
expect_exit slew_past 0 "1 misses" report slew_past
has slew_past "- slew_margin, at least 10 %: pair full at ff_m40 9.5 % (pending as ablat:spec:slew_*)"

# the least margin leads a row's misses, in both orders, over cells and over corners
variant least_full
set_values least_full margin tt_025 8.0 6.0 13.0
expect_exit least_full 0 "2 misses" report least_full
has least_full "- margin, at least 10 %: pair full at tt_025 6 %, ab_dfxtp_sft_1 at tt_025 8 % (pending as ablat:spec:margin)"
variant least_sft
set_values least_sft margin tt_025 6.0 8.0 13.0
expect_exit least_sft 0 "2 misses" report least_sft
has least_sft "- margin, at least 10 %: ab_dfxtp_sft_1 at tt_025 6 %, pair full at tt_025 8 % (pending as ablat:spec:margin)"
variant greatest_tspc
set_values greatest_tspc glitch ff_m40 12.0 11.0 8.0
expect_exit greatest_tspc 0 "2 misses" report greatest_tspc
has greatest_tspc "- glitch, at most 10 % of VDD: ab_dfxtp_tspc_1 at ff_m40 12 % of VDD, ab_dfxtp_sft_1 at ff_m40 11 % of VDD (not on the pending list)"
variant greatest_sft
set_values greatest_sft glitch ff_m40 11.0 12.0 8.0
expect_exit greatest_sft 0 "2 misses" report greatest_sft
has greatest_sft "- glitch, at most 10 % of VDD: ab_dfxtp_sft_1 at ff_m40 12 % of VDD, ab_dfxtp_tspc_1 at ff_m40 11 % of VDD (not on the pending list)"
variant least_ff
set_values least_ff margin tt_025 9.0 11.0 13.0
set_values least_ff margin ff_m40 7.0 18.0 19.0
expect_exit least_ff 0 "2 misses" report least_ff
has least_ff "- margin, at least 10 %: ab_dfxtp_sft_1 at ff_m40 7 %, ab_dfxtp_sft_1 at tt_025 9 % (pending as ablat:spec:margin)"
variant least_tt
set_values least_tt margin tt_025 7.0 11.0 13.0
set_values least_tt margin ff_m40 9.0 18.0 19.0
expect_exit least_tt 0 "2 misses" report least_tt
has least_tt "- margin, at least 10 %: ab_dfxtp_sft_1 at tt_025 7 %, ab_dfxtp_sft_1 at ff_m40 9 % (pending as ablat:spec:margin)"

# a stretch row has no limit, and a row is judged only at its own corners
variant stretch
set_values stretch hold_every_corner tt_025 90.0 500.0 92.0
expect_exit stretch 0 "0 misses" report stretch
has stretch "| hold_every_corner | pair full | tt_025 | 500 ps | none |  |"
variant outside
echo "hold,tt_025,500.0,ps,layout" >>"$work/outside.csv"
echo "hold,tt_025,501.0,ps,layout" >>"$work/outside.csv"
echo "hold,tt_025,502.0,ps,layout" >>"$work/outside.csv"
expect_exit outside 0 "0 misses" report outside
has outside "Values outside the corners that their row binds at are not judged: hold at tt_025."
lacks outside "| hold | ab_dfxtp_sft_1 | tt_025 "

# a single value stands for every cell; another count fails
variant capture_missed
set_values capture_missed capture ss_125 0.0
expect_exit capture_missed 0 "3 misses" report capture_missed
has capture_missed "- capture, at least 1: ab_dfxtp_sft_1 at ss_125 0, pair full at ss_125 0, pair one at ss_125 0 (not on the pending list)"
has capture_missed "| capture | pair one | ss_125 | 0 | at least 1 | -1 |"
variant count_two
set_values count_two capture ss_125 1.0 0.0
fails count_two ".csv:3: row capture has 2 values at ss_125, but its bench prints 3 (ab_dfxtp_sft_1, pair full, pair one)" report count_two
variant count_four
set_values count_four margin tt_025 12.5 11.0 13.0 14.0
fails count_four ".csv:5: row margin has 4 values at tt_025, but its bench prints 3" report count_four
variant count_retention
set_values count_retention retention ss_125 1.5 2.5 3.5
fails count_retention ".csv:32: row retention has 3 values at ss_125, but its bench prints 2 (ab_dfxtp_tspc_1, pair one)" report count_retention
variant count_glitch
set_values count_glitch glitch tt_025 4.0 5.0
fails count_glitch "row glitch has 2 values at tt_025, but its bench prints 3 (ab_dfxtp_tspc_1, ab_dfxtp_sft_1, pair full)" report count_glitch

# a row with no value at a corner it binds at, and survey rows that need none
# limit_line FILE ROW: the line of the row's name, after its [[spec]] header
limit_line() {
    awk -v row="$2" '/^\[\[/ { spec = ($0 == "[[spec]]") } spec && $0 == "name = \"" row "\"" { print NR; exit }' "$1"
}
variant no_retention
set_values no_retention retention ss_125
fails no_retention "limits.toml:$(limit_line "$cases/limits.toml" retention): row retention has no value at ss_125 in $work/no_retention.csv" report no_retention
variant no_hold
set_values no_hold hold ff_m40
fails no_hold "limits.toml:$(limit_line "$cases/limits.toml" hold): row hold has no value at ff_m40" report no_hold
variant no_stretch
set_values no_stretch hold_every_corner tt_025
fails no_stretch "row hold_every_corner has no value at tt_025" report no_stretch
variant no_survey
grep -v "^survey_" "$cases/values.csv" >"$work/no_survey.csv"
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
: >"$work/empty.csv"
fails empty "empty.csv:1: empty" report empty
fails missing "no_such.csv: cannot read the values" \
    python3 scripts/margins_report.py --run "$run" --values "$work/no_such.csv" --limits "$cases/limits.toml" \
    --pending "$cases/pending" --out "$work/missing.md"
variant unknown_row
echo "setup,tt_025,12.0,ps,layout" >>"$work/unknown_row.csv"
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

# the committed limits file: every row that binds has a print order
expect_exit committed 0 "^margins_report: 122 lines, 0 misses" \
    python3 scripts/margins_report.py --run "$run" --values "$cases/every_row.csv" --out "$work/committed.md"
has committed "The 56 rows of the survey study (survey_*) are left out, because the survey bench is not written yet."
grep -v "^margin," "$cases/every_row.csv" >"$work/committed_no_margin.csv"
fails committed_no_margin "signoff/ablat.limits.toml:$(limit_line signoff/ablat.limits.toml margin): row margin has no value at tt_025" \
    python3 scripts/margins_report.py --run "$run" --values "$work/committed_no_margin.csv" --out "$work/committed_no_margin.md"

echo "margins_report: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
