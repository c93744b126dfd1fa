// Settling loop for ngspice co-simulation
`timescale 1ps/1fs

module lasma_settle_cosim (
    input  logic [8:0] sense,
    output bit   [1:0] drive
);

    logic       ref_clk;
    logic [7:0] q;
    logic       fb_clk;
    logic       fb_at_pin = 1'b0;
    logic       lock;
    logic       failed;
    logic       fit_loaded;
    logic       fit_failed;
    logic [5:0] coarse;
    logic [5:0] middle;
    logic [5:0] fine;
    logic [2:0] div_s;

    // split the bridge vectors
    // Verilator's vlnggen reorders ports, so the model has one input and one
    // output vector. Their bits run MSB first in the order of the bridges.
    // The output is 2-state, so the logic's unknown outputs before the presets
    // load (one boot step) never reach a pin. In a 4-state vector, a bit that
    // changes at time zero would carry them out with it.
    assign {ref_clk, q} = sense;
    assign drive = {fb_clk, lock};

    // run the logic and load law
    lasma_cosim_core #(.NAME("lasma_settle_cosim"), .SETTLE(1)) core (
        .ref_clk   (ref_clk),
        .fb_at_pin (fb_at_pin),
        .fb_clk    (fb_clk),
        .q         (q),
        .coarse    (coarse),
        .middle    (middle),
        .fine      (fine),
        .div_s     (div_s),
        .lock      (lock),
        .failed    (failed)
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
    always @(fb_clk) fb_at_pin <= #(fit.t_bridge_ps) fb_clk;

    // model DCO, divider and retiming flop
    lasma_behav_feedback feedback (
        .coarse (coarse),
        .middle (middle),
        .fine   (fine),
        .div_s  (div_s),
        .fb_clk (fb_clk)
    );

    // start the DCO
    // fb_start_ps names the first fb_clk crossing on the analog side. The
    // digital edge leaves t_bridge_ps earlier, to cover the bridge and buffer.
    initial begin
        real first_edge_ps;

        #0.001;
        if (!failed && !fit_failed) begin
            feedback.dco.f_hz          = fit.f_hz;
            feedback.dco.coarse_ref    = fit.coarse_ref;
            feedback.dco.middle_ref    = fit.middle_ref;
            feedback.dco.fine_ref      = fit.fine_ref;
            feedback.dco.hz_per_coarse = fit.hz_per_coarse;
            feedback.dco.hz_per_middle = fit.hz_per_middle;
            feedback.dco.hz_per_fine   = fit.hz_per_fine;
            feedback.dco.hz_per_fine2  = fit.hz_per_fine2;
            feedback.dco.code_delay_ps = fit.t_code_ps;
            feedback.retime.delay_ps   = fit.t_fb_offset_ps - fit.t_bridge_ps;
            first_edge_ps     = core.boot.fb_start_ps - fit.t_fb_offset_ps;
            if (first_edge_ps < 1.0) begin
                $display("LASMA_COSIM_ERROR: lasma_settle_cosim: fb_start_ps %0g leaves the first DCO edge at %0g ps, before 1 ps",
                         core.boot.fb_start_ps, first_edge_ps);
            end else begin
                feedback.dco.start(first_edge_ps);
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
            modulus = feedback.divider.modulus;
            $fdisplay(file, "%0.3f %0.3f %0d %0.1f %0d %0d %0d %0d",
                      $realtime + fit.t_bridge_ps, $realtime + fit.t_bridge_ps - fit.t_fb_offset_ps, feedback.dco.cycles,
                      fb_previous_ps < 0.0 ? 0.0 : modulus * 1.0e12 / ($realtime - fb_previous_ps),
                      feedback.dco.coarse_active, feedback.dco.middle_active, feedback.dco.fine_active, modulus);
            $fflush(file);
        end
        fb_previous_ps = $realtime;
    end

endmodule
