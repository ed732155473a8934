// Real-number model of gable_biquad, stepped at a fixed time step
`timescale 1ns/1ps

module gable_biquad_model #(
    parameter real step_ns = 2.0
) (
    input  real      in,
    input  real      vcm,
    input  bit       pd,
    input  bit [3:0] r1_code,
    input  bit [4:0] gm1_code,
    output real      bp,
    output real      lp
);

    localparam int GRID = 1024;
    localparam real PI = 3.14159265358979323846;

    // parameters of this corner, from the block decks
    `include "gable_biquad_params.svh"

    // TA curve on a uniform grid
    real grid_i[0:GRID-1];
    real grid_lo, grid_inv_step;
    real curve_slope;

    // state: hp (X1), bpi, lpi and the two follower outputs
    real hp, bpi, lpi, bp_out, lp_out;

    // values of the present codes
    real z_gain, ta_scale, ta_tail;
    real r1_k2, x_k2, x_d2, z_k1, z_k2;
    int  active_r1, active_gm1;
    real w_core, w_out, w_zlead;

    // A step is split so that it spans at most one time constant of the
    // fastest pole. The response at 1.6 MHz holds to 0.001 degree up to 1.3
    // time constants, and RK4 turns unstable near 2.8.
    localparam real MAX_POLE_STEP = 1.0;
    int  substeps;

    // RK4 scratch
    real s_hp, s_bpi, s_lpi, s_bp, s_lp, s_in, s_vcm;
    real d_hp, d_bpi, d_lpi, d_bp, d_lp;
    real step_change;

    bit  loaded = 0;

    // TA curve

    // The table is interpolated by a natural cubic spline, because the slope
    // at zero sets gm1 and local cubic fits miss it by about 1% on a 25 mV
    // table, which moves the 20 mV phase at 1.6 MHz by 0.3 degree.
    real curve_m[0:curve_points-1];

    task automatic fit_spline;
        real sub[0:curve_points-1], diag[0:curve_points-1], rhs[0:curve_points-1];
        real h0, h1, ratio;
        int n;
        n = curve_points;
        curve_m[0] = 0;
        curve_m[n-1] = 0;
        for (int i = 1; i < n - 1; i++) begin
            h0 = ta_curve_v[i] - ta_curve_v[i-1];
            h1 = ta_curve_v[i+1] - ta_curve_v[i];
            sub[i] = h0;
            diag[i] = 2 * (h0 + h1);
            rhs[i] = 6 * ((ta_curve_i[i+1] - ta_curve_i[i]) / h1 - (ta_curve_i[i] - ta_curve_i[i-1]) / h0);
        end
        for (int i = 2; i < n - 1; i++) begin
            ratio = sub[i] / diag[i-1];
            diag[i] = diag[i] - ratio * (ta_curve_v[i] - ta_curve_v[i-1]);
            rhs[i] = rhs[i] - ratio * rhs[i-1];
        end
        for (int i = n - 2; i >= 1; i--)
            curve_m[i] = (rhs[i] - (ta_curve_v[i+1] - ta_curve_v[i]) * curve_m[i+1]) / diag[i];
    endtask

    function automatic real curve_at(input real x);
        int j;
        real h, a, b;
        if (x <= ta_curve_v[0]) return ta_curve_i[0];
        if (x >= ta_curve_v[curve_points-1]) return ta_curve_i[curve_points-1];
        j = 0;
        while (ta_curve_v[j+1] < x) j++;
        h = ta_curve_v[j+1] - ta_curve_v[j];
        a = ta_curve_v[j+1] - x;
        b = x - ta_curve_v[j];
        return curve_m[j] * a * a * a / (6 * h) + curve_m[j+1] * b * b * b / (6 * h)
             + (ta_curve_i[j] / h - curve_m[j] * h / 6) * a
             + (ta_curve_i[j+1] / h - curve_m[j+1] * h / 6) * b;
    endfunction

    task automatic prepare_curve;
        real span, delta;
        fit_spline();
        span = ta_curve_v[curve_points-1] - ta_curve_v[0];
        grid_lo = ta_curve_v[0];
        grid_inv_step = (GRID - 1) / span;
        for (int i = 0; i < GRID; i++)
            grid_i[i] = curve_at(grid_lo + i * span / (GRID - 1));
        delta = span * 1e-6;
        curve_slope = (curve_at(delta) - curve_at(-delta)) / (2 * delta);
        if (!(curve_slope < 0)) $fatal(1, "gable_biquad_model: ta_curve must fall through zero");
    endtask

    function real ta_current(input real x);
        real u;
        int i;
        u = (x - grid_lo) * grid_inv_step;
        if (u <= 0) return ta_tail * grid_i[0];
        if (u >= GRID - 1) return ta_tail * grid_i[GRID-1];
        i = $rtoi(u);
        return ta_tail * (grid_i[i] + (u - i) * (grid_i[i+1] - grid_i[i]));
    endfunction

    // codes

    // The curve was swept at one code. Its input axis is stretched at every
    // other code so that the slope at zero gives that code's gm1, which keeps
    // the square-law shape of the pair as the tail moves.
    task set_codes;
        active_r1 = r1_code;
        active_gm1 = gm1_code;
        z_gain = alpha / r1_ohm[active_r1];
        r1_k2 = r1_k2_per_v[active_r1];
        x_k2 = x_k2_per_v[active_r1];
        x_d2 = x_d2_s_per_v[active_r1];
        z_k1 = z_k1_per_v[active_r1];
        z_k2 = z_k2_a_per_v2[active_r1];
        ta_tail = tail_a[active_gm1];
        ta_scale = -gm1_s[active_gm1] / (ta_tail * curve_slope);
    endtask

    // equations

    // The second-order terms of X, Z and the followers were fitted at 1.6 MHz,
    // each as a static part and a part on the rate of change of the square.
    // Those rates come from d_bpi and d_lpi, so the TA is taken first.
    task derivatives;
        real iz, ita, swing, across;
        swing = s_lpi - s_vcm;
        ita = ta_current(ta_scale * (s_bpi - s_vcm)) * (1 + ta_k1_per_v * swing) + ta_tail * ta_k2_per_v2 * swing * swing;
        if (ita > ta_tail) ita = ta_tail;
        else if (ita < -ta_tail) ita = -ta_tail;
        d_lpi = (ita - go_s * (s_lpi - s_vcm)) / c2_f;

        // X follower, its error on the common mode that lpi puts on pair B
        d_hp = w_core * (s_vcm + x_gain_dc * (s_in - s_bpi + s_lpi - s_vcm)
                         + swing * (x_k2 * swing + 2 * x_d2 * d_lpi) - s_hp);

        // R1 and the Z copy
        swing = s_hp - s_vcm;
        across = s_bpi - s_hp;
        iz = z_gain * (swing * (1 + r1_k2 * swing) + d_hp / w_zlead) * (1 + z_k1 * across) + z_k2 * across * across;
        if (iz > iz_max_a) iz = iz_max_a;
        else if (iz < -iz_max_a) iz = -iz_max_a;
        d_bpi = (iz - gz_s * (s_bpi - s_vcm)) / c1_f;

        // output followers
        swing = s_bpi - s_vcm;
        d_bp = w_out * (s_bpi + swing * (k2_per_v * swing + 2 * d2_s_per_v * d_bpi) - s_bp);
        swing = s_lpi - s_vcm;
        d_lp = w_out * (s_lpi + swing * (k2_per_v * swing + 2 * d2_s_per_v * d_lpi) - s_lp);
    endtask

    // One step of RK4 over substeps. A testbench that drives in half a step
    // after the model's instants hands the model the midpoint of each step,
    // and the input is taken as the line through the last two midpoints.
    task rk4_step(input real in_start, input real in_end, input real vcm_now);
        real h, in_slope;
        real k1_hp, k1_bpi, k1_lpi, k1_bp, k1_lp;
        real k2_hp, k2_bpi, k2_lpi, k2_bp, k2_lp;
        real k3_hp, k3_bpi, k3_lpi, k3_bp, k3_lp;
        h = step_ns * 1e-9 / substeps;
        in_slope = (in_end - in_start) / substeps;
        s_vcm = vcm_now;
        step_change = 0;

        for (int j = 0; j < substeps; j++) begin
            s_hp = hp; s_bpi = bpi; s_lpi = lpi; s_bp = bp_out; s_lp = lp_out; s_in = in_start + j * in_slope;
            derivatives();
            k1_hp = d_hp; k1_bpi = d_bpi; k1_lpi = d_lpi; k1_bp = d_bp; k1_lp = d_lp;

            s_hp = hp + 0.5*h*k1_hp; s_bpi = bpi + 0.5*h*k1_bpi; s_lpi = lpi + 0.5*h*k1_lpi;
            s_bp = bp_out + 0.5*h*k1_bp; s_lp = lp_out + 0.5*h*k1_lp; s_in = s_in + 0.5 * in_slope;
            derivatives();
            k2_hp = d_hp; k2_bpi = d_bpi; k2_lpi = d_lpi; k2_bp = d_bp; k2_lp = d_lp;

            s_hp = hp + 0.5*h*k2_hp; s_bpi = bpi + 0.5*h*k2_bpi; s_lpi = lpi + 0.5*h*k2_lpi;
            s_bp = bp_out + 0.5*h*k2_bp; s_lp = lp_out + 0.5*h*k2_lp;
            derivatives();
            k3_hp = d_hp; k3_bpi = d_bpi; k3_lpi = d_lpi; k3_bp = d_bp; k3_lp = d_lp;

            s_hp = hp + h*k3_hp; s_bpi = bpi + h*k3_bpi; s_lpi = lpi + h*k3_lpi;
            s_bp = bp_out + h*k3_bp; s_lp = lp_out + h*k3_lp; s_in = s_in + 0.5 * in_slope;
            derivatives();

            k1_hp  = h/6 * (k1_hp  + 2*k2_hp  + 2*k3_hp  + d_hp);
            k1_bpi = h/6 * (k1_bpi + 2*k2_bpi + 2*k3_bpi + d_bpi);
            k1_lpi = h/6 * (k1_lpi + 2*k2_lpi + 2*k3_lpi + d_lpi);
            k1_bp  = h/6 * (k1_bp  + 2*k2_bp  + 2*k3_bp  + d_bp);
            k1_lp  = h/6 * (k1_lp  + 2*k2_lp  + 2*k3_lp  + d_lp);
            hp = hp + k1_hp;
            bpi = bpi + k1_bpi;
            lpi = lpi + k1_lpi;
            bp_out = bp_out + k1_bp;
            lp_out = lp_out + k1_lp;
            step_change += $abs(k1_hp) + $abs(k1_bpi) + $abs(k1_lpi) + $abs(k1_bp) + $abs(k1_lp);
        end
    endtask

    // time

    // next instant on the step grid
    task wait_for_grid;
        real now, next;
        now = $realtime;
        next = $ceil(now / step_ns) * step_ns;
        if (next - now < 1e-6) next = next + step_ns;
        #(next - now);
    endtask

    localparam real QUIET_V = 1e-12;
    localparam int QUIET_STEPS = 64;

    initial begin : run
        real in_now, in_last, vcm_now, vcm_last, wake_at;
        int quiet;
        bit asleep, fresh;

        prepare_curve();
        w_core = 2 * PI * f_core_hz;
        w_out = 2 * PI * f_out_hz;
        w_zlead = 2 * PI * f_zlead_hz;
        substeps = $rtoi($ceil(step_ns * 1e-9 * (w_core > w_out ? w_core : w_out) / MAX_POLE_STEP));
        if (substeps < 1) substeps = 1;
        set_codes();
        hp = vcm_v;
        bpi = vcm_v;
        lpi = vcm_v;
        bp_out = vcm_v;
        lp_out = vcm_v;
        bp = bp_out;
        lp = lp_out;
        loaded = 1;

        quiet = 0;
        asleep = 0;
        fresh = 1;
        wake_at = 0;

        forever begin
            // Once the inputs stand still and every node moves by well under a
            // nanovolt a step, the model stops stepping until a pin moves, so a
            // tester that idles for milliseconds costs nothing.
            if (quiet >= QUIET_STEPS) begin
                @(in, vcm, pd, r1_code, gm1_code);
                wait_for_grid();
                quiet = 0;
                fresh = 1;
            end else begin
                #(step_ns);
            end

            // asleep every node holds and the pins float
            if (pd) begin
                asleep = 1;
                wait (pd == 0);
                wait_for_grid();
            end
            if (asleep) begin
                asleep = 0;
                wake_at = $realtime + t_gate_s * 1e9;
                quiet = 0;
            end
            if ($realtime < wake_at - 1e-6) begin
                fresh = 1;
                continue;
            end

            if (r1_code != active_r1 || gm1_code != active_gm1) begin
                set_codes();
                quiet = 0;
            end

            in_now = in;
            vcm_now = vcm;
            if (fresh) begin
                in_last = in_now;
                vcm_last = vcm_now;
                fresh = 0;
            end
            rk4_step(0.5 * (in_last + in_now), 1.5 * in_now - 0.5 * in_last, vcm_now);
            bp = bp_out;
            lp = lp_out;

            if (in_now == in_last && vcm_now == vcm_last && step_change < QUIET_V) quiet++;
            else quiet = 0;
            in_last = in_now;
            vcm_last = vcm_now;
        end
    end

endmodule
