`timescale 1ns / 1ps

// Self-checking testbench for th_sequencer, driving the real-number model of the hold. Every
// phase is checked against a reference frame model, and every held value against the input that
// the reference says the frame samples, for DC levels and a tone across every rate change.
module th_sequencer_tb;

    localparam realtime PERIOD = 6.25;
    localparam realtime TOLERANCE = 0.001;
    localparam int PRINT_LIMIT = 40;
    localparam int MIN_CHECKS = 1000000;
    localparam int GUARD_STEPS = 100;

    localparam logic [1:0] FAST = 2'b00;
    localparam logic [1:0] SLOW = 2'b01;
    localparam logic [1:0] SLOWEST = 2'b10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] rate = FAST;
    logic track, track_early, hold, ota_on, sample, clear;

    int checks = 0;
    int failures = 0;

    int model_count = -1;
    int model_half = 0;
    int model_length = 16;
    int release_edges = 0;
    bit model_fresh = 1'b0;
    logic [3:0] pin_history = {FAST, FAST};
    realtime last_rise_time = 0.0;
    realtime last_fall_time = 0.0;
    realtime last_reset_time = 0.0;

    th_sequencer dut (.*);

    // The hold's model with ideal gain and no offset, so a held value equals the sampled input
    // but for a settling residue far below HELD_TOLERANCE.
    localparam real APERTURE = 0.3;
    localparam real HELD_TOLERANCE = 1.0e-4;
    localparam real TONE_MHZ = 1.3;
    localparam real PI = 3.14159265358979;
    localparam int MIN_HELD_CHECKS = 2000;
    localparam int QUEUE = 8;

    real vin = 0.0;
    real held;

    th_hold #(
        .GAIN(1.0), .OFFSET(0.0), .SQUARE(0.0), .CUBE(0.0), .APERTURE(APERTURE),
        .LAG(3.0), .SLEW(0.05), .TAU(3.0), .NOISE(0.0)
    ) hold_model (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %.3f ns: %s", $realtime, message);
        else if (failures == PRINT_LIMIT + 1)
            $display("FAIL further failures not printed");
    endtask

    function automatic int frame_length(input logic [1:0] code);
        case (code)
            FAST: return 16;
            SLOW: return 128;
            default: return 1024;
        endcase
    endfunction

    task automatic expect_time(input string what, input realtime measured, input realtime expected);
        checks++;
        if (measured < expected - TOLERANCE || measured > expected + TOLERANCE)
            fail($sformatf("%s: %.3f ns, expected %.3f ns", what, measured, expected));
    endtask

    // Reference frame model. The rate code passes two flops and is taken at k = 0, so a frame
    // runs at the code seen on the edge two cycles before its start. After release the reset
    // passes two flops and the next cycle is k = 8, a frame at the code seen on the first edge
    // after release. Until the falling edge of that cycle, clear and track_early are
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
                model_length = frame_length(pin_history[1:0]);
            end else if (model_count >= 0) begin
                if (model_count == model_length - 1) begin
                    model_count = 0;
                    model_length = frame_length(pin_history[3:2]);
                end else begin
                    model_count++;
                end
            end
        end
        pin_history = {pin_history[1:0], rate};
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

    // Level checks a quarter cycle after every edge, one per output. In the long track of a slow
    // or slowest frame every expected level is constant, so the sampler sleeps there until
    // k = N - 10 or a reset, and any output change in that stretch fails instead. A wrong level
    // cannot enter the stretch unseen, and the bench runs in half the time. Both tests allow for
    // the model moving on the same edge: sampling stops from k = 12 to N - 9 as seen at the edge,
    // and a change fails from k = 11 to N - 7.
    initial forever begin
        logic [5:0] expected, outputs;
        @(clk);
        if (rst_n === 1'b1 && model_count >= 12 && model_count <= model_length - 9) begin
            if (model_count < model_length - 10) begin
                fork
                    #((model_length - 10 - model_count) * PERIOD);
                    @(negedge rst_n);
                join_any
                disable fork;
            end
        end else begin
            #(PERIOD / 4);
            expected = expected_levels(model_count, model_half, model_length, model_fresh);
            outputs = {track, track_early, hold, ota_on, sample, clear};
            checks += 6;
            if (outputs !== expected)
                fail($sformatf("track track_early hold ota_on sample clear are %b, expected %b (k = %0d, half %0d, N = %0d)",
                               outputs, expected, model_count, model_half, model_length));
        end
    end

    always @(track or track_early or hold or ota_on or sample or clear) begin
        checks++;
        if (rst_n === 1'b1 && model_count >= 11 && model_count <= model_length - 7)
            fail($sformatf("an output changed to %b in the long track (k = %0d, N = %0d)",
                           {track, track_early, hold, ota_on, sample, clear}, model_count, model_length));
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

    // Held values. At each fall of track_early that the reference expects, the input takes its
    // value for this frame just before the sampling instant and another one just after it, so a
    // model that samples at any other time holds the wrong value. Tone frames and DC frames
    // alternate in runs of 50 samples; a DC level lasts three frames.
    real expected_held [QUEUE];
    int queue_head = 0;
    int queue_count = 0;
    int samples_taken = 0;
    int held_checks = 0;
    real levels [5] = '{-0.45, -0.2, 0.0, 0.25, 0.45};

    function automatic real frame_input(input int index, input realtime when);
        if ((index / 50) % 2 == 0)
            return 0.45 * $sin(2.0 * PI * TONE_MHZ * 1.0e-3 * when);
        return levels[(index / 3) % 5];
    endfunction

    always @(negedge clk) begin
        realtime edge_time;
        real value;
        if (rst_n === 1'b1 && !model_fresh && model_count == model_length - 2) begin
            edge_time = $realtime;
            value = frame_input(samples_taken, edge_time + APERTURE);
            samples_taken++;
            if (queue_count == QUEUE)
                fail("more samples taken than held");
            else begin
                expected_held[(queue_head + queue_count) % QUEUE] = value;
                queue_count++;
            end
            #(APERTURE - 0.05) vin = value;
            #0.1 vin = value + 0.1;
        end
    end

    always @(negedge rst_n) queue_count = 0;

    always @(negedge sample) begin
        if (rst_n === 1'b1 && !cut_by_reset(sample_rise)) begin
            #0.002;
            held_checks++;
            checks++;
            if (queue_count == 0)
                fail("a value was held that no frame sampled");
            else begin
                if (held > expected_held[queue_head] + HELD_TOLERANCE || held < expected_held[queue_head] - HELD_TOLERANCE)
                    fail($sformatf("held %.6f V, expected %.6f V (N = %0d)", held, expected_held[queue_head], model_length));
                queue_head = (queue_head + 1) % QUEUE;
                queue_count--;
            end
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

    // Stimulus steps resume 10 ps after the rising edge, once the model has moved. From there a
    // wait of whole periods lands 10 ps after a later rising edge, which saves waking on every
    // cycle of a long frame.
    task automatic step;
        @(posedge clk);
        #0.01;
    endtask

    task automatic skip(input int cycles);
        #(cycles * PERIOD);
    endtask

    task automatic wait_cycles(input int cycles);
        if (cycles > 0) begin
            step;
            skip(cycles - 1);
        end
    endtask

    // next frame start, or the next cycle while the model waits out a reset
    task automatic next_frame;
        if (model_count >= 0)
            skip(model_length - model_count);
        else
            step;
    endtask

    task automatic wait_position(input int length, input int count);
        int guard;
        guard = 0;
        step;
        while (!(model_length == length && model_count == count) && guard < GUARD_STEPS) begin
            if (model_length == length && model_count >= 0 && model_count < count)
                skip(count - model_count);
            else
                next_frame;
            guard++;
        end
        if (guard >= GUARD_STEPS)
            fail($sformatf("position k = %0d of N = %0d never reached", count, length));
    endtask

    task automatic wait_rate(input int length);
        int guard;
        guard = 0;
        while (!(model_length == length && model_count == 0) && guard < GUARD_STEPS) begin
            next_frame;
            guard++;
        end
        if (guard >= GUARD_STEPS)
            fail($sformatf("rate N = %0d never reached", length));
    endtask

    function automatic logic [1:0] code_of(input int length);
        return (length == 16) ? FAST : (length == 128) ? SLOW : SLOWEST;
    endfunction

    // stimulus
    int lengths [3] = '{16, 128, 1024};
    int from_length, to_length;
    int position;
    int delay;
    realtime offset;

    initial begin
        wait_cycles(5);
        #(0.3 * PERIOD) rst_n = 1'b1;
        wait_cycles(3 * 16 + 8);

        // Rate code changed from each rate to each other one at every cycle of the first rate's
        // frame, in the first or second half of the cycle.
        for (int from = 0; from < 3; from++) begin
            from_length = lengths[from];
            for (int j = 0; j < from_length; j++) begin
                offset = ((j / 16) % 2) ? 0.7 * PERIOD : 0.2 * PERIOD;
                for (int to = 0; to < 3; to++) begin
                    if (to == from)
                        continue;
                    to_length = lengths[to];
                    rate = code_of(from_length);
                    wait_rate(from_length);
                    wait_position(from_length, j);
                    #(offset) rate = code_of(to_length);
                    wait_rate(to_length);
                end
            end
        end

        // random codes, 11 included, times kept off the clock edges
        for (int j = 0; j < 400; j++) begin
            delay = $urandom_range(0, 40);
            offset = (0.1 + 0.8 * ($urandom_range(0, 1000) / 1000.0)) * PERIOD;
            wait_cycles(delay);
            #(offset) rate = $urandom_range(0, 3);
        end
        wait_cycles(2100);

        // Reset asserted at every half cycle of a fast frame and at a spread of half cycles in a
        // slow and a slowest frame, held one to five cycles, and released mid-cycle at any rate.
        for (int j = 0; j < 32 + 64 + 64; j++) begin
            if (j < 32) begin
                from_length = 16;
                position = j;
            end else if (j < 96) begin
                from_length = 128;
                position = 4 * (j - 32) + j % 2;
            end else begin
                from_length = 1024;
                position = 32 * (j - 96) + j % 2;
            end
            rate = code_of(from_length);
            wait_rate(from_length);
            wait_position(from_length, position / 2);
            #((position % 2) ? 0.6 * PERIOD : 0.15 * PERIOD) rst_n = 1'b0;
            rate = $urandom_range(0, 3);
            wait_cycles($urandom_range(1, 5));
            #(0.45 * PERIOD) rst_n = 1'b1;
            wait_cycles($urandom_range(20, 300));
        end

        // reset during random codes
        for (int j = 0; j < 100; j++) begin
            wait_cycles($urandom_range(0, 150));
            #((0.1 + 0.8 * ($urandom_range(0, 1000) / 1000.0)) * PERIOD) rate = $urandom_range(0, 3);
            if (j % 3 == 0) begin
                wait_cycles($urandom_range(0, 20));
                #(0.33 * PERIOD) rst_n = 1'b0;
                wait_cycles($urandom_range(1, 3));
                #(0.4 * PERIOD) rst_n = 1'b1;
            end
        end
        wait_cycles(2100);

        if (checks < MIN_CHECKS)
            fail($sformatf("only %0d checks ran", checks));
        if (held_checks < MIN_HELD_CHECKS)
            fail($sformatf("only %0d held values were checked", held_checks));
        $display("th_sequencer_tb held values checked: %0d", held_checks);
        $display("th_sequencer_tb summary: checks = %0d failures = %0d", checks, failures);
        $finish;
    end

    initial begin
        #(4_000_000 * PERIOD);
        $display("th_sequencer_tb watchdog: simulation did not finish");
        $fatal(1);
    end

endmodule
