#!/usr/bin/env bash
# Sequencer reset test for signoff
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/rtl

# Build and run the reset test, which prints reset_unknowns itself
echo "logic_reset: building tests/rtl/reset_tb.sv"
iverilog -g2012 -o build/rtl/reset_tb.vvp -s reset_tb $(make -s print-rtl) tests/rtl/reset_tb.sv
echo "logic_reset: running"
vvp -n build/rtl/reset_tb.vvp
