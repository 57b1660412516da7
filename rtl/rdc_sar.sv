// =============================================================================
// rdc_sar.sv : SAR control with the level-shift fold step
// =============================================================================

`timescale 1ns / 1ps

// Nine track cycles let SEN (700 kOhm on 22 pF) recover the charge that the
// parasitics of X and the bottom plates draw at each return to tracking, so
// back-to-back conversions agree. A conversion then takes 20 cycles.
module rdc_sar #(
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

    logic [4:0] state, state_next;
    logic       msb, msb_next;
    logic [7:0] result, result_next;
    logic [7:0] trial, trial_next;
    logic [8:0] code_next;

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------

    // RST_N is asserted at once and released two edges later, because its
    // release is not aligned to CLK.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    // COMP is 1 when the sampled input is above the trial level, so a trial
    // bit is kept on COMP = 1. COMP is read on the edge that ends a trial.
    always_comb begin
        state_next  = state;
        msb_next    = msb;
        result_next = result;
        trial_next  = trial;
        code_next   = code;

        if (state == 5'd0) begin
            if (start) state_next = 5'd1;
        end else if (state == 5'(LAST_STATE)) begin
            state_next = 5'd0;
        end else begin
            state_next = state + 5'd1;
        end

        if (state == 5'(MSB_STATE)) begin
            msb_next    = comp;
            result_next = 8'd0;
            trial_next  = 8'h80;
        end else if (state > 5'(MSB_STATE) && state <= 5'(BIT0_STATE)) begin
            if (comp) result_next = result | trial;
            trial_next = trial >> 1;
        end

        if (state == 5'(BIT0_STATE))
            code_next = {msb, comp ? (result | trial) : result};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state  <= 5'd0;
            msb    <= 1'b0;
            result <= 8'd0;
            trial  <= 8'd0;
            code   <= 9'd0;
        end else begin
            state  <= state_next;
            msb    <= msb_next;
            result <= result_next;
            trial  <= trial_next;
            code   <= code_next;
        end
    end

    // ------------------------------------------------------------------------
    // Switch controls
    // ------------------------------------------------------------------------

    // The switches are driven from registers loaded with the decode of the
    // next state, so no decode glitch reaches a switch and every control
    // still changes on the edge that enters its state. In the last state an
    // upper-half conversion raises every bottom plate to REF, which brings X
    // back near SEN before tracking resumes.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            trk_n <= 1'b0;
            hold  <= 1'b0;
            fold  <= 1'b0;
            dum   <= 1'b0;
            done  <= 1'b0;
            dac   <= 8'h00;
        end else begin
            trk_n <= state_next >= 5'(HOLD_STATE);
            hold  <= state_next == 5'(HOLD_STATE);
            fold  <= msb_next && state_next > 5'(MSB_STATE) && state_next < 5'(LAST_STATE);
            dum   <= state_next == 5'(MSB_STATE);
            done  <= state_next == 5'(LAST_STATE);
            if (state_next == 5'(MSB_STATE))
                dac <= 8'hff;
            else if (state_next > 5'(MSB_STATE) && state_next < 5'(LAST_STATE))
                dac <= result_next | trial_next;
            else if (state_next == 5'(LAST_STATE))
                dac <= msb_next ? 8'hff : result_next;
            else
                dac <= 8'h00;
        end
    end

endmodule
