// Sequencer idle activity
`timescale 1ns/10ps
module idle_tb;
  reg clk = 0;
  reg rst_n = 0;
  reg phase = 1;
  reg fire = 0;
  reg [15:0] step_ticks = 16'd16667;
  reg [0:23] in;
  wire below;
  wire [0:29] out;

  // Keep every rail in its band: service taps read above vref, bleed taps below
  assign below = |out[6:11];

  // Pack the wrapper's ascending input vector
  always @* begin
    in[0] = clk;
    in[1] = rst_n;
    in[2] = 1'b0;
    in[3] = 1'b0;
    for (int k = 0; k < 16; k++) in[4 + k] = step_ticks[k];
    in[20] = fire;
    in[21] = phase;
    in[22] = below;
    in[23] = 1'b1;
  end

  sequencer dut (.in(in), .out(out));

  always #50 clk = ~clk;

  // Model the coil at 125 kHz: phase high in the negative half, fire high above the rail
  always #4000 phase = ~phase;
  always @(phase) fire <= #1500 ~phase;

  initial begin
    $dumpfile("idle.vcd");
    $dumpvars(0, idle_tb.dut);
    #1000 rst_n = 1;
    #199000 $finish;
  end
endmodule
