// Loop sequencer

module lasma_sequencer #(
    parameter int RESET_CYCLES = 16,
    parameter int LOCK_LIMIT   = 512,
    parameter int ATTEMPTS     = 3
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [2:0]  start_state,
    input  logic        ref_lost,
    input  logic        coarse_done,
    input  logic        coarse_fail,
    input  logic        middle_done,
    input  logic        middle_fail,
    input  logic        norm_done,
    input  logic        norm_fail,
    input  logic        lock,
    input  logic        lock_lost,
    output logic [2:0]  state,
    output logic        cal_fail,
    output logic [1:0]  attempts,
    output logic [15:0] lock_time
);

    localparam logic [2:0] STATE_RESET  = 3'd0;
    localparam logic [2:0] STATE_COARSE = 3'd1;
    localparam logic [2:0] STATE_MIDDLE = 3'd2;
    localparam logic [2:0] STATE_NORM   = 3'd3;
    localparam logic [2:0] STATE_TRACK  = 3'd4;

    logic [4:0] reset_count;
    logic [9:0] track_count;
    logic       enable_previous;
    logic       failed;
    logic       hold;
    logic       timing;
    logic [2:0] state_next;

    // stop the attempt
    // A calibration that cannot finish, or no lock within LOCK_LIMIT cycles
    // of TRACK, counts as a failed attempt.
    assign failed = (state == STATE_COARSE && coarse_fail)
                 || (state == STATE_MIDDLE && middle_fail)
                 || (state == STATE_NORM && norm_fail)
                 || (state == STATE_TRACK && !lock && track_count == 10'(LOCK_LIMIT - 1));

    // hold in RESET
    // The loop waits while disabled, while the reference is lost, after
    // cal_fail, and for a start state that names no calibration step.
    assign hold = !enable || restart || ref_lost;

    // choose the next state
    always_comb begin
        state_next = state;
        if (hold) begin
            state_next = STATE_RESET;
        end else begin
            case (state)
                STATE_RESET: begin
                    if (reset_count == 5'(RESET_CYCLES - 1) && !cal_fail
                        && start_state >= STATE_COARSE && start_state <= STATE_TRACK)
                        state_next = start_state;
                end
                STATE_COARSE: if (coarse_done) state_next = STATE_MIDDLE;
                STATE_MIDDLE: if (middle_done) state_next = STATE_NORM;
                STATE_NORM:   if (norm_done)   state_next = STATE_TRACK;
                STATE_TRACK:  if (lock_lost)   state_next = STATE_RESET;
                default:      state_next = STATE_RESET;
            endcase
            if (failed)
                state_next = STATE_RESET;
        end
    end

    // step state and count attempts
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state           <= STATE_RESET;
            reset_count     <= 5'd0;
            track_count     <= 10'd0;
            cal_fail        <= 1'b0;
            attempts        <= 2'd0;
            enable_previous <= 1'b1;
            lock_time       <= 16'd0;
            timing          <= 1'b0;
        end else begin
            state           <= state_next;
            enable_previous <= enable;

            if (hold || state != STATE_RESET)
                reset_count <= 5'd0;
            else if (reset_count != 5'(RESET_CYCLES - 1))
                reset_count <= reset_count + 5'd1;

            if (state == STATE_TRACK && !lock)
                track_count <= track_count + 10'd1;
            else
                track_count <= 10'd0;

            // clear on a fresh start
            if (restart || (enable && !enable_previous)) begin
                cal_fail <= 1'b0;
                attempts <= 2'd0;
            end else if (failed && !hold) begin
                attempts <= attempts + 2'd1;
                if (attempts == 2'(ATTEMPTS - 1))
                    cal_fail <= 1'b1;
            end else if (lock) begin
                attempts <= 2'd0;
            end

            // time the lock from the end of RESET
            if (state == STATE_RESET && state_next != STATE_RESET) begin
                lock_time <= 16'd0;
                timing    <= 1'b1;
            end else if (timing && lock) begin
                timing <= 1'b0;
            end else if (timing && lock_time != 16'hFFFF) begin
                lock_time <= lock_time + 16'd1;
            end
        end
    end

endmodule
