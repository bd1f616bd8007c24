// Sequencer reset test

`timescale 1ns/10ps

module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start, polarity, fire, phase, below, valid;
    logic [15:0] step_ticks;
    logic [0:23] in;
    logic [0:29] out;
    int          unknowns = 0;
    int          passed = 0;
    int          failed = 0;
    int          during_reset = 0;
    int          after_reset = 0;

    sequencer dut (.in, .out);

    // Pack the input vector
    always_comb begin
        in[0:3] = {clk, rst_n, start, polarity};
        for (int k = 0; k < 16; k++) in[4 + k] = step_ticks[k];
        in[20:23] = {fire, phase, below, valid};
    end

    always #50 clk = ~clk;

    // Count unknown or floating output bits
    function automatic int bad_bits();
        int count = 0;
        for (int k = 0; k < 30; k++)
            if (out[k] !== 1'b0 && out[k] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(input string name, input bit ok);
        if (ok) passed++; else failed++;
        $display("check %-40s %s", name, ok ? "pass" : "FAIL");
    endtask

    initial begin
        // Hold reset with every other input unknown
        rst_n      = 1'b0;
        {start, polarity, fire, phase, below, valid} = 'x;
        step_ticks = 'x;
        $display("reset asserted with unknown inputs");
        repeat (20) begin
            @(negedge clk);
            during_reset += bad_bits();
        end
        check("outputs known during reset", during_reset == 0);
        check("every switch open during reset", out[23:29] == '0 && out[20:22] == '0);

        // Toggle every input while reset is held
        $display("reset held with toggling inputs");
        repeat (40) begin
            @(negedge clk);
            {start, polarity, fire, phase, below, valid} = $urandom;
            step_ticks = $urandom;
            during_reset += bad_bits();
        end
        check("outputs known with toggling inputs", during_reset == 0);

        // Release reset and keep the inputs toggling
        $display("reset released");
        rst_n = 1'b1;
        repeat (2000) begin
            @(negedge clk);
            {start, polarity, fire, phase, below, valid} = $urandom;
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
