#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# build_ctrl_cosim.sh: compile the d_cosim controller for ngspice
# ------------------------------------------------------------------------------
# usage: bench/loop/build_ctrl_cosim.sh [CORNER]
set -euo pipefail

cd "$(dirname "$0")/../.."

corner=${1:-tt}
table=bench/loop/presets.csv

# Start codes from the corner's row
rows=$(awk -F, -v corner="$corner" 'NR > 1 && $1 == corner' "$table")
if [ "$(printf '%s\n' "$rows" | grep -c .)" -ne 1 ]; then
    echo "$table: no single row for corner $corner" >&2
    exit 1
fi
IFS=, read -r _ band legs pump <<< "$rows"
for code in "$band" "$legs" "$pump"; do
    if ! [[ $code =~ ^[0-9]+$ ]]; then
        echo "$table: code '$code' of corner $corner is not a whole number" >&2
        exit 1
    fi
done

# The loop bench starts every node, the tail's reference filter included,
# from its DC solution, so the controller is built without the filter wait
# and never raises fast.
mkdir -p build/rtl
iverilog -g2012 -s ctrl_cosim \
    -P ctrl_cosim.BAND_PRESET="$band" \
    -P ctrl_cosim.PUMP_PRESET="$pump" \
    -P ctrl_cosim.THERM_PRESET="$legs" \
    -P ctrl_cosim.FILTER_NS=0 \
    -o build/rtl/ctrl_cosim.vvp \
    bench/loop/ctrl_cosim.sv rtl/*.sv
echo "build/rtl/ctrl_cosim.vvp at $corner: band $band, $legs legs, pump code $pump"
