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
    localparam logic [4:0] ADDRESS_STATUS     = 5'd10;
    localparam logic [4:0] ADDRESS_BANKS      = 5'd11;
    localparam logic [4:0] ADDRESS_FINE_CODE  = 5'd12;
    localparam logic [4:0] ADDRESS_INTEGRATOR = 5'd13;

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

    logic        dco_clk;
    logic        divider_out;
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
    lasma_behav_dco dco (
        .coarse (coarse),
        .middle (middle),
        .fine   (fine),
        .clk    (dco_clk)
    );

    lasma_behav_div divider (
        .clk (dco_clk),
        .s   (div_s),
        .out (divider_out)
    );

    lasma_behav_retime retime (
        .d (divider_out),
        .q (fb_clk)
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
        ref_start_ps = first_edge_ps;
        ref_running  = 1'b1;
    endtask

    // configure DCO law
    task automatic configure_dco;
        dco.f_hz          = 3.0e9;
        dco.coarse_ref    = 32.0;
        dco.middle_ref    = 32.0;
        dco.fine_ref      = 32.0;
        dco.hz_per_coarse = -60.0e6;
        dco.hz_per_middle = -2.0e6;
        dco.hz_per_fine   = FINE_STEP_HZ;
        dco.hz_per_fine2  = -400.0;
        dco.code_delay_ps = CODE_DELAY_PS;
        retime.delay_ps   = FB_OFFSET_PS;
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

        // rail without windup
        forced_word = 8'b1111_1111;
        repeat (3000) @(posedge clk_ref);
        #100;
        check(fine == 0, $sformatf("late for 3000 cycles left fine at %0d", fine));
        read_register(ADDRESS_INTEGRATOR, value);
        check(value == 16'd0, $sformatf("integrator railed at %0d, not 0", value));
        pi_integral = 0.0;
        step_word(8'b0000_0000, code_before, code_after_fall);
        expected = expected_fine(-9, kp, ki, kp_small, ki_small);
        check(fine == expected, $sformatf("first early word after the rail gave fine %0d, expected %0d", fine, expected));
        repeat (3000) @(posedge clk_ref);
        #100;
        check(fine == 63, $sformatf("early for 3000 cycles left fine at %0d", fine));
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
        dco.start(REF_PERIOD_PS * ($floor($realtime / REF_PERIOD_PS) + 2.0) + LOCK_CENTRE_PS + phase_error_ps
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
        check(dco.fault == 0, "behavioural DCO fault");
        ref_running = 1'b0;
    endtask

    // check reset with and without clock
    task automatic check_known(input string when);
        logic [3:0]  address;
        logic [15:0] value;
        bit          known;

        // Reduce by XOR: any X or Z bit makes the result X. Icarus 13 returned
        // wrong values from $isunknown inside automatic tasks.
        check((^{coarse, middle, fine, div_s, lock, state}) !== 1'bx,
              $sformatf("unknown output %s: coarse %b middle %b fine %b div_s %b lock %b state %b",
                        when, coarse, middle, fine, div_s, lock, state));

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
              && lock == 1'b0 && state == STATE_RESET,
              $sformatf("reset values %s: %0d %0d %0d %0d %b %0d", when, coarse, middle, fine, div_s, lock, state));
    endtask

    task automatic case_reset;
        bit reached;

        // reset without clock
        force_word  = 1'b1;
        forced_word = 8'b0000_1111;
        #1;
        check_known("after reset, no clock");
        check_reset_values("after reset, no clock");
        #5000;
        rst_n = 1'b1;
        #5000;
        check_known("after release, no clock");
        check_reset_values("after release, no clock");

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

        // wait on an absent start state
        write_register(ADDRESS_CONTROL, 16'h0011);
        repeat (40) @(posedge clk_ref);
        #1;
        check(state == STATE_RESET, "start state COARSE did not wait in RESET");
        ref_running = 1'b0;
    endtask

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
        else begin
            $display("CASE %s unknown", case_name);
            failures = failures + 1;
        end

        $display("RESULT %s checks %0d failures %0d", case_name, checks, failures);
        $finish;
    end

    // bound the run
    initial begin
        #50_000_000;
        $display("RESULT %s timeout", case_name);
        $finish;
    end

endmodule
