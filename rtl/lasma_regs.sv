// Register block

module lasma_regs (
    input  logic        clk_ref,
    input  logic        rst_n,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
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

    localparam logic [3:0] ADDRESS_CONTROL    = 4'd0;
    localparam logic [3:0] ADDRESS_DIVIDER    = 4'd1;
    localparam logic [3:0] ADDRESS_COARSE     = 4'd2;
    localparam logic [3:0] ADDRESS_MIDDLE     = 4'd3;
    localparam logic [3:0] ADDRESS_FINE       = 4'd4;
    localparam logic [3:0] ADDRESS_FRACTION   = 4'd5;
    localparam logic [3:0] ADDRESS_KP         = 4'd6;
    localparam logic [3:0] ADDRESS_KI         = 4'd7;
    localparam logic [3:0] ADDRESS_STATUS     = 4'd8;
    localparam logic [3:0] ADDRESS_BANKS      = 4'd9;
    localparam logic [3:0] ADDRESS_FINE_CODE  = 4'd10;
    localparam logic [3:0] ADDRESS_INTEGRATOR = 4'd11;

    // Gains are unsigned Q4.12: KP 1.80 and KI 0.0281 fine codes per TDC code.
    localparam logic [15:0] KP_DEFAULT = 16'd7373;
    localparam logic [15:0] KI_DEFAULT = 16'd115;
    localparam logic [2:0]  STATE_TRACK = 3'd4;

    // write registers
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            enable          <= 1'b1;
            restart         <= 1'b0;
            start_state     <= STATE_TRACK;
            manual_div_s    <= 3'd4;
            manual_coarse   <= 6'd32;
            manual_middle   <= 6'd32;
            manual_fine     <= 6'd32;
            manual_fraction <= 12'd0;
            kp              <= KP_DEFAULT;
            ki              <= KI_DEFAULT;
        end else begin
            restart <= 1'b0;
            if (reg_write) begin
                case (reg_address)
                    ADDRESS_CONTROL: begin
                        enable      <= reg_write_data[0];
                        restart     <= reg_write_data[1];
                        start_state <= reg_write_data[6:4];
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
                    default: ;
                endcase
            end
        end
    end

    // mux reads
    always_comb begin
        case (reg_address)
            ADDRESS_CONTROL:    reg_read_data = {9'd0, start_state, 2'd0, 1'b0, enable};
            ADDRESS_DIVIDER:    reg_read_data = {13'd0, manual_div_s};
            ADDRESS_COARSE:     reg_read_data = {10'd0, manual_coarse};
            ADDRESS_MIDDLE:     reg_read_data = {10'd0, manual_middle};
            ADDRESS_FINE:       reg_read_data = {10'd0, manual_fine};
            ADDRESS_FRACTION:   reg_read_data = {4'd0, manual_fraction};
            ADDRESS_KP:         reg_read_data = kp;
            ADDRESS_KI:         reg_read_data = ki;
            ADDRESS_STATUS:     reg_read_data = {tdc_sample, 1'b0, late, early, in_range, lock, state};
            ADDRESS_BANKS:      reg_read_data = {2'd0, middle, 2'd0, coarse};
            ADDRESS_FINE_CODE:  reg_read_data = {2'd0, lock_count, 2'd0, fine};
            ADDRESS_INTEGRATOR: reg_read_data = integrator;
            default:            reg_read_data = 16'd0;
        endcase
    end

endmodule
