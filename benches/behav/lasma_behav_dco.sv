// Behavioural DCO
`timescale 1ps/1fs

module lasma_behav_dco (
    input  logic [5:0] coarse,
    input  logic [5:0] middle,
    input  logic [5:0] fine,
    output logic       clk
);

    // fitted law, set by the parent before start
    real f_hz;
    real coarse_ref;
    real middle_ref;
    real fine_ref;
    real hz_per_coarse;
    real hz_per_middle;
    real hz_per_fine;
    real hz_per_fine2;
    real code_delay_ps;

    // capacitance law, used instead of the fitted line when capacitance_law is 1
    integer capacitance_law;
    real    cscale;
    real    k_s_per_ff;
    real    d_ff;
    real    scale;

    logic [5:0] coarse_active;
    logic [5:0] middle_active;
    logic [5:0] fine_active;
    logic       running;
    real        next_edge_ps;
    real        period_ps;
    longint     cycles;
    integer     fault;

    initial begin
        capacitance_law = 0;
        scale     = 1.0;
        clk       = 1'b0;
        running   = 1'b0;
        cycles    = 0;
        fault     = 0;
        period_ps = 0.0;
    end

    // sum the ring capacitance
    // Bank values of spice/lasma_dco_banks.inc and tools/mack/lasma_dco.cfg
    // (fF): a step behind a bridge reaches the node through the series law.
    function automatic real ring_capacitance(input logic [5:0] c, input logic [5:0] m, input logic [5:0] f);
        real c_fine;
        real c_mid;
        c_fine = cscale * (97.32 + 0.4869763503 * real'(f));
        c_mid  = cscale * (16.88 + 0.2831213216 * real'(m)) + cscale * 24.0 * c_fine / (cscale * 24.0 + c_fine);
        return cscale * (21.30 + 2.168 * real'(c)) + cscale * 52.0 * c_mid / (cscale * 52.0 + c_mid);
    endfunction

    // fit the law to a band
    // period = k (d + C), with k and d set by the band ends at all codes 0
    // and all codes 63.
    task automatic set_band(input real capacitor_scale, input real low_hz, input real high_hz);
        real c_low;
        real c_high;
        cscale          = capacitor_scale;
        c_high          = ring_capacitance(6'd0, 6'd0, 6'd0);
        c_low           = ring_capacitance(6'd63, 6'd63, 6'd63);
        k_s_per_ff      = (1.0 / low_hz - 1.0 / high_hz) / (c_low - c_high);
        d_ff            = 1.0 / high_hz / k_s_per_ff - c_high;
        capacitance_law = 1;
    endtask

    // compute frequency
    function automatic real frequency(input logic [5:0] c, input logic [5:0] m, input logic [5:0] f);
        real offset;
        if (capacitance_law != 0)
            return scale / (k_s_per_ff * (d_ff + ring_capacitance(c, m, f)));
        offset = real'(f) - fine_ref;
        return f_hz + hz_per_coarse * (real'(c) - coarse_ref)
                    + hz_per_middle * (real'(m) - middle_ref)
                    + hz_per_fine * offset + hz_per_fine2 * offset * offset;
    endfunction

    // start oscillation
    task automatic start(input real first_edge_ps);
        coarse_active = coarse;
        middle_active = middle;
        fine_active   = fine;
        next_edge_ps  = first_edge_ps;
        running       = 1'b1;
    endtask

    // delay code changes
    // The codes reach the switches through the bit buffers, so each change
    // acts code_delay_ps after the logic's clock edge (transport delay).
    always @(coarse) coarse_active <= #(code_delay_ps) coarse;
    always @(middle) middle_active <= #(code_delay_ps) middle;
    always @(fine)   fine_active   <= #(code_delay_ps) fine;

    // run edges
    // Edge times are kept as reals and only each wait is rounded, so the
    // femtosecond grid adds no drift.
    always begin
        wait (running);
        #(next_edge_ps - $realtime);
        clk = 1'b1;
        period_ps = 1.0e12 / frequency(coarse_active, middle_active, fine_active);
        if (!(period_ps > 0.0) || (^{coarse_active, middle_active, fine_active}) === 1'bx) begin
            fault   = 1;
            running = 1'b0;
            $display("lasma_behav_dco: ERROR no valid period at %0.3f ps", $realtime);
        end
        cycles = cycles + 1;
        #(period_ps / 2.0);
        clk = 1'b0;
        next_edge_ps = next_edge_ps + period_ps;
    end

endmodule
