// Behavioural divider
`timescale 1ps/1fs

module lasma_behav_div (
    input  logic       clk,
    input  logic [2:0] s,
    output logic       out
);

    integer count;
    integer modulus;

    initial begin
        out     = 1'b0;
        count   = 0;
        modulus = 12;
    end

    // count DCO edges
    // The output rises on the edge that ends a count and stays high for
    // half of it; the modulus is read only at that edge, as the TSPC chain does.
    always @(posedge clk) begin
        if (count == 0) begin
            modulus = 8 + s;
            out = 1'b1;
        end else if (count == modulus / 2) begin
            out = 1'b0;
        end
        count = (count + 1 >= modulus) ? 0 : count + 1;
    end

endmodule
