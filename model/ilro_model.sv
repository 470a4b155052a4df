`ifndef ILRO_MODEL_PRECISION
`define ILRO_MODEL_PRECISION 1fs
`endif
`timescale 1ns/`ILRO_MODEL_PRECISION

// sinusoid's steps per input period, tolerance (s)
`ifndef ILRO_MODEL_STEPS
`define ILRO_MODEL_STEPS 32
`endif
`ifndef ILRO_MODEL_TOL
`define ILRO_MODEL_TOL 1e-15
`endif

module ilro_model #(
    parameter real i_up = 10e-6,
    i_dn = 10e-6,
    v_th_h = 1.2,
    v_th_l = 0.6,
    c = 1e-12,
    t_d_h = 3e-9,
    t_d_l = 3e-9,
    i_unit = 0.625e-6,
    q_half = 1.0,
    i_err = 0.0,
    tau_c_h = 0.0,
    tau_c_l = 0.0,
    parameter integer shape = 0
) (
    input logic en,
    input logic ref_in,
    input logic [2:0] code,
    output logic clk
);

    localparam real delta_v = v_th_h - v_th_l;
    localparam real pi = 3.14159265358979323846;

    // natural period, delays included
    localparam real tau_h_nat = (c * delta_v + i_dn * t_d_l) / i_up + t_d_h;
    localparam real tau_l_nat = (c * delta_v + i_up * t_d_h) / i_dn + t_d_l;
    localparam real T_nat = tau_h_nat + tau_l_nat;

    function automatic real now();
        return 1e-9 * $realtime;
    endfunction

    // input current
    // the sinusoid's zero crossings follow ref's rising edges, at the period of the last two
    real I_in = 0.0;
    real i_sq = 0.0;
    real t_ref = -1.0;
    real T_in = 0.0;
    real omega_in = 0.0;
    logic ref_before = 1'b0;
    event injection;

    always @(ref_in or code or en) begin
        if (ref_in === 1'b1 && ref_before !== 1'b1) begin
            if (t_ref >= 0.0)
                T_in = now() - t_ref;
            t_ref = now();
        end
        ref_before = ref_in;
        I_in = en ? code * i_unit : 0.0;
        omega_in = T_in > 0.0 ? 2.0 * pi / T_in : 0.0;
        if (shape == 0 && I_in > 0.0)
            i_sq = (ref_in === 1'b1 ? q_half * I_in : -q_half * I_in) + i_err;
        else
            i_sq = 0.0;
        ->injection;
    end

    // capacitor, one segment from t_last
    real vc = 0.0;
    real t_last = 0.0;
    real i_cp = 0.0;
    real seg_i_sq = 0.0;
    real seg_I_in = 0.0;
    real seg_omega = 0.0;
    real seg_t_ref = 0.0;

    // input charge, equations 8 and 10
    function automatic real q_in(input real t0, input real t1);
        if (shape == 0 || seg_omega == 0.0)
            return seg_i_sq * (t1 - t0);
        return seg_I_in / seg_omega
            * ($cos(seg_omega * (t0 - seg_t_ref)) - $cos(seg_omega * (t1 - seg_t_ref)));
    endfunction

    function automatic real v_at(input real t);
        return vc + (i_cp * (t - t_last) + q_in(t_last, t)) / c;
    endfunction

    // comparator inputs, lagged by tau_c
    real v_f_h = 0.0;
    real v_f_l = 0.0;

    function automatic real lagged(input real v_f_0, input real tau_c, input real t);
        real m;
        if (tau_c <= 0.0)
            return v_at(t);
        m = (i_cp + seg_i_sq) / c;
        return v_at(t) - m * tau_c + (v_f_0 - vc + m * tau_c) * $exp(-(t - t_last) / tau_c);
    endfunction

    task automatic advance();
        v_f_h = lagged(v_f_h, tau_c_h, now());
        v_f_l = lagged(v_f_l, tau_c_l, now());
        vc = v_at(now());
        t_last = now();
        seg_i_sq = i_sq;
        seg_I_in = I_in;
        seg_omega = shape == 1 ? omega_in : 0.0;
        seg_t_ref = t_ref;
    endtask

    // residual of equations 9 and 11, negative until vc crosses
    function automatic real equation_9(input real tau, tau_0, alpha, omega, t_d);
        return tau - tau_0 - alpha / omega * ($cos(omega * (tau + t_d)) - $cos(omega * t_d));
    endfunction

    // time to the crossing, -1 for none
    function automatic real crossing(input real v_th, input real dir);
        real slope, tau_0, alpha, t_d, omega, step, horizon, left, right, middle;
        if (dir * (v_th - vc) <= 0.0)
            return 0.0;
        if (shape == 0 || seg_omega == 0.0 || seg_I_in == 0.0) begin
            slope = (i_cp + seg_i_sq) / c;
            if (dir * slope <= 0.0)
                return -1.0;
            return (v_th - vc) / slope;
        end

        // sinusoid, bracketed then bisected
        tau_0 = c * (v_th - vc) / i_cp;
        alpha = seg_I_in / i_cp;
        t_d = t_last - seg_t_ref;
        omega = seg_omega;
        step = 2.0 * pi / omega / `ILRO_MODEL_STEPS;
        horizon = 16.0 * T_nat + tau_0;
        left = 0.0;
        right = step;
        while (equation_9(right, tau_0, alpha, omega, t_d) < 0.0) begin
            if (right > horizon)
                return -1.0;
            left = right;
            right = right + step;
        end
        while (right - left > `ILRO_MODEL_TOL) begin
            middle = 0.5 * (left + right);
            if (equation_9(middle, tau_0, alpha, omega, t_d) < 0.0)
                left = middle;
            else
                right = middle;
        end
        return right;
    endfunction

    // lagged crossing, stepped then bisected
    function automatic real lagged_crossing(input real v_th, input real dir, input real tau_c,
                                            input real v_f_0);
        real step, horizon, left, right, middle;
        if (tau_c <= 0.0)
            return crossing(v_th, dir);
        if (dir * (v_f_0 - v_th) >= 0.0)
            return 0.0;
        step = 0.25 * tau_c;
        horizon = 16.0 * T_nat;
        left = 0.0;
        right = step;
        while (dir * (lagged(v_f_0, tau_c, t_last + right) - v_th) < 0.0) begin
            if (right > horizon)
                return -1.0;
            left = right;
            right = right + step;
        end
        while (right - left > `ILRO_MODEL_TOL) begin
            middle = 0.5 * (left + right);
            if (dir * (lagged(v_f_0, tau_c, t_last + middle) - v_th) < 0.0)
                left = middle;
            else
                right = middle;
        end
        return right;
    endfunction

    // until t_end or an input change
    task automatic wait_until(input real t_end, output bit reached);
        reached = 0;
        fork
            begin
                if (t_end >= 0.0) begin
                    #(1e9 * t_end > $realtime ? 1e9 * t_end - $realtime : 0.0);
                    reached = 1;
                end else
                    @(injection);
            end
            @(injection);
        join_any
        disable fork;
        advance();
    endtask

    // ramp to v_th
    task automatic ramp(input real v_th, input real dir);
        real tau;
        bit reached;
        reached = 0;
        while (!reached && en) begin
            tau = dir > 0.0 ? lagged_crossing(v_th, dir, tau_c_h, v_f_h)
                            : lagged_crossing(v_th, dir, tau_c_l, v_f_l);
            wait_until(tau < 0.0 ? -1.0 : t_last + tau, reached);
        end
    endtask

    // loop delay after a crossing
    task automatic hold(input real t_delay);
        real t_end;
        bit reached;
        t_end = now() + t_delay;
        reached = 0;
        while (!reached && en)
            wait_until(t_end, reached);
    endtask

    initial begin
        clk = 1'b0;
        if (shape == 1 && (tau_c_h > 0.0 || tau_c_l > 0.0))
            $fatal(1, "the comparators' input lag is solved for the square input only");
    end

    always begin : cycle
        clk = 1'b0;
        i_cp = 0.0;
        vc = 0.0;
        wait (en === 1'b1);
        advance();

        // start-up from vc = 0
        i_cp = i_up;
        clk = 1'b1;

        while (en) begin
            // charge, equations 8 and 9
            ramp(v_th_h, 1.0);
            hold(t_d_h);
            if (!en)
                disable cycle;

            // discharge, equations 10 and 11
            i_cp = -i_dn;
            clk = 1'b0;
            ramp(v_th_l, -1.0);
            hold(t_d_l);
            if (!en)
                disable cycle;

            // next charge
            i_cp = i_up;
            clk = 1'b1;
        end
    end

endmodule
