#!/bin/sh
# Runs the stock OpenROAD flow on the logic into the folder given: flow/run.sh OUT
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUT" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# ORFS rebuilds only what is older than its inputs, so every run starts empty
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

cd "$out"
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$out" \
    NUM_CORES="${NUM_CORES:-2}" \
    finish
