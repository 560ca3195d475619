#!/usr/bin/env bash
# self-checking sequencer bench against the model's analog part; prints failures
set -euo pipefail

out="${SIGNOFF_DIR:-build/seq}"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/seq.vvp" benches/sequencer_bench.sv model/farspan_analog.sv \
  rtl/farspan_sequencer.sv
vvp -n "$out/seq.vvp" | tee "$out/seq.log"

# a run that stopped early has no figure, and the count must come from a finished run
grep -q '^failures = ' "$out/seq.log"
