`timescale 1ns / 1ps

// Reset test for th_sequencer: no output may be x or z once reset is asserted
module th_sequencer_reset_tb;

    localparam realtime PERIOD = 6.25;
    localparam int PRINT_LIMIT = 20;
    localparam int MIN_SAMPLES = 10000;

    // Every register starts unknown, and rst_n is unknown until it is asserted at power-up.
    logic clk = 1'b0;
    logic rst_n;
    logic [1:0] rate = 2'b01;
    logic track, track_early, hold, ota_on, sample, clear;

    bit armed = 1'b0;
    int samples = 0;
    int unknowns = 0;

    th_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample_outputs(input string when_taken);
        logic [5:0] outputs;
        outputs = {track, track_early, hold, ota_on, sample, clear};
        samples++;
        if (^outputs === 1'bx) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("UNKNOWN %.3f ns (%s): track %b track_early %b hold %b ota_on %b sample %b clear %b",
                         $realtime, when_taken, track, track_early, hold, ota_on, sample, clear);
        end
    endtask

    // sampled a quarter cycle after every clock edge and on every output change
    always @(clk) begin
        #(PERIOD / 4);
        if (armed)
            sample_outputs("clock");
    end

    always @(track or track_early or hold or ota_on or sample or clear) begin
        if (armed)
            sample_outputs("output change");
    end

    always @(negedge rst_n) begin
        #0.001;
        sample_outputs("reset asserted");
    end

    // Power-up with the clock stopped: rst_n is asserted and released before the first clock
    // edge, at each rate code. Every output must be known from the assertion on, and the first
    // frame must run at the selected rate, so the first hold rises 2 + N - 8 edges after the clock
    // starts.
    localparam int CODES = 4;
    localparam int COLD_CYCLES = 1100;

    function automatic int frame_length(input int code);
        return (code == 0) ? 16 : (code == 1) ? 128 : 1024;
    endfunction

    logic [CODES-1:0] cold_clk = '0;
    logic cold_rst_n;
    logic [5:0] cold_out [CODES];
    int cold_edges [CODES] = '{0, 0, 0, 0};
    int cold_first_hold [CODES] = '{-1, -1, -1, -1};

    for (genvar i = 0; i < CODES; i++) begin : cold
        th_sequencer dut (
            .clk(cold_clk[i]), .rst_n(cold_rst_n), .rate(2'(i)),
            .track(cold_out[i][5]), .track_early(cold_out[i][4]), .hold(cold_out[i][3]),
            .ota_on(cold_out[i][2]), .sample(cold_out[i][1]), .clear(cold_out[i][0])
        );

        always @(posedge cold_clk[i]) begin
            cold_edges[i]++;
            #(PERIOD / 4);
            samples++;
            if (^cold_out[i] === 1'bx) begin
                unknowns++;
                if (unknowns <= PRINT_LIMIT)
                    $display("UNKNOWN %.3f ns (clock-stopped power-up, rate %b): outputs %b",
                             $realtime, 2'(i), cold_out[i]);
            end
        end

        always @(posedge cold_out[i][3])
            if (cold_first_hold[i] < 0)
                cold_first_hold[i] = cold_edges[i];
    end

    initial begin
        #(0.3 * PERIOD) cold_rst_n = 1'b0;
        #(0.01);
        for (int i = 0; i < CODES; i++) begin
            if (^cold_out[i] === 1'bx) begin
                unknowns++;
                $display("UNKNOWN %.3f ns (clock-stopped power-up): outputs %b in reset at rate %b",
                         $realtime, cold_out[i], 2'(i));
            end
        end
        #(0.5 * PERIOD) cold_rst_n = 1'b1;
        #(0.7 * PERIOD);
        repeat (2 * COLD_CYCLES) #(PERIOD / 2) cold_clk = ~cold_clk;
        for (int i = 0; i < CODES; i++) begin
            if (cold_first_hold[i] != 2 + frame_length(i) - 8) begin
                unknowns++;
                $display("th_sequencer_reset_tb: clock-stopped power-up at rate %b: first hold on edge %0d, expected %0d",
                         2'(i), cold_first_hold[i], 2 + frame_length(i) - 8);
            end
        end
    end

    initial begin
        #(1.7 * PERIOD);
        rst_n = 1'b0;
        armed = 1'b1;

        // slow start, then fast and slowest
        repeat (6) @(posedge clk);
        #(0.4 * PERIOD) rst_n = 1'b1;
        repeat (300) @(posedge clk);
        #(0.2 * PERIOD) rate = 2'b00;
        repeat (100) @(posedge clk);
        #(0.2 * PERIOD) rate = 2'b10;
        repeat (1100) @(posedge clk);

        // mid-frame resets at every rate, the code moving during reset
        for (int j = 0; j < 80; j++) begin
            repeat (7 + 13 * j % 150 + (rate[1] ? 97 * j % 1000 : 0)) @(posedge clk);
            #(0.3 * PERIOD) rst_n = 1'b0;
            if (j % 4 == 1)
                rate = rate + 2'd1;
            repeat (1 + j % 3) @(posedge clk);
            #(0.6 * PERIOD) rst_n = 1'b1;
            if (j % 5 == 2)
                rate = rate + 2'd1;
        end
        repeat (1100) @(posedge clk);

        if (samples < MIN_SAMPLES) begin
            $display("th_sequencer_reset_tb: only %0d samples taken", samples);
            unknowns++;
        end
        $display("th_sequencer_reset_tb summary: samples = %0d reset_unknowns = %0d", samples, unknowns);
        $finish;
    end

    initial begin
        #(200_000 * PERIOD);
        $display("th_sequencer_reset_tb watchdog: simulation did not finish");
        $fatal(1);
    end

endmodule
