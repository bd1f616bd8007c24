// Clock gate

`timescale 1ns/10ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    logic enable_held;

    // Hold the enable while the clock is high, so the gated clock never glitches
    always_latch
        if (!clk) enable_held <= enable;

    assign gated_clk = clk & enable_held;

endmodule
