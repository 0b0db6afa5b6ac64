`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real STEP           = 4.0e-3;
    localparam real VBL            = 0.4;
    localparam int  PERIOD         = 1000;
    localparam int  RESET_CODE     = 16;
    localparam int  OFFSETS        = 5;
    localparam real OFFSET_SPACING = 0.9e-3;
    localparam int  TRIM_LIMIT     = 8000;
    localparam int  MODE_LIMIT     = 16000;
    localparam int  PRINTED        = 200;
    localparam time RUN_LIMIT      = 64'd100_000_000;

    logic       clk           = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n         = 1'b0;
    logic       phys_request  = 1'b0;
    logic       dec;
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

    // 1 MHz clock falling on whole microseconds, held at its level while stopped
    always begin
        #(PERIOD / 2);
        if (clock_running)
            clk = ~clk;
    end

    // channel around the search
    real baseline_cal  = 0.0;
    real baseline_phys = 0.0;
    real vbl           = VBL;
    real shift;
    real out;
    wire [OFFSETS-1:0] decisions;
    int  offset_index  = OFFSETS / 2;

    function automatic real offset_of(input int index);
        return (index - OFFSETS / 2) * OFFSET_SPACING;
    endfunction

    saprel_dac_model #(.step(STEP)) dac (.code(code), .half(half), .shift(shift));

    // the preamplifier is in physics feedback while phys or settle is high
    assign out = vbl + ((phys || settle) ? baseline_phys : baseline_cal) + shift;

    for (genvar index = 0; index < OFFSETS; index++) begin : comparators
        saprel_comparator_model #(.offset(offset_of(index))) comparator (
            .clk (latch_clk),
            .out (out),
            .vbl (vbl),
            .dec (decisions[index])
        );
    end

    // decisions from a pattern
    // the bit under test is the lowest set bit of the code. Outside a search the pattern's
    // output toggles, which the search must ignore
    logic       from_pattern = 1'b0;
    logic [4:0] pattern      = 5'd0;
    logic       pattern_dec  = 1'b0;

    always @(posedge latch_clk)
        pattern_dec <= half ? |(pattern & code & -code) : ~pattern_dec;

    assign dec = from_pattern ? pattern_dec : decisions[offset_index];

    // failure count
    int    checks   = 0;
    int    failures = 0;
    string scenario = "";

    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL %0t, %s: %s", $time, scenario, message);
        end
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // best code as the comparator sees it
    function automatic real seen(input int value);
        return ((phys || settle) ? baseline_phys : baseline_cal) + STEP * (value - RESET_CODE)
               + offset_of(offset_index);
    endfunction

    task automatic check_result();
        int best = 0;
        for (int value = 1; value < 32; value++)
            if (magnitude(seen(value)) < magnitude(seen(best)))
                best = value;
        if (from_pattern)
            check(code === pattern, $sformatf("pattern %b gives code %b", pattern, code));
        else
            check(magnitude(seen(code)) <= magnitude(seen(best)) + 1.0e-9,
                  $sformatf("code %0d leaves %.3f mV, code %0d leaves %.3f mV (phys %b, offset %.2f mV)",
                            code, seen(code) * 1.0e3, best, seen(best) * 1.0e3, phys,
                            offset_of(offset_index) * 1.0e3));
    endtask

    // falling-edge monitor
    // requests holds phys_request as sampled at the last two falling edges, as the synchroniser
    // does, and since_anchor counts edges since settle rose or phys changed
    logic [1:0] requests          = 2'b00;
    int         since_anchor      = 4;
    int         since_settle_fell = 0;
    int         decisions_made    = 0;
    time        done_time         = 0;
    time        edge_time;
    logic [4:0] code_before;
    logic       half_before;
    logic       done_before;
    logic       settle_before;
    logic       phys_before;
    logic       dec_before;
    logic       request_now;
    logic       applied;
    logic [4:0] lowest;
    logic [4:0] expected;

    // reset counts as a settled strip, so settle may fall at the first edge after release
    always @(negedge rst_n) begin
        requests       = 2'b00;
        since_anchor   = 4;
        decisions_made = 0;
    end

    always @(negedge clk) if (rst_n === 1'b1) begin
        edge_time     = $time;
        code_before   = code;
        half_before   = half;
        done_before   = done;
        settle_before = settle;
        phys_before   = phys;
        dec_before    = dec;
        request_now   = phys_request;
        applied       = requests[1];
        #1;
        if (rst_n === 1'b1) begin
            requests = {requests[0], request_now};

            check(phys === (settle_before ? applied : phys_before),
                  "phys follows the synchronised request, and only while settle is high");
            if (phys !== phys_before)
                since_anchor = 0;
            else
                since_anchor++;

            if (!settle_before && applied !== phys_before) begin
                check(settle === 1'b1 && done === 1'b0 && half === 1'b0 && code === RESET_CODE,
                      "a mode change raises settle, drops done and half and restores the reset code");
                since_anchor   = 0;
                decisions_made = 0;
            end else if (settle_before) begin
                check(code === RESET_CODE && half === 1'b0 && done === 1'b0,
                      "reset code with half and done low while settle is high");
                if (settle === 1'b0) begin
                    check(since_anchor == 5,
                          $sformatf("settle falls %0d clocks after phys last changed or settle rose, not 5",
                                    since_anchor));
                    since_settle_fell = 0;
                end else begin
                    check(settle === 1'b1 && since_anchor < 5,
                          "settle held five clocks after phys last changed or settle rose");
                end
            end else if (done_before) begin
                check(code === code_before && half === half_before && done === 1'b1 && settle === 1'b0,
                      "outputs hold after done");
            end else if (!half_before) begin
                since_settle_fell++;
                check(settle === 1'b0 && done === 1'b0 && code === RESET_CODE, "idle before the search");
                check(half === (since_settle_fell == 2), "half rises at the second clock after settle falls");
            end else begin
                lowest   = code_before & -code_before;
                expected = (dec_before ? code_before : code_before & ~lowest) | (lowest >> 1);
                decisions_made++;
                check(lowest != 5'd0 && code === expected,
                      $sformatf("decision %0d: code %b with dec %b gives %b, expected %b",
                                decisions_made, code_before, dec_before, code, expected));
                check(settle === 1'b0 && done === (lowest == 5'd1) && half === (lowest != 5'd1),
                      "done rises and half falls with the fifth decision");
                if (done === 1'b1) begin
                    check(decisions_made == 5, $sformatf("%0d decisions before done", decisions_made));
                    done_time = edge_time;
                    check_result();
                end
            end
        end
    end

    // latch clock gating
    always @(clk, done, latch_clk) begin
        #0.1;
        check(latch_clk === (clk & ~done), "latch_clk is clk gated by done");
    end

    always @(done)
        if (rst_n === 1'b1)
            check(clk === 1'b0, "done changes only while clk is low");

    always @(posedge done)
        check(clock_running === 1'b1, "done rises with the clock stopped");

    // stimulus helpers
    // release and request phases after a falling edge
    function automatic int phase_of(input int index);
        case (index % 5)
            0:       return 505;
            1:       return 5;
            2:       return 250;
            3:       return 750;
            default: return 995;
        endcase
    endfunction

    time release_time;
    time change_time;

    function automatic real spread(input int index);
        return ((index * 53) % 137 - 68) * STEP / 4.0;
    endfunction

    task automatic to_phase(input int phase);
        int wait_time = (phase - int'($time % PERIOD) + PERIOD) % PERIOD;
        #(wait_time == 0 ? PERIOD : wait_time);
    endtask

    task automatic power_up(input int phase, input logic request);
        rst_n         = 1'b0;
        phys_request  = request;
        clock_running = 1'b1;
        #(3 * PERIOD);
        to_phase(phase);
        rst_n        = 1'b1;
        release_time = $time;
    endtask

    task automatic request_mode(input int phase, input logic request);
        to_phase(phase);
        phys_request = request;
        change_time  = $time;
    endtask

    task automatic expect_done(input time since, input int limit, input string what);
        #(since + limit - $time);
        check(done === 1'b1 && done_time >= since && done_time - since <= limit,
              $sformatf("%s: done by %0d ns", what, limit));
    endtask

    task automatic reset_now();
        rst_n = 1'b0;
        #1;
        check(code === RESET_CODE && half === 1'b0 && done === 1'b0 && settle === 1'b1 && phys === 1'b0
              && latch_clk === clk, "reset values at once");
    endtask

    initial begin
        logic [4:0] held;

        $timeformat(-9, 1, " ns", 0);

        // every starting offset, every comparator offset, calibration mode
        for (int index = 0; index < OFFSETS; index++)
            for (int quarter = -80; quarter <= 80; quarter++) begin
                scenario      = $sformatf("calibration search from %0d quarter LSB, offset %0d", quarter, index);
                offset_index  = index;
                baseline_cal  = quarter * STEP / 4.0;
                baseline_phys = spread(quarter);
                power_up(phase_of(quarter + 80), 1'b0);
                expect_done(release_time, TRIM_LIMIT, "search after reset");
            end

        // the same in physics mode, requested at power-up
        for (int quarter = -80; quarter <= 80; quarter++) begin
            scenario      = $sformatf("physics search from %0d quarter LSB", quarter);
            offset_index  = (quarter + 80) % OFFSETS;
            baseline_cal  = spread(quarter);
            baseline_phys = quarter * STEP / 4.0;
            power_up(phase_of(quarter + 80), 1'b1);
            expect_done(release_time, MODE_LIMIT, "physics search after reset");
            check(phys === 1'b1, "physics mode after a physics request at power-up");
        end

        // every decision sequence, after reset and after a mode change
        from_pattern = 1'b1;
        for (int value = 0; value < 32; value++) begin
            scenario = $sformatf("pattern %b", value[4:0]);
            pattern  = value;
            power_up(505, 1'b0);
            expect_done(release_time, TRIM_LIMIT, "pattern search after reset");
            request_mode(250, 1'b1);
            expect_done(change_time, MODE_LIMIT, "pattern search in physics mode");
            request_mode(750, 1'b0);
            expect_done(change_time, MODE_LIMIT, "pattern search back in calibration mode");
        end
        from_pattern = 1'b0;

        // reset in the middle of a search and after it
        for (int point = 1; point <= 9; point++)
            for (int phase = 250; phase <= 750; phase += 500) begin
                scenario     = $sformatf("reset %0d ns after falling edge %0d", phase, point);
                offset_index = point % OFFSETS;
                baseline_cal = spread(point);
                power_up(505, 1'b0);
                repeat (point) @(negedge clk);
                #(phase);
                reset_now();
                baseline_cal = spread(point + 40);
                #(2 * PERIOD);
                check(code === RESET_CODE && settle === 1'b1 && done === 1'b0, "reset held with the clock running");
                to_phase(505);
                rst_n        = 1'b1;
                release_time = $time;
                expect_done(release_time, TRIM_LIMIT, "search after a reset during a search");
            end

        // reset during a change to physics mode, request held high through it
        for (int point = 1; point <= 16; point++) begin
            scenario      = $sformatf("reset at falling edge %0d after a physics request", point);
            baseline_cal  = spread(point + 60);
            baseline_phys = spread(point + 80);
            power_up(505, 1'b0);
            expect_done(release_time, TRIM_LIMIT, "search before the request");
            request_mode(250, 1'b1);
            repeat (point) @(negedge clk);
            #(750);
            reset_now();
            #(2 * PERIOD);
            to_phase(505);
            rst_n        = 1'b1;
            release_time = $time;
            expect_done(release_time, MODE_LIMIT, "physics search after a reset during a mode change");
            check(phys === 1'b1, "physics mode after the reset");
        end

        // released with the clock stopped low and high, then started
        for (int level = 0; level < 2; level++) begin
            scenario      = $sformatf("released with the clock stopped at %0d", level);
            baseline_cal  = spread(level + 100);
            rst_n         = 1'b0;
            phys_request  = 1'b0;
            clock_running = 1'b1;
            #(3 * PERIOD);
            to_phase(level ? 750 : 250);
            clock_running = 1'b0;
            #100;
            rst_n        = 1'b1;
            release_time = $time;
            #(20 * PERIOD);
            check(done === 1'b0 && settle === 1'b1 && code === RESET_CODE && half === 1'b0,
                  "nothing moves with the clock stopped after reset");
            clock_running = 1'b1;
            expect_done($time, TRIM_LIMIT, "search once the clock starts");
        end

        // clock stopped during a search
        for (int point = 1; point <= 7; point++) begin
            scenario     = $sformatf("clock stopped after falling edge %0d", point);
            baseline_cal = spread(point + 110);
            power_up(505, 1'b0);
            repeat (point) @(negedge clk);
            #(point % 2 ? 250 : 750);
            clock_running = 1'b0;
            held          = code;
            #(20 * PERIOD);
            check(done === 1'b0 && code === held, "done stays low and the code holds with the clock stopped");
            clock_running = 1'b1;
            expect_done($time, TRIM_LIMIT, "search once the clock restarts");
        end

        // mode changes after done in both directions, at several phases
        for (int index = 0; index < 10; index++) begin
            scenario      = $sformatf("mode changes after done, case %0d", index);
            offset_index  = index % OFFSETS;
            baseline_cal  = spread(index + 120);
            baseline_phys = spread(index + 130);
            power_up(505, 1'b0);
            expect_done(release_time, TRIM_LIMIT, "search before the request");
            #(3 * PERIOD);
            request_mode(phase_of(index), 1'b1);
            expect_done(change_time, MODE_LIMIT, "search after a change to physics mode");
            check(phys === 1'b1, "physics mode after the request");
            #(3 * PERIOD);
            request_mode(phase_of(index + 2), 1'b0);
            expect_done(change_time, MODE_LIMIT, "search after a change to calibration mode");
            check(phys === 1'b0, "calibration mode after the request");
        end

        // mode change during the power-up search
        for (int point = 0; point <= 9; point++)
            for (int request = 0; request < 2; request++) begin
                scenario      = $sformatf("request for %0d after falling edge %0d of the power-up search",
                                          !request, point);
                offset_index  = (point + request) % OFFSETS;
                baseline_cal  = spread(point + 140);
                baseline_phys = spread(point + 150);
                power_up(505, request);
                repeat (point) @(negedge clk);
                #(point % 2 ? 250 : 750);
                phys_request = !request;
                change_time  = $time;
                expect_done(change_time, MODE_LIMIT, "search after a request during the power-up search");
                check(phys === !request, "mode after a request during the power-up search");
            end

        // a second change at each clock of the first one's settle, idle and search, in both directions
        for (int request = 0; request < 2; request++)
            for (int point = 1; point <= 17; point++)
                for (int phase = 250; phase <= 750; phase += 500) begin
                    scenario      = $sformatf("request back to %0d, %0d ns after falling edge %0d of a change",
                                              request, phase, point);
                    offset_index  = point % OFFSETS;
                    baseline_cal  = spread(point + 160);
                    baseline_phys = spread(point + 180);
                    power_up(505, request);
                    expect_done(release_time, MODE_LIMIT, "search before the requests");
                    request_mode(250, !request);
                    repeat (point) @(negedge clk);
                    #(phase);
                    phys_request = request;
                    change_time  = $time;
                    expect_done(change_time, MODE_LIMIT, "search after a second request");
                    check(phys === request, "mode after a second request");
                end

        $display("trim_sar_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #(RUN_LIMIT);
        $display("trim_sar_tb: stopped at %0t before the end", $time);
        $finish;
    end

endmodule
