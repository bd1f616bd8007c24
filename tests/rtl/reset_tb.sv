// Sequencer reset test

`timescale 1ns/10ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start, polarity, fire, phase, below;
    logic [15:0] step_ticks;
    logic [11:0] tap_sel;
    logic        latch_clk, arm, dir, short;
    logic [5:0]  ref_sel;
    logic [6:0]  el_sel;
    int          unknowns = 0;
    int          passed = 0;
    int          failed = 0;
    int          during_reset = 0;
    int          after_reset = 0;

    sequencer dut (.*);

    always #50 clk = ~clk;

    // Count unknown or floating output bits
    function automatic int bad_bits();
        logic [28:0] outputs;
        int count = 0;
        outputs = {el_sel, short, dir, arm, ref_sel, latch_clk, tap_sel};
        for (int k = 0; k < 29; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(input string name, input bit ok);
        if (ok) passed++; else failed++;
        $display("check %-40s %s", name, ok ? "pass" : "FAIL");
    endtask

    initial begin
        // Hold reset with every other input unknown
        rst_n      = 1'b0;
        {start, polarity, fire, phase, below} = 'x;
        step_ticks = 'x;
        $display("reset asserted with unknown inputs");
        repeat (20) begin
            @(negedge clk);
            during_reset += bad_bits();
        end
        check("outputs known during reset", during_reset == 0);
        check("every switch open during reset", el_sel == 0 && !arm && !short);

        // Toggle every input while reset is held
        $display("reset held with toggling inputs");
        repeat (40) begin
            @(negedge clk);
            {start, polarity, fire, phase, below} = $urandom;
            step_ticks = $urandom;
            during_reset += bad_bits();
        end
        check("outputs known with toggling inputs", during_reset == 0);

        // Release reset and keep the inputs toggling
        $display("reset released");
        rst_n = 1'b1;
        repeat (2000) begin
            @(negedge clk);
            {start, polarity, fire, phase, below} = $urandom;
            step_ticks = $urandom;
            after_reset += bad_bits();
        end
        check("outputs known after reset", after_reset == 0);

        unknowns = during_reset + after_reset;
        $display("reset_unknowns = %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
