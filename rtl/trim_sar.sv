module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    input  logic       phys_request,
    output logic [4:0] code,
    output logic       half,
    output logic       done,
    output logic       settle,
    output logic       phys,
    output logic       latch_clk
);

    // one-hot pointer to the bit under test, zero before the first edge and after the last decision
    logic [4:0] trial;
    logic [1:0] idle;
    logic [2:0] hold;
    logic [1:0] request;

    // two-flop synchroniser for the board's mode request. Reset clears it and phys, so every
    // output is known under reset; a physics request held through reset reaches request[1] during
    // the idle clocks and starts a mode change before any decision, so one search runs, in physics
    // mode, and done rises once
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            request <= 2'b00;
        else
            request <= {request[0], phys_request};
    end

    // the preamplifier is in physics feedback while settle is high whatever phys is, so phys only
    // changes while settle is high and the feedback switches move at settle's edges alone
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            phys <= 1'b0;
        else if (settle)
            phys <= request[1];
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle <= 1'b1;
            code   <= 5'b10000;
            half   <= 1'b0;
            done   <= 1'b0;
            trial  <= 5'b00000;
            idle   <= 2'd0;
            hold   <= 3'd0;
        end else if (!settle && request[1] != phys) begin
            // new mode: phys follows one clock later, once the feedback is already in physics
            settle <= 1'b1;
            code   <= 5'b10000;
            half   <= 1'b0;
            done   <= 1'b0;
            trial  <= 5'b00000;
            idle   <= 2'd0;
            hold   <= 3'd4;
        end else if (settle) begin
            if (request[1] != phys) begin
                // settle stays high for five cycles after phys last changes, well over the 3 us
                // for the strip at 100 pF to come to rest in physics feedback; a request that
                // arrives in the last cycle must restart the count, or phys and settle would
                // change at the same edge
                hold <= 3'd4;
            end else if (hold == 3'd0) begin
                // the feedback switches inject charge when settle falls, and the output takes
                // about 2 us to come back within 0.2 mV, so two idle cycles pass before the first
                // decision
                settle <= 1'b0;
                idle   <= 2'd2;
            end else begin
                hold <= hold - 3'd1;
            end
        end else if (idle != 2'd0) begin
            idle <= idle - 2'd1;
            if (idle == 2'd1) begin
                half  <= 1'b1;
                code  <= 5'b10000;
                trial <= 5'b10000;
            end
        end else if (trial != 5'b00000) begin
            code  <= (dec ? code : (code & ~trial)) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                half <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // the comparator's latch clock stops with the search to keep its kickback off the output while
    // the channel takes data. done changes only on the falling edge, so the gate cannot glitch
    assign latch_clk = clk & ~done;

endmodule
