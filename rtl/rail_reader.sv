// Rail tap reader

`timescale 1ns/10ps

module rail_reader (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        below,
    input  logic        valid,
    input  logic [2:0]  position,
    input  logic        busy,
    input  logic        outgoing,
    input  logic        pulse_polarity,
    input  logic [5:0]  stale,
    output logic [11:0] tap_sel,
    output logic        sense_enable,
    output logic        latch_clk,
    output logic [5:0]  low,
    output logic [5:0]  high,
    output logic [5:0]  reached_low,
    output logic [5:0]  reached_high,
    output logic        surplus_up,
    output logic        surplus_down,
    output logic        rail_3v6_up,
    output logic        rail_3v6_read
);

    localparam int SLOT_CLOCKS = 40;
    localparam int SLOTS = 8;
    localparam logic [5:0] LATCH_ON = 6'd2;
    localparam logic [5:0] LATCH_OFF = 6'd3;
    localparam logic [5:0] SAMPLE = 6'd4;
    localparam logic [2:0] RAIL_1V8 = 3'd2;
    localparam logic [2:0] RAIL_3V6 = 3'd5;
    localparam logic [2:0] RETURN_POSITION = 3'd3;

    // Tap k < 6 is rail k's service tap, tap 6 + k its bleed tap
    function automatic logic [3:0] service_tap(input logic [2:0] rail);
        return 4'(rail);
    endfunction

    function automatic logic [3:0] bleed_tap(input logic [2:0] rail);
        return 4'(rail) + 4'd6;
    endfunction

    // Slot grid, free running
    logic [5:0] slot_clock;
    logic [2:0] slot;
    logic [3:0] other_tap;
    logic       slot_start;

    assign slot_start = slot_clock == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot_clock <= '0;
            slot       <= '0;
        end else if (slot_clock == 6'(SLOT_CLOCKS - 1)) begin
            slot_clock <= '0;
            slot       <= 3'(slot + 3'd1);
        end else begin
            slot_clock <= slot_clock + 6'd1;
        end
    end

    // Rails that the electrode moves during a step
    // The rail that gives current is read on its service tap, the one that takes it on its bleed tap.
    logic       stepping;
    logic       active_gives;
    logic [2:0] active_rail;
    logic       source_known, sink_known;
    logic [2:0] source_rail, sink_rail;

    assign stepping     = busy && position != RETURN_POSITION;
    assign active_gives = outgoing ^ pulse_polarity;
    assign active_rail  = position - 3'd1;
    assign source_known = stepping && (active_gives ? position != 3'd0 : 1'b1);
    assign sink_known   = stepping && (active_gives ? 1'b1 : position != 3'd0);
    assign source_rail  = active_gives ? active_rail : RAIL_1V8;
    assign sink_rail    = active_gives ? RAIL_1V8 : active_rail;

    // Pick the tap of the next slot
    logic [3:0] next_tap;
    logic       use_other;

    logic [2:0] next_slot;

    assign next_slot = 3'(slot + 3'd1);

    always_comb begin
        use_other = 1'b0;
        next_tap  = other_tap;
        case (next_slot)
            3'd0, 3'd4: if (source_known) next_tap = service_tap(source_rail); else use_other = 1'b1;
            3'd1, 3'd5: if (sink_known) next_tap = bleed_tap(sink_rail); else use_other = 1'b1;
            3'd2:       next_tap = bleed_tap(RAIL_3V6);
            3'd6:       next_tap = service_tap(RAIL_3V6);
            default:    use_other = 1'b1;
        endcase
    end

    // Decision timing within a slot
    // The next slot's tap is selected right after this slot's decision, so that the charge the mux
    // output carries over from the last tap has 3.6 us to leave the hold capacitor before it is read.
    // During a pulse the preamplifier stays enabled between decisions, which halves the time points
    // a decision costs the whole-channel decks, at about 5 uW that the idle budget does not carry.
    logic [3:0] tap;
    logic       reading;
    logic       read_clk;

    assign reading = slot_start || (slot_clock >= LATCH_ON && slot_clock <= SAMPLE);

    clock_gate read_gate (.clk, .enable(!rst_n | reading), .gated_clk(read_clk));

    always_ff @(posedge read_clk or negedge rst_n) begin
        if (!rst_n) begin
            // tap 0 is selected in reset, so that the first slot's decision is made on the tap it is stored for
            tap          <= '0;
            tap_sel      <= 12'(1);
            sense_enable <= 1'b0;
            latch_clk    <= 1'b0;
            other_tap    <= '0;
        end else begin
            if (slot_start)
                sense_enable <= 1'b1;
            if (slot_clock == LATCH_ON)
                latch_clk <= 1'b1;
            if (slot_clock == LATCH_OFF) begin
                latch_clk    <= 1'b0;
                sense_enable <= busy;
            end
            if (slot_clock == SAMPLE) begin
                tap     <= next_tap;
                tap_sel <= 12'(1) << next_tap;
                if (use_other)
                    other_tap <= (other_tap == 4'd11) ? '0 : other_tap + 4'd1;
            end
        end
    end

    // Keep each tap's last two valid decisions
    // An invalid decision is dropped. A decision is fresh once it is newer than the
    // rail's last window and its blanking time, which the service holds in stale.
    logic [11:0] newest_below, older_below, newest_valid, older_valid, fresh;
    logic        strobe;
    logic [11:0] stale_taps;
    logic        store_clk;

    assign strobe     = slot_clock == SAMPLE && valid;
    assign stale_taps = {stale, stale};

    clock_gate store_gate (.clk, .enable(!rst_n | strobe | (|stale)), .gated_clk(store_clk));

    always_ff @(posedge store_clk or negedge rst_n) begin
        if (!rst_n) begin
            newest_below <= '0;
            older_below  <= '0;
            newest_valid <= '0;
            older_valid  <= '0;
            fresh        <= '0;
        end else begin
            if (strobe) begin
                older_below[tap]  <= newest_below[tap];
                older_valid[tap]  <= newest_valid[tap];
                newest_below[tap] <= below;
                newest_valid[tap] <= 1'b1;
                fresh[tap]        <= 1'b1;
            end
            for (int k = 0; k < 12; k++)
                if (stale_taps[k]) fresh[k] <= 1'b0;
        end
    end

    // Rail states for the service
    logic [11:0] agree_below, agree_above;

    assign agree_below = fresh & newest_valid & older_valid & newest_below & older_below;
    assign agree_above = fresh & newest_valid & older_valid & ~newest_below & ~older_below;

    assign low          = agree_below[5:0];
    assign high         = agree_above[11:6];
    assign reached_low  = fresh[5:0] & ~newest_below[5:0];
    assign reached_high = fresh[11:6] & newest_below[11:6];
    assign rail_3v6_up   = newest_valid[5] & ~newest_below[5];
    assign rail_3v6_read = newest_valid[5];

    // Step the surplus short on each new agreeing pair of rail_3v6's taps
    logic pair_below, pair_above;

    assign pair_below   = below & newest_valid[tap] & newest_below[tap];
    assign pair_above   = ~below & newest_valid[tap] & ~newest_below[tap];
    assign surplus_up   = strobe && tap == bleed_tap(RAIL_3V6) && pair_above;
    assign surplus_down = strobe && tap == service_tap(RAIL_3V6) && pair_below;

endmodule
