`timescale 1ns / 1ps

// vlnggen reorders ports, so the co-simulated top has one input and one output vector
module trim_sar_cosim (
    input  logic [2:0] i,
    output logic [8:0] o
);

    logic [4:0] code;
    logic       half;
    logic       done;
    logic       settle;
    logic       latch_clk;

    trim_sar sar (
        .clk       (i[2]),
        .rst_n     (i[1]),
        .dec       (i[0]),
        .code      (code),
        .half      (half),
        .done      (done),
        .settle    (settle),
        .latch_clk (latch_clk)
    );

    assign o = {code, half, done, settle, latch_clk};

endmodule
