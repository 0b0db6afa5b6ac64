module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [4:0] code,
    output logic       half,
    output logic       done,
    output logic       settle
);

    // one-hot pointer to the bit under test, zero before the first edge and after the last decision
    logic [4:0] trial;
    logic       wait_cycle;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle <= 1'b1;
            code   <= 5'b10000;
            half   <= 1'b0;
            done   <= 1'b0;
            trial  <= 5'b00000;
            wait_cycle <= 1'b0;
        end else if (settle) begin
            // the feedback switches inject charge when settle falls; one idle cycle lets
            // the output recover before the first decision
            settle     <= 1'b0;
            wait_cycle <= 1'b1;
        end else if (wait_cycle) begin
            wait_cycle <= 1'b0;
            half       <= 1'b1;
            code       <= 5'b10000;
            trial      <= 5'b10000;
        end else if (trial != 5'b00000) begin
            code  <= (dec ? code : (code & ~trial)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                half <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
