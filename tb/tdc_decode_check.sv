// TDC word decode harness
`timescale 1ps/1ps

module tdc_decode_check;

    logic [7:0]        q;
    logic              in_range;
    logic              early;
    logic              late;
    logic signed [4:0] error;

    lasma_tdc_decode decode (
        .q(q), .in_range(in_range), .early(early), .late(late), .error(error)
    );

    string  words_path;
    string  out_path;
    string  line;
    string  word;
    string  rest;
    string  error_text;
    real    offset_ps;
    integer words_file;
    integer out_file;
    integer fields;
    integer line_number;
    integer points;

    // Stop on any line that is not exactly an offset and an 8-bit word
    task automatic reject(input string reason);
        $display("tdc_decode_check: %s line %0d: %s", words_path, line_number, reason);
        $fatal(1, "tdc_decode_check: garbled input");
    endtask

    // read one word, valid flag on top
    function automatic logic [8:0] parse_word(input string text);
        logic [8:0] value;
        value = 9'd0;
        value[8] = (text.len() == 8);
        for (int i = 0; i < 8 && value[8]; i++) begin
            case (text[i])
                "0": value[7 - i] = 1'b0;
                "1": value[7 - i] = 1'b1;
                "x": value[7 - i] = 1'bx;
                default: value[8] = 1'b0;
            endcase
        end
        return value;
    endfunction

    function automatic string bit_text(input logic value);
        return (value === 1'b1) ? "1" : (value === 1'b0) ? "0" : "x";
    endfunction

    initial begin
        logic [8:0] parsed;

        // open files
        if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "tdc_decode_check: needs +words=FILE and +out=FILE");
        words_file = $fopen(words_path, "r");
        if (words_file == 0)
            $fatal(1, "tdc_decode_check: cannot open %s", words_path);
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "tdc_decode_check: cannot write %s", out_path);

        // decode each line
        line_number = 0;
        points = 0;
        while ($fgets(line, words_file) > 0) begin
            line_number++;
            word = "";
            rest = "";
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            word = "";
            fields = $sscanf(line, "%f %s %s", offset_ps, word, rest);
            if (fields != 2)
                reject("expected 'offset_ps word'");
            parsed = parse_word(word);
            q = parsed[7:0];
            if (parsed[8] !== 1'b1)
                reject({"word '", word, "' is not eight of 0, 1 or x"});
            #1;
            if ($isunknown(error))
                error_text = "x";
            else
                error_text = $sformatf("%0d", error);
            $fwrite(out_file, "%0.3f %s %s %s %s\n", offset_ps, bit_text(in_range), bit_text(early),
                    bit_text(late), error_text);
            points++;
        end

        // close
        $fclose(words_file);
        $fclose(out_file);
        if (points == 0)
            $fatal(1, "tdc_decode_check: %s holds no word", words_path);
        $display("tdc_decode_check: decoded %0d words", points);
        $finish;
    end

endmodule
