#!/usr/bin/env bash
# tests/scripts/pgen_short_chain_judge.py on corner readings inside and just past the requirement
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/pgen_short_chain
work=build/tests/pgen_short_chain_judge
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

. tests/scripts/expect_exit.sh

# judge TT SS_125 SS_M40 FF_M40 FF_125: the judge on one case log for each corner
judge() {
    python3 tests/scripts/pgen_short_chain_judge.py tt_025="$cases/$1.txt" ss_125="$cases/$2.txt" \
        ss_m40="$cases/$3.txt" ff_m40="$cases/$4.txt" ff_125="$cases/$5.txt"
}

# one slow corner fails, either one, by either pair
expect_exit only_ss_125 0 '^PASS: of the slow corners only ss_125 fails' \
    judge captured no_pulse captured captured captured
expect_exit only_ss_m40 0 '^PASS: of the slow corners only ss_m40 fails' \
    judge captured captured full_missed captured captured
expect_exit one_pair_missed 0 '^ss_125 +full: captured, 169.4 ps   one: missed, 51.2 ps$' \
    judge captured one_missed captured captured captured
expect_exit no_pulse_printed 0 '^ss_m40 +full: missed, no pulse   one: missed, no pulse$' \
    judge captured captured no_pulse captured captured

# one corner past the reading
expect_exit both_slow 1 '^FAIL: both slow corners fail, where exactly one may$' \
    judge captured no_pulse one_missed captured captured
expect_exit neither_slow 1 '^FAIL: neither slow corner fails$' \
    judge captured captured captured captured captured
expect_exit fast_fails 1 '^FAIL: ff_125 fails, where it must capture$' \
    judge captured no_pulse captured captured one_missed
expect_exit typical_fails 1 '^FAIL: tt_025 fails, where it must capture$' \
    judge full_missed captured no_pulse captured captured
expect_exit every_corner 1 '^FAIL: both slow corners fail, where exactly one may; tt_025, ff_m40 and ff_125 fail, where they must capture$' \
    judge no_pulse no_pulse no_pulse no_pulse no_pulse

# void, missing and garbled runs; the void log prints zeros after its errors, which read alone
# would make ss_m40 the one failing corner
expect_exit void 1 '^FAIL: ss_m40: .*void.txt: the run is void, ngspice says: Error: Transient op failed' \
    judge captured captured void captured captured
expect_exit short 1 '^FAIL: ff_m40: .*short.txt: 2 figures captured, expected 3' \
    judge captured no_pulse captured short captured
expect_exit garbled 1 '^FAIL: tt_025: .*garbled.txt:[0-9]+: width_ps is not a number: nan$' \
    judge garbled no_pulse captured captured captured
expect_exit not_binary 1 '^FAIL: ff_125: .*not_binary.txt: captured of pair full is 0.5, neither 0 nor 1$' \
    judge captured no_pulse captured captured not_binary
expect_exit no_log 1 '^FAIL: ss_125: .*absent.txt: cannot read the log' \
    judge captured absent captured captured captured
expect_exit no_corner 1 '^FAIL: ff_125: no log given$' \
    python3 tests/scripts/pgen_short_chain_judge.py tt_025="$cases/captured.txt" ss_125="$cases/no_pulse.txt" \
        ss_m40="$cases/captured.txt" ff_m40="$cases/captured.txt"
expect_exit unknown_corner 1 '^FAIL: not CORNER=LOG for a corner of .*: nocorner=' \
    python3 tests/scripts/pgen_short_chain_judge.py tt_025="$cases/captured.txt" ss_125="$cases/no_pulse.txt" \
        ss_m40="$cases/captured.txt" ff_m40="$cases/captured.txt" ff_125="$cases/captured.txt" nocorner="$cases/captured.txt"
expect_exit no_arguments 2 '^usage:' python3 tests/scripts/pgen_short_chain_judge.py

echo "test_pgen_short_chain_judge: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
