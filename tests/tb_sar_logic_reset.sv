// ==============================================================================
// tb_sar_logic_reset.sv    Reset of sar_logic from unknown inputs
// ==============================================================================
`timescale 1ns/1ps

module tb_sar_logic_reset;

    localparam real HALF_CLK     = 1.0e3 / 2.4 / 2.0;
    localparam int  RESET_CYCLES = 24;
    localparam int  RUN_CYCLES   = 36;
    localparam int  WIDTH        = 45;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------
    logic       clk;
    logic       rst_n;
    logic       dec;
    logic [2:0] trim_msb;
    logic [2:0] trim_msb1;
    logic       samp, cmp_clk, dpt, dnt, valid;
    logic [8:0] dp, dn;
    logic [2:0] tp8, tp7, tn8, tn7;
    logic [9:0] data;

    sar_logic dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .trim_msb(trim_msb), .trim_msb1(trim_msb1),
        .samp(samp), .cmp_clk(cmp_clk), .dp(dp), .dn(dn), .dpt(dpt), .dnt(dnt),
        .tp8(tp8), .tp7(tp7), .tn8(tn8), .tn7(tn7), .data(data), .valid(valid)
    );

    // ---------------------------------------------------------------------------
    // Unknown output bits
    // ---------------------------------------------------------------------------
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    int               checks  = 0;

    assign outputs = {samp, cmp_clk, dp, dn, dpt, dnt, tp8, tp7, tn8, tn7, data, valid};

    function automatic string bit_name(input int index);
        string names [$];
        names = '{"samp", "cmp_clk"};
        for (int k = 8; k >= 0; k--) names.push_back($sformatf("dp[%0d]", k));
        for (int k = 8; k >= 0; k--) names.push_back($sformatf("dn[%0d]", k));
        names.push_back("dpt");
        names.push_back("dnt");
        for (int k = 2; k >= 0; k--) names.push_back($sformatf("tp8[%0d]", k));
        for (int k = 2; k >= 0; k--) names.push_back($sformatf("tp7[%0d]", k));
        for (int k = 2; k >= 0; k--) names.push_back($sformatf("tn8[%0d]", k));
        for (int k = 2; k >= 0; k--) names.push_back($sformatf("tn7[%0d]", k));
        for (int k = 9; k >= 0; k--) names.push_back($sformatf("data[%0d]", k));
        names.push_back("valid");
        return names[WIDTH - 1 - index];
    endfunction

    task automatic record(input string when);
        for (int k = 0; k < WIDTH; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1 && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown %s %s at %.3f us", bit_name(k), when, $realtime / 1.0e3);
            end
        checks++;
    endtask

    // ---------------------------------------------------------------------------
    // Reset sequence
    // ---------------------------------------------------------------------------
    // samp and cmp_clk stay low in reset. The first rising edge after release
    // (edge 0) starts cycle 0 of a whole conversion, and edge 12 loads the ten
    // decisions registered at edges 3 to 12.
    localparam int CYCLES = 12;

    int       sequence_failures = 0;
    int       sequence_checks   = 0;
    bit [9:0] decisions         = '0;

    task automatic expect_level(input string name, input logic actual, input bit wanted,
                                input string when);
        sequence_checks++;
        if (actual !== wanted) begin
            sequence_failures++;
            $display("%s %b, expected %b, %s at %.3f us", name, actual, wanted, when,
                     $realtime / 1.0e3);
        end
    endtask

    task automatic check_after_rising(input int rising);
        string when;
        bit    loaded;
        when   = $sformatf("after rising edge %0d from release", rising);
        loaded = rising >= CYCLES && rising % CYCLES == 0;
        expect_level("samp", samp, rising % CYCLES <= 1, when);
        expect_level("valid", valid, loaded, when);
        if ((loaded && data !== decisions) || (rising < CYCLES && data !== 10'd0)) begin
            sequence_failures++;
            $display("data %b, decisions %b, %s at %.3f us", data, decisions, when,
                     $realtime / 1.0e3);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Random inputs, fixed seed
    // ---------------------------------------------------------------------------
    int seed = 20261225;

    task automatic randomise_trims();
        trim_msb  = $random(seed);
        trim_msb1 = $random(seed);
    endtask

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------
    initial begin
        // Reset falls from x after time zero. Icarus can start an always block
        // after a time-zero assignment, miss that negedge and leave every flop
        // unknown with no fault in the design.
        #10 rst_n = 1'b0;
        #(10 * HALF_CLK);

        // Leaving the unknown phase, clk goes to 0 before any other input and
        // before the first check. A step from x to 1 is a rising edge, which
        // would load every flop that lacks a reset from known inputs and hide it.
        clk = 1'b0;
        #1;
        dec = $random(seed);
        randomise_trims();
        #1 record("in reset, inputs known, no clock edge yet");
        expect_level("samp", samp, 1'b0, "in reset");
        expect_level("cmp_clk", cmp_clk, 1'b0, "in reset");

        // reset held with a running clock and random inputs
        repeat (RESET_CYCLES) begin
            #(HALF_CLK - 2) clk = 1'b1;
            #1 record("in reset, after a rising edge");
            expect_level("samp", samp, 1'b0, "in reset, after a rising edge");
            expect_level("cmp_clk", cmp_clk, 1'b0, "in reset, after a rising edge");
            #(HALF_CLK - 1) clk = 1'b0;
            dec = $random(seed);
            randomise_trims();
            #2;
            expect_level("samp", samp, 1'b0, "in reset, after a falling edge");
            expect_level("cmp_clk", cmp_clk, 1'b0, "in reset, after a falling edge");
        end

        // Release while clk is low, away from a clock edge, then convert with
        // random decisions. dec only moves after a falling edge.
        #(HALF_CLK / 2) rst_n = 1'b1;
        #1 record("just after release");
        expect_level("samp", samp, 1'b0, "just after release");
        expect_level("cmp_clk", cmp_clk, 1'b0, "just after release");
        expect_level("valid", valid, 1'b0, "just after release");
        #(HALF_CLK / 2 - 3);
        for (int rising = 0; rising < RUN_CYCLES; rising++) begin
            #(HALF_CLK - 2) clk = 1'b1;
            decisions = {decisions[8:0], dec};
            #1 record("after release, after a rising edge");
            check_after_rising(rising);
            #(HALF_CLK - 1) clk = 1'b0;
            dec = $random(seed);
            if ($random(seed) % 4 == 0)
                randomise_trims();
            #1 record("after release, after a falling edge");
            expect_level("cmp_clk", cmp_clk, rising % CYCLES >= 2, "after a falling edge");
            #1;
        end

        if (checks != 2 + RESET_CYCLES + 2 * RUN_CYCLES)
            $fatal(1, "reset test ran %0d of %0d checks", checks,
                   2 + RESET_CYCLES + 2 * RUN_CYCLES);
        $display("checks: %0d over %0d output bits", checks, WIDTH);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset sequence: %0d checks, %0d failures", sequence_checks, sequence_failures);
        if (sequence_failures != 0)
            $fatal(1, "reset sequence failed");
        $finish(0);
    end

    initial begin
        #((2 * (RESET_CYCLES + RUN_CYCLES) + 20) * HALF_CLK * 2);
        $fatal(1, "reset test did not finish");
    end

endmodule
