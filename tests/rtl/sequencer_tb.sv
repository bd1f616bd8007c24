// Sequencer directed testbench

`timescale 1ns/10ps

module sequencer_tb;

    localparam real PERIOD = 100.0;
    localparam real HALF_CYCLE = 4000.0;
    localparam real PEAK = 4.5;
    localparam real SERVICE_MARGIN = 0.0;
    localparam real BLEED_MARGIN = 0.06;
    localparam real TICK = 5.0;
    localparam real PHASE_LEAD = 250.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        polarity = 1'b0;
    logic [15:0] step_ticks = 16'd20;
    logic        fire, phase;
    logic        below = 1'b0, valid = 1'b0;
    logic [11:0] tap_sel;
    logic        sense_enable, latch_clk, arm, dir, short;
    logic [5:0]  ref_sel;
    logic [6:0]  el_sel;

    logic [0:23] in;
    logic [0:29] out;

    sequencer dut (.in, .out);

    // Pack and unpack the vectors
    always_comb begin
        in[0:3] = {clk, rst_n, start, polarity};
        for (int k = 0; k < 16; k++) in[4 + k] = step_ticks[k];
        in[20:23] = {fire, phase, below, valid};
        for (int k = 0; k < 12; k++) tap_sel[k] = out[k];
        {sense_enable, latch_clk} = out[12:13];
        for (int k = 0; k < 6; k++) ref_sel[k] = out[14 + k];
        {arm, dir, short} = out[20:22];
        for (int k = 0; k < 7; k++) el_sel[k] = out[23 + k];
    end

    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input string name, input bit ok, input string detail = "");
        if (ok) passed++; else failed++;
        $display("%t check %-52s %s %s", $realtime, name, ok ? "pass" : "FAIL", detail);
    endtask

    // Coil stand-in: phase high is the negative half, coil held at 0 V, and 0 V while shorted. As in the
    // channel, where coil_rtn passes level_down's threshold before the coil leaves 0 V, phase falls
    // PHASE_LEAD ahead of the coil's rise.
    real  coil = 0.0;
    logic phase_model = 1'b1;

    always #(TICK) begin
        real t;
        t = $realtime - 2 * HALF_CYCLE * $floor($realtime / (2 * HALF_CYCLE));
        phase_model = t < HALF_CYCLE - PHASE_LEAD;
        coil = (t < HALF_CYCLE || short) ? 0.0 : PEAK * $sin(3.14159265 * (t - HALF_CYCLE) / HALF_CYCLE);
    end
    assign phase = phase_model;

    // Rails and the comparator with its offset
    real rail [6];
    real fill_rate = 0.4e-3;
    real offset = -1e-3;
    int  selected;
    logic comparator;

    always_comb begin
        selected = 5;
        for (int k = 0; k < 6; k++) if (ref_sel[k]) selected = k;
    end

    always #(TICK) comparator = coil + offset > rail[selected];
    assign fire = comparator;

    function automatic real target(input int k);
        return 0.6 * (k + 1);
    endfunction

    // Latch stand-in: cleared at the rising edge of latch_clk, decided 5 ns later
    bit invalid_forced = 1'b0;
    int reads [12];

    always @(posedge latch_clk) begin
        valid = 1'b0;
        #5;
        below = 1'b0;
        for (int k = 0; k < 6; k++) begin
            if (tap_sel[k])     begin below = rail[k] < target(k) - SERVICE_MARGIN; reads[k]++; end
            if (tap_sel[6 + k]) begin below = rail[k] < target(k) + BLEED_MARGIN; reads[6 + k]++; end
        end
        valid = !invalid_forced;
    end

    // Rail switches: set by arm, ref_sel and out XOR dir, cleared when arm falls
    logic [5:0] closed = '0;
    int         fills [6];
    int         bleeds [6];
    int         arms_3v6_bleed = 0;

    always #(TICK) begin
        for (int k = 0; k < 6; k++) begin
            if (!arm) closed[k] = 1'b0;
            else if (ref_sel[k] && (fire ^ dir)) closed[k] = 1'b1;
            if (closed[k]) rail[k] = rail[k] + TICK * ((coil > rail[k]) ? fill_rate : -fill_rate);
        end
        if (arm && dir && ref_sel[5]) arms_3v6_bleed++;
    end

    // Log each service with its window
    logic       service_dir;
    logic [5:0] service_ref;
    realtime    last_window_end [6];
    realtime    shortest_repeat = 1e9;
    realtime    arm_rise, arm_fall, fire_rise, fire_fall, phase_fall_at, short_rise, short_fall;
    realtime    windows [$];

    // First valid reading of rail_3v6's service tap after a reset, and the first arm after it
    realtime first_3v6_read = -1.0;
    realtime first_arm = -1.0;
    realtime first_window_end;
    int      dir_turns;

    always @(posedge arm) dir_turns = 0;
    always @(dir) if (arm) dir_turns++;

    always @(negedge rst_n) begin
        first_3v6_read = -1.0;
        first_arm = -1.0;
    end
    always @(negedge latch_clk) if (rst_n && tap_sel[5] && valid && first_3v6_read < 0.0) first_3v6_read = $realtime;
    always @(posedge arm) if (rst_n && first_arm < 0.0) first_arm = $realtime;

    always @(posedge clk) if (arm) begin
        service_dir = dir;
        service_ref = ref_sel;
    end
    always @(posedge arm) arm_rise = $realtime;
    logic [5:0] closed_during_arm = '0;
    always #(TICK) closed_during_arm = arm ? (closed_during_arm | closed) : '0;

    always @(negedge arm) begin
        arm_fall = $realtime;
        for (int k = 0; k < 6; k++)
            if (service_ref[k] && closed_during_arm[k]) begin
                if (service_dir) bleeds[k]++; else fills[k]++;
                if ($realtime - last_window_end[k] < shortest_repeat) shortest_repeat = $realtime - last_window_end[k];
                last_window_end[k] = $realtime;
            end
        windows.push_back(arm_fall - fire_rise);
    end
    always @(posedge fire) fire_rise = $realtime;
    always @(negedge fire) fire_fall = $realtime;
    always @(negedge phase) phase_fall_at = $realtime;
    realtime phase_rise_at;
    always @(posedge phase) phase_rise_at = $realtime;
    always @(posedge short) short_rise = $realtime;
    always @(negedge short) short_fall = $realtime;

    // Looks at rail_3v6: positive halves with rail_3v6 selected, nothing armed and no short. Each fill
    // of rail_3v6 must close in the positive half after such a half, with no short in between.
    bit half_quiet_3v6 = 1'b0, last_half_quiet_3v6 = 1'b0, short_since_rise = 1'b0;
    int looks_3v6 = 0, fills_3v6_armed = 0, fills_3v6_closed = 0, fills_3v6_unlooked = 0;

    always @(negedge phase) half_quiet_3v6 = 1'b1;
    always #(TICK) if (!phase && !(ref_sel[5] && !arm && !short)) half_quiet_3v6 = 1'b0;
    always @(posedge phase) begin
        last_half_quiet_3v6 = half_quiet_3v6;
        if (half_quiet_3v6) looks_3v6++;
        half_quiet_3v6 = 1'b0;
        short_since_rise = 1'b0;
    end
    always @(posedge short) short_since_rise = 1'b1;
    always @(posedge arm) if (rst_n && ref_sel[5] && !dir) fills_3v6_armed++;
    always @(posedge closed[5]) if (!dir) begin
        fills_3v6_closed++;
        if (!last_half_quiet_3v6 || short_since_rise) fills_3v6_unlooked++;
    end

    // Decision timing: enable two clocks ahead of the latch and held through it
    int enable_lead_bad = 0;
    realtime enable_rise;
    always @(posedge sense_enable) enable_rise = $realtime;
    always @(posedge latch_clk) if (!sense_enable || $realtime - enable_rise < 2 * PERIOD) enable_lead_bad++;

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

    task automatic wait_coil_cycles(input int count);
        repeat (count) @(posedge phase);
    endtask

    task automatic count_shorts(input int cycles, output int shorts);
        int seen = 0;
        @(posedge phase);
        repeat (cycles) begin
            fork
                begin @(posedge short); seen++; end
            join_none
            @(posedge phase);
            disable fork;
        end
        shorts = seen;
    endtask

    // Compare one pulse against its expected positions
    function automatic int expected_position(input bit negative, input int step);
        int offsets [6] = '{1, 2, 3, 2, 1, 0};
        return negative ? 3 - offsets[step] : 3 + offsets[step];
    endfunction

    task automatic check_pulse(input string name, input int first, input bit negative, input int ticks);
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
        int first, count;
        int reads_before [12];
        realtime pulse_begin, window, gap, first_length;
        int early_shorts, late_shorts;
        string detail;
        bit grew, capped;

        settle_rails();
        for (int k = 0; k < 6; k++) begin
            fills[k] = 0;
            bleeds[k] = 0;
            last_window_end[k] = -1e9;
        end
        for (int k = 0; k < 12; k++) reads[k] = 0;

        // Reset
        $display("reset");
        wait_cycles(5);
        rst_n = 1'b1;
        wait_cycles(5);
        check("idle on position 3 after reset", el_sel == 7'b0001000 && !arm && !short);

        // Rails in band
        $display("rails in band");
        wait_coil_cycles(40);
        count = 0;
        for (int k = 0; k < 6; k++) count += fills[k] + bleeds[k];
        check("no service with every rail in band", count == 0 && !short);
        check("preamplifier enabled two periods ahead of every decision", enable_lead_bad == 0);
        count = 0;
        for (int k = 0; k < 12; k++) if (reads[k] == 0) count++;
        check("every tap read while idle", count == 0);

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
        check("preamplifier on at least two periods ahead of every decision, pulses included", enable_lead_bad == 0);

        // Read the rails that a step moves most often
        $display("reads during a long step on rail_2v4");
        step_ticks = 16'd1600;
        polarity = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (el_sel[4]);
        for (int k = 0; k < 12; k++) reads_before[k] = reads[k];
        wait_cycles(1500);
        $sformat(detail, "(rail_2v4 service %0d, rail_1v8 bleed %0d, rail_0v6 service %0d)",
                 reads[3] - reads_before[3], reads[8] - reads_before[8], reads[0] - reads_before[0]);
        check("source and sink taps read every two coil cycles", reads[3] - reads_before[3] >= 8
              && reads[8] - reads_before[8] >= 8 && reads[0] - reads_before[0] <= 3, detail);
        wait (!el_sel[4] && el_sel[3]);
        wait_cycles(1600 * 7);
        step_ticks = 16'd20;
        settle_rails();
        wait_coil_cycles(4);

        // Fill that fires at the rising crossing
        $display("fill of rail_3v6");
        rail[5] = 3.59;
        @(posedge arm);
        #1;
        check("fill armed in the negative half", phase && !dir && ref_sel[5] && !fire);
        check("fill armed in the cycle after a look at rail_3v6", last_half_quiet_3v6 && !short_since_rise);
        @(negedge arm);
        #1;
        window = arm_fall - fire_rise;
        $sformat(detail, "(%0.0f ns from the crossing)", window);
        check("fill window of two periods with synchroniser", window > 100 && window <= 200, detail);
        check("rail_3v6 filled", fills[5] == 1 && rail[5] > 3.59, $sformatf("(%0.3f V)", rail[5]));
        wait_coil_cycles(10);
        settle_rails();

        // A look that finds the coil above rail_3v6 only near its peak arms no fill
        $display("rail_3v6 crossed only near the coil's peak");
        first = fills_3v6_armed;
        count = looks_3v6;
        // the coil passes rail_3v6 only within 60 ns of its peak
        offset = 3.59 - PEAK + 0.005;
        rail[5] = 3.59;
        wait_coil_cycles(12);
        check("no fill of rail_3v6 while the coil passes it only near its peak", fills_3v6_armed == first,
              $sformatf("(%0d fills armed)", fills_3v6_armed - first));
        check("rail_3v6 looked at again in those cycles", looks_3v6 - count >= 6,
              $sformatf("(%0d looks in 12 cycles)", looks_3v6 - count));
        offset = -1e-3;
        wait_coil_cycles(3);
        check("rail_3v6 filled once the coil passes it early", fills_3v6_armed > first && rail[5] > 3.59,
              $sformatf("(%0.3f V)", rail[5]));
        wait_coil_cycles(10);
        settle_rails();

        // Decisions that are not valid
        $display("invalid decisions");
        invalid_forced = 1'b1;
        first = fills[2];
        rail[2] = 1.7;
        wait_coil_cycles(30);
        check("no service on invalid decisions", fills[2] == first);
        invalid_forced = 1'b0;
        wait_coil_cycles(30);
        check("service once decisions are valid again", fills[2] > first && rail[2] > 1.7,
              $sformatf("(%0.3f V)", rail[2]));
        settle_rails();
        wait_coil_cycles(30);

        // Lengthened windows on a rail that keeps falling short
        $display("lengthened windows");
        fill_rate = 0.2e-3 / 100;
        rail[3] = 2.3;
        windows.delete();
        while (!(rail[3] >= target(3))) @(posedge clk);
        grew = 1'b0;
        capped = 1'b1;
        for (int k = 1; k < windows.size(); k++) begin
            if (windows[k] > windows[0] + 250) grew = 1'b1;
            if (windows[k] > 200 + 3 * PERIOD) capped = 1'b0;
        end
        check("window lengthened after fresh decisions that it fell short", grew);
        check("rail_2v4 window held to three extra periods", capped);
        $sformat(detail, "(%0.1f us)", shortest_repeat / 1000);
        check("no window on decisions older than the last", shortest_repeat > 3 * HALF_CYCLE, detail);
        fill_rate = 0.4e-3;
        settle_rails();
        wait_coil_cycles(30);

        // Timed fill of an empty rail that reads high at 0 V
        $display("timed fill of an empty rail_0v6");
        offset = 1e-3;
        rail[0] = 0.0;
        wait (arm && ref_sel[0]);
        #1;
        $sformat(detail, "(%0.0f ns after the fall of phase)", arm_rise - phase_fall_at);
        check("timed fill armed after the fall of phase", ref_sel[0] && !phase && arm_rise - phase_fall_at >= 300
              && arm_rise - phase_fall_at <= 800, detail);
        @(negedge arm);
        #1;
        $sformat(detail, "(%0.0f ns)", arm_fall - arm_rise);
        check("timed window counted from arm", arm_fall - arm_rise == 2 * PERIOD, detail);
        offset = -1e-3;
        settle_rails();
        wait_coil_cycles(30);

        // A fill that never fires is timed in a later cycle
        $display("unfired arm and a later cycle");
        rail[1] = 1.1;
        offset = -5.0;
        first = fills[1];
        wait (arm && ref_sel[1]);
        #1;
        @(negedge arm);
        #1;
        check("unfired arm dropped at the rise of phase", phase && fills[1] == first,
              $sformatf("(arm %0.0f ns)", arm_fall - arm_rise));
        offset = -1e-3;
        @(posedge arm);
        #1;
        $sformat(detail, "(%0.0f ns after the fall of phase)", arm_rise - phase_fall_at);
        check("missed rail armed after the fall of phase", ref_sel[1] && !phase && arm_rise - phase_fall_at >= 300, detail);
        @(negedge arm);
        #1;
        check("missed rail filled", fills[1] == first + 1 && rail[1] > 1.1, $sformatf("(%0.3f V)", rail[1]));
        settle_rails();
        wait_coil_cycles(30);

        // Bleed of rail_1v2
        $display("bleed of rail_1v2");
        rail[1] = 1.30;
        @(posedge arm);
        #1;
        check("bleed armed after the rising crossing", dir && ref_sel[1] && !phase && comparator);
        // The coil stand-in peaks half of HALF_CYCLE after the fall of phase
        $sformat(detail, "(%0.0f ns after the fall of phase)", arm_rise - phase_fall_at);
        check("bleed armed only near the coil's peak", arm_rise - phase_fall_at >= HALF_CYCLE / 2 - 200
              && arm_rise - phase_fall_at <= HALF_CYCLE / 2 + 200, detail);
        @(negedge arm);
        #1;
        $sformat(detail, "(%0.0f ns from the falling crossing)", arm_fall - fire_fall);
        check("bleed window counted from the falling crossing", arm_fall - fire_fall > 100 && arm_fall - fire_fall <= 200, detail);
        check("rail_1v2 bled", bleeds[1] >= 1 && rail[1] < 1.30, $sformatf("(%0.3f V)", rail[1]));
        settle_rails();
        wait_coil_cycles(30);

        // Surplus short stepped up and down by rail_3v6's readings
        $display("surplus short");
        fill_rate = 0.0;
        rail[5] = 3.7;
        @(posedge short);
        #1;
        $sformat(detail, "(%0.0f ns after the rise of phase)", $realtime - phase_rise_at);
        check("short raised late in the negative half", phase && $realtime - phase_rise_at >= 3000, detail);
        @(negedge short);
        #1;
        first_length = short_fall - phase_fall_at;
        check("first short ends within 400 ns of the fall of phase", first_length > 0 && first_length <= 400,
              $sformatf("(%0.0f ns)", first_length));
        count_shorts(16, early_shorts);
        wait_coil_cycles(60);
        count_shorts(16, late_shorts);
        check("shorted cycles grow while rail_3v6 stays above its bleed tap", late_shorts > early_shorts
              && late_shorts == 16, $sformatf("(%0d, then %0d in 16 cycles)", early_shorts, late_shorts));
        check("rail_3v6 bled while above its bleed tap", arms_3v6_bleed > 0);
        rail[5] = 3.55;
        wait_coil_cycles(60);
        gap = $realtime - short_fall;
        count_shorts(16, late_shorts);
        check("short stepped down to none below the service tap", late_shorts == 0,
              $sformatf("(last short ended %0.0f us ago)", gap / 1000));

        // A rail whose arms never fire does not hold every pick
        $display("rail_3v6 below its service tap and never fired");
        fill_rate = 0.4e-3;
        settle_rails();
        wait_coil_cycles(30);
        first = fills[1];
        rail[5] = 3.5;
        // the coil then never rises above rail_3v6, while it still crosses rail_1v2
        offset = -1.2;
        // rail_1v2 needs two fills to reach its target
        rail[1] = 1.0;
        wait_coil_cycles(40);
        check("rail_1v2 filled twice while rail_3v6 never fires", fills[1] >= first + 2,
              $sformatf("(%0d fills, %0.3f V)", fills[1] - first, rail[1]));
        offset = -1e-3;
        settle_rails();
        wait_coil_cycles(30);

        // Start-up from rail_3v6 at 3.0 V with a comparator that never sees the low rails
        $display("start-up with the low rails empty");
        rst_n = 1'b0;
        fill_rate = 0.4e-3;
        settle_rails();
        rail[5] = 3.0;
        rail[2] = 0.0;
        // rail_0v6's tap is the first read after reset, twice, so it is the first rail that could be armed
        rail[0] = 0.0;
        offset = -5.0;
        wait_cycles(5);
        rst_n = 1'b1;
        wait (arm && ref_sel[2]);
        #1;
        check("nothing armed before rail_3v6's first valid reading", first_3v6_read > 0.0
              && first_arm > first_3v6_read, $sformatf("(read at %0.0f ns, first arm at %0.0f ns)",
              first_3v6_read, first_arm));
        $sformat(detail, "(%0.0f ns after the fall of phase)", arm_rise - phase_fall_at);
        check("empty rail closed a fixed time after the fall of phase", !phase && arm_rise - phase_fall_at >= 300
              && arm_rise - phase_fall_at <= 800, detail);
        #(2 * TICK);
        check("switch closed although the comparator reads the coil below the rail", closed[2]);
        @(negedge arm);
        #1;
        check("forced window counted from arm", arm_fall - arm_rise == 4 * PERIOD,
              $sformatf("(%0.0f ns)", arm_fall - arm_rise));
        check("dir turned over in the forced window", dir_turns >= 2, $sformatf("(%0d turns)", dir_turns));
        check("empty rail filled", rail[2] > 0.0, $sformatf("(%0.3f V)", rail[2]));
        // its readings stay fresh, so it is filled again at its next turn, before its tap comes round
        first_window_end = arm_fall;
        wait (arm && ref_sel[2]);
        #1;
        check("empty rail forced again within five coil cycles", arm_rise - first_window_end < 5 * 2 * HALF_CYCLE,
              $sformatf("(%0.1f us later)", (arm_rise - first_window_end) / 1000));
        offset = -1e-3;

        check("every fill of rail_3v6 closed after a look, with no short since", fills_3v6_unlooked == 0
              && fills_3v6_closed > 0, $sformatf("(%0d of %0d fills without)", fills_3v6_unlooked, fills_3v6_closed));

        $display("directed_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Watchdog
    initial begin
        #30ms;
        $display("timeout");
        failed++;
        $display("directed_failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
