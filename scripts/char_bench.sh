#!/usr/bin/env bash
# Seconds of one core (user and system time of ablat char and its ngspice processes)
# for one flop at one corner and for the central cells at every corner.
# usage: scripts/char_bench.sh OUT JOBS CELL...   (JOBS processes at once for the central cells)
set -eu
usage="usage: char_bench.sh OUT JOBS CELL..."
out=${1:?$usage}
jobs=${2:?$usage}
shift 2
[ $# -gt 0 ] || { echo "$usage" >&2; exit 1; }
cells="$*"
count=$#
ablat=target/release/ablat
rm -rf "$out"
mkdir -p "$out"

# bench LABEL CELL_CORNERS ARGUMENTS...
bench() {
    local label=$1 units=$2
    shift 2
    local start end
    start=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    local folder=$out/$(echo "$label" | tr ' ' '_')
    "$ablat" char "$@" --out "$folder" >"$folder.log" 2>&1 || { tail -n 3 "$folder.log"; exit 1; }
    end=$(awk '{print $14 + $15 + $16 + $17}' /proc/$$/stat)
    local ticks=$(getconf CLK_TCK)
    awk -v label="$label" -v used=$((end - start)) -v ticks="$ticks" -v units="$units" \
        'BEGIN { printf "%-32s %8.1f s of one core, %6.1f s per cell and corner\n", label, used / ticks, used / ticks / units }'
}

bench "ab_dfxtp_sft_1 tt_025" 1 ab_dfxtp_sft_1 --corner tt_025 --jobs 1
bench "ab_dfxtp_sft_1 ss_m40" 1 ab_dfxtp_sft_1 --corner ss_m40 --jobs 1
bench "central cells at five corners" $((count * 5)) $cells --corner tt_025 ss_125 ss_m40 ff_m40 ff_125 --jobs "$jobs"
