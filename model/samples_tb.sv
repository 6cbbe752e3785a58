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

    task automatic refuse(input string message);
        $display("FAIL: %s", message);
        $fatal(1, "%s", message);
    endtask

    `include "plusargs.svh"

    // run settings
    initial begin
        read_whole("samples", 1, samples);
        read_whole("cycles", 1, cycles);
        read_real("amplitude", amplitude);
        read_whole("settle", 0, settle);
        if (!$value$plusargs("out=%s", path))
            refuse("+out=PATH is required");
        file = $fopen(path, "w");
        if (file == 0)
            refuse({"cannot open ", path});
        frequency = 1.0 * cycles / samples / PERIOD;
    end

    // clock, track first
    initial begin
        clk = 1'b1;
        forever #(PERIOD * SECOND / 2.0) clk = ~clk;
    end

    // both blocks below wait with #0 so that the run settings are read before their first use
    initial begin
        #0;
        forever begin
            vin = amplitude * $sin(2.0 * PI * frequency * $realtime / SECOND);
            #(STEP * SECOND);
        end
    end

    // $fstrobe reads vout once every update of the instant is done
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
