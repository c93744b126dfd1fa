// Behavioural TDC
`timescale 1ps/1fs

module lasma_behav_tdc #(
    parameter real TAP_PS          = 8.0,
    parameter real CLOCK_TO_Q_PS   = 30.0
) (
    input  logic       start,
    input  logic       stop,
    output logic [7:0] q
);

    localparam int HISTORY = 8;

    // tap delay, may be changed by the parent before the first stop edge
    real tap_ps;

    real        edge_time [HISTORY];
    logic       edge_level [HISTORY];
    integer     edge_count;
    logic [7:0] word;

    initial begin
        tap_ps     = TAP_PS;
        q          = 8'd0;
        edge_count = 0;
    end

    // record start edges
    always @(start) begin
        edge_time[edge_count % HISTORY]  = $realtime;
        edge_level[edge_count % HISTORY] = start;
        edge_count = edge_count + 1;
    end

    // read start level
    function automatic logic level_at(input real moment);
        logic level;
        level = 1'b0;
        for (int k = 1; k <= HISTORY && k <= edge_count; k++) begin
            if (edge_time[(edge_count - k) % HISTORY] <= moment) begin
                level = edge_level[(edge_count - k) % HISTORY];
                break;
            end
        end
        return level;
    endfunction

    // sample taps
    // Tap i has seen the start signal as it was (i + 1) taps before stop.
    always @(posedge stop) begin
        for (int i = 0; i < 8; i++)
            word[i] = level_at($realtime - (i + 1) * tap_ps);
        q <= #(CLOCK_TO_Q_PS) word;
    end

endmodule
