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

    logic [5:0] coarse_active;
    logic [5:0] middle_active;
    logic [5:0] fine_active;
    logic       running;
    real        next_edge_ps;
    real        period_ps;
    longint     cycles;
    integer     fault;

    initial begin
        clk       = 1'b0;
        running   = 1'b0;
        cycles    = 0;
        fault     = 0;
        period_ps = 0.0;
    end

    // compute frequency
    function automatic real frequency(input logic [5:0] c, input logic [5:0] m, input logic [5:0] f);
        real offset;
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
