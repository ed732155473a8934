// Trim of one parameter set: codes from trim_ctrl, f0 and Q from the model
`timescale 1ns/1ps

module trim_run_tb;

    parameter real STEP_NS = 2.0;
    localparam real CLOCK_NS = 20.0;
    localparam real TARGET_HZ = 1.6e6;
    localparam real TRIM_PEAK = 0.02;
    localparam real TIMEOUT_NS = 40.0e6;

    // f0 is taken with a small tone, as an ac analysis of the transistors
    // takes it, because the TA already moves it at 20 mV
    localparam real F0_PEAK = 0.001;

    logic       clk = 0;
    logic       rst_n = 0;
    logic       start = 0;
    logic       flag, flag_valid;
    logic       measure_bw, measure_phase;
    logic [3:0] r1_code;
    logic [4:0] gm1_code;
    logic       busy, done;
    real        in, vcm, bp, lp;
    bit         pd;

    trim_ctrl controller (
        .clk, .rst_n, .start, .flag, .flag_valid, .measure_bw, .measure_phase,
        .r1_code, .gm1_code, .busy, .done, .at_limit(), .error()
    );

    gable_biquad_model #(.step_ns(STEP_NS)) model (
        .in, .vcm, .pd, .r1_code, .gm1_code, .bp, .lp
    );

    gable_tester #(.step_ns(STEP_NS), .clock_ns(CLOCK_NS), .target_hz(TARGET_HZ), .tone_peak(TRIM_PEAK)) tester (
        .in, .vcm, .pd, .bp, .lp, .measure_bw, .measure_phase, .flag, .flag_valid
    );

    always #(CLOCK_NS / 2) clk = ~clk;

    initial begin
        real f0, bw, f_peak;
        bit finished;

        wait (model.loaded);
        repeat (5) @(negedge clk);
        rst_n = 1;
        repeat (3) @(negedge clk);
        start = 1;
        @(negedge clk);
        start = 0;

        finished = 0;
        fork
            begin
                wait (done === 1);
                finished = 1;
            end
            #(TIMEOUT_NS);
        join_any
        disable fork;
        if (!finished) $fatal(1, "trim_run_tb: no done within %0.0f ms", TIMEOUT_NS / 1e6);
        if (^{r1_code, gm1_code} === 1'bx) $fatal(1, "trim_run_tb: codes unknown at done");
        wait (flag_valid === 0);

        tester.phase_zero(F0_PEAK, f0);
        tester.bandwidth(F0_PEAK, bw, f_peak);
        $display("r1_code = %0d", r1_code);
        $display("gm1_code = %0d", gm1_code);
        $display("model_f0_hz = %.6e", f0);
        $display("model_q = %.6f", f0 / bw);
        $finish;
    end

endmodule
