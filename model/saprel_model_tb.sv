`timescale 1ns / 1ps

// One charge pulse through the model with the code held at its reset value. model_parameters.svh
// is written by scripts/model_bench.py from the block simulations of one corner.
`include "model_parameters.svh"

module saprel_model_tb;

    parameter  real STEP  = 0.1e-9;
    localparam real START = 200e-9;
    localparam real EDGE  = 2e-9;
    localparam real FLAT  = 8e-9;
    localparam real VBL   = 0.4;

    real    charge;
    real    stop;
    integer physics;
    string  wave;
    integer file;

    real        strip_current = 0.0;
    real        vbl           = VBL;
    real        baseline      = MODEL_BASELINE;
    real        offset        = 0.0;
    logic       phys          = 1'b0;
    logic       clk           = 1'b0;
    logic [4:0] code          = 5'd16;
    logic       half          = 1'b0;
    real        out;
    logic       dec;

    saprel_model #(`SAPREL_MODEL_PARAMETERS, .STEP(STEP)) channel (
        .strip_current     (strip_current),
        .phys              (phys),
        .settle            (1'b0),
        .code              (code),
        .half              (half),
        .latch_clk         (clk),
        .vbl               (vbl),
        .baseline          (baseline),
        .comparator_offset (offset),
        .out               (out),
        .dec               (dec)
    );

    // trapezoid of 2 ns edges and 8 ns top, as the benches' current source
    function automatic real pulse(input real time_now, input real amplitude);
        real since;
        since = time_now - START;
        if (since <= 0.0 || since >= 2.0 * EDGE + FLAT)
            return 0.0;
        if (since < EDGE)
            return amplitude * since / EDGE;
        if (since > EDGE + FLAT)
            return amplitude * (2.0 * EDGE + FLAT - since) / EDGE;
        return amplitude;
    endfunction

    initial begin
        if (!$value$plusargs("charge=%f", charge) || !$value$plusargs("phys=%d", physics)
            || !$value$plusargs("stop=%f", stop) || !$value$plusargs("wave=%s", wave)) begin
            $display("saprel_model_tb: +charge, +phys, +stop and +wave are needed");
            $fatal(1);
        end
        phys = physics != 0;
        file = $fopen(wave, "w");
        if (file == 0) begin
            $display("saprel_model_tb: cannot write %s", wave);
            $fatal(1);
        end
        $fdisplay(file, "time_s out_v");
        #(stop * 1.0e9);
        $fclose(file);
        $finish;
    end

    always #(STEP * 1.0e9) begin
        strip_current <= pulse($realtime * 1.0e-9, charge / (EDGE + FLAT));
        $fdisplay(file, "%.6e %.9e", $realtime * 1.0e-9, out);
    end

endmodule
