// LASMA loop logic

module lasma_logic (
    input  logic        clk_ref,
    input  logic        clk_fb,
    input  logic        rst_n,
    input  logic [7:0]  tdc_q,

    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic [5:0]  coarse,
    output logic [5:0]  middle,
    output logic [5:0]  fine,
    output logic [2:0]  div_s,
    output logic        lock,
    output logic        cal_fail,
    output logic        ref_lost,
    output logic [2:0]  state
);

    localparam logic [2:0]  STATE_RESET  = 3'd0;
    localparam logic [2:0]  STATE_COARSE = 3'd1;
    localparam logic [2:0]  STATE_MIDDLE = 3'd2;
    localparam logic [2:0]  STATE_NORM   = 3'd3;
    localparam logic [2:0]  STATE_TRACK  = 3'd4;

    localparam logic [13:0] CARRY_UP     = 14'd38;
    localparam logic [13:0] CARRY_DOWN   = 14'd25;

    // registers
    logic        enable;
    logic        restart;
    logic [2:0]  start_state;
    logic        dither_enable;
    logic [2:0]  manual_div_s;
    logic [5:0]  manual_coarse;
    logic [5:0]  manual_middle;
    logic [5:0]  manual_fine;
    logic [11:0] manual_fraction;
    logic [15:0] kp_register;
    logic [15:0] ki_register;
    logic [15:0] kp_small_register;
    logic [15:0] ki_small_register;
    logic        override_large;
    logic        override_small;

    // sequencing
    logic [1:0]  attempts;
    logic [15:0] lock_time;
    logic        ref_lost_sync;
    logic        lock_ref;
    logic        lock_lost;
    logic [5:0]  lock_count;

    // TDC and edges
    logic [7:0]        tdc_sample;
    logic              in_range;
    logic              early;
    logic              late;
    logic signed [4:0] tdc_error;
    logic [3:0]        edges;
    logic [7:0]        status_sample;
    logic              status_in_range;
    logic              status_early;
    logic              status_late;

    // calibration blocks
    logic [5:0]        search_coarse_next;
    logic              search_done;
    logic              search_fail;
    logic [7:0]        search_count;
    logic [5:0]        settle_coarse;
    logic [5:0]        settle_middle;
    logic [5:0]        settle_coarse_next;
    logic [5:0]        settle_middle_next;
    logic              settle_done;
    logic              settle_fail;
    logic              settle_retry;
    logic signed [4:0] drift_change;
    logic [1:0]        drift_shift;
    logic              norm_load;
    logic [17:0]       norm_value;
    logic signed [1:0] norm_step;
    logic signed [1:0] norm_shift;
    logic [5:0]        norm_code;
    logic [15:0]       norm_kp;
    logic              norm_done;
    logic              norm_fail;
    logic [13:0]       measured_up;
    logic [13:0]       measured_down;
    logic [5:0]        sweep_cycles;

    // fine loop
    logic              filter_load;
    logic [17:0]       filter_value;
    logic              filter_update;
    logic signed [18:0] filter_offset;
    logic signed [3:0] dither_step;
    logic [5:0]        fine_next;
    logic [17:0]       integrator;
    logic              railed;
    logic              refined;
    logic [15:0]       kp_refined;
    logic [15:0]       ki_refined;
    logic signed [15:0] correlation;

    // banks held through NORM and TRACK
    logic [5:0]  frozen_coarse;
    logic [5:0]  frozen_middle;
    logic [5:0]  settled_coarse;
    logic [5:0]  settled_middle;
    logic [13:0] ratio_up;
    logic [13:0] ratio_down;
    logic [15:0] kp_use;
    logic [15:0] ki_use;
    logic [15:0] kp_small_base;
    logic [15:0] ki_small_base;
    logic [15:0] kp_small_use;
    logic [15:0] ki_small_use;
    logic [7:0]  recentres;
    logic        recentre_up;
    logic        recentre_down;
    logic [5:0]  track_coarse_next;
    logic [5:0]  track_middle_next;

    // capture TDC word
    // The word is taken on the falling edge and used on the next rising
    // edge, so it has half a reference period to settle after fb_clk.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            tdc_sample <= 8'd0;
        else
            tdc_sample <= tdc_q;
    end

    // decode sample
    lasma_tdc_decode decode (
        .q        (tdc_sample),
        .in_range (in_range),
        .early    (early),
        .late     (late),
        .error    (tdc_error)
    );

    // hold the word for the register bus
    // The bus is read in the rising-edge domain, so STATUS shows the word and
    // its decode as they stood at the last rising edge of clk_ref.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            status_sample   <= 8'd0;
            status_in_range <= 1'b0;
            status_early    <= 1'b1;
            status_late     <= 1'b0;
        end else begin
            status_sample   <= tdc_sample;
            status_in_range <= in_range;
            status_early    <= early;
            status_late     <= late;
        end
    end

    // count feedback edges
    lasma_edge_counter edge_counter (
        .clk_ref (clk_ref),
        .clk_fb  (clk_fb),
        .rst_n   (rst_n),
        .edges   (edges)
    );

    // watch the reference
    lasma_watchdog watchdog (
        .clk_ref       (clk_ref),
        .clk_fb        (clk_fb),
        .rst_n         (rst_n),
        .in_reset      (state == STATE_RESET),
        .ref_lost      (ref_lost),
        .ref_lost_sync (ref_lost_sync)
    );

    // hold registers
    lasma_regs registers (
        .clk_ref         (clk_ref),
        .rst_n           (rst_n),
        .reg_write       (reg_write),
        .reg_address     (reg_address),
        .reg_write_data  (reg_write_data),
        .reg_read_data   (reg_read_data),
        .enable          (enable),
        .restart         (restart),
        .start_state     (start_state),
        .dither_enable   (dither_enable),
        .manual_div_s    (manual_div_s),
        .manual_coarse   (manual_coarse),
        .manual_middle   (manual_middle),
        .manual_fine     (manual_fine),
        .manual_fraction (manual_fraction),
        .kp              (kp_register),
        .ki              (ki_register),
        .kp_small        (kp_small_register),
        .ki_small        (ki_small_register),
        .override_large  (override_large),
        .override_small  (override_small),
        .state           (state),
        .lock            (lock),
        .lock_lost       (lock_lost),
        .cal_fail        (cal_fail),
        .ref_lost        (ref_lost),
        .attempts        (attempts),
        .middle_retry    (settle_retry && state == STATE_MIDDLE),
        .tdc_sample      (status_sample),
        .in_range        (status_in_range),
        .early           (status_early),
        .late            (status_late),
        .coarse          (coarse),
        .middle          (middle),
        .fine            (fine),
        .lock_count      (lock_count),
        .integrator      (integrator[17:2]),
        .kp_use          (kp_use),
        .ki_use          (ki_use),
        .kp_small_use    (kp_small_use),
        .ki_small_use    (ki_small_use),
        .ratio_up        (ratio_up),
        .ratio_down      (ratio_down),
        .sweep_cycles    (sweep_cycles),
        .search_count    (search_count),
        .correlation     (correlation),
        .refined         (refined),
        .recentres       (recentres),
        .settled_coarse  (settled_coarse),
        .settled_middle  (settled_middle),
        .drift_change    (drift_change),
        .drift_shift     (drift_shift),
        .lock_time       (lock_time)
    );

    // sequence the loop
    lasma_sequencer sequencer (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .enable      (enable),
        .restart     (restart),
        .start_state (start_state),
        .ref_lost    (ref_lost_sync),
        .coarse_done (search_done),
        .coarse_fail (search_fail),
        .middle_done (settle_done),
        .middle_fail (settle_fail),
        .norm_done   (norm_done),
        .norm_fail   (norm_fail),
        .lock        (lock_ref),
        .lock_lost   (lock_lost),
        .state       (state),
        .cal_fail    (cal_fail),
        .attempts    (attempts),
        .lock_time   (lock_time)
    );

    // search the coarse bank
    lasma_coarse_search search (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (state != STATE_COARSE),
        .active      (state == STATE_COARSE),
        .edges       (edges),
        .coarse_next (search_coarse_next),
        .done        (search_done),
        .fail        (search_fail),
        .last_count  (search_count)
    );

    // settle the middle bank
    lasma_middle_settle settle (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (state != STATE_MIDDLE),
        .active       (state == STATE_MIDDLE),
        .start_coarse ((state == STATE_COARSE) ? search_coarse_next : manual_coarse),
        .word_in_range (in_range),
        .word_error   (tdc_error),
        .word_edges   (edges),
        .coarse       (settle_coarse),
        .middle       (settle_middle),
        .coarse_next  (settle_coarse_next),
        .middle_next  (settle_middle_next),
        .done         (settle_done),
        .fail         (settle_fail),
        .retry        (settle_retry),
        .drift_change (drift_change),
        .drift_shift  (drift_shift)
    );

    // normalise the gains
    lasma_normaliser normaliser (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (state != STATE_NORM),
        .active       (state == STATE_NORM),
        .in_range     (in_range),
        .error        (tdc_error),
        .filter_load  (norm_load),
        .filter_value (norm_value),
        .middle_step  (norm_step),
        .middle_shift (norm_shift),
        .sweep_code   (norm_code),
        .done         (norm_done),
        .fail         (norm_fail),
        .ratio_up     (measured_up),
        .ratio_down   (measured_down),
        .kp           (norm_kp),
        .sweep_cycles (sweep_cycles)
    );

    // re-centre the fine bank
    // When the integrator leaves the central half the middle bank steps one
    // code and the integrator moves by the ratio measured on that side, in
    // the same cycle. At a middle rail the step borrows one coarse step.
    assign recentre_up   = (state == STATE_TRACK) && (integrator[17:12] >= 6'd48)
                        && !(frozen_middle == 6'd63 && frozen_coarse == 6'd63);
    assign recentre_down = (state == STATE_TRACK) && (integrator[17:12] < 6'd16)
                        && !(frozen_middle == 6'd0 && frozen_coarse == 6'd0);

    always_comb begin
        track_coarse_next = frozen_coarse;
        track_middle_next = frozen_middle;
        filter_offset     = 19'sd0;
        if (recentre_up) begin
            filter_offset = -$signed({1'b0, ratio_up, 4'd0});
            if (frozen_middle == 6'd63) begin
                track_coarse_next = frozen_coarse + 6'd1;
                track_middle_next = CARRY_UP[5:0];
            end else begin
                track_middle_next = frozen_middle + 6'd1;
            end
        end else if (recentre_down) begin
            filter_offset = $signed({1'b0, ratio_down, 4'd0});
            if (frozen_middle == 6'd0) begin
                track_coarse_next = frozen_coarse - 6'd1;
                track_middle_next = CARRY_DOWN[5:0];
            end else begin
                track_middle_next = frozen_middle - 6'd1;
            end
        end
    end

    // drive the fine loop
    always_comb begin
        filter_load   = 1'b0;
        filter_value  = {6'd32, 12'd0};
        filter_update = 1'b0;
        case (state)
            STATE_RESET: begin
                filter_load  = 1'b1;
                filter_value = (start_state == STATE_TRACK) ? {manual_fine, manual_fraction} : {6'd32, 12'd0};
            end
            STATE_MIDDLE: begin
                filter_load  = 1'b1;
                filter_value = {6'd32, 12'd0};
            end
            STATE_NORM: begin
                filter_load  = norm_load;
                filter_value = norm_value;
            end
            STATE_TRACK: filter_update = 1'b1;
            default: ;
        endcase
    end

    lasma_dither dither (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (state != STATE_TRACK),
        .active      (state == STATE_TRACK && dither_enable),
        .error       (tdc_error),
        .kp_large    (kp_use),
        .step        (dither_step),
        .refined     (refined),
        .kp_small    (kp_refined),
        .ki_small    (ki_refined),
        .correlation (correlation)
    );

    lasma_pi_filter filter (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .load       (filter_load),
        .load_value (filter_value),
        .update     (filter_update),
        .offset     (filter_offset),
        .kp         (kp_use),
        .ki         (ki_use),
        .kp_small   (kp_small_use),
        .ki_small   (ki_small_use),
        .error      (tdc_error),
        .dither     ((state == STATE_TRACK && dither_enable) ? dither_step : 4'sd0),
        .fine_next  (fine_next),
        .integrator (integrator)
    );

    assign railed       = (integrator == 18'd0) || (integrator[17:8] == 10'h3FF);
    assign kp_small_use = (refined && !override_small) ? kp_refined : kp_small_base;
    assign ki_small_use = (refined && !override_small) ? ki_refined : ki_small_base;

    // detect lock
    lasma_lock_detect lock_detect (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .tracking    (state == STATE_TRACK),
        .in_range    (in_range),
        .error       (tdc_error),
        .single_edge (edges == 4'd1),
        .railed      (railed),
        .lock        (lock_ref),
        .lock_lost   (lock_lost),
        .lock_count  (lock_count)
    );

    // A lost reference stops clk_ref, so lock is cleared from the clk_fb side.
    assign lock = lock_ref && !ref_lost;

    // drive the banks
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse        <= 6'd32;
            middle        <= 6'd32;
            fine          <= 6'd32;
            div_s         <= 3'd4;
            frozen_coarse <= 6'd32;
            frozen_middle <= 6'd32;
            settled_coarse <= 6'd32;
            settled_middle <= 6'd32;
            ratio_up      <= 14'd4096;
            ratio_down    <= 14'd4096;
            kp_use        <= 16'd0;
            ki_use        <= 16'd0;
            kp_small_base <= 16'd0;
            ki_small_base <= 16'd0;
            recentres     <= 8'd0;
        end else begin
            case (state)
                STATE_RESET: begin
                    div_s         <= manual_div_s;
                    coarse        <= (start_state >= STATE_MIDDLE && start_state <= STATE_TRACK) ? manual_coarse : 6'd32;
                    middle        <= (start_state == STATE_NORM || start_state == STATE_TRACK) ? manual_middle : 6'd32;
                    fine          <= (start_state == STATE_TRACK) ? manual_fine : 6'd32;
                    frozen_coarse <= manual_coarse;
                    frozen_middle <= manual_middle;
                    ratio_up      <= 14'd4096;
                    ratio_down    <= 14'd4096;
                    kp_use        <= kp_register;
                    ki_use        <= ki_register;
                    kp_small_base <= kp_small_register;
                    ki_small_base <= ki_small_register;
                    recentres     <= 8'd0;
                end
                STATE_COARSE: begin
                    coarse <= search_coarse_next;
                    middle <= 6'd32;
                    fine   <= 6'd32;
                end
                STATE_MIDDLE: begin
                    coarse        <= settle_coarse_next;
                    middle        <= settle_middle_next;
                    fine          <= 6'd32;
                    frozen_coarse <= settle_coarse;
                    frozen_middle <= settle_middle;
                    if (settle_done) begin
                        settled_coarse <= settle_coarse;
                        settled_middle <= settle_middle;
                    end
                end
                STATE_NORM: begin
                    frozen_middle <= 6'(frozen_middle + 6'(norm_shift));
                    coarse        <= frozen_coarse;
                    middle        <= 6'(frozen_middle + 6'(norm_shift) + 6'(norm_step));
                    fine          <= norm_load ? norm_value[17:12] : norm_code;

                    // take the measured gains
                    if (norm_done) begin
                        ratio_up      <= measured_up;
                        ratio_down    <= measured_down;
                        kp_use        <= override_large ? kp_register : norm_kp;
                        ki_use        <= override_large ? ki_register : norm_kp >> 6;
                        kp_small_base <= override_small ? kp_small_register
                                       : (override_large ? kp_register : norm_kp) >> 1;
                        ki_small_base <= override_small ? ki_small_register
                                       : (override_large ? ki_register : norm_kp >> 6) >> 1;
                    end
                end
                STATE_TRACK: begin
                    frozen_coarse <= track_coarse_next;
                    frozen_middle <= track_middle_next;
                    coarse        <= track_coarse_next;
                    middle        <= track_middle_next;
                    fine          <= fine_next;
                    if ((recentre_up || recentre_down) && recentres != 8'hFF)
                        recentres <= recentres + 8'd1;
                end
                default: ;
            endcase
        end
    end

endmodule
