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

    logic        enable;
    logic        restart;
    logic [2:0]  start_state;
    logic [2:0]  manual_div_s;
    logic [5:0]  manual_coarse;
    logic [5:0]  manual_middle;
    logic [5:0]  manual_fine;
    logic [11:0] manual_fraction;
    logic [15:0] kp;
    logic [15:0] ki;
    logic [15:0] kp_small;
    logic [15:0] ki_small;
    logic        dither_enable;

    logic        initialise;
    logic        tracking;
    logic [7:0]  tdc_sample;
    logic        in_range;
    logic        early;
    logic        late;
    logic signed [4:0] tdc_error;
    logic [15:0] integrator;
    logic [5:0]  lock_count;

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
        .manual_div_s    (manual_div_s),
        .manual_coarse   (manual_coarse),
        .manual_middle   (manual_middle),
        .manual_fine     (manual_fine),
        .manual_fraction (manual_fraction),
        .kp              (kp),
        .ki              (ki),
        .kp_small        (kp_small),
        .ki_small        (ki_small),
        .dither_enable   (dither_enable),
        .state           (state),
        .lock            (lock),
        .tdc_sample      (tdc_sample),
        .in_range        (in_range),
        .early           (early),
        .late            (late),
        .coarse          (coarse),
        .middle          (middle),
        .fine            (fine),
        .integrator      (integrator),
        .lock_count      (lock_count)
    );

    // sequence loop
    lasma_sequencer sequencer (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .enable      (enable),
        .restart     (restart),
        .start_state (start_state),
        .state       (state),
        .initialise  (initialise),
        .tracking    (tracking)
    );

    // load frozen banks
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            coarse <= 6'd32;
            middle <= 6'd32;
            div_s  <= 3'd4;
        end else if (initialise) begin
            coarse <= manual_coarse;
            middle <= manual_middle;
            div_s  <= manual_div_s;
        end
    end

    // filter fine bank
    lasma_pi_filter filter (
        .clk_ref           (clk_ref),
        .rst_n             (rst_n),
        .initialise        (initialise),
        .tracking          (tracking),
        .preset_fine       (manual_fine),
        .preset_fraction   (manual_fraction),
        .kp                (kp),
        .ki                (ki),
        .kp_small          (kp_small),
        .ki_small          (ki_small),
        .error             (tdc_error),
        .fine              (fine),
        .integrator_status (integrator)
    );

    // detect lock
    lasma_lock_detect lock_detect (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .tracking   (tracking),
        .in_range   (in_range),
        .error      (tdc_error),
        .lock       (lock),
        .lock_count (lock_count)
    );

    // flag status
    assign cal_fail = 1'b0;
    assign ref_lost = 1'b0;

endmodule
