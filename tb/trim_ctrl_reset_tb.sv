// Reset test of trim_ctrl: unknown inputs through reset, then a count of unknown outputs
`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int  OUTPUT_BITS = 15;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       flag = 1'bx;
    logic       flag_valid = 1'bx;
    logic       measure_bw;
    logic       measure_phase;
    logic [3:0] r1_code;
    logic [4:0] gm1_code;
    logic       busy;
    logic       done;
    logic       at_limit;
    logic       error;

    trim_ctrl dut (.*);

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int failures = 0;
    bit clock_running = 1'b0;

    assign outputs = {measure_bw, measure_phase, r1_code, gm1_code, busy, done, at_limit, error};

    // idle lines, codes at mid scale
    localparam logic [OUTPUT_BITS-1:0] RESET_VALUE = {2'b00, 4'd8, 5'd16, 4'b0000};

    always #(CLOCK_NS / 2) if (clock_running) clk = !clk;

    // A bit counts once, however often it is unknown.
    task automatic check_outputs(input string when);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
        if (outputs !== RESET_VALUE) begin
            failures++;
            $display("FAIL %s: outputs %b, reset value %b", when, outputs, RESET_VALUE);
        end
    endtask

    initial begin
        int count;

        // everything unknown, then reset with the other inputs still unknown
        #(4 * CLOCK_NS);
        rst_n = 1'b0;
        #(4 * CLOCK_NS);
        check_outputs("in reset");

        // idle inputs and a running clock, then release between clock edges
        start = 1'b0;
        flag = 1'b0;
        flag_valid = 1'b0;
        clk = 1'b0;
        clock_running = 1'b1;
        #(4 * CLOCK_NS + 10);
        rst_n = 1'b1;

        #1;
        check_outputs("at release");
        repeat (8) @(posedge clk);
        #1;
        check_outputs("8 clocks after release");

        count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
