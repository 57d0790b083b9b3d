#!/usr/bin/env bash
# sft_capture_judge.sh MEASURES CORNER: judges a measures file of benches/sft_capture_prelayout.sp
set -u
measures=$1
corner=$2
[ -r "$measures" ] || { echo "FAIL: $corner: cannot read $measures"; exit 1; }

awk -v corner="$corner" -v measures="$measures" '
    $3 !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ {
        printf "FAIL: %s: %s is not a number in %s\n", corner, $1, measures
        garbled = 1
    }
    { value[$1] = $3 }
    END {
        if (garbled) exit 1
        count = split("supply_volts q_after_rise1 q_after_rise2 q_after_rise3 pulse_peak", names, " ")
        failed = 0
        for (i = 1; i <= count; i++) {
            if (!(names[i] in value)) {
                printf "FAIL: %s: no %s in %s\n", corner, names[i], measures
                failed = 1
            }
        }
        if (failed) exit 1
        vdd = value["supply_volts"]

        # Q within 10 % of its rail after each edge
        split("1 0 1", expected, " ")
        for (edge = 1; edge <= 3; edge++) {
            q = value["q_after_rise" edge]
            rail = expected[edge] * vdd
            if (q - rail > 0.1 * vdd || rail - q > 0.1 * vdd) {
                printf "FAIL: %s: edge %d should capture %d, Q is %.3f V\n", corner, edge, expected[edge], q
                failed = 1
            }
        }

        # pulse peak at pc
        if (value["pulse_peak"] < 0.9 * vdd) {
            printf "FAIL: %s: pulse peak at pc is %.3f V, under 90 %% of %.2f V\n", corner, value["pulse_peak"], vdd
            failed = 1
        }
        exit failed
    }' "$measures"
