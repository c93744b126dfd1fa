// Behavioural feedback path
`timescale 1ps/1fs

module lasma_behav_feedback (
    input  logic [5:0] coarse,
    input  logic [5:0] middle,
    input  logic [5:0] fine,
    input  logic [2:0] div_s,
    output logic       fb_clk
);

    logic dco_clk;
    logic divider_out;

    // run DCO, divider and retiming flop
    // The parent sets the DCO's law and the flop's delay through dco and retime.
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

endmodule
