#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run_logic.sh: controller testbenches in Icarus and their tally
# ------------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build}/logic
mkdir -p "$out"
rm -f "$out"/*.log "$out"/*.vvp

# ------------------------------------------------------------------------------
# Controller testbenches
# ------------------------------------------------------------------------------

run_bench() {
    local bench=$1
    iverilog -g2012 -Wall -I bench/logic -s "$bench" -o "$out/$bench.vvp" \
        "bench/logic/$bench.sv" rtl/*.sv
    vvp -n "$out/$bench.vvp" > "$out/$bench.log"
}

run_bench reset_tb
run_bench track_tb
run_bench sequence_tb

# ------------------------------------------------------------------------------
# Cases around the loop model
# ------------------------------------------------------------------------------
# One build for each parameter set, and one run for each case.

declare -A defines=([typical]="" [slow]="-D SLOW" [fast]="-D FAST" [weak_legs]="-D WEAK_LEGS")

cases=(
    "typical   cold_250"
    "typical   cold_400"
    "typical   cold_500"
    "weak_legs calibration_fails"
    "slow      boundary_slow_5"
    "slow      boundary_slow_9"
    "slow      boundary_slow_13"
    "fast      boundary_fast_1"
    "fast      boundary_fast_3"
    "fast      boundary_fast_5"
    "typical   lost_in_search"
    "typical   lost_in_calibration"
    "typical   lost_while_locked"
    "typical   lost_while_locked_cold"
    "typical   standby_in_search"
    "typical   standby_phases"
    "typical   standby_phases_cold"
    "typical   standby_near_vhigh_250"
    "typical   standby_near_vhigh_500"
    "typical   standby_near_vlow_250"
    "typical   standby_near_vlow_500"
    "typical   short_reset"
    "typical   holdoff_locked"
    "typical   reset_in_search"
    "typical   thermometer_top"
    "typical   thermometer_bottom"
    "typical   registers"
    "typical   bringup"
)

for set in typical slow fast weak_legs; do
    # shellcheck disable=SC2086
    iverilog -g2012 -Wall -I bench/logic ${defines[$set]} -s closed_loop_tb -o "$out/closed_loop_$set.vvp" \
        bench/logic/plan_params.svh model/*.sv rtl/*.sv bench/logic/closed_loop_tb.sv
done

case_logs=()
for entry in "${cases[@]}"; do
    read -r set name <<< "$entry"
    vvp -n "$out/closed_loop_$set.vvp" "+case=$name" > "$out/case_$name.log"
    case_logs+=("$out/case_$name.log")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# A bench that stops before its result line did not run.

line=$(grep -E "^unknown_outputs = [0-9]+$" "$out/reset_tb.log" || true)
if [[ -z $line ]]; then
    echo "reset_tb: no unknown_outputs line in $out/reset_tb.log" >&2
    exit 1
fi
grep -E "^UNKNOWN " "$out/reset_tb.log" || true
echo "$line"

cat "$out/track_tb.log" "$out/sequence_tb.log" "${case_logs[@]}" | grep -E "^FAIL " || true
python3 bench/logic/tally.py --listed bench/logic/listed_misses.txt \
    "$out/track_tb.log" "$out/sequence_tb.log" "${case_logs[@]}"
