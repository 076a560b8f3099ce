// Sequencer bench on the budlna model

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  WINDOW = 16;
    localparam int  FULL_COUNT = 2 * WINDOW;
    localparam int  RUN_CLOCKS_MAX = 100;
    localparam real TONE_DBM = -25.0;
    localparam real VDD = 1.2;
    localparam real VTH_OFFSET = 0.15;

    int failures = 0;

    // Check one condition and count a miss
    task automatic expect_true(input bit condition, input string what);
        if (condition) begin
            $display("PASS %s", what);
        end else begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    // Bench clock, 100 MHz, stopped only while low
    logic clk = 1'b0;
    logic clock_on = 1'b1;

    always begin
        #5;
        if (clock_on || clk)
            clk = ~clk;
    end

    // Tone at 7 GHz from 50 Ohm, as the peak of the source EMF
    real tone_v = 2.0 * $sqrt(2.0 * 50.0 * 1.0e-3 * 10.0 ** (TONE_DBM / 10.0));
    real zero_v = 0.0;
    real carrier_hz = 7.0e9;
    real vth = VDD - VTH_OFFSET;

    // Pins shared by the three models
    // rst_n starts high, so that the first reset is a falling edge that the
    // flops see with the clock stopped.
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic en = 1'b0;

    // Good LNA and the two dead ones
    // The parameter copies are written into the run folder before the
    // simulation starts, because each model reads its file at time zero.
    real        good_out_re, good_out_im;
    logic       good_pass, good_done;
    logic [5:0] good_count;
    real        stuck_out_re, stuck_out_im;
    logic       stuck_pass, stuck_done;
    logic [5:0] stuck_count;
    real        low_gain_out_re, low_gain_out_im;
    logic       low_gain_pass, low_gain_done;
    logic [5:0] low_gain_count;

    budlna_model #(.PARAMS("typical.params")) good (
        .rf_in_re(tone_v), .rf_in_im(zero_v), .carrier_hz(carrier_hz),
        .rf_out_re(good_out_re), .rf_out_im(good_out_im),
        .en(en), .start(start), .rst_n(rst_n), .clk(clk), .vth(vth),
        .pass(good_pass), .done(good_done), .count(good_count)
    );

    budlna_model #(.PARAMS("en_stuck_low.params")) stuck (
        .rf_in_re(tone_v), .rf_in_im(zero_v), .carrier_hz(carrier_hz),
        .rf_out_re(stuck_out_re), .rf_out_im(stuck_out_im),
        .en(en), .start(start), .rst_n(rst_n), .clk(clk), .vth(vth),
        .pass(stuck_pass), .done(stuck_done), .count(stuck_count)
    );

    budlna_model #(.PARAMS("gain_low.params")) low_gain (
        .rf_in_re(tone_v), .rf_in_im(zero_v), .carrier_hz(carrier_hz),
        .rf_out_re(low_gain_out_re), .rf_out_im(low_gain_out_im),
        .en(en), .start(start), .rst_n(rst_n), .clk(clk), .vth(vth),
        .pass(low_gain_pass), .done(low_gain_done), .count(low_gain_count)
    );

    // Directed sequencer with its decision driven by the bench
    logic       directed_rst_n = 1'b1;
    logic       directed_start = 1'b0;
    logic       directed_en = 1'b0;
    logic       directed_dec = 1'b0;
    logic       directed_lna_en;
    logic       directed_pass;
    logic       directed_done;
    logic [5:0] directed_count;

    sequencer directed (
        .clk    (clk),
        .rst_n  (directed_rst_n),
        .start  (directed_start),
        .en     (directed_en),
        .dec    (directed_dec),
        .lna_en (directed_lna_en),
        .running(),
        .drive  (),
        .pass   (directed_pass),
        .done   (directed_done),
        .count  (directed_count)
    );

    // Drive a decision that is right only around the falling edge
    // The right value (the LNA state) stands from 1 ns before to 1 ns after
    // each falling edge, and its inverse everywhere else, so a sampler on the
    // rising edge reads every decision wrong.
    always @(posedge clk) begin
        #4 directed_dec = directed_lna_en;
        #2 directed_dec = ~directed_lna_en;
    end

    // Pulse start for two clocks, from one falling edge to another
    task automatic pulse_start(output realtime started);
        @(negedge clk);
        start = 1'b1;
        started = $realtime;
        repeat (2) @(negedge clk);
        start = 1'b0;
    endtask

    // Wait a bounded number of clocks for done to rise on the good LNA
    task automatic wait_done(input int clocks, output bit seen, output realtime finished);
        seen = 1'b0;
        finished = 0.0;
        for (int cycle = 0; cycle < clocks && !seen; cycle++) begin
            @(posedge clk);
            #1;
            if (good_done === 1'b1) begin
                seen = 1'b1;
                finished = $realtime;
            end
        end
    endtask

    function automatic real output_db(input real out_re, input real out_im);
        return 20.0 * $log10($sqrt(out_re * out_re + out_im * out_im) / tone_v);
    endfunction

    realtime run_ns;

    // Wait for a test begun at started and check that it passed in full
    task automatic expect_full_run(input realtime started, input string what);
        realtime finished;
        bit seen;
        wait_done(RUN_CLOCKS_MAX, seen, finished);
        expect_true(seen && finished - started == run_ns && good_pass === 1'b1
                    && good_count == 6'(FULL_COUNT),
                    $sformatf("%s: pass %b count %0d in %0.0f ns",
                              what, good_pass, good_count, finished - started));
    endtask

    // Drive en with the clock stopped and read the settled output
    task automatic drive_en_stopped(input bit level, output real out_db);
        en = level;
        directed_en = level;
        #1;
        if (level)
            expect_true(directed_lna_en === 1'b1, "lna_en follows en high with the clock stopped");
        else
            expect_true(directed_lna_en === 1'b0, "lna_en follows en low with the clock stopped");
        #400;
        out_db = output_db(good_out_re, good_out_im);
    endtask

    // Toggle en with the clock stopped
    task automatic test_enable_without_clock();
        real on_db, off_db;
        $display("sequencer_tb: en with the clock stopped");
        clock_on = 1'b0;
        #20;
        rst_n = 1'b0;
        directed_rst_n = 1'b0;
        #10;
        rst_n = 1'b1;
        directed_rst_n = 1'b1;

        drive_en_stopped(1'b1, on_db);
        drive_en_stopped(1'b0, off_db);
        expect_true(on_db - off_db > 20.0,
                    $sformatf("model output %.1f dB enabled and %.1f dB disabled with the clock stopped",
                              on_db, off_db));
        clock_on = 1'b1;
        repeat (2) @(negedge clk);
    endtask

    // Run the test on the good LNA and both dead ones
    task automatic test_good_and_dead();
        realtime started, finished;
        bit seen;
        $display("sequencer_tb: good LNA, en stuck low, gain 10 dB low");
        pulse_start(started);
        wait_done(RUN_CLOCKS_MAX, seen, finished);
        run_ns = finished - started;
        expect_true(seen, $sformatf("good LNA done after %0.0f ns", run_ns));
        expect_true(good_pass === 1'b1 && good_count == 6'(FULL_COUNT),
                    $sformatf("good LNA pass %b count %0d, want pass with %0d", good_pass, good_count, FULL_COUNT));
        expect_true(stuck_done === 1'b1 && stuck_pass === 1'b0 && stuck_count == 6'(WINDOW),
                    $sformatf("en stuck low: pass %b count %0d, want fail with %0d", stuck_pass, stuck_count, WINDOW));
        expect_true(low_gain_done === 1'b1 && low_gain_pass === 1'b0 && low_gain_count == 6'(WINDOW),
                    $sformatf("gain 10 dB low: pass %b count %0d, want fail with %0d", low_gain_pass, low_gain_count, WINDOW));
        $display("sequencer_tb: en stuck low count %0d, gain 10 dB low count %0d", stuck_count, low_gain_count);
    endtask

    // Pulse start again in each phase of a running test
    // The second rise reaches the state machine about 6 clocks after the
    // pulse begins, so the delays put it in the middle of each phase.
    task automatic test_start_during_run();
        realtime started, ignored, finished;
        bit seen, held;
        int delays [4] = '{5, 21, 37, 53};
        string phases [4] = '{"enabled settling", "enabled count", "disabled settling", "disabled count"};
        for (int phase = 0; phase < 4; phase++) begin
            $display("sequencer_tb: start during the %s", phases[phase]);
            pulse_start(started);
            repeat (delays[phase]) @(negedge clk);
            pulse_start(ignored);
            wait_done(RUN_CLOCKS_MAX, seen, finished);
            expect_true(seen && finished - started == run_ns && good_pass === 1'b1
                        && good_count == 6'(FULL_COUNT),
                        $sformatf("start during the %s: pass %b count %0d, done %0.0f ns after the first start",
                                  phases[phase], good_pass, good_count, finished - started));
            held = 1'b1;
            repeat (RUN_CLOCKS_MAX) begin
                @(negedge clk);
                held &= (good_done === 1'b1 && good_count == 6'(FULL_COUNT));
            end
            expect_true(held, $sformatf("start during the %s began no second test", phases[phase]));
        end
    endtask

    // Pulse rst_n with a result latched and again in the middle of a test
    task automatic test_reset_mid_test();
        realtime started, finished;
        bit seen;
        $display("sequencer_tb: rst_n with a result latched and during a test");
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1;
        expect_true(good_done === 1'b0 && good_pass === 1'b0 && good_count == 6'd0,
                    "reset clears the latched result at once");
        #20 rst_n = 1'b1;

        pulse_start(started);
        repeat (40) @(negedge clk);
        #2 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        wait_done(RUN_CLOCKS_MAX, seen, finished);
        expect_true(!seen && good_count == 6'd0, "a test stopped by reset never reports");

        pulse_start(started);
        expect_full_run(started, "next test after reset");
    endtask

    // Start twice in a row
    task automatic test_back_to_back();
        realtime started, again;
        $display("sequencer_tb: two starts back to back");
        @(negedge clk);
        start = 1'b1;
        started = $realtime;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        expect_full_run(started, "two pulses one clock apart");

        // Start again on the first falling edge after done
        pulse_start(again);
        repeat (6) @(negedge clk);
        expect_true(good_done === 1'b0, "a start right after done begins a new test");
        expect_full_run(again, "start right after done");
    endtask

    // Count decisions valid only around the falling edge
    task automatic test_falling_edge();
        $display("sequencer_tb: decision valid only around the falling edge");
        directed_rst_n = 1'b0;
        repeat (2) @(negedge clk);
        directed_rst_n = 1'b1;
        repeat (2) @(negedge clk);
        directed_start = 1'b1;
        repeat (2) @(negedge clk);
        directed_start = 1'b0;
        for (int cycle = 0; cycle < RUN_CLOCKS_MAX && directed_done !== 1'b1; cycle++)
            @(negedge clk);
        expect_true(directed_done === 1'b1 && directed_count == 6'(FULL_COUNT) && directed_pass === 1'b1,
                    $sformatf("falling-edge decisions: pass %b count %0d, want pass with %0d",
                              directed_pass, directed_count, FULL_COUNT));
    endtask

    initial begin
        $display("sequencer_tb: tone %.1f dBm at %.1f GHz, vth %.2f V", TONE_DBM, carrier_hz / 1.0e9, vth);
        test_enable_without_clock();
        test_good_and_dead();
        test_start_during_run();
        test_reset_mid_test();
        test_back_to_back();
        test_falling_edge();

        $display("failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "sequencer_tb: %0d checks failed", failures);
        $finish;
    end

endmodule
