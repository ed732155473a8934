// The trim controller sets r1_code and then gm1_code by successive
// approximation from the MSB down, on the flags that the tester returns.
// Each trial drives its code and raises measure_bw or measure_phase, and flag
// decides the bit on the synchronised rising edge of flag_valid. The next
// trial opens once flag_valid has been low for LOW_CLOCKS clocks in a row, and
// a handshake that stalls for TIMEOUT_CLOCKS ends the search with error high.

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       flag,
    input  logic       flag_valid,
    output logic       measure_bw,
    output logic       measure_phase,
    output logic [3:0] r1_code,
    output logic [4:0] gm1_code,
    output logic       busy,
    output logic       done,
    output logic       at_limit,
    output logic       error
);

    typedef enum logic [1:0] {
        IDLE,
        RELEASE,
        ASK
    } state_t;

    // Untrimmed codes sit at mid scale, so a part that was never trimmed
    // runs near its centre frequency.
    localparam logic [3:0] R1_START  = 4'd8;
    localparam logic [4:0] GM1_START = 5'd16;

    // A low pulse on flag_valid shorter than 15 periods gives at most 15 low
    // samples, so it never opens the next trial.
    localparam int LOW_CLOCKS = 16;

    // 26 ms at 20 MHz. The tester's longest trial (a 2 ms flag_valid pulse)
    // is 40000 clocks at 20 MHz and 100000 at the benches' 50 MHz.
    localparam int TIMEOUT_CLOCKS = 2 ** 19;

    state_t     state;
    logic       search_gm1;
    logic [4:0] trial;
    logic       start_last;
    logic       valid_meta;
    logic       valid_sync;
    logic       valid_last;
    logic       flag_meta;
    logic       flag_sync;

    logic [$clog2(LOW_CLOCKS)-1:0]     low_count;
    logic [$clog2(TIMEOUT_CLOCKS)-1:0] wait_count;

    logic       start_edge;
    logic       valid_rise;
    logic       released;
    logic       answered;
    logic       timed_out;

    // synchronisers and the start edge
    // flag passes two flops as well, so that no asynchronous edge reaches the
    // decision logic. The tester sets it at least two periods before it raises
    // flag_valid, so the copy has settled when the synchronised edge comes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_last <= 1'b0;
            valid_meta <= 1'b0;
            valid_sync <= 1'b0;
            valid_last <= 1'b0;
            flag_meta  <= 1'b0;
            flag_sync  <= 1'b0;
        end else begin
            start_last <= start;
            valid_meta <= flag_valid;
            valid_sync <= valid_meta;
            valid_last <= valid_sync;
            flag_meta  <= flag;
            flag_sync  <= flag_meta;
        end
    end

    assign valid_rise = valid_sync && !valid_last;
    assign start_edge = start && !start_last;
    assign released   = state == RELEASE && !valid_sync && low_count == LOW_CLOCKS - 1;
    assign answered   = state == ASK && valid_rise;
    assign timed_out  = state != IDLE && !released && !answered && wait_count == TIMEOUT_CLOCKS - 1;

    // low time of flag_valid
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            low_count <= '0;
        else if (state != RELEASE || valid_sync)
            low_count <= '0;
        else if (low_count != LOW_CLOCKS - 1)
            low_count <= low_count + 1'b1;
    end

    // clocks spent waiting on the tester
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wait_count <= '0;
        else if (state == IDLE || released || answered)
            wait_count <= '0;
        else
            wait_count <= wait_count + 1'b1;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            search_gm1    <= 1'b0;
            trial         <= 5'b0;
            r1_code       <= R1_START;
            gm1_code      <= GM1_START;
            measure_bw    <= 1'b0;
            measure_phase <= 1'b0;
            busy          <= 1'b0;
            done          <= 1'b0;
            at_limit      <= 1'b0;
            error         <= 1'b0;
        end else if (timed_out) begin
            state         <= IDLE;
            measure_bw    <= 1'b0;
            measure_phase <= 1'b0;
            r1_code       <= R1_START;
            gm1_code      <= GM1_START;
            busy          <= 1'b0;
            error         <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state      <= RELEASE;
                        search_gm1 <= 1'b0;
                        trial      <= 5'b01000;
                        r1_code    <= R1_START;
                        gm1_code   <= GM1_START;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        at_limit   <= 1'b0;
                        error      <= 1'b0;
                    end
                end

                // next trial, once flag_valid of the last one has stayed low
                RELEASE: begin
                    if (released) begin
                        if (trial == 5'b0) begin
                            state    <= IDLE;
                            busy     <= 1'b0;
                            done     <= 1'b1;
                            at_limit <= r1_code == 4'd0 || r1_code == 4'd15
                                        || gm1_code == 5'd0 || gm1_code == 5'd31;
                        end else begin
                            state <= ASK;
                            if (search_gm1) begin
                                gm1_code      <= gm1_code | trial;
                                measure_phase <= 1'b1;
                            end else begin
                                r1_code    <= r1_code | trial[3:0];
                                measure_bw <= 1'b1;
                            end
                        end
                    end
                end

                // decide the trial bit
                ASK: begin
                    if (answered) begin
                        state         <= RELEASE;
                        measure_bw    <= 1'b0;
                        measure_phase <= 1'b0;

                        if (search_gm1) begin
                            // bp leads in, so f0 and gm1 are too high
                            if (flag_sync)
                                gm1_code <= gm1_code & ~trial;
                            trial <= trial >> 1;
                        end else begin
                            // BW above target, so R1 is too small and the bit stays
                            if (!flag_sync)
                                r1_code <= r1_code & ~trial[3:0];
                            if (trial[0]) begin
                                search_gm1 <= 1'b1;
                                trial      <= 5'b10000;
                            end else begin
                                trial <= trial >> 1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
