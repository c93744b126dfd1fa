// Loop sequencer

module lasma_sequencer #(
    parameter int RESET_CYCLES = 16
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       restart,
    input  logic [2:0] start_state,
    output logic [2:0] state,
    output logic       initialise,
    output logic       tracking
);

    localparam logic [2:0] STATE_RESET = 3'd0;
    localparam logic [2:0] STATE_TRACK = 3'd4;

    logic [4:0] reset_count;

    // step state
    // A start state that this build lacks (COARSE, MIDDLE, NORM) keeps the
    // loop waiting in RESET, as after a failed calibration.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state       <= STATE_RESET;
            reset_count <= 5'd0;
        end else if (!enable || restart) begin
            state       <= STATE_RESET;
            reset_count <= 5'd0;
        end else begin
            case (state)
                STATE_RESET: begin
                    if (reset_count != 5'(RESET_CYCLES - 1))
                        reset_count <= reset_count + 5'd1;
                    else if (start_state == STATE_TRACK)
                        state <= STATE_TRACK;
                end
                STATE_TRACK: ;
                default: state <= STATE_RESET;
            endcase
        end
    end

    // decode actions
    assign initialise = (state == STATE_RESET);
    assign tracking   = (state == STATE_TRACK);

endmodule
