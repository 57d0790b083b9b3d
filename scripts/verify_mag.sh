#!/usr/bin/env bash
# Magic re-export of every BUILD/mag/*.mag, XORed against BUILD/gds (BUILD defaults to build)
set -u
scripts=$(cd "$(dirname "$0")" && pwd)
build=${1:-build}
python=${PYTHON_EXE:-python3}
magicrc=${PDK_ROOT:-}/sky130A/libs.tech/magic/sky130A.magicrc

# tools
if ! command -v magic >/dev/null; then
    echo "verify-mag: FAIL, magic is not on PATH"
    exit 1
fi
if [ ! -f "$magicrc" ]; then
    echo "verify-mag: FAIL, no magicrc at $magicrc (is PDK_ROOT set?)"
    exit 1
fi

shopt -s nullglob
mags=("$build"/mag/*.mag)
if [ ${#mags[@]} -eq 0 ]; then
    echo "verify-mag: FAIL, no .mag files in $build/mag"
    exit 1
fi
mkdir -p "$build/verify"

# A GDS without its .mag counts as a cell too, so that a lost .mag fails.
cells=$(for file in "${mags[@]}" "$build"/gds/*.gds; do
    name=${file##*/}
    echo "${name%.*}"
done | sort -u)

passed=0
failed=0
for cell in $cells; do
    mag=$build/mag/$cell.mag
    reference=$build/gds/$cell.gds
    output=$build/verify/$cell.gds
    log=$build/verify/$cell.log
    report=$build/verify/$cell.xor
    rm -f "$output" "$log" "$report"

    for file in "$mag" "$reference"; do
        [ -f "$file" ] || echo "FAIL  $cell  no $file"
    done
    if [ ! -f "$mag" ] || [ ! -f "$reference" ]; then
        failed=$((failed + 1))
        continue
    fi

    # Magic reads stdin after the script, so /dev/null keeps a broken run from waiting.
    MAG_INPUT=$mag GDS_OUTPUT=$output timeout 300 \
        magic -dnull -noconsole -rcfile "$magicrc" "$scripts/mag2gds.tcl" </dev/null >"$log" 2>&1
    status=$?
    if [ $status -ne 0 ] || [ ! -s "$output" ]; then
        reason=$(grep -m1 '^mag2gds:' "$log")
        echo "FAIL  $cell  magic exit $status, ${reason:-no GDS written} (log: $log)"
        failed=$((failed + 1))
        continue
    fi

    timeout 300 "$python" "$scripts/xor_gds.py" "$output" "$reference" "$cell" >"$report" 2>&1
    status=$?
    summary=$(tail -n 1 "$report")
    if [ $status -eq 0 ]; then
        echo "ok    $cell  ${summary#xor_gds: $cell: }"
        passed=$((passed + 1))
    else
        echo "FAIL  $cell  xor exit $status, ${summary#xor_gds: $cell: }"
        grep -v '^xor_gds:' "$report" | sed 's/^/      /'
        failed=$((failed + 1))
    fi
done

echo "verify-mag: $passed passed, $failed failed"
[ $failed -eq 0 ]
