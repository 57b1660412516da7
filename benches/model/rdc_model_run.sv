// =============================================================================
// rdc_model_run.sv : converts a list of resistances on rdc_model
// =============================================================================

`timescale 1ns / 1ps

module rdc_model_run;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    real        r_sen = 0.0;
    logic       done;
    logic [8:0] code;

    rdc_model model (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .r_sen (r_sen),
        .done  (done),
        .code  (code)
    );

    // 500 kHz
    always #1000 clk = ~clk;

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------

    // One resistance in ohms a line of the file named by +resistances=. Each
    // is printed back with its code as "rdc_model code INDEX OHMS CODE", and
    // the list closes with "rdc_model end COUNT".
    string  path;
    integer file;
    integer count;
    integer index;
    real    ohms;

    initial begin
        if (!$value$plusargs("resistances=%s", path))
            $fatal(1, "rdc_model_run: no +resistances= given");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "rdc_model_run: cannot open %s", path);

        // the reset synchronizer sees START from the third edge after RST_N
        #1500 rst_n = 1'b1;
        repeat (3) @(posedge clk);

        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f\n", ohms);
            if (count != 1) $fatal(1, "rdc_model_run: unreadable line %0d in %s", index + 1, path);
            @(negedge clk);
            r_sen = ohms;
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            @(posedge done);
            @(negedge done);
            $display("rdc_model code %0d %.9e %0d", index, r_sen, code);
            index++;
        end
        $fclose(file);
        $display("rdc_model end %0d", index);
        $finish;
    end

endmodule
