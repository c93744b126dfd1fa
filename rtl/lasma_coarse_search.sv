// Coarse bank binary search

module lasma_coarse_search #(
    parameter int SETTLE_CYCLES = 4,
    parameter int WINDOW_CYCLES = 64,
    parameter int SHORT_COUNT   = 56
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       active,
    input  logic [3:0] edges,
    output logic [5:0] coarse_next,
    output logic       done,
    output logic       fail,
    output logic [7:0] last_count
);

    logic [5:0] coarse;
    logic [2:0] bit_index;
    logic [5:0] result;
    logic [6:0] cycle;
    logic [7:0] count;
    logic [8:0] count_sum;
    logic [6:0] counted;
    logic       counting;
    logic       early_fast;
    logic       early_slow;
    logic       deciding;
    logic       too_fast;
    logic [5:0] kept;

    // count feedback edges
    // The first cycles after a code change are skipped, since the
    // synchroniser and the divider's count in flight still carry the old code.
    assign count_sum = {1'b0, count} + {5'd0, edges};
    assign counting  = active && !done && (cycle >= 7'(SETTLE_CYCLES));
    assign counted   = cycle - 7'(SETTLE_CYCLES) + 7'd1;

    // decide a bit early
    // Over n counted cycles the count lies within one edge of n times the
    // ratio of the feedback rate to the reference rate, so a count two or more
    // away from n already has the sign that the whole window would give. The
    // last bit never decides early: its count is also judged against the short
    // limit, which only the whole window can tell.
    assign early_fast = counting && (bit_index != 3'd0) && (count_sum >= {2'b0, counted} + 9'd2);
    assign early_slow = counting && (bit_index != 3'd0) && (count_sum + 9'd2 <= {2'b0, counted});
    assign deciding   = active && !done &&
                        (cycle == 7'(SETTLE_CYCLES + WINDOW_CYCLES - 1) || early_fast || early_slow);

    // compare with the window
    // A count of 64 or more over the whole window keeps the trial bit: the DCO
    // was too fast, or the count cannot tell, so the trial's added capacitance
    // stays. An early decision that reads fast keeps it too.
    assign too_fast = early_fast || (count_sum >= 9'(WINDOW_CYCLES));
    assign kept     = too_fast ? coarse : result;

    always_comb begin
        if (start)
            coarse_next = 6'd32;
        else if (deciding && bit_index != 3'd0)
            coarse_next = kept | (6'd1 << (bit_index - 3'd1));
        else if (deciding)
            coarse_next = kept;
        else
            coarse_next = coarse;
    end

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            bit_index  <= 3'd5;
            result     <= 6'd0;
            coarse     <= 6'd32;
            cycle      <= 7'd0;
            count      <= 8'd0;
            done       <= 1'b0;
            fail       <= 1'b0;
            last_count <= 8'd0;
        end else begin
            coarse <= coarse_next;
            if (start) begin
                bit_index <= 3'd5;
                result    <= 6'd0;
                cycle     <= 7'd0;
                count     <= 8'd0;
                done      <= 1'b0;
                fail      <= 1'b0;
            end else if (deciding) begin
                last_count <= count_sum[8] ? 8'hFF : count_sum[7:0];
                result     <= kept;
                cycle      <= 7'd0;
                count      <= 8'd0;
                // refuse a band that falls short
                // Every code but 0 was measured at 64 or more on the way
                // down, so a short last count means code 0 is too slow. One
                // coarse step and half the middle span reach at most 10%, so
                // a count under 56 is out of reach; so is a feedback clock at
                // half the reference rate, which reads 32.
                if (bit_index == 3'd0) begin
                    done <= 1'b1;
                    fail <= (count_sum < 9'(SHORT_COUNT));
                end else
                    bit_index <= bit_index - 3'd1;
            end else if (active && !done) begin
                cycle <= cycle + 7'd1;
                if (cycle >= 7'(SETTLE_CYCLES))
                    count <= count_sum[8] ? 8'hFF : count_sum[7:0];
            end
        end
    end

endmodule
