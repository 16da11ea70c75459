// ==============================================================================
// tb_sar_logic.sv    SAR logic around an ideal DAC and comparator
// ==============================================================================
`timescale 1ns/1ps

module tb_sar_logic;

    localparam real VREF     = 1.2;
    localparam real VCM      = 1.10;
    localparam real LSB      = 2.0 * VREF / 1024.0;
    localparam real HALF_CLK = 1.0e3 / 2.4 / 2.0;
    localparam real NEAR     = 1.0e-6;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec = 1'b0;
    logic [2:0] trim_msb = 3'b100;
    logic [2:0] trim_msb1 = 3'b100;
    logic       samp, cmp_clk, dpt, dnt, valid;
    logic [8:0] dp, dn;
    logic [2:0] tp8, tp7, tn8, tn7;
    logic [9:0] data;

    sar_logic dut (
        .clk(clk), .rst_n(rst_n), .dec(dec), .trim_msb(trim_msb), .trim_msb1(trim_msb1),
        .samp(samp), .cmp_clk(cmp_clk), .dp(dp), .dn(dn), .dpt(dpt), .dnt(dnt),
        .tp8(tp8), .tp7(tp7), .tn8(tn8), .tn7(tn7), .data(data), .valid(valid)
    );

    always #(HALF_CLK) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Ideal capacitor DAC, one array a side
    // ---------------------------------------------------------------------------
    // The 256 Cu and 128 Cu capacitors are built 0.25 Cu short, so that trim code
    // 3'b100 (Cu/4 enabled) restores the binary weight. The gain units are taken
    // to cancel every fixed capacitance, so steps are weighed against 512 Cu.
    function automatic real bottom_charge(input logic [8:0] bits, input logic term,
                                          input logic [2:0] trim8, input logic [2:0] trim7);
        real units;
        units = term;
        for (int k = 0; k < 9; k++)
            units += bits[k] * (2.0 ** k);
        units -= 0.25 * bits[8];
        units -= 0.25 * bits[7];
        for (int k = 0; k < 3; k++) begin
            units += trim8[k] * (2.0 ** k) / 16.0;
            units += trim7[k] * (2.0 ** k) / 16.0;
        end
        return units * VREF / 512.0;
    endfunction

    real vd = 0.0;
    real held_p, held_n, base_p, base_n;

    // top plates follow the input while samp is high, then hold their charge
    always @(negedge samp) begin
        held_p = VCM + vd / 2.0;
        held_n = VCM - vd / 2.0;
        base_p = bottom_charge(dp, dpt, tp8, tp7);
        base_n = bottom_charge(dn, dnt, tn8, tn7);
    end

    function automatic real top_p();
        if (samp !== 1'b0)
            return VCM + vd / 2.0;
        return held_p + bottom_charge(dp, dpt, tp8, tp7) - base_p;
    endfunction

    function automatic real top_n();
        if (samp !== 1'b0)
            return VCM - vd / 2.0;
        return held_n + bottom_charge(dn, dnt, tn8, tn7) - base_n;
    endfunction

    // comparator with its set-reset latch
    always @(posedge cmp_clk)
        dec <= top_p() > top_n();

    // ---------------------------------------------------------------------------
    // Reference codes
    // ---------------------------------------------------------------------------
    function automatic int clip_code(input int code);
        return code < 0 ? 0 : (code > 1023 ? 1023 : code);
    endfunction

    function automatic int ideal_code(input real diff);
        return clip_code(int'($floor(diff / LSB)) + 512);
    endfunction

    // Successive approximation in real numbers with the trimmed weights, used for
    // trim codes whose weights are not binary.
    function automatic int trimmed_code(input real diff, input int trim8, input int trim7);
        real weight [9];
        real residue;
        int  code;
        for (int k = 0; k < 9; k++)
            weight[k] = 2.0 ** k;
        weight[8] += trim8 / 16.0 - 0.25;
        weight[7] += trim7 / 16.0 - 0.25;

        residue = diff;
        code = 0;
        for (int k = 8; k >= 0; k--) begin
            if (residue > 0.0) begin
                code |= 1 << (k + 1);
                residue -= 2.0 * weight[k] * VREF / 512.0;
            end
            if (k > 0)
                residue += 2.0 * weight[k - 1] * VREF / 512.0;
        end
        residue += VREF / 512.0;
        if (residue > 0.0)
            code |= 1;
        return code;
    endfunction

    function automatic int expected_code(input real diff, input int trim8, input int trim7);
        if (trim8 == 4 && trim7 == 4)
            return ideal_code(diff);
        return trimmed_code(diff, trim8, trim7);
    endfunction

    // inputs this close to a threshold are converted but not checked
    function automatic bit on_threshold(input real diff, input int trim8, input int trim7);
        return expected_code(diff - NEAR * LSB, trim8, trim7)
            != expected_code(diff + NEAR * LSB, trim8, trim7);
    endfunction

    // ---------------------------------------------------------------------------
    // Stimulus list
    // ---------------------------------------------------------------------------
    // Ramp at trim 100/100, four points an LSB from 8 LSB below to 8 LSB above
    // full scale, offset by LSB/8 from the thresholds. Then sparse inputs at
    // each pairing of trim codes 000 and 111, checked against the trimmed
    // reference and for monotonic codes. Last, every one of the 64 trim codes
    // converts one input in each quarter of the range, so that the first two
    // decisions take all four values on both sides while the gating is checked.
    localparam int RAMP_POINTS = 4 * 1040;
    localparam int TRIM_POINTS = 41;

    real point_vd [$];
    int  point_trim8 [$];
    int  point_trim7 [$];
    int  point_sweep [$];
    int  next_point = 0;
    int  sweep = 0;

    task automatic build_points();
        for (int m = 0; m < RAMP_POINTS; m++) begin
            point_vd.push_back((-520.0 + m / 4.0 + 0.125) * LSB);
            point_trim8.push_back(4);
            point_trim7.push_back(4);
            point_sweep.push_back(0);
        end
        for (int trim8 = 0; trim8 <= 7; trim8 += 7)
            for (int trim7 = 0; trim7 <= 7; trim7 += 7)
                for (int m = 0; m < TRIM_POINTS; m++) begin
                    point_vd.push_back((-530.0 + 1060.0 * m / (TRIM_POINTS - 1) + 0.37) * LSB);
                    point_trim8.push_back(trim8);
                    point_trim7.push_back(trim7);
                    point_sweep.push_back(0);
                end
        for (int trim8 = 0; trim8 < 8; trim8++)
            for (int trim7 = 0; trim7 < 8; trim7++)
                for (int m = 0; m < 4; m++) begin
                    point_vd.push_back((-383.3 + 256.0 * m) * LSB);
                    point_trim8.push_back(trim8);
                    point_trim7.push_back(trim7);
                    point_sweep.push_back(1);
                end
    endtask

    task automatic apply_next();
        if (next_point < point_vd.size()) begin
            vd        = point_vd[next_point];
            trim_msb  = point_trim8[next_point];
            trim_msb1 = point_trim7[next_point];
            sweep     = point_sweep[next_point];
            next_point++;
        end
    endtask

    // a new input for each conversion, while its top plates track
    always @(posedge samp)
        if (rst_n === 1'b1)
            #1 apply_next();

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------
    int failures = 0;
    int checked = 0;
    int skipped = 0;
    int strobes = 0;
    int samp_cycles = 0;
    bit sampled = 1'b0;
    int first_conversions = 0;

    real pending_vd [$];
    int  pending_trim8 [$];
    int  pending_trim7 [$];
    int  pending_sweep [$];

    always @(negedge samp)
        if (rst_n === 1'b1) begin
            pending_vd.push_back(vd);
            pending_trim8.push_back(trim_msb);
            pending_trim7.push_back(trim_msb1);
            pending_sweep.push_back(sweep);
        end

    // a reset abandons the conversion in flight
    always @(negedge rst_n) begin
        pending_vd    = {};
        pending_trim8 = {};
        pending_trim7 = {};
        pending_sweep = {};
        samp_cycles   = 0;
        strobes       = 0;
        sampled       = 1'b0;
    end

    // codes of the ramp, DR1
    int ramp_codes [$];
    int last_code [128];
    bit coded [128];

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %.3f us: %s", $realtime / 1.0e3, message);
    endtask

    // one valid pulse a conversion, exactly one cycle wide, twelve cycles apart
    int cycles_since_valid = -1;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            cycles_since_valid = -1;
        end else if (valid === 1'b1) begin
            if (cycles_since_valid == 0)
                fail("valid high for more than one cycle");
            else if (cycles_since_valid > 0 && cycles_since_valid != 11)
                fail($sformatf("valid %0d cycles after the last", cycles_since_valid + 1));
            if (cycles_since_valid < 0)
                first_conversions++;
            cycles_since_valid = 0;
            check_data();
        end else if (valid !== 1'b0) begin
            fail("valid unknown");
        end else if (cycles_since_valid >= 0) begin
            cycles_since_valid++;
            if (cycles_since_valid > 12)
                fail("no valid within twelve cycles");
        end
    end

    task automatic check_data();
        real diff;
        int  trim8, trim7, key, want, part;
        if (pending_vd.size() == 0) begin
            fail("valid without a sampled input");
            return;
        end
        diff  = pending_vd.pop_front();
        trim8 = pending_trim8.pop_front();
        trim7 = pending_trim7.pop_front();
        part  = pending_sweep.pop_front();
        checked++;

        want = expected_code(diff, trim8, trim7);
        if (on_threshold(diff, trim8, trim7))
            skipped++;
        else if (data !== want)
            fail($sformatf("vd %.6f V trim %0d/%0d: data %0d, expected %0d",
                           diff, trim8, trim7, data, want));

        // codes of one trim setting must not fall along its rising inputs
        key = part * 64 + trim8 * 8 + trim7;
        if (^data === 1'bx)
            return;
        if (coded[key] && data < last_code[key])
            fail($sformatf("code falls from %0d to %0d at trim %0d/%0d",
                           last_code[key], data, trim8, trim7));
        coded[key]     = 1'b1;
        last_code[key] = data;
        if (part == 0 && trim8 == 4 && trim7 == 4)
            ramp_codes.push_back(data);
    endtask

    // samp for two cycles and ten latch strobes a conversion
    always @(posedge cmp_clk) begin
        strobes++;
        if (samp !== 1'b0 || clk !== 1'b0)
            fail("cmp_clk rose while samp or clk was high");
        if (rst_n !== 1'b1)
            fail("cmp_clk rose in reset");
        else if (!sampled)
            fail("cmp_clk rose before the first sampling instant after reset");
    end

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (samp === 1'b1)
                samp_cycles++;
            else if (samp !== 1'b0)
                fail("samp unknown");
        end

    always @(posedge samp)
        if (rst_n === 1'b1) begin
            if (sampled && strobes != 10)
                fail($sformatf("%0d latch strobes in a conversion", strobes));
            strobes = 0;
        end

    always @(negedge samp)
        if (rst_n === 1'b1) begin
            if (samp_cycles != 2)
                fail($sformatf("samp high for %0d cycles", samp_cycles));
            samp_cycles = 0;
            strobes = 0;
            sampled = 1'b1;
        end

    // ---------------------------------------------------------------------------
    // Reset
    // ---------------------------------------------------------------------------
    task automatic check_reset_state(input string when);
        if (samp !== 1'b0 || cmp_clk !== 1'b0 || dp !== 9'b1_0000_0000 || dn !== 9'b0_1111_1111
            || dpt !== 1'b0 || dnt !== 1'b0 || valid !== 1'b0 || data !== 10'd0)
            fail($sformatf("%s: samp %b cmp_clk %b dp %b dn %b dpt %b dnt %b valid %b data %0d",
                           when, samp, cmp_clk, dp, dn, dpt, dnt, valid, data));
    endtask

    // samp and cmp_clk low at every clock edge in reset
    int reset_edges = 0;

    always @(clk)
        if (rst_n === 1'b0) begin
            #1;
            if (rst_n === 1'b0) begin
                reset_edges++;
                if (samp !== 1'b0 || cmp_clk !== 1'b0)
                    fail($sformatf("in reset: samp %b cmp_clk %b", samp, cmp_clk));
            end
        end

    always @(posedge samp)
        if (rst_n !== 1'b1)
            fail("samp rose in reset");

    task automatic check_held_reset(input int least);
        if (reset_edges < least)
            fail($sformatf("reset held over %0d clock edges, not %0d", reset_edges, least));
        reset_edges = 0;
    endtask

    // The first rising edge after release (edge 0) starts cycle 0 and samp
    // stays high for two cycles. Edge 12 ends a whole first conversion, and no
    // valid or data load may come before it.
    localparam int FIRST_VALID_EDGE = 12;

    int release_edge = -1;

    always @(posedge rst_n) begin
        release_edge = -1;
        #1;
        if (samp !== 1'b0 || cmp_clk !== 1'b0 || valid !== 1'b0)
            fail($sformatf("just after release: samp %b cmp_clk %b valid %b",
                           samp, cmp_clk, valid));
    end

    always @(posedge clk)
        if (rst_n === 1'b1 && release_edge < FIRST_VALID_EDGE) begin
            release_edge++;
            #1;
            if (release_edge <= 1 && samp !== 1'b1)
                fail($sformatf("samp %b after edge %0d from release", samp, release_edge));
            if (release_edge == 2 && samp !== 1'b0)
                fail($sformatf("samp %b after edge 2 from release", samp));
            if (release_edge < FIRST_VALID_EDGE && (valid !== 1'b0 || data !== 10'd0))
                fail($sformatf("valid %b data %0d after edge %0d from release",
                               valid, data, release_edge));
            if (release_edge == FIRST_VALID_EDGE && valid !== 1'b1)
                fail($sformatf("no valid at edge %0d from release", FIRST_VALID_EDGE));
        end

    // Trim gating, D3. Each trim output must be its own pin gated by its own
    // side's bit at every trial. Reversed or crossed trim bits move codes by
    // less than half an LSB, which the code checks can miss, so every output is
    // compared at every trial.
    bit [3:0] gated_pairs [64];

    task automatic check_trim_output(input string name, input logic [2:0] actual,
                                     input logic side_bit, input logic [2:0] pin);
        if (actual !== ({3{side_bit}} & pin))
            fail($sformatf("%s %b with bit %b and trim %b", name, actual, side_bit, pin));
    endtask

    task automatic check_trim_gating();
        check_trim_output("tp8", tp8, dp[8], trim_msb);
        check_trim_output("tp7", tp7, dp[7], trim_msb1);
        check_trim_output("tn8", tn8, dn[8], trim_msb);
        check_trim_output("tn7", tn7, dn[7], trim_msb1);
        if (sampled && samp === 1'b0 && ^{dp[8:7], trim_msb, trim_msb1} !== 1'bx)
            gated_pairs[{trim_msb, trim_msb1}][{dp[8], dp[7]}] = 1'b1;
    endtask

    always @(negedge clk)
        if (rst_n === 1'b1)
            check_trim_gating();

    // ---------------------------------------------------------------------------
    // Run
    // ---------------------------------------------------------------------------
    // the conversion after the second reset holds code 682 (10 1010 1010)
    localparam int RESTART_POINT = 2761;
    localparam int RESET_EDGES   = 6;

    int total;

    initial begin
        build_points();
        total = point_vd.size();

        // Release reset while clk is low, away from any clock edge. The first
        // input is applied when samp first rises.
        #(16 * HALF_CLK + 37.3);
        check_reset_state("reset state before release");
        check_held_reset(RESET_EDGES);
        rst_n = 1'b1;

        // a second reset, asserted in the middle of a conversion and released
        // while clk is high
        wait (checked == RESTART_POINT);
        repeat (5) @(negedge clk);
        #13.1;
        rst_n = 1'b0;
        #2;
        check_reset_state("reset state after an asynchronous reset");
        next_point = checked;
        #(7 * HALF_CLK + 11.9);
        check_held_reset(RESET_EDGES);
        rst_n = 1'b1;

        fork
            wait (checked == total);
            #(total * 24 * HALF_CLK + 1e5) fail("conversions did not finish");
        join_any

        // every ramp code from 0 to 1023, in order
        begin
            bit seen [1024];
            int missing;
            missing = 0;
            for (int m = 0; m < ramp_codes.size(); m++)
                seen[ramp_codes[m]] = 1'b1;
            for (int code = 0; code < 1024; code++)
                if (!seen[code]) begin
                    missing++;
                    fail($sformatf("code %0d missing from the ramp", code));
                end
            $display("ramp: %0d conversions, %0d of 1024 codes seen",
                     ramp_codes.size(), 1024 - missing);
        end

        // every trim code seen with both states of both decided bits
        begin
            int exercised;
            exercised = 0;
            for (int key = 0; key < 64; key++)
                if (gated_pairs[key] == 4'b1111)
                    exercised++;
                else
                    fail($sformatf("trim %0d/%0d not gated with every pair of bits 8 and 7",
                                   key / 8, key % 8));
            $display("trim gating: %0d of 64 trim codes exercised", exercised);
        end

        // the first conversion after each of the two releases
        if (first_conversions != 2)
            fail($sformatf("%0d first conversions after reset checked, not 2", first_conversions));
        $display("first conversions after reset: %0d checked", first_conversions);

        $display("conversions checked: %0d, on a threshold and not compared: %0d",
                 checked, skipped);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
