// KIERS sequencer

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        polarity,
    input  logic [15:0] step_ticks,
    input  logic        fire,
    input  logic        phase,
    input  logic        below,
    output logic [11:0] tap_sel,
    output logic        latch_clk,
    output logic [5:0]  ref_sel,
    output logic        arm,
    output logic        dir,
    output logic        short,
    output logic [6:0]  el_sel
);

    localparam int SETTLE_CLOCKS = 10;
    localparam int BLEED_SETTLE_CLOCKS = 2;
    localparam int LAST_MEASURE_START = 26;
    localparam int SLOT_CLOCKS = 80;
    localparam int MAX_EXTRA = 6;
    localparam int STEPS = 12;
    localparam logic [2:0] RAIL_1V8 = 3'd2;
    localparam logic [2:0] RAIL_3V6 = 3'd5;
    localparam logic [2:0] RETURN_POSITION = 3'd3;

    // Stop each timer at the lowest value that passes every comparison made on it.
    // Its clock can then stay gated for the rest of the cycle.
    localparam logic [3:0] SETTLE_LIMIT = 4'(SETTLE_CLOCKS - 1);
    localparam logic [4:0] HALF_LIMIT = 5'(LAST_MEASURE_START + 1);

    typedef enum logic [1:0] {NONE, FILL, BLEED} service_t;

    typedef enum logic [3:0] {
        IDLE, SETTLE, LATCH, FILL_CHECK, FILL_READ, BLEED_SETTLE, BLEED_LATCH, BLEED_CHECK, BLEED_READ,
        TIMED, BLEED_WAIT, ARMED, WINDOW, SHORT_WAIT, SHORTED
    } state_t;

    // Synchronisers
    logic [1:0] phase_sync;
    logic       phase_last;
    logic [1:0] start_sync;
    logic       fire_meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_sync <= '0;
            phase_last <= 1'b0;
            start_sync <= '0;
            fire_meta  <= 1'b0;
        end else begin
            phase_sync <= {phase_sync[0], phase};
            phase_last <= phase_sync[1];
            start_sync <= {start_sync[0], start};
            fire_meta  <= fire;
        end
    end

    // The state register is the second stage of the fire synchroniser, so
    // that arm can drop N-2 periods after the synchronised edge even for N = 2.
    logic phase_high, phase_rise, phase_fall, active;
    assign phase_high = phase_sync[1];
    assign phase_rise = phase_sync[1] & ~phase_last;
    assign phase_fall = ~phase_sync[1] & phase_last;
    assign active     = fire_meta ^ dir;

    // Open every gate that feeds a reset register while reset is held, because a
    // simulator that starts with rst_n already low gives no reset edge to act on.
    logic resetting;
    assign resetting = !rst_n;

    // Electrode stepping
    logic        busy;
    logic        pulse_polarity;
    logic [15:0] pulse_ticks;
    logic [15:0] tick_count;
    logic [3:0]  step;
    logic [1:0]  dead_count;
    logic [2:0]  position;
    logic [2:0]  next_position;
    logic [15:0] command_ticks;
    logic        start_accept;
    logic        step_due;
    logic        command_clk, tick_clk, step_clk;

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

    assign start_accept  = start_sync[1] & ~busy & (dead_count == 2'd0);
    assign step_due      = busy & (tick_count == 16'd0);
    assign command_ticks = (step_ticks < 16'd16) ? 16'd16 : step_ticks;
    assign position      = busy ? step_position(step, pulse_polarity) : RETURN_POSITION;
    assign next_position = step_position(step + 4'd1, pulse_polarity);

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
    logic step_active;

    assign step_active = start_accept | step_due | (dead_count != 2'd0);

    clock_gate step_gate (.clk, .enable(resetting | step_active), .gated_clk(step_clk));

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

    // Rails to measure this cycle
    logic [2:0] round_robin;
    logic [8:0] candidates;
    logic [2:0] candidate [3];

    function automatic logic [8:0] pick_candidates(input logic pulse, input logic [2:0] at, input logic [2:0] first_other);
        logic [5:0] taken;
        logic [2:0] pick;
        logic [8:0] picked;
        int count;
        taken  = '0;
        picked = {3{RAIL_3V6}};
        count  = 0;
        for (int k = 0; k < 9; k++) begin
            // In-use rails first, then rail_3v6, then the rest in turn
            if (k == 0)      pick = at - 3'd1;
            else if (k == 1) pick = RAIL_1V8;
            else if (k == 2) pick = RAIL_3V6;
            else             pick = (first_other + 3'(k - 3) >= 3'd6) ? first_other + 3'(k - 3) - 3'd6
                                                                     : first_other + 3'(k - 3);
            if (count < 3 && !taken[pick] && (k >= 2 || (pulse && (k == 1 || at != 3'd0)))) begin
                picked[3*count +: 3] = pick;
                taken[pick] = 1'b1;
                count++;
            end
        end
        return picked;
    endfunction

    assign candidates   = pick_candidates(busy, position, round_robin);
    assign candidate[0] = candidates[2:0];
    assign candidate[1] = candidates[5:3];
    assign candidate[2] = candidates[8:6];

    // Rail service
    state_t      state;
    logic [2:0]  queue [2];
    logic [1:0]  list_index;
    logic [2:0]  rail;
    logic [3:0]  settle;
    logic [4:0]  half_count;
    logic        measured;
    logic        surplus;
    logic [2:0]  window_count;
    logic [2:0]  extra [6];
    service_t    last_service [6];
    logic [6:0]  slot_count;
    logic        slot_odd;
    logic [2:0]  slot_other;
    logic [2:0]  slot_rail;
    logic [2:0]  fill_extra;
    logic [2:0]  bleed_extra;
    logic [2:0]  queued_rail;
    logic        more_rails;
    logic        measure_start;

    function automatic logic [11:0] service_tap(input logic [2:0] k);
        return 12'(1) << k;
    endfunction

    function automatic logic [11:0] bleed_tap(input logic [2:0] k);
        return 12'(1) << (k + 4'd6);
    endfunction

    function automatic logic [5:0] reference(input logic [2:0] k);
        return 6'(1) << k;
    endfunction

    // Lengthen the window while a rail keeps needing the same service
    function automatic logic [2:0] lengthen(input logic [2:0] now, input service_t last, input service_t wanted);
        if (last != wanted) return 3'd0;
        return (now == 3'(MAX_EXTRA)) ? now : now + 3'd1;
    endfunction

    // Short the coil at the next fall of phase if rail_3v6 is in surplus
    function automatic state_t end_of_list(input logic more, input logic in_surplus, input logic negative_half);
        if (more) return SETTLE;
        if (in_surplus && negative_half) return SHORT_WAIT;
        return IDLE;
    endfunction

    assign slot_rail     = slot_odd ? slot_other : RAIL_3V6;
    // Keep rail_3v6's fills at the shortest window. At a low coil peak its crossing lies near the
    // top of the swing, where a longer window outlasts the tank current and hands charge back.
    assign fill_extra    = (rail == RAIL_3V6) ? 3'd0 : lengthen(extra[rail], last_service[rail], FILL);
    assign bleed_extra   = lengthen(extra[rail], last_service[rail], BLEED);
    assign queued_rail   = queue[list_index[0]];
    assign more_rails    = list_index != 2'd2 && half_count <= 5'(LAST_MEASURE_START);
    assign measure_start = state == IDLE && phase_high && !measured && half_count <= 5'(LAST_MEASURE_START);

    // Next values of the service registers
    state_t      state_next;
    logic [11:0] tap_next;
    logic [5:0]  ref_next;
    logic        latch_clk_next, arm_next, dir_next, short_next;
    logic [1:0]  list_index_next;
    logic [2:0]  rail_next;
    logic [3:0]  settle_next;
    logic [4:0]  half_count_next;
    logic        measured_next;
    logic        surplus_next;
    logic [2:0]  window_count_next;
    logic        history_write;
    logic [2:0]  history_extra;
    service_t    history_service;

    always_comb begin
        state_next        = state;
        tap_next          = tap_sel;
        ref_next          = ref_sel;
        latch_clk_next    = latch_clk;
        arm_next          = arm;
        dir_next          = dir;
        short_next        = short;
        list_index_next   = list_index;
        rail_next         = rail;
        settle_next       = settle;
        half_count_next   = half_count;
        measured_next     = measured;
        surplus_next      = surplus;
        window_count_next = window_count;
        history_write     = 1'b0;
        history_extra     = '0;
        history_service   = NONE;

        // Time since the tap changed, and into the negative half
        if (settle != SETTLE_LIMIT) settle_next = settle + 4'd1;
        if (!phase_high) begin
            half_count_next = '0;
            measured_next   = 1'b0;
        end else if (half_count != HALF_LIMIT) begin
            half_count_next = half_count + 5'd1;
        end

        case (state)
            IDLE: begin
                // Select the first rail ahead of the measurement
                if (tap_sel != service_tap(candidate[0]) || ref_sel != reference(candidate[0])) begin
                    tap_next    = service_tap(candidate[0]);
                    ref_next    = reference(candidate[0]);
                    settle_next = '0;
                end
                if (phase_high && !measured) measured_next = 1'b1;
                if (measure_start) begin
                    list_index_next = '0;
                    rail_next       = candidate[0];
                    surplus_next    = 1'b0;
                    state_next      = SETTLE;
                end
            end

            SETTLE: begin
                if (settle >= 4'(SETTLE_CLOCKS - 1)) begin
                    latch_clk_next = 1'b1;
                    state_next     = LATCH;
                end
            end

            LATCH: begin
                latch_clk_next = 1'b0;
                if (below) begin
                    state_next = FILL_CHECK;
                end else if (surplus) begin
                    state_next = end_of_list(more_rails, 1'b1, phase_high);
                end else begin
                    tap_next    = bleed_tap(rail);
                    settle_next = '0;
                    state_next  = BLEED_SETTLE;
                end
            end

            // Decide once more before any service. A StrongARM decision that fails to resolve leaves
            // the previous tap's answer in the latch, so only two agreeing answers start a window.
            FILL_CHECK: begin
                latch_clk_next = 1'b1;
                state_next     = FILL_READ;
            end

            FILL_READ: begin
                latch_clk_next = 1'b0;
                if (!below) begin
                    state_next = end_of_list(more_rails, surplus, phase_high);
                end else begin
                    // Fill, timed from phase if the comparator already reads high
                    history_write     = 1'b1;
                    history_extra     = fill_extra;
                    history_service   = FILL;
                    window_count_next = fill_extra;
                    dir_next          = 1'b0;
                    if (!fire_meta) begin
                        arm_next   = 1'b1;
                        state_next = ARMED;
                    end else if (phase_high) begin
                        state_next = TIMED;
                    end else begin
                        state_next = IDLE;
                    end
                end
            end

            BLEED_SETTLE: begin
                if (settle >= 4'(BLEED_SETTLE_CLOCKS - 1)) begin
                    latch_clk_next = 1'b1;
                    state_next     = BLEED_LATCH;
                end
            end

            BLEED_LATCH: begin
                latch_clk_next = 1'b0;
                if (below) begin
                    history_write = 1'b1;
                    state_next    = end_of_list(more_rails, surplus, phase_high);
                end else begin
                    state_next = BLEED_CHECK;
                end
            end

            BLEED_CHECK: begin
                latch_clk_next = 1'b1;
                state_next     = BLEED_READ;
            end

            BLEED_READ: begin
                latch_clk_next = 1'b0;
                if (below) begin
                    history_write = 1'b1;
                    state_next    = end_of_list(more_rails, surplus, phase_high);
                end else if (rail == RAIL_3V6) begin
                    // Never bleed rail_3v6, which only hands charge back to the tank
                    surplus_next = 1'b1;
                    state_next   = end_of_list(more_rails, 1'b1, phase_high);
                end else begin
                    history_write     = 1'b1;
                    history_extra     = bleed_extra;
                    history_service   = BLEED;
                    window_count_next = bleed_extra;
                    dir_next          = 1'b1;
                    state_next        = BLEED_WAIT;
                end
            end

            TIMED: begin
                if (phase_fall) begin
                    arm_next = 1'b1;
                    if (fire_meta) begin
                        window_count_next = window_count + 3'd1;
                        state_next        = WINDOW;
                    end else begin
                        state_next = ARMED;
                    end
                end
            end

            BLEED_WAIT: begin
                // Arm a bleed only once the rising crossing is seen
                if (phase_rise) begin
                    dir_next   = 1'b0;
                    state_next = IDLE;
                end else if (!active) begin
                    arm_next   = 1'b1;
                    state_next = ARMED;
                end
            end

            ARMED: begin
                if (active) begin
                    if (window_count == 3'd0) begin
                        arm_next   = 1'b0;
                        dir_next   = 1'b0;
                        state_next = IDLE;
                    end else begin
                        window_count_next = window_count - 3'd1;
                        state_next        = WINDOW;
                    end
                end else if (phase_rise) begin
                    // Drop an arm that never fired, and measure again at once
                    arm_next   = 1'b0;
                    dir_next   = 1'b0;
                    state_next = IDLE;
                end
            end

            WINDOW: begin
                if (window_count == 3'd0) begin
                    arm_next   = 1'b0;
                    dir_next   = 1'b0;
                    state_next = IDLE;
                end else begin
                    window_count_next = window_count - 3'd1;
                end
            end

            SHORT_WAIT: begin
                if (phase_fall) begin
                    short_next = 1'b1;
                    state_next = SHORTED;
                end else if (!phase_high) begin
                    state_next = IDLE;
                end
            end

            SHORTED: begin
                // Measure one rail in each slot while the coil is stopped
                case (slot_count)
                    7'd0: begin
                        tap_next = service_tap(slot_rail);
                        ref_next = reference(slot_rail);
                    end
                    7'(SETTLE_CLOCKS): latch_clk_next = 1'b1;
                    7'(SETTLE_CLOCKS + 1): begin
                        latch_clk_next = 1'b0;
                        if (below) begin
                            short_next = 1'b0;
                            state_next = IDLE;
                        end else if (slot_rail == RAIL_3V6) begin
                            tap_next = bleed_tap(RAIL_3V6);
                        end
                    end
                    7'(SETTLE_CLOCKS + 1 + BLEED_SETTLE_CLOCKS): begin
                        if (slot_rail == RAIL_3V6) latch_clk_next = 1'b1;
                    end
                    7'(SETTLE_CLOCKS + 2 + BLEED_SETTLE_CLOCKS): begin
                        latch_clk_next = 1'b0;
                        if (slot_rail == RAIL_3V6 && below) begin
                            short_next = 1'b0;
                            state_next = IDLE;
                        end
                    end
                    default: ;
                endcase
            end

            default: state_next = IDLE;
        endcase

        // Go to the next rail of the list
        if ((state == LATCH && !below && surplus) ||
            (state == FILL_READ && !below) ||
            (state == BLEED_LATCH && below) ||
            (state == BLEED_READ && (below || rail == RAIL_3V6))) begin
            if (more_rails) begin
                list_index_next = list_index + 2'd1;
                rail_next       = queued_rail;
                tap_next        = service_tap(queued_rail);
                ref_next        = reference(queued_rail);
                settle_next     = '0;
            end
        end
    end

    // Service state, outputs and window
    logic control_clk;
    logic control_change;
    logic reads_fire;

    // Keep the gate open in every state that reads fire_meta, so that the first
    // synchroniser stage never decides whether the clock runs.
    assign reads_fire = state == FILL_READ || state == TIMED || state == BLEED_WAIT || state == ARMED;

    assign control_change = {state_next, latch_clk_next, arm_next, dir_next, short_next,
                             list_index_next, rail_next, surplus_next, window_count_next} !=
                            {state, latch_clk, arm, dir, short, list_index, rail, surplus, window_count};

    clock_gate control_gate (.clk, .enable(resetting | reads_fire | control_change), .gated_clk(control_clk));

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            latch_clk    <= 1'b0;
            arm          <= 1'b0;
            dir          <= 1'b0;
            short        <= 1'b0;
            list_index   <= '0;
            rail         <= '0;
            surplus      <= 1'b0;
            window_count <= '0;
        end else begin
            state        <= state_next;
            latch_clk    <= latch_clk_next;
            arm          <= arm_next;
            dir          <= dir_next;
            short        <= short_next;
            list_index   <= list_index_next;
            rail         <= rail_next;
            surplus      <= surplus_next;
            window_count <= window_count_next;
        end
    end

    // Tap and reference selects
    logic select_clk;
    logic select_change;

    assign select_change = tap_next != tap_sel || ref_next != ref_sel;

    clock_gate select_gate (.clk, .enable(resetting | select_change), .gated_clk(select_clk));

    always_ff @(posedge select_clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_sel <= '0;
            ref_sel <= '0;
        end else begin
            tap_sel <= tap_next;
            ref_sel <= ref_next;
        end
    end

    // Settle and half-cycle timers
    logic timer_clk;
    logic timer_change;

    assign timer_change = {settle_next, half_count_next, measured_next} != {settle, half_count, measured};

    clock_gate timer_gate (.clk, .enable(resetting | timer_change), .gated_clk(timer_clk));

    always_ff @(posedge timer_clk or negedge rst_n) begin
        if (!rst_n) begin
            settle     <= '0;
            half_count <= '0;
            measured   <= 1'b0;
        end else begin
            settle     <= settle_next;
            half_count <= half_count_next;
            measured   <= measured_next;
        end
    end

    // Rail list of each measurement
    logic list_clk;

    clock_gate list_gate (.clk, .enable(resetting | measure_start), .gated_clk(list_clk));

    always_ff @(posedge list_clk) begin
        if (measure_start) begin
            queue[0] <= candidate[1];
            queue[1] <= candidate[2];
        end
    end

    always_ff @(posedge list_clk or negedge rst_n) begin
        if (!rst_n)
            round_robin <= '0;
        else if (measure_start)
            round_robin <= (round_robin == 3'd5) ? 3'd0 : round_robin + 3'd1;
    end

    // Service history of each rail
    logic history_clk;
    logic history_change;

    assign history_change = history_write && (history_extra != extra[rail] || history_service != last_service[rail]);

    clock_gate history_gate (.clk, .enable(resetting | history_change), .gated_clk(history_clk));

    always_ff @(posedge history_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 6; k++) begin
                extra[k]        <= '0;
                last_service[k] <= NONE;
            end
        end else if (history_write) begin
            extra[rail]        <= history_extra;
            last_service[rail] <= history_service;
        end
    end

    // Slots of the surplus short
    logic slot_clk;
    logic slot_active;

    assign slot_active = state == SHORTED || (state == SHORT_WAIT && phase_fall);

    clock_gate slot_gate (.clk, .enable(resetting | slot_active), .gated_clk(slot_clk));

    always_ff @(posedge slot_clk) begin
        if (state == SHORT_WAIT) begin
            slot_count <= '0;
            slot_odd   <= 1'b0;
        end else if (state == SHORTED) begin
            slot_count <= (slot_count == 7'(SLOT_CLOCKS - 1)) ? '0 : slot_count + 7'd1;
            if (slot_count == 7'(SLOT_CLOCKS - 1)) slot_odd <= ~slot_odd;
        end
    end

    always_ff @(posedge slot_clk or negedge rst_n) begin
        if (!rst_n)
            slot_other <= '0;
        else if (state == SHORTED && slot_count == 7'(SLOT_CLOCKS - 1) && slot_odd)
            slot_other <= (slot_other == 3'd4) ? 3'd0 : slot_other + 3'd1;
    end

endmodule
