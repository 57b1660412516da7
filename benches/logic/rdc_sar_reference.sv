// =============================================================================
// rdc_sar_reference.sv : earlier combinational decode, kept as the bench's reference
// =============================================================================

`timescale 1ns / 1ps

// Nine track cycles let SEN (700 kOhm on 22 pF) recover the charge that the
// parasitics of X and the bottom plates draw at each return to tracking, so
// back-to-back conversions agree. A conversion then takes 20 cycles.
module rdc_sar_reference #(
    parameter int TRACK_CYCLES = 9
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp,
    output logic       trk_n,
    output logic       hold,
    output logic       fold,
    output logic [7:0] dac,
    output logic       dum,
    output logic       done,
    output logic [8:0] code
);

    // ------------------------------------------------------------------------
    // State numbering
    // ------------------------------------------------------------------------

    // State 0 is idle and tracking. Every output is low there, TRK leaving as
    // trk_n, because a cosimulated netlist holds its logic outputs low at the
    // DC operating point and must find A and X on SEN.
    localparam int HOLD_STATE = TRACK_CYCLES;
    localparam int MSB_STATE  = TRACK_CYCLES + 1;
    localparam int BIT0_STATE = TRACK_CYCLES + 9;
    localparam int LAST_STATE = TRACK_CYCLES + 10;

    logic [4:0] state;
    logic       msb;
    logic [7:0] result;
    logic [7:0] trial;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 5'd0;
        end else if (state == 5'd0) begin
            if (start) state <= 5'd1;
        end else if (state == 5'(LAST_STATE)) begin
            state <= 5'd0;
        end else begin
            state <= state + 5'd1;
        end
    end

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    // COMP is 1 when the sampled input is above the trial level, so a trial
    // bit is kept on COMP = 1. COMP is read on the edge that ends a trial.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            msb    <= 1'b0;
            result <= 8'd0;
            trial  <= 8'd0;
        end else if (state == 5'(MSB_STATE)) begin
            msb    <= comp;
            result <= 8'd0;
            trial  <= 8'h80;
        end else if (state > 5'(MSB_STATE) && state <= 5'(BIT0_STATE)) begin
            if (comp) result <= result | trial;
            trial <= trial >> 1;
        end
    end

    // ------------------------------------------------------------------------
    // Output code
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 9'd0;
        end else if (state == 5'(BIT0_STATE)) begin
            code <= {msb, comp ? (result | trial) : result};
        end
    end

    // ------------------------------------------------------------------------
    // Switch controls
    // ------------------------------------------------------------------------

    // In the last state an upper-half conversion raises every bottom plate
    // to REF, which brings X back near SEN before tracking resumes.
    always_comb begin
        trk_n = state >= 5'(HOLD_STATE);
        hold  = state == 5'(HOLD_STATE);
        fold  = msb && state > 5'(MSB_STATE) && state < 5'(LAST_STATE);
        dum   = state == 5'(MSB_STATE);
        done  = state == 5'(LAST_STATE);
        if (state == 5'(MSB_STATE))
            dac   = 8'hff;
        else if (state > 5'(MSB_STATE) && state < 5'(LAST_STATE))
            dac   = result | trial;
        else if (state == 5'(LAST_STATE))
            dac   = msb ? 8'hff : result;
        else
            dac   = 8'h00;
    end

endmodule
