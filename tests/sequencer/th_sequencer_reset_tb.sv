`timescale 1ns / 1ps

// Reset test for th_sequencer: no output may be x or z once reset is asserted
module th_sequencer_reset_tb;

    localparam realtime PERIOD = 6.25;
    localparam int PRINT_LIMIT = 20;
    localparam int MIN_SAMPLES = 10000;

    // Every register starts unknown, and rst_n is unknown until it is asserted at power-up.
    logic clk = 1'b0;
    logic rst_n;
    logic slow = 1'b1;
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
    // edge, at each rate. Every output must be known from the assertion on, and the first frame
    // must run at the selected rate, so the first hold rises 2 + N - 8 edges after the clock starts.
    logic [1:0] cold_clk = 2'b00;
    logic cold_rst_n;
    logic [1:0] cold_slow = 2'b10;
    logic [5:0] cold_out [2];
    int cold_edges [2] = '{0, 0};
    int cold_first_hold [2] = '{-1, -1};
    bit cold_armed = 1'b0;

    for (genvar i = 0; i < 2; i++) begin : cold
        th_sequencer dut (
            .clk(cold_clk[i]), .rst_n(cold_rst_n), .slow(cold_slow[i]),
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
                    $display("UNKNOWN %.3f ns (clock-stopped power-up, slow %b): outputs %b",
                             $realtime, cold_slow[i], cold_out[i]);
            end
        end

        always @(posedge cold_out[i][3])
            if (cold_first_hold[i] < 0)
                cold_first_hold[i] = cold_edges[i];
    end

    initial begin
        #(0.3 * PERIOD) cold_rst_n = 1'b0;
        #(0.01);
        if (^cold_out[0] === 1'bx || ^cold_out[1] === 1'bx) begin
            unknowns++;
            $display("UNKNOWN %.3f ns (clock-stopped power-up): outputs %b and %b in reset",
                     $realtime, cold_out[0], cold_out[1]);
        end
        #(0.5 * PERIOD) cold_rst_n = 1'b1;
        #(0.7 * PERIOD);
        repeat (2 * 300) #(PERIOD / 2) cold_clk = ~cold_clk;
        for (int i = 0; i < 2; i++) begin
            if (cold_first_hold[i] != 2 + (cold_slow[i] ? 128 : 16) - 8) begin
                unknowns++;
                $display("th_sequencer_reset_tb: clock-stopped power-up at slow %b: first hold on edge %0d, expected %0d",
                         cold_slow[i], cold_first_hold[i], 2 + (cold_slow[i] ? 128 : 16) - 8);
            end
        end
    end

    initial begin
        #(1.7 * PERIOD);
        rst_n = 1'b0;
        armed = 1'b1;

        // slow start, then fast
        repeat (6) @(posedge clk);
        #(0.4 * PERIOD) rst_n = 1'b1;
        repeat (300) @(posedge clk);
        #(0.2 * PERIOD) slow = 1'b0;
        repeat (100) @(posedge clk);

        // mid-frame resets at both rates, pin moving during reset
        for (int j = 0; j < 60; j++) begin
            repeat (7 + 13 * j % 150) @(posedge clk);
            #(0.3 * PERIOD) rst_n = 1'b0;
            if (j % 4 == 1)
                slow = ~slow;
            repeat (1 + j % 3) @(posedge clk);
            #(0.6 * PERIOD) rst_n = 1'b1;
            if (j % 5 == 2)
                slow = ~slow;
        end
        repeat (400) @(posedge clk);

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
