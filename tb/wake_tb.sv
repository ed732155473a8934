// Model wake-up from a given sleep state, lp, bpi and lpi written as a table for gable.wake
`timescale 1ns/1ps

module wake_tb;

    parameter real STEP_NS = 2.0;
    localparam real SAMPLE_NS = 5.0;

    real      in, vcm, bp, lp;
    bit       pd = 1;
    bit [3:0] r1_code;
    bit [4:0] gm1_code;

    gable_biquad_model #(.step_ns(STEP_NS)) model (
        .in, .vcm, .pd, .r1_code, .gm1_code, .bp, .lp
    );

    initial begin
        real bpi_v, lpi_v, vcm_v, release_ns, stop_ns;
        int r1, gm1, fd;
        string path;

        if (!($value$plusargs("bpi=%f", bpi_v) && $value$plusargs("lpi=%f", lpi_v)
              && $value$plusargs("vcm=%f", vcm_v) && $value$plusargs("r1_code=%d", r1)
              && $value$plusargs("gm1_code=%d", gm1) && $value$plusargs("release_ns=%f", release_ns)
              && $value$plusargs("stop_ns=%f", stop_ns) && $value$plusargs("table=%s", path)))
            $fatal(1, "wake_tb: needs +bpi +lpi +vcm +r1_code +gm1_code +release_ns +stop_ns +table");
        if (r1 < 0 || r1 > 15 || gm1 < 0 || gm1 > 31) $fatal(1, "wake_tb: codes out of range");
        if (!(release_ns > 0 && stop_ns > release_ns)) $fatal(1, "wake_tb: release must lie inside the record");

        vcm = vcm_v;
        in = vcm_v;
        r1_code = r1;
        gm1_code = gm1;
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "wake_tb: cannot write %s", path);

        // asleep from time zero, as the transistor bench's operating point
        wait (model.loaded);
        model.set_asleep(bpi_v, lpi_v);

        fork
            begin
                #(release_ns - $realtime);
                pd = 0;
            end
        join_none

        // samples fall between the model's steps
        $fdisplay(fd, "time lp bpi lpi");
        #(0.5);
        while ($realtime <= stop_ns) begin
            $fdisplay(fd, "%.6e %.9e %.9e %.9e", $realtime * 1e-9, lp, model.bpi, model.lpi);
            #(SAMPLE_NS);
        end
        $fclose(fd);
        $finish;
    end

endmodule
