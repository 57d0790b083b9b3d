#!/usr/bin/env bash
# Pin access block: block/pinaccess/pinaccess.tcl through make pinaccess
#
# ab_dfxtp_tspc_1_old.lef is the cell's LEF as of commit 325ca87, whose li1 CLK
# pad detailed_route cannot reach. CI runs the tests before it builds the
# cells, so the test builds them first.
set -u
cases=tests/cases/pinaccess
work=build/tests/pinaccess
rm -rf "$work"
mkdir -p "$work/old_lef"
passed=0
failed=0

. tests/scripts/expect_exit.sh

expect_exit cells 0 '' make -s cells

# old LEF of ab_dfxtp_tspc_1 among the others as built
cp build/lef/*.lef "$work/old_lef/"
cp "$cases/ab_dfxtp_tspc_1_old.lef" "$work/old_lef/ab_dfxtp_tspc_1.lef"
expect_exit old 2 '^pinaccess: ab_dfxtp_tspc_1 CLK in (N|FS|FN|S) has no access point \(DRT-0073\)$' \
    make -s pinaccess PINACCESS="$work/old" PINACCESS_LEF="$work/old_lef"
grep '^pinaccess:' "$work/old.out"

# every LEF as built
expect_exit built 0 '^pinaccess: [0-9]+ instances in [0-9]+ rows routed with no violation$' \
    make -s pinaccess PINACCESS="$work/built"
grep '^pinaccess:' "$work/built.out"

echo "test_pinaccess: $passed passed, $failed failed"
[ $failed -eq 0 ]
