# Sourced by the bench tests; uses and counts in the caller's work, passed and failed, and reads
# the caller's defaults, PARAM=VALUE words that every run gets unless it gives its own.
#
# stand_in NAME DECK CELLS FIGURE EXPECTED TOLERANCE [PARAM=VALUE...]
# Runs DECK on the stand-in cells of CELLS at 1.8 V and 25 C, with the lines that signoff puts
# ahead of a deck in their place. EXPECTED is the list of figures that the run must print under
# FIGURE, in order, each within TOLERANCE. EXPECTED "error" asks for no figure, and for a line
# starting "Error" or a failed exit of ngspice, either of which voids a run of signoff.
stand_in() {
    local name=$1 deck=$2 cells=$3 figure=$4 expected=$5 tolerance=$6
    shift 6
    local run="$work/$name.sp" log="$work/$name.log" word
    declare -A value=()
    local order=()
    for word in "${defaults[@]}" "$@"; do
        [ -n "${value[${word%%=*}]+set}" ] || order+=("${word%%=*}")
        value[${word%%=*}]=${word#*=}
    done
    {
        echo "* stand-in run at tt, 1.8 V, 25 C"
        echo ".temp 25"
        echo ".param vdd=1.8"
        for word in "${order[@]}"; do
            echo ".param $word=${value[$word]}"
        done
        echo ".include $cells"
        tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
    } >"$run"
    (cd "$work" && OMP_NUM_THREADS=1 ngspice -b "$root/$run") >"$log" 2>&1
    local status=$?

    local printed
    printed=$(sed -n "s/^$figure = //p" "$log" | paste -sd ' ')
    if python3 - "$expected" "$tolerance" "$printed" "$log" "$status" <<'PY'
import sys
expected, tolerance, printed, log, status = sys.argv[1], float(sys.argv[2]), sys.argv[3].split(), sys.argv[4], sys.argv[5]
if expected == "error":
    errors = [line for line in open(log) if line.lower().startswith("error")]
    sys.exit(0 if (errors or status != "0") and not printed else 1)
want = [float(word) for word in expected.split()]
try:
    got = [float(word) for word in printed]
except ValueError:
    sys.exit(1)
sys.exit(0 if len(got) == len(want) and all(abs(g - w) <= tolerance for g, w in zip(got, want)) else 1)
PY
    then
        echo "ok      $name: $figure ${printed:-none}, ngspice exit $status"
        passed=$((passed + 1))
    else
        echo "FAILED  $name: $figure ${printed:-none}, ngspice exit $status, expected $expected within $tolerance"
        grep -iE "^error|^$figure" "$log" | head -n 5 | sed 's/^/    /'
        failed=$((failed + 1))
    fi
}
