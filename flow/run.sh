#!/usr/bin/env bash
# stock OpenROAD flow of the sequencer on sky130hd; prints routing violations, slack and size
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")/orfs
rm -rf "$work"
mkdir -p "$work"

# flags and variables of an enclosing make (make test) must not reach the flow's own make
unset MAKEFLAGS MFLAGS MAKELEVEL

# the flow's lvs target fails as installed, so the run stops after the final report
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FARSPAN_ROOT="$root" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow_seconds = $(( $(date +%s) - start ))"

python3 flow/figures.py "$work"
