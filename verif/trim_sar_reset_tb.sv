`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam int PERIOD  = 1000;
    localparam int OUTPUTS = 10;

    logic       clk          = 1'bx;
    logic       rst_n        = 1'bx;
    logic       dec          = 1'bx;
    logic       phys_request = 1'bx;
    logic [4:0] code;
    logic       half;
    logic       done;
    logic       settle;
    logic       phys;
    logic       latch_clk;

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

    wire [OUTPUTS-1:0] outputs = {code, half, done, settle, phys, latch_clk};

    int                checks  = 0;
    logic [OUTPUTS-1:0] unknown = '0;

    function automatic string name_of(input int index);
        case (index)
            0:       return "latch_clk";
            1:       return "phys";
            2:       return "settle";
            3:       return "done";
            4:       return "half";
            default: return $sformatf("code[%0d]", index - 5);
        endcase
    endfunction

    task automatic sample(input string when);
        checks++;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index])) begin
                if (!unknown[index])
                    $display("UNKNOWN %0t, %s: %s", $time, when, name_of(index));
                unknown[index] = 1'b1;
            end
    endtask

    task automatic clock(input int cycles, input string when);
        repeat (cycles) begin
            clk = 1'b1;
            #1 sample(when);
            #(PERIOD / 2 - 1);
            clk = 1'b0;
            #1 sample(when);
            #(PERIOD / 2 - 1);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        #(PERIOD);

        // reset with every other input unknown and the clock stopped low, then high
        rst_n = 1'b0;
        clk   = 1'b0;
        #(PERIOD);
        sample("reset, clock stopped low");
        clk = 1'b1;
        #(PERIOD);
        sample("reset, clock stopped high");

        // reset with the clock running
        clk = 1'b0;
        clock(5, "reset, clock running");

        // release with known inputs, calibration and then physics requested
        dec          = 1'b1;
        phys_request = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        clock(12, "after release, calibration");
        phys_request = 1'b1;
        clock(20, "after release, physics request");

        // reset again from a known state with the inputs unknown, clock running
        dec          = 1'bx;
        phys_request = 1'bx;
        #(PERIOD / 4) rst_n = 1'b0;
        #1 sample("reset from a known state");
        clock(3, "reset from a known state, clock running");

        $display("trim_sar_reset_tb: %0d checks, %0d unknown outputs", checks, $countones(unknown));
        $finish;
    end

endmodule
