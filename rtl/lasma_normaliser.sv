// Loop gain normalisation

module lasma_normaliser #(
    parameter int LIMIT_CYCLES = 224
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              start,
    input  logic              active,
    input  logic              in_range,
    input  logic signed [4:0] error,
    input  logic [17:0]       integrator,
    output logic              filter_load,
    output logic [17:0]       filter_value,
    output logic              filter_update,
    output logic signed [1:0] middle_step,
    output logic signed [1:0] middle_shift,
    output logic              sweep,
    output logic [5:0]        sweep_code,
    output logic              done,
    output logic              fail,
    output logic [13:0]       ratio_up,
    output logic [13:0]       ratio_down,
    output logic [5:0]        sweep_cycles
);

    // The ratios are fine codes per middle step in Q6.8, nominal 16.
    localparam logic [17:0] NOMINAL_RATIO = 18'd65536;
    localparam logic [13:0] RATIO_LOW     = 14'd2048;
    localparam logic [13:0] RATIO_HIGH    = 14'd10240;
    localparam logic [5:0]  SWEEP_STEP    = 6'd16;
    localparam logic [7:0]  CENTRE_CHECK  = 8'd12;
    localparam logic [7:0]  LOAD_UP       = 8'd21;
    localparam logic [7:0]  LOAD_DOWN     = 8'd37;
    localparam logic [7:0]  LOAD_BACK     = 8'd53;
    localparam logic [7:0]  CENTRE_TAKE   = 8'd61;

    typedef enum logic [2:0] {SETTLE, TO_EARLY, UP, DOWN, HOME, FINISH} phase_t;

    phase_t      phase;
    logic [7:0]  cycle;
    logic [8:0]  total;
    logic [1:0]  recentred;
    logic [20:0] sum0, sum1, sum2;
    logic        rail1, rail2;
    logic [5:0]  centre_code;
    logic [17:0] centre;
    logic        timing;
    logic [6:0]  timed;

    logic        railed;
    logic [17:0] average0;
    logic [5:0]  high_code;
    logic [5:0]  low_code;
    logic [13:0] measured_up;
    logic [13:0] measured_down;
    logic [13:0] clamped_up;
    logic [13:0] clamped_down;
    logic        recentre;

    assign railed   = (integrator == 18'd0) || (integrator[17:12] == 6'd63 && integrator[11:8] == 4'hF);
    assign average0 = sum0[20:3];

    // step the integrator by the nominal ratio, clamped to the bank
    function automatic logic [17:0] shifted(input logic [17:0] value, input logic up);
        if (up)
            return (value > 18'h3FFFF - NOMINAL_RATIO) ? 18'h3FFFF : value + NOMINAL_RATIO;
        else
            return (value < NOMINAL_RATIO) ? 18'd0 : value - NOMINAL_RATIO;
    endfunction

    // bound the sweep codes
    assign high_code = (centre_code > 6'd63 - SWEEP_STEP) ? 6'd63 : centre_code + SWEEP_STEP;
    assign low_code  = (centre_code < SWEEP_STEP) ? 6'd0 : centre_code - SWEEP_STEP;

    // ratio from the averaged integrator
    // Each sum holds eight Q6.12 samples, so the difference over 128 is Q6.8.
    assign measured_up     = (sum1 > sum0) ? 14'd0 : 14'((sum0 - sum1) >> 7);
    assign measured_down   = (sum0 > sum2) ? 14'd0 : 14'((sum2 - sum0) >> 7);
    assign clamped_up      = (measured_up < RATIO_LOW) ? RATIO_LOW : (measured_up > RATIO_HIGH) ? RATIO_HIGH : measured_up;
    assign clamped_down    = (measured_down < RATIO_LOW) ? RATIO_LOW : (measured_down > RATIO_HIGH) ? RATIO_HIGH : measured_down;

    // drive the filter and the banks
    // The filter closes a fast loop on the fine bank while the integrator is
    // averaged at the frozen middle code and one code either side, with the
    // nominal ratio fed forward. The sweep then runs open loop.
    assign filter_update = active && (phase == SETTLE) && !filter_load;
    assign sweep         = (phase != SETTLE);
    assign sweep_code    = (phase == UP || phase == HOME) ? high_code : low_code;

    always_comb begin
        if (cycle >= LOAD_UP && cycle < LOAD_DOWN)
            middle_step = 2'sd1;
        else if (cycle >= LOAD_DOWN && cycle < LOAD_BACK)
            middle_step = -2'sd1;
        else
            middle_step = 2'sd0;
    end

    // re-centre before and after the ratios
    // An integrator outside the central half moves the middle code one step
    // and the schedule starts again, at most three times.
    assign recentre = active && (phase == SETTLE) && (cycle == CENTRE_CHECK || cycle == CENTRE_TAKE)
                      && (integrator[17:12] > 6'd47 || integrator[17:12] < 6'd16);
    assign middle_shift = !recentre ? 2'sd0 : (integrator[17:12] > 6'd47) ? 2'sd1 : -2'sd1;

    always_comb begin
        filter_load  = 1'b0;
        filter_value = integrator;
        if (active && phase == SETTLE) begin
            if (cycle == LOAD_UP) begin
                filter_load  = 1'b1;
                filter_value = shifted(average0, 1'b0);
            end else if (cycle == LOAD_DOWN) begin
                filter_load  = 1'b1;
                filter_value = shifted(average0, 1'b1);
            end else if (cycle == LOAD_BACK) begin
                filter_load  = 1'b1;
                filter_value = average0;
            end else if (recentre) begin
                filter_load  = 1'b1;
                filter_value = shifted(integrator, middle_shift < 0);
            end
        end else if (active && phase == FINISH) begin
            filter_load  = 1'b1;
            filter_value = centre;
        end
    end

    // step the schedule
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= SETTLE;
            cycle        <= 8'd0;
            total        <= 9'd0;
            recentred    <= 2'd0;
            sum0         <= 21'd0;
            sum1         <= 21'd0;
            sum2         <= 21'd0;
            rail1        <= 1'b0;
            rail2        <= 1'b0;
            centre_code  <= 6'd32;
            centre       <= {6'd32, 12'd0};
            timing       <= 1'b0;
            timed        <= 7'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
            ratio_up     <= 14'd4096;
            ratio_down   <= 14'd4096;
            sweep_cycles <= 6'd0;
        end else if (start) begin
            phase        <= SETTLE;
            cycle        <= 8'd0;
            total        <= 9'd0;
            recentred    <= 2'd0;
            sum0         <= 21'd0;
            sum1         <= 21'd0;
            sum2         <= 21'd0;
            rail1        <= 1'b0;
            rail2        <= 1'b0;
            timing       <= 1'b0;
            timed        <= 7'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (active && !done && !fail) begin
            cycle <= cycle + 8'd1;
            total <= total + 9'd1;
            if (total == 9'(LIMIT_CYCLES - 1))
                fail <= 1'b1;

            case (phase)
                SETTLE: begin
                    // centre the fine bank before measuring
                    if (recentre) begin
                        recentred <= recentred + 2'd1;
                        cycle     <= 8'd0;
                        sum0      <= 21'd0;
                        sum1      <= 21'd0;
                        sum2      <= 21'd0;
                        rail1     <= 1'b0;
                        rail2     <= 1'b0;
                        if (recentred == 2'd3)
                            fail <= 1'b1;
                    end
                    if (cycle > LOAD_UP - 8'd9 && cycle < LOAD_UP) sum0 <= sum0 + 21'(integrator);
                    if (cycle > LOAD_DOWN - 8'd9 && cycle < LOAD_DOWN) begin
                        sum1  <= sum1 + 21'(integrator);
                        rail1 <= rail1 | railed;
                    end
                    if (cycle > LOAD_BACK - 8'd9 && cycle < LOAD_BACK) begin
                        sum2  <= sum2 + 21'(integrator);
                        rail2 <= rail2 | railed;
                    end
                    if (cycle == CENTRE_TAKE && !recentre) begin
                        centre      <= integrator;
                        centre_code <= integrator[17:12];
                        phase       <= TO_EARLY;
                    end
                end

                // time the phase over five tap boundaries each way
                TO_EARLY: begin
                    if ((!in_range && error < 0) || (in_range && error <= -5'sd7))
                        phase <= UP;
                end

                UP: begin
                    if (timing) timed <= timed + 7'd1;
                    if (!timing && timed == 7'd0 && in_range && error >= -5'sd5)
                        timing <= 1'b1;
                    if (timing && ((in_range && error >= 5'sd5) || (!in_range && error > 0))) begin
                        timing <= 1'b0;
                        phase  <= DOWN;
                    end
                end

                DOWN: begin
                    if (timing) timed <= (timed == 7'd127) ? timed : timed + 7'd1;
                    if (!timing && in_range && error <= 5'sd3)
                        timing <= 1'b1;
                    if (timing && ((in_range && error <= -5'sd7) || (!in_range && error < 0))) begin
                        timing <= 1'b0;
                        phase  <= HOME;
                    end
                end

                HOME: begin
                    if (in_range && error >= 5'sd1)
                        phase <= FINISH;
                end

                FINISH: begin
                    done         <= 1'b1;
                    sweep_cycles <= (timed < 7'd6) ? 6'd6 : (timed > 7'd63) ? 6'd63 : timed[5:0];
                    ratio_up     <= rail1 ? (rail2 ? NOMINAL_RATIO[17:4] : clamped_down) : clamped_up;
                    ratio_down   <= rail2 ? (rail1 ? NOMINAL_RATIO[17:4] : clamped_up) : clamped_down;
                end

                default: phase <= SETTLE;
            endcase
        end
    end

endmodule
