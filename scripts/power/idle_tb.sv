// Sequencer idle activity
`timescale 1ns/10ps
module idle_tb;
  reg clk = 0;
  reg rst_n = 0;
  reg phase = 1;
  reg fire = 0;
  wire below;
  wire [28:0] out;

  // Every rail inside its band: service taps read above vref, bleed taps below
  assign below = |out[11:6];

  sequencer_cosim dut (.in({below, phase, fire, 16'd16667, 1'b0, 1'b0, rst_n, clk}), .out(out));

  always #50 clk = ~clk;

  // Coil at 125 kHz: phase high in the negative half, fire high above the rail
  always #4000 phase = ~phase;
  always @(phase) fire <= #1500 ~phase;

  initial begin
    $dumpfile("idle.vcd");
    $dumpvars(0, idle_tb.dut);
    #1000 rst_n = 1;
    #199000 $finish;
  end
endmodule
