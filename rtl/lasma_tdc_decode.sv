// TDC word decode

module lasma_tdc_decode (
    input  logic [7:0]        q,
    output logic              in_range,
    output logic              early,
    output logic              late,
    output logic signed [4:0] error
);

    logic [2:0]        ones;
    logic signed [4:0] boundary_error;

    // count ones
    // In range q7 is low, so the seven lower taps hold every one.
    assign ones = 3'(q[0]) + 3'(q[1]) + 3'(q[2]) + 3'(q[3]) + 3'(q[4]) + 3'(q[5]) + 3'(q[6]);

    // decode by orientation
    // The end taps give the slope, so a word carrying the reference's falling
    // edge (q0 = 0 with ones further on) reads early, never in range.
    assign early    = ~q[0];
    assign late     = q[0] & q[7];
    assign in_range = q[0] & ~q[7];

    // The error is odd, so no word reads zero and the only rest point of an
    // integrating loop is the boundary between ones = 4 and ones = 5.
    assign boundary_error = $signed({1'b0, ones, 1'b0}) - 5'sd9;

    always_comb begin
        if (in_range)
            error = boundary_error;
        else if (late)
            error = 5'sd9;
        else
            error = -5'sd9;
    end

endmodule
