`timescale 1ns / 1ps

// vlnggen reorders ports, so the co-simulated top has one input and one output vector
module trim_sar_cosim (
    input  logic [3:0] i,
    output logic [9:0] o
);

    logic [4:0] code;
    logic       half;
    logic       done;
    logic       settle;
    logic       phys;
    logic       latch_clk;

    trim_sar sar (
        .clk          (i[3]),
        .rst_n        (i[2]),
        .dec          (i[1]),
        .phys_request (i[0]),
        .code         (code),
        .half         (half),
        .done         (done),
        .settle       (settle),
        .phys         (phys),
        .latch_clk    (latch_clk)
    );

    assign o = {code, half, done, settle, latch_clk, phys};

endmodule
