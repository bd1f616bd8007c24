// Rail service and surplus short

`timescale 1ns/10ps

module rail_service (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fire,
    input  logic       phase,
    input  logic [5:0] low,
    input  logic [5:0] high,
    input  logic [5:0] reached_low,
    input  logic [5:0] reached_high,
    input  logic       surplus_up,
    input  logic       surplus_down,
    input  logic       rail_3v6_up,
    input  logic       rail_3v6_read,
    output logic [5:0] ref_sel,
    output logic       arm,
    output logic       dir,
    output logic       short,
    output logic [5:0] stale
);

    localparam int BASE_CLOCKS = 2;
    localparam logic [4:0] REF_CLOCKS = 5'd10;
    localparam logic [4:0] TIMED_CLOCKS = 5'd3;
    localparam logic [4:0] BLANK_CLOCKS = 5'd30;
    localparam logic [4:0] BLEED_CLOCKS = 5'd18;
    localparam logic [4:0] SHORT_MAX = 5'd16;
    localparam logic [5:0] SHORT_LEAD = 6'd30;
    localparam logic [2:0] RAIL_3V6 = 3'd5;
    // Clock periods after the synchronised fall of phase at which a look must find the coil above
    // rail_3v6 for its fill to be armed in the next cycle. The fall of phase comes about 0.25 us before
    // the coil leaves 0 V, and fire is seen two periods late through its synchroniser, so a look passes
    // a crossing up to about 1.9 us after the coil leaves 0 V, some 0.1 us before a 4.0 V peak.
    localparam logic [4:0] LOOK_CLOCKS = 5'd20;

    // Extra clock periods each rail's window may grow by
    // The longest window must deliver at most 0.8 of the rail's 60 mV band at a 5.0 V peak.
    function automatic logic [2:0] extra_limit(input logic [2:0] k);
        case (k)
            3'd0:       return 3'd1;
            3'd1, 3'd2: return 3'd2;
            3'd3, 3'd4: return 3'd3;
            default:    return 3'd0;
        endcase
    endfunction

    // Clock periods of a forced start-up window
    // A forced window takes the tank's current, about 0.1 A, for as long as it lasts, on top of the
    // tuning capacitor's charge at closure, so the windows grow with the rail's target, giving the
    // higher rails, which need the most charge, the longest. These windows are given only in the start-up
    // mode, from reset until rail_3v6 first reads at its service tap.
    function automatic logic [4:0] forced_clocks(input logic [2:0] k);
        return 5'd2 + 5'(k);
    endfunction

    typedef enum logic [1:0] {NONE, FILL, BLEED} service_t;
    typedef enum logic [2:0] {IDLE, SETTLE, BLEED_WAIT, TIMED_WAIT, TIMED_DELAY, ARMED, WINDOW} state_t;

    // Synchronisers
    logic [1:0] phase_sync;
    logic       phase_last;
    logic       fire_meta, fire_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_sync <= '0;
            phase_last <= 1'b0;
            fire_meta  <= 1'b0;
            fire_sync  <= 1'b0;
        end else begin
            phase_sync <= {phase_sync[0], phase};
            phase_last <= phase_sync[1];
            fire_meta  <= fire;
            fire_sync  <= fire_meta;
        end
    end

    logic phase_high, phase_rise, phase_fall;
    assign phase_high = phase_sync[1];
    assign phase_rise = phase_sync[1] & ~phase_last;
    assign phase_fall = ~phase_sync[1] & phase_last;

    // Pick the next rail in turn after the last one serviced, rail_3v6 first once a look found it ready
    state_t     state;
    service_t   kind;
    logic [2:0] rail, last_rail;
    logic       pick_found;
    service_t   pick_kind;
    logic [2:0] pick_rail;
    logic       ready_3v6, looking, filling_3v6, low_3v6;

    assign low_3v6 = low[RAIL_3V6];

    always_comb begin
        logic [2:0] candidate;
        pick_found = 1'b0;
        pick_kind  = NONE;
        pick_rail  = '0;
        if (ready_3v6 && low_3v6) begin
            pick_found = 1'b1;
            pick_kind  = FILL;
            pick_rail  = RAIL_3V6;
        end
        for (int k = 1; k <= 6; k++) begin
            candidate = (32'(last_rail) + k >= 6) ? 3'(32'(last_rail) + k - 6) : 3'(32'(last_rail) + k);
            if (!pick_found && low[candidate]) begin
                pick_found = 1'b1;
                pick_kind  = FILL;
                pick_rail  = candidate;
            end else if (!pick_found && high[candidate]) begin
                pick_found = 1'b1;
                pick_kind  = BLEED;
                pick_rail  = candidate;
            end
        end
    end

    // A fill of rail_3v6 whose crossing comes near the coil's peak takes charge back from the rail,
    // because the tank current turns before its window ends; that happens when the fills of the cycles
    // before have drained the tank. So rail_3v6's fill is armed only in the cycle after a look: a cycle
    // with rail_3v6 selected and no switch armed and no short, in which the coil was above rail_3v6
    // LOOK_CLOCKS periods after the fall of phase. With nothing taken from the tank in between, the
    // fill's crossing comes no later, as a drained tank grows back toward its steady state, and no short
    // is raised before the fill. A rail_3v6 that reads low with no such look is given a look in its turn,
    // and a look that fails passes the turn on, as an arm that never fired does.
    assign looking     = pick_found && pick_kind == FILL && pick_rail == RAIL_3V6 && !ready_3v6;
    assign filling_3v6 = pick_found && pick_kind == FILL && pick_rail == RAIL_3V6 && ready_3v6;

    // Start-up lasts until rail_3v6 first reads above its service tap. Until then the comparator,
    // which runs from rail_3v6, cannot see the crossings of the low rails, so they are filled a fixed
    // time after the fall of phase whatever the comparator says.
    logic starting;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)          starting <= 1'b1;
        else if (rail_3v6_up) starting <= 1'b0;

    logic forced;
    assign forced = starting && rail != RAIL_3V6;

    // Window history of each rail
    logic [2:0] extra [6];
    service_t   last_service [6];
    logic [5:0] missed;
    logic [2:0] window_extra;

    assign window_extra = extra[rail];

    // Service state machine
    logic [4:0] count;
    logic [4:0] short_level;
    logic [3:0] short_phase;
    logic [4:0] blank_count;
    logic       start_pick, fired, window_end;

    // No rail is picked until rail_3v6 has had its first valid reading, so that a rail is forced
    // only when rail_3v6 is known to be low: a forced fill closes on a coil already 1 to 2 V up and
    // dumps up to 55 nC of the tuning capacitor into a rail that may be near its target.
    assign start_pick = phase_rise && state != WINDOW && rail_3v6_read;
    assign fired      = state == ARMED && (fire_meta ^ dir);
    assign window_end = (state == WINDOW && count == '0) || (fired && window_extra == '0);

    state_t     state_next;
    service_t   kind_next;
    logic [2:0] rail_next, last_rail_next;
    logic [5:0] ref_next;
    logic       arm_next, dir_next;
    logic [4:0] count_next;

    always_comb begin
        state_next     = state;
        kind_next      = kind;
        rail_next      = rail;
        last_rail_next = last_rail;
        ref_next       = ref_sel;
        arm_next       = arm;
        dir_next       = dir;
        count_next     = count;

        if (start_pick) begin
            // Drop an arm that never fired, then choose this cycle's rail. A rail whose fill was armed
            // and never fired has still had its turn, so that a rail whose crossing the coil never
            // reaches cannot hold every pick. A bleed that never fired keeps the turn, so that the rail
            // that takes the electrode's current during a step is bled again in the next cycle.
            arm_next = 1'b0;
            if (state == ARMED && kind == FILL) last_rail_next = rail;
            if (pick_found) begin
                kind_next  = pick_kind;
                rail_next  = pick_rail;
                ref_next   = 6'(1) << pick_rail;
                dir_next   = 1'b0;
                count_next = '0;
                state_next = SETTLE;
                if (looking) begin
                    // a look selects rail_3v6, arms nothing and passes the turn on
                    kind_next      = NONE;
                    last_rail_next = RAIL_3V6;
                    state_next     = IDLE;
                end
            end else begin
                state_next = IDLE;
            end
        end else begin
            case (state)
                SETTLE: begin
                    // Let the reference settle, then arm a fill in the negative half
                    count_next = count + 5'd1;
                    if (count == REF_CLOCKS || phase_fall) begin
                        if (kind == BLEED) begin
                            dir_next   = 1'b1;
                            count_next = '0;
                            state_next = BLEED_WAIT;
                        end else if (forced || fire_sync || missed[rail]) begin
                            state_next = TIMED_WAIT;
                        end else begin
                            arm_next   = 1'b1;
                            state_next = ARMED;
                        end
                    end
                end

                BLEED_WAIT: begin
                    // Arm a bleed once the coil is above the rail and near its peak, about a quarter
                    // cycle after the fall of phase, so that the armed driver does not wait through the
                    // rising slope, where the coil passes rail_3v6 and vmax is handed over
                    if (phase_high) count_next = '0;
                    else if (count != BLEED_CLOCKS) count_next = count + 5'd1;
                    if (!phase_high && fire_sync && count == BLEED_CLOCKS) begin
                        arm_next   = 1'b1;
                        state_next = ARMED;
                    end
                end

                TIMED_WAIT: begin
                    if (phase_fall || !phase_high) begin
                        count_next = '0;
                        state_next = TIMED_DELAY;
                    end
                end

                TIMED_DELAY: begin
                    // Close a timed fill once the coil is past about 1 V, after any short
                    count_next = count + 5'd1;
                    if (count >= TIMED_CLOCKS) begin
                        arm_next = 1'b1;
                        if (forced) begin
                            // Close the switch at once by making out XOR dir true
                            dir_next   = !fire_meta;
                            count_next = forced_clocks(rail) - 5'd1;
                            state_next = WINDOW;
                        end else if (fire_meta) begin
                            count_next = 5'(BASE_CLOCKS - 1) + 5'(window_extra);
                            state_next = WINDOW;
                        end else begin
                            state_next = ARMED;
                        end
                    end
                end

                ARMED: begin
                    // The state register is the second stage of fire's synchroniser, so that
                    // arm drops BASE_CLOCKS - 2 periods after the synchronised edge.
                    if (fired) begin
                        if (window_extra == '0) begin
                            arm_next   = 1'b0;
                            last_rail_next = rail;
                            state_next = IDLE;
                        end else begin
                            count_next = 5'(window_extra) - 5'd1;
                            state_next = WINDOW;
                        end
                    end
                end

                WINDOW: begin
                    if (count == '0) begin
                        arm_next       = 1'b0;
                        dir_next       = 1'b0;
                        last_rail_next = rail;
                        state_next     = IDLE;
                    end else begin
                        count_next = count - 5'd1;
                        // A forced window turns dir over each period, so that the driver sets even when
                        // the comparator's answer turned between its sample and the arm; once set, the
                        // driver's latch ignores dir
                        if (forced) dir_next = !dir;
                    end
                end

                default: ;
            endcase
        end
    end

    // Service registers
    logic control_clk;
    logic control_change;

    assign control_change = {state_next, kind_next, rail_next, last_rail_next, ref_next, arm_next, dir_next, count_next}
                         != {state, kind, rail, last_rail, ref_sel, arm, dir, count};

    clock_gate control_gate (.clk, .enable(!rst_n | control_change), .gated_clk(control_clk));

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            kind      <= NONE;
            rail      <= '0;
            last_rail <= RAIL_3V6;
            ref_sel   <= '0;
            arm       <= 1'b0;
            dir       <= 1'b0;
            count     <= '0;
        end else begin
            state     <= state_next;
            kind      <= kind_next;
            rail      <= rail_next;
            last_rail <= last_rail_next;
            ref_sel   <= ref_next;
            arm       <= arm_next;
            dir       <= dir_next;
            count     <= count_next;
        end
    end

    // Lengthen a window only after a fresh decision that the last one fell short
    logic history_clk;
    logic history_change;
    logic picking;

    logic [5:0] settled;

    always_comb
        for (int k = 0; k < 6; k++)
            settled[k] = (reached_low[k] && last_service[k] == FILL) || (reached_high[k] && last_service[k] == BLEED);

    assign picking        = start_pick && pick_found && !looking;
    assign history_change = picking || fired || (state == TIMED_DELAY && arm_next && fire_meta)
                         || (state == ARMED && start_pick && kind == FILL) || (|settled);

    clock_gate history_gate (.clk, .enable(!rst_n | history_change), .gated_clk(history_clk));

    always_ff @(posedge history_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 6; k++) begin
                extra[k]        <= '0;
                last_service[k] <= NONE;
            end
            missed <= '0;
        end else begin
            for (int k = 0; k < 6; k++)
                if (settled[k]) last_service[k] <= NONE;

            // A fill armed in this cycle that never fired gets a timed fill next time
            if (state == ARMED && start_pick && kind == FILL) missed[rail] <= 1'b1;
            if (fired || (state == TIMED_DELAY && arm_next && fire_meta)) missed[rail] <= 1'b0;

            if (picking) begin
                if (last_service[pick_rail] == pick_kind)
                    extra[pick_rail] <= (extra[pick_rail] < extra_limit(pick_rail)) ? extra[pick_rail] + 3'd1
                                                                                    : extra[pick_rail];
                else
                    extra[pick_rail] <= '0;
                last_service[pick_rail] <= pick_kind;
            end
        end
    end

    // Look at rail_3v6 in each quiet cycle
    logic       look_clk, look_active;
    logic [4:0] look_count;
    logic       quiet, seen;

    assign ready_3v6   = quiet && seen && ref_sel[RAIL_3V6];
    // the count runs only while rail_3v6 is selected, as only then can a look pass
    assign look_active = phase_rise || (quiet && (arm || short))
                      || (ref_sel[RAIL_3V6] && (phase_high ? look_count != '0 : look_count <= LOOK_CLOCKS));

    clock_gate look_gate (.clk, .enable(!rst_n | look_active), .gated_clk(look_clk));

    always_ff @(posedge look_clk or negedge rst_n) begin
        if (!rst_n) begin
            look_count <= '0;
            quiet      <= 1'b0;
            seen       <= 1'b0;
        end else begin
            if (phase_high) look_count <= '0;
            else if (look_count <= LOOK_CLOCKS) look_count <= look_count + 5'd1;
            if (phase_rise) begin
                quiet <= 1'b1;
                seen  <= 1'b0;
            end else begin
                if (arm || short) quiet <= 1'b0;
                if (!phase_high && look_count == LOOK_CLOCKS) seen <= fire_sync;
            end
        end
    end

    // Hold the serviced rail's decisions stale while its taps catch up with the window
    logic blank_clk;
    logic [2:0] blank_rail;
    logic       blank_forced;

    clock_gate blank_gate (.clk, .enable(!rst_n | window_end | (blank_count != '0)), .gated_clk(blank_clk));

    always_ff @(posedge blank_clk or negedge rst_n) begin
        if (!rst_n) begin
            blank_count  <= '0;
            blank_rail   <= '0;
            blank_forced <= 1'b0;
        end else if (window_end) begin
            blank_count  <= BLANK_CLOCKS;
            blank_rail   <= rail;
            blank_forced <= forced;
        end else begin
            blank_count <= blank_count - 5'd1;
        end
    end

    // A forced window leaves the rail's decisions fresh, so that a rail that read low is filled again at
    // its next turn without waiting 8 coil cycles for its tap to come round; its next reading stops it.
    assign stale = ((window_end && !forced) ? 6'(1) << rail : '0)
                 | ((blank_count != '0 && !blank_forced) ? 6'(1) << blank_rail : '0);

    // Surplus short
    // The short is raised late in the negative half, where the coil is already clamped to 0 V, and the
    // clamp closes its return side only once coil_rtn has fallen, so the tank is shorted from its zero
    // crossing with its energy in the inductor. It ends one period after the synchronised fall of phase.
    // Even that shortest short takes about a tenth of the tank's energy, against a surplus of a few
    // percent, so the level sets how many cycles in sixteen are shorted rather than how long. The level
    // steps by one a coil cycle, up in a cycle in which rail_3v6 read above its bleed tap and down in
    // one in which it read below its service tap.
    logic       short_clk;
    logic       short_active;
    logic       up_seen, down_seen;
    logic [4:0] level_next;
    logic [4:0] density_sum;
    logic [5:0] lead_count;

    assign short_active = phase_rise || phase_fall || short || surplus_up || surplus_down || lead_count != '0;

    always_comb begin
        level_next = short_level;
        if (up_seen && short_level != SHORT_MAX) level_next = short_level + 5'd1;
        else if (down_seen && !up_seen && short_level != '0) level_next = short_level - 5'd1;
    end

    assign density_sum = 5'(short_phase) + level_next;

    clock_gate short_gate (.clk, .enable(!rst_n | short_active), .gated_clk(short_clk));

    always_ff @(posedge short_clk or negedge rst_n) begin
        if (!rst_n) begin
            short_level <= '0;
            short_phase <= '0;
            short       <= 1'b0;
            up_seen     <= 1'b0;
            down_seen   <= 1'b0;
            lead_count  <= '0;
        end else begin
            if (surplus_up) up_seen <= 1'b1;
            if (surplus_down) down_seen <= 1'b1;

            if (phase_rise) begin
                // Take this cycle's step, and short when the density sum carries
                short_level <= level_next;
                short_phase <= density_sum[3:0];
                up_seen     <= surplus_up;
                down_seen   <= surplus_down;
                // no short before a fill of rail_3v6, so that the tank holds what its look found
                lead_count  <= (density_sum[4] && !(start_pick && filling_3v6)) ? SHORT_LEAD : '0;
            end else if (lead_count != '0) begin
                lead_count <= lead_count - 6'd1;
                if (lead_count == 6'd1) short <= 1'b1;
            end

            if (phase_fall) begin
                if (lead_count != '0) begin
                    short      <= 1'b1;
                    lead_count <= '0;
                end
            end else if (short && !phase_high) begin
                short <= 1'b0;
            end
        end
    end

endmodule
