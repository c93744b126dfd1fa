// Dither and small-signal gain refinement

module lasma_dither #(
    parameter int BLOCK_CYCLES = 4096,
    parameter int BLOCKS       = 8
) (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               start,
    input  logic               active,
    input  logic signed [4:0]  error,
    input  logic [15:0]        kp_large,
    output logic signed [3:0]  step,
    output logic               refined,
    output logic [15:0]        kp_small,
    output logic [15:0]        ki_small,
    output logic signed [15:0] correlation
);

    // KP_SMALL = 0.93 alpha * BLOCK_CYCLES * codes * blocks / (2 * sum),
    // Q4.12, alpha 0.09, as 702127 * codes * blocks / sum. A code set at an
    // edge moves the next feedback edge by only 93% of its step, because the
    // count that makes that edge began about 280 ps (the feedback path and
    // the codes' own delay) before the codes changed, and the rest reaches
    // the edge after it, so the correlation two cycles back reads 93%.
    localparam logic [19:0] GAIN_NUMERATOR = 20'd702127;
    localparam logic [15:0] KP_SMALL_MIN   = 16'd205;
    localparam logic [15:0] KP_SMALL_MAX   = 16'd16384;
    // KP in Q4.12 where the dither steps to 2 to 6 codes, 2.5 KP rounded
    localparam logic [15:0] TWO_CODES      = 16'd2458;
    localparam logic [15:0] THREE_CODES    = 16'd4096;
    localparam logic [15:0] FOUR_CODES     = 16'd5734;
    localparam logic [15:0] FIVE_CODES     = 16'd7373;
    localparam logic [15:0] SIX_CODES      = 16'd9011;
    localparam int          COUNT_BITS     = $clog2(BLOCK_CYCLES);

    logic [15:0]            lfsr;
    logic                   dither_bit;
    logic [1:0]             history;
    logic [2:0]             codes;
    logic signed [13:0]     block_sum;
    logic [COUNT_BITS-1:0]  block_cycle;
    logic                   block_end;
    logic signed [13:0]     block_last;
    logic [3:0]             blocks;
    logic [3:0]             blocks_next;
    logic signed [17:0]     total;
    logic signed [17:0]     total_next;
    logic [25:0]            numerator;
    logic                   divide_start;
    logic [25:0]            quotient;
    logic                   divide_done;
    logic                   divide_busy;
    logic [15:0]            clamped;

    // run the sequence
    // x^16 + x^14 + x^13 + x^11 + 1, maximal length.
    assign dither_bit = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];

    // size the dither
    // The phase moves by the dither's codes times the fine gain G, and
    // KP = 0.09 / G, so 2.5 KP codes move it by about 0.22 error units, 0.7
    // to 1.3 ps over the corners, whose rms (half of it) stays under the
    // lowest jitter expected. That lifts the sign's correlation over four
    // blocks to about ten times its own noise at 2.5 ps of jitter, where one
    // code left it at two.
    always_comb begin
        if (kp_large >= SIX_CODES)        codes = 3'd6;
        else if (kp_large >= FIVE_CODES)  codes = 3'd5;
        else if (kp_large >= FOUR_CODES)  codes = 3'd4;
        else if (kp_large >= THREE_CODES) codes = 3'd3;
        else if (kp_large >= TWO_CODES)   codes = 3'd2;
        else                              codes = 3'd1;
    end

    // dither the phase
    // The fine code takes the difference of successive bits, so the phase
    // itself moves by the codes' worth of drift and returns.
    assign step = (dither_bit == history[0]) ? 4'sd0
                : dither_bit ? $signed({1'b0, codes}) : -$signed({1'b0, codes});

    // average whole blocks
    // The sums of the first eight blocks are added, and from then on each
    // block replaces an eighth of the total, so the estimate uses every
    // sample taken so far before it starts to forget.
    assign block_end   = active && (block_cycle == '1);
    assign blocks_next = (blocks == 4'(BLOCKS)) ? blocks : blocks + 4'd1;
    assign total_next  = (blocks == 4'(BLOCKS)) ? total - (total >>> 3) + 18'(block_sum)
                                                : total + 18'(block_sum);

    assign numerator    = 26'(GAIN_NUMERATOR) * 26'(codes) * 26'(blocks_next);
    assign divide_start = block_end && !divide_busy;

    lasma_divider #(.WIDTH(26)) divider (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (numerator),
        .divisor  ((total_next > 18'sd0) ? {9'd0, total_next[16:0]} : 26'd0),
        .quotient (quotient),
        .busy     (divide_busy),
        .done     (divide_done)
    );

    assign clamped = (quotient > 26'(KP_SMALL_MAX)) ? KP_SMALL_MAX
                   : (quotient < 26'(KP_SMALL_MIN)) ? KP_SMALL_MIN : quotient[15:0];

    assign correlation = 16'(block_last);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lfsr        <= 16'hACE1;
            history     <= 2'd0;
            block_sum   <= 14'sd0;
            block_cycle <= '0;
            block_last  <= 14'sd0;
            blocks      <= 4'd0;
            total       <= 18'sd0;
            refined     <= 1'b0;
            kp_small    <= 16'd0;
            ki_small    <= 16'd0;
        end else begin
            if (start) begin
                history     <= 2'd0;
                block_sum   <= 14'sd0;
                block_cycle <= '0;
                blocks      <= 4'd0;
                total       <= 18'sd0;
                refined     <= 1'b0;
            end else if (active) begin
                lfsr        <= {lfsr[14:0], dither_bit};
                history     <= {history[0], dither_bit};
                block_cycle <= block_cycle + 1'b1;

                // correlate the side with the bit two cycles back
                // A code set at edge k moves the feedback edge that the word
                // used at edge k+2 measures. Every sample counts by its side,
                // so the sum reads a sign detector's gain, 2 phi(0) / sigma,
                // whatever share of the samples lies beyond a tap.
                if (block_end)
                    block_sum <= 14'sd0;
                else
                    block_sum <= ((error > 0) == history[1]) ? block_sum + 14'sd1 : block_sum - 14'sd1;

                if (block_end) begin
                    block_last <= block_sum;
                    blocks     <= blocks_next;
                    total      <= total_next;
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
