// parameters near those of the model bench at tt, for the model's known-answer test
localparam real MODEL_NOISE_RMS = 0.0;
localparam real MODEL_BASELINE = 0.4;
`define SAPREL_MODEL_PARAMETERS \
    .CDET(100e-12), \
    .CDET_FIT(100e-12), \
    .CF_CAL(0.56e-12), \
    .RF_CAL(1.04e6), \
    .GAIN_CAL(1.8e4), \
    .RISE_CAL(22e-9), \
    .CF_PHYS(20.9e-12), \
    .RF_PHYS(24.9e3), \
    .GAIN_PHYS(957.0), \
    .RISE_PHYS(15e-9), \
    .RPZ(1.008e6), \
    .CPZ(0.5026e-12), \
    .R1(158e3), \
    .RS(608.8e3), \
    .CS(0.0965e-12), \
    .CSUM(0.0333e-12), \
    .GBW(31.5e6), \
    .OUT_LOW(0.004), \
    .OUT_HIGH(1.799), \
    .DAC_STEP(4.07e-3), \
    .DAC_HALF(2.04e-3), \
    .NOISE_TIME(58.8e-9)
