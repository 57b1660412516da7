// =============================================================================
// rdc_reset_test.sv : unknown outputs of rdc_sar around reset
// =============================================================================

`timescale 1ns / 1ps

module rdc_reset_test;

    localparam real PERIOD      = 2000.0;
    localparam int  CYCLE_LIMIT = 200;
    localparam int  UNITS       = 3;

    // ------------------------------------------------------------------------
    // Three copies from power-up
    // ------------------------------------------------------------------------

    // Copy 0 has its clock stopped low and copy 1 stopped high when RST_N
    // falls, and both see RST_N go from unknown to low. Copy 2 runs its clock
    // from the start and leaves reset from high. Every flop starts unknown.
    logic             clk_free = 1'b0;
    logic [UNITS-1:0] clk_run  = 3'b100;
    logic [UNITS-1:0] clk;
    logic [UNITS-1:0] rst_n;
    logic             start;
    logic             comp;

    logic       trk_n [UNITS];
    logic       hold  [UNITS];
    logic       fold  [UNITS];
    logic [7:0] dac   [UNITS];
    logic       dum   [UNITS];
    logic       done  [UNITS];
    logic [8:0] code  [UNITS];

    always #(PERIOD / 2.0) clk_free = ~clk_free;

    assign clk[0] = clk_run[0] ? clk_free : 1'b0;
    assign clk[1] = clk_run[1] ? clk_free : 1'b1;
    assign clk[2] = clk_free;

    for (genvar unit = 0; unit < UNITS; unit++) begin : copies
        rdc_sar sar (
            .clk   (clk[unit]),
            .rst_n (rst_n[unit]),
            .start (start),
            .comp  (comp),
            .trk_n (trk_n[unit]),
            .hold  (hold[unit]),
            .fold  (fold[unit]),
            .dac   (dac[unit]),
            .dum   (dum[unit]),
            .done  (done[unit]),
            .code  (code[unit])
        );
    end

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------

    int unknowns = 0;
    int inspected = 0;
    int cycle = 0;

    always @(posedge clk_free) begin
        cycle++;
        if (cycle > CYCLE_LIMIT)
            $fatal(1, "rdc_reset_test: no end after %0d cycles", CYCLE_LIMIT);
    end

    task automatic count_unknowns(input string when);
        logic [21:0] outputs;
        for (int unit = 0; unit < UNITS; unit++) begin
            outputs = {trk_n[unit], hold[unit], fold[unit], dac[unit], dum[unit],
                       done[unit], code[unit]};
            for (int index = 0; index < $bits(outputs); index++) begin
                inspected++;
                if ($isunknown(outputs[index])) begin
                    unknowns++;
                    $display("unknown  %10.3f us  copy %0d bit %0d %b %s", $realtime / 1000.0,
                             unit, index, outputs[index], when);
                end
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // COMP alternates from cycle to cycle, so both branches of every trial
    // are taken while START keeps conversions running after the release.
    always @(negedge clk_free) comp = cycle[0];

    initial begin
        rst_n = 3'b1xx;
        start = 1'b1;
        comp  = 1'b0;

        #(3.25 * PERIOD);
        rst_n = 3'b000;
        #1;
        count_unknowns("at once after RST_N falls");

        #(2.0 * PERIOD);
        count_unknowns("with RST_N low and the clocks stopped or running");

        clk_run = 3'b111;
        repeat (3) @(posedge clk_free);
        #(PERIOD / 4.0);
        count_unknowns("with RST_N low and every clock running");

        rst_n = 3'b111;
        for (int step = 0; step < 45; step++) begin
            @(posedge clk_free);
            #(PERIOD / 4.0);
            count_unknowns($sformatf("%0d edges after release", step + 1));
        end

        $display("reset_unknowns = %0d", unknowns);
        $display("note  %0d output bits inspected in %0d cycles", inspected, cycle);
        $finish;
    end

endmodule
