// Model tones at fixed codes: the bp phase zero, then THD of bp and lp at each amplitude
`timescale 1ns/1ps

module tone_tb;

    parameter real STEP_NS = 2.0;
    localparam real TARGET_HZ = 1.6e6;
    localparam int MAX_PEAKS = 12;

    // f0 is taken with a small tone, as an ac analysis of the transistors takes it
    localparam real F0_PEAK = 0.001;

    real      in, vcm, bp, lp;
    bit       pd;
    bit [3:0] r1_code;
    bit [4:0] gm1_code;

    gable_biquad_model #(.step_ns(STEP_NS)) model (
        .in, .vcm, .pd, .r1_code, .gm1_code, .bp, .lp
    );

    logic measure = 0;
    logic flag, flag_valid;

    // The tester's handshake idles, because no controller raises a measure line.
    gable_tester #(.step_ns(STEP_NS), .target_hz(TARGET_HZ)) tester (
        .in, .vcm, .pd, .bp, .lp, .measure_bw(measure), .measure_phase(measure), .flag, .flag_valid
    );

    initial begin
        int code, count, peak, peak_mv[1:MAX_PEAKS];
        real f0, f_used, thd_bp;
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
        #1;
        if (vcm != model.vcm_v) $fatal(1, "tone_tb: the tester drives vcm at %g V, the corner has %g V", vcm, model.vcm_v);

        tester.phase_zero(F0_PEAK, f0);
        $display("model_f0_hz = %.6e", f0);
        for (int k = 1; k <= count; k++) begin
            tester.thd(f0, peak_mv[k] * 1e-3, thd_bp, f_used);
            $display("peak_mv_%0d = %0d", k, peak_mv[k]);
            $display("thd_bp_pct_%0d = %.6f", k, thd_bp);
            $display("thd_lp_pct_%0d = %.6f", k, tester.lp_thd_pct);
        end
        $finish;
    end

endmodule
