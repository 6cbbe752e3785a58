`timescale 1fs/1fs

module startup_tb;

    parameter real GAIN = 1.0;          // V/V
    parameter real TRACK_POLE = 27e9;   // Hz
    parameter real THIRD_ORDER = 0.0;   // 1/V^2
    parameter real STEP = 100e-15;      // s

    localparam real PI = 3.141592653589793;
    localparam real SECOND = 1e15;
    localparam real PERIOD = 50e-12;
    localparam real UNKNOWN_CLOCK = 200e-12;
    localparam real AMPLITUDE = 0.1;
    localparam real FREQUENCY = 100e6;
    localparam int FIRST_CHECKED = 20;
    localparam int PERIODS = 220;
    localparam real TOLERANCE = 0.01;

    logic clk;
    real vin = 0.0;
    real vout;
    real full_scale;
    real edge_time;
    real expected;
    int checked = 0;

    aegsampler #(
        .GAIN(GAIN),
        .TRACK_POLE(TRACK_POLE),
        .FEEDTHROUGH(0.0),
        .DROOP(0.0),
        .THIRD_ORDER(THIRD_ORDER),
        .STEP(STEP)
    ) dut (
        .clk(clk),
        .vin(vin),
        .vout(vout)
    );

    function automatic real ideal(input real x);
        return GAIN * (x + THIRD_ORDER * x**3);
    endfunction

    function automatic real input_at(input real seconds);
        return AMPLITUDE * $sin(2.0 * PI * FREQUENCY * seconds);
    endfunction

    // nan and infinity both give a non-zero difference with themselves
    function automatic logic unknown(input real value);
        return (value - value) != 0.0;
    endfunction

    task automatic check_known(input string when);
        if (unknown(vout)) begin
            $display("FAIL: output %f is not finite %s at %0.3f ps", vout, when, $realtime / 1e3);
            $fatal(1, "unknown output");
        end
    endtask

    // input runs from time 0
    initial forever begin
        vin = input_at($realtime / SECOND);
        #(STEP * SECOND);
    end

    // unknown output, every step and every change
    initial forever begin
        check_known("at a step");
        #(STEP * SECOND);
    end

    always @(vout) check_known("after a change");

    // x, then z, then a 20 GHz clock in track
    initial begin
        clk = 1'bx;
        #(UNKNOWN_CLOCK * SECOND / 2.0);
        clk = 1'bz;
        #(UNKNOWN_CLOCK * SECOND / 2.0 - STEP * SECOND / 2.0);

        // x and z count as track, so the output follows the input until the clock starts
        expected = ideal(input_at($realtime / SECOND));
        if (vout - expected > TOLERANCE * full_scale || expected - vout > TOLERANCE * full_scale) begin
            $display("FAIL: output %.6f V does not track the ideal %.6f V while the clock is x or z",
                     vout, expected);
            $fatal(1, "no track on an unknown clock");
        end
        #(STEP * SECOND / 2.0);
        repeat (PERIODS) begin
            clk = 1'b1;
            #(PERIOD * SECOND / 2.0);
            clk = 1'b0;
            #(PERIOD * SECOND / 2.0);
        end
        if (checked != PERIODS - FIRST_CHECKED) begin
            $display("FAIL: %0d held values checked, expected %0d", checked,
                     PERIODS - FIRST_CHECKED);
            $fatal(1, "held values missing");
        end
        $display("PASS: output known from time 0, tracking on an x or z clock, %0d held values within %0.1f %% of full scale",
                 checked, 100.0 * TOLERANCE);
        $finish;
    end

    // every held value from the 21st falling edge on, read in the middle of its hold, must be
    // within 1 % of full scale of the ideal output at the edge. Full scale is the ideal output
    // at the input's peak. The 100 MHz sine lags by 0.4 % of full scale at a 27 GHz pole.
    initial begin
        full_scale = ideal(AMPLITUDE);
        if (full_scale < 0.0)
            full_scale = -full_scale;
        #(UNKNOWN_CLOCK * SECOND + FIRST_CHECKED * PERIOD * SECOND);
        repeat (PERIODS - FIRST_CHECKED) begin
            #(PERIOD * SECOND / 2.0);
            edge_time = $realtime / SECOND;
            expected = ideal(input_at(edge_time));
            #(PERIOD * SECOND / 4.0);
            if (vout - expected > TOLERANCE * full_scale
                    || expected - vout > TOLERANCE * full_scale) begin
                $display("FAIL: held %.6f V for an edge at %0.3f ps, ideal %.6f V, off by more than %0.1f %% of %.6f V",
                         vout, edge_time * 1e12, expected, 100.0 * TOLERANCE, full_scale);
                $fatal(1, "held value off");
            end
            checked = checked + 1;
            #(PERIOD * SECOND / 4.0);
        end
    end

endmodule
