// KIERS sequencer for d_cosim

`timescale 1ns/10ps

// The vectors ascend because ivlng maps the first net of a d_cosim port list
// to the leftmost bit, so list position K is bit K here.
module sequencer_cosim (
    input  logic [0:22] in,
    output logic [0:28] out
);

    logic [15:0] step_ticks;
    logic [11:0] tap_sel;
    logic [5:0]  ref_sel;
    logic [6:0]  el_sel;
    logic        latch_clk, arm, dir, short;

    // Unpack the vectors bit by bit
    always_comb begin
        for (int k = 0; k < 16; k++) step_ticks[k] = in[4 + k];
        for (int k = 0; k < 12; k++) out[k] = tap_sel[k];
        out[12] = latch_clk;
        for (int k = 0; k < 6; k++) out[13 + k] = ref_sel[k];
        out[19] = arm;
        out[20] = dir;
        out[21] = short;
        for (int k = 0; k < 7; k++) out[22 + k] = el_sel[k];
    end

    sequencer core (
        .clk        (in[0]),
        .rst_n      (in[1]),
        .start      (in[2]),
        .polarity   (in[3]),
        .step_ticks (step_ticks),
        .fire       (in[20]),
        .phase      (in[21]),
        .below      (in[22]),
        .tap_sel    (tap_sel),
        .latch_clk  (latch_clk),
        .ref_sel    (ref_sel),
        .arm        (arm),
        .dir        (dir),
        .short      (short),
        .el_sel     (el_sel)
    );

endmodule
