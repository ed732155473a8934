// Directed testbench of trim_ctrl against a scripted tester with slow, random and faulty answers
`timescale 1ns / 1ps

module trim_ctrl_directed_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int  PERIOD_PS = 50_000;

    // handshake rules of the controller
    localparam int LOW_CLOCKS = 16;
    localparam int TIMEOUT_CLOCKS = 524_288;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       flag = 1'b0;
    logic       flag_valid = 1'b0;
    logic       measure_bw;
    logic       measure_phase;
    logic [3:0] r1_code;
    logic [4:0] gm1_code;
    logic       busy;
    logic       done;
    logic       at_limit;
    logic       error;

    trim_ctrl dut (.*);

    always #(CLOCK_NS / 2) clk = !clk;

    int failures = 0;
    int seed = 1;

    // part under trim, whose codes may lie outside the range (-1, 16 or 32)
    int r1_needed;
    int gm1_needed;
    int bw_trials;
    int phase_trials;

    // tester faults, each on one trial of the part or on all of them
    int long_hold_trial = -1;
    int late_trial = -1;
    int silent_trial = -1;
    int stuck_trial = -1;
    bit glitches = 1'b0;
    bit wobble = 1'b0;

    realtime measure_rose;
    realtime measure_fell;
    realtime valid_fell;
    realtime started;

    event stop_tester;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // A delay in ps that is no multiple of the clock period.
    task automatic wait_periods(input int low, input int high);
        int unsigned picoseconds;
        picoseconds = $urandom_range(high * PERIOD_PS, low * PERIOD_PS) + $urandom_range(PERIOD_PS - 1, 1);
        #(picoseconds * 1ps);
    endtask

    function automatic int clamp(input int value, input int top);
        if (value < 0) return 0;
        if (value > top) return top;
        return value;
    endfunction

    // expected trial code: the part's upper bits, the trial bit set, the rest clear
    function automatic int trial_code(input int needed, input int bit_index);
        return ((needed >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    function automatic bit at_end(input int r1, input int gm1);
        return r1 == 0 || r1 == 15 || gm1 == 0 || gm1 == 31;
    endfunction

    task automatic check_idle(input string when);
        if (measure_bw !== 1'b0 || measure_phase !== 1'b0 || busy !== 1'b0 || done !== 1'b0
            || at_limit !== 1'b0 || error !== 1'b0 || r1_code !== 4'd8 || gm1_code !== 5'd16)
            fail($sformatf("%s: measure %b%b busy %b done %b at_limit %b error %b codes %0d %0d, not reset",
                           when, measure_bw, measure_phase, busy, done, at_limit, error, r1_code, gm1_code));
    endtask

    // handshake timing
    always @(posedge measure_bw or posedge measure_phase) begin
        realtime low_for, since;
        measure_rose = $realtime;
        low_for = ($realtime - valid_fell) / CLOCK_NS;
        since = ($realtime - (valid_fell > started ? valid_fell : started)) / CLOCK_NS;
        if (flag_valid)
            fail("measure line rose while flag_valid was still high");
        else if (low_for < LOW_CLOCKS)
            fail($sformatf("measure line rose %0.2f periods after flag_valid fell", low_for));
        else if (since > LOW_CLOCKS + 4)
            fail($sformatf("measure line rose %0.2f periods after flag_valid fell or start", since));
    end

    always @(negedge measure_bw or negedge measure_phase) measure_fell = $realtime;
    always @(negedge flag_valid) valid_fell = $realtime;

    // one trial of the tester
    task automatic answer_trial;
        int trial;
        int code;
        bit answer;
        realtime rose;

        wait (measure_bw || measure_phase);
        #1;
        rose = measure_rose;
        trial = bw_trials + phase_trials;

        if (measure_bw && measure_phase)
            fail("both measure lines high");
        if (error)
            fail("error high during a trial");

        if (measure_bw) begin
            if (phase_trials != 0)
                fail("BW trial after the gm1 search began");
            if (bw_trials > 3) begin
                fail("more than 4 BW trials");
                code = 0;
            end else
                code = trial_code(clamp(r1_needed, 15), 3 - bw_trials);
            if (r1_code != code)
                fail($sformatf("BW trial %0d with r1_code %0d, expected %0d", bw_trials, r1_code, code));
            if (gm1_code != 16)
                fail($sformatf("gm1_code %0d during the R1 search", gm1_code));
            // BW stays above target up to the part's own R1 code
            answer = int'(r1_code) <= r1_needed;
            bw_trials++;
        end else begin
            if (bw_trials != 4)
                fail("phase trial before the R1 search ended");
            if (phase_trials > 4) begin
                fail("more than 5 phase trials");
                code = 0;
            end else
                code = trial_code(clamp(gm1_needed, 31), 4 - phase_trials);
            if (gm1_code != code)
                fail($sformatf("phase trial %0d with gm1_code %0d, expected %0d", phase_trials, gm1_code, code));
            // f0 is above target past the part's own gm1 code
            answer = int'(gm1_code) > gm1_needed;
            phase_trials++;
        end

        // flag_valid stuck low: the controller must give up
        if (trial == silent_trial) begin
            wait (!measure_bw && !measure_phase);
            return;
        end

        // settle and measure, with noise on flag meanwhile
        flag = $urandom_range(1, 0);
        wait_periods(1, 1000);
        repeat (3) begin
            flag = $urandom_range(1, 0);
            wait_periods(0, 1000);
        end
        flag = answer;
        if (trial == late_trial)
            #(rose + (TIMEOUT_CLOCKS - 50) * CLOCK_NS - $realtime);
        else
            wait_periods(2, 200);
        flag_valid = 1'b1;

        // A flag that moves once the first clock edge has sampled flag_valid
        // must not change the decision, which comes two periods later.
        if (wobble) begin
            #($urandom_range(1500, 1050) * (PERIOD_PS / 1000) * 1ps);
            flag = !flag;
        end

        // the answer must end the trial
        wait_periods(10, 10);
        if (measure_bw || measure_phase)
            fail("measure line still high 10 periods after flag_valid");

        // flag_valid stuck high: held until the controller gives up
        if (trial == stuck_trial) begin
            wait (error);
            wait_periods(1, 100);
            flag_valid = 1'b0;
            return;
        end

        // The decision must keep the flag of the rising edge, whatever flag
        // and flag_valid do afterwards.
        if (trial == long_hold_trial) begin
            #2ms;
        end else if (glitches) begin
            repeat ($urandom_range(3, 1)) begin
                wait_periods(1, 1000);
                flag_valid = 1'b0;
                if ($urandom_range(1, 0))
                    #45ns;
                else
                    #($urandom_range(14 * PERIOD_PS + 45_000, 45_000) * 1ps);
                flag_valid = 1'b1;
            end
            wait_periods(1, 1000);
        end else if (wobble) begin
            repeat ($urandom_range(6, 1)) begin
                wait_periods(0, 500);
                flag = !flag;
            end
            wait_periods(1, 500);
        end else begin
            wait_periods(1, 4000);
        end
        flag_valid = 1'b0;
        wait_periods(0, 3);
        flag = $urandom_range(1, 0);
    endtask

    // tester, restarted after a reset
    initial forever begin
        fork
            forever answer_trial();
            @(stop_tester);
        join_any
        disable fork;
    end

    task automatic new_part(input int r1, input int gm1);
        r1_needed = r1;
        gm1_needed = gm1;
        bw_trials = 0;
        phase_trials = 0;
        long_hold_trial = -1;
        late_trial = -1;
        silent_trial = -1;
        stuck_trial = -1;
        glitches = 1'b0;
        wobble = 1'b0;
    endtask

    task automatic press_start;
        @(negedge clk);
        start = 1'b1;
        started = $realtime;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        if (!busy || done || error || at_limit)
            fail("busy low or done, error or at_limit high after start");
    endtask

    task automatic trim_part(input bit start_twice);
        logic [3:0] r1_final;
        logic [4:0] gm1_final;
        int r1;
        int gm1;
        int cycles;

        r1 = clamp(r1_needed, 15);
        gm1 = clamp(gm1_needed, 31);
        press_start();

        // a second start during the search must be ignored
        if (start_twice) begin
            wait (phase_trials == 2);
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
        end

        cycles = 0;
        while (!done && !error && cycles < 2_000_000) begin
            @(posedge clk);
            cycles++;
        end
        #1;
        if (!done)
            fail("no done within 100 ms");

        if (busy)
            fail("busy high with done");
        if (error)
            fail("error high with done");
        if (measure_bw || measure_phase)
            fail("measure line high with done");
        if (bw_trials != 4 || phase_trials != 5)
            fail($sformatf("%0d BW and %0d phase trials", bw_trials, phase_trials));
        if (r1_code != r1)
            fail($sformatf("r1_code ended at %0d, the part needs %0d", r1_code, r1_needed));
        if (gm1_code != gm1)
            fail($sformatf("gm1_code ended at %0d, the part needs %0d", gm1_code, gm1_needed));
        if (at_limit !== at_end(r1, gm1))
            fail($sformatf("at_limit %b with codes %0d %0d", at_limit, r1_code, gm1_code));
        $display("part r1 %0d gm1 %0d: codes %0d %0d, at_limit %b, after %0.3f ms",
                 r1_needed, gm1_needed, r1_code, gm1_code, at_limit, $realtime / 1e6);

        // codes hold until the next start
        r1_final = r1_code;
        gm1_final = gm1_code;
        wait_periods(100, 1000);
        if (r1_code != r1_final || gm1_code != gm1_final || !done || busy || error)
            fail("codes or done moved after the search");
    endtask

    // The wait that stalls began at the clock edge of the event given, and
    // the controller must give up exactly TIMEOUT_CLOCKS periods later.
    task automatic expect_timeout(input realtime began, input string what);
        real waited;

        fork
            wait (error);
            repeat (TIMEOUT_CLOCKS + 100) @(posedge clk);
        join_any
        disable fork;
        waited = ($realtime - began) / CLOCK_NS;
        #1;
        if (!error)
            fail($sformatf("%s: no error within %0d periods", what, TIMEOUT_CLOCKS + 100));
        else if (waited < TIMEOUT_CLOCKS - 1 || waited > TIMEOUT_CLOCKS + 1)
            fail($sformatf("%s: error after %0.2f periods, not %0d", what, waited, TIMEOUT_CLOCKS));
        if (busy || done || at_limit || measure_bw || measure_phase || r1_code != 8 || gm1_code != 16)
            fail($sformatf("%s: busy %b done %b at_limit %b measure %b%b codes %0d %0d after the time-out",
                           what, busy, done, at_limit, measure_bw, measure_phase, r1_code, gm1_code));
        $display("%s: error after %0.2f periods", what, waited);

        // error holds until the next start
        wait_periods(100, 1000);
        if (!error || busy)
            fail($sformatf("%s: error fell or busy rose before the next start", what));
    endtask

    // A reset in the middle of a trial, with the measure line high or after
    // the answer with flag_valid high, then a whole search.
    task automatic reset_in_trial(input bit answered);
        int trial;
        string what;

        trial = $urandom_range(8, 0);
        if (answered) what = $sformatf("reset after the answer of trial %0d", trial);
        else what = $sformatf("reset before the answer of trial %0d", trial);
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        if (answered) stuck_trial = trial;
        else silent_trial = trial;
        press_start();

        wait (bw_trials + phase_trials == trial + 1);
        if (answered) wait (flag_valid);
        wait_periods(20, 2000);
        if (!busy || !(measure_bw || measure_phase || flag_valid))
            fail($sformatf("%s: the trial ended before the reset", what));
        rst_n = 1'b0;
        #1;
        check_idle(what);
        -> stop_tester;
        wait_periods(1, 5);
        check_idle(what);
        rst_n = 1'b1;
        #1;
        check_idle($sformatf("%s, at release", what));
        wait_periods(1, 50);
        check_idle($sformatf("%s, after release", what));
        $display("%s: outputs reset", what);

        // flag_valid may still be high when the next search starts
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        fork
            begin
                wait_periods(1, 200);
                flag_valid = 1'b0;
            end
        join_none
        trim_part(1'b0);
    endtask

    initial begin
        int trial;

        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        rst_n = 1'b0;
        #(3 * CLOCK_NS + 7);
        rst_n = 1'b1;
        #(2 * CLOCK_NS);
        check_idle("after reset");

        // well-behaved tester
        new_part(5, 11);
        trim_part(1'b0);
        new_part(5, 11);
        long_hold_trial = 3;
        trim_part(1'b1);
        new_part(0, 31);
        trim_part(1'b0);
        new_part(15, 0);
        long_hold_trial = 6;
        trim_part(1'b0);
        new_part(10, 20);
        trim_part(1'b1);
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        trim_part(1'b0);

        // parts with no valid code, at each end of each range
        new_part(-1, $urandom_range(29, 2));
        trim_part(1'b0);
        new_part(16, $urandom_range(29, 2));
        trim_part(1'b0);
        new_part($urandom_range(13, 2), -1);
        trim_part(1'b0);
        new_part($urandom_range(13, 2), 32);
        trim_part(1'b0);

        // low pulses on flag_valid, and flag moving, while flag_valid is high
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        glitches = 1'b1;
        trim_part(1'b0);
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        wobble = 1'b1;
        trim_part(1'b0);

        // an answer just inside the time-out
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        late_trial = $urandom_range(8, 0);
        trim_part(1'b0);

        // flag_valid stuck low in a trial
        trial = $urandom_range(8, 0);
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        silent_trial = trial;
        press_start();
        wait (bw_trials + phase_trials == trial + 1);
        expect_timeout(measure_rose, $sformatf("flag_valid stuck low in trial %0d", trial));
        new_part(5, 11);
        trim_part(1'b0);

        // flag_valid stuck high after an answer
        trial = $urandom_range(8, 0);
        new_part($urandom_range(15, 0), $urandom_range(31, 0));
        stuck_trial = trial;
        press_start();
        wait (bw_trials + phase_trials == trial + 1);
        wait (flag_valid);
        wait (!measure_bw && !measure_phase);
        #1;
        expect_timeout(measure_fell, $sformatf("flag_valid stuck high after trial %0d", trial));
        new_part(10, 20);
        trim_part(1'b0);

        // flag_valid stuck high at start
        new_part(5, 11);
        wait_periods(1, 100);
        flag_valid = 1'b1;
        wait_periods(1, 100);
        press_start();
        expect_timeout(started + CLOCK_NS / 2, "flag_valid stuck high at start");
        if (bw_trials + phase_trials != 0)
            fail("a trial opened while flag_valid was stuck high");
        flag_valid = 1'b0;
        wait_periods(1, 100);
        new_part(5, 11);
        trim_part(1'b0);

        // reset in the middle of a trial
        reset_in_trial(1'b0);
        reset_in_trial(1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
