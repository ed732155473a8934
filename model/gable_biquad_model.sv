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

    localparam int CURVE_MAX = 256;
    localparam int GRID = 1024;
    localparam real PI = 3.14159265358979323846;

    // parameters from the file
    real r1_ohm[0:15];
    real gm1_s[0:31];
    real tail_a[0:31];
    real ta_curve_v[0:CURVE_MAX-1];
    real ta_curve_i[0:CURVE_MAX-1];
    int  curve_points;
    real c1_f, c2_f, alpha, gz_s, go_s, f_core_hz, f_out_hz, k2_per_v;
    real iz_max_a, t_gate_s, vcm_v, x_gain_dc, f_zlead_hz;

    bit r1_seen[0:15];
    bit gm1_seen[0:31];
    bit tail_seen[0:31];
    bit curve_v_seen[0:CURVE_MAX-1];
    bit curve_i_seen[0:CURVE_MAX-1];

    // TA curve on a uniform grid
    real grid_i[0:GRID-1];
    real grid_lo, grid_inv_step;
    real curve_slope;

    // state: hp (X1), bpi, lpi and the two follower outputs
    real hp, bpi, lpi, bp_out, lp_out;

    // values of the present codes
    real z_gain, ta_scale, ta_tail;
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

    // parameter file

    function automatic bit is_number(input string text);
        int i, digits, exponent_digits;
        i = 0;
        digits = 0;
        if (text.len() == 0) return 0;
        if (text[0] == "+" || text[0] == "-") i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
            exponent_digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; exponent_digits++; end
            if (exponent_digits == 0) return 0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_index(input string text);
        if (text.len() == 0 || text.len() > 4) return 0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9") return 0;
        return 1;
    endfunction

    localparam int SCALARS = 13;
    real scalar_value[0:SCALARS-1];
    bit  scalar_seen[0:SCALARS-1];

    function automatic string scalar_name(input int slot);
        case (slot)
            0: return "c1_f";
            1: return "c2_f";
            2: return "alpha";
            3: return "gz_s";
            4: return "go_s";
            5: return "f_core_hz";
            6: return "f_out_hz";
            7: return "k2_per_v";
            8: return "iz_max_a";
            9: return "t_gate_s";
            10: return "vcm_v";
            11: return "x_gain_dc";
            default: return "f_zlead_hz";
        endcase
    endfunction

    task automatic assign_value(input string where, input string name, input real value);
        string base, digits;
        int open, index;
        base = name;
        index = -1;
        open = -1;
        for (int i = 0; i < name.len(); i++)
            if (name[i] == "[") begin open = i; break; end
        if (open >= 0) begin
            digits = name.substr(open+1, name.len()-2);
            if (open == 0 || name[name.len()-1] != "]" || !is_index(digits))
                $fatal(1, "%s: bad name %s", where, name);
            base = name.substr(0, open-1);
            index = digits.atoi();
        end

        if (base == "r1_ohm") begin
            if (index < 0 || index > 15) $fatal(1, "%s: %s needs an index 0 to 15", where, name);
            if (r1_seen[index]) $fatal(1, "%s: %s given twice", where, name);
            r1_seen[index] = 1;
            r1_ohm[index] = value;
        end else if (base == "gm1_s") begin
            if (index < 0 || index > 31) $fatal(1, "%s: %s needs an index 0 to 31", where, name);
            if (gm1_seen[index]) $fatal(1, "%s: %s given twice", where, name);
            gm1_seen[index] = 1;
            gm1_s[index] = value;
        end else if (base == "tail_a") begin
            if (index < 0 || index > 31) $fatal(1, "%s: %s needs an index 0 to 31", where, name);
            if (tail_seen[index]) $fatal(1, "%s: %s given twice", where, name);
            tail_seen[index] = 1;
            tail_a[index] = value;
        end else if (base == "ta_curve_v") begin
            if (index < 0 || index >= CURVE_MAX)
                $fatal(1, "%s: %s needs an index 0 to %0d", where, name, CURVE_MAX - 1);
            if (curve_v_seen[index]) $fatal(1, "%s: %s given twice", where, name);
            curve_v_seen[index] = 1;
            ta_curve_v[index] = value;
        end else if (base == "ta_curve_i") begin
            if (index < 0 || index >= CURVE_MAX)
                $fatal(1, "%s: %s needs an index 0 to %0d", where, name, CURVE_MAX - 1);
            if (curve_i_seen[index]) $fatal(1, "%s: %s given twice", where, name);
            curve_i_seen[index] = 1;
            ta_curve_i[index] = value;
        end else begin
            if (index >= 0) $fatal(1, "%s: unknown table %s", where, name);
            for (int slot = 0; slot < SCALARS; slot++)
                if (name == scalar_name(slot)) begin
                    if (scalar_seen[slot]) $fatal(1, "%s: %s given twice", where, name);
                    scalar_seen[slot] = 1;
                    scalar_value[slot] = value;
                    return;
                end
            $fatal(1, "%s: unknown name %s", where, name);
        end
    endtask

    task automatic read_params;
        string path, line, name, value, extra, where;
        int fd, count, number, hash;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "gable_biquad_model: no +model_params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "gable_biquad_model: cannot open %s", path);
        number = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            number++;
            where = $sformatf("%s:%0d", path, number);
            hash = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin hash = i; break; end
            if (hash == 0) continue;
            if (hash > 0) line = line.substr(0, hash-1);
            while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r"))
                line = line.substr(0, line.len()-2);
            name = "";
            value = "";
            extra = "";
            count = $sscanf(line, "%s %s %s", name, value, extra);
            if (count <= 0) continue;
            if (count != 2) $fatal(1, "%s: expected 'name value', read '%s'", where, line);
            if (!is_number(value)) $fatal(1, "%s: %s is not a number", where, value);
            assign_value(where, name, value.atoreal());
        end
        $fclose(fd);
        check_params(path);
    endtask

    task automatic check_params(input string path);
        for (int i = 0; i < SCALARS; i++)
            if (!scalar_seen[i]) $fatal(1, "%s: %s is missing", path, scalar_name(i));
        c1_f = scalar_value[0];
        c2_f = scalar_value[1];
        alpha = scalar_value[2];
        gz_s = scalar_value[3];
        go_s = scalar_value[4];
        f_core_hz = scalar_value[5];
        f_out_hz = scalar_value[6];
        k2_per_v = scalar_value[7];
        iz_max_a = scalar_value[8];
        t_gate_s = scalar_value[9];
        vcm_v = scalar_value[10];
        x_gain_dc = scalar_value[11];
        f_zlead_hz = scalar_value[12];
        for (int i = 0; i < 16; i++) begin
            if (!r1_seen[i]) $fatal(1, "%s: r1_ohm[%0d] is missing", path, i);
            if (!(r1_ohm[i] > 0)) $fatal(1, "%s: r1_ohm[%0d] must be positive", path, i);
        end
        for (int i = 0; i < 32; i++) begin
            if (!gm1_seen[i]) $fatal(1, "%s: gm1_s[%0d] is missing", path, i);
            if (!tail_seen[i]) $fatal(1, "%s: tail_a[%0d] is missing", path, i);
            if (!(gm1_s[i] > 0) || !(tail_a[i] > 0))
                $fatal(1, "%s: gm1_s[%0d] and tail_a[%0d] must be positive", path, i, i);
        end

        curve_points = 0;
        for (int i = 0; i < CURVE_MAX; i++)
            if (curve_v_seen[i] || curve_i_seen[i]) curve_points = i + 1;
        if (curve_points < 4) $fatal(1, "%s: ta_curve needs at least 4 points", path);
        for (int i = 0; i < curve_points; i++) begin
            if (!curve_v_seen[i]) $fatal(1, "%s: ta_curve_v[%0d] is missing", path, i);
            if (!curve_i_seen[i]) $fatal(1, "%s: ta_curve_i[%0d] is missing", path, i);
            if (i > 0 && !(ta_curve_v[i] > ta_curve_v[i-1]))
                $fatal(1, "%s: ta_curve_v must rise at index %0d", path, i);
            if (i > 0 && ta_curve_i[i] > ta_curve_i[i-1] + 1e-3)
                $fatal(1, "%s: ta_curve_i must fall at index %0d", path, i);
        end
        if (!(ta_curve_v[0] < 0 && ta_curve_v[curve_points-1] > 0))
            $fatal(1, "%s: ta_curve_v must span zero", path);

        if (!(c1_f > 0 && c2_f > 0 && alpha > 0 && x_gain_dc > 0 && f_core_hz > 0 && f_zlead_hz > 0
              && f_out_hz > 0 && iz_max_a > 0))
            $fatal(1, "%s: c1_f, c2_f, alpha, x_gain_dc, f_core_hz, f_zlead_hz, f_out_hz and iz_max_a must be positive",
                   path);
        if (gz_s < 0 || go_s < 0 || t_gate_s < 0)
            $fatal(1, "%s: gz_s, go_s and t_gate_s must not be negative", path);
    endtask

    // TA curve

    // The table is interpolated by a natural cubic spline, because the slope
    // at zero sets gm1 and local cubic fits miss it by about 1% on a 25 mV
    // table, which moves the 20 mV phase at 1.6 MHz by 0.3 degree.
    real curve_m[0:CURVE_MAX-1];

    task automatic fit_spline;
        real sub[0:CURVE_MAX-1], diag[0:CURVE_MAX-1], rhs[0:CURVE_MAX-1];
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
        ta_tail = tail_a[active_gm1];
        ta_scale = -gm1_s[active_gm1] / (ta_tail * curve_slope);
    endtask

    // equations

    task derivatives;
        real iz, ita;
        d_hp = w_core * (s_vcm + x_gain_dc * (s_in - s_bpi + s_lpi - s_vcm) - s_hp);
        iz = z_gain * (s_hp - s_vcm + d_hp / w_zlead);
        if (iz > iz_max_a) iz = iz_max_a;
        else if (iz < -iz_max_a) iz = -iz_max_a;
        d_bpi = (iz - gz_s * (s_bpi - s_vcm)) / c1_f;
        ita = ta_current(ta_scale * (s_bpi - s_vcm));
        if (ita > ta_tail) ita = ta_tail;
        else if (ita < -ta_tail) ita = -ta_tail;
        d_lpi = (ita - go_s * (s_lpi - s_vcm)) / c2_f;
        d_bp = w_out * (s_bpi + k2_per_v * (s_bpi - s_vcm) * (s_bpi - s_vcm) - s_bp);
        d_lp = w_out * (s_lpi + k2_per_v * (s_lpi - s_vcm) * (s_lpi - s_vcm) - s_lp);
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

        read_params();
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
