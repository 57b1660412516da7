// =============================================================================
// rdc_model.sv : real-number model of the converter around rdc_sar
// =============================================================================

`timescale 1ns / 1ps

module rdc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  real        r_sen,
    output logic       done,
    output logic [8:0] code
);

    // ------------------------------------------------------------------------
    // Block figures
    // ------------------------------------------------------------------------

    // Read at time zero from the file named by +model_params=, one
    // "name value" pair a line, in SI units.
    real    i_sen;              // mirror output into the sensor
    real    i_ref;              // mirror output into R_REF
    real    r_ref;
    real    h_a;                // parasitic of A over C_S
    real    h_x;                // parasitic of X over the array
    real    weight [0:8];       // bits 0 to 7 and the dummy, array = 256
    real    offset_msb;         // comparator offset at common mode common_msb
    real    common_msb;
    real    offset_fold;        // comparator offset at common mode common_fold
    real    common_fold;
    real    noise_sigma;        // input-referred, from .noise
    integer seed;

    string  path;
    string  name;
    real    value;
    integer file;
    integer count;

    initial begin
        i_sen       = 1.0e-6;
        i_ref       = 4.0e-6;
        r_ref       = 109.0e3;
        h_a         = 0.0;
        h_x         = 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            weight[bit_index] = 2.0 ** bit_index;
        weight[8]   = 1.0;
        offset_msb  = 0.0;
        common_msb  = 0.436;
        offset_fold = 0.0;
        common_fold = 0.02;
        noise_sigma = 0.0;
        seed        = 1;

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "rdc_model: cannot open %s", path);
            while (!$feof(file)) begin
                count = $fscanf(file, "%s %f\n", name, value);
                if (count != 2) $fatal(1, "rdc_model: unreadable line in %s", path);
                // Icarus compares a string case item as a bit vector and
                // matches nothing, so the names are tested one by one.
                if      (name == "i_sen")        i_sen       = value;
                else if (name == "i_ref")        i_ref       = value;
                else if (name == "r_ref")        r_ref       = value;
                else if (name == "h_a")          h_a         = value;
                else if (name == "h_x")          h_x         = value;
                else if (name == "weight0")      weight[0]   = value;
                else if (name == "weight1")      weight[1]   = value;
                else if (name == "weight2")      weight[2]   = value;
                else if (name == "weight3")      weight[3]   = value;
                else if (name == "weight4")      weight[4]   = value;
                else if (name == "weight5")      weight[5]   = value;
                else if (name == "weight6")      weight[6]   = value;
                else if (name == "weight7")      weight[7]   = value;
                else if (name == "weight_dummy") weight[8]   = value;
                else if (name == "offset_msb")   offset_msb  = value;
                else if (name == "common_msb")   common_msb  = value;
                else if (name == "offset_fold")  offset_fold = value;
                else if (name == "common_fold")  common_fold = value;
                else if (name == "noise_sigma")  noise_sigma = value;
                else if (name == "seed")         seed        = $rtoi(value);
                else $fatal(1, "rdc_model: unknown figure %s in %s", name, path);
            end
            $fclose(file);
        end
    end

    // ------------------------------------------------------------------------
    // SAR logic
    // ------------------------------------------------------------------------

    logic       comp;
    logic       trk_n;
    logic       hold;
    logic       fold;
    logic [7:0] dac;
    logic       dum;

    rdc_sar sar (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .comp  (comp),
        .trk_n (trk_n),
        .hold  (hold),
        .fold  (fold),
        .dac   (dac),
        .dum   (dum),
        .done  (done),
        .code  (code)
    );

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    // V_SEN = R_SEN I_SEN and V_REF = R_REF I_REF. C_S holds V_SEN - V_REF
    // and the parasitic of A holds V_SEN. The array holds no charge, its
    // plates having tracked SEN with X, and the parasitic of X holds V_SEN.
    real v_sen;
    real v_ref;
    real v_sampled;

    assign v_sen = r_sen * i_sen;
    assign v_ref = r_ref * i_ref;

    initial v_sampled = 0.0;

    always @(posedge hold) v_sampled = v_sen;

    // ------------------------------------------------------------------------
    // Top plates
    // ------------------------------------------------------------------------

    // With B on VSSA, A falls by V_REF / (1 + h_A). With a fraction f of the
    // array on REF and the rest on VSSA, X = (h_X V_SEN + f V_REF) / (1 + h_X).
    function automatic real array_share(input logic [7:0] bits, input logic dummy);
        real total;
        total = dummy ? weight[8] : 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (bits[bit_index]) total += weight[bit_index];
        return total / 256.0;
    endfunction

    real level_a;
    real level_x;

    always @* begin
        if (!trk_n) begin
            level_a = v_sen;
            level_x = v_sen;
        end else begin
            level_a = fold ? v_sampled - v_ref / (1.0 + h_a) : v_sampled;
            level_x = (h_x * v_sampled + array_share(dac, dum) * v_ref) / (1.0 + h_x);
        end
    end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------

    // The latch decides while CLK is low and holds its decision until the
    // next strobe. Its offset follows the common mode in a straight line
    // between the two points at which it was taken.
    real common;
    real offset;
    real noise;

    initial comp = 1'b0;

    always @(negedge clk) begin
        common = (level_a + level_x) / 2.0;
        offset = offset_fold + (offset_msb - offset_fold) * (common - common_fold)
                 / (common_msb - common_fold);
        noise  = noise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        comp   = level_a - level_x + noise > offset;
    end

endmodule
