// Self-checking bench of trim_ctrl against the tester on the real-number model
`timescale 1ns/1ps

module trim_tb;

    parameter real STEP_NS = 2.0;
    localparam real CLOCK_NS = 20.0;
    localparam real TARGET_HZ = 1.6e6;
    localparam real TONE_PEAK = 0.02;
    localparam real PI = 3.14159265358979323846;
    localparam real TIMEOUT_NS = 40.0e6;

    // A trial closer to its threshold than this cannot be called from the
    // reference, and the case must be moved away from it.
    localparam real BW_GUARD = 0.005;
    localparam real PHASE_GUARD_DEG = 0.1;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       flag, flag_valid;
    logic       measure_bw, measure_phase;
    logic [3:0] r1_code;
    logic [4:0] gm1_code;
    logic       busy, done, at_limit, error;
    real        in, vcm, bp, lp;
    bit         pd;

    trim_ctrl controller (
        .clk, .rst_n, .start, .flag, .flag_valid, .measure_bw, .measure_phase,
        .r1_code, .gm1_code, .busy, .done, .at_limit, .error
    );

    gable_biquad_model #(.step_ns(STEP_NS)) model (
        .in, .vcm, .pd, .r1_code, .gm1_code, .bp, .lp
    );

    gable_tester #(.step_ns(STEP_NS), .clock_ns(CLOCK_NS), .target_hz(TARGET_HZ), .tone_peak(TONE_PEAK)) tester (
        .in, .vcm, .pd, .bp, .lp, .measure_bw, .measure_phase, .flag, .flag_valid
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    int  failures = 0;
    bit  verbose;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000, message);
    endtask

    // reference: the model's transfer function from its parameters

    // Describing function of the TA curve, the fundamental of its output over
    // the amplitude of a sine at its input. At 20 mV the TA already compresses
    // enough to move the phase at 1.6 MHz by 0.1 to 0.3 degrees.
    localparam int DESCRIBE_POINTS = 200;
    localparam real DESCRIBE_MAX = 0.3;
    real describe[0:DESCRIBE_POINTS];

    task automatic prepare_describe;
        localparam int ANGLES = 64;
        real x, sum, theta;
        for (int k = 0; k <= DESCRIBE_POINTS; k++) begin
            x = (k == 0 ? 1e-6 : k * DESCRIBE_MAX / DESCRIBE_POINTS);
            sum = 0;
            for (int j = 0; j < ANGLES; j++) begin
                theta = (j + 0.5) * 2 * PI / ANGLES;
                sum += model.curve_at(x * $sin(theta)) * $sin(theta);
            end
            describe[k] = $abs(2 * sum / ANGLES / x);
        end
    endtask

    function automatic real compression(input real x);
        real u;
        int k;
        u = x / DESCRIBE_MAX * DESCRIBE_POINTS;
        if (u >= DESCRIBE_POINTS) return describe[DESCRIBE_POINTS] / describe[0];
        k = $rtoi(u);
        return (describe[k] + (u - k) * (describe[k+1] - describe[k])) / describe[0];
    endfunction

    // gain or phase of bp over in at f, with gm1 taken at the TA's swing for a
    // tone of peak volts
    function automatic real response(input real f, input int r1, input int gm1, input real peak,
                                     input bit want_phase);
        real h_re, h_im, w, gm, scale, z_re, z_im, p_re, p_im, o_re, o_im, t_re, t_im, d_re, d_im, n_re, n_im;
        real den, l_re, l_im, bpi_mag, b_re, b_im, c_re, c_im, q_re, q_im;
        w = 2 * PI * f;
        gm = model.gm1_s[gm1];
        scale = model.gm1_s[gm1] / (model.tail_a[gm1] * $abs(model.curve_slope));

        // Z copy alpha (1 + s/wz)/R1, X loop gain/(1 + s/wc), follower 1/(1 + s/wo)
        z_re = model.alpha[r1] / model.r1_ohm[r1];
        z_im = z_re * f / model.f_zlead_hz[r1];
        den = 1 + (f / model.f_core_hz[r1]) ** 2;
        p_re = model.x_gain_dc[r1] / den;
        p_im = -model.x_gain_dc[r1] * (f / model.f_core_hz[r1]) / den;
        den = 1 + (f / model.f_out_hz) ** 2;
        o_re = 1 / den;
        o_im = -(f / model.f_out_hz) / den;
        t_re = z_re * p_re - z_im * p_im;
        t_im = z_re * p_im + z_im * p_re;

        // lpi node per TA current: (Rz + 1/sC2) in parallel with 1/go
        b_re = model.rz_ohm;
        b_im = -1 / (w * model.c2_f);
        d_re = 1 + model.go_s * b_re;
        d_im = model.go_s * b_im;
        den = d_re * d_re + d_im * d_im;
        c_re = (b_re * d_re + b_im * d_im) / den;
        c_im = (b_im * d_re - b_re * d_im) / den;

        // the TA senses bp, after the follower
        q_re = c_re * o_re - c_im * o_im;
        q_im = c_re * o_im + c_im * o_re;

        repeat (4) begin
            // 1 + gm o Zc
            l_re = 1 + gm * q_re;
            l_im = gm * q_im;
            // bpi/in = t/(s C1 + gz + t l)
            d_re = model.gz_s + t_re * l_re - t_im * l_im;
            d_im = w * model.c1_f + t_re * l_im + t_im * l_re;
            den = d_re * d_re + d_im * d_im;
            n_re = (t_re * d_re + t_im * d_im) / den;
            n_im = (t_im * d_re - t_re * d_im) / den;
            bpi_mag = peak * $sqrt(n_re * n_re + n_im * n_im);
            gm = model.gm1_s[gm1] * compression(scale * bpi_mag);
        end
        h_re = n_re * o_re - n_im * o_im;
        h_im = n_re * o_im + n_im * o_re;
        if (want_phase) return $atan2(h_im, h_re) * 180 / PI;
        return $sqrt(h_re * h_re + h_im * h_im);
    endfunction

    function automatic real gain_at(input real f, input int r1, input int gm1);
        return response(f, r1, gm1, TONE_PEAK, 0);
    endfunction

    function automatic real phase_at(input real f, input int r1, input int gm1);
        return response(f, r1, gm1, TONE_PEAK, 1);
    endfunction

    function automatic real edge_at(input real f_in, input real f_out, input real level,
                                    input int r1, input int gm1);
        real mid;
        repeat (50) begin
            mid = $sqrt(f_in * f_out);
            if (gain_at(mid, r1, gm1) > level) f_in = mid;
            else f_out = mid;
        end
        return $sqrt(f_in * f_out);
    endfunction

    function automatic real bandwidth_at(input int r1, input int gm1);
        localparam real GOLDEN = 0.6180339887498949;
        real a, b, x1, x2, g1, g2, f_peak, level;
        a = $ln(0.2e6);
        b = $ln(12.8e6);
        x1 = b - GOLDEN * (b - a);
        x2 = a + GOLDEN * (b - a);
        g1 = gain_at($exp(x1), r1, gm1);
        g2 = gain_at($exp(x2), r1, gm1);
        repeat (40) begin
            if (g1 > g2) begin
                b = x2; x2 = x1; g2 = g1;
                x1 = b - GOLDEN * (b - a);
                g1 = gain_at($exp(x1), r1, gm1);
            end else begin
                a = x1; x1 = x2; g1 = g2;
                x2 = a + GOLDEN * (b - a);
                g2 = gain_at($exp(x2), r1, gm1);
            end
        end
        f_peak = $exp(0.5 * (a + b));
        level = gain_at(f_peak, r1, gm1) / $sqrt(2.0);
        return edge_at(f_peak, 16 * f_peak, level, r1, gm1) - edge_at(f_peak, f_peak / 16, level, r1, gm1);
    endfunction

    // exhaustive search

    real bw_table[0:15];
    real phase_table[0:31];
    int  expected_r1, expected_gm1;

    task automatic exhaustive;
        expected_r1 = 0;
        for (int c = 0; c < 16; c++) begin
            bw_table[c] = bandwidth_at(c, 16);
            if (bw_table[c] > TARGET_HZ) expected_r1 = c;
        end
        expected_gm1 = 0;
        for (int c = 0; c < 32; c++) begin
            phase_table[c] = phase_at(TARGET_HZ, expected_r1, c);
            if (!(phase_table[c] > 0)) expected_gm1 = c;
        end
        for (int c = 1; c < 16; c++)
            if (!(bw_table[c] < bw_table[c-1])) fail($sformatf("case: bandwidth does not fall at r1_code %0d", c));
        for (int c = 1; c < 32; c++)
            if (!(phase_table[c] > phase_table[c-1])) fail($sformatf("case: phase does not rise at gm1_code %0d", c));
    endtask

    // trials

    int  trials = 0;
    int  r1_search, gm1_search;
    bit  in_trial = 0;
    bit  answered = 0;
    logic [3:0] held_r1;
    logic [4:0] held_gm1;

    // Codes and measure lines move on the rising clock edge, so they are
    // checked on the falling one.
    always @(negedge clk) begin
        if (measure_bw === 1 || measure_phase === 1) begin
            if (!in_trial) begin
                in_trial = 1;
                answered = 0;
                held_r1 = r1_code;
                held_gm1 = gm1_code;
                check_request();
            end else if (r1_code !== held_r1 || gm1_code !== held_gm1) begin
                fail("a code moved while a measure line was high");
                held_r1 = r1_code;
                held_gm1 = gm1_code;
            end
        end else begin
            in_trial = 0;
        end
    end

    // the trial that the search must ask for next, given the answers so far
    task automatic check_request;
        int next;
        next = trials + 1;
        if (flag_valid !== 0) fail("a measure line rose while flag_valid was high");
        if (measure_bw === 1 && measure_phase === 1) fail("measure_bw and measure_phase are both high");
        if (busy !== 1) fail("a measure line rose while busy was low");
        if (trials >= 9) begin
            fail($sformatf("trial %0d asked after the 9 of the search", next));
        end else if (trials < 4) begin
            if (measure_bw !== 1) fail($sformatf("trial %0d should measure bandwidth", next));
            if (r1_code !== (r1_search | (1 << (3 - trials))) || gm1_code !== 16)
                fail($sformatf("trial %0d codes r1 %0d gm1 %0d, expected r1 %0d gm1 16", next,
                               r1_code, gm1_code, r1_search | (1 << (3 - trials))));
        end else begin
            if (measure_phase !== 1) fail($sformatf("trial %0d should measure phase", next));
            if (r1_code !== r1_search || gm1_code !== (gm1_search | (1 << (8 - trials))))
                fail($sformatf("trial %0d codes r1 %0d gm1 %0d, expected r1 %0d gm1 %0d", next,
                               r1_code, gm1_code, r1_search, gm1_search | (1 << (8 - trials))));
        end
    endtask

    // answer of each trial against the reference
    always @(posedge flag_valid) begin
        real reference, margin;
        bit answer;
        if (!in_trial || answered) begin
            fail("flag_valid rose with no trial open");
        end else begin
            answered = 1;
            trials++;
            if (tester.last_was_bw) begin
                reference = bandwidth_at(held_r1, held_gm1);
                answer = reference > TARGET_HZ;
                margin = (reference / TARGET_HZ - 1) / BW_GUARD;
                if (verbose)
                    $display("trial %0d: bandwidth at r1 %0d gm1 %0d, tester %.4f MHz, model %.4f MHz, flag %b",
                             trials, held_r1, held_gm1, tester.last_bw_hz / 1e6, reference / 1e6, flag);
                if ($abs(tester.last_bw_hz / reference - 1) > BW_GUARD / 2)
                    fail($sformatf("trial %0d: tester read %.4f MHz against %.4f MHz", trials,
                                   tester.last_bw_hz / 1e6, reference / 1e6));
            end else begin
                reference = phase_at(TARGET_HZ, held_r1, held_gm1);
                answer = reference > 0;
                margin = reference / PHASE_GUARD_DEG;
                if (verbose)
                    $display("trial %0d: phase at r1 %0d gm1 %0d, tester %.4f deg, model %.4f deg, flag %b",
                             trials, held_r1, held_gm1, tester.last_phase_deg, reference, flag);
                if ($abs(tester.last_phase_deg - reference) > PHASE_GUARD_DEG / 2)
                    fail($sformatf("trial %0d: tester read %.4f deg against %.4f deg", trials,
                                   tester.last_phase_deg, reference));
            end
            if ($abs(margin) < 1)
                fail($sformatf("case: trial %0d lies within the guard band of its threshold", trials));
            if (flag !== answer)
                fail($sformatf("trial %0d: flag %b, the model needs %b", trials, flag, answer));

            // the search goes on from the tester's answer
            if (trials <= 4) begin
                if (flag === 1) r1_search = r1_search | (1 << (4 - trials));
            end else begin
                if (flag !== 1) gm1_search = gm1_search | (1 << (9 - trials));
            end
        end
    end

    // handshake rules

    realtime valid_rose, measure_rose;
    real     longest_answer = 0, longest_hold = 0;

    always @(posedge measure_bw or posedge measure_phase) measure_rose = $realtime;

    always @(flag_valid) begin
        if (flag_valid === 1) begin
            valid_rose = $realtime;
            if ((valid_rose - measure_rose) / CLOCK_NS > longest_answer)
                longest_answer = (valid_rose - measure_rose) / CLOCK_NS;
            if (verbose)
                $display("  answer after %0.1f clocks", (valid_rose - measure_rose) / CLOCK_NS);
        end else if (valid_rose > 0) begin
            if (($realtime - valid_rose) / CLOCK_NS > longest_hold)
                longest_hold = ($realtime - valid_rose) / CLOCK_NS;
            if (verbose)
                $display("  flag_valid high for %0.1f clocks", ($realtime - valid_rose) / CLOCK_NS);
        end
    end
    logic measure_last = 0;

    always @(measure_bw or measure_phase) begin
        if (measure_last === 1 && measure_bw !== 1 && measure_phase !== 1 && flag_valid !== 1)
            fail("a measure line fell before flag_valid rose");
        measure_last = measure_bw === 1 || measure_phase === 1;
    end

    always @(flag)
        if (flag_valid === 1) fail("flag moved while flag_valid was high");

    // run

    initial begin
        int expect_r1, expect_gm1;
        bit finished;
        verbose = $test$plusargs("verbose");
        r1_search = 0;
        gm1_search = 0;

        wait (model.loaded);
        prepare_describe();
        exhaustive();
        if (verbose) begin
            for (int c = 0; c < 16; c++) $display("model bandwidth at r1 %0d gm1 16: %.4f MHz", c, bw_table[c] / 1e6);
            for (int c = 0; c < 32; c++)
                $display("model phase at r1 %0d gm1 %0d: %.4f deg", expected_r1, c, phase_table[c]);
        end
        if ($value$plusargs("expect_r1_code=%d", expect_r1) && expect_r1 != expected_r1)
            fail($sformatf("case: the model needs r1_code %0d, the case is meant for %0d", expected_r1, expect_r1));
        if ($value$plusargs("expect_gm1_code=%d", expect_gm1) && expect_gm1 != expected_gm1)
            fail($sformatf("case: the model needs gm1_code %0d, the case is meant for %0d", expected_gm1, expect_gm1));

        // reset, then start on a clock edge
        repeat (5) @(negedge clk);
        #(CLOCK_NS * 0.3) rst_n = 1;
        repeat (3) @(negedge clk);
        if (busy !== 0 || done !== 0 || measure_bw !== 0 || measure_phase !== 0 || at_limit !== 0 || error !== 0)
            fail("outputs not idle after reset");
        start = 1;
        @(negedge clk);
        start = 0;

        finished = 0;
        fork
            begin
                wait (done === 1 || error === 1);
                finished = 1;
            end
            #(TIMEOUT_NS);
        join_any
        disable fork;

        if (!finished) begin
            fail($sformatf("no done within %0.0f ms, after %0d trials", TIMEOUT_NS / 1e6, trials));
        end else if (error !== 0) begin
            fail($sformatf("error after %0d trials, the handshake timed out", trials));
        end else begin
            @(negedge clk);
            if (busy !== 0) fail("busy still high with done");
            if (error !== 0) fail("error high with done");
            if (at_limit !== (expected_r1 == 0 || expected_r1 == 15 || expected_gm1 == 0 || expected_gm1 == 31))
                fail($sformatf("at_limit %b at r1 %0d gm1 %0d", at_limit, expected_r1, expected_gm1));
            if (trials != 9) fail($sformatf("%0d trials, not 9", trials));
            if (r1_code !== expected_r1 || gm1_code !== expected_gm1)
                fail($sformatf("ended at r1 %0d gm1 %0d, the model needs r1 %0d gm1 %0d",
                               r1_code, gm1_code, expected_r1, expected_gm1));
            $display("trimmed to r1_code %0d gm1_code %0d, at_limit %b, in %0.3f ms, %0d tones", r1_code,
                     gm1_code, at_limit, $realtime / 1e6, tester.tones);
            $display("longest tester wait: answer after %0.0f clocks, flag_valid high for %0.0f clocks",
                     longest_answer, longest_hold);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
