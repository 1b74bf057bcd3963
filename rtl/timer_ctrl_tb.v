// Self-checking Icarus testbench of timer_ctrl

`timescale 1ns / 1ps

module timer_ctrl_tb;

    localparam realtime PERIOD = 100.0;
    localparam realtime HALF = PERIOD / 2;
    localparam realtime QUARTER = PERIOD / 4;
    localparam int CLOCK_LIMIT = 2000;
    localparam int NO_RESET = -1;

    // output bits
    localparam int PRESET = 0;
    localparam int RST_M = 1;
    localparam int RUN_M = 2;
    localparam int SAMPLE = 3;
    localparam int INTEGR = 4;
    localparam int RST_S = 5;
    localparam int SLOT = 6;
    localparam int READY = 7;
    localparam logic [7:0] RESET_LEVELS = (1 << PRESET) | (1 << RST_M) | (1 << RST_S);

    // window flags as {above, below}
    localparam logic [1:0] CLEAN = 2'b00;
    localparam logic [1:0] ABOVE = 2'b10;
    localparam logic [1:0] BELOW = 2'b01;
    localparam logic [1:0] BOTH = 2'b11;
    localparam logic [1:0] ABOVE_X = 2'bx0;
    localparam logic [1:0] BELOW_X = 2'b0x;
    localparam logic [1:0] BOTH_X = 2'bxx;
    localparam logic [1:0] ABOVE_Z = 2'bz0;
    localparam logic [1:0] BELOW_Z = 2'b0z;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic measure;
    logic above;
    logic below;
    wire preset, rst_m, run_m, sample, integr, rst_s, slot, ready;

    timer_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .measure(measure),
        .above(above),
        .below(below),
        .preset(preset),
        .rst_m(rst_m),
        .run_m(run_m),
        .sample(sample),
        .integr(integr),
        .rst_s(rst_s),
        .slot(slot),
        .ready(ready)
    );

    wire [7:0] outputs = {ready, slot, rst_s, integr, sample, run_m, rst_m, preset};

    always #(HALF) clk = ~clk;

    // tally
    int passed = 0;
    int failed = 0;
    int cycle_number = 0;

    task automatic check(input bit ok, input string what);
        if (ok)
            passed++;
        else begin
            failed++;
            $display("FAIL cycle %0d, %0.1f ns: %s", cycle_number, $realtime, what);
        end
    endtask

    task automatic finish_run();
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    endtask

    function automatic string signal_name(input int index);
        case (index)
            PRESET: return "preset";
            RST_M: return "rst_m";
            RUN_M: return "run_m";
            SAMPLE: return "sample";
            INTEGR: return "integr";
            RST_S: return "rst_s";
            SLOT: return "slot";
            default: return "ready";
        endcase
    endfunction

    function automatic string edge_name(input int index, input logic value, input realtime at);
        string direction;
        direction = value === 1'b1 ? "rise" : value === 1'b0 ? "fall" : "unknown level";
        return $sformatf("%s %s at %0.3f ns", signal_name(index), direction, at);
    endfunction

    // clock budget
    int clocks_run = 0;

    always @(posedge clk) begin
        clocks_run++;
        if (clocks_run > CLOCK_LIMIT) begin
            check(0, "clock limit reached");
            finish_run();
        end
    end

    // edges seen on the outputs
    bit armed = 0;
    logic [7:0] last_outputs;
    int unknown_count = 0;
    realtime last_rise [0:7];
    realtime seen_time [$];
    int seen_signal [$];
    logic seen_value [$];

    always @(outputs) if (armed) begin
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== last_outputs[index]) begin
                seen_time.push_back($realtime);
                seen_signal.push_back(index);
                seen_value.push_back(outputs[index]);
                if (outputs[index] === 1'b1)
                    last_rise[index] = $realtime;
            end
        if ($isunknown(outputs))
            unknown_count++;
        last_outputs = outputs;
    end

    // edges expected from the cycle timing
    realtime expected_time [$];
    int expected_signal [$];
    logic expected_value [$];
    logic [7:0] expected_levels;

    task automatic expect_levels(input logic [7:0] levels, input realtime at);
        for (int index = 0; index < 8; index++)
            if (levels[index] !== expected_levels[index]) begin
                expected_time.push_back(at);
                expected_signal.push_back(index);
                expected_value.push_back(levels[index]);
            end
        expected_levels = levels;
    endtask

    // Every expected edge must have been seen at exactly its time, and nothing else may have moved.
    task automatic compare_edges();
        int found;

        while (expected_time.size() > 0) begin
            found = -1;
            for (int index = 0; index < seen_time.size() && found < 0; index++)
                if (seen_time[index] == expected_time[0] && seen_signal[index] == expected_signal[0]
                        && seen_value[index] === expected_value[0])
                    found = index;
            check(found >= 0, {edge_name(expected_signal[0], expected_value[0], expected_time[0]), " not seen"});
            if (found >= 0) begin
                seen_time.delete(found);
                seen_signal.delete(found);
                seen_value.delete(found);
            end
            void'(expected_time.pop_front());
            void'(expected_signal.pop_front());
            void'(expected_value.pop_front());
        end

        for (int index = 0; index < seen_time.size(); index++)
            $display("FAIL cycle %0d: unexpected %s", cycle_number,
                     edge_name(seen_signal[index], seen_value[index], seen_time[index]));
        check(seen_time.size() == 0, "no unexpected edges");
        seen_time.delete();
        seen_signal.delete();
        seen_value.delete();

        check(unknown_count == 0, "no unknown output level");
        unknown_count = 0;
    endtask

    // reference cycle
    bit running = 0;
    int clock_now = -1;
    bit measure_expected = 0;
    realtime cycle_start = 0;
    logic ready_plan = 1'b0;

    // Half 2k is the rising edge that begins clock k, and half 2k + 1 the falling edge inside it.
    function automatic logic [7:0] levels_at(input int half);
        logic [7:0] levels;
        levels = 8'b0;
        levels[READY] = (!measure_expected && half == 40) ? ready_plan : expected_levels[READY];
        if (measure_expected) begin
            levels[RST_S] = half < 4;
            levels[SLOT] = half >= 4 && half < 44;
        end else begin
            levels[RST_M] = half < 4;
            levels[RUN_M] = half >= 4 && half < 36;
            levels[SAMPLE] = half >= 37 && half < 41;
            levels[INTEGR] = half >= 38 && half < 40;
        end
        return levels;
    endfunction

    always @(posedge clk) if (running) begin
        if (clock_now < 0 || clock_now == 23) begin
            clock_now = 0;
            cycle_start = $realtime;
            measure_expected = measure === 1'b1;
        end else
            clock_now++;
        expect_levels(levels_at(2 * clock_now), cycle_start + 2 * clock_now * HALF);
    end

    always @(negedge clk) if (running && clock_now >= 0)
        expect_levels(levels_at(2 * clock_now + 1), cycle_start + (2 * clock_now + 1) * HALF);

    // ordering around the strobe and the discharge
    always @(posedge integr) if (armed && rst_n === 1'b1) begin
        check(sample === 1'b1, "sample high when integr rises");
        check($realtime - last_rise[SAMPLE] == HALF, "sample rises half a clock before integr");
    end

    always @(negedge integr) if (armed && rst_n === 1'b1)
        check(sample === 1'b1, "sample still high when integr falls");

    always @(posedge rst_m) if (armed && rst_n === 1'b1)
        check(sample === 1'b0, "sample low when rst_m rises");

    // reader that requests a measure cycle when ready rises
    bit measure_on_ready = 0;

    always @(negedge clk) if (measure_on_ready && ready === 1'b1)
        measure = 1'b1;

    // reset
    task automatic assert_reset();
        rst_n = 1'b0;
        running = 0;
        expect_levels(RESET_LEVELS, $realtime);
    endtask

    task automatic release_reset();
        logic [7:0] levels;
        levels = RESET_LEVELS;
        levels[PRESET] = 1'b0;
        rst_n = 1'b1;
        clock_now = -1;
        running = 1;
        expect_levels(levels, $realtime);
    endtask

    task automatic hold_reset(input int clocks, input int quarters);
        repeat (clocks) @(posedge clk);
        #(quarters * QUARTER);
        check(outputs === RESET_LEVELS, "outputs at their reset levels");
        compare_edges();
        release_reset();
    endtask

    // One cycle, entered after the last rising edge of the previous one. The request is inverted
    // from mid-clock 0 on, and the flags carry their scripted value only from mid-clock 19 to
    // mid-clock 20, so a controller that reads either of them on another edge fails.
    task automatic run_cycle(input logic request, input logic [1:0] flags, input logic ready_after,
                             input int reset_clock);
        cycle_number++;
        if (!measure_on_ready)
            measure = request;
        ready_plan = ready_after;

        for (int clock_index = 0; clock_index < 24; clock_index++) begin
            @(posedge clk);
            // Reset comes a quarter clock after the edge, so whatever moves with it is asynchronous.
            if (clock_index == reset_clock) begin
                #(QUARTER);
                assert_reset();
                return;
            end

            @(negedge clk);
            case (clock_index)
                0: if (!measure_on_ready) measure = ~request;
                19: {above, below} = flags;
                20: {above, below} = (flags === CLEAN) ? BOTH : CLEAN;
                23: begin
                    check(ready === ready_after, $sformatf("ready %b at the end of the cycle", ready_after));
                    compare_edges();
                end
            endcase
        end
    endtask

    task automatic calibration(input logic [1:0] flags, input logic ready_after);
        run_cycle(1'b0, flags, ready_after, NO_RESET);
    endtask

    task automatic measurement(input logic [1:0] flags, input logic ready_after);
        run_cycle(1'b1, flags, ready_after, NO_RESET);
    endtask

    task automatic with_request(input logic request, input logic [1:0] flags, input logic ready_after);
        run_cycle(request, flags, ready_after, NO_RESET);
    endtask

    task automatic interrupted(input logic request, input logic [1:0] flags, input logic ready_after,
                               input int reset_clock);
        run_cycle(request, flags, ready_after, reset_clock);
    endtask

    initial begin
        // power-on reset
        repeat (2) @(posedge clk);
        #(QUARTER);
        check(outputs === RESET_LEVELS, "outputs at their reset levels after power-on");
        expected_levels = RESET_LEVELS;
        last_outputs = outputs;
        armed = 1;
        release_reset();

        // first lock, with measure cycles while ready is high
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);
        measurement(BOTH, 1);
        calibration(ABOVE, 1);
        measurement(BOTH, 1);
        calibration(CLEAN, 1);
        calibration(BELOW, 1);
        measurement(CLEAN, 1);
        measurement(CLEAN, 1);
        calibration(BOTH, 0);

        // measure cycles between calibration cycles
        calibration(CLEAN, 0);
        measurement(BOTH, 0);
        calibration(CLEAN, 0);
        measurement(BOTH, 0);
        measurement(BOTH, 0);
        calibration(CLEAN, 1);

        // one outside cycle restarts the count
        calibration(ABOVE, 1);
        calibration(ABOVE, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(BELOW, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);
        calibration(BELOW, 1);
        calibration(BELOW, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(ABOVE, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);
        calibration(ABOVE, 1);
        calibration(BELOW, 0);

        // request raised on ready
        measure_on_ready = 1;
        measure = 1'b0;
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);
        measurement(BOTH, 1);
        measure_on_ready = 0;
        check(last_rise[RST_S] - last_rise[READY] == 4 * PERIOD, "measure cycle begins four clocks after ready");
        check(last_rise[SLOT] - last_rise[READY] == 6 * PERIOD, "slot opens six clocks after ready");

        // reset inside a cycle
        interrupted(1'b0, CLEAN, 1, 10);
        hold_reset(3, 2);
        measurement(BOTH, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        interrupted(1'b0, CLEAN, 0, 19);
        hold_reset(2, 1);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);
        interrupted(1'b0, CLEAN, 1, 20);
        hold_reset(1, 3);
        interrupted(1'b1, BOTH, 0, 12);
        hold_reset(0, 2);
        interrupted(1'b0, CLEAN, 0, 1);
        hold_reset(2, 2);
        interrupted(1'b0, CLEAN, 0, 0);
        hold_reset(1, 1);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);

        // unknown flags count as outside
        calibration(ABOVE_X, 1);
        calibration(BELOW_X, 0);
        calibration(ABOVE_X, 0);
        calibration(BOTH_X, 0);
        calibration(ABOVE_Z, 0);
        calibration(BELOW_Z, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(BOTH_X, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 0);
        calibration(CLEAN, 1);

        // unknown requests calibrate
        with_request(1'bx, ABOVE, 1);
        with_request(1'bz, BELOW, 0);
        with_request(1'bx, CLEAN, 0);
        with_request(1'bx, CLEAN, 0);
        with_request(1'bz, CLEAN, 1);
        measurement(BOTH, 1);
        calibration(CLEAN, 1);

        finish_run();
    end

endmodule
