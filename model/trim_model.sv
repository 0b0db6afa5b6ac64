`timescale 1ns / 1ps

// trim DAC seen at the output, relative to the reset code with the half cell off
module saprel_dac_model #(
    parameter real step       = 4.0e-3,
    parameter real half_step  = step / 2.0,
    parameter int  reset_code = 16
) (
    input  logic [4:0] code,
    input  logic       half,
    output real        shift
);

    // the unit sinks draw current from sum, so out rises with the code, and the half cell's source
    // lowers it. An unknown input gives nan, so that it cannot pass for a level
    assign shift = $isunknown({code, half}) ? 0.0 / 0.0
                 : step * ($itor(code) - reset_code) - (half ? half_step : 0.0);

endmodule

// latched comparator: dec is high when out, offset included, lies below vbl
module saprel_comparator_model #(
    parameter real offset = 0.0
) (
    input  logic clk,
    input  real  out,
    input  real  vbl,
    output logic dec
);

    always @(posedge clk)
        if (out != out || vbl != vbl)
            dec <= 1'bx;
        else
            dec <= out + offset < vbl;

endmodule
