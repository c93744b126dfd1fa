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
    output logic [2:0]  manual_div_s,
    output logic [5:0]  manual_coarse,
    output logic [5:0]  manual_middle,
    output logic [5:0]  manual_fine,
    output logic [11:0] manual_fraction,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic [15:0] kp_small,
    output logic [15:0] ki_small,
    output logic        dither_enable,

    input  logic [2:0]  state,
    input  logic        lock,
    input  logic [7:0]  tdc_sample,
    input  logic        in_range,
    input  logic        early,
    input  logic        late,
    input  logic [5:0]  coarse,
    input  logic [5:0]  middle,
    input  logic [5:0]  fine,
    input  logic [15:0] integrator,
    input  logic [5:0]  lock_count
);

    localparam logic [4:0] ADDRESS_CONTROL    = 5'd0;
    localparam logic [4:0] ADDRESS_DIVIDER    = 5'd1;
    localparam logic [4:0] ADDRESS_COARSE     = 5'd2;
    localparam logic [4:0] ADDRESS_MIDDLE     = 5'd3;
    localparam logic [4:0] ADDRESS_FINE       = 5'd4;
    localparam logic [4:0] ADDRESS_FRACTION   = 5'd5;
    localparam logic [4:0] ADDRESS_KP         = 5'd6;
    localparam logic [4:0] ADDRESS_KI         = 5'd7;
    localparam logic [4:0] ADDRESS_KP_SMALL   = 5'd8;
    localparam logic [4:0] ADDRESS_KI_SMALL   = 5'd9;
    localparam logic [4:0] ADDRESS_STATUS     = 5'd10;
    localparam logic [4:0] ADDRESS_BANKS      = 5'd11;
    localparam logic [4:0] ADDRESS_FINE_CODE  = 5'd12;
    localparam logic [4:0] ADDRESS_INTEGRATOR = 5'd13;

    // Gains are unsigned Q4.12 in fine codes per error unit (half a tap).
    localparam logic [15:0] KP_DEFAULT       = 16'd3686;
    localparam logic [15:0] KI_DEFAULT       = 16'd58;
    localparam logic [15:0] KP_SMALL_DEFAULT = 16'd1843;
    localparam logic [15:0] KI_SMALL_DEFAULT = 16'd29;
    localparam logic [2:0]  STATE_COARSE = 3'd1;

    // write registers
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
        end else begin
            restart <= 1'b0;
            if (reg_write) begin
                case (reg_address)
                    ADDRESS_CONTROL: begin
                        enable      <= reg_write_data[0];
                        restart     <= reg_write_data[1];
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
                    default: ;
                endcase
            end
        end
    end

    // mux reads
    always_comb begin
        case (reg_address)
            ADDRESS_CONTROL:    reg_read_data = {7'd0, dither_enable, 1'b0, start_state, 2'd0, 1'b0, enable};
            ADDRESS_DIVIDER:    reg_read_data = {13'd0, manual_div_s};
            ADDRESS_COARSE:     reg_read_data = {10'd0, manual_coarse};
            ADDRESS_MIDDLE:     reg_read_data = {10'd0, manual_middle};
            ADDRESS_FINE:       reg_read_data = {10'd0, manual_fine};
            ADDRESS_FRACTION:   reg_read_data = {4'd0, manual_fraction};
            ADDRESS_KP:         reg_read_data = kp;
            ADDRESS_KI:         reg_read_data = ki;
            ADDRESS_KP_SMALL:   reg_read_data = kp_small;
            ADDRESS_KI_SMALL:   reg_read_data = ki_small;
            ADDRESS_STATUS:     reg_read_data = {tdc_sample, 1'b0, late, early, in_range, lock, state};
            ADDRESS_BANKS:      reg_read_data = {2'd0, middle, 2'd0, coarse};
            ADDRESS_FINE_CODE:  reg_read_data = {2'd0, lock_count, 2'd0, fine};
            ADDRESS_INTEGRATOR: reg_read_data = integrator;
            default:            reg_read_data = 16'd0;
        endcase
    end

endmodule
