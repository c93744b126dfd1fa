// Loop gain normalisation

module lasma_normaliser #(
    parameter int LIMIT_CYCLES = 384
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              start,
    input  logic              active,
    input  logic              in_range,
    input  logic signed [4:0] error,
    output logic              filter_load,
    output logic [17:0]       filter_value,
    output logic signed [1:0] middle_step,
    output logic signed [1:0] middle_shift,
    output logic [5:0]        sweep_code,
    output logic              done,
    output logic              fail,
    output logic [13:0]       ratio_up,
    output logic [13:0]       ratio_down,
    output logic [15:0]       kp,
    output logic [5:0]        sweep_cycles
);

    localparam logic [5:0]  SWEEP_STEP = 6'd16;
    // a middle step in fine codes, to aim after moving the middle code
    localparam logic [5:0]  STEP_GUESS = 6'd18;
    localparam logic [5:0]  AIM_LOW    = 6'd20;
    localparam logic [5:0]  AIM_HIGH   = 6'd43;
    // fine bank's bow, 256 / 282 in Q.8, see below
    localparam logic [7:0]  BOW        = 8'd232;
    // KP = 0.09 K / 14 in Q4.12 for K in Q.4, as 1685 / 1024
    localparam logic [11:0] KP_PER_K   = 12'd1685;
    localparam logic [15:0] K_LOW      = 16'd1075;
    localparam logic [15:0] K_HIGH     = 16'd11290;
    // the middle legs' ten error units against the fine legs' 14, 183 / 256
    localparam logic [7:0]  NARROW     = 8'd183;
    // ratio clamp, 8 to 40 fine codes, Q6.4
    localparam logic [9:0]  RATIO_LOW  = 10'd128;
    localparam logic [9:0]  RATIO_HIGH = 10'd640;

    typedef enum logic [3:0] {
        TO_EARLY, COARSE_LATE, COARSE_EARLY, AIM, MIDDLE_LATE, MIDDLE_EARLY,
        TURN, FINE_LATE, FINE_EARLY, HOME, FINISH
    } phase_t;

    phase_t      phase;
    logic [8:0]  total;
    logic [5:0]  high_code;
    logic [5:0]  low_code;
    logic        timing;
    logic [6:0]  timed;
    logic [6:0]  time_high;
    logic [6:0]  time_low;
    logic [6:0]  time_up;
    logic [6:0]  time_down;
    logic [5:0]  aim_code;
    logic [7:0]  middle_total;
    logic [7:0]  middle_share;
    logic [5:0]  lean;
    logic [5:0]  fine_aim;
    logic        up_ready;
    logic        down_ready;

    logic        late_start;
    logic        late_end;
    logic        early_start;
    logic        early_end;
    logic        leg_late;
    logic        leg_early;
    logic        leg_done;
    logic        wide;
    logic        saturated_late;
    logic        saturated_early;
    logic [12:0] gain_narrow;
    logic [6:0]  timed_next;
    logic [7:0]  legs_total;
    logic [7:0]  share;
    logic [5:0]  span;
    logic [13:0] mean;
    logic [5:0]  mean_code;
    logic [5:0]  above;
    logic [5:0]  below;
    logic [15:0] bow;
    logic [13:0] match;
    logic [5:0]  match_code;
    logic signed [10:0] offset;
    logic [15:0] gain_time_high;
    logic [15:0] gain_time_low;
    logic [16:0] gain_sum;
    logic [15:0] gain_k;
    logic [15:0] gain_clamped;
    logic [27:0] kp_product;
    logic [12:0] quotient_up;
    logic [12:0] quotient_down;
    logic        divide_up_busy;
    logic        divide_down_busy;
    logic        divide_up_done;
    logic        divide_down_done;
    logic [13:0] ratio_up_next;
    logic [13:0] ratio_down_next;
    logic        ready;
    logic [17:0] centre;

    // arithmetic pipeline
    logic [2:0]  fresh;
    logic [7:0]  legs_total_q;
    logic [7:0]  middle_total_q;
    logic [7:0]  middle_apart;
    logic [7:0]  middle_apart_q;
    logic        solved;
    logic        legs_written;
    logic [7:0]  share_q;
    logic [7:0]  middle_share_q;
    logic [13:0] mean_q;
    logic [13:0] match_q;
    logic [15:0] gain_q;
    logic [5:0]  mean_code_q;

    // split a pair of legs
    // Returns a/b in Q0.8 for a < b, one compare and subtract a bit.
    function automatic logic [7:0] fraction(input logic [7:0] a, input logic [7:0] b);
        logic [8:0] remainder;
        logic [7:0] result;
        remainder = {1'b0, a};
        result    = 8'd0;
        for (int i = 7; i >= 0; i--) begin
            remainder = remainder << 1;
            if (remainder >= {1'b0, b}) begin
                result[i] = 1'b1;
                remainder = remainder - {1'b0, b};
            end
        end
        return result;
    endfunction

    // clamp a ratio and take the fine code's offset back
    function automatic logic [13:0] ratio_of(input logic [12:0] quotient, input logic signed [10:0] correction);
        logic signed [17:0] value;
        value = $signed({5'b0, quotient}) + 18'(correction);
        if (value < $signed({8'd0, RATIO_LOW}))
            return {RATIO_LOW, 4'd0};
        else if (value > $signed({8'd0, RATIO_HIGH}))
            return {RATIO_HIGH, 4'd0};
        else
            return {value[9:0], 4'd0};
    endfunction

    // bound a code 16 away
    function automatic logic [5:0] raised(input logic [5:0] code);
        return (code > 6'd63 - SWEEP_STEP) ? 6'd63 : code + SWEEP_STEP;
    endfunction

    function automatic logic [5:0] lowered(input logic [5:0] code);
        return (code < SWEEP_STEP) ? 6'd0 : code - SWEEP_STEP;
    endfunction

    // read the window's ends
    // The coarse and middle legs run between flop 1's and flop 6's flips,
    // five taps (ten error units), the fine legs across the whole window,
    // seven taps (14 units). Each is timed from the first sample past one
    // end to the first past the other.
    assign saturated_late  = !in_range && error > 0;
    assign saturated_early = !in_range && error < 0;
    assign wide        = (phase == FINE_LATE || phase == FINE_EARLY);
    assign late_start  = in_range && (wide || error >= -5'sd5);
    assign late_end    = saturated_late || (!wide && in_range && error >= 5'sd5);
    assign early_start = in_range && (wide || error <= 5'sd3);
    assign early_end   = saturated_early || (!wide && in_range && error <= -5'sd7);
    assign leg_late    = (phase == COARSE_LATE || phase == FINE_LATE || phase == MIDDLE_LATE);
    assign leg_early   = (phase == COARSE_EARLY || phase == FINE_EARLY || phase == MIDDLE_EARLY);
    assign leg_done    = timing && ((leg_late && late_end) || (leg_early && early_end));
    assign timed_next  = (timed == 7'd127) ? timed : timed + 7'd1;

    // find the code that stops the drift
    // Over a late leg and an early leg the phase comes back to where it
    // started, so the fine code averaged over their cycles is the one at
    // which the DCO runs at N times the reference.
    assign legs_total = {1'b0, time_high} + {1'b0, time_low};
    assign share      = (legs_total_q == 8'd0) ? 8'd128 : fraction({1'b0, time_high}, legs_total_q);
    assign span       = high_code - low_code;
    assign mean       = {low_code, 8'd0} + 14'(span) * 14'(share_q);
    assign mean_code  = 6'((mean + 14'd128) >> 8);

    // aim the fine legs again from the middle legs
    // The middle legs move the phase by one middle step plus and minus the
    // aim's distance from the match, so their times' imbalance gives that
    // distance in middle steps, taken as 18 codes. A difference between the
    // steps above and below (up to a fifth at the bank's major carry) leaves
    // a few codes, well inside the fine legs' 16.
    assign middle_total = {1'b0, time_up} + {1'b0, time_down};
    assign middle_apart = (time_down > time_up) ? {1'b0, time_down - time_up} : {1'b0, time_up - time_down};
    assign middle_share = (middle_total_q == 8'd0) ? 8'd0 : fraction(middle_apart_q, middle_total_q);
    assign lean         = 6'((14'(STEP_GUESS) * 14'(middle_share_q) + 14'd128) >> 8);

    always_comb begin
        if (time_down > time_up)
            fine_aim = (aim_code > lean) ? aim_code - lean : 6'd0;
        else
            fine_aim = (aim_code > 6'd63 - lean) ? 6'd63 : aim_code + lean;
    end

    // take out the fine bank's bow
    // The bridge's series law shrinks the fine steps towards code 63 by
    // kappa = 2 / (250 + code) a code at every corner, since cscale scales
    // every capacitor alike. The upper leg is then the slower one, and the
    // mean lies kappa a b / 2 above the match for legs a codes above and b
    // codes below it: 0.9 codes for 16 each, 3.5 for the whole bank.
    assign above      = high_code - mean_code_q;
    assign below      = mean_code_q - low_code;
    assign bow        = (16'(above) * 16'(below) * 16'(BOW)) >> 8;
    assign match      = (mean_q > 14'(bow)) ? mean_q - 14'(bow) : 14'd0;
    assign match_code = 6'((15'(match_q) + 15'd128) >> 8);
    assign offset     = $signed({1'b0, aim_code, 4'd0}) - $signed({1'b0, match_q[13:4]});

    // measure the fine gain
    // K = span t_high t_low / (t_high + t_low) is in codes times cycles for
    // 14 error units, so G = 14 / K error units a cycle per fine code. Both
    // products are taken and added, which cancels the share's rounding.
    assign gain_time_high = 16'(time_high) * (16'd256 - 16'(share_q));
    assign gain_time_low  = 16'(time_low) * 16'(share_q);
    assign gain_sum       = {1'b0, gain_time_high} + {1'b0, gain_time_low};
    assign gain_k         = 16'((22'(span) * 22'(gain_sum)) >> 5);
    assign gain_clamped   = (gain_k < K_LOW) ? K_LOW : (gain_k > K_HIGH) ? K_HIGH : gain_k;
    assign kp_product     = 28'(gain_q) * 28'(KP_PER_K);
    assign gain_narrow    = 13'((24'(gain_q) * 24'(NARROW)) >> 8);

    // work the legs out over four cycles
    // The sums of the legs' times, their shares, the mean and the gain, and
    // then the match less the bow, each take a register, since together they
    // need about twice a reference period at the slow corner. Every stage
    // reads the legs' registers or the stage before, so all are right four
    // cycles after the last leg, code or time was written, and every step
    // that reads them waits for that (solved).
    assign legs_written = active && !done && !fail
                          && ((leg_done && (leg_late || leg_early)) || phase == AIM && solved
                              || phase == TURN && saturated_early && solved);
    assign solved       = (fresh == 3'd4);

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            fresh          <= 3'd0;
            legs_total_q   <= 8'd0;
            middle_total_q <= 8'd0;
            middle_apart_q <= 8'd0;
            share_q        <= 8'd128;
            middle_share_q <= 8'd0;
            mean_q         <= 14'd0;
            mean_code_q    <= 6'd0;
            match_q        <= 14'd0;
            gain_q         <= K_LOW;
        end else begin
            if (start || legs_written)
                fresh <= 3'd0;
            else if (!solved)
                fresh <= fresh + 3'd1;
            legs_total_q   <= legs_total;
            middle_total_q <= middle_total;
            middle_apart_q <= middle_apart;
            share_q        <= share;
            middle_share_q <= middle_share;
            mean_q         <= mean;
            mean_code_q    <= mean_code;
            gain_q         <= gain_clamped;
            match_q        <= match;
        end
    end

    // time the middle legs against K
    // A leg one middle code up (or down) moves the phase by one middle step
    // plus the distance of its fine code from the match, so the ratio is K
    // over that leg's time less that distance. Both divisions start when the
    // fine legs have given K.
    lasma_divider #(.WIDTH(13)) divide_up (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .start    (active && phase == HOME && solved && !up_ready && !divide_up_busy && !divide_up_done),
        .dividend (gain_narrow),
        .divisor  ({6'd0, time_up}),
        .quotient (quotient_up),
        .busy     (divide_up_busy),
        .done     (divide_up_done)
    );

    lasma_divider #(.WIDTH(13)) divide_down (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .start    (active && phase == HOME && solved && !down_ready && !divide_down_busy && !divide_down_done),
        .dividend (gain_narrow),
        .divisor  ({6'd0, time_down}),
        .quotient (quotient_down),
        .busy     (divide_down_busy),
        .done     (divide_down_done)
    );

    assign ratio_up_next   = ratio_of(quotient_up, -offset);
    assign ratio_down_next = ratio_of(quotient_down, offset);
    assign ready           = active && phase == FINISH && up_ready && down_ready;

    // hand over the integrator
    assign centre       = {match_q, 4'd0};
    assign filter_load  = ready;
    assign filter_value = centre;

    // move the middle code towards a far match
    // A coarse legs' match outside 20 to 43 moves the middle code one step
    // towards it before any other leg, so the fine legs measure the match
    // at the code TRACK starts from. The other legs aim 18 codes, about one
    // middle step, the other way.
    always_comb begin
        middle_shift = 2'sd0;
        if (active && phase == AIM && solved) begin
            if (match_code > AIM_HIGH)
                middle_shift = 2'sd1;
            else if (match_code < AIM_LOW)
                middle_shift = -2'sd1;
        end
    end

    // drive the banks
    // The coarse legs run at the bank's ends, the middle legs one middle code
    // either side at the coarse legs' match, the fine legs 16 codes either
    // side of it, and the phase goes home 16 above the fine legs' match. The
    // fine legs come last, closest to TRACK, because the ring's own frequency
    // wander is the largest error of the match. The match code holds the
    // phase while the ratios' divisions finish.
    always_comb begin
        case (phase)
            COARSE_LATE:               sweep_code = 6'd63;
            MIDDLE_LATE, MIDDLE_EARLY,
            TURN:                      sweep_code = aim_code;
            FINE_LATE:                 sweep_code = high_code;
            FINE_EARLY:                sweep_code = low_code;
            HOME:                      sweep_code = solved ? raised(match_code) : high_code;
            FINISH:                    sweep_code = match_code;
            default:                   sweep_code = 6'd0;
        endcase
        if (phase == MIDDLE_LATE)
            middle_step = 2'sd1;
        else if (phase == MIDDLE_EARLY || phase == TURN)
            middle_step = -2'sd1;
        else
            middle_step = 2'sd0;
    end

    // step the legs
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= TO_EARLY;
            total        <= 9'd0;
            high_code    <= 6'd63;
            low_code     <= 6'd0;
            timing       <= 1'b0;
            timed        <= 7'd0;
            time_high    <= 7'd0;
            time_low     <= 7'd0;
            time_up      <= 7'd0;
            time_down    <= 7'd0;
            aim_code     <= 6'd32;
            up_ready     <= 1'b0;
            down_ready   <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            ratio_up     <= 14'd4096;
            ratio_down   <= 14'd4096;
            kp           <= 16'd0;
            sweep_cycles <= 6'd0;
        end else if (start) begin
            phase      <= TO_EARLY;
            total      <= 9'd0;
            high_code  <= 6'd63;
            low_code   <= 6'd0;
            timing     <= 1'b0;
            timed      <= 7'd0;
            up_ready   <= 1'b0;
            down_ready <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else if (active && !done && !fail) begin
            total <= total + 9'd1;
            if (total == 9'(LIMIT_CYCLES - 1))
                fail <= 1'b1;
            if (divide_up_done)
                up_ready <= 1'b1;
            if (divide_down_done)
                down_ready <= 1'b1;

            // time the legs
            if (leg_late || leg_early) begin
                if (timing)
                    timed <= timed_next;
                if (!timing && ((leg_late && late_start) || (leg_early && early_start)))
                    timing <= 1'b1;
                if (leg_done) begin
                    timing <= 1'b0;
                    timed  <= 7'd0;
                end
            end

            case (phase)
                TO_EARLY: if (early_end) phase <= COARSE_LATE;

                COARSE_LATE: if (leg_done) begin
                    time_high <= timed_next;
                    phase     <= COARSE_EARLY;
                end

                COARSE_EARLY: if (leg_done) begin
                    time_low <= timed_next;
                    phase    <= AIM;
                end

                // aim the other legs at the coarse legs' match
                AIM: if (solved) begin
                    if (match_code > AIM_HIGH) begin
                        aim_code  <= match_code - STEP_GUESS;
                        high_code <= raised(match_code - STEP_GUESS);
                        low_code  <= lowered(match_code - STEP_GUESS);
                    end else if (match_code < AIM_LOW) begin
                        aim_code  <= match_code + STEP_GUESS;
                        high_code <= raised(match_code + STEP_GUESS);
                        low_code  <= lowered(match_code + STEP_GUESS);
                    end else begin
                        aim_code  <= match_code;
                        high_code <= raised(match_code);
                        low_code  <= lowered(match_code);
                    end
                    phase <= MIDDLE_LATE;
                end

                MIDDLE_LATE: if (leg_done) begin
                    time_up <= timed_next;
                    phase   <= MIDDLE_EARLY;
                end

                MIDDLE_EARLY: if (leg_done) begin
                    time_down <= timed_next;
                    phase     <= TURN;
                end

                // run on until the window's early end, where the fine legs start
                TURN: if (saturated_early && solved) begin
                    high_code <= raised(fine_aim);
                    low_code  <= lowered(fine_aim);
                    phase     <= FINE_LATE;
                end

                FINE_LATE: if (leg_done) begin
                    time_high <= timed_next;
                    phase     <= FINE_EARLY;
                end

                FINE_EARLY: if (leg_done) begin
                    time_low <= timed_next;
                    phase    <= HOME;
                end

                // return to the lock point
                // The codes act two samples after the one that reads the
                // crossing, so the phase is turned one tap early.
                HOME: if (solved && in_range && error >= -5'sd1) phase <= FINISH;

                FINISH: if (ready) begin
                    done         <= 1'b1;
                    kp           <= kp_product[25:10];
                    sweep_cycles <= (legs_total < 8'd6) ? 6'd6 : (legs_total > 8'd63) ? 6'd63 : legs_total[5:0];
                    ratio_up     <= ratio_up_next;
                    ratio_down   <= ratio_down_next;
                end

                default: phase <= TO_EARLY;
            endcase
        end
    end

endmodule
