`timescale 1ns / 1ps

// Record of held values from the sequencer and the model of the hold, with the harness's clock
// and reset timing, so that frame j holds at the same instant as in the transistor benches.
module th_record_tb;

    // model parameters, set by the command line (iverilog -P)
    parameter real GAIN = 1.0;
    parameter real OFFSET = 0.0;
    parameter real SQUARE = 0.0;
    parameter real CUBE = 0.0;
    parameter real APERTURE = 0.3;
    parameter real LAG = 3.0;
    parameter real SLEW = 0.05;
    parameter real TAU = 3.0;
    parameter real NOISE = 0.0;
    parameter integer SEED = 1;

    // stimulus: a coherent tone (TONE_BIN of POINTS at 10 MS/s) or LEVELS equal DC steps
    parameter logic [1:0] RATE = 2'b00;
    parameter int SAMPLES = 34;
    parameter int TONE_BIN = 13;
    parameter int POINTS = 32;
    parameter real AMPLITUDE = 0.45;
    parameter int LEVELS = 0;
    parameter real LOW = -0.5;
    parameter real HIGH = 0.5;

    // The bench's reset crosses half the supply 50 ps into its 100 ps edge and passes a 100 ps
    // bridge, so its sequencer sees it 0.15 ns after the analog edge starts. Its phases cross half
    // the supply 0.3 ns into each period. Here clock, reset and phases move at SKEW = 0.15 ns, and
    // the model's lag takes the 0.15 ns between (BRIDGE_S in benches/model.py).
    localparam realtime PERIOD = 6.25;
    localparam realtime SKEW = 0.15;
    localparam realtime RELEASE = 26.5 + SKEW;
    localparam realtime STEP = 0.002;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [1:0] rate = RATE;
    logic track, track_early, hold, ota_on, sample, clear;
    real vin = 0.0;
    real held;
    logic held_once = 1'b0;
    int count = 0;
    int level = 0;
    int file;
    string path;

    th_sequencer sequencer (.*);
    th_hold #(
        .GAIN(GAIN), .OFFSET(OFFSET), .SQUARE(SQUARE), .CUBE(CUBE), .APERTURE(APERTURE),
        .LAG(LAG), .SLEW(SLEW), .TAU(TAU), .NOISE(NOISE), .SEED(SEED)
    ) model (.*);

    initial begin
        #(SKEW);
        forever begin
            clk = ~clk;
            #(PERIOD / 2);
        end
    end

    initial #(RELEASE) rst_n = 1'b1;

    function automatic real level_value(input int index);
        return LOW + (HIGH - LOW) * index / (LEVELS - 1);
    endfunction

    // input, a tone sampled every STEP or a level that changes at k = 9 of each frame
    initial begin
        if (LEVELS > 1) begin
            vin = level_value(0);
        end else begin
            forever begin
                vin = AMPLITUDE * $sin(2.0 * PI * TONE_BIN * 10.0e6 / POINTS * $realtime * 1.0e-9);
                #(STEP);
            end
        end
    end

    // Unknown to low in reset is a negedge too, so only falls after a hold count.
    always @(negedge hold) begin
        if (LEVELS > 1 && held_once) begin
            #(PERIOD - SKEW);
            level = level + 1;
            if (level < LEVELS)
                vin = level_value(level);
        end
    end

    initial begin
        if (!$value$plusargs("record=%s", path))
            path = "record.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("th_record_tb: cannot write %s", path);
            $fatal(1);
        end
    end

    // one line at each fall of sample that follows a hold, after the model has updated
    always @(posedge hold) held_once = 1'b1;

    always @(negedge sample) begin
        if (held_once) begin
            #0.001;
            $fdisplay(file, "%.4f %.9e", $realtime, held);
            count = count + 1;
            if (count == SAMPLES) begin
                $fclose(file);
                $finish;
            end
        end
    end

endmodule
