// ==============================================================================
// sar_logic.sv    SAR sequencer, register and trim gating
// ==============================================================================
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic [2:0] trim_msb,
    input  logic [2:0] trim_msb1,
    output logic       samp,
    output logic       cmp_clk,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic       dpt,
    output logic       dnt,
    output logic [2:0] tp8,
    output logic [2:0] tp7,
    output logic [2:0] tn8,
    output logic [2:0] tn7,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [8:0] SAMPLE_CODE = 9'b1_0000_0000;
    localparam logic [3:0] LAST_CYCLE  = 4'd11;

    logic [3:0] cycle;
    logic       last;
    logic       latch_held;

    assign last = (cycle == LAST_CYCLE);

    // ---------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------

    // Cycle counter, 0 to 11. It rests in cycle 11 during reset, so the first
    // rising edge after release starts a whole conversion.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            cycle <= LAST_CYCLE;
        else if (last)
            cycle <= '0;
        else
            cycle <= cycle + 4'd1;

    // samp has its own flop so that the sample switches never see a decode
    // glitch. It is low in reset, because the bootstrapped switch charges its
    // capacitor only in hold.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            samp <= 1'b0;
        else
            samp <= last || cycle == 4'd0;

    // Copy of samp that is set in reset. It holds the latch in its reset phase
    // from reset until samp falls after the first sampling, and matches samp
    // from the first rising edge after release on.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            latch_held <= 1'b1;
        else
            latch_held <= last || cycle == 4'd0;

    // latch_held only falls just after a rising edge, while clk holds the NOR
    // low, and rises at once in reset, so the latch clock cannot glitch. dec
    // cannot race the registering edge, because the set-reset latch holds it
    // until cmp_clk rises again.
    assign cmp_clk = ~(clk | latch_held);

    // ---------------------------------------------------------------------------
    // Successive-approximation register
    // ---------------------------------------------------------------------------

    // trial j is registered at the end of cycle 10 - j and sets bit j - 1
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            dp  <= SAMPLE_CODE;
            dpt <= 1'b0;
        end else if (last) begin
            dp  <= SAMPLE_CODE;
            dpt <= 1'b0;
        end else begin
            for (int j = 0; j <= 8; j++) begin
                if (cycle == 10 - j)
                    dp[j] <= ~dec;
                if (j < 8 && cycle == 9 - j)
                    dp[j] <= 1'b1;
            end
            // half step for the tenth trial, raised with the ninth decision
            if (cycle == 4'd10)
                dpt <= 1'b1;
        end

    assign dn  = ~dp;
    assign dnt = 1'b0;

    // ---------------------------------------------------------------------------
    // Trim gating
    // ---------------------------------------------------------------------------
    assign tp8 = {3{dp[8]}} & trim_msb;
    assign tp7 = {3{dp[7]}} & trim_msb1;
    assign tn8 = {3{dn[8]}} & trim_msb;
    assign tn7 = {3{dn[7]}} & trim_msb1;

    // ---------------------------------------------------------------------------
    // Output register
    // ---------------------------------------------------------------------------

    // The first rising edge after release ends the idle cycle 11 of reset,
    // the only last cycle with latch_held high, and loads nothing. dn holds
    // the first nine decisions, MSB first.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= last && !latch_held;
            if (last && !latch_held)
                data <= {dn, dec};
        end

endmodule
