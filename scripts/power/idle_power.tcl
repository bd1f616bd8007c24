# Sequencer idle power
read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design sequencer
create_clock -name clk -period 100 [get_ports {in[0]}]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
read_vcd -scope idle_tb/dut $env(VCD)
report_power
