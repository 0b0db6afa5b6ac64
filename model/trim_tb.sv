`timescale 1ns / 1ps

// Power-up trim over seeded trials: each trial draws an untrimmed baseline and a comparator offset,
// resets trim_sar and lets it search on the model, whose output carries its noise estimate. The
// error is the model's noiseless output 1 us after done, from vbl.
`include "model_parameters.svh"

module trim_tb;

    parameter  real    STEP       = 0.5e-9;
    parameter  integer NOISE_SEED = 1;
    localparam real    VBL        = 0.4;
    localparam real    PERIOD     = 1000.0;
    localparam real    RESET      = 3000.0;
    localparam real    SETTLED    = 1000.0;
    localparam real    TIMEOUT    = 20000.0;

    integer trials;
    integer seed;
    real    baseline_sigma;
    real    offset_sigma;

    logic       clk          = 1'b0;
    logic       rst_n        = 1'b1;
    logic       phys_request = 1'b0;
    logic       dec;
    logic [4:0] code;
    logic       half;
    logic       done;
    logic       settle;
    logic       phys;
    logic       latch_clk;

    real strip_current = 0.0;
    real vbl           = VBL;
    real baseline      = MODEL_BASELINE;
    real offset        = 0.0;
    real out;

    trim_sar sar (
        .clk          (clk),
        .rst_n        (rst_n),
        .dec          (dec),
        .phys_request (phys_request),
        .code         (code),
        .half         (half),
        .done         (done),
        .settle       (settle),
        .phys         (phys),
        .latch_clk    (latch_clk)
    );

    saprel_model #(`SAPREL_MODEL_PARAMETERS, .STEP(STEP), .NOISE_RMS(MODEL_NOISE_RMS),
                   .NOISE_SEED(NOISE_SEED)) channel (
        .strip_current     (strip_current),
        .phys              (phys),
        .settle            (settle),
        .code              (code),
        .half              (half),
        .latch_clk         (latch_clk),
        .vbl               (vbl),
        .baseline          (baseline),
        .comparator_offset (offset),
        .out               (out),
        .dec               (dec)
    );

    // 1 MHz, rising on whole microseconds as in the channel bench
    always #(PERIOD / 2.0) clk = ~clk;

    real    started;
    real    drawn_baseline;
    integer trial;

    initial begin
        if (!$value$plusargs("trials=%d", trials) || !$value$plusargs("seed=%d", seed)
            || !$value$plusargs("baseline_sigma=%f", baseline_sigma)
            || !$value$plusargs("offset_sigma=%f", offset_sigma)) begin
            $display("trim_tb: +trials, +seed, +baseline_sigma and +offset_sigma are needed");
            $fatal(1);
        end
        $display("trial baseline_mv offset_mv code error_mv");

        // reset from the start, so that the code is known before the model's first step
        rst_n = 1'b0;

        for (trial = 0; trial < trials; trial++) begin
            // reset lands a quarter period after a rising edge
            #(PERIOD * ($floor($realtime / PERIOD) + 1.25) - $realtime);
            rst_n          = 1'b0;
            drawn_baseline = $dist_normal(seed, 0, $rtoi(baseline_sigma * 1.0e9)) * 1.0e-9;
            offset         = $dist_normal(seed, 0, $rtoi(offset_sigma * 1.0e9)) * 1.0e-9;
            baseline       = MODEL_BASELINE + drawn_baseline;
            #(RESET);
            rst_n   = 1'b1;
            started = $realtime;
            while (done !== 1'b1 && $realtime - started < TIMEOUT)
                #(PERIOD);
            if (done !== 1'b1) begin
                $display("trim_tb: trial %0d did not finish within %0.0f ns", trial, TIMEOUT);
                $fatal(1);
            end
            #(SETTLED);
            $display("%0d %.6f %.6f %0d %.6f", trial, drawn_baseline * 1.0e3, offset * 1.0e3, code,
                     (channel.clean - VBL) * 1.0e3);
        end
        $finish;
    end

endmodule
