// =============================================================================
// rdc_sar_cosim.v : d_cosim boundary, one input and one output vector
// =============================================================================

`timescale 1ns / 1ps

module rdc_sar_cosim (
    input  wire [3:0]  ins,
    output wire [21:0] outs
);

    // ins  = {clk, rst_n, start, comp}
    // outs = {trk_n, hold, fold, dac[7:0], dum, done, code[8:0]}
    rdc_sar sar (
        .clk   (ins[3]),
        .rst_n (ins[2]),
        .start (ins[1]),
        .comp  (ins[0]),
        .trk_n (outs[21]),
        .hold  (outs[20]),
        .fold  (outs[19]),
        .dac   (outs[18:11]),
        .dum   (outs[10]),
        .done  (outs[9]),
        .code  (outs[8:0])
    );

endmodule
