// Co-simulation key file reader
`timescale 1ps/1fs

module lasma_cosim_keys #(
    parameter NAME = "lasma_logic_cosim",
    parameter FILE = "lasma_preset.txt"
) ();

    // key table, filled by the parent before read
    string names    [$];
    real   lowest   [$];
    real   highest  [$];
    bit    whole    [$];
    bit    required [$];
    real   values   [$];
    bit    failed;

    // report a fault
    function automatic void fault(input string message);
        failed = 1'b1;
        $display("LASMA_COSIM_ERROR: %0s: %0s", NAME, message);
    endfunction

    // add a key
    task automatic add(input string name, input real low, input real high, input bit whole_number, input bit needed);
        names.push_back(name);
        lowest.push_back(low);
        highest.push_back(high);
        whole.push_back(whole_number);
        required.push_back(needed);
        values.push_back(0.0);
    endtask

    // look up a value
    function automatic real value(input string name);
        foreach (names[k])
            if (names[k] == name) return values[k];
        fault($sformatf("no key named %0s", name));
        return 0.0;
    endfunction

    // read the file
    task automatic read;
        integer file;
        integer count;
        integer line_number;
        integer index;
        string  line;
        string  key;
        string  text;
        string  rest;
        real    number;
        bit     seen [];

        seen = new[names.size()];
        foreach (seen[k])
            seen[k] = 1'b0;
        file = $fopen(FILE, "r");
        if (file == 0) begin
            fault($sformatf("cannot open %0s in the working folder", FILE));
            return;
        end
        line_number = 0;
        while (!$feof(file)) begin
            if ($fgets(line, file) == 0) break;
            line_number = line_number + 1;
            key  = "";
            text = "";
            rest = "";
            count = $sscanf(line, "%s %s %s", key, text, rest);
            if (count <= 0 || key.substr(0, 0) == "#") continue;
            if (count != 2) begin
                fault($sformatf("%0s line %0d: expected 'key value'", FILE, line_number));
                continue;
            end

            // find key
            index = -1;
            foreach (names[k])
                if (key == names[k]) index = k;
            if (index < 0) begin
                fault($sformatf("%0s line %0d: unknown key '%0s'", FILE, line_number, key));
                continue;
            end
            if (seen[index]) begin
                fault($sformatf("%0s line %0d: %0s given twice", FILE, line_number, key));
                continue;
            end
            seen[index] = 1'b1;

            // check value
            rest = "";
            if ($sscanf(text, "%f%s", number, rest) != 1) begin
                fault($sformatf("%0s line %0d: %0s value '%0s' is not a number", FILE, line_number, key, text));
                continue;
            end
            if (number < lowest[index] || number > highest[index]) begin
                fault($sformatf("%0s line %0d: %0s = %0s is outside %0g to %0g",
                                FILE, line_number, key, text, lowest[index], highest[index]));
                continue;
            end
            if (whole[index] && number != $floor(number)) begin
                fault($sformatf("%0s line %0d: %0s = %0s is not a whole number", FILE, line_number, key, text));
                continue;
            end
            values[index] = number;
        end
        $fclose(file);

        // require keys
        foreach (names[k])
            if (!seen[k] && required[k])
                fault($sformatf("%0s has no %0s", FILE, names[k]));
    endtask

endmodule
