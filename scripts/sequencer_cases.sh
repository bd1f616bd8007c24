#!/usr/bin/env bash
# Sequencer directed cases for signoff
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/rtl

# Build and run the directed testbench, which prints directed_failures itself
echo "sequencer_cases: building tests/rtl/sequencer_tb.sv"
iverilog -g2012 -o build/rtl/sequencer_tb.vvp -s sequencer_tb $(make -s print-rtl) tests/rtl/sequencer_tb.sv
echo "sequencer_cases: running"
vvp -n build/rtl/sequencer_tb.vvp
