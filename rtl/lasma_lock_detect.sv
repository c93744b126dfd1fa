// Lock detector

module lasma_lock_detect #(
    parameter int LOCK_CYCLES = 32,
    parameter int LOSS_CYCLES = 8
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              tracking,
    input  logic              in_range,
    input  logic signed [4:0] error,
    input  logic              single_edge,
    input  logic              railed,
    output logic              lock,
    output logic              lock_lost,
    output logic [5:0]        lock_count
);

    logic       previous_in_range;
    logic [3:0] saturated_count;
    logic [3:0] railed_count;
    logic       qualifies;

    // qualify sample
    // A cycle counts only when this sample and the one before are in range,
    // so a single word read across the reference's falling edge never does,
    // and when exactly one feedback edge came in the reference cycle. A
    // feedback clock at half the rate leaves each word in place for two
    // cycles and would otherwise read in range every cycle.
    assign qualifies = in_range && previous_in_range && single_edge
                       && (error >= -5'sd1) && (error <= 5'sd1);

    // count cycles
    // Lock is lost after LOSS_CYCLES saturated samples in a row, or as many
    // cycles with the fine integrator at a rail that re-centring did not cure.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            previous_in_range <= 1'b0;
            saturated_count   <= 4'd0;
            railed_count      <= 4'd0;
            lock_count        <= 6'd0;
            lock              <= 1'b0;
            lock_lost         <= 1'b0;
        end else if (!tracking) begin
            previous_in_range <= 1'b0;
            saturated_count   <= 4'd0;
            railed_count      <= 4'd0;
            lock_count        <= 6'd0;
            lock              <= 1'b0;
            lock_lost         <= 1'b0;
        end else begin
            previous_in_range <= in_range;

            if (!qualifies)
                lock_count <= 6'd0;
            else if (lock_count != 6'(LOCK_CYCLES))
                lock_count <= lock_count + 6'd1;

            if (in_range)
                saturated_count <= 4'd0;
            else if (saturated_count != 4'(LOSS_CYCLES))
                saturated_count <= saturated_count + 4'd1;

            if (!railed)
                railed_count <= 4'd0;
            else if (railed_count != 4'(LOSS_CYCLES))
                railed_count <= railed_count + 4'd1;

            if (qualifies && lock_count == 6'(LOCK_CYCLES - 1))
                lock <= 1'b1;

            lock_lost <= lock && ((!in_range && saturated_count == 4'(LOSS_CYCLES - 1))
                                  || (railed && railed_count == 4'(LOSS_CYCLES - 1)));
            if (lock_lost)
                lock <= 1'b0;
        end
    end

endmodule
