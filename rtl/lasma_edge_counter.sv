// Feedback edge counter

module lasma_edge_counter (
    input  logic       clk_ref,
    input  logic       clk_fb,
    input  logic       rst_n,
    output logic [3:0] edges
);

    logic [3:0] count_fb;
    logic [3:0] gray_fb;
    logic [3:0] gray_meta;
    logic [3:0] gray_sync;
    logic [3:0] binary_sync;
    logic [3:0] binary_previous;

    // count feedback edges in Gray code
    // Only one bit of gray_fb changes per edge, so a sample taken while it
    // changes reads either the old or the new count, never a mixture.
    always_ff @(posedge clk_fb or negedge rst_n) begin
        if (!rst_n) begin
            count_fb <= 4'd0;
            gray_fb  <= 4'd0;
        end else begin
            count_fb <= count_fb + 4'd1;
            gray_fb  <= (count_fb + 4'd1) ^ ((count_fb + 4'd1) >> 1);
        end
    end

    // synchronise into clk_ref
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta       <= 4'd0;
            gray_sync       <= 4'd0;
            binary_previous <= 4'd0;
        end else begin
            gray_meta       <= gray_fb;
            gray_sync       <= gray_meta;
            binary_previous <= binary_sync;
        end
    end

    // convert to binary
    assign binary_sync[3] = gray_sync[3];
    assign binary_sync[2] = gray_sync[3] ^ gray_sync[2];
    assign binary_sync[1] = gray_sync[3] ^ gray_sync[2] ^ gray_sync[1];
    assign binary_sync[0] = gray_sync[3] ^ gray_sync[2] ^ gray_sync[1] ^ gray_sync[0];

    // difference of successive samples
    assign edges = binary_sync - binary_previous;

endmodule
