# Sourced by the script tests; uses the caller's $work and sets its $failed.
# expect NAME TEXT COMMAND...: COMMAND exits with 1 and prints exactly one line, which holds TEXT
expect() {
    local name=$1 text=$2
    shift 2
    "$@" >"$work/$name.out" 2>&1
    local status=$? lines
    lines=$(wc -l <"$work/$name.out")
    if [ $status -eq 1 ] && [ "$lines" -eq 1 ] && grep -qF -- "$text" "$work/$name.out"; then
        echo "ok      $name"
    else
        echo "FAILED  $name: exit $status, $lines lines, expected exit 1 and one line with \"$text\""
        sed 's/^/    /' "$work/$name.out"
        failed=1
    fi
}
