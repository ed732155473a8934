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

    // state: hp (X1), bpi, C2 (lpi behind Rz) and the two follower outputs
    real hp, bpi, lpi, bp_out, lp_out;

    // values of the present codes
    real z_gain, ta_scale, ta_tail;
    real r1_k2, x_k2, x_d2, z_k1, z_k2;
    int  active_r1, active_gm1;
    real w_core, w_out, w_zlead, x_gain;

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

    // wake: share of each steady limit since the release of pd
    real share_tail = 1, share_source = 1, share_sink = 1;
    real released_at = 0, source_lead = 0;
    real iz_high, iz_low, ita_high, ita_low;
    bit  waking = 0;
    localparam int INTO_BPI = 0, INTO_LPI = 1, PCAS_LEVEL = 2;
    localparam int TAIL = 0, SOURCE = 1, SINK = 2;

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
        z_gain = alpha[active_r1] / r1_ohm[active_r1];
        x_gain = x_gain_dc[active_r1];
        w_core = 2 * PI * f_core_hz[active_r1];
        w_zlead = 2 * PI * f_zlead_hz[active_r1];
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
        real iz, ita, swing, across, drive, lpi_node;
        swing = s_lpi - s_vcm;
        ita = share_tail * (ta_current(ta_scale * (s_bp - s_vcm)) * (1 + ta_k1_per_v * swing)
                            + ta_tail * ta_k2_per_v2 * swing * swing);
        if (ita > ita_high) ita = ita_high;
        if (ita < ita_low) ita = ita_low;

        // lpi is the state of C2, and the node leads it by Rz times its current
        ita = (ita - go_s * (s_lpi - s_vcm)) / (1 + go_s * rz_ohm);
        d_lpi = ita / c2_f;
        lpi_node = s_lpi + rz_ohm * ita;
        swing = lpi_node - s_vcm;

        // X follower, its error on the common mode that lpi puts on pair B,
        // and pair A clipped once it is fully steered
        drive = x_gain * (s_in - s_bpi);
        if (drive > x_span_v) drive = x_span_v;
        else if (drive < -x_span_v) drive = -x_span_v;
        d_hp = w_core * (s_vcm + drive + x_gain * (lpi_node - s_vcm)
                         + swing * (x_k2 * swing + 2 * x_d2 * d_lpi) - s_hp);

        // R1 and the Z copy
        swing = s_hp - s_vcm;
        across = s_bpi - s_hp;
        iz = z_gain * (swing * (1 + r1_k2 * swing) + d_hp / w_zlead) * (1 + z_k1 * across) + z_k2 * across * across;
        if (iz > iz_high) iz = iz_high;
        if (iz < iz_low) iz = iz_low;
        d_bpi = (iz - gz_s * (s_bpi - s_vcm)) / c1_f;

        // output followers
        swing = s_bpi - s_vcm;
        d_bp = w_out * (s_bpi + swing * (k2_per_v * swing + 2 * d2_s_per_v * d_bpi) - s_bp);
        swing = lpi_node - s_vcm;
        d_lp = w_out * (lpi_node + swing * (k2_per_v * swing + 2 * d2_s_per_v * d_lpi) - s_lp);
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

    // sleep and wake

    // The node tables run from 0 to vdd in equal steps. v lies in the table's
    // cell grid_cell(u) at the clamped index u = grid_at(v).
    function automatic real grid_at(input real v);
        real u;
        u = (v - node_v[0]) / (node_v[1] - node_v[0]);
        if (u < 0) return 0;
        if (u > node_points - 1) return node_points - 1;
        return u;
    endfunction

    function automatic int grid_cell(input real u);
        int i;
        i = $rtoi(u);
        return i > node_points - 2 ? node_points - 2 : i;
    endfunction

    function automatic real out_current(input real v);
        real u;
        int i;
        u = grid_at(v);
        i = grid_cell(u);
        return sleep_out_a[i] + (u - i) * (sleep_out_a[i + 1] - sleep_out_a[i]);
    endfunction

    // Asleep, the current into bpi or lpi and the level of U1's pcas, over
    // bpi and lpi. The grid runs bpi fastest, and the two nodes are coupled
    // through U1's Z and TA, which share its floating vddi.
    function automatic real on_pairs(input int which, input real v_bpi, input real v_lpi);
        real u, w, f00, f01, f10, f11;
        int i, j;
        u = grid_at(v_bpi);
        w = grid_at(v_lpi);
        i = grid_cell(u);
        j = grid_cell(w);
        if (which == PCAS_LEVEL) begin
            f00 = sleep_pcas_v[j * node_points + i];
            f01 = sleep_pcas_v[j * node_points + i + 1];
            f10 = sleep_pcas_v[(j + 1) * node_points + i];
            f11 = sleep_pcas_v[(j + 1) * node_points + i + 1];
        end else if (which == INTO_LPI) begin
            f00 = sleep_lpi_a[j * node_points + i];
            f01 = sleep_lpi_a[j * node_points + i + 1];
            f10 = sleep_lpi_a[(j + 1) * node_points + i];
            f11 = sleep_lpi_a[(j + 1) * node_points + i + 1];
        end else begin
            f00 = sleep_bpi_a[j * node_points + i];
            f01 = sleep_bpi_a[j * node_points + i + 1];
            f10 = sleep_bpi_a[(j + 1) * node_points + i];
            f11 = sleep_bpi_a[(j + 1) * node_points + i + 1];
        end
        u = u - i;
        w = w - j;
        return (1 - w) * ((1 - u) * f00 + u * f01) + w * ((1 - u) * f10 + u * f11);
    endfunction

    // where a sleeping follower's output comes to rest
    function automatic real follower_rest();
        for (int i = 0; i < node_points - 1; i++)
            if (sleep_out_a[i] > 0 && sleep_out_a[i + 1] <= 0)
                return node_v[i] + (node_v[i + 1] - node_v[i]) * sleep_out_a[i] / (sleep_out_a[i] - sleep_out_a[i + 1]);
        return sleep_out_a[0] > 0 ? node_v[node_points - 1] : node_v[0];
    endfunction

    // Asleep every step moves no node by more than SLEEP_DV and none by
    // more than a fifth of its own time constant on the leakage slope.
    localparam real SLEEP_DV = 1e-3;
    localparam real SLEEP_REPORT_DV = 2e-3;
    localparam real SLEEP_SPAN_MAX_NS = 1e6;

    function automatic real node_limit(input real h, input real current, input real slope, input real c);
        if ($abs(current) * h > SLEEP_DV * c) h = SLEEP_DV * c / $abs(current);
        if ($abs(slope) * h > 0.2 * c) h = 0.2 * c / $abs(slope);
        return h;
    endfunction

    task sleep_for(input real span_s);
        real left, h, half, i_bpi, i_lpi, i_bp, i_lp;
        left = span_s;
        half = 0.5 * (node_v[1] - node_v[0]);
        while (left > 0) begin
            i_bpi = on_pairs(INTO_BPI, bpi, lpi);
            i_lpi = on_pairs(INTO_LPI, bpi, lpi);
            i_bp = out_current(bp_out);
            i_lp = out_current(lp_out);
            h = left;
            h = node_limit(h, i_bpi, (on_pairs(INTO_BPI, bpi + half, lpi) - on_pairs(INTO_BPI, bpi - half, lpi)) / (2 * half), c1_f);
            h = node_limit(h, i_lpi, (on_pairs(INTO_LPI, bpi, lpi + half) - on_pairs(INTO_LPI, bpi, lpi - half)) / (2 * half), c2_f);
            h = node_limit(h, i_bp, (out_current(bp_out + half) - out_current(bp_out - half)) / (2 * half), c_out_f);
            h = node_limit(h, i_lp, (out_current(lp_out + half) - out_current(lp_out - half)) / (2 * half), c_out_f);
            bpi = bpi + h * i_bpi / c1_f;
            lpi = lpi + h * i_lpi / c2_f;
            bp_out = bp_out + h * i_bp / c_out_f;
            lp_out = lp_out + h * i_lp / c_out_f;
            left = left - h;
        end
        hp = vcm + sleep_hp_v;
    endtask

    // time in ns until the fastest node has moved SLEEP_REPORT_DV
    function automatic real sleep_span();
        real rate, span;
        rate = $abs(on_pairs(INTO_BPI, bpi, lpi)) / c1_f;
        if ($abs(on_pairs(INTO_LPI, bpi, lpi)) / c2_f > rate) rate = $abs(on_pairs(INTO_LPI, bpi, lpi)) / c2_f;
        if ($abs(out_current(bp_out)) / c_out_f > rate) rate = $abs(out_current(bp_out)) / c_out_f;
        if ($abs(out_current(lp_out)) / c_out_f > rate) rate = $abs(out_current(lp_out)) / c_out_f;
        span = rate > 0 ? SLEEP_REPORT_DV / rate * 1e9 : SLEEP_SPAN_MAX_NS;
        if (span < step_ns) span = step_ns;
        if (span > SLEEP_SPAN_MAX_NS) span = SLEEP_SPAN_MAX_NS;
        return span;
    endfunction

    task sleep_until_release;
        real last;
        last = $realtime;
        while (pd) begin
            fork
                #(sleep_span());
                wait (pd == 0);
            join_any
            disable fork;
            sleep_for(($realtime - last) * 1e-9);
            last = $realtime;
            bp = bp_out;
            lp = lp_out;
        end
    endtask

    // States at the start of a sleep, for a testbench that begins asleep:
    // bpi and lpi as given, the others where the transistors' operating
    // point puts them.
    task set_asleep(input real bpi_v, input real lpi_v);
        if (!can_sleep)
            $fatal(1, "gable_biquad_model: set_asleep, but the parameter set has no sleep and wake figures");
        bpi = bpi_v;
        lpi = lpi_v;
        hp = vcm + sleep_hp_v;
        bp_out = follower_rest();
        lp_out = bp_out;
        bp = bp_out;
        lp = lp_out;
    endtask

    // Time after release at which the release deck's pcas, which starts at
    // the top, passes the level that this sleep left. The Z branch sources
    // only once pcas has come down, so a lower start gets there earlier.
    function automatic real pcas_lead(input real level);
        for (int i = 0; i < wake_points - 1; i++)
            if (wake_pcas_v[i + 1] <= level)
                return wake_pcas_v[i] <= level ? wake_t[i]
                     : wake_t[i] + (wake_t[i + 1] - wake_t[i]) * (wake_pcas_v[i] - level) / (wake_pcas_v[i] - wake_pcas_v[i + 1]);
        return wake_t[wake_points - 1];
    endfunction

    function automatic real at_wake(input int which, input real t);
        int i;
        real a;
        if (t >= wake_t[wake_points - 1]) return 1;
        i = 0;
        while (wake_t[i + 1] < t) i++;
        a = (t - wake_t[i]) / (wake_t[i + 1] - wake_t[i]);
        case (which)
            TAIL: return wake_tail[i] + a * (wake_tail[i + 1] - wake_tail[i]);
            SOURCE: return wake_source[i] + a * (wake_source[i + 1] - wake_source[i]);
            default: return wake_sink[i] + a * (wake_sink[i + 1] - wake_sink[i]);
        endcase
    endfunction

    // Limits of the Z branch and the TA at the present bpi and lpi, taken
    // once a step because the table lookups cost more than the equations.
    // Near a rail the limit seen by the opposite drive can pass the own one
    // (the TA sources at o near 0 V whichever way it is steered), so the low
    // limit wins.
    task set_limits;
        real u, w, source, sink;
        int i, j;
        u = grid_at(bpi);
        w = grid_at(lpi);
        i = grid_cell(u);
        j = grid_cell(w);
        u = u - i;
        w = w - j;
        source = iz_source_a[i] + u * (iz_source_a[i + 1] - iz_source_a[i]);
        sink = iz_sink_a[i] + u * (iz_sink_a[i + 1] - iz_sink_a[i]);
        iz_high = share_source * (source + sink) - share_sink * sink;
        iz_low = -share_sink * sink;
        ita_high = share_tail * ta_tail * (ta_source_share[j] + w * (ta_source_share[j + 1] - ta_source_share[j]));
        ita_low = -share_tail * ta_tail * (ta_sink_share[j] + w * (ta_sink_share[j + 1] - ta_sink_share[j]));
    endtask

    // Share of the TA tail and of the Z branch's PMOS and NMOS currents at
    // t seconds after release.
    task set_shares(input real t);
        if (t >= wake_t[wake_points - 1]) begin
            share_tail = 1;
            share_source = 1;
            share_sink = 1;
            waking = 0;
            return;
        end
        share_tail = at_wake(TAIL, t);
        share_sink = at_wake(SINK, t);
        share_source = at_wake(SOURCE, t + source_lead);
    endtask

    localparam real QUIET_V = 1e-12;
    localparam int QUIET_STEPS = 64;

    initial begin : run
        real in_now, in_last, vcm_now, vcm_last, w_fastest;
        int quiet;
        bit fresh;

        prepare_curve();
        w_out = 2 * PI * f_out_hz;
        w_fastest = w_out;
        for (int code = 0; code < 16; code++)
            if (2 * PI * f_core_hz[code] > w_fastest) w_fastest = 2 * PI * f_core_hz[code];
        substeps = $rtoi($ceil(step_ns * 1e-9 * w_fastest / MAX_POLE_STEP));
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
        fresh = 1;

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

            if (pd) begin
                if (!can_sleep)
                    $fatal(1, "gable_biquad_model: pd rose, but the parameter set has no sleep and wake figures");
                sleep_until_release();
                released_at = $realtime;
                source_lead = pcas_lead(on_pairs(PCAS_LEVEL, bpi, lpi));
                waking = 1;
                quiet = 0;
                fresh = 1;
                wait_for_grid();
            end
            if (waking) set_shares(($realtime - released_at) * 1e-9);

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
            set_limits();
            rk4_step(0.5 * (in_last + in_now), 1.5 * in_now - 0.5 * in_last, vcm_now);
            bp = bp_out;
            lp = lp_out;

            // the limits still move while the cells wake
            if (!waking && in_now == in_last && vcm_now == vcm_last && step_change < QUIET_V) quiet++;
            else quiet = 0;
            in_last = in_now;
            vcm_last = vcm_now;
        end
    end

endmodule
