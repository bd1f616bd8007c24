#!/bin/sh
# Sequencer testbenches in Icarus
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
status=0

for bench in reset_tb sequencer_tb; do
    echo "building $bench"
    iverilog -g2012 -o build/rtl/$bench.vvp -s $bench $(make -s print-rtl) tests/rtl/$bench.sv
    echo "running $bench"
    vvp -n build/rtl/$bench.vvp | tee build/rtl/$bench.log
    # Fail on any failed check or a missing summary
    if ! tail -n 5 build/rtl/$bench.log | grep -q "^[0-9]* passed, 0 failed$"; then
        echo "$bench failed"
        status=1
    fi
done

exit $status
