#!/usr/bin/env bash
# Sequencer reset test for signoff
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/rtl

# Build and run the reset test in Icarus
echo "logic_reset: building tests/rtl/reset_tb.sv"
sources=$(make -s print-rtl)
iverilog -g2012 -o build/rtl/reset_tb.vvp -s reset_tb $sources tests/rtl/reset_tb.sv
echo "logic_reset: running"
vvp -n build/rtl/reset_tb.vvp > build/rtl/reset_tb.log
cat build/rtl/reset_tb.log

# Pass on the count only where the test closed normally
count=$(sed -n 's/^ *reset_unknowns *= *\([0-9][0-9]*\) *$/\1/p' build/rtl/reset_tb.log | tail -n 1)
if [ -z "$count" ] || ! grep -q "^[0-9]* passed, [0-9]* failed$" build/rtl/reset_tb.log; then
  echo "logic_reset: the reset test printed no count or no summary" >&2
  exit 1
fi
echo "reset_unknowns = $count"
