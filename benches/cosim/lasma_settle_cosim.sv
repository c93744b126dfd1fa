// Settling loop for ngspice co-simulation
`timescale 1ps/1fs

module lasma_settle_cosim (
    input  logic       ref_clk,
    input  logic [7:0] q,
    output logic       fb_clk,
    output logic       lock
);

    logic        logic_clock;
    logic        rst_n;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic        loaded;
    logic        booted;
    logic        failed;
    logic        fit_loaded;
    logic        fit_failed;
    logic [5:0]  logic_coarse;
    logic [5:0]  logic_middle;
    logic [5:0]  logic_fine;
    logic [2:0]  logic_div_s;
    logic        logic_lock;
    logic        cal_fail;
    logic        ref_lost;
    logic [2:0]  state;
    logic [5:0]  coarse;
    logic [5:0]  middle;
    logic [5:0]  fine;
    logic [2:0]  div_s;
    logic        dco_clk;
    logic        divider_out;

    // load presets and law
    lasma_cosim_boot #(.NAME("lasma_settle_cosim"), .SETTLE(1)) boot (
        .ref_clk        (ref_clk),
        .state          (state),
        .logic_clock    (logic_clock),
        .rst_n          (rst_n),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .loaded         (loaded),
        .booted         (booted),
        .failed         (failed)
    );

    lasma_cosim_fit fit (
        .loaded (fit_loaded),
        .failed (fit_failed)
    );

    // feedback edge at the TDC's pin
    // fb_clk leaves the model t_bridge_ps before the analog crossing that the
    // TDC's stop sees (see "start the DCO" below). On silicon the logic's
    // clk_fb is that same net, so the logic takes the edge at the pin's time;
    // without the delay, the logic's two clocks met within a picosecond at
    // the lock point, where on silicon they stand the lock offset apart.
    logic fb_at_pin = 1'b0;
    always @(fb_clk) fb_at_pin <= #(fit.t_bridge_ps) fb_clk;

    // run the logic
    lasma_logic logic_core (
        .clk_ref        (logic_clock),
        .clk_fb         (fb_at_pin),
        .rst_n          (rst_n),
        .tdc_q          (q),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .coarse         (logic_coarse),
        .middle         (logic_middle),
        .fine           (logic_fine),
        .div_s          (logic_div_s),
        .lock           (logic_lock),
        .cal_fail       (cal_fail),
        .ref_lost       (ref_lost),
        .state          (state)
    );

    // drive presets until booted
    always_comb begin
        if (loaded && !booted) begin
            coarse = 6'(boot.coarse);
            middle = 6'(boot.middle);
            fine   = 6'(boot.fine);
            div_s  = 3'(boot.n - 8);
            lock   = 1'b0;
        end else begin
            coarse = logic_coarse;
            middle = logic_middle;
            fine   = logic_fine;
            div_s  = logic_div_s;
            lock   = logic_lock;
        end
    end

    // model DCO, divider and retiming flop
    lasma_behav_dco dco (
        .coarse (coarse),
        .middle (middle),
        .fine   (fine),
        .clk    (dco_clk)
    );

    lasma_behav_div divider (
        .clk (dco_clk),
        .s   (div_s),
        .out (divider_out)
    );

    lasma_behav_retime retime (
        .d (divider_out),
        .q (fb_clk)
    );

    // start the DCO
    // fb_start_ps names the first fb_clk crossing on the analog side. The
    // digital edge leaves t_bridge_ps earlier, to cover the bridge and buffer.
    initial begin
        real first_edge_ps;

        #0.001;
        if (!failed && !fit_failed) begin
            dco.f_hz          = fit.f_hz;
            dco.coarse_ref    = fit.coarse_ref;
            dco.middle_ref    = fit.middle_ref;
            dco.fine_ref      = fit.fine_ref;
            dco.hz_per_coarse = fit.hz_per_coarse;
            dco.hz_per_middle = fit.hz_per_middle;
            dco.hz_per_fine   = fit.hz_per_fine;
            dco.hz_per_fine2  = fit.hz_per_fine2;
            dco.code_delay_ps = fit.t_code_ps;
            retime.delay_ps   = fit.t_fb_offset_ps - fit.t_bridge_ps;
            first_edge_ps     = boot.fb_start_ps - fit.t_fb_offset_ps;
            if (first_edge_ps < 1.0) begin
                $display("LASMA_COSIM_ERROR: lasma_settle_cosim: fb_start_ps %0g leaves the first DCO edge at %0g ps, before 1 ps",
                         boot.fb_start_ps, first_edge_ps);
            end else begin
                dco.start(first_edge_ps);
                $display("LASMA_COSIM_READY: lasma_settle_cosim DCO %0.6g Hz at codes %0g %0g %0g, first DCO edge %0.3f ps, fb offset %0.3f ps",
                         fit.f_hz, fit.coarse_ref, fit.middle_ref, fit.fine_ref, first_edge_ps, fit.t_fb_offset_ps);
            end
        end
    end

    // log feedback edges
    integer file;
    real    fb_previous_ps;
    integer modulus;

    initial begin
        fb_previous_ps = -1.0;
        file = $fopen("lasma_settle_log.txt", "w");
        if (file == 0)
            $display("LASMA_COSIM_ERROR: lasma_settle_cosim: cannot write lasma_settle_log.txt");
        else
            $fdisplay(file, "# fb_ps dco_edge_ps dco_cycles mean_f_hz coarse middle fine n");
    end

    always @(posedge fb_clk) begin
        if (file != 0) begin
            modulus = divider.modulus;
            $fdisplay(file, "%0.3f %0.3f %0d %0.1f %0d %0d %0d %0d",
                      $realtime + fit.t_bridge_ps, $realtime + fit.t_bridge_ps - fit.t_fb_offset_ps, dco.cycles,
                      fb_previous_ps < 0.0 ? 0.0 : modulus * 1.0e12 / ($realtime - fb_previous_ps),
                      dco.coarse_active, dco.middle_active, dco.fine_active, modulus);
            $fflush(file);
        end
        fb_previous_ps = $realtime;
    end

    // log cycles
    lasma_cosim_log #(.FILE("lasma_logic_log.txt")) cycle_log (
        .ref_clk (logic_clock),
        .fb_clk  (fb_clk),
        .booted  (booted),
        .status  (reg_read_data),
        .coarse  (coarse),
        .middle  (middle),
        .fine    (fine),
        .div_s   (div_s),
        .lock    (lock)
    );

endmodule
