// LASMA logic testbench
`timescale 1ps/1fs

module lasma_logic_tb;

    localparam real REF_PERIOD_PS  = 4000.0;
    localparam real TAP_PS         = 8.0;
    localparam real LOCK_CENTRE_PS = 40.0;
    localparam real FB_OFFSET_PS   = 150.0;
    localparam real CODE_DELAY_PS  = 40.0;
    localparam real FINE_STEP_HZ   = -300.0e3;

    localparam logic [2:0] STATE_RESET = 3'd0;
    localparam logic [2:0] STATE_TRACK = 3'd4;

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

    localparam logic [2:0] STATE_COARSE = 3'd1;
    localparam logic [2:0] STATE_MIDDLE = 3'd2;
    localparam logic [2:0] STATE_NORM   = 3'd3;

    // cycles the user guide states: lock from a restart, one MIDDLE try, one attempt, cal_fail after three attempts
    localparam int LOCK_LIMIT_CYCLES     = 1000;
    localparam int TRY_CYCLES            = 256;
    localparam int ATTEMPT_CYCLES        = 16 + 408 + 2 * TRY_CYCLES + 384 + 512;
    localparam int CAL_FAIL_LIMIT_CYCLES = 3 * ATTEMPT_CYCLES;

    logic        clk_ref;
    logic        clk_fb;
    logic        rst_n;
    logic [7:0]  tdc_q;
    logic        reg_write;
    logic [4:0]  reg_address;
    logic [15:0] reg_write_data;
    logic [15:0] reg_read_data;
    logic [5:0]  coarse;
    logic [5:0]  middle;
    logic [5:0]  fine;
    logic [2:0]  div_s;
    logic        lock;
    logic        cal_fail;
    logic        ref_lost;
    logic [2:0]  state;

    logic        fb_clk;
    logic [7:0]  tdc_word;
    logic        force_word;
    logic [7:0]  forced_word;

    logic              probe_in_range;
    logic              probe_early;
    logic              probe_late;
    logic signed [4:0] probe_error;
    logic [7:0]        probe_word;

    integer checks;
    integer failures;
    string  case_name;

    // instance the logic
    lasma_logic dut (
        .clk_ref        (clk_ref),
        .clk_fb         (fb_clk),
        .rst_n          (rst_n),
        .tdc_q          (tdc_q),
        .reg_write      (reg_write),
        .reg_address    (reg_address),
        .reg_write_data (reg_write_data),
        .reg_read_data  (reg_read_data),
        .coarse         (coarse),
        .middle         (middle),
        .fine           (fine),
        .div_s          (div_s),
        .lock           (lock),
        .cal_fail       (cal_fail),
        .ref_lost       (ref_lost),
        .state          (state)
    );

    // close the loop
    lasma_behav_feedback feedback (
        .coarse (coarse),
        .middle (middle),
        .fine   (fine),
        .div_s  (div_s),
        .fb_clk (fb_clk)
    );

    lasma_behav_tdc #(.TAP_PS(TAP_PS)) tdc (
        .start (clk_ref),
        .stop  (fb_clk),
        .q     (tdc_word)
    );

    assign tdc_q = force_word ? forced_word : tdc_word;

    // probe the decoder
    lasma_tdc_decode probe (
        .q        (probe_word),
        .in_range (probe_in_range),
        .early    (probe_early),
        .late     (probe_late),
        .error    (probe_error)
    );

    // report a check
    task automatic check(input bit condition, input string what);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("CHECK FAIL %s: %s at %0.1f ps", case_name, what, $realtime);
        end
    endtask

    // run the reference clock
    logic ref_running;
    real  ref_start_ps;

    initial begin
        clk_ref     = 1'b0;
        ref_running = 1'b0;
    end

    always begin
        wait (ref_running);
        #(ref_start_ps - $realtime);
        while (ref_running) begin
            clk_ref = 1'b1;
            #(REF_PERIOD_PS / 2.0);
            clk_ref = 1'b0;
            #(REF_PERIOD_PS / 2.0);
        end
    end

    // start reference at a time
    task automatic start_reference(input real first_edge_ps);
        ref_start_ps = (first_edge_ps > $realtime) ? first_edge_ps : $realtime;
        ref_running  = 1'b1;
    endtask

    // configure DCO law
    task automatic configure_dco;
        feedback.dco.f_hz          = 3.0e9;
        feedback.dco.coarse_ref    = 32.0;
        feedback.dco.middle_ref    = 32.0;
        feedback.dco.fine_ref      = 32.0;
        feedback.dco.hz_per_coarse = -60.0e6;
        feedback.dco.hz_per_middle = -2.0e6;
        feedback.dco.hz_per_fine   = FINE_STEP_HZ;
        feedback.dco.hz_per_fine2  = -400.0;
        feedback.dco.code_delay_ps = CODE_DELAY_PS;
        feedback.retime.delay_ps   = FB_OFFSET_PS;
    endtask

    // write one register
    task automatic write_register(input logic [4:0] address, input logic [15:0] data);
        @(negedge clk_ref);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge clk_ref);
        reg_write      = 1'b0;
    endtask

    // read one register
    task automatic read_register(input logic [4:0] address, output logic [15:0] data);
        reg_address = address;
        #1;
        data = reg_read_data;
    endtask

    // wait for TRACK
    task automatic wait_track(input integer limit, output bit reached);
        integer count;
        count = 0;
        while (state != STATE_TRACK && count < limit) begin
            @(posedge clk_ref);
            #1;
            count = count + 1;
        end
        reached = (state == STATE_TRACK);
    endtask

    // decode by the rule
    // The expected class follows from the end taps: q0 low means the
    // reference had not reached tap 0 (or its falling edge had), so early.
    task automatic expected_decode(input logic [7:0] word, output bit in_range, output bit early, output bit late,
                                   output integer error);
        integer ones;
        ones = 0;
        for (int i = 0; i < 8; i++)
            if (word[i]) ones = ones + 1;
        early    = (word[0] == 1'b0);
        late     = (word[0] == 1'b1) && (word[7] == 1'b1);
        in_range = !early && !late;
        error    = in_range ? 2 * ones - 9 : (late ? 9 : -9);
    endtask

    // check decode table
    task automatic case_decode_table;
        bit     in_range;
        bit     early;
        bit     late;
        integer error;

        // sweep every word
        for (int word = 0; word < 256; word++) begin
            probe_word = word[7:0];
            #1;
            expected_decode(word[7:0], in_range, early, late, error);
            check(probe_in_range == in_range && probe_early == early && probe_late == late
                  && probe_error == error,
                  $sformatf("word %08b decoded %0d%0d%0d error %0d", word[7:0],
                            probe_in_range, probe_early, probe_late, probe_error));
            check((probe_in_range + probe_early + probe_late) == 1,
                  $sformatf("word %08b not in exactly one class", word[7:0]));
        end

        // check named words
        probe_word = 8'b0000_1111;
        #1 check(probe_in_range && probe_error == -1, "word 00001111 (q7..q0) -1");
        probe_word = 8'b0001_1111;
        #1 check(probe_in_range && probe_error == 1, "word 00011111 +1");
        probe_word = 8'b1111_0000;
        #1 check(probe_early && !probe_in_range, "reversed-slope word q0..q3 low, q4..q7 high");
        probe_word = 8'b0000_0000;
        #1 check(probe_early && probe_error == -9, "all zeros early, -9");
        probe_word = 8'b1111_1111;
        #1 check(probe_late && probe_error == 9, "all ones late, +9");
        probe_word = 8'b0111_1111;
        #1 check(probe_in_range && probe_error == 5, "seven ones +5");
        probe_word = 8'b0000_0001;
        #1 check(probe_in_range && probe_error == -7, "one one -7");
        probe_word = 8'b1000_0001;
        #1 check(probe_late, "end taps high late");
    endtask

    // check decode over a period
    logic stop_edge;

    lasma_behav_tdc #(.TAP_PS(TAP_PS), .CLOCK_TO_Q_PS(10.0)) sweep_tdc (
        .start (clk_ref),
        .stop  (stop_edge),
        .q     ()
    );

    task automatic case_decode_sweep;
        real    reference_edge;
        real    offset;
        bit     expect_late;
        integer points;

        stop_edge = 1'b0;
        start_reference(4000.0);
        points = 0;

        // sweep stop over the period
        // With the taps at 8 to 64 ps a stop edge from 64 ps to the high time
        // plus one tap must read late, and from there to the next rising edge early.
        for (int cycle = 2; cycle < 2002; cycle++) begin
            reference_edge = cycle * REF_PERIOD_PS;
            offset = 2.0 * (cycle - 2) + 1.0;
            #(reference_edge + offset - $realtime);
            stop_edge = 1'b1;
            #20;
            probe_word = sweep_tdc.q;
            #1;
            stop_edge = 1'b0;
            if (offset >= 8.0 * TAP_PS && offset < REF_PERIOD_PS / 2.0 + TAP_PS) begin
                check(probe_late, $sformatf("stop %0.1f ps after reference reads %08b, not late", offset, probe_word));
            end else if (offset >= REF_PERIOD_PS / 2.0 + TAP_PS || offset < TAP_PS) begin
                check(probe_early, $sformatf("stop %0.1f ps after reference reads %08b, not early", offset, probe_word));
            end else begin
                check(probe_in_range && probe_error == 2 * $floor(offset / TAP_PS) - 9,
                      $sformatf("stop %0.1f ps after reference reads %08b error %0d", offset, probe_word, probe_error));
            end
            points = points + 1;
        end

        // check the high time +- 4 taps
        for (int taps = -4; taps <= 4; taps++) begin
            if (taps == 0) continue;
            reference_edge = (2100 + taps + 4) * REF_PERIOD_PS;
            offset = REF_PERIOD_PS / 2.0 + taps * TAP_PS + 1.0;
            #(reference_edge + offset - $realtime);
            stop_edge = 1'b1;
            #20;
            probe_word = sweep_tdc.q;
            #1;
            stop_edge = 1'b0;
            expect_late = (taps < 0);
            check(expect_late ? probe_late : probe_early,
                  $sformatf("high time %+0d taps reads %08b", taps, probe_word));
            if (taps == 4)
                check(probe_word == 8'b1111_0000, $sformatf("high time +4 taps word %08b, not the reversed slope", probe_word));
        end
        check(points == 2000, "sweep count");
        ref_running = 1'b0;
    endtask

    // check PI response to forced words
    // Each word is applied 1 ns after a rising edge, captured on the falling
    // edge and must act on the next rising edge.
    task automatic step_word(input logic [7:0] word, output integer code_before, output integer code_after_fall);
        #900;
        forced_word = word;
        code_before = fine;
        @(negedge clk_ref); #100;
        code_after_fall = fine;
        @(posedge clk_ref); #100;
    endtask

    function automatic integer floor_code(input real value);
        integer code;
        code = $rtoi($floor(value));
        if (code < 0) code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    // expect the filter's next code
    // Gains are multiples of 1/4096, so the real arithmetic here is exact.
    real pi_integral;

    function automatic integer expected_fine(input integer error, input real kp, input real ki,
                                             input real kp_small, input real ki_small);
        real gain_p;
        real gain_i;
        gain_p = (error >= -1 && error <= 1) ? kp_small : kp;
        gain_i = (error >= -1 && error <= 1) ? ki_small : ki;
        pi_integral = pi_integral - gain_i * error;
        if (pi_integral < 0.0) pi_integral = 0.0;
        if (pi_integral > 64.0 - 1.0 / 4096.0) pi_integral = 64.0 - 1.0 / 4096.0;
        return floor_code(pi_integral - gain_p * error);
    endfunction

    task automatic case_pi_response;
        bit          reached;
        integer      count;
        real         kp;
        real         ki;
        real         kp_small;
        real         ki_small;
        integer      expected;
        integer      code_before;
        integer      code_after_fall;
        logic [15:0] value;
        logic [7:0]  words [10];
        integer      errors [10];
        integer      targets [10];

        force_word  = 1'b1;
        forced_word = 8'b0000_1111;
        start_reference(4000.0);
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        write_register(ADDRESS_CONTROL, 16'h0043);
        wait_track(64, reached);
        check(reached, "TRACK not reached");
        #99;
        read_register(ADDRESS_KP, value);
        kp = value / 4096.0;
        read_register(ADDRESS_KI, value);
        ki = value / 4096.0;
        read_register(ADDRESS_KP_SMALL, value);
        kp_small = value / 4096.0;
        read_register(ADDRESS_KI_SMALL, value);
        ki_small = value / 4096.0;
        check(kp > kp_small && kp_small > 0.0 && ki > 0.0 && ki_small > 0.0, "gains for the response");
        pi_integral = 32.0;

        // step through both slopes and saturation
        // Each word's error and the code it gives with the reset gains.
        words   = '{8'b0000_1111, 8'b0001_1111, 8'b0011_1111, 8'b0000_1111, 8'b0000_0011,
                    8'b1111_1111, 8'b0000_0000, 8'b1111_0000, 8'b0111_1111, 8'b0000_0001};
        errors  = '{-1, 1, 3, -1, -5, 9, -9, -9, 5, -7};
        targets = '{32, 31, 29, 32, 36, 23, 40, 40, 27, 38};
        for (int k = 0; k < 10; k++) begin
            step_word(words[k], code_before, code_after_fall);
            check(code_after_fall == code_before, $sformatf("word %08b moved the code before its rising edge", words[k]));
            expected = expected_fine(errors[k], kp, ki, kp_small, ki_small);
            check(dut.tdc_error == errors[k], $sformatf("word %08b decoded %0d", words[k], dut.tdc_error));
            check(fine == expected && expected == targets[k],
                  $sformatf("word %08b (error %0d) gave fine %0d, expected %0d and %0d", words[k], errors[k], fine,
                            expected, targets[k]));
        end
        read_register(ADDRESS_INTEGRATOR, value);
        check(value == 16'($rtoi(pi_integral * 1024.0)), $sformatf("integrator reads %0d, expected %0d", value,
                                                                      $rtoi(pi_integral * 1024.0)));

        // set a word after the falling edge
        #2900;
        forced_word = 8'b0011_1111;
        @(posedge clk_ref); #100;
        check(fine == expected, $sformatf("word set after the falling edge acted one cycle early, fine %0d", fine));
        @(posedge clk_ref); #100;
        expected = expected_fine(3, kp, ki, kp_small, ki_small);
        check(fine == expected, $sformatf("word set after the falling edge gave fine %0d, expected %0d", fine, expected));

        // re-centre below the central half
        // Late words pull the integrator under 16, where the middle bank
        // steps down one code and the integrator gains the nominal ratio.
        forced_word = 8'b1111_1111;
        count = 0;
        while (middle == 6'd32 && count < 300) begin
            @(posedge clk_ref); #100;
            count = count + 1;
        end
        read_register(ADDRESS_INTEGRATOR, value);
        check(middle == 6'd31 && value >= 16'((16 + 15) * 1024) && value < 16'((16 + 16) * 1024),
              $sformatf("re-centring gave middle %0d, integrator %0d", middle, value));

        // rail without windup
        // With both banks at their rails re-centring has nowhere to go, and
        // a larger KI reaches each rail well inside the TRACK lock limit.
        write_register(ADDRESS_KI, 16'd1024);
        write_register(ADDRESS_COARSE, 16'd0);
        write_register(ADDRESS_MIDDLE, 16'd0);
        write_register(ADDRESS_CONTROL, 16'h0043);
        wait_track(64, reached);
        ki = 1024.0 / 4096.0;
        forced_word = 8'b1111_1111;
        repeat (60) @(posedge clk_ref);
        #100;
        check(fine == 0 && middle == 0 && coarse == 0, $sformatf("late for 60 cycles left codes %0d %0d %0d", coarse, middle, fine));
        read_register(ADDRESS_INTEGRATOR, value);
        check(value == 16'd0, $sformatf("integrator railed at %0d, not 0", value));
        pi_integral = 0.0;
        step_word(8'b0000_0000, code_before, code_after_fall);
        expected = expected_fine(-9, kp, ki, kp_small, ki_small);
        check(fine == expected, $sformatf("first early word after the rail gave fine %0d, expected %0d", fine, expected));
        write_register(ADDRESS_COARSE, 16'd63);
        write_register(ADDRESS_MIDDLE, 16'd63);
        write_register(ADDRESS_CONTROL, 16'h0043);
        wait_track(64, reached);
        repeat (60) @(posedge clk_ref);
        #100;
        check(fine == 63 && middle == 63 && coarse == 63, $sformatf("early for 60 cycles left codes %0d %0d %0d", coarse, middle, fine));
        read_register(ADDRESS_INTEGRATOR, value);
        check(value == 16'hFFFF, $sformatf("integrator top rail reads %0h", value));
        ref_running = 1'b0;
    endtask

    // monitor feedback edges
    real    fb_edge_ps;
    real    fb_previous_ps;
    real    phase_ps;
    real    fb_period_ps;
    integer fb_edges;

    initial fb_edges = 0;

    always @(posedge fb_clk) begin
        fb_previous_ps = fb_edge_ps;
        fb_edge_ps     = $realtime;
        fb_period_ps   = fb_edge_ps - fb_previous_ps;
        phase_ps       = fb_edge_ps - REF_PERIOD_PS * $floor(fb_edge_ps / REF_PERIOD_PS + 0.5) - LOCK_CENTRE_PS;
        fb_edges       = fb_edges + 1;
    end

    // close the loop from a phase error
    task automatic run_loop(input real phase_error_ps, input integer fine_offset, input integer lock_limit,
                            input integer cycles);
        bit     reached;
        integer cycle;
        integer lock_cycle;
        integer first_move;
        integer lock_drops;
        integer outside;
        real    period_sum;
        integer period_count;
        real    worst_phase;

        force_word = 1'b0;
        configure_dco;
        start_reference(4000.0);
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        write_register(ADDRESS_CONTROL, 16'h0041);
        if (fine_offset != 0)
            write_register(ADDRESS_FINE, 16'(32 + fine_offset));

        // start the DCO with the phase error
        // The law gives exactly 3.0 GHz at fine 32, so the error holds
        // through RESET and TRACK starts from it.
        feedback.dco.start(REF_PERIOD_PS * ($floor($realtime / REF_PERIOD_PS) + 2.0) + LOCK_CENTRE_PS + phase_error_ps
                           - FB_OFFSET_PS);

        cycle = 0;
        while (state != STATE_TRACK && cycle < 64) begin
            @(posedge clk_ref); #1;
            cycle = cycle + 1;
        end
        check(state == STATE_TRACK, "TRACK not reached");

        // track and watch
        lock_cycle   = -1;
        first_move   = 0;
        lock_drops   = 0;
        outside      = 0;
        period_sum   = 0.0;
        period_count = 0;
        worst_phase  = 0.0;
        for (cycle = 1; cycle <= cycles; cycle++) begin
            @(posedge clk_ref); #200;
            if (first_move == 0 && fine != 32 + fine_offset)
                first_move = (fine > 32 + fine_offset) ? 1 : -1;
            if (lock && lock_cycle < 0)
                lock_cycle = cycle;
            if (!lock && lock_cycle >= 0)
                lock_drops = lock_drops + 1;
            if (cycle > cycles - 20) begin
                if (!dut.in_range || dut.tdc_error > 1 || dut.tdc_error < -1)
                    outside = outside + 1;
                period_sum   = period_sum + fb_period_ps;
                period_count = period_count + 1;
                if ($abs(phase_ps) > worst_phase)
                    worst_phase = $abs(phase_ps);
            end
        end

        // judge the run
        $display("CASE %s lock at cycle %0d, last 20 cycles worst phase %0.2f ps, mean fb period %0.4f ps, fine %0d",
                 case_name, lock_cycle, worst_phase, period_sum / period_count, fine);
        check(lock_cycle > 0 && lock_cycle <= lock_limit, $sformatf("lock at cycle %0d, limit %0d", lock_cycle, lock_limit));
        check(lock_cycle < 0 || lock_cycle >= 32, $sformatf("lock at cycle %0d, before 32 qualifying cycles", lock_cycle));
        check(lock_drops == 0, $sformatf("lock dropped %0d times", lock_drops));
        check(outside == 0, $sformatf("%0d of the last 20 samples outside +-1 code", outside));
        check($abs(period_sum / period_count - REF_PERIOD_PS) < 0.001 * REF_PERIOD_PS,
              $sformatf("mean fb period %0.3f ps", period_sum / period_count));
        check(worst_phase < 2.0 * TAP_PS, $sformatf("final phase %0.2f ps", worst_phase));
        if (phase_error_ps > 0.0 && fine_offset == 0)
            check(first_move < 0, "late start did not lower the fine code first");
        if (phase_error_ps < 0.0 && fine_offset == 0)
            check(first_move > 0, "early start did not raise the fine code first");
        check(feedback.dco.fault == 0, "behavioural DCO fault");
        ref_running = 1'b0;
    endtask

    // set a corner's DCO law and TDC tap
    // Band ends and taps of the DCO and TDC benches (schematic); the law is
    // the capacitance law of the banks, period = k (d + C).
    task automatic configure_corner(input string corner, input integer seed);
        configure_dco;
        if (corner == "ss") begin
            feedback.dco.set_band(1.15, 0.915e9, 4.077e9);
            tdc.tap_ps = 11.2;
        end else if (corner == "ff") begin
            feedback.dco.set_band(0.85, 2.100e9, 7.488e9);
            tdc.tap_ps = 6.46;
        end else begin
            feedback.dco.set_band(1.0, 1.369e9, 5.556e9);
            tdc.tap_ps = 8.34;
        end
        feedback.dco.scale        = 1.0;
        feedback.retime.seed      = seed;
        if (!$value$plusargs("jitter=%f", feedback.retime.jitter_ps))
            feedback.retime.jitter_ps = 1.0;
    endtask

    // follow the loop for a number of cycles
    integer cycle_now;
    integer state_entry [5];
    logic [2:0] state_seen;

    task automatic run_cycles(input integer count, input bit stop_at_lock);
        repeat (count) begin
            @(posedge clk_ref); #200;
            cycle_now = cycle_now + 1;
            if (state != state_seen) begin
                state_entry[state] = cycle_now;
                state_seen = state;
            end
            if (stop_at_lock && lock) break;
        end
    endtask

    // restart the loop and count to lock
    // The write of N restarts the loop through RESET, so every case counts
    // its cycles from the same point.
    task automatic restart_to_lock(input integer n, output integer lock_cycle);
        cycle_now  = 0;
        state_seen = STATE_RESET;
        for (int k = 0; k < 5; k++) state_entry[k] = -1;
        write_register(ADDRESS_DIVIDER, 16'(n - 8));

        // The write lands on the rising edge before the negative edge that
        // ends it, so one cycle has passed, and lock clears on the next.
        cycle_now = 1;
        run_cycles(2, 1'b0);
        check(lock == 1'b0, "lock still high after the write of N");
        run_cycles(LOCK_LIMIT_CYCLES + 200, 1'b1);
        lock_cycle = lock ? cycle_now : -1;
    endtask

    // report the calibration
    task automatic report_calibration(input integer lock_cycle);
        logic [15:0] frozen;
        logic [15:0] kp_value;
        logic [15:0] kp_small_value;
        logic [15:0] ratio_up_value;
        logic [15:0] ratio_down_value;
        logic [15:0] sweep;
        read_register(ADDRESS_SETTLED, frozen);
        read_register(ADDRESS_KP_USE, kp_value);
        read_register(ADDRESS_KP_SMALL_USE, kp_small_value);
        read_register(ADDRESS_RATIO_UP, ratio_up_value);
        read_register(ADDRESS_RATIO_DOWN, ratio_down_value);
        read_register(ADDRESS_SWEEP, sweep);
        $display("CASE %s lock at cycle %0d (COARSE %0d, MIDDLE %0d, NORM %0d, TRACK %0d), frozen coarse %0d middle %0d, fine %0d, sweep %0d cycles, KP %0.3f, KP_SMALL %0.3f, ratios %0.2f %0.2f",
                 case_name, lock_cycle, state_entry[1], state_entry[2], state_entry[3], state_entry[4],
                 frozen[5:0], frozen[13:8], fine, sweep[5:0], kp_value / 4096.0, kp_small_value / 4096.0,
                 ratio_up_value / 256.0, ratio_down_value / 256.0);
    endtask

    // hold lock and judge the phase
    task automatic check_held(input integer cycles);
        integer drops;
        integer outside;
        real    period_sum;
        integer period_count;
        drops        = 0;
        outside      = 0;
        period_sum   = 0.0;
        period_count = 0;
        for (int c = 0; c < cycles; c++) begin
            @(posedge clk_ref); #200;
            if (!lock) drops = drops + 1;
            if (c >= cycles - 20) begin
                if (!dut.in_range || dut.tdc_error > 1 || dut.tdc_error < -1)
                    outside = outside + 1;
                period_sum   = period_sum + fb_period_ps;
                period_count = period_count + 1;
            end
        end
        check(drops == 0, $sformatf("lock low for %0d of %0d cycles after lock", drops, cycles));
        check(outside == 0, $sformatf("%0d of the last 20 samples outside +-1", outside));
        check($abs(period_sum / period_count - REF_PERIOD_PS) < 0.001 * REF_PERIOD_PS,
              $sformatf("mean fb period %0.3f ps", period_sum / period_count));
    endtask

    // start the closed loop from reset
    task automatic start_closed_loop(input string corner, input real phase_ps, input integer seed);
        force_word = 1'b0;
        configure_corner(corner, seed);
        rst_n = 1'b0;
        start_reference(4000.0);
        feedback.dco.start(2.0 * REF_PERIOD_PS + phase_ps - FB_OFFSET_PS);
        #1000;
        rst_n = 1'b1;
    endtask

    // calibrate from reset to lock
    task automatic case_calibration(input string corner, input integer n, input real phase_ps);
        integer      lock_cycle;
        logic [15:0] frozen;
        start_closed_loop(corner, phase_ps, n);
        restart_to_lock(n, lock_cycle);
        report_calibration(lock_cycle);
        check(lock_cycle > 0 && lock_cycle <= LOCK_LIMIT_CYCLES,
              $sformatf("lock at cycle %0d, limit %0d", lock_cycle, LOCK_LIMIT_CYCLES));
        check(cal_fail == 1'b0, "cal_fail set");
        read_register(ADDRESS_SETTLED, frozen);
        check(frozen[13:8] >= 6'd16 && frozen[13:8] <= 6'd47, $sformatf("middle frozen at %0d", frozen[13:8]));
        if (lock_cycle > 0) check_held(300);
        check(feedback.dco.fault == 0, "behavioural DCO fault");
        ref_running = 1'b0;
    endtask

    // fail calibration
    // With the band halved, N = 14 asks for 3.5 GHz above the top of the
    // band, so every attempt ends with the coarse bank at its rail.
    task automatic case_calibration_fails;
        integer      fail_cycle;
        integer      lock_seen;
        logic [15:0] events;
        start_closed_loop("tt", 1000.0, 7);
        feedback.dco.scale = 0.5;
        cycle_now  = 0;
        state_seen = STATE_RESET;
        lock_seen  = 0;
        fail_cycle = -1;
        write_register(ADDRESS_DIVIDER, 16'd6);
        repeat (CAL_FAIL_LIMIT_CYCLES + 400) begin
            @(posedge clk_ref); #200;
            cycle_now = cycle_now + 1;
            if (lock) lock_seen = lock_seen + 1;
            if (cal_fail && fail_cycle < 0) fail_cycle = cycle_now;
        end
        $display("CASE %s cal_fail at cycle %0d, limit %0d", case_name, fail_cycle, CAL_FAIL_LIMIT_CYCLES);
        check(fail_cycle > 0 && fail_cycle <= CAL_FAIL_LIMIT_CYCLES,
              $sformatf("cal_fail at cycle %0d, limit %0d", fail_cycle, CAL_FAIL_LIMIT_CYCLES));
        check(lock_seen == 0, $sformatf("lock high for %0d cycles", lock_seen));
        check(state == STATE_RESET, $sformatf("state %0d after cal_fail, not RESET", state));
        read_register(ADDRESS_EVENTS, events);
        check(events[2] == 1'b1 && events[4:3] == 2'd3, $sformatf("EVENTS reads %h", events));

        // clear on restart
        write_register(ADDRESS_CONTROL, 16'h0113);
        repeat (40) @(posedge clk_ref);
        #200;
        check(cal_fail == 1'b0 && state != STATE_RESET, "restart did not clear cal_fail and retry");
        ref_running = 1'b0;
    endtask

    // watch the coarse search
    // Each decision is timed in reference cycles from its trial's first
    // cycle, less the 4 skipped, and judged against the trial's frequency
    // ratio r (trial code with middle and fine at 32, over N·fref). Over n
    // counted cycles the count lies within one edge of n·r, and a bit but the
    // last decides once the count is two away from n, so it decides after more
    // than 1/|r − 1| cycles and by 2/|r − 1|, and within a count of the target
    // it takes the whole window. The last bit always takes the whole window.
    // Where r lies a count or more (1/64) from 1, the bit is kept when the
    // trial runs fast and cleared when it runs slow, as the whole window decides.
    localparam int SEARCH_SETTLE_CYCLES = 4;
    localparam int SEARCH_WINDOW_CYCLES = 64;

    integer search_counted [6];
    real    search_ratio [6];
    integer search_final;
    integer search_cycles;

    task automatic watch_search(input integer n, output bit ended);
        integer since;
        integer index;
        integer trial;
        integer counted;
        integer latest;
        bit     kept;
        real    r;
        real    off;

        // restart and wait for COARSE
        cycle_now  = 0;
        state_seen = STATE_RESET;
        for (int k = 0; k < 5; k++) state_entry[k] = -1;
        write_register(ADDRESS_DIVIDER, 16'(n - 8));
        cycle_now = 1;
        while (state != STATE_COARSE && cycle_now < 40) run_cycles(1, 1'b0);

        // time each decision
        since         = 0;
        index         = 0;
        search_cycles = 1;
        while (state == STATE_COARSE && search_cycles <= 6 * (SEARCH_SETTLE_CYCLES + SEARCH_WINDOW_CYCLES) + 1) begin
            if (dut.search.deciding && index < 6) begin
                counted = since - SEARCH_SETTLE_CYCLES + 1;
                trial   = coarse;
                kept    = dut.search.too_fast;
                r       = feedback.dco.frequency(coarse, middle, fine) / (n * 1.0e12 / REF_PERIOD_PS);
                off     = (r > 1.0) ? r - 1.0 : 1.0 - r;
                latest  = (off > 2.0 / SEARCH_WINDOW_CYCLES) ? $rtoi($ceil(2.0 / off)) : SEARCH_WINDOW_CYCLES;
                search_counted[index] = counted;
                search_ratio[index]   = r;
                check(middle == 6'd32 && fine == 6'd32, $sformatf("middle %0d fine %0d during the search", middle, fine));
                check(counted == dut.search.counted,
                      $sformatf("bit %0d: the testbench timed %0d counted cycles, the search %0d", 5 - index, counted,
                                dut.search.counted));
                if (index == 5) begin
                    check(counted == SEARCH_WINDOW_CYCLES,
                          $sformatf("last bit, trial %0d at r = %0.4f, decided after %0d counted cycles, not the whole window",
                                    trial, r, counted));
                end else begin
                    check(counted == SEARCH_WINDOW_CYCLES || off * counted > 1.0,
                          $sformatf("bit %0d, trial %0d at r = %0.4f, decided after %0d counted cycles, too soon for its count",
                                    5 - index, trial, r, counted));
                    check(counted <= latest,
                          $sformatf("bit %0d, trial %0d at r = %0.4f, decided after %0d counted cycles, later than %0d",
                                    5 - index, trial, r, counted, latest));
                end
                if (r >= 1.0 + 1.0 / SEARCH_WINDOW_CYCLES)
                    check(kept, $sformatf("bit %0d, trial %0d at r = %0.4f runs fast but was cleared", 5 - index, trial, r));
                if (r <= 1.0 - 1.0 / SEARCH_WINDOW_CYCLES)
                    check(!kept, $sformatf("bit %0d, trial %0d at r = %0.4f runs slow but was kept", 5 - index, trial, r));
                index = index + 1;
                since = -1;
            end
            run_cycles(1, 1'b0);
            since         = since + 1;
            search_cycles = search_cycles + 1;
        end
        search_final = coarse;
        ended        = (index == 6) && (state != STATE_COARSE);
        check(ended, $sformatf("the search ended with %0d decisions in state %0d after %0d cycles", index, state,
                               search_cycles));
        $display("CASE %s search of %0d cycles ends on coarse %0d; counted cycles %0d %0d %0d %0d %0d %0d at r = %0.4f %0.4f %0.4f %0.4f %0.4f %0.4f",
                 case_name, search_cycles, search_final, search_counted[0], search_counted[1], search_counted[2],
                 search_counted[3], search_counted[4], search_counted[5], search_ratio[0], search_ratio[1],
                 search_ratio[2], search_ratio[3], search_ratio[4], search_ratio[5]);
    endtask

    // scale the law so that one code, with middle and fine at 32, runs at a ratio of N·fref
    task automatic place_code(input integer code, input integer n, input real ratio);
        feedback.dco.scale = 1.0;
        feedback.dco.scale = ratio * (n * 1.0e12 / REF_PERIOD_PS) / feedback.dco.frequency(6'(code), 6'd32, 6'd32);
    endtask

    // decide the first bit early
    // At tt the first trial, code 32, runs near 2.17 GHz against 3 GHz at
    // N = 12, so its count falls two behind within a few cycles.
    task automatic case_coarse_early;
        bit ended;
        start_closed_loop("tt", 1000.0, 3);
        watch_search(12, ended);
        check(search_counted[0] < 16, $sformatf("the first bit took %0d counted cycles, not decided early",
                                                 search_counted[0]));
        check(search_cycles < 6 * (SEARCH_SETTLE_CYCLES + SEARCH_WINDOW_CYCLES),
              $sformatf("the search took %0d cycles, as long as six whole windows", search_cycles));
        ref_running = 1'b0;
    endtask

    // take the whole window on a bit but the last
    // Code 32 runs 0.4% fast, within a count of the target, so the first bit
    // can't decide early; its count of 64 or 65 keeps the bit.
    task automatic case_coarse_full_window;
        bit ended;
        start_closed_loop("tt", 1000.0, 5);
        place_code(32, 12, 1.004);
        watch_search(12, ended);
        check(search_counted[0] == SEARCH_WINDOW_CYCLES,
              $sformatf("the first bit took %0d counted cycles, not the whole window", search_counted[0]));
        check(search_final >= 32, $sformatf("the search cleared the first bit and ends on %0d", search_final));
        ref_running = 1'b0;
    endtask

    // end a search with its last trial 4.5% slow
    // At ss and N = 14 the law is scaled so that code 1 runs 4.5% below
    // N·fref, and code 0 a coarse step faster (0.3% slow). The last bit's
    // count over its whole window is 61 or 62, above the short limit of 56, so
    // the attempt goes on and locks; a count stopped at a difference of 2
    // would have read about 42 and failed it.
    task automatic case_coarse_last_short;
        bit          ended;
        integer      lock_cycle;
        logic [15:0] sweep;
        logic [15:0] events;
        start_closed_loop("ss", 1000.0, 9);
        place_code(1, 14, 0.955);
        watch_search(14, ended);
        read_register(ADDRESS_SWEEP, sweep);
        check(search_final == 0, $sformatf("the search ends on coarse %0d, not 0", search_final));
        check(search_counted[5] == SEARCH_WINDOW_CYCLES,
              $sformatf("the last bit took %0d counted cycles, not the whole window", search_counted[5]));
        check(sweep[15:8] >= 8'd60 && sweep[15:8] <= 8'd62, $sformatf("last count %0d, not 61 or 62", sweep[15:8]));
        run_cycles(LOCK_LIMIT_CYCLES + 200 - cycle_now, 1'b1);
        lock_cycle = lock ? cycle_now : -1;
        report_calibration(lock_cycle);
        read_register(ADDRESS_EVENTS, events);
        check(lock_cycle > 0 && lock_cycle <= LOCK_LIMIT_CYCLES,
              $sformatf("lock at cycle %0d, limit %0d", lock_cycle, LOCK_LIMIT_CYCLES));
        check(cal_fail == 1'b0 && events[4:3] == 2'd0, $sformatf("a failed attempt: cal_fail %b, EVENTS %h", cal_fail,
                                                                 events));
        ref_running = 1'b0;
    endtask

    // fail MIDDLE's first try, or every try
    // A word that reads early and out of range holds MIDDLE's kick and never
    // crosses, so no try can freeze. With keep_failing clear the word is
    // released at the retry, and the second try must settle and lock within
    // the same attempt.
    task automatic case_middle_retry(input bit keep_failing);
        integer      middle_cycle;
        integer      retry_cycle;
        integer      leave_cycle;
        integer      lock_cycle;
        integer      fail_cycle;
        integer      resets;
        integer      lock_seen;
        logic [2:0]  previous;
        logic [2:0]  left_to;
        logic [5:0]  held_coarse;
        logic [15:0] events;
        start_closed_loop("tt", 1000.0, keep_failing ? 9 : 8);
        cycle_now    = 0;
        middle_cycle = -1;
        retry_cycle  = -1;
        leave_cycle  = -1;
        lock_cycle   = -1;
        fail_cycle   = -1;
        resets       = 0;
        lock_seen    = 0;
        left_to      = STATE_RESET;
        held_coarse  = 6'd0;
        write_register(ADDRESS_DIVIDER, 16'd4);
        previous = state;
        repeat (CAL_FAIL_LIMIT_CYCLES + 400) begin
            @(posedge clk_ref); #200;
            cycle_now = cycle_now + 1;

            // force the word from MIDDLE's first cycle
            if (state == STATE_MIDDLE && previous != STATE_MIDDLE && middle_cycle < 0) begin
                middle_cycle = cycle_now;
                force_word   = 1'b1;
                forced_word  = 8'b0000_0000;
            end
            if (middle_cycle > 0 && state == STATE_RESET && previous != STATE_RESET)
                resets = resets + 1;
            if (middle_cycle > 0 && retry_cycle < 0)
                held_coarse = dut.settle.base;

            // note the retry and the end of the first attempt's MIDDLE
            read_register(ADDRESS_EVENTS, events);
            if (events[7:6] != 2'd0 && retry_cycle < 0) begin
                retry_cycle = cycle_now;
                check(state == STATE_MIDDLE, $sformatf("state %0d at the retry, not MIDDLE", state));
                check(dut.settle.base == held_coarse,
                      $sformatf("retry from coarse %0d, not the held %0d", dut.settle.base, held_coarse));
                if (!keep_failing)
                    force_word = 1'b0;
            end
            if (middle_cycle > 0 && leave_cycle < 0 && previous == STATE_MIDDLE && state != STATE_MIDDLE) begin
                leave_cycle = cycle_now;
                left_to     = state;
            end
            if (lock) lock_seen = lock_seen + 1;
            if (lock && lock_cycle < 0) lock_cycle = cycle_now;
            if (cal_fail && fail_cycle < 0) fail_cycle = cycle_now;
            previous = state;
            if (!keep_failing && lock_cycle > 0) break;
        end
        force_word = 1'b0;
        read_register(ADDRESS_EVENTS, events);
        $display("CASE %s MIDDLE from cycle %0d, retry at %0d, MIDDLE left at %0d to state %0d, lock at %0d, cal_fail at %0d, EVENTS %h",
                 case_name, middle_cycle, retry_cycle, leave_cycle, left_to, lock_cycle, fail_cycle, events);
        check(middle_cycle > 0, "MIDDLE not reached");
        check(retry_cycle > middle_cycle && retry_cycle - middle_cycle <= TRY_CYCLES + 2,
              $sformatf("retry %0d cycles into MIDDLE, limit %0d", retry_cycle - middle_cycle, TRY_CYCLES + 2));
        if (keep_failing) begin
            check(left_to == STATE_RESET && leave_cycle - middle_cycle <= 2 * TRY_CYCLES + 2,
                  $sformatf("second try left MIDDLE after %0d cycles to state %0d, limit %0d to RESET",
                            leave_cycle - middle_cycle, left_to, 2 * TRY_CYCLES + 2));
            check(fail_cycle > 0 && fail_cycle <= CAL_FAIL_LIMIT_CYCLES,
                  $sformatf("cal_fail at cycle %0d, limit %0d", fail_cycle, CAL_FAIL_LIMIT_CYCLES));
            check(lock_seen == 0, $sformatf("lock high for %0d cycles", lock_seen));
            check(state == STATE_RESET, $sformatf("state %0d after cal_fail, not RESET", state));
            check(events[2] == 1'b1 && events[4:3] == 2'd3 && events[7:6] == 2'd3,
                  $sformatf("EVENTS reads %h, not cal_fail with three failures and three retries", events));
        end else begin
            check(left_to == STATE_NORM, $sformatf("the retry left MIDDLE to state %0d, not NORM", left_to));
            check(resets == 0, $sformatf("%0d passes through RESET after MIDDLE began", resets));
            check(lock_cycle > 0 && lock_cycle <= ATTEMPT_CYCLES,
                  $sformatf("lock at cycle %0d, limit %0d", lock_cycle, ATTEMPT_CYCLES));
            check(events[7:6] == 2'd1 && events[4:3] == 2'd0,
                  $sformatf("EVENTS reads %h, not one retry and no failure", events));
            if (lock_cycle > 0) check_held(300);
        end
        check(feedback.dco.fault == 0, "behavioural DCO fault");
        ref_running = 1'b0;
    endtask

    // repeat a hold on one middle code
    // A settle block of its own, driven word by word: two holds on code 32
    // that each leave the window with a change of +2 over four samples round
    // back onto 32, so the second steps a whole code. A hold that rounds back
    // on another code after a move steps only its half code.
    logic              unit_start;
    logic              unit_in_range;
    logic signed [4:0] unit_error;
    logic [5:0]        unit_coarse;
    logic [5:0]        unit_middle;
    logic [5:0]        unit_coarse_next;
    logic [5:0]        unit_middle_next;
    logic              unit_done;
    logic              unit_fail;
    logic              unit_retry;
    logic signed [4:0] unit_drift_change;
    logic [1:0]        unit_drift_shift;

    lasma_middle_settle unit (
        .clk_ref      (clk_ref),
        .rst_n        (rst_n),
        .start        (unit_start),
        .active       (!unit_start),
        .start_coarse (6'd30),
        .word_in_range (unit_in_range),
        .word_error   (unit_error),
        .word_edges   (4'd1),
        .coarse       (unit_coarse),
        .middle       (unit_middle),
        .coarse_next  (unit_coarse_next),
        .middle_next  (unit_middle_next),
        .done         (unit_done),
        .fail         (unit_fail),
        .retry        (unit_retry),
        .drift_change (unit_drift_change),
        .drift_shift  (unit_drift_shift)
    );

    // drive one sample
    task automatic unit_sample(input bit in_range, input integer error);
        @(negedge clk_ref);
        unit_in_range = in_range;
        unit_error    = 5'(error);
        @(posedge clk_ref); #100;
    endtask

    // hold once: wait, then samples 0 to 4 from a first error, then out of range
    task automatic unit_hold(input integer first, input integer fourth);
        integer guard;
        guard = 0;
        while (unit.mode != 2'd2 && guard < 64) begin
            unit_sample(1'b1, first);
            guard = guard + 1;
        end
        repeat (3) unit_sample(1'b1, first);
        unit_sample(1'b1, first);
        unit_sample(1'b1, first);
        unit_sample(1'b1, first);
        unit_sample(1'b1, fourth);
        unit_sample(1'b1, fourth);
        unit_sample(1'b0, 9);
        // the unit reads each word a cycle after it is driven
        unit_sample(1'b0, 9);
    endtask

    // start the unit and cross the lock point until it captures at level 32
    task automatic unit_capture;
        integer guard;
        force_word    = 1'b1;
        forced_word   = 8'b0000_1111;
        unit_start    = 1'b1;
        unit_in_range = 1'b1;
        unit_error    = 5'sd1;
        start_reference(4000.0);
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        @(posedge clk_ref); #100;
        unit_start = 1'b0;
        guard = 0;
        while (unit.mode != 2'd1 && guard < 400) begin
            unit_sample(1'b1, ((guard / 8) % 2 == 0) ? 1 : -1);
            guard = guard + 1;
        end
        check(unit.mode == 2'd1 && unit.level == 2048,
              $sformatf("no capture at level 32.0 after %0d samples (mode %0d, level %0d)", guard, unit.mode, unit.level));
    endtask

    task automatic case_middle_hold_again;
        integer level_first;
        integer level_second;
        integer level_moved;
        integer level_other;
        unit_capture;

        // hold twice on 32, each rounding back
        unit_hold(-1, 1);
        level_first = unit.level;
        unit_hold(-3, -1);
        level_second = unit.level;
        $display("CASE %s levels after the holds on 32: %0.3f then %0.3f", case_name, level_first / 64.0,
                 level_second / 64.0);
        check(level_first == 2016, $sformatf("first hold on 32 left level %0.3f, not 31.500", level_first / 64.0));
        check(level_second == 1984, $sformatf("second hold on 32 left level %0.3f, not 31.000", level_second / 64.0));

        // move, then round back once on the new code
        unit_hold(-5, 1);
        level_moved = unit.level;
        unit_hold(-5, -3);
        level_other = unit.level;
        $display("CASE %s levels after a move and a hold on %0d: %0.3f then %0.3f", case_name, (level_moved + 32) / 64,
                 level_moved / 64.0, level_other / 64.0);
        check((level_moved + 32) / 64 == 30, $sformatf("the move left level %0.3f, not code 30", level_moved / 64.0));
        check(level_other == 30 * 64 - 32,
              $sformatf("one rounding back on code 30 left level %0.3f, not 29.500", level_other / 64.0));
        check(unit_done == 1'b0 && unit_fail == 1'b0, "unit froze or failed");
        ref_running = 1'b0;
    endtask

    // hold once, leaving the window after two samples
    // A change of six units over two samples steps the level by three codes.
    task automatic unit_hold_short(input integer first, input integer second);
        integer guard;
        guard = 0;
        while (unit.mode != 2'd2 && guard < 64) begin
            unit_sample(1'b1, first);
            guard = guard + 1;
        end
        repeat (3) unit_sample(1'b1, first);
        unit_sample(1'b1, first);
        unit_sample(1'b1, first);
        unit_sample(1'b1, second);
        unit_sample(1'b0, 9);
        // the unit reads each word a cycle after it is driven
        unit_sample(1'b0, 9);
    endtask

    // choose the retry's coarse code
    // The unit's level is walked to one side of the bank, or left near 32, and
    // the words then stay out of range until each try's limit: the retry
    // must take the neighbour on the level's side with the level moved by
    // 26 codes, or the held code, and the second try's end must fail.
    task automatic case_middle_retry_code;
        integer side;
        integer level_held;
        integer retry_seen;
        integer cycles;
        for (side = -1; side <= 1; side++) begin
            unit_capture;
            cycles = 0;
            while (((side < 0 && unit.level > 21 * 64) || (side > 0 && unit.level < 42 * 64)) && cycles < 8) begin
                unit_hold_short(side < 0 ? -3 : 1, side < 0 ? 3 : -5);
                cycles = cycles + 1;
            end
            level_held = unit.level;

            // run out the first try
            // The unit reads each word a cycle after it is driven, so the
            // word before these may still start a hold and move the level;
            // the level judged is the one that the retry reads.
            retry_seen = 0;
            cycles     = 0;
            while (!unit_retry && !unit_fail && cycles < TRY_CYCLES + 8) begin
                level_held = unit.level;
                unit_sample(1'b0, 9);
                cycles = cycles + 1;
            end
            retry_seen = unit_retry;
            $display("CASE %s level %0.3f on coarse 30: retry from coarse %0d at level %0.3f, kick %0d",
                     case_name, level_held / 64.0, unit.base, unit.level / 64.0, unit.kick_shift);
            check(retry_seen == 1 && unit_fail == 1'b0 && unit.second == 1'b1,
                  $sformatf("level %0.3f: no retry at the first try's limit", level_held / 64.0));
            check(unit.base == 6'(30 + side) && unit.level == level_held - 26 * 64 * side,
                  $sformatf("level %0.3f: retry from coarse %0d at level %0.3f, not %0d at %0.3f",
                            level_held / 64.0, unit.base, unit.level / 64.0, 30 + side,
                            (level_held - 26 * 64 * side) / 64.0));
            check(unit.kick_shift == 3'd3, $sformatf("second try's kick shift %0d, not 3", unit.kick_shift));

            // run out the second try
            cycles     = 0;
            retry_seen = 0;
            while (!unit_fail && cycles < TRY_CYCLES + 8) begin
                unit_sample(1'b0, 9);
                cycles = cycles + 1;
                if (unit_retry && cycles > 1) retry_seen = retry_seen + 1;
            end
            check(retry_seen == 0, $sformatf("%0d retries in the second try", retry_seen));
            check(unit_fail == 1'b1 && cycles >= TRY_CYCLES - 2,
                  $sformatf("second try failed after %0d cycles (%b), limit %0d", cycles, unit_fail, TRY_CYCLES));
        end
        ref_running = 1'b0;
    endtask

    // lose and regain the reference
    task automatic case_reference_lost;
        integer lock_cycle;
        integer fb_before;
        bit     reset_seen;
        start_closed_loop("tt", 500.0, 11);
        restart_to_lock(12, lock_cycle);
        check(lock_cycle > 0, "no lock before the reference stops");
        run_cycles(50, 1'b0);

        // stop the reference in TRACK
        ref_running = 1'b0;
        @(negedge clk_ref);
        fb_before = fb_edges;
        wait (fb_edges == fb_before + 5);
        #100;
        check(ref_lost == 1'b0, "ref_lost high before two synchroniser edges and four without a reference edge");
        wait (fb_edges == fb_before + 6);
        #100;
        check(ref_lost == 1'b1, "ref_lost low after two synchroniser edges and four without a reference edge");
        check(lock == 1'b0, "lock high with the reference stopped");
        $display("CASE %s ref_lost on feedback edge %0d after the last reference edge", case_name, fb_edges - fb_before);
        #20000;
        check(ref_lost == 1'b1 && lock == 1'b0, "flags changed with the reference stopped");

        // restart the reference
        start_reference(REF_PERIOD_PS * ($floor($realtime / REF_PERIOD_PS) + 2.0));
        reset_seen = 1'b0;
        cycle_now  = 0;
        repeat (LOCK_LIMIT_CYCLES + 100) begin
            @(posedge clk_ref); #200;
            cycle_now = cycle_now + 1;
            if (state == STATE_RESET) reset_seen = 1'b1;
            if (lock) break;
        end
        $display("CASE %s relock at cycle %0d after the reference returned", case_name, lock ? cycle_now : -1);
        check(reset_seen, "the loop did not pass through RESET when the reference returned");
        check(lock && ref_lost == 1'b0, "no relock after the reference returned");
        check(cycle_now <= LOCK_LIMIT_CYCLES + 20, $sformatf("relock took %0d cycles", cycle_now));
        ref_running = 1'b0;
    endtask

    // lose lock on saturated words
    task automatic case_lock_lost;
        integer      lock_cycle;
        integer      drop_cycle;
        logic [15:0] events;
        start_closed_loop("ss", 2500.0, 13);
        restart_to_lock(11, lock_cycle);
        check(lock_cycle > 0, "no lock before the saturated words");
        run_cycles(40, 1'b0);
        force_word  = 1'b1;
        forced_word = 8'b1111_1111;
        drop_cycle  = -1;
        for (int c = 1; c <= 20; c++) begin
            @(posedge clk_ref); #200;
            if (!lock && drop_cycle < 0) drop_cycle = c;
        end
        force_word = 1'b0;
        $display("CASE %s lock dropped %0d cycles after the first saturated word", case_name, drop_cycle);
        check(drop_cycle >= 8 && drop_cycle <= 11, $sformatf("lock dropped after %0d saturated cycles", drop_cycle));
        read_register(ADDRESS_EVENTS, events);
        check(events[1] == 1'b1, "loss of lock not noted in EVENTS");
        cycle_now = 0;
        run_cycles(LOCK_LIMIT_CYCLES + 100, 1'b1);
        $display("CASE %s relock at cycle %0d", case_name, lock ? cycle_now : -1);
        check(lock && cycle_now <= LOCK_LIMIT_CYCLES + 20, $sformatf("relock at cycle %0d", cycle_now));
        ref_running = 1'b0;
    endtask

    // change N while locked
    task automatic case_change_n;
        integer lock_cycle;
        start_closed_loop("ff", 3000.0, 17);
        restart_to_lock(12, lock_cycle);
        check(lock_cycle > 0, "no lock at N = 12");
        run_cycles(40, 1'b0);
        restart_to_lock(10, lock_cycle);
        report_calibration(lock_cycle);
        check(div_s == 3'd2, $sformatf("div_s %0d after the write of N = 10", div_s));
        check(state_entry[STATE_COARSE] > 0, "the write of N did not pass through RESET");
        check(lock_cycle > 0 && lock_cycle <= LOCK_LIMIT_CYCLES, $sformatf("relock at cycle %0d", lock_cycle));
        if (lock_cycle > 0) check_held(200);
        ref_running = 1'b0;
    endtask

    // drift across middle steps
    // The law slows by 0.6% over 16000 cycles, about five middle steps at
    // tt, so the fine integrator must re-centre several times in lock.
    task automatic case_drift;
        integer      lock_cycle;
        integer      drops;
        integer      worst;
        integer      magnitude;
        logic [15:0] count;
        start_closed_loop("tt", 1500.0, 19);
        restart_to_lock(12, lock_cycle);
        check(lock_cycle > 0, "no lock before the drift");
        run_cycles(40, 1'b0);
        drops = 0;
        worst = 0;
        for (int c = 0; c < 16000; c++) begin
            @(posedge clk_ref); #200;
            feedback.dco.scale = 1.0 - 0.006 * (c + 1) / 16000.0;
            if (!lock) drops = drops + 1;
            magnitude = dut.in_range ? ((dut.tdc_error < 0) ? -dut.tdc_error : dut.tdc_error) : 9;
            if (magnitude > worst) worst = magnitude;
        end
        read_register(ADDRESS_RECENTRES, count);
        $display("CASE %s %0d re-centrings, worst error %0d units, lock low for %0d cycles", case_name,
                 count, worst, drops);
        check(count >= 3, $sformatf("%0d re-centrings over the drift", count));
        check(drops == 0, $sformatf("lock low for %0d cycles during the drift", drops));
        ref_running = 1'b0;
    endtask

    // refine the small-signal gain
    // With 1 ps of rms jitter on the feedback edge and taps of 8.34 ps, the
    // sign detector's gain near the boundary is 0.8 / (1 / 4.17) = 3.3 times
    // the tap's, so KP_SMALL should settle near 0.30 of KP.
    task automatic case_refine;
        integer      lock_cycle;
        logic [15:0] kp_value;
        logic [15:0] kp_small_value;
        logic [15:0] ki_small_value;
        logic [15:0] events;
        real         ratio;
        start_closed_loop("tt", 700.0, 23);
        restart_to_lock(12, lock_cycle);
        check(lock_cycle > 0, "no lock before the refinement");
        run_cycles(5 * 4096 + 64, 1'b0);
        read_register(ADDRESS_KP_USE, kp_value);
        read_register(ADDRESS_KP_SMALL_USE, kp_small_value);
        read_register(ADDRESS_KI_SMALL_USE, ki_small_value);
        read_register(ADDRESS_EVENTS, events);
        ratio = kp_small_value * 1.0 / kp_value;
        $display("CASE %s KP %0.3f, refined KP_SMALL %0.3f (ratio %0.3f), KI_SMALL %0.5f", case_name,
                 kp_value / 4096.0, kp_small_value / 4096.0, ratio, ki_small_value / 4096.0);
        check(events[5] == 1'b1, "refinement not marked done");
        check(ratio > 0.15 && ratio < 0.60, $sformatf("refined ratio %0.3f outside 0.15 to 0.60", ratio));
        check(ki_small_value == kp_small_value >> 6, "KI_SMALL is not KP_SMALL / 64");
        check(lock == 1'b1, "lock low after the refinement");
        ref_running = 1'b0;
    endtask

    // check reset with and without clock
    task automatic check_known(input string when);
        logic [3:0]  address;
        logic [15:0] value;
        bit          known;

        // Reduce by XOR: any X or Z bit makes the result X. Icarus 13 returned
        // wrong values from $isunknown inside automatic tasks.
        check((^{coarse, middle, fine, div_s, lock, cal_fail, ref_lost, state}) !== 1'bx,
              $sformatf("unknown output %s: coarse %b middle %b fine %b div_s %b lock %b cal_fail %b ref_lost %b state %b",
                        when, coarse, middle, fine, div_s, lock, cal_fail, ref_lost, state));

        // read every address
        address = reg_address;
        known   = 1'b1;
        for (int a = 0; a < 32; a++) begin
            reg_address = a[4:0];
            #0.001;
            if ((^reg_read_data) === 1'bx) begin
                known = 1'b0;
                $display("CHECK register %0d reads %b %s", a, reg_read_data, when);
            end
        end
        reg_address = address;
        check(known, $sformatf("unknown register read %s", when));
    endtask

    task automatic check_reset_values(input string when);
        check(coarse == 6'd32 && middle == 6'd32 && fine == 6'd32 && div_s == 3'd4
              && lock == 1'b0 && cal_fail == 1'b0 && ref_lost == 1'b0 && state == STATE_RESET,
              $sformatf("reset values %s: %0d %0d %0d %0d %b %b %b %0d", when, coarse, middle, fine, div_s, lock,
                        cal_fail, ref_lost, state));
    endtask

    task automatic case_reset;
        bit reached;

        // reset without either clock
        force_word  = 1'b1;
        forced_word = 8'b0000_1111;
        #1;
        check_known("after reset, no clock");
        check_reset_values("after reset, no clock");

        // power up without a reference
        // The DCO runs, so clk_fb does, and the watchdog must flag the
        // missing reference after four feedback edges.
        configure_corner("tt", 3);
        feedback.dco.start(2000.0);
        #5000;
        check_known("in reset, feedback clock only");
        check_reset_values("in reset, feedback clock only");
        rst_n = 1'b1;
        #40000;
        check_known("after release, feedback clock only");
        check(ref_lost == 1'b1 && lock == 1'b0 && state == STATE_RESET,
              $sformatf("without a reference ref_lost %b lock %b state %0d", ref_lost, lock, state));

        // run the clock
        start_reference(20000.0);
        repeat (80) begin
            @(posedge clk_ref); #1;
            check_known("after a rising edge");
            @(negedge clk_ref); #1;
            check_known("after a falling edge");
        end

        // reset between edges
        @(posedge clk_ref);
        #700;
        rst_n = 1'b0;
        #1;
        check_known("after reset between edges");
        check_reset_values("after reset between edges");
        #3000;
        rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk_ref); #1;
            check_known("after a second release");
        end

        // stop the clock in TRACK
        ref_running = 1'b0;
        #20000;
        rst_n = 1'b0;
        #1;
        check_known("after reset with the clock stopped");
        check_reset_values("after reset with the clock stopped");
    endtask

    // check register block
    task automatic case_registers;
        logic [15:0] value;
        bit          reached;
        integer      count;

        force_word  = 1'b1;
        forced_word = 8'b0000_1111;
        start_reference(4000.0);
        rst_n = 1'b0;
        #1000;

        // read defaults
        read_register(ADDRESS_CONTROL, value);
        check(value == 16'h0111, $sformatf("CONTROL default %h", value));
        read_register(ADDRESS_DIVIDER, value);
        check(value == 16'd4, $sformatf("DIVIDER default %0d", value));
        read_register(ADDRESS_KP, value);
        check(value == 16'd3686, $sformatf("KP default %0d", value));
        read_register(ADDRESS_KI, value);
        check(value == 16'd58, $sformatf("KI default %0d", value));
        read_register(ADDRESS_KP_SMALL, value);
        check(value == 16'd1843, $sformatf("KP_SMALL default %0d", value));
        read_register(ADDRESS_KI_SMALL, value);
        check(value == 16'd29, $sformatf("KI_SMALL default %0d", value));
        read_register(ADDRESS_FINE, value);
        check(value == 16'd32, $sformatf("FINE default %0d", value));
        read_register(ADDRESS_OVERRIDE, value);
        check(value == 16'd0, $sformatf("OVERRIDE default %0d", value));
        read_register(ADDRESS_RATIO_UP, value);
        check(value == 16'd4096, $sformatf("RATIO_UP default %0d", value));
        read_register(ADDRESS_EVENTS, value);
        check(value == 16'd0, $sformatf("EVENTS default %h", value));
        rst_n = 1'b1;

        // hold in RESET while disabled
        write_register(ADDRESS_CONTROL, 16'h0040);
        repeat (40) @(posedge clk_ref);
        #1;
        check(state == STATE_RESET, "disabled loop left RESET");

        // write and read back
        write_register(ADDRESS_COARSE, 16'd17);
        write_register(ADDRESS_MIDDLE, 16'd45);
        write_register(ADDRESS_FINE, 16'd9);
        write_register(ADDRESS_FRACTION, 16'h0ABC);
        write_register(ADDRESS_KP, 16'd5000);
        write_register(ADDRESS_KI, 16'd77);
        write_register(ADDRESS_KP_SMALL, 16'd1234);
        write_register(ADDRESS_KI_SMALL, 16'd21);
        write_register(ADDRESS_OVERRIDE, 16'd3);
        write_register(ADDRESS_DIVIDER, 16'd6);
        read_register(ADDRESS_COARSE, value);
        check(value == 16'd17, "COARSE read back");
        read_register(ADDRESS_MIDDLE, value);
        check(value == 16'd45, "MIDDLE read back");
        read_register(ADDRESS_FINE, value);
        check(value == 16'd9, "FINE read back");
        read_register(ADDRESS_FRACTION, value);
        check(value == 16'h0ABC, "FRACTION read back");
        read_register(ADDRESS_KP, value);
        check(value == 16'd5000, "KP read back");
        read_register(ADDRESS_KI, value);
        check(value == 16'd77, "KI read back");
        read_register(ADDRESS_KP_SMALL, value);
        check(value == 16'd1234, "KP_SMALL read back");
        read_register(ADDRESS_KI_SMALL, value);
        check(value == 16'd21, "KI_SMALL read back");
        read_register(ADDRESS_OVERRIDE, value);
        check(value == 16'd3, "OVERRIDE read back");
        write_register(ADDRESS_OVERRIDE, 16'd0);
        read_register(ADDRESS_DIVIDER, value);
        check(value == 16'd6, "DIVIDER read back");

        // enable and load presets
        write_register(ADDRESS_CONTROL, 16'h0041);
        count = 0;
        while (state != STATE_TRACK && count < 40) begin
            @(posedge clk_ref); #1;
            count = count + 1;
        end
        check(state == STATE_TRACK, "TRACK not reached after enable");
        check(count >= 16, $sformatf("RESET lasted %0d cycles", count));
        check(coarse == 17 && middle == 45 && fine == 9 && div_s == 6,
              $sformatf("presets not loaded: %0d %0d %0d %0d", coarse, middle, fine, div_s));
        read_register(ADDRESS_INTEGRATOR, value);
        check(value == 16'((9 * 4096 + 12'hABC) >> 2), $sformatf("integrator preset reads %h", value));
        read_register(ADDRESS_BANKS, value);
        check(value == {2'd0, 6'd45, 2'd0, 6'd17}, "BANKS status");
        read_register(ADDRESS_STATUS, value);
        check(value[2:0] == STATE_TRACK && value[15:8] == 8'b0000_1111 && value[4] == 1'b1, $sformatf("STATUS %h", value));
        read_register(ADDRESS_KP_USE, value);
        check(value == 16'd5000, $sformatf("manual start uses KP %0d", value));
        read_register(ADDRESS_KI_USE, value);
        check(value == 16'd77, $sformatf("manual start uses KI %0d", value));
        read_register(ADDRESS_KP_SMALL_USE, value);
        check(value == 16'd1234, $sformatf("manual start uses KP_SMALL %0d", value));
        read_register(ADDRESS_KI_SMALL_USE, value);
        check(value == 16'd21, $sformatf("manual start uses KI_SMALL %0d", value));

        // restart on a write of N
        write_register(ADDRESS_FINE, 16'd20);
        write_register(ADDRESS_DIVIDER, 16'd4);
        @(posedge clk_ref); #1;
        check(state == STATE_RESET, "write of N did not restart");
        repeat (20) @(posedge clk_ref);
        #1;
        check(state == STATE_TRACK && div_s == 4 && fine == 20, "restart did not reload N and presets");

        // restart by the bit
        write_register(ADDRESS_CONTROL, 16'h0043);
        @(posedge clk_ref); #1;
        check(state == STATE_RESET, "restart bit did not restart");
        read_register(ADDRESS_CONTROL, value);
        check(value == 16'h0041, $sformatf("restart bit reads back %h", value));

        // wait on a start state that names no step
        write_register(ADDRESS_CONTROL, 16'h0053);
        repeat (40) @(posedge clk_ref);
        #1;
        check(state == STATE_RESET, "start state 5 did not wait in RESET");

        // start the search from reset values
        write_register(ADDRESS_CONTROL, 16'h0013);
        repeat (20) @(posedge clk_ref);
        #1;
        check(state == STATE_COARSE && coarse == 6'd32 && middle == 6'd32,
              $sformatf("start state COARSE gave state %0d coarse %0d middle %0d", state, coarse, middle));
        ref_running = 1'b0;
    endtask

    // run a calibration case by name
    // lock_<corner>_n<N>, with the DCO's first edge at a phase that differs
    // from case to case.
    // A +phase=PS argument replaces the case's own phase.
    function automatic bit calibration_case(input string name);
        string corners [3];
        real   phase;
        corners = '{"tt", "ss", "ff"};
        for (int c = 0; c < 3; c++)
            for (int n = 10; n <= 14; n++)
                if (name == $sformatf("lock_%s_n%0d", corners[c], n)) begin
                    if (!$value$plusargs("phase=%f", phase))
                        phase = 250.0 * ((5 * n + 7 * c) % 16) + 13.0;
                    case_calibration(corners[c], n, phase);
                    return 1'b1;
                end
        return 1'b0;
    endfunction

    // trace cycles on request
    bit trace;
    initial trace = $test$plusargs("trace");

    always @(posedge clk_ref) begin
        if (trace) begin
            #300;
            $display("TRACE %0d state %0d codes %0d %0d %0d in_range %b error %0d edges %0d integrator %0.3f lock %b",
                     cycle_now, state, coarse, middle, fine, dut.in_range, dut.tdc_error, dut.edges,
                     dut.integrator / 4096.0, lock);
        end
    end

    // select and run a case
    initial begin
        checks         = 0;
        failures       = 0;
        rst_n          = 1'b0;
        reg_write      = 1'b0;
        reg_address    = 5'd0;
        reg_write_data = 16'd0;
        force_word     = 1'b1;
        forced_word    = 8'b0000_1111;
        probe_word     = 8'b0000_1111;
        unit_start     = 1'b1;
        unit_in_range  = 1'b0;
        unit_error     = 5'sd0;
        configure_dco;
        if (!$value$plusargs("case=%s", case_name))
            case_name = "";

        // Icarus cannot switch on a string, so the cases are an if chain.
        if      (case_name == "decode_table")          case_decode_table;
        else if (case_name == "decode_sweep")          case_decode_sweep;
        else if (case_name == "pi_response")           case_pi_response;
        else if (case_name == "lock_step_late")        run_loop(2.0 * TAP_PS, 0, 80, 400);
        else if (case_name == "lock_step_early")       run_loop(-2.0 * TAP_PS, 0, 80, 400);
        else if (case_name == "lock_saturated_late")   run_loop(300.0, 0, 300, 800);
        else if (case_name == "lock_saturated_early")  run_loop(-300.0, 0, 300, 800);
        else if (case_name == "lock_saturated_far")    run_loop(1500.0, 0, 900, 1400);
        else if (case_name == "lock_frequency_offset") run_loop(0.0, 6, 200, 600);
        else if (case_name == "reset")                 case_reset;
        else if (case_name == "registers")             case_registers;
        else if (case_name == "calibration_fails")     case_calibration_fails;
        else if (case_name == "coarse_early")          case_coarse_early;
        else if (case_name == "coarse_full_window")    case_coarse_full_window;
        else if (case_name == "coarse_last_short")     case_coarse_last_short;
        else if (case_name == "middle_retry")          case_middle_retry(1'b0);
        else if (case_name == "middle_fails")          case_middle_retry(1'b1);
        else if (case_name == "middle_hold_again")     case_middle_hold_again;
        else if (case_name == "middle_retry_code")     case_middle_retry_code;
        else if (case_name == "reference_lost")        case_reference_lost;
        else if (case_name == "lock_lost")             case_lock_lost;
        else if (case_name == "change_n")              case_change_n;
        else if (case_name == "drift")                 case_drift;
        else if (case_name == "refine")                case_refine;
        else if (calibration_case(case_name))          ;
        else begin
            $display("CASE %s unknown", case_name);
            failures = failures + 1;
        end

        $display("RESULT %s checks %0d failures %0d", case_name, checks, failures);
        $finish;
    end

    // bound the run
    initial begin
        #200_000_000;
        $display("RESULT %s timeout", case_name);
        $finish;
    end

endmodule
