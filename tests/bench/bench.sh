#!/usr/bin/env bash
set -uo pipefail
export LC_ALL=C

cd "$(dirname "$0")/../.."

tumo=build/tool/tumo
scratch=build/bench
report=reports/bench.md
runs=5
wall_target_ms=500
memory_target_mb=50

if [[ ! -x $tumo ]]; then
    echo "bench: $tumo is not built; run make tool" >&2
    exit 1
fi
if [[ ! -x /usr/bin/time ]]; then
    echo "bench: /usr/bin/time is missing; run .ci/install" >&2
    exit 1
fi
rm -rf "$scratch"
mkdir -p "$scratch" reports

rows=()
status=0

# measure NAME KIND COMMAND...: median wall time and peak resident memory over the runs
measure() {
    local name=$1 kind=$2
    shift 2
    local walls=() peak_kb=0 run start end kb
    for ((run = 1; run <= runs; run++)); do
        start=$EPOCHREALTIME
        if ! /usr/bin/time -v -o "$scratch/time.txt" "$@" > "$scratch/out.txt" 2>&1; then
            echo "bench: $* failed" >&2
            cat "$scratch/out.txt" >&2
            rows+=("| $name | \`$*\` | failed | | |")
            status=1
            return
        fi
        end=$EPOCHREALTIME
        walls+=("$(awk -v s="$start" -v e="$end" 'BEGIN { printf "%.0f", (e - s) * 1000 }')")
        kb=$(awk -F': ' '/Maximum resident set size/ { print $2 }' "$scratch/time.txt")
        if [[ -z $kb ]]; then
            echo "bench: no resident set size in the report of /usr/bin/time for $*" >&2
            rows+=("| $name | \`$*\` | failed | | |")
            status=1
            return
        fi
        ((kb > peak_kb)) && peak_kb=$kb
    done

    local median_ms peak_mb over=""
    median_ms=$(printf '%s\n' "${walls[@]}" | sort -n | awk '{ v[NR] = $1 } END { print v[int((NR + 1) / 2)] }')
    peak_mb=$(awk -v k="$peak_kb" 'BEGIN { printf "%.1f", k / 1024 }')
    if [[ $kind == cell ]]; then
        ((median_ms > wall_target_ms)) && over="time"
        if awk -v m="$peak_mb" -v t="$memory_target_mb" 'BEGIN { exit !(m > t) }'; then
            over="${over:+$over and }memory"
        fi
        over=${over:+over target ($over)}
    fi
    echo "bench: $name ${median_ms} ms ${peak_mb} MB${over:+, $over}"
    rows+=("| $name | \`$*\` | $median_ms | $peak_mb | $over |")
}

# cell drawings
cells=(cells/*.cell)
if [[ ! -e ${cells[0]} ]]; then
    echo "bench: cells/ holds no .cell source, so no drawing was timed" >&2
    cells=()
    status=1
fi
for cell in "${cells[@]}"; do
    name=$(basename "$cell" .cell)
    measure "draw $name" cell "$tumo" draw "$cell" --build "$scratch/draw"
done

# transistor generator
for fingers in 1 8 64; do
    measure "fet nf $fingers" pcell "$tumo" pcell fet --type nfet_01v8 --w 1 --l 0.15 --nf "$fingers" \
        --out "$scratch/nfet_nf$fingers.gds"
done

{
    echo "# Benchmark"
    echo
    echo "Written by \`make bench\` (tests/bench/bench.sh) on a machine with $(nproc) cores."
    echo "Each command ran $runs times. The time is the median wall time, read by the shell around each run."
    echo "The memory is the largest maximum resident set size that \`/usr/bin/time -v\` reported."
    echo "Drawing one cell should stay under $wall_target_ms ms and $memory_target_mb MB, and a row over either is marked."
    echo "The transistor generator rows have no target."
    echo
    if [[ ${#cells[@]} -eq 0 ]]; then
        echo "cells/ held no .cell source, so no drawing was timed."
        echo
    fi
    echo "| item | command | time (ms) | memory (MB) | over target |"
    echo "|---|---|---|---|---|"
    printf '%s\n' "${rows[@]}"
} > "$report"

echo "bench: wrote $report"
exit $status
