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
