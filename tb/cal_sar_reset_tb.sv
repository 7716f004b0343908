// Reset test of cal_sar from unknown inputs
`timescale 1ns / 1ps

module cal_sar_reset_tb;

    localparam int Period = 10_000;
    localparam int ClearDelay = 3;
    // out - vmid at code 32 in half trim steps, 11.5 steps, so the search ends on code 43
    // and leaves out half a step above vmid
    localparam int OffsetHalfSteps = 23;
    localparam logic [5:0] Expected = 6'd43;

    logic       clk;
    logic       en;
    logic       cmp;
    logic       rstb;
    logic       cmp_en;
    logic [5:0] trim;
    logic       done;

    logic       checking = 1'b0;
    logic       clock_on = 1'b0;
    int         unknown_outputs = 0;
    int         samples = 0;
    int         checks = 0;
    int         failures = 0;

    cal_sar dut (
        .clk    (clk),
        .en     (en),
        .cmp    (cmp),
        .rstb   (rstb),
        .cmp_en (cmp_en),
        .trim   (trim),
        .done   (done)
    );

    // Clock
    always begin
        wait (clock_on);
        clk = 1'b0;
        #(Period / 2) clk = 1'b1;
        #(Period / 2);
    end

    // Comparator
    // It decides 1 ns after every clock edge on the code that trim has held for the
    // last 200 ns, the settled one, and ignores the trial that the edge has just
    // applied. The search shifts out up by half a step, hence the + 1. cmp starts
    // unknown and is cleared ClearDelay after cmp_en falls, as the comparator's latch
    // is. trim shows that cleared value from the first edge of the search until the
    // first decision.
    logic [5:0] trim_settled;

    assign #200 trim_settled = trim;

    always @(clk) begin
        logic [5:0] code;
        code = trim_settled;
        #1;
        if (cmp_en === 1'b1)
            cmp = OffsetHalfSteps + 1 - 2 * (int'(code) - 32) > 0;
    end

    always @(negedge cmp_en) begin
        #ClearDelay;
        if (cmp_en === 1'b0) cmp = 1'b0;
    end

    // Sampling
    task automatic sample(input string when);
        logic [8:0] bits;
        int unknown;
        bits = {done, trim, cmp_en, rstb};
        unknown = 0;
        for (int i = 0; i < 9; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) unknown++;
        samples++;
        if (unknown > 0 && unknown_outputs < 10)
            $display("unknown output at %0.3f us (%s): rstb %b cmp_en %b trim %b done %b",
                     $realtime / 1000.0, when, rstb, cmp_en, trim, done);
        unknown_outputs += unknown;
    endtask

    always #50 if (checking) sample("periodic");

    always @(rstb, cmp_en, trim, done) if (checking) sample("change");

    task automatic expect_state(input string what, input logic exp_rstb, input logic exp_cmp_en,
                                input logic [5:0] exp_trim, input logic exp_done);
        checks++;
        if (rstb !== exp_rstb || cmp_en !== exp_cmp_en || trim !== exp_trim || done !== exp_done) begin
            failures++;
            $display("reset check failed at %0.3f us, %s: rstb %b cmp_en %b trim %0d done %b",
                     $realtime / 1000.0, what, rstb, cmp_en, trim, done);
        end
    endtask

    initial begin
        clk = 1'bx;
        en  = 1'bx;
        cmp = 1'bx;

        // en low with clk and cmp unknown
        #20_000 en = 1'b0;
        #1 checking = 1'b1;
        #5_000 expect_state("idle after en fell, clk unknown", 0, 0, 6'd32, 0);

        // clock running, en low
        #15_000 clock_on = 1'b1;
        #43_700 expect_state("idle with the clock running", 0, 0, 6'd32, 0);

        // first search, en between clock edges
        en = 1'b1;
        #120_000 expect_state("after the first search", 1, 0, Expected, 1);

        #3_300 en = 1'b0;
        #1 expect_state("idle at once after en fell", 0, 0, 6'd32, 0);

        // second search after the idle return
        #52_000 expect_state("idle after 52 us with en low", 0, 0, 6'd32, 0);
        en = 1'b1;
        #120_000 expect_state("after the second search", 1, 0, Expected, 1);

        #20_000;
        $display("reset_samples = %0d", samples);
        $display("reset_checks = %0d", checks);
        $display("reset_failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
