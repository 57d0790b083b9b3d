#!/usr/bin/env bash
# The planted fault pgen_short_chain in a copy of the project: capture of the pair at the five corners
#
# The copy compiles into its own copy of target/release, so cargo builds only geometry and ablat
# again, whose paths have changed, and none of the crates they use. Building into the project's
# own target/ instead would leave the faulted ablat there for the next make cells. The copy of
# 187 MB took under a second and cut the compile on two cores from 77 s to 17 s (2026-12-20,
# commit 6d8bfc9).
set -u -o pipefail
cd "$(dirname "$0")/../.."
root=$(pwd)
work=$root/build/tests/pgen_short_chain
copy=$work/project
jobs=2

for tool in cargo patch signoff ngspice python3; do
    command -v "$tool" >/dev/null || { echo "FAIL: $tool not found"; exit 1; }
done
rm -rf "$work"
mkdir -p "$copy"

# step NAME COMMAND...: runs COMMAND in the copy, its output in WORK/NAME.log, and times it
step() {
    local name=$1 start=$SECONDS
    shift
    if ! (cd "$copy" && "$@") >"$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log"
        echo "FAIL: $name failed in the copy, log in $work/$name.log"
        exit 1
    fi
    printf '%-8s %4d s\n' "$name" $((SECONDS - start))
}

# the project without its build, and its compiled crates
start=$SECONDS
tar -C "$root" --exclude=./build --exclude=./target --exclude=./.git -cf - . | tar -C "$copy" -xf - \
    || { echo "FAIL: cannot copy the project to $copy"; exit 1; }
if [ -d target/release ]; then
    mkdir -p "$copy/target"
    cp -a target/release "$copy/target/" || { echo "FAIL: cannot copy target/release to $copy"; exit 1; }
fi
printf '%-8s %4d s\n' copy $((SECONDS - start))

step patch patch -p1 --no-backup-if-mismatch -i tests/faults/pgen_short_chain.patch
step cells env CARGO_BUILD_JOBS=$jobs make cells
rm -rf "$copy/target"
step extract signoff extract signoff/ablat.toml -j $jobs

# The judge reads every corner's log and refuses a void run, so the status of signoff sim is only
# kept in sim.log.
start=$SECONDS
(cd "$copy" && OMP_NUM_THREADS=1 signoff sim signoff/ablat.toml capture -j $jobs --out "$work/sim") >"$work/sim.log" 2>&1
echo "signoff sim exited with $?" >>"$work/sim.log"
printf '%-8s %4d s\n' capture $((SECONDS - start))

runs=$work/sim/spec/capture
python3 tests/scripts/pgen_short_chain_judge.py tt_025="$runs/tt_025/run.log" ss_125="$runs/ss_125/run.log" \
    ss_m40="$runs/ss_m40/run.log" ff_m40="$runs/ff_m40/run.log" ff_125="$runs/ff_125/run.log"
