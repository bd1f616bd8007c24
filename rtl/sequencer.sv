// KIERS sequencer

`timescale 1ns/10ps

// The vectors ascend, because d_cosim with Icarus maps the first net of a port
// list to the leftmost bit, so list position K is bit K.
//   in:  clk, rst_n, start, polarity, step_ticks[0:15], fire, phase, below, valid
//   out: tap_sel[0:11], sense_enable, latch_clk, ref_sel[0:5], arm, dir, short, el_sel[0:6]
module sequencer (
    input  logic [0:23] in,
    output logic [0:29] out
);

    logic        clk, rst_n, start, polarity, fire, phase, below, valid;
    logic [15:0] step_ticks;
    logic [11:0] tap_sel;
    logic [5:0]  ref_sel;
    logic [6:0]  el_sel;
    logic        sense_enable, latch_clk, arm, dir, short;

    // Unpack the vectors bit by bit
    assign {clk, rst_n, start, polarity} = in[0:3];
    assign {fire, phase, below, valid} = in[20:23];
    assign out[12:13] = {sense_enable, latch_clk};
    assign out[20:22] = {arm, dir, short};

    for (genvar k = 0; k < 16; k++) begin : step_ticks_bits
        assign step_ticks[k] = in[4 + k];
    end
    for (genvar k = 0; k < 12; k++) begin : tap_bits
        assign out[k] = tap_sel[k];
    end
    for (genvar k = 0; k < 6; k++) begin : ref_bits
        assign out[14 + k] = ref_sel[k];
    end
    for (genvar k = 0; k < 7; k++) begin : electrode_bits
        assign out[23 + k] = el_sel[k];
    end

    logic [2:0] position;
    logic       busy, outgoing, pulse_polarity;
    logic [5:0] low, high, reached_low, reached_high, stale;
    logic       surplus_up, surplus_down, rail_3v6_up, rail_3v6_read;

    electrode_stepper stepper (
        .clk, .rst_n, .start, .polarity, .step_ticks,
        .el_sel, .position, .busy, .outgoing, .pulse_polarity
    );

    rail_reader reader (
        .clk, .rst_n, .below, .valid, .position, .busy, .outgoing, .pulse_polarity, .stale,
        .tap_sel, .sense_enable, .latch_clk, .low, .high, .reached_low, .reached_high,
        .surplus_up, .surplus_down, .rail_3v6_up, .rail_3v6_read
    );

    rail_service service (
        .clk, .rst_n, .fire, .phase, .low, .high, .reached_low, .reached_high, .surplus_up, .surplus_down,
        .rail_3v6_up, .rail_3v6_read, .ref_sel, .arm, .dir, .short, .stale
    );

endmodule
