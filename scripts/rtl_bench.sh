#!/usr/bin/env bash
# Sequencer testbench for signoff
set -euo pipefail
cd "$(dirname "$0")/.."
bench=${1:?usage: rtl_bench.sh reset_tb|sequencer_tb}
mkdir -p build/rtl

# Build and run the testbench, which prints its own figures
echo "rtl_bench: building tests/rtl/$bench.sv"
iverilog -g2012 -o build/rtl/$bench.vvp -s $bench $(make -s print-rtl) tests/rtl/$bench.sv
echo "rtl_bench: running $bench"
vvp -n build/rtl/$bench.vvp
