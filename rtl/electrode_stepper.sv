// Electrode stepper

`timescale 1ns/10ps

module electrode_stepper (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        polarity,
    input  logic [15:0] step_ticks,
    output logic [6:0]  el_sel,
    output logic [2:0]  position,
    output logic        busy,
    output logic        outgoing,
    output logic        pulse_polarity
);

    localparam int STEPS = 12;
    localparam logic [2:0] RETURN_POSITION = 3'd3;

    // Synchronise start
    logic [1:0] start_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) start_sync <= '0;
        else        start_sync <= {start_sync[0], start};

    // Open every gate that feeds a reset register while reset is held, because a
    // simulator that starts with rst_n already low gives no reset edge to act on.
    logic resetting;
    assign resetting = !rst_n;

    logic [15:0] pulse_ticks;
    logic [15:0] tick_count;
    logic [3:0]  step;
    logic [1:0]  dead_count;
    logic [2:0]  next_position;
    logic [15:0] command_ticks;
    logic        start_accept;
    logic        step_due;
    logic        command_clk, tick_clk, step_clk;

    // Steps 0 to 4 visit the rails one, two, three, two and one away from the return
    function automatic logic [2:0] step_position(input logic [3:0] index, input logic negative);
        logic [1:0] offset;
        case (index)
            4'd0, 4'd4: offset = 2'd1;
            4'd1, 4'd3: offset = 2'd2;
            4'd2:       offset = 2'd3;
            default:    offset = 2'd0;
        endcase
        return negative ? RETURN_POSITION - 3'(offset) : RETURN_POSITION + 3'(offset);
    endfunction

    // Ignore start during a pulse, its short and the dead time after reset
    assign start_accept  = start_sync[1] & ~busy & (dead_count == 2'd0);
    assign step_due      = busy & (tick_count == 16'd0);
    assign command_ticks = (step_ticks < 16'd16) ? 16'd16 : step_ticks;
    assign position      = busy ? step_position(step, pulse_polarity) : RETURN_POSITION;
    assign next_position = step_position(step + 4'd1, pulse_polarity);
    assign outgoing      = busy & (step < 4'd3);

    // Latch the pulse command
    clock_gate command_gate (.clk, .enable(start_accept), .gated_clk(command_clk));

    always_ff @(posedge command_clk) begin
        pulse_polarity <= polarity;
        pulse_ticks    <= command_ticks;
    end

    // Count the clocks of each step
    clock_gate tick_gate (.clk, .enable(start_accept | busy), .gated_clk(tick_clk));

    always_ff @(posedge tick_clk) begin
        if (start_accept)
            tick_count <= command_ticks - 16'd1;
        else if (tick_count != 16'd0)
            tick_count <= tick_count - 16'd1;
        else if (step != 4'(STEPS - 1))
            tick_count <= pulse_ticks - 16'd1;
    end

    // Step and switch the electrode
    clock_gate step_gate (.clk, .enable(resetting | start_accept | step_due | (dead_count != 2'd0)),
                          .gated_clk(step_clk));

    always_ff @(posedge step_clk) begin
        if (start_accept)
            step <= '0;
        else if (step_due && step != 4'(STEPS - 1))
            step <= step + 4'd1;
    end

    always_ff @(posedge step_clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            dead_count <= 2'd2;
            el_sel     <= '0;
        end else begin
            // Close the new switch after the dead time
            if (dead_count != 2'd0) begin
                dead_count <= dead_count - 2'd1;
                if (dead_count == 2'd1)
                    el_sel <= 7'(1) << position;
            end

            if (start_accept) begin
                busy       <= 1'b1;
                el_sel     <= '0;
                dead_count <= 2'd2;
            end else if (step_due) begin
                if (step == 4'(STEPS - 1)) begin
                    busy <= 1'b0;
                end else if (next_position != position) begin
                    // Open the old switch and start the dead time
                    el_sel     <= '0;
                    dead_count <= 2'd2;
                end
            end
        end
    end

endmodule
