`timescale 1ns / 1ps

// Real-number model of the track-and-hold as the SAR sees it, for chip simulation. The input is
// taken when track_early falls, one aperture delay later. Each hold settles from the value that
// the SAR still holds toward the static transfer of that sample, first at the slew rate and then
// with one time constant, and the SAR keeps the value that the output has when sample falls.
// Noise is an estimate from .noise, added to each held value with a fixed seed.
module th_hold #(
    // static transfer, held = GAIN vs + OFFSET + SQUARE vs^2 + CUBE vs^3 (V)
    parameter real GAIN = 1.0,
    parameter real OFFSET = 0.0,
    parameter real SQUARE = 0.0,
    parameter real CUBE = 0.0,
    // sampling instant after the fall of track_early (ns), negative when before it
    parameter real APERTURE = 0.3,
    // settling: start of the trajectory after hold rises (ns), slew rate (V/ns), time constant
    // (ns). The lag is fitted so that the error passes 1 mV when the transistors' does, and it is
    // negative where the charge that the SAR shares at the hold edge starts the step early.
    parameter real LAG = 3.0,
    parameter real SLEW = 0.05,
    parameter real TAU = 3.0,
    // differential noise of each held value, V rms
    parameter real NOISE = 0.0,
    parameter integer SEED = 1
) (
    input  real  vin,
    input  logic track_early,
    input  logic hold,
    input  logic sample,
    output real  held
);

    real sampled = 0.0;
    real target = 0.0;
    real start = 0.0;
    realtime hold_time = 0.0;
    integer state = SEED;
    logic holding = 1'b0;
    realtime edge_time = 0.0;

    localparam int HISTORY = 4096;
    realtime change_time[HISTORY];
    real change_value[HISTORY];
    int newest = 0;

    initial held = 0.0;

    function automatic real transfer(input real v);
        return GAIN * v + OFFSET + SQUARE * v * v + CUBE * v * v * v;
    endfunction

    // Output after t ns of settling from `from` toward `to`: a slew while the distance exceeds
    // SLEW TAU, then one time constant, so the slope is continuous where the two meet.
    function automatic real settle(input real from, input real to, input real t);
        real distance, linear, slewing, sign;
        distance = (to > from) ? to - from : from - to;
        sign = (to > from) ? 1.0 : -1.0;
        linear = SLEW * TAU;
        if (t <= 0.0)
            return from;
        if (distance <= linear)
            return to - (to - from) * $exp(-t / TAU);
        slewing = (distance - linear) / SLEW;
        if (t < slewing)
            return from + sign * SLEW * t;
        return to - sign * linear * $exp(-(t - slewing) / TAU);
    endfunction

    // Gaussian deviate by the Box-Muller transform on the seeded generator
    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(state)) % 32'd16777216 + 1.0) / 16777217.0;
        u2 = ($unsigned($random(state)) % 32'd16777216 + 1.0) / 16777217.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    // Input history, so that a negative aperture (the input network lagging more than the
    // switches' delay) can take the input from before the edge.
    always @(vin) begin
        newest = (newest + 1) % HISTORY;
        change_time[newest] = $realtime;
        change_value[newest] = vin;
    end

    function automatic real input_at(input realtime when);
        int index;
        index = newest;
        for (int step = 0; step < HISTORY - 1; step++) begin
            if (change_time[index] <= when)
                return change_value[index];
            index = (index + HISTORY - 1) % HISTORY;
        end
        return change_value[index];
    endfunction

    always @(negedge track_early) begin
        edge_time = $realtime;
        if (APERTURE > 0.0)
            #(APERTURE);
        sampled = input_at(edge_time + APERTURE);
    end

    always @(posedge hold) begin
        holding = 1'b1;
        hold_time = $realtime;
        start = held;
        target = transfer(sampled);
    end

    // Only a fall after a hold counts; the first edge out of reset goes from unknown to low.
    always @(negedge sample) begin
        if (holding) begin
            holding = 1'b0;
            held = settle(start, target, $realtime - hold_time - LAG);
            if (NOISE > 0.0)
                held = held + NOISE * gaussian();
        end
    end

endmodule
