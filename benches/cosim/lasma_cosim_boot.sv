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
    integer dither;

    logic boot_clock;
    logic use_ref;

    assign logic_clock = use_ref ? ref_clk : boot_clock;

    // read lasma_preset.txt
    // fb_start_ps is needed by the settling run only, and the logic alone
    // accepts and ignores it.
    lasma_cosim_keys #(.NAME(NAME), .FILE("lasma_preset.txt")) keys ();

    assign failed = keys.failed;

    task automatic read_presets;
        keys.add("coarse",      0.0, 63.0,            1'b1, 1'b1);
        keys.add("middle",      0.0, 63.0,            1'b1, 1'b1);
        keys.add("fine",        0.0, 63.0,            1'b1, 1'b1);
        keys.add("fraction",    0.0, 4095.0 / SCALE,  1'b0, 1'b1);
        keys.add("n",           8.0, 15.0,            1'b1, 1'b1);
        keys.add("kp",          0.0, 65535.0 / SCALE, 1'b0, 1'b1);
        keys.add("ki",          0.0, 65535.0 / SCALE, 1'b0, 1'b1);
        keys.add("kp_small",    0.0, 65535.0 / SCALE, 1'b0, 1'b1);
        keys.add("ki_small",    0.0, 65535.0 / SCALE, 1'b0, 1'b1);
        keys.add("fb_start_ps", 0.0, 1.0e9,           1'b0, SETTLE != 0);
        keys.add("dither",      0.0, 1.0,             1'b1, 1'b1);
        keys.read;

        coarse      = $rtoi(keys.value("coarse"));
        middle      = $rtoi(keys.value("middle"));
        fine        = $rtoi(keys.value("fine"));
        fraction    = keys.value("fraction");
        n           = $rtoi(keys.value("n"));
        kp          = keys.value("kp");
        ki          = keys.value("ki");
        kp_small    = keys.value("kp_small");
        ki_small    = keys.value("ki_small");
        fb_start_ps = keys.value("fb_start_ps");
        dither      = $rtoi(keys.value("dither"));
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

        read_presets;
        #(BOOT_STEP_PS) rst_n = 1'b0;
        if (!keys.failed) begin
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
            write_register(ADDRESS_CONTROL, {7'd0, 1'(dither), 1'b0, STATE_TRACK, 4'd1});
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
                keys.fault($sformatf("logic did not reach TRACK in %0d boot cycles", BOOT_PULSES));
            end else begin
                booted = 1'b1;
                $display("LASMA_COSIM_READY: %0s coarse %0d middle %0d fine %0d fraction %0.6f n %0d kp %0.6f ki %0.6f kp_small %0.6f ki_small %0.6f dither %0d",
                         NAME, coarse, middle, fine, fraction, n, kp, ki, kp_small, ki_small, dither);
                @(posedge ref_clk);
                use_ref = 1'b1;
            end
        end
    end

endmodule
