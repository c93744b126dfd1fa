// Behavioural retiming flop
`timescale 1ps/1fs

module lasma_behav_retime (
    input  logic d,
    output logic q
);

    // delay from the DCO edge to fb_clk, set by the parent
    real delay_ps;

    initial q = 1'b0;

    // delay each edge
    always @(d) q <= #(delay_ps) d;

endmodule
