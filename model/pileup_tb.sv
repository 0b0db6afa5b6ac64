`timescale 1ns / 1ps

// Pile-up: a lone charge, then seeded Poisson arrivals of the same charge in calibration mode, with
// out sampled at the lone pulse's peaking delay after every arrival. Each charge enters as one
// step of current, since the pulse's 12 ns shape does not bear on pile-up.
`include "model_parameters.svh"

module pileup_tb;

    parameter  real STEP    = 0.5e-9;
    localparam real CHARGE  = 4e-15;
    localparam real LONE_AT = 0.5e-6;
    localparam real SETTLED = 3e-6;
    localparam int  PENDING = 256;

    real    rate;
    real    baseline = MODEL_BASELINE;
    integer events;
    integer seed;

    real        strip_current = 0.0;
    real        vbl           = 0.4;
    real        offset        = 0.0;
    real        out;
    logic       dec;

    saprel_model #(`SAPREL_MODEL_PARAMETERS, .STEP(STEP)) channel (
        .strip_current     (strip_current),
        .phys              (1'b0),
        .settle            (1'b0),
        .code              (5'd16),
        .half              (1'b0),
        .latch_clk         (1'b0),
        .vbl               (vbl),
        .baseline          (baseline),
        .comparator_offset (offset),
        .out               (out),
        .dec               (dec)
    );

    real    injected;
    real    wanted;
    real    delay = 0.0;
    real    peak  = 0.0;
    real    area  = 0.0;
    logic   train = 1'b0;
    real    due [PENDING];
    integer first = 0;
    integer last  = 0;
    integer sampled = 0;
    real    sum = 0.0;
    real    sum_squares = 0.0;
    real    now;

    // the current starts half a step off the model's grid and lasts one step, so that the model
    // reads it exactly once
    task automatic inject(input real at);
        real start;
        start = ($floor(at / STEP) + 0.5) * STEP;
        if (start < $realtime * 1.0e-9)
            start = ($floor($realtime * 1.0e-9 / STEP) + 0.5) * STEP;
        #(start * 1.0e9 - $realtime);
        injected = start;
        strip_current = CHARGE / STEP;
        #(STEP * 1.0e9);
        strip_current = 0.0;
    endtask

    initial begin
        if (!$value$plusargs("rate=%f", rate) || !$value$plusargs("events=%d", events)
            || !$value$plusargs("seed=%d", seed)) begin
            $display("pileup_tb: +rate, +events and +seed are needed");
            $fatal(1);
        end

        inject(LONE_AT);
        #(SETTLED * 1.0e9 - $realtime);
        $display("lone peak_v = %.9e delay_s = %.6e area_vs = %.9e", peak, delay, area);

        train  = 1'b1;
        wanted = $realtime * 1.0e-9;
        repeat (events) begin
            wanted = wanted + $dist_exponential(seed, $rtoi(1.0e12 / rate)) * 1.0e-12;
            inject(wanted);
            if ((last + 1) % PENDING == first) begin
                $display("pileup_tb: more than %0d samples pending", PENDING);
                $fatal(1);
            end
            due[last] = injected + delay;
            last = (last + 1) % PENDING;
        end
    end

    always #(STEP * 1.0e9) begin
        now = $realtime * 1.0e-9;
        if (!train) begin
            if (out - baseline > peak) begin
                peak  = out - baseline;
                delay = now - injected;
            end
            area = area + (out - baseline) * STEP;
        end else if (first != last && now >= due[first]) begin
            sum         = sum + (out - baseline);
            sum_squares = sum_squares + (out - baseline) ** 2;
            sampled     = sampled + 1;
            first       = (first + 1) % PENDING;
            if (sampled == events) begin
                $display("train rate_hz = %.6e events = %0d mean_v = %.9e rms_v = %.9e",
                         rate, sampled, sum / sampled, $sqrt(sum_squares / sampled));
                $finish;
            end
        end
    end

endmodule
