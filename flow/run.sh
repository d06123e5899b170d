#!/bin/bash
# Sequencer through the stock OpenROAD flow, then its slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Fresh work folder
# make would otherwise keep results of an older RTL or SDC.
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-$(nproc)}" \
    >"$work/make.log" 2>&1 || { tail -n 40 "$work/make.log" >&2; exit 1; }

python3 "$root/flow/read_reports.py" "$work"
