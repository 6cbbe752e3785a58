// included in a bench module that declares samples, cycles, settle, amplitude, frequency,
// path, file and vin, with the localparams PI, SECOND, PERIOD and the parameter STEP

task automatic refuse(input string message);
    $display("FAIL: %s", message);
    $fatal(1, "%s", message);
endtask

// plusargs are read as text, because $value$plusargs turns a malformed number into 0 or x
// with no more than a warning
task automatic read_whole(input string name, input int least, output int value);
    string text;
    string rest;
    if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%d%s", value, rest) != 1
            || value < least)
        refuse($sformatf("+%s=N with N a whole number of at least %0d is required", name, least));
endtask

task automatic read_real(input string name, output real value);
    string text;
    string rest;
    if (!$value$plusargs({name, "=%s"}, text) || $sscanf(text, "%f%s", value, rest) != 1
            || value - value != 0.0)
        refuse({"+", name, "=X with X a finite number is required"});
endtask

// the record's length, input and output file
task automatic read_record_settings();
    read_whole("samples", 1, samples);
    read_whole("cycles", 1, cycles);
    read_whole("settle", 0, settle);
    read_real("amplitude", amplitude);
    if (!$value$plusargs("out=%s", path))
        refuse("+out=PATH is required");
    file = $fopen(path, "w");
    if (file == 0)
        refuse({"cannot open ", path});
    frequency = 1.0 * cycles / samples / PERIOD;
endtask

// input sine; it waits with #0 so that the run settings are read before its first use
initial begin
    #0;
    forever begin
        vin = amplitude * $sin(2.0 * PI * frequency * $realtime / SECOND);
        #(STEP * SECOND);
    end
end
