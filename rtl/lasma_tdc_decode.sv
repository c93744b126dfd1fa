// TDC word decode

module lasma_tdc_decode (
    input  logic [7:0]        q,
    output logic              in_range,
    output logic              early,
    output logic              late,
    output logic signed [3:0] error
);

    logic [3:0] ones;

    // count ones
    assign ones = 4'(q[0]) + 4'(q[1]) + 4'(q[2]) + 4'(q[3])
                + 4'(q[4]) + 4'(q[5]) + 4'(q[6]) + 4'(q[7]);

    // decode by orientation
    // The end taps give the slope, so a word carrying the reference's falling
    // edge (q0 = 0 with ones further on) reads early, never in range.
    assign early    = ~q[0];
    assign late     = q[0] & q[7];
    assign in_range = q[0] & ~q[7];
    assign error    = in_range ? $signed(ones) - 4'sd4 : 4'sd0;

endmodule
