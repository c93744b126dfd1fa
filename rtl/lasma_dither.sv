// Dither and small-signal gain refinement

module lasma_dither #(
    parameter int BLOCK_CYCLES = 4096
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic               in_range,
    input  logic signed [4:0]  error,
    output logic signed [1:0]  step,
    output logic               refined,
    output logic [15:0]        kp_small,
    output logic [15:0]        ki_small,
    output logic signed [15:0] correlation
);

    // KP_SMALL = alpha * BLOCK_CYCLES / (2 * correlation), Q4.12, alpha 0.09,
    // with the correlation averaged in Q.2.
    localparam logic [21:0] GAIN_NUMERATOR = 22'd3019899;
    localparam logic [15:0] KP_SMALL_MIN   = 16'd205;
    localparam logic [15:0] KP_SMALL_MAX   = 16'd16384;
    localparam int          COUNT_BITS     = $clog2(BLOCK_CYCLES);

    logic [15:0]            lfsr;
    logic                   dither_bit;
    logic [1:0]             history;
    logic signed [13:0]     block_sum;
    logic [COUNT_BITS-1:0]  block_cycle;
    logic signed [15:0]     average;
    logic                   averaged;
    logic                   divide_start;
    logic [21:0]            quotient;
    logic                   divide_done;
    logic signed [15:0]     average_next;
    logic signed [15:0]     block_scaled;
    logic [15:0]            clamped;
    logic                   divide_busy;

    // run the sequence
    // x^16 + x^14 + x^13 + x^11 + 1, maximal length.
    assign dither_bit = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];

    // dither the phase
    // The fine code takes the difference of successive bits, so the phase
    // itself moves by one code's worth of drift and returns.
    assign step = $signed({1'b0, dither_bit}) - $signed({1'b0, history[0]});

    // average blocks of correlation
    assign block_scaled = 16'(block_sum) <<< 2;
    assign average_next = averaged ? average + ((block_scaled - average) >>> 2) : block_scaled;

    assign divide_start = active && (block_cycle == '1) && !divide_busy;

    lasma_divider #(.WIDTH(22)) divider (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (GAIN_NUMERATOR),
        .divisor  ((average_next > 16'sd0) ? {6'd0, average_next} : 22'd0),
        .quotient (quotient),
        .busy     (divide_busy),
        .done     (divide_done)
    );

    assign clamped = (quotient > 22'(KP_SMALL_MAX)) ? KP_SMALL_MAX
                   : (quotient < 22'(KP_SMALL_MIN)) ? KP_SMALL_MIN : quotient[15:0];

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lfsr        <= 16'hACE1;
            history     <= 2'd0;
            block_sum   <= 14'sd0;
            block_cycle <= '0;
            average     <= 16'sd0;
            averaged    <= 1'b0;
            refined     <= 1'b0;
            kp_small    <= 16'd0;
            ki_small    <= 16'd0;
            correlation <= 16'sd0;
        end else begin
            if (start) begin
                history     <= 2'd0;
                block_sum   <= 14'sd0;
                block_cycle <= '0;
                average     <= 16'sd0;
                averaged    <= 1'b0;
                refined     <= 1'b0;
            end else if (active) begin
                lfsr        <= {lfsr[14:0], dither_bit};
                history     <= {history[0], dither_bit};
                block_cycle <= block_cycle + 1'b1;

                // correlate the sign with the bit two cycles back
                // A code set at edge k moves the feedback edge that the word
                // used at edge k+2 measures.
                if (block_cycle == '1)
                    block_sum <= 14'sd0;
                else if (in_range && error >= -5'sd1 && error <= 5'sd1)
                    block_sum <= ((error > 0) == history[1]) ? block_sum + 14'sd1 : block_sum - 14'sd1;

                if (block_cycle == '1) begin
                    average     <= average_next;
                    averaged    <= 1'b1;
                    correlation <= average_next;
                end
            end

            // clamp the refined gain
            if (divide_done && !start) begin
                refined  <= 1'b1;
                kp_small <= clamped;
                ki_small <= clamped >> 6;
            end
        end
    end

endmodule
