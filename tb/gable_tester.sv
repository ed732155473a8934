// Production tester for the trim handshake, measuring gable_biquad_model with tones
`timescale 1ns/1ps

module gable_tester #(
    parameter real step_ns = 2.0,
    parameter real clock_ns = 20.0,
    parameter real vcm_level = 1.0,
    parameter real target_hz = 1.6e6,
    parameter real tone_peak = 0.02
) (
    output real  in,
    output real  vcm,
    output bit   pd,
    input  real  bp,
    input  real  lp,
    input  logic measure_bw,
    input  logic measure_phase,
    output logic flag,
    output logic flag_valid
);

    localparam real PI = 3.14159265358979323846;
    localparam real SETTLE_NS = 2000.0;
    localparam real LONG_PULSE_NS = 2.0e6;

    int  seed;

    // what the last trial measured, for the bench
    int  trials = 0;
    bit  last_was_bw;
    real last_bw_hz;
    real last_phase_deg;
    bit  last_answer;
    int  tones = 0;

    // lp's THD on the last call of thd
    real lp_thd_pct;

    // tone generator state
    real tone_phase;
    bit  tone_on = 0;

    // random delays

    function automatic real uniform();
        int unsigned word;
        word = $random(seed);
        return (word + 0.5) / 4294967296.0;
    endfunction

    function automatic real log_uniform(input real low, input real high);
        return low * $exp(uniform() * $ln(high / low));
    endfunction

    // a delay of low to high controller clock periods, at any picosecond
    task automatic pause_clocks(input real low, input real high);
        #(log_uniform(low, high) * clock_ns);
    endtask

    // tones

    // The model steps on a grid of step_ns. The tester drives in half a step
    // after each grid instant, so the model sees the midpoint of every step,
    // and reads bp there, where it still holds the value of the grid instant
    // half a step earlier.
    task automatic to_half_step;
        real now, next;
        now = $realtime;
        next = ($floor(now / step_ns) + 0.5) * step_ns;
        if (next <= now + 1e-6) next = next + step_ns;
        #(next - now);
    endtask

    // Gain and phase of bp over in at f by a least-squares fit of DC, cosine
    // and sine over whole periods, after the filter has settled. A tone that
    // follows another keeps its phase, so the filter settles from less.
    task automatic tone(input real f, input real peak, output real gain, output real phase_deg);
        real w, phase_step, sample_phase, c, s, y;
        real n, sum_c, sum_s, sum_cc, sum_ss, sum_cs, sum_y, sum_yc, sum_ys;
        real det, dc, a, b;
        int settle_steps, window_steps, periods;

        w = 2 * PI * f * 1e-9;
        phase_step = w * step_ns;
        settle_steps = $rtoi(SETTLE_NS / step_ns);
        periods = $rtoi($ceil(1250.0 * f * 1e-9));
        if (periods < 2) periods = 2;
        window_steps = $rtoi(periods / (f * 1e-9 * step_ns) + 0.5);
        to_half_step();
        if (!tone_on) tone_phase = 0;
        tone_on = 1;
        tones++;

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
            #(step_ns);
        end

        det = n * (sum_cc*sum_ss - sum_cs*sum_cs) - sum_c * (sum_c*sum_ss - sum_cs*sum_s)
            + sum_s * (sum_c*sum_cs - sum_cc*sum_s);
        a = (n * (sum_yc*sum_ss - sum_cs*sum_ys) - sum_y * (sum_c*sum_ss - sum_cs*sum_s)
            + sum_s * (sum_c*sum_ys - sum_yc*sum_s)) / det;
        b = (n * (sum_cc*sum_ys - sum_yc*sum_cs) - sum_c * (sum_c*sum_ys - sum_yc*sum_s)
            + sum_y * (sum_c*sum_cs - sum_cc*sum_s)) / det;
        // bp = dc + a cos + b sin against in = peak sin
        gain = $sqrt(a*a + b*b) / peak;
        phase_deg = $atan2(a, b) * 180 / PI;
    endtask

    task automatic tone_off;
        to_half_step();
        in = vcm;
        tone_on = 0;
    endtask

    function automatic real gain_db(input real gain);
        return 20 * $log10(gain);
    endfunction

    // -3 dB edge between two frequencies by regula falsi in log f (Illinois)
    task automatic find_edge(input real f_a, input real f_b, input real level_db, input real peak,
                        output real f_edge);
        real x_a, x_b, y_a, y_b, x, y, gain, phase;
        int side;
        x_a = $ln(f_a);
        x_b = $ln(f_b);
        tone(f_a, peak, gain, phase);
        y_a = gain_db(gain) - level_db;
        tone(f_b, peak, gain, phase);
        y_b = gain_db(gain) - level_db;
        if (y_a * y_b > 0) $fatal(1, "gable_tester: no -3 dB edge between %g and %g Hz", f_a, f_b);
        side = 0;
        x = x_a;
        for (int i = 0; i < 20; i++) begin
            x = (x_a * y_b - x_b * y_a) / (y_b - y_a);
            tone($exp(x), peak, gain, phase);
            y = gain_db(gain) - level_db;
            if ($abs(y) < 1e-3 || $abs(x_b - x_a) < 1e-5) break;
            if (y * y_b > 0) begin
                x_b = x; y_b = y;
                if (side == -1) y_a = y_a / 2;
                side = -1;
            end else begin
                x_a = x; y_a = y;
                if (side == 1) y_b = y_b / 2;
                side = 1;
            end
        end
        f_edge = $exp(x);
    endtask

    // -3 dB bandwidth of bp over in: the peak by golden section, then both edges
    task automatic bandwidth(input real peak, output real bw_hz, output real f_peak);
        localparam real GOLDEN = 0.6180339887498949;
        real a, b, x1, x2, g1, g2, phase, top, f_low, f_high, level_db;
        a = $ln(0.4e6);
        b = $ln(6.4e6);
        x1 = b - GOLDEN * (b - a);
        x2 = a + GOLDEN * (b - a);
        tone($exp(x1), peak, g1, phase);
        tone($exp(x2), peak, g2, phase);
        repeat (11) begin
            if (g1 > g2) begin
                b = x2; x2 = x1; g2 = g1;
                x1 = b - GOLDEN * (b - a);
                tone($exp(x1), peak, g1, phase);
            end else begin
                a = x1; x1 = x2; g1 = g2;
                x2 = a + GOLDEN * (b - a);
                tone($exp(x2), peak, g2, phase);
            end
        end
        if (g1 > g2) begin top = g1; f_peak = $exp(x1); end
        else begin top = g2; f_peak = $exp(x2); end
        level_db = gain_db(top) - 10 * $log10(2.0);
        find_edge(f_peak, 4 * f_peak, level_db, peak, f_high);
        find_edge(f_peak / 4, f_peak, level_db, peak, f_low);
        bw_hz = f_high - f_low;
    endtask

    // bp phase zero against in, by the secant method in log f
    task automatic phase_zero(input real peak, output real f0_hz);
        real x0, x1, y0, y1, x, gain;
        x0 = $ln(target_hz);
        x1 = $ln(target_hz * 1.02);
        tone($exp(x0), peak, gain, y0);
        tone($exp(x1), peak, gain, y1);
        for (int i = 0; i < 12; i++) begin
            if (y1 == y0) break;
            x = x1 - y1 * (x1 - x0) / (y1 - y0);
            x0 = x1; y0 = y1;
            x1 = x;
            tone($exp(x1), peak, gain, y1);
            if ($abs(y1) < 1e-5) break;
        end
        if ($abs(y1) > 1e-3) $fatal(1, "gable_tester: phase zero not found near %g Hz", $exp(x1));
        f0_hz = $exp(x1);
    endtask

    // THD of bp over harmonics 2 to 9, on a tone whose period is a whole
    // number of model steps so that the DFT bins are exact; lp's is kept in
    // lp_thd_pct
    task automatic thd(input real f_near, input real peak, output real thd_pct, output real f_used);
        localparam int HARMONICS = 9;
        real bp_re[1:HARMONICS], bp_im[1:HARMONICS], lp_re[1:HARMONICS], lp_im[1:HARMONICS];
        real phase_step, sample_phase, y_bp, y_lp, bp_sum, lp_sum;
        int period_steps, settle_steps, window_steps;
        period_steps = $rtoi(1.0 / (f_near * 1e-9 * step_ns) + 0.5);
        f_used = 1.0 / (period_steps * step_ns * 1e-9);
        phase_step = 2 * PI / period_steps;
        settle_steps = $rtoi(2 * SETTLE_NS / step_ns);
        window_steps = 4 * period_steps;
        for (int h = 1; h <= HARMONICS; h++) begin
            bp_re[h] = 0; bp_im[h] = 0; lp_re[h] = 0; lp_im[h] = 0;
        end
        to_half_step();
        tone_phase = 0;
        tone_on = 1;
        tones++;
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
            #(step_ns);
        end
        tone_off();
        bp_sum = 0;
        lp_sum = 0;
        for (int h = 2; h <= HARMONICS; h++) begin
            bp_sum += bp_re[h]*bp_re[h] + bp_im[h]*bp_im[h];
            lp_sum += lp_re[h]*lp_re[h] + lp_im[h]*lp_im[h];
        end
        thd_pct = 100 * $sqrt(bp_sum / (bp_re[1]*bp_re[1] + bp_im[1]*bp_im[1]));
        lp_thd_pct = 100 * $sqrt(lp_sum / (lp_re[1]*lp_re[1] + lp_im[1]*lp_im[1]));
    endtask

    // handshake

    initial begin : handshake
        real f_peak, gain;
        int long_trial;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        long_trial = 1 + $rtoi(uniform() * 9);
        pd = 0;
        vcm = vcm_level;
        in = vcm_level;
        flag = 0;
        flag_valid = 0;

        forever begin
            wait (measure_bw === 1 || measure_phase === 1);
            trials++;
            last_was_bw = measure_bw === 1;

            // flag means nothing while flag_valid is low, so let it wander
            repeat (1 + $rtoi(uniform() * 3)) begin
                pause_clocks(1, 1500);
                flag = uniform() > 0.5;
            end

            if (last_was_bw) begin
                bandwidth(tone_peak, last_bw_hz, f_peak);
                last_answer = last_bw_hz > target_hz;
            end else begin
                tone(target_hz, tone_peak, gain, last_phase_deg);
                last_answer = last_phase_deg > 0;
            end
            tone_off();

            pause_clocks(1, 3000);
            flag = last_answer;
            pause_clocks(2.2, 3000);
            flag_valid = 1;
            wait (measure_bw !== 1 && measure_phase !== 1);
            if (trials == long_trial) #(LONG_PULSE_NS);
            else pause_clocks(1000, 8000);
            flag_valid = 0;
        end
    end

endmodule
