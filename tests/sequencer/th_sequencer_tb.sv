`timescale 1ns / 1ps

// Self-checking testbench for th_sequencer
module th_sequencer_tb;

    localparam realtime PERIOD = 6.25;
    localparam realtime TOLERANCE = 0.001;
    localparam int PRINT_LIMIT = 40;
    localparam int MIN_CHECKS = 100000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic slow = 1'b0;
    logic track, track_early, hold, ota_on, sample, clear;

    int checks = 0;
    int failures = 0;

    int model_count = -1;
    int model_half = 0;
    int model_length = 16;
    int release_edges = 0;
    bit model_fresh = 1'b0;
    logic [1:0] pin_history = 2'b00;
    realtime last_rise_time = 0.0;
    realtime last_fall_time = 0.0;
    realtime last_reset_time = 0.0;

    th_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %.3f ns: %s", $realtime, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("FAIL further failures not printed");
    endtask

    task automatic expect_level(input string name, input logic value, input logic expected);
        checks++;
        if (value !== expected)
            fail($sformatf("%s is %b, expected %b (k = %0d, half %0d, N = %0d)",
                           name, value, expected, model_count, model_half, model_length));
    endtask

    task automatic expect_time(input string what, input realtime measured, input realtime expected);
        checks++;
        if (measured < expected - TOLERANCE || measured > expected + TOLERANCE)
            fail($sformatf("%s: %.3f ns, expected %.3f ns", what, measured, expected));
    endtask

    // Reference frame model. The rate pin passes two flops and is taken at k = 0, so a frame
    // runs at the pin value seen on the edge two cycles before its start. After release the
    // reset passes two flops and the next cycle is k = 8, a frame at the pin value seen on the
    // first edge after release. Until the falling edge of that cycle, clear and track_early are
    // still high from reset.
    always @(negedge rst_n) begin
        model_count = -1;
        release_edges = 0;
        last_reset_time = $realtime;
    end

    always @(posedge clk) begin
        last_rise_time = $realtime;
        model_half = 0;
        if (rst_n) begin
            release_edges++;
            if (release_edges == 2) begin
                model_count = 8;
                model_fresh = 1'b1;
                model_length = pin_history[0] ? 128 : 16;
            end else if (model_count >= 0) begin
                if (model_count == model_length - 1) begin
                    model_count = 0;
                    model_length = pin_history[1] ? 128 : 16;
                end else begin
                    model_count++;
                end
            end
        end
        pin_history = {pin_history[0], slow};
    end

    always @(negedge clk) begin
        last_fall_time = $realtime;
        model_half = 1;
        model_fresh = 1'b0;
    end

    // Expected levels by position in half cycles, p = 2k + half
    function automatic logic [5:0] expected_levels(input int count, input int half, input int length,
                                                   input bit fresh);
        int p;
        logic expected_track, expected_early, expected_hold, expected_ota, expected_sample;
        if (count < 0 || fresh)
            return 6'b010001;
        p = 2 * count + half;
        expected_hold = (p < 16);
        expected_sample = (p < 15);
        expected_track = (p >= 17) && (p < 2 * length - 1);
        expected_early = (p >= 17) && (p < 2 * length - 3);
        expected_ota = (p < 16) || (p >= 2 * length - 4);
        return {expected_track, expected_early, expected_hold, expected_ota, expected_sample, expected_track};
    endfunction

    // level checks a quarter cycle after every edge
    always @(clk) begin
        logic [5:0] expected;
        #(PERIOD / 4);
        expected = expected_levels(model_count, model_half, model_length, model_fresh);
        expect_level("track", track, expected[5]);
        expect_level("track_early", track_early, expected[4]);
        expect_level("hold", hold, expected[3]);
        expect_level("ota_on", ota_on, expected[2]);
        expect_level("sample", sample, expected[1]);
        expect_level("clear", clear, expected[0]);
    end

    // Edge alignment and pulse widths. A pulse cut by reset is not timed.
    realtime track_rise, early_rise, hold_rise, ota_rise, sample_rise;
    realtime early_fall = -1.0;
    realtime sample_fall = -1.0;

    function automatic bit cut_by_reset(input realtime rise);
        return (last_reset_time >= rise) || !rst_n;
    endfunction

    always @(track) begin
        if (track === 1'b1) begin
            track_rise = $realtime;
            expect_time("track rise on a falling edge", $realtime, last_fall_time);
            checks++;
            if (hold !== 1'b0)
                fail("track rose while hold is high");
        end else if (!cut_by_reset(track_rise)) begin
            expect_time("track fall on a falling edge", $realtime, last_fall_time);
            expect_time("track width", $realtime - track_rise, (model_length - 9) * PERIOD);
            expect_time("track_early falls one cycle before track", $realtime - early_fall, PERIOD);
        end
    end

    always @(track_early) begin
        if (track_early === 1'b1) begin
            // a rise set by reset is marked, so the width that ends it is not timed
            early_rise = (rst_n === 1'b1) ? $realtime : -1.0;
            if (rst_n === 1'b1)
                expect_time("track_early rise on a falling edge", $realtime, last_fall_time);
        end else begin
            early_fall = $realtime;
            expect_time("track_early fall on a falling edge", $realtime, last_fall_time);
            if (early_rise >= 0.0 && !cut_by_reset(early_rise))
                expect_time("track_early width", $realtime - early_rise, (model_length - 10) * PERIOD);
        end
    end

    always @(hold) begin
        if (hold === 1'b1) begin
            hold_rise = $realtime;
            expect_time("hold rise on a rising edge", $realtime, last_rise_time);
            checks++;
            if (track !== 1'b0)
                fail("hold rose while track is high");
        end else if (!cut_by_reset(hold_rise)) begin
            expect_time("hold fall on a rising edge", $realtime, last_rise_time);
            expect_time("hold width", $realtime - hold_rise, 8 * PERIOD);
            expect_time("sample falls half a cycle before hold", $realtime - sample_fall, PERIOD / 2);
        end
    end

    always @(ota_on) begin
        if (ota_on === 1'b1) begin
            ota_rise = $realtime;
            expect_time("ota_on rise on a rising edge", $realtime, last_rise_time);
        end else if (!cut_by_reset(ota_rise)) begin
            expect_time("ota_on fall on a rising edge", $realtime, last_rise_time);
            expect_time("ota_on width", $realtime - ota_rise, 10 * PERIOD);
        end
    end

    always @(clear) begin
        if (rst_n === 1'b1)
            expect_time("clear edge on a falling edge", $realtime, last_fall_time);
    end

    always @(sample) begin
        if (sample === 1'b1) begin
            sample_rise = $realtime;
            expect_time("sample rise on a rising edge", $realtime, last_rise_time);
        end else if (!cut_by_reset(sample_rise)) begin
            sample_fall = $realtime;
            expect_time("sample fall on a falling edge", $realtime, last_fall_time);
            expect_time("sample width", $realtime - sample_rise, 7.5 * PERIOD);
        end
    end

    // asynchronous reset
    always @(negedge rst_n) begin
        #(TOLERANCE);
        checks++;
        if ({track, track_early, hold, ota_on, sample, clear} !== 6'b010001)
            fail($sformatf("outputs %b one ps after reset, expected 010001 (track_early and clear high)",
                           {track, track_early, hold, ota_on, sample, clear}));
    end

    // Stimulus steps resume 10 ps after the rising edge, once the model has moved.
    task automatic step;
        @(posedge clk);
        #0.01;
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) step;
    endtask

    task automatic wait_position(input int length, input int count);
        int guard;
        guard = 0;
        step;
        while (!(model_length == length && model_count == count) && guard < 1000) begin
            step;
            guard++;
        end
        if (guard >= 1000)
            fail($sformatf("position k = %0d of N = %0d never reached", count, length));
    endtask

    task automatic wait_rate(input int length);
        int guard;
        guard = 0;
        while (!(model_length == length && model_count == 0) && guard < 1000) begin
            step;
            guard++;
        end
        if (guard >= 1000)
            fail($sformatf("rate N = %0d never reached", length));
    endtask

    // stimulus
    int position;
    int delay;
    realtime offset;

    initial begin
        wait_cycles(5);
        #(0.3 * PERIOD) rst_n = 1'b1;
        wait_cycles(3 * 16 + 8);

        // Rate pin changed at every cycle of a slow frame and every cycle of a fast frame, in
        // the first or second half of the cycle.
        for (int j = 0; j < 128; j++) begin
            offset = ((j / 16) % 2) ? 0.7 * PERIOD : 0.2 * PERIOD;
            slow = 1'b1;
            wait_rate(128);
            wait_position(128, j);
            #(offset) slow = 1'b0;
            wait_rate(16);
            wait_cycles(16);
            wait_position(16, j % 16);
            #(offset) slow = 1'b1;
            wait_rate(128);
            slow = 1'b0;
            wait_rate(16);
        end

        // random pin activity, times kept off the clock edges
        for (int j = 0; j < 400; j++) begin
            delay = $urandom_range(0, 40);
            offset = (0.1 + 0.8 * ($urandom_range(0, 1000) / 1000.0)) * PERIOD;
            wait_cycles(delay);
            #(offset) slow = ~slow;
        end
        wait_cycles(300);

        // Reset asserted at every half cycle of a fast frame and at a spread of half cycles in a
        // slow frame, held one to five cycles, and released mid-cycle at either rate.
        for (int j = 0; j < 32 + 64; j++) begin
            slow = (j >= 32);
            wait_rate(slow ? 128 : 16);
            position = (j < 32) ? j : 4 * (j - 32) + j % 2;
            wait_position(slow ? 128 : 16, position / 2);
            #((position % 2) ? 0.6 * PERIOD : 0.15 * PERIOD) rst_n = 1'b0;
            slow = $urandom_range(0, 1);
            wait_cycles($urandom_range(1, 5));
            #(0.45 * PERIOD) rst_n = 1'b1;
            wait_cycles($urandom_range(20, 300));
        end

        // reset during random pin activity
        for (int j = 0; j < 100; j++) begin
            wait_cycles($urandom_range(0, 150));
            #((0.1 + 0.8 * ($urandom_range(0, 1000) / 1000.0)) * PERIOD) slow = ~slow;
            if (j % 3 == 0) begin
                wait_cycles($urandom_range(0, 20));
                #(0.33 * PERIOD) rst_n = 1'b0;
                wait_cycles($urandom_range(1, 3));
                #(0.4 * PERIOD) rst_n = 1'b1;
            end
        end
        wait_cycles(300);

        if (checks < MIN_CHECKS)
            fail($sformatf("only %0d checks ran", checks));
        $display("th_sequencer_tb summary: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

    initial begin
        #(2_000_000 * PERIOD);
        $display("th_sequencer_tb watchdog: simulation did not finish");
        $fatal(1);
    end

endmodule
