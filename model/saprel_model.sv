`timescale 1ns / 1ps

// Real-number model of the Saprel channel. Voltages are in volts, currents in amperes, charges
// in coulombs and times in seconds; every block advances by the same fixed STEP and updates its
// outputs with nonblocking assignments, so each block reads the values of the step before.

// charge-sensitive preamplifier
// pre is the change of the core node from its operating point; it falls for a charge into in
module saprel_preamp_model #(
    parameter real STEP      = 0.1e-9,
    parameter real CDET      = 100e-12,
    parameter real CDET_FIT  = 100e-12,
    parameter real CF_CAL    = 0.5e-12,
    parameter real RF_CAL    = 1.0e6,
    parameter real GAIN_CAL  = 1.8e4,
    parameter real RISE_CAL  = 20e-9,
    parameter real CF_PHYS   = 20.5e-12,
    parameter real RF_PHYS   = 24.7e3,
    parameter real GAIN_PHYS = 1.0e3,
    parameter real RISE_PHYS = 15e-9
) (
    input  real  strip_current,
    input  logic physics,
    output real  pre
);

    real feedback_charge = 0.0;
    real cf, keep, decay, rise, settled;

    // per mode: capacitance, share of the charge that reaches cf, decay and rise per step
    real cf_of    [2];
    real keep_of  [2];
    real decay_of [2];
    real rise_of  [2];

    function automatic real kept(input real capacitance, input real gain);
        // the finite open-loop gain leaves (cdet + cf) / (cdet + cf + gain cf) of the charge on the strip
        return gain * capacitance / (CDET + capacitance + gain * capacitance);
    endfunction

    initial begin
        pre         = 0.0;
        cf_of[0]    = CF_CAL;
        cf_of[1]    = CF_PHYS;
        keep_of[0]  = kept(CF_CAL, GAIN_CAL);
        keep_of[1]  = kept(CF_PHYS, GAIN_PHYS);
        decay_of[0] = $exp(-STEP / (RF_CAL * CF_CAL));
        decay_of[1] = $exp(-STEP / (RF_PHYS * CF_PHYS));

        // the closed loop's crossover falls as the strip grows
        rise_of[0]  = 1.0 - $exp(-STEP / (RISE_CAL * (CDET + CF_CAL) / (CDET_FIT + CF_CAL)));
        rise_of[1]  = 1.0 - $exp(-STEP / (RISE_PHYS * (CDET + CF_PHYS) / (CDET_FIT + CF_PHYS)));
    end

    always #(STEP * 1.0e9) begin
        cf    = cf_of[physics];
        keep  = keep_of[physics];
        decay = decay_of[physics];
        rise  = rise_of[physics];

        // feedback charge, decaying through rf, then the first-order rise of the closed loop
        feedback_charge = feedback_charge * decay + keep * strip_current * STEP;
        settled = -feedback_charge / cf;
        pre <= pre + (settled - pre) * rise;
    end

endmodule

// pole-zero network: cpz in parallel with rpz from pre to the zero node, then r1 to sum
module saprel_pzc_model #(
    parameter real STEP = 0.1e-9,
    parameter real RPZ  = 1.01e6,
    parameter real CPZ  = 0.5e-12,
    parameter real R1   = 152e3
) (
    input  real pre,
    input  real sum,
    output real current
);

    real cpz_voltage = 0.0;
    real r1_current;

    initial current = 0.0;

    always #(STEP * 1.0e9) begin
        r1_current  = (pre - cpz_voltage - sum) / R1;
        cpz_voltage = cpz_voltage + (r1_current - cpz_voltage / RPZ) * STEP / CPZ;
        current <= r1_current;
    end

endmodule

// shaper: summing node of the shaper amplifier with rs in parallel with cs to out
// current flows into sum; sum is its distance from vref and out is taken from the baseline
module saprel_shaper_model #(
    parameter real STEP = 0.1e-9,
    parameter real RS   = 608e3,
    parameter real CS   = 0.1e-12,
    parameter real CSUM = 0.03e-12,
    parameter real GBW  = 30e6
) (
    input  real current,
    input  real out,
    input  real baseline,
    output real sum,
    output real drive
);

    real signal          = 0.0;
    real signal_previous = 0.0;
    real sum_next;

    initial begin
        sum   = 0.0;
        drive = 0.0;
    end

    always #(STEP * 1.0e9) begin
        signal_previous = signal;
        signal          = out - baseline;

        // charge balance at sum: the input, rs, and cs following out
        sum_next = sum + ((current + (signal - sum) / RS) * STEP + CS * (signal - signal_previous))
                       / (CS + CSUM);
        sum   <= sum_next;
        drive <= -2.0 * 3.141592653589793 * GBW * sum_next;
    end

endmodule

// output buffer: the Miller integrator that closes the shaper loop, limited by its rails
module saprel_buffer_model #(
    parameter real STEP     = 0.1e-9,
    parameter real OUT_LOW  = 0.0,
    parameter real OUT_HIGH = 1.8
) (
    input  real drive,
    input  real baseline,
    output real out
);

    real level = 0.0;
    real level_next;

    always #(STEP * 1.0e9) begin
        level_next = level + drive * STEP;
        if (baseline + level_next < OUT_LOW)
            level_next = OUT_LOW - baseline;
        if (baseline + level_next > OUT_HIGH)
            level_next = OUT_HIGH - baseline;
        level <= level_next;
    end

    assign out = baseline + level;

endmodule

// output noise
// transients carry no device noise, so this is an estimate: a seeded gaussian sequence, low-pass
// filtered with the shaper's constant and scaled to the rms that .noise of the blocks gives at out
module saprel_noise_model #(
    parameter real    STEP = 0.1e-9,
    parameter real    RMS  = 0.0,
    parameter real    TIME = 60e-9,
    parameter integer SEED = 1
) (
    output real noise
);

    integer seed = SEED;
    real    pole = $exp(-STEP / TIME);
    real    drive_rms;

    initial begin
        noise     = 0.0;
        drive_rms = RMS * $sqrt((1.0 + pole) / (1.0 - pole));
    end

    always #(STEP * 1.0e9)
        if (RMS > 0.0)
            noise <= pole * noise + (1.0 - pole) * drive_rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;

endmodule

// channel
module saprel_model #(
    parameter real    STEP        = 0.1e-9,
    parameter real    CDET        = 100e-12,
    parameter real    CDET_FIT    = 100e-12,
    parameter real    CF_CAL      = 0.5e-12,
    parameter real    RF_CAL      = 1.0e6,
    parameter real    GAIN_CAL    = 1.8e4,
    parameter real    RISE_CAL    = 20e-9,
    parameter real    CF_PHYS     = 20.5e-12,
    parameter real    RF_PHYS     = 24.7e3,
    parameter real    GAIN_PHYS   = 1.0e3,
    parameter real    RISE_PHYS   = 15e-9,
    parameter real    RPZ         = 1.01e6,
    parameter real    CPZ         = 0.5e-12,
    parameter real    R1          = 152e3,
    parameter real    RS          = 608e3,
    parameter real    CS          = 0.1e-12,
    parameter real    CSUM        = 0.03e-12,
    parameter real    GBW         = 30e6,
    parameter real    OUT_LOW     = 0.0,
    parameter real    OUT_HIGH    = 1.8,
    parameter real    DAC_STEP    = 4.0e-3,
    parameter real    DAC_HALF    = 2.0e-3,
    parameter real    NOISE_RMS   = 0.0,
    parameter real    NOISE_TIME  = 60e-9,
    parameter integer NOISE_SEED  = 1
) (
    input  real        strip_current,
    input  logic       phys,
    input  logic       settle,
    input  logic [4:0] code,
    input  logic       half,
    input  logic       latch_clk,
    input  real        vbl,
    input  real        baseline,
    input  real        comparator_offset,
    output real        out,
    output logic       dec
);

    real pre, pz_current, sum, drive, clean, noise, shift;

    // the preamplifier is in physics feedback while phys or settle is high
    saprel_preamp_model #(
        .STEP(STEP), .CDET(CDET), .CDET_FIT(CDET_FIT),
        .CF_CAL(CF_CAL), .RF_CAL(RF_CAL), .GAIN_CAL(GAIN_CAL), .RISE_CAL(RISE_CAL),
        .CF_PHYS(CF_PHYS), .RF_PHYS(RF_PHYS), .GAIN_PHYS(GAIN_PHYS), .RISE_PHYS(RISE_PHYS)
    ) preamp (
        .strip_current (strip_current),
        .physics       (phys || settle),
        .pre           (pre)
    );

    saprel_pzc_model #(.STEP(STEP), .RPZ(RPZ), .CPZ(CPZ), .R1(R1)) pzc (
        .pre     (pre),
        .sum     (sum),
        .current (pz_current)
    );

    // the dac's shift at out enters sum as the current that gives it through rs
    saprel_dac_model #(.step(DAC_STEP), .half_step(DAC_HALF)) dac (
        .code  (code),
        .half  (half),
        .shift (shift)
    );

    saprel_shaper_model #(.STEP(STEP), .RS(RS), .CS(CS), .CSUM(CSUM), .GBW(GBW)) shaper (
        .current  (pz_current - shift / RS),
        .out      (clean),
        .baseline (baseline),
        .sum      (sum),
        .drive    (drive)
    );

    saprel_buffer_model #(.STEP(STEP), .OUT_LOW(OUT_LOW), .OUT_HIGH(OUT_HIGH)) buffer (
        .drive    (drive),
        .baseline (baseline),
        .out      (clean)
    );

    saprel_noise_model #(.STEP(STEP), .RMS(NOISE_RMS), .TIME(NOISE_TIME), .SEED(NOISE_SEED)) output_noise (
        .noise (noise)
    );

    assign out = clean + noise;

    // the offset is applied at the reference input, where it can change between trims
    saprel_comparator_model comparator (
        .clk (latch_clk),
        .out (out),
        .vbl (vbl - comparator_offset),
        .dec (dec)
    );

endmodule
