# Sourced by the pre-layout corner tests.
# corner_tools: fails unless ngspice and the PDK are there.
corner_tools() {
    command -v ngspice >/dev/null || { echo "FAIL: ngspice not found"; return 1; }
    [ -n "${PDK_ROOT:-}" ] || { echo "FAIL: PDK_ROOT is not set"; return 1; }
}

# corner_run DECK CORNER WORK NAME...: runs DECK at CORNER in WORK and writes
# WORK/measures.txt with the named measures; returns 1 on any failure.
corner_run() {
    local deck=$1 corner=$2 work=$3
    shift 3
    rm -rf "$work"
    mkdir -p "$work"

    # simulation
    if ! (cd "$work" && ABLAT_CORNER=$root/benches/corners/$corner.spice OMP_NUM_THREADS=1 \
            ngspice -b "$root/$deck" >ngspice.log 2>&1); then
        tail -n 20 "$work/ngspice.log"
        echo "FAIL: $corner: ngspice exited with an error, log in $work/ngspice.log"
        return 1
    fi

    # measures
    if ! python3 "$root/scripts/spice_measures.py" "$work/ngspice.log" "$@" >"$work/measures.txt"; then
        echo "FAIL: $corner: measures missing or unreadable in $work/ngspice.log"
        return 1
    fi
    sed "s/^/$corner /" "$work/measures.txt"
}
