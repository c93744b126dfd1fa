// Reference watchdog

module lasma_watchdog #(
    parameter int EDGES = 4
) (
    input  logic clk_ref,
    input  logic clk_fb,
    input  logic rst_n,
    input  logic in_reset,
    output logic ref_lost,
    output logic ref_lost_sync
);

    logic [3:0] count_ref;
    logic [3:0] gray_ref;
    logic [3:0] gray_meta;
    logic [3:0] gray_fb;
    logic [3:0] gray_previous;
    logic [2:0] edges_since;
    logic       lost_meta;
    logic       seen;
    logic [1:0] seen_fb;

    // count reference edges in Gray code
    // A 4-bit count cannot alias while the feedback clock runs faster than
    // a sixteenth of the reference, which covers every code of the band.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            count_ref <= 4'd0;
            gray_ref  <= 4'd0;
        end else begin
            count_ref <= count_ref + 4'd1;
            gray_ref  <= (count_ref + 4'd1) ^ ((count_ref + 4'd1) >> 1);
        end
    end

    // count feedback edges with no reference edge
    // Once set, ref_lost holds until the reference domain has seen it and
    // gone to RESET, so lock cannot come back before the loop restarts.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta     <= 4'd0;
            gray_fb       <= 4'd0;
            gray_previous <= 4'd0;
            seen_fb       <= 2'd0;
            edges_since   <= 3'd0;
            ref_lost      <= 1'b0;
        end else begin
            gray_meta     <= gray_ref;
            gray_fb       <= gray_meta;
            gray_previous <= gray_fb;
            seen_fb       <= {seen_fb[0], seen};
            if (gray_fb != gray_previous) begin
                edges_since <= 3'd0;
                if (seen_fb[1])
                    ref_lost <= 1'b0;
            end else if (edges_since != 3'(EDGES)) begin
                edges_since <= edges_since + 3'd1;
                if (edges_since == 3'(EDGES - 1))
                    ref_lost <= 1'b1;
            end
        end
    end

    // synchronise into clk_ref and acknowledge
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            lost_meta     <= 1'b0;
            ref_lost_sync <= 1'b0;
            seen          <= 1'b0;
        end else begin
            lost_meta     <= ref_lost;
            ref_lost_sync <= lost_meta;
            seen          <= ref_lost_sync && in_reset;
        end
    end

endmodule
