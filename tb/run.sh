#!/usr/bin/env bash
# Logic benches of the sequencer in the generator model, for signoff's command bench logic
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
log=$out/summary.log
: > "$log"
status=0

# Compile and run one bench, and print its figure only when both went through and the
# bench printed it exactly once. A missing figure fails the run instead of reading as zero.
run_bench() {
    local bench=$1 figure=$2
    local image=$out/$bench.vvp
    local bench_log=$out/$bench.log
    local lines

    rm -f "$image" "$bench_log"
    if ! iverilog -g2012 -Wall -o "$image" "$root/model/cobwave.sv" "$root/rtl/sequencer.sv" \
        "$root/tb/$bench.sv" > "$out/$bench.compile.log" 2>&1; then
        echo "$bench: compile failed, see $out/$bench.compile.log" | tee -a "$log" >&2
        status=1
        return
    fi

    if ! vvp -n "$image" > "$bench_log" 2>&1; then
        echo "$bench: vvp exited with an error, see $bench_log" | tee -a "$log" >&2
        status=1
        return
    fi

    lines=$(grep -cE "^$figure = [0-9]+$" "$bench_log")
    if [ "$lines" -ne 1 ]; then
        echo "$bench: $lines lines of $figure in $bench_log, expected 1" | tee -a "$log" >&2
        status=1
        return
    fi
    grep -E "^$figure = [0-9]+$" "$bench_log"
    grep -E "^(FAIL|UNKNOWN)" "$bench_log" | head -20 >> "$log"
}

run_bench logic_tb failures
run_bench reset_tb unknown_outputs
exit $status
