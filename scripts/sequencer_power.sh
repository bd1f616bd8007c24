#!/usr/bin/env bash
# Sequencer idle power estimate
set -euo pipefail

out=build/power
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
liberty=$cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
mkdir -p $out
sources=$(make -s print-rtl)

# Synthesise onto sky130_fd_sc_hd
echo "sequencer_power: synthesising rtl/sequencer.sv"
yosys -q -l $out/synth.log -p "
  read_slang $sources --top sequencer
  synth -flatten -top sequencer
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
  opt_clean
  tee -o $out/cells.txt stat -liberty $liberty
  write_verilog -noattr -noexpr $out/sequencer_syn.v"

# Simulate the idle run on the netlist
echo "sequencer_power: simulating 200 us of idle rail service"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY='#1' -o $out/idle.vvp -s idle_tb \
  scripts/power/idle_tb.sv $out/sequencer_syn.v $cells/verilog/primitives.v $cells/verilog/sky130_fd_sc_hd.v
(cd $out && vvp -n idle.vvp > idle.log)

# Read the activity into OpenSTA
echo "sequencer_power: reporting power with OpenSTA"
LIBERTY=$liberty NETLIST=$out/sequencer_syn.v VCD=$out/idle.vcd sta -no_init -no_splash -exit scripts/power/idle_power.tcl > $out/power.log 2>&1
total=$(awk '$1 == "Total" && NF >= 5 {print $5}' $out/power.log)
if [ -z "$total" ]; then
  echo "sequencer_power: no Total line in $out/power.log" >&2
  exit 1
fi
python3 -c "import sys; print(f'{float(sys.argv[1]) * 1e6:.3f}')" "$total" > $out/sequencer_idle_uw.txt
echo "sequencer_power: idle estimate $(cat $out/sequencer_idle_uw.txt) uW"
