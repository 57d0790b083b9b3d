#!/usr/bin/env bash
# OpenSTA on one ab_pgen_1 and two ab_dlxtp_p_1: capture edge, borrow limit and hold edge against the hand calculation
set -u
cd "$(dirname "$0")/../.."
cases=tests/cases/sta_pulse
work=build/tests/sta_pulse
rm -rf "$work"
mkdir -p "$work"
passed=0
failed=0

. tests/scripts/expect_exit.sh

expect_exit unit 0 '^OK$' python3 -W error -m unittest tests/scripts/sta_pulse_test.py

# pair NAME OPTIONS...: sta_pulse.py on the fixture, in a folder of its own
pair() {
    local name=$1
    shift
    python3 tests/scripts/sta_pulse.py --case "$cases" --work "$work/$name" "$@"
}

# show NAME: the figures of a run, for the log
show() {
    sed 's/^/    /' "$work/$1.out"
}

# Toy library, every table a single point at CLK 0.05855 ns and P 0.0121 pF.
# CLK to P rises after 0.12 ns and falls after 0.30 ns, a pulse of 0.18 ns.
# The latch's setup is 0.03 ns and its hold 0.01 ns, both against the GATE fall.
# The clock period is 2.0 ns.
#   capture edge  2.0 + 0.12 = 2.12 ns, the next CLK rise as P rises
#   borrow limit  0.30 - 0.12 - 0.03 = 0.15 ns, the pulse width less setup
#   hold edge     0.0 + 0.30 = 0.30 ns, the pulse's fall after the same CLK rise
# OpenSTA gives a pulse_clock GATE a nominal pulse width of zero, because both
# edges come from the CLK rise, and adds the latency of the GATE fall less that
# of the GATE rise (0.18 ns). It takes off the library setup time, and it would
# take off clock uncertainty and reconvergence pessimism too, of which the SDC
# has none.
tolerance=0.0005
toy="--capture 2.12 --borrow 0.15 --hold 0.30 --tolerance $tolerance"
expect_exit toy 0 '^ok +hold edge 0\.300000 ns' pair toy --liberty $cases/toy.lib $toy
show toy
expect_exit toy_hand 0 '^hand: CLK to P cell_rise 0\.120000 ns, cell_fall 0\.300000 ns' \
    pair toy_hand --liberty $cases/toy.lib --hand --tolerance $tolerance
expect_exit toy_hand_figures 0 '^ok +borrow limit 0\.150000 ns against 0\.150000 ns' cat "$work/toy_hand.out"

# Without setup and hold the borrow limit is the whole pulse, 0.18 ns.
expect_exit toy_no_checks 0 'taken as zero' \
    pair toy_no_checks --liberty $cases/toy_no_checks.lib --capture 2.12 --borrow 0.18 --hold 0.30 --tolerance $tolerance
expect_exit toy_no_checks_borrow 0 '^ok +borrow limit 0\.180000 ns' cat "$work/toy_no_checks.out"

# One positive_unate arc with both delays: no setup path, and a hold check
# against a P fall taken from the CLK fall (1.0 + 0.30 ns).
expect_exit single_arc 1 '^FAILED +capture edge: OpenSTA finds no setup path' \
    pair single_arc --liberty $cases/toy_single_arc.lib $toy
expect_exit single_arc_hold 0 '^FAILED +hold edge 1\.300000 ns against 0\.300000 ns .*clock clk \(fall edge\) at 1\)' \
    cat "$work/single_arc.out"

# Split arcs without pulse_clock: no setup path, while the hold edge is right.
expect_exit no_pulse_clock 1 '^FAILED +capture edge: OpenSTA finds no setup path' \
    pair no_pulse_clock --liberty $cases/toy_no_pulse_clock.lib $toy
expect_exit no_pulse_clock_hold 0 '^ok +hold edge 0\.300000 ns' cat "$work/no_pulse_clock.out"

# inputs that must fail
expect_exit garbled 1 '^FAIL: .*garbled\.lib:[0-9]+: unbalanced braces' pair garbled --liberty $cases/garbled.lib $toy
expect_exit garbled_values 1 '^FAIL: OpenSTA exits with 1: Error: .*garbled_values\.lib line 73, syntax error' \
    pair garbled_values --liberty $cases/garbled_values.lib $toy
expect_exit unknown_template 1 '^FAIL: OpenSTA warns: .*unknown_template\.lib line 70, table template delay_template9x9 not found' \
    pair unknown_template --liberty $cases/unknown_template.lib $toy
expect_exit missing_sta 1 '^FAIL: no OpenSTA at ' pair missing_sta --liberty $cases/toy.lib --sta "$work/nokit/sta" $toy
expect_exit missing_liberty 1 '^FAIL: .*none\.lib: cannot read the Liberty' pair missing_liberty --liberty $cases/none.lib $toy

# expected figures just inside and just past the tolerance
expect_exit capture_inside 0 '^ok +capture edge 2\.120000 ns against 2\.120400' \
    pair capture_inside --liberty $cases/toy.lib --capture 2.1204 --borrow 0.15 --hold 0.30 --tolerance $tolerance
expect_exit capture_past 1 '^FAILED +capture edge 2\.120000 ns against 2\.120600' \
    pair capture_past --liberty $cases/toy.lib --capture 2.1206 --borrow 0.15 --hold 0.30 --tolerance $tolerance
expect_exit borrow_past 1 '^FAILED +borrow limit 0\.150000 ns against 0\.149400' \
    pair borrow_past --liberty $cases/toy.lib --capture 2.12 --borrow 0.1494 --hold 0.30 --tolerance $tolerance
expect_exit hold_past 1 '^FAILED +hold edge 0\.300000 ns against 0\.300600' \
    pair hold_past --liberty $cases/toy.lib --capture 2.12 --borrow 0.15 --hold 0.3006 --tolerance $tolerance

# The project's own Liberty at tt_025. The hand calculation takes cell_rise
# and cell_fall of P at the SDC's CLK transition and P load, which are points
# of the index, and the latch's setup_falling where there is one.
expect_exit ablat_tt_025 0 '^ok +hold edge' pair ablat_tt_025 --liberty lib/ablat__tt_025C_1v80.lib --hand --tolerance $tolerance
show ablat_tt_025

echo "test_sta_pulse: $passed passed, $failed failed"
[ $failed -eq 0 ]
