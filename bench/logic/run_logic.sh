#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh: controller reset, tracking and sequence testbenches
# ------------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/../.."
mkdir -p build/logic

# ------------------------------------------------------------------------------
# Build and run one testbench, keeping its log
# ------------------------------------------------------------------------------

run_bench() {
    local bench=$1
    iverilog -g2012 -Wall -I bench/logic -s "$bench" -o "build/logic/$bench.vvp" \
        "bench/logic/$bench.sv" rtl/*.sv
    vvp -n "build/logic/$bench.vvp" > "build/logic/$bench.log"
}

# A bench that stops before its result line did not run
result() {
    local bench=$1 figure=$2 line
    line=$(grep -E "^$figure = [0-9]+$" "build/logic/$bench.log" || true)
    if [[ -z $line ]]; then
        echo "$bench: no $figure line in build/logic/$bench.log" >&2
        exit 1
    fi
    grep -E "^(UNKNOWN|FAIL) " "build/logic/$bench.log" || true
    echo "$line"
}

run_bench reset_tb
run_bench track_tb
run_bench sequence_tb

result reset_tb unknown_outputs
result track_tb track_failures
result sequence_tb sequence_failures
