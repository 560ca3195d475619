#!/usr/bin/env bash
# reset test of the sequencer in Icarus; prints unknown_outputs
set -euo pipefail

out="${SIGNOFF_DIR:-build/reset}"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/reset.vvp" benches/sequencer_reset.sv rtl/farspan_sequencer.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"

# a run that stopped early has no figure, and the count must come from a finished run
grep -q '^unknown_outputs = ' "$out/reset.log"
