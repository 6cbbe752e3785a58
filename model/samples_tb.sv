`timescale 1fs/1fs

module samples_tb;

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
    real frequency;
    string path;
    int file;

    logic clk;
    real vin = 0.0;
    real vout;

    aegsampler #(
        .GAIN(GAIN),
        .TRACK_POLE(TRACK_POLE),
        .FEEDTHROUGH(FEEDTHROUGH),
        .DROOP(DROOP),
        .THIRD_ORDER(THIRD_ORDER),
        .STEP(STEP)
    ) dut (
        .clk(clk),
        .vin(vin),
        .vout(vout)
    );

    `include "bench_settings.svh"

    // run settings
    initial read_record_settings();

    // clock, track first
    initial begin
        clk = 1'b1;
        forever #(PERIOD * SECOND / 2.0) clk = ~clk;
    end

    // $fstrobe reads vout once every update of the instant is done; #0 lets the run
    // settings be read first
    initial begin
        #0;
        #((settle + 0.75) * PERIOD * SECOND);
        repeat (samples) begin
            $fstrobe(file, "%.15e", vout);
            #(PERIOD * SECOND);
        end
        #(PERIOD * SECOND);
        $fclose(file);
        $finish;
    end

endmodule
