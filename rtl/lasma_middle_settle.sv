// Middle bank settle

module lasma_middle_settle #(
    parameter int TRY_CYCLES = 256
) (
    input  logic              clk_ref,
    input  logic              rst_n,
    input  logic              start,
    input  logic              active,
    input  logic [5:0]        start_coarse,
    input  logic              word_in_range,
    input  logic signed [4:0] word_error,
    input  logic [3:0]        word_edges,
    output logic [5:0]        coarse,
    output logic [5:0]        middle,
    output logic [5:0]        coarse_next,
    output logic [5:0]        middle_next,
    output logic              done,
    output logic              fail,
    output logic              retry,
    output logic signed [4:0] drift_change,
    output logic [1:0]        drift_shift
);

    // The level is the middle code in Q6.6, and one coarse step is taken as
    // 26 middle codes (25.2 to 26.3 over the bands and corners).
    localparam logic signed [13:0] CARRY_STEP   = 14'sd1664;
    localparam logic signed [13:0] HALF_CODE    = 14'sd32;
    localparam logic signed [13:0] START_LEVEL  = 14'sd2048;
    localparam int                 CROSS_WINDOW = 12;
    localparam int                 TRAP_WAIT    = 32;
    localparam int                 CAPTURE_WAIT = 24;
    localparam logic [2:0]         KICK_LARGE   = 3'd5;
    localparam logic [2:0]         KICK_MEDIUM  = 3'd3;
    localparam logic [2:0]         KICK_SMALL   = 3'd1;

    // cycles that a held code takes to reach the samples that MIDDLE reads
    localparam logic [2:0]         HOLD_WAIT    = 3'd4;

    typedef enum logic [1:0] {AVERAGE, CAPTURE, HOLD} mode_t;

    // the decoded word and the edge count, a cycle late
    logic               in_range;
    logic signed [4:0]  error;
    logic [3:0]         edges;

    // state
    mode_t              mode, mode_next;
    logic signed [13:0] level, level_next;
    logic [5:0]         base, base_next;
    logic [2:0]         kick_shift, kick_next;
    logic               sign_late;
    logic               sign_valid;
    logic               previous_in_range;
    logic [2:0]         slip_age;
    logic               pending;
    logic               pending_late;
    logic signed [6:0]  pending_sum;
    logic [5:0]         pending_samples;
    logic [1:0]         pending_wait;
    logic               started, started_next;
    logic               start_late, start_late_next;
    logic signed [6:0]  sum, sum_next;
    logic [5:0]         samples, samples_next;
    logic [6:0]         wait_count, wait_next;
    logic [5:0]         hold_code, hold_code_next;
    logic [2:0]         hold_wait, hold_wait_next;
    logic [3:0]         hold_count, hold_count_next;
    logic signed [4:0]  hold_first, hold_second, hold_fourth;
    logic               hold_slipped;
    logic               nudge_half, nudge_half_next;
    logic               drift_late, drift_late_next;
    logic               drift_early, drift_early_next;
    logic               hold_again, hold_again_next;
    logic [5:0]         again_code;
    logic               second;
    logic [8:0]         cycle;
    logic               done_next;
    logic               fail_next;
    logic               rail_next;
    logic signed [13:0] code_next;

    // decisions
    logic               late;
    logic               crossing;
    logic               slip;
    logic               confirm_now;
    logic               confirm_late;
    logic               confirmed;
    logic               confirmed_late;
    logic signed [6:0]  confirmed_sum;
    logic [5:0]         confirmed_samples;
    logic signed [6:0]  sum_in;
    logic [5:0]         samples_in;
    logic               hold_central;
    logic [6:0]         fraction;
    logic [6:0]         fraction_now;
    logic signed [6:0]  sum_up;
    logic signed [6:0]  sum_down;
    logic [6:0]         fraction_up;
    logic [6:0]         fraction_down;
    logic [6:0]         fraction_pending;
    logic signed [13:0] average_step;
    logic [3:0]         hold_valid;
    logic [3:0]         hold_span;
    logic signed [4:0]  hold_last;
    logic signed [5:0]  hold_change;
    logic [5:0]         hold_magnitude;
    logic signed [13:0] hold_step;
    logic signed [13:0] held_level;
    logic               rounds_back;
    logic               repeat_here;
    logic               try_over;
    logic               retry_next;
    logic [5:0]         level_code;
    logic [5:0]         retry_coarse;
    logic signed [13:0] retry_level;
    logic               hold_crossed;
    logic               evaluate;
    logic               freeze;
    logic signed [8:0]  target;
    logic signed [8:0]  placed;
    logic signed [7:0]  placed_coarse;

    // take the word a cycle late
    // The word is captured on the falling edge of clk_ref, and MIDDLE's
    // arithmetic needs about a whole reference period at the slow corner,
    // so MIDDLE reads the word and the edge count that came with it through
    // one more register. Its kicks then act a cycle later than before, and
    // a hold waits one cycle more (HOLD_WAIT) before its first sample.
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            in_range <= 1'b0;
            error    <= -5'sd9;
            edges    <= 4'd1;
        end else begin
            in_range <= word_in_range;
            error    <= word_error;
            edges    <= word_edges;
        end
    end

    // round a level to a code
    function automatic logic signed [13:0] code_of(input logic signed [13:0] value);
        return (value + HALF_CODE) >>> 6;
    endfunction

    // divide two counts
    // Returns a/b in Q1.6 for a <= b, one compare and subtract a bit.
    function automatic logic [6:0] ratio(input logic [5:0] a, input logic [5:0] b);
        logic [6:0] remainder;
        logic [6:0] result;
        remainder = {1'b0, a};
        result    = 7'd0;
        for (int i = 6; i >= 0; i--) begin
            if (remainder >= {1'b0, b}) begin
                result[i] = 1'b1;
                remainder = remainder - {1'b0, b};
            end
            remainder = remainder << 1;
        end
        return result;
    endfunction

    // read the sign
    // The odd error never reads zero, so every sample has a side.
    assign late     = (error > 5'sd0);
    assign crossing = sign_valid && (late != sign_late);

    // confirm a crossing at the lock point
    // The sign also flips where the word carries the reference's falling
    // edge, half a period away. A crossing at the lock point passes through
    // the window or, 40 ps beyond it, through the reference edge itself,
    // where the edge counter slips within three cycles; one at half a period
    // does neither and is not counted.
    assign slip         = (edges != 4'd1);
    assign confirm_now  = crossing && (in_range || previous_in_range || slip || slip_age <= 3'd3);
    assign confirm_late = pending && slip && !crossing;
    assign confirmed         = confirm_now || confirm_late;
    assign confirmed_late    = confirm_now ? late : pending_late;
    assign confirmed_sum     = confirm_now ? sum : pending_sum;
    assign confirmed_samples = confirm_now ? samples : pending_samples;

    // count every cycle since the window opened
    assign sum_in     = late ? sum + 7'sd1 : sum - 7'sd1;
    assign samples_in = (samples == 6'd63) ? samples : samples + 6'd1;

    // average over whole crossing periods
    // Between two crossings in the same direction the phase has come back,
    // so the mean code over them is the one that matches N times fref.
    // The division takes most of a reference period at the slow corner, so
    // it is done a cycle ahead. A sum is averaged only in a window that was
    // open in the cycle before, where the sum moved by one towards the side
    // of that cycle's sample and the count by one, so both outcomes are
    // divided then and the side (sign_late) picks one. A pending crossing
    // keeps the division of the cycle that set it.
    assign sum_up   = sum + 7'sd1;
    assign sum_down = sum - 7'sd1;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            fraction_up   <= 7'd0;
            fraction_down <= 7'd0;
        end else begin
            fraction_up   <= ratio((sum_up < 0) ? 6'(-sum_up) : 6'(sum_up), samples_in);
            fraction_down <= ratio((sum_down < 0) ? 6'(-sum_down) : 6'(sum_down), samples_in);
        end
    end

    assign fraction_now = sign_late ? fraction_up : fraction_down;
    assign fraction     = confirm_now ? fraction_now : fraction_pending;
    assign average_step = 14'({7'd0, fraction} << kick_shift);

    // measure drift while held
    // Samples 0, 2, 4 and 8 after the code settles give the drift over the
    // longest span that stayed in range. One middle code moves the phase
    // by about one error unit a cycle at every corner.
    assign hold_valid = (in_range || hold_count == 4'd0) ? hold_count : hold_count - 4'd1;

    always_comb begin
        if (hold_valid >= 4'd8)      hold_span = 4'd8;
        else if (hold_valid >= 4'd4) hold_span = 4'd4;
        else                         hold_span = 4'd2;
    end

    assign hold_central   = (hold_code >= 6'd16) && (hold_code <= 6'd47);
    assign hold_last      = (hold_span == hold_count) ? error
                          : (hold_span == 4'd4) ? hold_fourth : hold_second;
    assign hold_change    = 6'(hold_last) - 6'(hold_first);
    assign hold_magnitude = (hold_change < 0) ? 6'(-hold_change) : 6'(hold_change);
    // A change of four over eight samples steps a whole code, since half a
    // code would round back onto the same code in one direction.
    assign hold_step      = (hold_span == 4'd8) ? ((hold_magnitude == 6'd4) ? 14'(hold_change) <<< 4
                                                                         : 14'(hold_change) <<< 3)
                          : (hold_span == 4'd4) ? 14'(hold_change) <<< 4 : 14'(hold_change) <<< 5;
    assign held_level     = 14'({2'd0, hold_code, 6'd0});
    assign rounds_back    = (hold_change != 6'sd0) && (code_of(held_level - hold_step) == 14'(hold_code));
    assign repeat_here    = hold_again && (again_code == hold_code);
    assign hold_crossed   = (hold_change > 0 && drift_early) || (hold_change < 0 && drift_late);

    assign evaluate = (mode == HOLD) && (hold_wait == HOLD_WAIT)
                      && (!in_range || hold_count == 4'd8
                          || (hold_count == 4'd4 && hold_central && hold_magnitude == 6'd0));

    // freeze on a small drift
    // Within eight samples the phase may move two units, or four when the
    // hold before, on the neighbouring code, drifted the other way (the
    // drift then changes sign between the two codes, so this one is one of
    // the two nearest); within four samples not at all. Each sample reads
    // to a unit either side, so two units over eight samples is at most half
    // a unit a cycle, a quarter of the fine span at ff, N = 10, where a
    // middle code is the fewest units. A change of four with no crossing
    // could lie a whole middle code from the nearest one there, so the loop
    // tries the neighbour first. Every held cycle must also bring exactly one
    // feedback edge, so a feedback clock at half the rate, whose words each
    // stand for two cycles, never freezes.
    assign freeze   = evaluate && in_range && hold_central && !hold_slipped && !slip
                      && ((hold_span == 4'd8 && (hold_magnitude <= 6'd2 || (hold_magnitude == 6'd4 && hold_crossed)))
                          || (hold_span == 4'd4 && hold_count == 4'd4 && hold_magnitude == 6'd0));

    // choose the next step
    always_comb begin
        mode_next       = mode;
        level_next      = level;
        base_next       = base;
        kick_next       = kick_shift;
        started_next    = started;
        start_late_next = start_late;
        sum_next        = sum;
        samples_next    = samples;
        wait_next       = (wait_count == 7'd127) ? wait_count : wait_count + 7'd1;
        hold_code_next  = hold_code;
        hold_wait_next  = hold_wait;
        hold_count_next = hold_count;
        nudge_half_next = nudge_half;
        drift_late_next  = drift_late;
        drift_early_next = drift_early;
        hold_again_next = hold_again;
        done_next       = 1'b0;
        rail_next       = 1'b0;

        case (mode)
            AVERAGE: begin
                sum_next     = sum_in;
                samples_next = samples_in;
                if (confirmed && !started) begin
                    started_next    = 1'b1;
                    start_late_next = confirmed_late;
                    sum_next        = sum_in - confirmed_sum;
                    samples_next    = samples_in - confirmed_samples;
                    wait_next       = 7'd0;
                end else if (confirmed && confirmed_late == start_late && confirmed_samples >= 6'(CROSS_WINDOW)) begin
                    level_next   = (confirmed_sum < 0) ? level + average_step : level - average_step;
                    started_next = 1'b0;
                    sum_next     = 7'sd0;
                    samples_next = 6'd0;
                    wait_next    = 7'd0;
                    if (kick_shift == KICK_MEDIUM) begin
                        mode_next        = CAPTURE;
                        kick_next        = KICK_SMALL;
                        nudge_half_next  = 1'b0;
                        hold_again_next  = 1'b0;
                        drift_late_next  = 1'b0;
                        drift_early_next = 1'b0;
                    end else begin
                        kick_next = KICK_MEDIUM;
                    end
                end else if (!started && wait_count > 7'(TRAP_WAIT) && kick_shift != KICK_LARGE) begin
                    kick_next    = kick_shift + 3'd2;
                    sum_next     = 7'sd0;
                    samples_next = 6'd0;
                    wait_next    = 7'd0;
                end else if (started && wait_count > 7'(TRAP_WAIT + CROSS_WINDOW)) begin
                    // the kick did not trap the phase
                    kick_next    = KICK_LARGE;
                    started_next = 1'b0;
                    sum_next     = 7'sd0;
                    samples_next = 6'd0;
                    wait_next    = 7'd0;
                end
            end

            CAPTURE: begin
                if (wait_count >= 7'(CAPTURE_WAIT)) begin
                    mode_next    = AVERAGE;
                    kick_next    = KICK_MEDIUM;
                    started_next = 1'b0;
                    wait_next    = 7'd0;
                end else if (in_range && ((drift_late && error <= -5'sd3) || (drift_early && error >= 5'sd1)
                                          || (!drift_late && !drift_early && error >= -5'sd3 && error <= 5'sd3))) begin
                    // hold from the side the last drift leaves room on
                    mode_next       = HOLD;
                    hold_code_next  = 6'(code_of(level));
                    hold_wait_next  = 3'd0;
                    hold_count_next = 4'd0;
                end
            end

            HOLD: begin
                if (hold_wait != HOLD_WAIT) begin
                    hold_wait_next = hold_wait + 3'd1;
                end else if (!evaluate) begin
                    hold_count_next = hold_count + 4'd1;
                end else if (freeze) begin
                    done_next = 1'b1;
                end else if (hold_valid >= 4'd2) begin
                    // A step that rounds back onto the held code for the
                    // second time on that code moves a whole code instead, so
                    // a lock point about half a code away cannot keep the
                    // same code held until the try's limit.
                    level_next       = (rounds_back && repeat_here)
                                       ? held_level - ((hold_change > 0) ? 14'sd64 : -14'sd64)
                                       : held_level - hold_step;
                    hold_again_next  = rounds_back && !repeat_here;
                    drift_late_next  = (hold_change > 0);
                    drift_early_next = (hold_change < 0);
                    if (in_range && hold_count == 4'd8) begin
                        hold_code_next  = 6'(code_of(level_next));
                        hold_wait_next  = 3'd0;
                        hold_count_next = 4'd0;
                    end else begin
                        mode_next = CAPTURE;
                        kick_next = KICK_SMALL;
                        wait_next = 7'd0;
                    end
                end else begin
                    // left the window too soon to measure: step by its side
                    level_next      = late ? level - (nudge_half ? 14'sd32 : 14'sd64)
                                           : level + (nudge_half ? 14'sd32 : 14'sd64);
                    nudge_half_next = 1'b1;
                    hold_again_next = 1'b0;
                    mode_next       = CAPTURE;
                    kick_next       = KICK_SMALL;
                    wait_next       = 7'd0;
                end
            end

            default: mode_next = AVERAGE;
        endcase

        // carry into coarse
        // A level outside the central half moves one coarse step, so the
        // frozen middle code keeps half the bank on either side. A carry
        // step is 26 whole codes, so the carried level's code is the code
        // before the carry moved by 26, which keeps the carry's adder off
        // the path to the banks.
        code_next = code_of(level_next);
        if (code_next < 14'sd16) begin
            level_next = level_next + CARRY_STEP;
            code_next  = code_next + 14'sd26;
            if (base == 6'd0) rail_next = 1'b1;
            else              base_next = base - 6'd1;
        end else if (code_next > 14'sd47) begin
            level_next = level_next - CARRY_STEP;
            code_next  = code_next - 14'sd26;
            if (base == 6'd63) rail_next = 1'b1;
            else               base_next = base + 6'd1;
        end
        if (mode_next == HOLD && base_next != base)
            hold_code_next = 6'(code_next);
    end

    // give up the try
    // A try that has not frozen within TRY_CYCLES, or carries past a coarse
    // rail, starts once more from the held coarse code, or from the
    // neighbour on the level's side when the level would land in the central
    // half there. The second try keeps the level and starts with the medium
    // kick, since the level already lies near the lock point; a kick that
    // does not trap widens as in the first try. A failed second try fails
    // the attempt.
    assign try_over   = (cycle == 9'(TRY_CYCLES - 1)) || rail_next;
    assign retry_next = try_over && !done_next && !second;
    assign fail_next  = try_over && !done_next && second;
    assign level_code = 6'(code_of(level));

    always_comb begin
        if (level_code <= 6'd21 && base != 6'd0) begin
            retry_coarse = base - 6'd1;
            retry_level  = level + CARRY_STEP;
        end else if (level_code >= 6'd42 && base != 6'd63) begin
            retry_coarse = base + 6'd1;
            retry_level  = level - CARRY_STEP;
        end else begin
            retry_coarse = base;
            retry_level  = level;
        end
    end

    // place the code on the two banks
    // The kick moves the code by 2, 8 or 32 codes towards the phase error,
    // and a code outside the middle bank borrows whole coarse steps, at
    // most two: each borrow moves the code by 26, and the two ranges that
    // need one or two are told apart at once rather than one after the
    // other.
    always_comb begin
        if (mode_next == HOLD)
            target = {3'd0, hold_code_next};
        else if (late)
            target = 9'(code_next) - (9'sd1 <<< kick_next);
        else
            target = 9'(code_next) + (9'sd1 <<< kick_next);

        if (target < -9'sd26) begin
            placed        = target + 9'sd52;
            placed_coarse = {2'd0, base_next} - 8'sd2;
        end else if (target < 9'sd0) begin
            placed        = target + 9'sd26;
            placed_coarse = {2'd0, base_next} - 8'sd1;
        end else if (target <= 9'sd63) begin
            placed        = target;
            placed_coarse = {2'd0, base_next};
        end else if (target <= 9'sd89) begin
            placed        = target - 9'sd26;
            placed_coarse = {2'd0, base_next} + 8'sd1;
        end else begin
            placed        = target - 9'sd52;
            placed_coarse = {2'd0, base_next} + 8'sd2;
        end
        if (placed < 0)               placed = 9'sd0;
        if (placed > 9'sd63)          placed = 9'sd63;
        if (placed_coarse < 0)        placed_coarse = 8'sd0;
        if (placed_coarse > 8'sd63)   placed_coarse = 8'sd63;
    end

    // expose the next codes
    always_comb begin
        if (start) begin
            coarse_next = start_coarse;
            middle_next = 6'd32;
        end else if (active && !done && !fail && retry_next) begin
            coarse_next = retry_coarse;
            middle_next = 6'(code_of(retry_level));
        end else if (active && !done && !fail) begin
            coarse_next = 6'(placed_coarse);
            middle_next = 6'(placed);
        end else begin
            coarse_next = coarse;
            middle_next = middle;
        end
    end

    // register the step
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            mode         <= AVERAGE;
            level        <= START_LEVEL;
            base         <= 6'd32;
            kick_shift   <= KICK_LARGE;
            sign_late    <= 1'b0;
            sign_valid   <= 1'b0;
            previous_in_range <= 1'b0;
            slip_age     <= 3'd7;
            pending      <= 1'b0;
            pending_late <= 1'b0;
            pending_sum  <= 7'sd0;
            pending_samples <= 6'd0;
            fraction_pending <= 7'd0;
            pending_wait <= 2'd0;
            started      <= 1'b0;
            start_late   <= 1'b0;
            sum          <= 7'sd0;
            samples      <= 6'd0;
            wait_count   <= 7'd0;
            hold_code    <= 6'd32;
            hold_wait    <= 3'd0;
            hold_count   <= 4'd0;
            hold_first   <= 5'sd0;
            hold_second  <= 5'sd0;
            hold_fourth  <= 5'sd0;
            hold_slipped <= 1'b0;
            nudge_half   <= 1'b0;
            drift_late   <= 1'b0;
            drift_early  <= 1'b0;
            hold_again   <= 1'b0;
            again_code   <= 6'd32;
            second       <= 1'b0;
            retry        <= 1'b0;
            cycle        <= 9'd0;
            done         <= 1'b0;
            fail         <= 1'b0;
            drift_change <= 5'sd0;
            drift_shift  <= 2'd0;
            coarse       <= 6'd32;
            middle       <= 6'd32;
        end else if (start || (active && !done && !fail && retry_next)) begin
            mode       <= AVERAGE;
            level      <= start ? START_LEVEL : retry_level;
            base       <= start ? start_coarse : retry_coarse;
            kick_shift <= start ? KICK_LARGE : KICK_MEDIUM;
            sign_valid <= 1'b0;
            previous_in_range <= 1'b0;
            slip_age   <= 3'd7;
            pending    <= 1'b0;
            started    <= 1'b0;
            sum        <= 7'sd0;
            samples    <= 6'd0;
            wait_count <= 7'd0;
            nudge_half <= 1'b0;
            drift_late <= 1'b0;
            drift_early <= 1'b0;
            hold_again <= 1'b0;
            second     <= !start;
            retry      <= !start;
            cycle      <= 9'd0;
            done       <= 1'b0;
            fail       <= 1'b0;
            coarse     <= start ? start_coarse : retry_coarse;
            middle     <= start ? 6'd32 : 6'(code_of(retry_level));
        end else if (active && !done && !fail) begin
            retry      <= 1'b0;
            mode       <= mode_next;
            level      <= level_next;
            base       <= base_next;
            kick_shift <= kick_next;
            sign_late  <= late;
            sign_valid <= 1'b1;
            started    <= started_next;
            start_late <= start_late_next;
            sum        <= sum_next;
            samples    <= samples_next;
            wait_count <= wait_next;
            hold_code  <= hold_code_next;
            hold_wait  <= hold_wait_next;
            hold_count <= hold_count_next;
            nudge_half <= nudge_half_next;
            drift_late <= drift_late_next;
            drift_early <= drift_early_next;
            hold_again <= hold_again_next;
            if (mode == HOLD && evaluate && !freeze && hold_valid >= 4'd2)
                again_code <= hold_code;
            cycle      <= cycle + 9'd1;
            previous_in_range <= in_range;
            hold_slipped <= (mode == HOLD && hold_wait == HOLD_WAIT) && (hold_slipped || slip);
            slip_age   <= slip ? 3'd0 : (slip_age == 3'd7) ? slip_age : slip_age + 3'd1;
            if (crossing && !confirm_now) begin
                pending         <= 1'b1;
                pending_late    <= late;
                pending_sum     <= sum;
                pending_samples <= samples;
                fraction_pending <= fraction_now;
                pending_wait    <= 2'd0;
            end else if (confirm_late || (pending && pending_wait == 2'd3) || mode_next != AVERAGE
                         || samples_next == 6'd0) begin
                pending <= 1'b0;
            end else if (pending) begin
                pending_wait <= pending_wait + 2'd1;
            end
            done       <= done_next;
            fail       <= fail_next;
            coarse     <= 6'(placed_coarse);
            middle     <= 6'(placed);
            if (mode == HOLD && hold_wait == HOLD_WAIT && in_range) begin
                if (hold_count == 4'd0) hold_first  <= error;
                if (hold_count == 4'd2) hold_second <= error;
                if (hold_count == 4'd4) hold_fourth <= error;
            end
            if (done_next) begin
                drift_change <= hold_change[4:0];
                drift_shift  <= (hold_span == 4'd8) ? 2'd3 : 2'd2;
            end
        end
    end

endmodule
