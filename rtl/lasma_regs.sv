// Register block

module lasma_regs (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic        enable,
    output logic        restart,
    output logic [2:0]  start_state,
    output logic        dither_enable,
    output logic [2:0]  manual_div_s,
    output logic [5:0]  manual_coarse,
    output logic [5:0]  manual_middle,
    output logic [5:0]  manual_fine,
    output logic [11:0] manual_fraction,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [15:0] kp_small,
    output logic [15:0] ki_small,
    output logic        override_large,
    output logic        override_small,

    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        lock_lost,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic [1:0]  attempts,
    input  logic        middle_retry,
    input  logic [7:0]  tdc_sample,
    input  logic        in_range,
    input  logic        early,
    input  logic        late,
    input  logic [5:0]  coarse,
    input  logic [5:0]  middle,
    input  logic [5:0]  fine,
    input  logic [5:0]  lock_count,
    input  logic [15:0] integrator,
    input  logic [15:0] kp_use,
    input  logic [15:0] ki_use,
    input  logic [15:0] kp_small_use,
    input  logic [15:0] ki_small_use,
    input  logic [13:0] ratio_up,
    input  logic [13:0] ratio_down,
    input  logic [5:0]  sweep_cycles,
    input  logic [7:0]  search_count,
    input  logic signed [15:0] correlation,
    input  logic        refined,
    input  logic [7:0]  recentres,
    input  logic [5:0]  settled_coarse,
    input  logic [5:0]  settled_middle,
    input  logic signed [4:0] drift_change,
    input  logic [1:0]  drift_shift,
    input  logic [15:0] lock_time
);

    localparam logic [4:0] ADDRESS_CONTROL      = 5'd0;
    localparam logic [4:0] ADDRESS_DIVIDER      = 5'd1;
    localparam logic [4:0] ADDRESS_COARSE       = 5'd2;
    localparam logic [4:0] ADDRESS_MIDDLE       = 5'd3;
    localparam logic [4:0] ADDRESS_FINE         = 5'd4;
    localparam logic [4:0] ADDRESS_FRACTION     = 5'd5;
    localparam logic [4:0] ADDRESS_KP           = 5'd6;
    localparam logic [4:0] ADDRESS_KI           = 5'd7;
    localparam logic [4:0] ADDRESS_KP_SMALL     = 5'd8;
    localparam logic [4:0] ADDRESS_KI_SMALL     = 5'd9;
    localparam logic [4:0] ADDRESS_STATUS       = 5'd10;
    localparam logic [4:0] ADDRESS_EVENTS       = 5'd11;
    localparam logic [4:0] ADDRESS_BANKS        = 5'd12;
    localparam logic [4:0] ADDRESS_FINE_CODE    = 5'd13;
    localparam logic [4:0] ADDRESS_INTEGRATOR   = 5'd14;
    localparam logic [4:0] ADDRESS_OVERRIDE     = 5'd15;
    localparam logic [4:0] ADDRESS_KP_USE       = 5'd16;
    localparam logic [4:0] ADDRESS_KI_USE       = 5'd17;
    localparam logic [4:0] ADDRESS_KP_SMALL_USE = 5'd18;
    localparam logic [4:0] ADDRESS_KI_SMALL_USE = 5'd19;
    localparam logic [4:0] ADDRESS_RATIO_UP     = 5'd20;
    localparam logic [4:0] ADDRESS_RATIO_DOWN   = 5'd21;
    localparam logic [4:0] ADDRESS_SWEEP        = 5'd22;
    localparam logic [4:0] ADDRESS_CORRELATION  = 5'd23;
    localparam logic [4:0] ADDRESS_SETTLED      = 5'd24;
    localparam logic [4:0] ADDRESS_DRIFT        = 5'd25;
    localparam logic [4:0] ADDRESS_LOCK_TIME    = 5'd26;
    localparam logic [4:0] ADDRESS_RECENTRES    = 5'd27;

    // Gains are unsigned Q4.12 in fine codes per error unit (half a tap).
    localparam logic [15:0] KP_DEFAULT       = 16'd3686;
    localparam logic [15:0] KI_DEFAULT       = 16'd58;
    localparam logic [15:0] KP_SMALL_DEFAULT = 16'd1843;
    localparam logic [15:0] KI_SMALL_DEFAULT = 16'd29;
    localparam logic [2:0]  STATE_COARSE     = 3'd1;

    logic       lost_seen;
    logic [7:0] lost_count;
    logic [1:0] retries;

    // write registers
    // A write of N restarts the loop through RESET, as does the restart bit.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            restart         <= 1'b0;
            start_state     <= STATE_COARSE;
            dither_enable   <= 1'b1;
            manual_div_s    <= 3'd4;
            manual_coarse   <= 6'd32;
            manual_middle   <= 6'd32;
            manual_fine     <= 6'd32;
            manual_fraction <= 12'd0;
            kp              <= KP_DEFAULT;
            ki              <= KI_DEFAULT;
            kp_small        <= KP_SMALL_DEFAULT;
            ki_small        <= KI_SMALL_DEFAULT;
            override_large  <= 1'b0;
            override_small  <= 1'b0;
            lost_seen       <= 1'b0;
            lost_count      <= 8'd0;
            retries         <= 2'd0;
        end else begin
            restart <= 1'b0;

            // count MIDDLE's retries
            if (restart)
                retries <= 2'd0;
            else if (middle_retry && retries != 2'd3)
                retries <= retries + 2'd1;

            // note losses of lock
            if (lock_lost) begin
                lost_seen  <= 1'b1;
                lost_count <= (lost_count == 8'hFF) ? lost_count : lost_count + 8'd1;
            end

            if (reg_write) begin
                case (reg_address)
                    ADDRESS_CONTROL: begin
                        enable        <= reg_write_data[0];
                        restart       <= reg_write_data[1];
                        start_state   <= reg_write_data[6:4];
                        dither_enable <= reg_write_data[8];
                    end
                    ADDRESS_DIVIDER: begin
                        manual_div_s <= reg_write_data[2:0];
                        restart      <= 1'b1;
                    end
                    ADDRESS_COARSE:   manual_coarse   <= reg_write_data[5:0];
                    ADDRESS_MIDDLE:   manual_middle   <= reg_write_data[5:0];
                    ADDRESS_FINE:     manual_fine     <= reg_write_data[5:0];
                    ADDRESS_FRACTION: manual_fraction <= reg_write_data[11:0];
                    ADDRESS_KP:       kp              <= reg_write_data;
                    ADDRESS_KI:       ki              <= reg_write_data;
                    ADDRESS_KP_SMALL: kp_small        <= reg_write_data;
                    ADDRESS_KI_SMALL: ki_small        <= reg_write_data;
                    ADDRESS_OVERRIDE: begin
                        override_large <= reg_write_data[0];
                        override_small <= reg_write_data[1];
                    end
                    ADDRESS_EVENTS: begin
                        if (reg_write_data[1]) lost_seen  <= 1'b0;
                        if (reg_write_data[1]) lost_count <= 8'd0;
                        if (reg_write_data[1]) retries    <= 2'd0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // mux reads
    always_comb begin
        case (reg_address)
            ADDRESS_CONTROL:      reg_read_data = {7'd0, dither_enable, 1'b0, start_state, 2'd0, 1'b0, enable};
            ADDRESS_DIVIDER:      reg_read_data = {13'd0, manual_div_s};
            ADDRESS_COARSE:       reg_read_data = {10'd0, manual_coarse};
            ADDRESS_MIDDLE:       reg_read_data = {10'd0, manual_middle};
            ADDRESS_FINE:         reg_read_data = {10'd0, manual_fine};
            ADDRESS_FRACTION:     reg_read_data = {4'd0, manual_fraction};
            ADDRESS_KP:           reg_read_data = kp;
            ADDRESS_KI:           reg_read_data = ki;
            ADDRESS_KP_SMALL:     reg_read_data = kp_small;
            ADDRESS_KI_SMALL:     reg_read_data = ki_small;
            ADDRESS_STATUS:       reg_read_data = {tdc_sample, cal_fail, late, early, in_range, lock, state};
            ADDRESS_EVENTS:       reg_read_data = {lost_count, retries, refined, attempts, cal_fail, lost_seen, ref_lost};
            ADDRESS_BANKS:        reg_read_data = {2'd0, middle, 2'd0, coarse};
            ADDRESS_FINE_CODE:    reg_read_data = {2'd0, lock_count, 2'd0, fine};
            ADDRESS_INTEGRATOR:   reg_read_data = integrator;
            ADDRESS_OVERRIDE:     reg_read_data = {14'd0, override_small, override_large};
            ADDRESS_KP_USE:       reg_read_data = kp_use;
            ADDRESS_KI_USE:       reg_read_data = ki_use;
            ADDRESS_KP_SMALL_USE: reg_read_data = kp_small_use;
            ADDRESS_KI_SMALL_USE: reg_read_data = ki_small_use;
            ADDRESS_RATIO_UP:     reg_read_data = {2'd0, ratio_up};
            ADDRESS_RATIO_DOWN:   reg_read_data = {2'd0, ratio_down};
            ADDRESS_SWEEP:        reg_read_data = {search_count, 2'd0, sweep_cycles};
            ADDRESS_CORRELATION:  reg_read_data = correlation;
            ADDRESS_SETTLED:      reg_read_data = {2'd0, settled_middle, 2'd0, settled_coarse};
            ADDRESS_DRIFT:        reg_read_data = {6'd0, drift_shift, 3'd0, drift_change};
            ADDRESS_LOCK_TIME:    reg_read_data = lock_time;
            ADDRESS_RECENTRES:    reg_read_data = {8'd0, recentres};
            default:              reg_read_data = 16'd0;
        endcase
    end

endmodule
