// Co-simulation DCO law loader
`timescale 1ps/1fs

module lasma_cosim_fit (
    output logic loaded,
    output logic failed
);

    localparam int KEYS = 11;

    // fitted law, read by the parent after loaded rises
    real f_hz;
    real coarse_ref;
    real middle_ref;
    real fine_ref;
    real hz_per_coarse;
    real hz_per_middle;
    real hz_per_fine;
    real hz_per_fine2;
    real t_fb_offset_ps;
    real t_bridge_ps;
    real t_code_ps;

    real values [KEYS];

    // report a fault
    task automatic fault(input string message);
        failed = 1'b1;
        $display("LASMA_COSIM_ERROR: lasma_settle_cosim: %0s", message);
    endtask

    // name keys
    function automatic string key_name(input integer index);
        case (index)
            0:  return "f_hz";
            1:  return "coarse_ref";
            2:  return "middle_ref";
            3:  return "fine_ref";
            4:  return "hz_per_coarse";
            5:  return "hz_per_middle";
            6:  return "hz_per_fine";
            7:  return "hz_per_fine2";
            8:  return "t_fb_offset_ps";
            9:  return "t_bridge_ps";
            default: return "t_code_ps";
        endcase
    endfunction

    // bound keys
    // Every bank slope must be negative, since a larger code adds capacitance.
    function automatic real key_low(input integer index);
        case (index)
            0:          return 1.0e9;
            4, 5, 6:    return -1.0e9;
            7:          return -1.0e6;
            default:    return 0.0;
        endcase
    endfunction

    function automatic real key_high(input integer index);
        case (index)
            0:          return 10.0e9;
            1, 2, 3:    return 63.0;
            4, 5, 6:    return -1.0e-3;
            7:          return 1.0e6;
            8, 10:      return 2000.0;
            default:    return 200.0;
        endcase
    endfunction

    // read lasma_fit.txt
    initial begin
        integer   file;
        integer   count;
        integer   line_number;
        integer   index;
        string    line;
        string    key;
        string    text;
        string    rest;
        real      value;
        bit [KEYS-1:0] seen;

        loaded = 1'b0;
        failed = 1'b0;
        seen   = '0;
        for (int k = 0; k < KEYS; k++)
            values[k] = 0.0;

        file = $fopen("lasma_fit.txt", "r");
        if (file == 0) begin
            fault("cannot open lasma_fit.txt in the working folder");
        end else begin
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
                    fault($sformatf("lasma_fit.txt line %0d: expected 'key value'", line_number));
                    continue;
                end

                // find key
                index = -1;
                for (int k = 0; k < KEYS; k++)
                    if (key == key_name(k)) index = k;
                if (index < 0) begin
                    fault($sformatf("lasma_fit.txt line %0d: unknown key '%0s'", line_number, key));
                    continue;
                end
                if (seen[index]) begin
                    fault($sformatf("lasma_fit.txt line %0d: %0s given twice", line_number, key));
                    continue;
                end
                seen[index] = 1'b1;

                // check value
                rest = "";
                if ($sscanf(text, "%f%s", value, rest) != 1) begin
                    fault($sformatf("lasma_fit.txt line %0d: %0s value '%0s' is not a number", line_number, key, text));
                    continue;
                end
                if (value < key_low(index) || value > key_high(index)) begin
                    fault($sformatf("lasma_fit.txt line %0d: %0s = %0s is outside %0g to %0g",
                                    line_number, key, text, key_low(index), key_high(index)));
                    continue;
                end
                values[index] = value;
            end
            $fclose(file);

            // require keys
            for (int k = 0; k < KEYS; k++)
                if (!seen[k])
                    fault($sformatf("lasma_fit.txt has no %0s", key_name(k)));
        end

        f_hz           = values[0];
        coarse_ref     = values[1];
        middle_ref     = values[2];
        fine_ref       = values[3];
        hz_per_coarse  = values[4];
        hz_per_middle  = values[5];
        hz_per_fine    = values[6];
        hz_per_fine2   = values[7];
        t_fb_offset_ps = values[8];
        t_bridge_ps    = values[9];
        t_code_ps      = values[10];
        if (!failed && t_fb_offset_ps <= t_bridge_ps)
            fault($sformatf("lasma_fit.txt: t_fb_offset_ps %0g must exceed t_bridge_ps %0g", t_fb_offset_ps, t_bridge_ps));
        loaded = !failed;
    end

endmodule
