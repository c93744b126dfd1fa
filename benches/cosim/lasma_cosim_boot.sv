// Co-simulation preset loader
`timescale 1ps/1fs

module lasma_cosim_boot #(
    parameter NAME   = "lasma_logic_cosim",
    parameter SETTLE = 0
) (
    input  logic        ref_clk,
    input  logic [2:0]  state,
    output logic        logic_clock,
    output logic        rst_n,
    output logic        reg_write,
    output logic [4:0]  reg_address,
    output logic [15:0] reg_write_data,
    output logic        loaded,
    output logic        booted,
    output logic        failed
);

    localparam real        BOOT_STEP_PS     = 0.01;
    localparam int         BOOT_PULSES      = 64;
    localparam int         KEYS             = 10;
    localparam logic [2:0] STATE_TRACK      = 3'd4;
    localparam logic [4:0] ADDRESS_CONTROL  = 5'd0;
    localparam logic [4:0] ADDRESS_DIVIDER  = 5'd1;
    localparam logic [4:0] ADDRESS_COARSE   = 5'd2;
    localparam logic [4:0] ADDRESS_MIDDLE   = 5'd3;
    localparam logic [4:0] ADDRESS_FINE     = 5'd4;
    localparam logic [4:0] ADDRESS_FRACTION = 5'd5;
    localparam logic [4:0] ADDRESS_KP       = 5'd6;
    localparam logic [4:0] ADDRESS_KI       = 5'd7;
    localparam logic [4:0] ADDRESS_KP_SMALL = 5'd8;
    localparam logic [4:0] ADDRESS_KI_SMALL = 5'd9;
    localparam logic [4:0] ADDRESS_STATUS   = 5'd10;
    localparam real        SCALE            = 4096.0;

    // presets, read by the parent after loaded rises
    integer coarse;
    integer middle;
    integer fine;
    integer n;
    real    fraction;
    real    kp;
    real    ki;
    real    kp_small;
    real    ki_small;
    real    fb_start_ps;

    logic boot_clock;
    logic use_ref;
    real  values [KEYS];

    assign logic_clock = use_ref ? ref_clk : boot_clock;

    // report a fault
    task automatic fault(input string message);
        failed = 1'b1;
        $display("LASMA_COSIM_ERROR: %0s: %0s", NAME, message);
    endtask

    // name keys
    function automatic string key_name(input integer index);
        case (index)
            0: return "coarse";
            1: return "middle";
            2: return "fine";
            3: return "fraction";
            4: return "n";
            5: return "kp";
            6: return "ki";
            7: return "kp_small";
            8: return "ki_small";
            default: return "fb_start_ps";
        endcase
    endfunction

    // bound keys
    function automatic real key_low(input integer index);
        return (index == 4) ? 8.0 : 0.0;
    endfunction

    function automatic real key_high(input integer index);
        case (index)
            0, 1, 2: return 63.0;
            3:       return 4095.0 / SCALE;
            4:       return 15.0;
            5, 6, 7, 8: return 65535.0 / SCALE;
            default: return 1.0e9;
        endcase
    endfunction

    // read lasma_preset.txt
    // Every key must appear exactly once; fb_start_ps only for the settling
    // run, and it is accepted and unused by the logic alone.
    task automatic read_presets;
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

        seen = '0;
        file = $fopen("lasma_preset.txt", "r");
        if (file == 0) begin
            fault("cannot open lasma_preset.txt in the working folder");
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
                fault($sformatf("lasma_preset.txt line %0d: expected 'key value'", line_number));
                continue;
            end

            // find key
            index = -1;
            for (int k = 0; k < KEYS; k++)
                if (key == key_name(k)) index = k;
            if (index < 0) begin
                fault($sformatf("lasma_preset.txt line %0d: unknown key '%0s'", line_number, key));
                continue;
            end
            if (seen[index]) begin
                fault($sformatf("lasma_preset.txt line %0d: %0s given twice", line_number, key));
                continue;
            end
            seen[index] = 1'b1;

            // check value
            rest = "";
            if ($sscanf(text, "%f%s", value, rest) != 1) begin
                fault($sformatf("lasma_preset.txt line %0d: %0s value '%0s' is not a number", line_number, key, text));
                continue;
            end
            if (value < key_low(index) || value > key_high(index)) begin
                fault($sformatf("lasma_preset.txt line %0d: %0s = %0s is outside %0g to %0g",
                                line_number, key, text, key_low(index), key_high(index)));
                continue;
            end
            if ((index <= 2 || index == 4) && value != $floor(value)) begin
                fault($sformatf("lasma_preset.txt line %0d: %0s = %0s is not a whole number", line_number, key, text));
                continue;
            end
            values[index] = value;
        end
        $fclose(file);

        // require keys
        for (int k = 0; k < KEYS; k++)
            if (!seen[k] && (k < KEYS - 1 || SETTLE != 0))
                fault($sformatf("lasma_preset.txt has no %0s", key_name(k)));

        coarse      = $rtoi(values[0]);
        middle      = $rtoi(values[1]);
        fine        = $rtoi(values[2]);
        fraction    = values[3];
        n           = $rtoi(values[4]);
        kp          = values[5];
        ki          = values[6];
        kp_small    = values[7];
        ki_small    = values[8];
        fb_start_ps = values[9];
    endtask

    // write one register
    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        #(BOOT_STEP_PS) boot_clock = 1'b1;
        #(BOOT_STEP_PS) boot_clock = 1'b0;
        reg_write      = 1'b0;
    endtask

    // boot the logic
    // The boot clock runs in femtoseconds at time zero, before a reference
    // edge can arrive. It stops high on the edge that enters TRACK and hands
    // over on a rising reference edge, so the logic sees no extra edge and
    // its first sample is the one taken on the first falling reference edge.
    // Reset falls one boot step after time zero, because a flop whose process
    // starts after a fall at time zero never sees it and stays unknown.
    initial begin
        integer pulses;

        rst_n          = 1'b1;
        boot_clock     = 1'b0;
        use_ref        = 1'b0;
        reg_write      = 1'b0;
        reg_address    = ADDRESS_STATUS;
        reg_write_data = 16'd0;
        loaded         = 1'b0;
        booted         = 1'b0;
        failed         = 1'b0;
        for (int k = 0; k < KEYS; k++)
            values[k] = 0.0;

        read_presets;
        #(BOOT_STEP_PS) rst_n = 1'b0;
        if (!failed) begin
            loaded = 1'b1;
            #(BOOT_STEP_PS) rst_n = 1'b1;

            // load registers
            write_register(ADDRESS_CONTROL, {9'd0, STATE_TRACK, 4'd0});
            write_register(ADDRESS_DIVIDER, 16'(n - 8));
            write_register(ADDRESS_COARSE, 16'(coarse));
            write_register(ADDRESS_MIDDLE, 16'(middle));
            write_register(ADDRESS_FINE, 16'(fine));
            write_register(ADDRESS_FRACTION, 16'($rtoi(fraction * SCALE + 0.5)));
            write_register(ADDRESS_KP, 16'($rtoi(kp * SCALE + 0.5)));
            write_register(ADDRESS_KI, 16'($rtoi(ki * SCALE + 0.5)));
            write_register(ADDRESS_KP_SMALL, 16'($rtoi(kp_small * SCALE + 0.5)));
            write_register(ADDRESS_KI_SMALL, 16'($rtoi(ki_small * SCALE + 0.5)));
            write_register(ADDRESS_CONTROL, {9'd0, STATE_TRACK, 4'd1});
            reg_address = ADDRESS_STATUS;

            // run RESET to TRACK
            pulses = 0;
            while (pulses < BOOT_PULSES) begin
                #(BOOT_STEP_PS) boot_clock = 1'b1;
                #(BOOT_STEP_PS);
                if (state == STATE_TRACK) break;
                boot_clock = 1'b0;
                pulses = pulses + 1;
            end
            if (state != STATE_TRACK) begin
                fault($sformatf("logic did not reach TRACK in %0d boot cycles", BOOT_PULSES));
            end else begin
                booted = 1'b1;
                $display("LASMA_COSIM_READY: %0s coarse %0d middle %0d fine %0d fraction %0.6f n %0d kp %0.6f ki %0.6f kp_small %0.6f ki_small %0.6f",
                         NAME, coarse, middle, fine, fraction, n, kp, ki, kp_small, ki_small);
                @(posedge ref_clk);
                use_ref = 1'b1;
            end
        end
    end

endmodule
