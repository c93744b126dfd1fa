// Behavioural retiming flop
`timescale 1ps/1fs

module lasma_behav_retime (
    input  logic d,
    output logic q
);

    // delay from the DCO edge to fb_clk, and its rms jitter, set by the parent
    real    delay_ps;
    real    jitter_ps;
    integer seed;
    real    edge_delay_ps;

    initial begin
        q         = 1'b0;
        jitter_ps = 0.0;
        seed      = 1;
    end

    // delay each edge
    // The rising edge carries a seeded Gaussian jitter, in femtoseconds to
    // keep $dist_normal's integer arithmetic fine enough.
    always @(d) begin
        edge_delay_ps = delay_ps;
        if (d && jitter_ps > 0.0)
            edge_delay_ps = delay_ps + $dist_normal(seed, 0, $rtoi(jitter_ps * 1000.0)) / 1000.0;
        q <= #(edge_delay_ps) d;
    end

endmodule
