#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh: controller through the ORFS flow on ASAP7
# ------------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow

# abc hangs under a long TMPDIR or without TERM
export TMPDIR=/tmp
export TERM=${TERM:-dumb}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${NUM_CORES:=2}"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# Every run starts from an empty folder, so no stage is taken from an older one.

rm -rf "$work"
mkdir -p "$work"

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$NUM_CORES" "$@"
}

start=$(date +%s)
flow finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
}
end=$(date +%s)
echo "flow: ORFS finished in $((end - start)) s" >&2

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 tools/flow_report.py "$work"
