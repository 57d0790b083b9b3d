# Sourced by the script tests; uses and counts in the caller's work, passed and failed.
# expect_exit NAME STATUS PATTERN COMMAND...
# Passes when COMMAND exits with STATUS and, unless PATTERN is empty, prints a matching line.
expect_exit() {
    local name=$1 expected=$2 pattern=$3
    shift 3
    "$@" >"$work/$name.out" 2>&1
    local status=$?
    if [ $status -eq "$expected" ] && { [ -z "$pattern" ] || grep -Eq -- "$pattern" "$work/$name.out"; }; then
        echo "ok      $name"
        passed=$((passed + 1))
    else
        echo "FAILED  $name: exit $status, expected $expected${pattern:+ and a line matching '$pattern'}"
        sed 's/^/    /' "$work/$name.out"
        failed=$((failed + 1))
    fi
}
