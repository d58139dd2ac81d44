`timescale 1ns / 1ps

// Phase sequencer for the track-and-hold. A frame counter runs 16, 128 or 1024 cycles of the
// 160 MHz clock for rate 00, 01 or 10 (11 runs 1024 like 10), and the synchronised rate is taken
// only at the frame start. Every phase is a register, hold and ota_on on the rising edge and the
// track phases on the falling edge, which gives a half-cycle non-overlap. Reset opens the input and
// flip switches and turns the OTA off, while clear and track_early stay high so that the outputs,
// the cmfb node and the summing nodes sit at their references, and the first frame after release
// begins at k = 8 with a whole track.
module th_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] rate,
    output logic       track,
    output logic       track_early,
    output logic       hold,
    output logic       ota_on,
    output logic       sample,
    output logic       clear
);

    localparam logic [9:0] HOLD_CYCLES = 10'd8;
    localparam logic [9:0] FAST_LAST = 10'd15;
    localparam logic [9:0] SLOW_LAST = 10'd127;
    localparam logic [9:0] SLOWEST_LAST = 10'd1023;

    logic reset_meta_n, reset_sync_n;
    logic [1:0] rate_meta, rate_sync, frame_rate;
    logic [9:0] count, count_next, frame_last;
    logic last;
    logic sample_cut, sample_clear_n;
    logic rate_open;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // Rate synchroniser. The bits pass it one by one, so a change that straddles a clock edge can
    // be taken as a mix of the old and new codes for one frame, which is still a whole frame.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rate_meta <= 2'b00;
            rate_sync <= 2'b00;
        end else begin
            rate_meta <= rate;
            rate_sync <= rate_meta;
        end
    end

    // The first frame after release takes the rate on the edge after the reset synchroniser lets
    // go, when the pin seen on the first edge after release has passed both flops. A reset
    // released before the clock starts then still runs its first frame at the selected rate.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            rate_open <= 1'b1;
        else
            rate_open <= 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            frame_rate <= 2'b00;
        else if (rate_open || last)
            frame_rate <= rate_sync;
    end

    // frame counter
    always_comb begin
        case (frame_rate)
            2'b00: frame_last = FAST_LAST;
            2'b01: frame_last = SLOW_LAST;
            default: frame_last = SLOWEST_LAST;
        endcase
    end

    assign last = (count == frame_last);
    assign count_next = last ? 10'd0 : count + 10'd1;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            count <= HOLD_CYCLES;
        else
            count <= count_next;
    end

    // rising-edge phases
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            hold <= 1'b0;
            ota_on <= 1'b0;
        end else begin
            hold <= (count_next < HOLD_CYCLES);
            ota_on <= (count_next < HOLD_CYCLES) || (count_next >= frame_last - 10'd1);
        end
    end

    // falling-edge phases
    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            track <= 1'b0;
            track_early <= 1'b1;
            clear <= 1'b1;
            sample_cut <= 1'b0;
        end else begin
            track <= (count >= HOLD_CYCLES) && !last;
            track_early <= (count >= HOLD_CYCLES) && (count < frame_last - 10'd1);
            clear <= (count >= HOLD_CYCLES) && !last;
            sample_cut <= (count == HOLD_CYCLES - 10'd1);
        end
    end

    // sample must rise on a rising edge and fall on a falling edge. We set it with hold and clear
    // it asynchronously from sample_cut (k = 7.5 to 8.5) rather than gating its output, so the
    // SAR still sees a flop. The clear is released at k = 8.5, far from the next set at k = 0.
    assign sample_clear_n = reset_sync_n & ~sample_cut;

    always_ff @(posedge clk or negedge sample_clear_n) begin
        if (!sample_clear_n)
            sample <= 1'b0;
        else
            sample <= (count_next < HOLD_CYCLES);
    end

endmodule
