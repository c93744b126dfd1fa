// Logic for ngspice co-simulation
`timescale 1ps/1fs

module lasma_logic_cosim (
    input  logic [9:0]  sense,
    output bit   [21:0] drive
);

    logic       ref_clk;
    logic       fb_clk;
    logic [7:0] q;
    logic [5:0] coarse;
    logic [5:0] middle;
    logic [5:0] fine;
    logic [2:0] div_s;
    logic       lock;

    // split the bridge vectors
    // Verilator's vlnggen reorders ports, so the model has one input and one
    // output vector. Their bits run MSB first in the order of the bridges.
    // The output is 2-state, so the logic's unknown outputs before the presets
    // load (one boot step) never reach a pin. In a 4-state vector, a bit that
    // changes at time zero would carry them out with it.
    assign {ref_clk, fb_clk, q} = sense;
    assign drive = {coarse, middle, fine, div_s, lock};

    // run the logic
    lasma_cosim_core #(.NAME("lasma_logic_cosim"), .SETTLE(0)) core (
        .ref_clk   (ref_clk),
        .fb_at_pin (fb_clk),
        .fb_clk    (fb_clk),
        .q         (q),
        .coarse    (coarse),
        .middle    (middle),
        .fine      (fine),
        .div_s     (div_s),
        .lock      (lock),
        .failed    ()
    );

endmodule
