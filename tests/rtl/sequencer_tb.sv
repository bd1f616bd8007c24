// Sequencer directed testbench

`timescale 1ns/10ps

module sequencer_tb;

    localparam real PERIOD = 100.0;
    localparam real HALF_CYCLE = 4000.0;
    localparam real PEAK = 4.5;
    localparam real FILL_RATE = 0.4e-3;
    localparam real SERVICE_MARGIN = 0.015;
    localparam real BLEED_MARGIN = 0.06;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        polarity = 1'b0;
    logic [15:0] step_ticks = 16'd20;
    logic        fire, phase, below;
    logic [11:0] tap_sel;
    logic        latch_clk, arm, dir, short;
    logic [5:0]  ref_sel;
    logic [6:0]  el_sel;

    int passed = 0;
    int failed = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string name, input bit ok, input string detail = "");
        if (ok) passed++; else failed++;
        $display("%t check %-44s %s %s", $realtime, name, ok ? "pass" : "FAIL", detail);
    endtask

    // Coil stand-in: phase high is the negative half, coil held at 0 V
    real coil = 0.0;
    real cycle_start = 0.0;
    bit  coil_on = 1'b1;
    logic phase_model = 1'b1;

    always #1 begin
        real t;
        if (short) begin
            coil_on     = 1'b0;
            phase_model = 1'b0;
            coil        = 0.0;
        end else if (!coil_on) begin
            coil_on     = 1'b1;
            cycle_start = $realtime;
        end
        if (coil_on) begin
            t = $realtime - cycle_start;
            if (t >= 2 * HALF_CYCLE) begin
                cycle_start = cycle_start + 2 * HALF_CYCLE;
                t = t - 2 * HALF_CYCLE;
            end
            phase_model = t < HALF_CYCLE;
            coil = phase_model ? 0.0 : PEAK * $sin(3.14159265 * (t - HALF_CYCLE) / HALF_CYCLE);
        end
    end
    assign phase = phase_model;

    // Rails, thresholds and the comparator with its offset
    real rail [6];
    real offset = -1e-3;
    bit  fire_forced = 1'b0;
    bit  fire_force_value = 1'b0;
    int  selected;
    logic comparator;

    always_comb begin
        selected = 5;
        for (int k = 0; k < 6; k++) if (ref_sel[k]) selected = k;
    end

    always #1 comparator = coil + offset > rail[selected];
    assign fire = fire_forced ? fire_force_value : comparator;

    function automatic real target(input int k);
        return 0.6 * (k + 1);
    endfunction

    // StrongARM stand-in, resolved at the rising edge of latch_clk
    always @(posedge latch_clk) begin
        below = 1'b0;
        for (int k = 0; k < 6; k++) begin
            if (tap_sel[k])     below = rail[k] < target(k) - SERVICE_MARGIN;
            if (tap_sel[6 + k]) below = rail[k] < target(k) + BLEED_MARGIN;
        end
    end

    // Rail switches: set by arm, ref_sel and out XOR dir, cleared when arm falls
    logic [5:0] closed = '0;
    int         fills [6];
    int         bleeds [6];
    int         arms_3v6_bleed = 0;

    always #1 begin
        for (int k = 0; k < 6; k++) begin
            if (!arm) closed[k] = 1'b0;
            else if (ref_sel[k] && (fire ^ dir)) closed[k] = 1'b1;
            if (closed[k]) rail[k] = rail[k] + (dir ? -FILL_RATE : FILL_RATE);
        end
        if (arm && dir && ref_sel[5]) arms_3v6_bleed++;
    end

    // Count services by the selects seen while arm was high
    logic       service_dir;
    logic [5:0] service_ref;
    always @(posedge clk) if (arm) begin
        service_dir = dir;
        service_ref = ref_sel;
    end
    always @(negedge arm) begin
        for (int k = 0; k < 6; k++)
            if (service_ref[k]) begin
                if (service_dir) bleeds[k]++; else fills[k]++;
            end
    end

    // Arm timing
    realtime arm_rise, arm_fall, fire_rise, fire_fall, phase_fall_at;
    always @(posedge arm) arm_rise = $realtime;
    always @(negedge arm) arm_fall = $realtime;
    always @(posedge fire) fire_rise = $realtime;
    always @(negedge fire) fire_fall = $realtime;
    always @(negedge phase) phase_fall_at = $realtime;

    // Electrode monitor: positions in order, open time before each close
    int      positions [$];
    int      gaps [$];
    realtime closes [$];
    int      open_cycles = 0;
    bit      multiple = 1'b0;
    logic [6:0] last_sel = '0;

    always @(posedge clk) begin
        #1;
        if ($countones(el_sel) > 1) multiple = 1'b1;
        if (el_sel == 0) begin
            open_cycles++;
        end else if (el_sel != last_sel) begin
            for (int k = 0; k < 7; k++) if (el_sel[k]) positions.push_back(k);
            gaps.push_back(open_cycles);
            closes.push_back($realtime);
            open_cycles = 0;
        end
        last_sel = el_sel;
    end

    task automatic settle_rails();
        for (int k = 0; k < 6; k++) rail[k] = target(k) + 0.02;
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Compare one pulse against its expected positions
    function automatic int expected_position(input bit negative, input int step);
        int offset [6] = '{1, 2, 3, 2, 1, 0};
        return negative ? 3 - offset[step] : 3 + offset[step];
    endfunction

    task automatic check_pulse(input string name, input int first, input bit negative,
                               input int ticks);
        bit order = 1'b1, dead = 1'b1, spacing = 1'b1;
        string detail;
        for (int k = 0; k < 6; k++) begin
            if (positions[first + k] != expected_position(negative, k)) order = 1'b0;
            if (gaps[first + k] != 2) dead = 1'b0;
            if (k > 0 && closes[first + k] - closes[first + k - 1] != ticks * PERIOD) spacing = 1'b0;
        end
        $sformat(detail, "(%0d %0d %0d %0d %0d %0d)", positions[first], positions[first + 1],
                 positions[first + 2], positions[first + 3], positions[first + 4], positions[first + 5]);
        check({name, " order"}, order, detail);
        check({name, " dead time of two periods"}, dead);
        $sformat(detail, "(%0.0f ns)", closes[first + 1] - closes[first]);
        check({name, " step length"}, spacing, detail);
    endtask

    initial begin
        int first;
        realtime pulse_begin, window;
        string detail;

        settle_rails();
        for (int k = 0; k < 6; k++) begin fills[k] = 0; bleeds[k] = 0; end

        // Reset
        $display("reset");
        wait_cycles(5);
        rst_n = 1'b1;
        wait_cycles(5);
        check("idle on position 3 after reset", el_sel == 7'b0001000 && !arm && !short);

        // Pulse, polarity low, start held through the pulse and its short
        $display("pulse with polarity low, start held");
        @(negedge clk);
        start = 1'b1;
        while (!(positions.size() == 2)) @(posedge clk);
        pulse_begin = closes[1];
        polarity = 1'b1;
        step_ticks = 16'd40;
        while (!(positions.size() == 8)) @(posedge clk);
        check_pulse("polarity low", 1, 1'b0, 20);
        $sformat(detail, "(%0.0f ns)", closes[7] - pulse_begin);
        check("start ignored during the pulse and its short", closes[7] - pulse_begin >= 12 * 20 * PERIOD, detail);
        start = 1'b0;

        // Second pulse was taken at the end of the short with the new polarity
        $display("pulse with polarity high");
        while (!(positions.size() == 13)) @(posedge clk);
        wait_cycles(41);
        check_pulse("polarity high", 7, 1'b1, 40);
        wait_cycles(6 * 40 + 10);

        // Short step_ticks
        $display("pulse with step_ticks below 16");
        step_ticks = 16'd5;
        polarity = 1'b0;
        first = positions.size();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!(positions.size() == first + 6)) @(posedge clk);
        wait_cycles(20);
        check_pulse("step_ticks 5", first, 1'b0, 16);
        wait_cycles(12 * 16);
        check("never two switches closed", !multiple);

        // Fill that fires at the rising crossing
        $display("fill of rail_3v6");
        settle_rails();
        rail[5] = 3.5;
        @(posedge arm);
        #1;
        check("fill armed in the negative half", phase && !dir && ref_sel[5] && !fire);
        @(negedge arm);
        #1;
        window = arm_fall - fire_rise;
        $sformat(detail, "(%0.0f ns from the crossing)", window);
        check("fill window of two periods with synchroniser", window > 100 && window <= 200, detail);
        check("rail_3v6 filled", fills[5] == 1 && rail[5] > 3.5, $sformatf("(%0.3f V)", rail[5]));
        while (!(rail[5] > target(5) - SERVICE_MARGIN)) @(posedge clk);
        wait_cycles(200);
        settle_rails();

        // Timed fill of an empty rail that reads high at 0 V
        $display("timed fill of an empty rail_0v6");
        offset = 1e-3;
        rail[0] = 0.0;
        @(posedge arm);
        #1;
        $sformat(detail, "(%0.0f ns after the fall of phase)", arm_rise - phase_fall_at);
        check("timed fill armed at the fall of phase", ref_sel[0] && !phase && arm_rise - phase_fall_at <= 300, detail);
        @(negedge arm);
        #1;
        $sformat(detail, "(%0.0f ns)", arm_fall - arm_rise);
        check("timed window counted from arm", arm_fall - arm_rise == 2 * PERIOD, detail);
        offset = -1e-3;
        wait_cycles(200);
        settle_rails();

        // Timed fill that finds fire low at arming, then fires at the crossing
        $display("timed fill whose fire drops before arming");
        rail[2] = 1.7;
        rail[5] = 3.5;
        wait (!phase);
        wait (phase);
        fire_forced = 1'b1;
        fire_force_value = 1'b1;
        wait (!phase);
        #150;
        fire_forced = 1'b0;
        @(negedge arm);
        #1;
        $sformat(detail, "(%0.0f ns from the crossing)", arm_fall - fire_rise);
        check("held arm counted from the synchronised fire", arm_fall - fire_rise > 100 && arm_fall - fire_rise <= 200, detail);
        check("held arm rose at the fall of phase", arm_rise < fire_rise && arm_rise > phase_fall_at);

        // Lock-out case, an arm that never fires
        $display("unfired arm and the next cycle");
        settle_rails();
        rail[5] = 3.5;
        wait (!phase);
        wait (phase);
        fire_forced = 1'b1;
        fire_force_value = 1'b0;
        @(posedge arm);
        #1;
        @(negedge arm);
        #1;
        check("unfired arm dropped at the rise of phase", phase, $sformatf("(arm %0.0f ns)", arm_fall - arm_rise));
        fire_forced = 1'b0;
        first = fills[5];
        while (!(fills[5] > first)) @(posedge clk);
        check("rail serviced again after a miss", rail[5] > 3.5 && $realtime - arm_fall < 2 * HALF_CYCLE * 2,
              $sformatf("(%0.3f V)", rail[5]));
        wait_cycles(300);
        settle_rails();

        // Bleed of rail_1v2
        $display("bleed of rail_1v2");
        rail[1] = 1.35;
        @(posedge arm);
        #1;
        check("bleed armed after the rising crossing", dir && ref_sel[1] && !phase && comparator);
        @(negedge arm);
        #1;
        $sformat(detail, "(%0.0f ns from the falling crossing)", arm_fall - fire_fall);
        check("bleed window counted from the falling crossing", arm_fall - fire_fall > 100 && arm_fall - fire_fall <= 200, detail);
        check("rail_1v2 bled", bleeds[1] >= 1 && rail[1] < 1.35, $sformatf("(%0.3f V)", rail[1]));
        wait_cycles(400);
        settle_rails();

        // Surplus short, ended by a fill need with phase held low
        $display("surplus short");
        rail[5] = 3.7;
        @(posedge short);
        #1;
        check("short raised at the fall of phase", !phase && $realtime - phase_fall_at <= 300);
        wait_cycles(400);
        check("phase held low during the short", short && !phase);
        rail[3] = 2.3;
        wait (!short);
        check("short ended by a fill need", !short, $sformatf("(%0.0f us long)", ($realtime - phase_fall_at) / 1000));
        @(posedge arm);
        #1;
        check("rail_2v4 filled after the short", ref_sel[3] && !dir);
        check("rail_3v6 never bled through its switch", arms_3v6_bleed == 0);

        $display("directed_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Watchdog
    initial begin
        #5ms;
        $display("timeout");
        failed++;
        $display("directed_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
