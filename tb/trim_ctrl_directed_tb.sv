// Directed testbench of trim_ctrl against a scripted tester with slow, random answers
`timescale 1ns / 1ps

module trim_ctrl_directed_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int  PERIOD_PS = 50_000;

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

    trim_ctrl dut (.*);

    always #(CLOCK_NS / 2) clk = !clk;

    int errors = 0;
    int seed = 1;

    // part under trim and the tester's script
    int r1_needed;
    int gm1_needed;
    int bw_trials;
    int phase_trials;
    int long_hold_trial = -1;

    task automatic fail(input string message);
        errors++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    endtask

    // A delay in ps that is no multiple of the clock period.
    task automatic wait_periods(input int low, input int high);
        int unsigned picoseconds;
        picoseconds = $urandom_range(high * PERIOD_PS, low * PERIOD_PS) + $urandom_range(PERIOD_PS - 1, 1);
        #(picoseconds * 1ps);
    endtask

    // expected trial code: the part's upper bits, the trial bit set, the rest clear
    function automatic int trial_code(input int needed, input int bit_index);
        return ((needed >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
    endfunction

    // a trial may start only once the tester has lowered flag_valid
    always @(posedge measure_bw or posedge measure_phase)
        if (flag_valid)
            fail("measure line rose while flag_valid was still high");

    // tester
    initial begin
        int trial;
        int code;
        bit answer;

        forever begin
            wait (measure_bw || measure_phase);
            #1;
            trial = bw_trials + phase_trials;

            if (measure_bw && measure_phase)
                fail("both measure lines high");

            if (measure_bw) begin
                if (phase_trials != 0)
                    fail("BW trial after the gm1 search began");
                if (bw_trials > 3) begin
                    fail("more than 4 BW trials");
                    code = 0;
                end else
                    code = trial_code(r1_needed, 3 - bw_trials);
                if (r1_code != code)
                    fail($sformatf("BW trial %0d with r1_code %0d, expected %0d", bw_trials, r1_code, code));
                if (gm1_code != 16)
                    fail($sformatf("gm1_code %0d during the R1 search", gm1_code));
                // BW stays above target up to the part's own R1 code
                answer = r1_code <= r1_needed;
                bw_trials++;
            end else begin
                if (bw_trials != 4)
                    fail("phase trial before the R1 search ended");
                if (phase_trials > 4) begin
                    fail("more than 5 phase trials");
                    code = 0;
                end else
                    code = trial_code(gm1_needed, 4 - phase_trials);
                if (gm1_code != code)
                    fail($sformatf("phase trial %0d with gm1_code %0d, expected %0d", phase_trials, gm1_code, code));
                // f0 is above target past the part's own gm1 code
                answer = gm1_code > gm1_needed;
                phase_trials++;
            end

            // settle and measure, with noise on flag meanwhile
            flag = $urandom_range(1, 0);
            wait_periods(1, 1000);
            repeat (3) begin
                flag = $urandom_range(1, 0);
                wait_periods(0, 1000);
            end
            flag = answer;
            wait_periods(2, 200);
            flag_valid = 1'b1;

            // the answer must end the trial
            wait_periods(10, 10);
            if (measure_bw || measure_phase)
                fail("measure line still high 10 periods after flag_valid");

            if (trial == long_hold_trial)
                #2ms;
            else
                wait_periods(1, 4000);
            flag_valid = 1'b0;
            wait_periods(0, 3);
            flag = $urandom_range(1, 0);
        end
    end

    task automatic trim_part(input int r1, input int gm1, input int long_hold, input bit start_twice);
        logic [3:0] r1_final;
        logic [4:0] gm1_final;
        int cycles;

        r1_needed = r1;
        gm1_needed = gm1;
        long_hold_trial = long_hold;
        bw_trials = 0;
        phase_trials = 0;

        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        if (!busy || done)
            fail("busy low or done high after start");

        // a second start during the search must be ignored
        if (start_twice) begin
            wait (phase_trials == 2);
            @(negedge clk);
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
        end

        cycles = 0;
        while (!done && cycles < 2_000_000) begin
            @(posedge clk);
            cycles++;
        end
        if (!done)
            fail("no done within 100 ms");

        if (busy)
            fail("busy high with done");
        if (measure_bw || measure_phase)
            fail("measure line high with done");
        if (bw_trials != 4 || phase_trials != 5)
            fail($sformatf("%0d BW and %0d phase trials", bw_trials, phase_trials));
        if (r1_code != r1)
            fail($sformatf("r1_code ended at %0d, the part needs %0d", r1_code, r1));
        if (gm1_code != gm1)
            fail($sformatf("gm1_code ended at %0d, the part needs %0d", gm1_code, gm1));
        $display("part r1 %0d gm1 %0d: codes %0d %0d after %0.3f ms", r1, gm1, r1_code, gm1_code, $realtime / 1e6);

        // codes hold until the next start
        r1_final = r1_code;
        gm1_final = gm1_code;
        wait_periods(100, 1000);
        if (r1_code != r1_final || gm1_code != gm1_final || !done || busy)
            fail("codes or done moved after the search");
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        rst_n = 1'b0;
        #(3 * CLOCK_NS + 7);
        rst_n = 1'b1;
        #(2 * CLOCK_NS);
        if (r1_code != 8 || gm1_code != 16 || busy || done)
            fail("reset codes or flags wrong");

        trim_part(5, 11, -1, 1'b0);
        trim_part(5, 11, 3, 1'b1);
        trim_part(0, 31, -1, 1'b0);
        trim_part(15, 0, 6, 1'b0);
        trim_part(10, 20, -1, 1'b1);
        trim_part($urandom_range(15, 0), $urandom_range(31, 0), -1, 1'b0);

        $display("errors = %0d", errors);
        if (errors != 0)
            $fatal(1, "directed testbench failed");
        $finish;
    end

endmodule
