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
    logic track, track_early, hold, ota_on, sample;

    bit armed = 1'b0;
    int samples = 0;
    int unknowns = 0;

    th_sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic sample_outputs(input string when_taken);
        logic [4:0] outputs;
        outputs = {track, track_early, hold, ota_on, sample};
        samples++;
        if (^outputs === 1'bx) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("UNKNOWN %.3f ns (%s): track %b track_early %b hold %b ota_on %b sample %b",
                         $realtime, when_taken, track, track_early, hold, ota_on, sample);
        end
    endtask

    // sampled a quarter cycle after every clock edge and on every output change
    always @(clk) begin
        #(PERIOD / 4);
        if (armed)
            sample_outputs("clock");
    end

    always @(track or track_early or hold or ota_on or sample) begin
        if (armed)
            sample_outputs("output change");
    end

    always @(negedge rst_n) begin
        #0.001;
        sample_outputs("reset asserted");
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
