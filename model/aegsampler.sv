`timescale 1fs/1fs

module aegsampler #(
    parameter real GAIN = 1.0,          // V/V, pins to load
    parameter real TRACK_POLE = 27e9,   // Hz, the one pole of track mode
    parameter real FEEDTHROUGH = 0.0,   // V/V, per input change since the falling edge
    parameter real DROOP = 0.0,         // V/s, per second since the falling edge
    parameter real THIRD_ORDER = 0.0,   // 1/V^2, on vin ahead of the gain
    parameter real STEP = 100e-15       // s, track integration step
) (
    input logic clk,
    input real vin,
    output real vout = 0.0
);

    localparam real PI = 3.141592653589793;
    localparam real RATE = 2.0 * PI * TRACK_POLE;
    localparam real SECOND = 1e15;

    // running track step
    real step_start = 0.0;
    real step_end = 0.0;
    real vout_start = 0.0;
    real vout_track = 0.0;

    // hold
    logic holding = 1'b0;
    real edge_time = 0.0;
    real rise_time = -1.0;
    real vout_edge = 0.0;
    real vin_edge = 0.0;

    function automatic real target(input real x);
        return GAIN * (x + THIRD_ORDER * x**3);
    endfunction

    function automatic real held(input real now);
        return vout_edge + FEEDTHROUGH * (vin - vin_edge) + DROOP * (now - edge_time);
    endfunction

    // the step that ends at the present instant is recomputed from its start, so the
    // result does not depend on whether vin, clk or the step timer is seen first within one
    // instant; a vin change between steps leaves the track output alone
    task automatic track(input real now, input logic advance);
        if (now != step_end) begin
            if (!advance)
                return;
            step_start = step_end;
            vout_start = vout_track;
            step_end = now;
        end
        vout_track = vout_start
            + (target(vin) - vout_start) * (1.0 - $exp(-RATE * (step_end - step_start)));
    endtask

    // x and z on clk count as track
    task automatic evaluate(input logic tick);
        real now;
        now = $realtime / SECOND;

        if (clk === 1'b0) begin
            if (!holding) begin
                holding = 1'b1;
                edge_time = now;
            end
            if (now == edge_time) begin
                track(now, 1'b1);
                vout_edge = vout_track;
                vin_edge = vin;
            end
            vout = held(now);
        end else begin
            if (holding) begin
                holding = 1'b0;
                rise_time = now;
                step_start = now;
                step_end = now;
            end
            if (now == rise_time)
                vout_start = held(now);
            track(now, tick);
            vout = vout_track;
        end
    endtask

    always @(vin) evaluate(1'b0);
    always @(clk) evaluate(1'b0);
    always #(STEP * SECOND) evaluate(1'b1);

endmodule
