`timescale 1fs/1fs

module pair_tb;

    parameter real GAIN = 1.0;          // V/V
    parameter real TRACK_POLE = 27e9;   // Hz
    parameter real FEEDTHROUGH = 0.0;   // V/V
    parameter real DROOP = 0.0;         // V/s
    parameter real THIRD_ORDER = 0.0;   // 1/V^2
    parameter real STEP = 100e-15;      // s

    localparam real PI = 3.141592653589793;
    localparam real SECOND = 1e15;
    localparam real PERIOD = 50e-12;

    int samples;
    int cycles;
    int settle;
    real amplitude;
    real skew;
    real gain_ratio;
    real frequency;
    string path;
    int file;

    logic clk_a;
    logic clk_b;
    real vin = 0.0;
    real vout_a;
    real vout_b;
    real scaled_b;

    assign scaled_b = gain_ratio * vout_b;

    aegsampler #(
        .GAIN(GAIN),
        .TRACK_POLE(TRACK_POLE),
        .FEEDTHROUGH(FEEDTHROUGH),
        .DROOP(DROOP),
        .THIRD_ORDER(THIRD_ORDER),
        .STEP(STEP)
    ) channel_a (
        .clk(clk_a),
        .vin(vin),
        .vout(vout_a)
    );

    aegsampler #(
        .GAIN(GAIN),
        .TRACK_POLE(TRACK_POLE),
        .FEEDTHROUGH(FEEDTHROUGH),
        .DROOP(DROOP),
        .THIRD_ORDER(THIRD_ORDER),
        .STEP(STEP)
    ) channel_b (
        .clk(clk_b),
        .vin(vin),
        .vout(vout_b)
    );

    `include "bench_settings.svh"

    // run settings
    initial begin
        read_record_settings();
        read_real("skew", skew);
        read_real("gain_ratio", gain_ratio);
        if (!(skew > -PERIOD / 4.0 && skew < PERIOD / 4.0))
            refuse($sformatf("+skew=%g s is not within a quarter period of zero", skew));
        if (!(gain_ratio > 0.0))
            refuse($sformatf("+gain_ratio=%g is not positive", gain_ratio));
    end

    // channel a's clock, track first
    initial begin
        clk_a = 1'b1;
        forever #(PERIOD * SECOND / 2.0) clk_a = ~clk_a;
    end

    // channel b's clock is channel a's inverted and then delayed by the skew, so b holds first
    // and falls half a period plus the skew after a
    initial begin
        clk_b = 1'b0;
        #0;
        #((PERIOD / 2.0 + skew) * SECOND);
        forever begin
            clk_b = 1'b1;
            #(PERIOD * SECOND / 2.0);
            clk_b = 1'b0;
            #(PERIOD * SECOND / 2.0);
        end
    end

    // each channel is read in the middle of its own nominal hold, a then b; #0 lets the run
    // settings be read first
    initial begin
        #0;
        #((settle + 0.75) * PERIOD * SECOND);
        repeat (samples) begin
            $fstrobe(file, "%.15e", vout_a);
            #(PERIOD * SECOND / 2.0);
            $fstrobe(file, "%.15e", scaled_b);
            #(PERIOD * SECOND / 2.0);
        end
        #(PERIOD * SECOND);
        $fclose(file);
        $finish;
    end

endmodule
