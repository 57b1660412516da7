// =============================================================================
// rdc_logic_bench.sv : self-checking bench of the SAR logic in the model
// =============================================================================

`timescale 1ns / 1ps

module rdc_logic_bench;

    // ------------------------------------------------------------------------
    // Timing and ideal figures
    // ------------------------------------------------------------------------

    localparam real PERIOD      = 2000.0;
    localparam real SETTLE      = 50.0;
    localparam real COMPARE_LAG = 20.0;
    localparam real R_REF       = 109.0e3;
    localparam real LSB_OHM     = 4.0 * R_REF / 256.0;
    localparam int  HOLD_STATE  = 9;
    localparam int  MSB_STATE   = 10;
    localparam int  LAST_STATE  = 19;
    localparam int  CONVERSION  = 20;
    localparam int  CYCLE_LIMIT = 30000;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    real        r_sen = 0.0;
    logic       done;
    logic [8:0] code;

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Model and reference decode
    // ------------------------------------------------------------------------

    rdc_model model (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .r_sen (r_sen),
        .done  (done),
        .code  (code)
    );

    logic       reference_trk_n;
    logic       reference_hold;
    logic       reference_fold;
    logic [7:0] reference_dac;
    logic       reference_dum;
    logic       reference_done;
    logic [8:0] reference_code;

    // The reference takes the synchronized reset, so it is compared with the
    // registered logic and not with the synchronizer, which the reset cases
    // time on their own.
    rdc_sar_reference reference (
        .clk   (clk),
        .rst_n (model.sar.reset_n),
        .start (start),
        .comp  (model.comp),
        .trk_n (reference_trk_n),
        .hold  (reference_hold),
        .fold  (reference_fold),
        .dac   (reference_dac),
        .dum   (reference_dum),
        .done  (reference_done),
        .code  (reference_code)
    );

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    int failures    = 0;
    int checks      = 0;
    int conversions = 0;
    int samples     = 0;
    int cycle       = 0;

    always @(posedge clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT)
            $fatal(1, "rdc_logic_bench: no end after %0d cycles", CYCLE_LIMIT);
    end

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("fail  %10.3f us  %s", $realtime / 1000.0, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Comparison with the reference
    // ------------------------------------------------------------------------

    bit compare_on = 0;

    task automatic compare_bit(input string name, input logic actual, input logic expected);
        check(!$isunknown(actual) && actual === expected,
              $sformatf("%s %b, reference %b", name, actual, expected));
    endtask

    task automatic compare_outputs(input string when);
        samples++;
        compare_bit($sformatf("trk_n %s", when), model.trk_n, reference_trk_n);
        compare_bit($sformatf("hold %s", when),  model.hold,  reference_hold);
        compare_bit($sformatf("fold %s", when),  model.fold,  reference_fold);
        compare_bit($sformatf("dum %s", when),   model.dum,   reference_dum);
        compare_bit($sformatf("done %s", when),  done,        reference_done);
        check(!$isunknown(model.dac) && model.dac === reference_dac,
              $sformatf("dac %s %h, reference %h", when, model.dac, reference_dac));
        check(!$isunknown(code) && code === reference_code,
              $sformatf("code %s %0d, reference %0d", when, code, reference_code));
    endtask

    always @(posedge clk) if (compare_on) begin
        #(COMPARE_LAG) compare_outputs("after the edge");
        #(PERIOD - 2.0 * COMPARE_LAG) compare_outputs("before the edge");
    end

    // ------------------------------------------------------------------------
    // Expected transfer and sequence
    // ------------------------------------------------------------------------

    // A resistance within 0.05 LSB of a code boundary leaves the expected
    // code to rounding, so the bench stops on one. Only the shorted sensor is
    // allowed there.
    function automatic int ideal_code(input real resistance);
        real scaled;
        real fraction;
        scaled   = 256.0 * resistance / (4.0 * R_REF);
        fraction = scaled - $floor(scaled);
        if (scaled >= 511.0) return 511;
        if (resistance != 0.0 && (fraction < 0.05 || fraction > 0.95))
            $fatal(1, "rdc_logic_bench: %.1f ohm is %.3f LSB into its code", resistance,
                   fraction);
        return $rtoi($floor(scaled));
    endfunction

    // Switch outputs of a state, with the trial levels taken from the
    // expected code.
    task automatic expect_state(input int state, input int expected);
        logic       msb;
        logic [7:0] bits;
        logic [7:0] dac;
        int         trial;
        string      where;

        msb   = expected[8];
        bits  = expected[7:0];
        trial = state - MSB_STATE - 1;
        if (state == MSB_STATE)
            dac = 8'hff;
        else if (state > MSB_STATE && state < LAST_STATE)
            dac = (bits & (8'hff << (8 - trial))) | (8'h80 >> trial);
        else if (state == LAST_STATE)
            dac = msb ? 8'hff : bits;
        else
            dac = 8'h00;

        where = $sformatf("in state %0d of code %0d", state, expected);
        check(model.trk_n === (state >= HOLD_STATE),
              $sformatf("trk_n %b %s", model.trk_n, where));
        check(model.hold === (state == HOLD_STATE),
              $sformatf("hold %b %s", model.hold, where));
        check(model.fold === (msb && state > MSB_STATE && state < LAST_STATE),
              $sformatf("fold %b %s", model.fold, where));
        check(model.dum === (state == MSB_STATE),
              $sformatf("dum %b %s", model.dum, where));
        check(done === (state == LAST_STATE),
              $sformatf("done %b %s", done, where));
        check(model.dac === dac,
              $sformatf("dac %h, expected %h, %s", model.dac, dac, where));
    endtask

    task automatic expect_tracking(input string where);
        check(model.trk_n === 1'b0 && model.hold === 1'b0 && model.fold === 1'b0
              && model.dac === 8'h00 && model.dum === 1'b0 && done === 1'b0,
              $sformatf("not tracking %s: trk_n %b hold %b fold %b dac %h dum %b done %b",
                        where, model.trk_n, model.hold, model.fold, model.dac,
                        model.dum, done));
    endtask

    // ------------------------------------------------------------------------
    // Conversion steps
    // ------------------------------------------------------------------------

    // Inputs change and outputs are read SETTLE after a rising edge, well
    // clear of both clock edges.
    task automatic next_cycle();
        @(posedge clk);
        #(SETTLE);
    endtask

    // Called just after the edge that saw START, follows states 1 to 19 and
    // returns in the last state.
    task automatic follow_conversion(input real resistance, input string label);
        int expected;

        expected = ideal_code(resistance);
        for (int state = 1; state <= LAST_STATE; state++) begin
            if (state > 1) next_cycle();
            expect_state(state, expected);
        end
        check(code === 9'(expected),
              $sformatf("%s: code %0d, expected %0d at %.1f ohm", label, code, expected,
                        resistance));
        conversions++;
    endtask

    task automatic convert_single(input real resistance, input string label);
        int held;

        r_sen = resistance;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        follow_conversion(resistance, label);
        held = code;

        next_cycle();
        expect_state(0, 0);
        check(code === 9'(held), $sformatf("%s: code %0d not held after done", label, code));
        next_cycle();
    endtask

    // ------------------------------------------------------------------------
    // Resets
    // ------------------------------------------------------------------------

    // RST_N falls between edges in the given state of a conversion and stays
    // low for more cycles than the conversion had left, so a plate raise in
    // the last state would be seen. START is held high across the release.
    task automatic reset_in_state(input real resistance, input int state,
                                  input real after, input string label);
        int release_cycle;

        r_sen = resistance;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        for (int step = 1; step < state; step++) next_cycle();
        expect_state(state, ideal_code(resistance));

        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        expect_tracking($sformatf("at once after reset in state %0d", state));
        check(code === 9'd0, $sformatf("%s: code %0d not cleared by reset", label, code));

        start = 1'b1;
        r_sen = after;
        for (int step = 0; step < CONVERSION - state + 2; step++) begin
            next_cycle();
            expect_tracking($sformatf("with reset held, %s", label));
        end

        #(PERIOD / 4.0);
        rst_n = 1'b1;
        release_cycle = cycle;
        next_cycle();
        expect_tracking($sformatf("at the first edge after release, %s", label));
        next_cycle();
        expect_tracking($sformatf("at the second edge after release, %s", label));
        next_cycle();
        follow_conversion(after, {label, ", first conversion after release"});
        check(cycle - release_cycle == 3 + LAST_STATE - 1,
              $sformatf("%s: START seen %0d edges after release", label,
                        cycle - release_cycle - LAST_STATE + 1));
        start = 1'b0;
        next_cycle();
        expect_state(0, 0);
        next_cycle();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real fraction;
    real burst [0:6];
    int  done_cycle;

    initial begin
        // power-up reset
        #(PERIOD / 4.0);
        rst_n = 1'b0;
        #1;
        compare_on = 1;
        expect_tracking("at once after the power-up reset");
        repeat (3) next_cycle();
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        repeat (4) next_cycle();
        expect_tracking("after the power-up reset");
        check(code === 9'd0, $sformatf("code %0d after the power-up reset", code));

        // every code, mid-code and at an offset that varies from code to code
        for (int index = 0; index < 512; index++)
            convert_single((index + 0.5) * LSB_OHM, $sformatf("mid-code %0d", index));
        for (int index = 0; index < 512; index++) begin
            fraction = 0.08 + 0.84 * ((index * 7) % 17) / 16.0;
            convert_single((index + fraction) * LSB_OHM,
                           $sformatf("code %0d at %.3f LSB", index, fraction));
        end

        // fold, 0.06 to 0.4 LSB either side of 4 R_REF
        for (int index = 0; index < 6; index++) begin
            fraction = 0.06 + 0.34 * index / 5.0;
            convert_single((256.0 - fraction) * LSB_OHM,
                           $sformatf("%.2f LSB below the fold", fraction));
            convert_single((256.0 + fraction) * LSB_OHM,
                           $sformatf("%.2f LSB above the fold", fraction));
        end

        // full scale and beyond
        convert_single(510.94 * LSB_OHM, "just below full scale");
        convert_single(511.06 * LSB_OHM, "just above full scale");
        convert_single(511.94 * LSB_OHM, "twice 4 R_REF, just below");
        convert_single(512.06 * LSB_OHM, "twice 4 R_REF, just above");
        convert_single(1.0e6, "1 MOhm");
        convert_single(5.0e6, "5 MOhm");

        // Open and shorted sensor. 0 ohm lies on the lower boundary of code 0,
        // which is the point of that case.
        convert_single(1.0e12, "open sensor");
        convert_single(0.0, "shorted sensor");
        convert_single(1.0e12, "open sensor after a short");

        // START held high, a new resistance at every DONE
        burst[0] = 200.0e3;
        burst[1] = 699.0e3;
        burst[2] = 256.3 * LSB_OHM;
        burst[3] = 255.7 * LSB_OHM;
        burst[4] = 0.0;
        burst[5] = 1.0e12;
        burst[6] = 437.0e3;
        r_sen = burst[0];
        start = 1'b1;
        next_cycle();
        foreach (burst[index]) begin
            follow_conversion(burst[index], $sformatf("back-to-back %0d", index));
            if (index > 0)
                check(cycle - done_cycle == CONVERSION,
                      $sformatf("back-to-back %0d: DONE %0d cycles after the last",
                                index, cycle - done_cycle));
            done_cycle = cycle;
            if (index < 6) r_sen = burst[index + 1];
            next_cycle();
            expect_state(0, 0);
            if (index < 6) next_cycle();
        end
        start = 1'b0;
        next_cycle();
        expect_state(0, 0);

        // resets during a conversion
        reset_in_state(600.0e3, 14, 300.0e3, "reset with FOLD set");
        reset_in_state(800.0e3, MSB_STATE + 1, 750.0e3, "reset in the first folded trial");
        reset_in_state(650.0e3, LAST_STATE, 250.0e3, "reset during the plate raise");
        reset_in_state(300.0e3, HOLD_STATE, 600.0e3, "reset in hold");

        convert_single(512.5e3, "after the resets");

        $display("failures = %0d", failures);
        $display("note  %0d checks made, %0d of them against the reference decode", checks,
                 7 * samples);
        $display("note  %0d conversions run in %0d cycles", conversions, cycle);
        $finish;
    end

endmodule
