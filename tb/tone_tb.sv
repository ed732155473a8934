// Model tones at fixed codes: the bp phase zero, then THD of bp and lp at each amplitude
`timescale 1ns/1ps

module tone_tb;

    parameter real STEP_NS = 2.0;
    localparam real PI = 3.14159265358979323846;
    localparam real TARGET_HZ = 1.6e6;
    localparam real SETTLE_NS = 2000.0;
    localparam int HARMONICS = 9;
    localparam int MAX_PEAKS = 12;

    // f0 is taken with a small tone, as an ac analysis of the transistors takes it
    localparam real F0_PEAK = 0.001;

    real      in, vcm, bp, lp;
    bit       pd = 0;
    bit [3:0] r1_code;
    bit [4:0] gm1_code;

    gable_biquad_model #(.step_ns(STEP_NS)) model (
        .in, .vcm, .pd, .r1_code, .gm1_code, .bp, .lp
    );

    real tone_phase = 0;
    real bp_re[1:HARMONICS], bp_im[1:HARMONICS], lp_re[1:HARMONICS], lp_im[1:HARMONICS];

    // The model steps on a grid of STEP_NS and reads in there, so in is
    // driven half a step after each grid instant and the outputs are read
    // at the same time, as gable_tester does.
    task automatic to_half_step;
        real now, next;
        now = $realtime;
        next = ($floor(now / STEP_NS) + 0.5) * STEP_NS;
        if (next <= now + 1e-6) next = next + STEP_NS;
        #(next - now);
    endtask

    // phase of bp against in at f, by a least-squares fit of DC, cosine and
    // sine over whole periods after settling
    task automatic phase_at(input real f, input real peak, output real phase_deg);
        real phase_step, sample_phase, c, s, y;
        real n, sum_c, sum_s, sum_cc, sum_ss, sum_cs, sum_y, sum_yc, sum_ys;
        real det, a, b;
        int settle_steps, window_steps, periods;
        phase_step = 2 * PI * f * 1e-9 * STEP_NS;
        settle_steps = $rtoi(SETTLE_NS / STEP_NS);
        periods = $rtoi($ceil(1250.0 * f * 1e-9));
        window_steps = $rtoi(periods / (f * 1e-9 * STEP_NS) + 0.5);
        to_half_step();
        n = 0; sum_c = 0; sum_s = 0; sum_cc = 0; sum_ss = 0; sum_cs = 0;
        sum_y = 0; sum_yc = 0; sum_ys = 0;
        for (int k = 0; k < settle_steps + window_steps; k++) begin
            tone_phase = tone_phase + phase_step;
            if (tone_phase > 2 * PI) tone_phase = tone_phase - 2 * PI;
            if (k >= settle_steps) begin
                sample_phase = tone_phase - 0.5 * phase_step;
                c = $cos(sample_phase);
                s = $sin(sample_phase);
                y = bp - vcm;
                n += 1; sum_c += c; sum_s += s; sum_cc += c*c; sum_ss += s*s; sum_cs += c*s;
                sum_y += y; sum_yc += y*c; sum_ys += y*s;
            end
            in = vcm + peak * $sin(tone_phase);
            #(STEP_NS);
        end
        det = n * (sum_cc*sum_ss - sum_cs*sum_cs) - sum_c * (sum_c*sum_ss - sum_cs*sum_s)
            + sum_s * (sum_c*sum_cs - sum_cc*sum_s);
        a = (n * (sum_yc*sum_ss - sum_cs*sum_ys) - sum_y * (sum_c*sum_ss - sum_cs*sum_s)
            + sum_s * (sum_c*sum_ys - sum_yc*sum_s)) / det;
        b = (n * (sum_cc*sum_ys - sum_yc*sum_cs) - sum_c * (sum_c*sum_ys - sum_yc*sum_s)
            + sum_y * (sum_c*sum_cs - sum_cc*sum_s)) / det;
        phase_deg = $atan2(a, b) * 180 / PI;
    endtask

    // bp phase zero by the secant method in log f
    task automatic phase_zero(output real f0_hz);
        real x0, x1, y0, y1, x;
        x0 = $ln(TARGET_HZ);
        x1 = $ln(TARGET_HZ * 1.02);
        phase_at($exp(x0), F0_PEAK, y0);
        phase_at($exp(x1), F0_PEAK, y1);
        for (int i = 0; i < 12; i++) begin
            if (y1 == y0) break;
            x = x1 - y1 * (x1 - x0) / (y1 - y0);
            x0 = x1; y0 = y1;
            x1 = x;
            phase_at($exp(x1), F0_PEAK, y1);
            if ($abs(y1) < 1e-5) break;
        end
        if ($abs(y1) > 1e-3) $fatal(1, "tone_tb: phase zero not found near %g Hz", $exp(x1));
        f0_hz = $exp(x1);
    endtask

    // harmonics 2 to 9 over the fundamental, of bp or of lp
    function automatic real thd_pct(input bit of_lp);
        real distortion, re, im, first;
        distortion = 0;
        for (int h = 1; h <= HARMONICS; h++) begin
            re = of_lp ? lp_re[h] : bp_re[h];
            im = of_lp ? lp_im[h] : bp_im[h];
            if (h == 1) first = re*re + im*im;
            else distortion += re*re + im*im;
        end
        return 100 * $sqrt(distortion / first);
    endfunction

    // harmonics 1 to 9 of bp and lp, on a tone whose period is a whole
    // number of model steps so that the DFT bins are exact
    task automatic harmonics(input real f_near, input real peak, output real f_used);
        real phase_step, sample_phase, y_bp, y_lp;
        int period_steps, settle_steps, window_steps;
        period_steps = $rtoi(1.0 / (f_near * 1e-9 * STEP_NS) + 0.5);
        f_used = 1.0 / (period_steps * STEP_NS * 1e-9);
        phase_step = 2 * PI / period_steps;
        settle_steps = $rtoi(2 * SETTLE_NS / STEP_NS);
        window_steps = 4 * period_steps;
        for (int h = 1; h <= HARMONICS; h++) begin
            bp_re[h] = 0; bp_im[h] = 0; lp_re[h] = 0; lp_im[h] = 0;
        end
        to_half_step();
        for (int k = 0; k < settle_steps + window_steps; k++) begin
            if (k >= settle_steps) begin
                sample_phase = (k - 0.5) * phase_step;
                y_bp = bp - vcm;
                y_lp = lp - vcm;
                for (int h = 1; h <= HARMONICS; h++) begin
                    bp_re[h] += y_bp * $cos(h * sample_phase);
                    bp_im[h] += y_bp * $sin(h * sample_phase);
                    lp_re[h] += y_lp * $cos(h * sample_phase);
                    lp_im[h] += y_lp * $sin(h * sample_phase);
                end
            end
            in = vcm + peak * $sin(k * phase_step);
            #(STEP_NS);
        end
        to_half_step();
        in = vcm;
        tone_phase = 0;
    endtask

    initial begin
        int code, count, peak, peak_mv[1:MAX_PEAKS];
        real f0, f_used;
        string name;

        if (!$value$plusargs("r1_code=%d", code)) $fatal(1, "tone_tb: no +r1_code");
        if (code < 0 || code > 15) $fatal(1, "tone_tb: r1_code %0d out of range", code);
        r1_code = code;
        if (!$value$plusargs("gm1_code=%d", code)) $fatal(1, "tone_tb: no +gm1_code");
        if (code < 0 || code > 31) $fatal(1, "tone_tb: gm1_code %0d out of range", code);
        gm1_code = code;
        if (!$value$plusargs("peaks=%d", count) || count < 1 || count > MAX_PEAKS)
            $fatal(1, "tone_tb: +peaks must give 1 to %0d amplitudes", MAX_PEAKS);
        for (int k = 1; k <= count; k++) begin
            name = $sformatf("peak%0d_mv=%%d", k);
            if (!$value$plusargs(name, peak) || peak <= 0)
                $fatal(1, "tone_tb: no amplitude +peak%0d_mv", k);
            peak_mv[k] = peak;
        end

        wait (model.loaded);
        vcm = model.vcm_v;
        in = vcm;

        phase_zero(f0);
        $display("model_f0_hz = %.6e", f0);
        for (int k = 1; k <= count; k++) begin
            harmonics(f0, peak_mv[k] * 1e-3, f_used);
            $display("peak_mv_%0d = %0d", k, peak_mv[k]);
            $display("thd_bp_pct_%0d = %.6f", k, thd_pct(0));
            $display("thd_lp_pct_%0d = %.6f", k, thd_pct(1));
        end
        $finish;
    end

endmodule
