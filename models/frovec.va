// frovec signal path: balun, QAF with QTRIM, I and Q VGAs on the DAC's tail currents, output buffer

`include "disciplines.vams"
`include "constants.vams"

// one QTRIM branch of a chain, weight 2^k units, switch in the middle as drawn
`define QTRIM_BRANCH(from, to, s, t, code, weight) \
    I(from, s) <+ V(from, s) * 2.0 * weight / r_unit; \
    I(t, to) <+ V(t, to) * 2.0 * weight / r_unit; \
    I(s, t) <+ code * V(s, t) * weight / r_switch; \
    I(s, vss) <+ weight * (code * c_switch_on + (1.0 - code) * c_switch_off) * ddt(V(s, vss)); \
    I(t, vss) <+ weight * (code * c_switch_on + (1.0 - code) * c_switch_off) * ddt(V(t, vss));

module frovec_model(rf_in, outp, outn, st0, st1, st2, st3, st4, si, sib, sq, sqb, tm0, tm1, tm2, tm3, tdir,
                    qt0, qt1, qt2, qt3, ena, vss);
    inout rf_in, outp, outn, vss;
    input st0, st1, st2, st3, st4, si, sib, sq, sqb, tm0, tm1, tm2, tm3, tdir, qt0, qt1, qt2, qt3, ena;
    electrical rf_in, outp, outn, st0, st1, st2, st3, st4, si, sib, sq, sqb, tm0, tm1, tm2, tm3, tdir;
    electrical qt0, qt1, qt2, qt3, ena, vss;

    electrical rf_lag, qafp, qafn, ip, in, qp, qn, coil_p, coil_n;
    electrical s10, t10, s11, t11, s12, t12, s13, t13, s20, t20, s21, t21, s22, t22, s23, t23;
    electrical lag_i, lag_q, vga, delay, buffer;

    // The defaults are the model bench's fit at tt, 1.8 V and 25 C on the extracted core. The bench
    // sets every parameter from its own fit, so they serve a deck that uses the model alone.

    // decoder outputs
    parameter real v_logic = 0.9;

    // bias DAC, groups of 1, 1, 2, 4 and 8 units, trim source and sink per LSB
    parameter real i_group0 = 9.921e-6 from (0:inf);
    parameter real i_group1 = 9.975e-6 from (0:inf);
    parameter real i_group2 = 19.92e-6 from (0:inf);
    parameter real i_group3 = 39.8e-6 from (0:inf);
    parameter real i_group4 = 79.58e-6 from (0:inf);
    parameter real i_trim_source = 1.162e-6 from [0:inf);
    parameter real i_trim_sink = 1.17e-6 from [0:inf);
    parameter real i_full = 160e-6 from (0:inf);

    // balun
    parameter real g_rf_in = 4.422e-3 from [0:inf);
    parameter real c_rf_in = 780.9e-15 from [0:inf);
    parameter real gm_balun = 43.86e-3 from [0:inf);
    parameter real tau_balun = 6.006e-12 from [0:inf);
    parameter real r_balun = 80.0 from (0:inf);
    parameter real c_balun = 649.3e-15 from [0:inf);
    parameter real v_lin_balun = 0.293 from (0:inf);

    // QAF
    parameter real c_qaf = 2.659e-12 from (0:inf);
    parameter real l_qaf = 1.59e-9 from (0:inf);
    parameter real q_coil = 8.0 from (0:inf);
    parameter real f_coil = 2.45e9 from (0:inf);
    parameter real g_base = 13.65e-3 from [0:inf);
    parameter real r_unit = 915.6 from (0:inf);
    parameter real r_switch = 100.0 from (0:inf);
    parameter real c_switch_on = 17.63e-15 from [0:inf);
    parameter real c_switch_off = 10.26e-15 from [0:inf);
    parameter real c_node = 24.95e-15 from [0:inf);

    // VGA inputs as QAF loads, quadratic in the path's own share x of the full DAC current
    parameter real c_in_i0 = 252.9e-15, c_in_i1 = 10.03e-15, c_in_i2 = -44.47e-15;
    parameter real g_in_i0 = 530.7e-6, g_in_i1 = -1.141e-3, g_in_i2 = 560.3e-6;
    parameter real c_in_q0 = 277.6e-15, c_in_q1 = -556.3e-18, c_in_q2 = -58.83e-15;
    parameter real g_in_q0 = 368.9e-6, g_in_q1 = -1.181e-3, g_in_q2 = 752.1e-6;

    // VGA paths: pair gm, quad source pole, phase advance, and the leak of a path with no current
    parameter real gm_full_i = 6.015e-3 from [0:inf);
    parameter real power_i = 0.859;
    parameter real bend_i = -0.1855 from (-1:inf);
    parameter real tau_quad_i = 7.043e-12 from [0:inf);
    parameter real lead_i = 18.44e-12;
    parameter real g_leak_i = 239.6e-9;
    parameter real c_leak_i = 19.37e-15;
    parameter real gm_full_q = 6.009e-3 from [0:inf);
    parameter real power_q = 0.8641;
    parameter real bend_q = -0.1914 from (-1:inf);
    parameter real tau_quad_q = 7.093e-12 from [0:inf);
    parameter real lead_q = 18.52e-12;
    parameter real g_leak_q = 468.5e-9;
    parameter real c_leak_q = 19.36e-15;
    parameter real v_lin_full = 0.2755 from (0:inf);
    parameter real v_lin_weak = 0.1663 from (0:inf);
    parameter real x_off = 1e-3 from (0:1);

    // shared load, excess delay and output buffer
    parameter real r_load = 500.0 from (0:inf);
    parameter real c_load = 81.34e-15 from [0:inf);
    parameter real tau_delay = 31.04e-12 from [0:inf);
    parameter real a_buffer = 0.8994;
    parameter real f_buffer = 11.83e9 from (0:inf);
    parameter real v_out_cm = 0.75;

    real enable, code0, code1, code2, code3, trim, to_i;
    real i_dac_i, i_dac_q, x_i, x_q, sign_i, sign_q;
    real gm_i, gm_q, tau_i, tau_q, v_lin_i, v_lin_q;
    real c_in_i, g_in_i, c_in_q, g_in_q, r_coil;

    analog begin
        // decoded codes
        enable = V(ena, vss) > v_logic ? 1.0 : 0.0;
        sign_i = (V(si, vss) > v_logic ? 1.0 : 0.0) - (V(sib, vss) > v_logic ? 1.0 : 0.0);
        sign_q = (V(sq, vss) > v_logic ? 1.0 : 0.0) - (V(sqb, vss) > v_logic ? 1.0 : 0.0);
        code0 = V(qt0, vss) > v_logic ? 1.0 : 0.0;
        code1 = V(qt1, vss) > v_logic ? 1.0 : 0.0;
        code2 = V(qt2, vss) > v_logic ? 1.0 : 0.0;
        code3 = V(qt3, vss) > v_logic ? 1.0 : 0.0;

        // DAC: each group goes to Q for a 1 and to I for a 0
        i_dac_q = (V(st0, vss) > v_logic ? i_group0 : 0.0) + (V(st1, vss) > v_logic ? i_group1 : 0.0)
                + (V(st2, vss) > v_logic ? i_group2 : 0.0) + (V(st3, vss) > v_logic ? i_group3 : 0.0)
                + (V(st4, vss) > v_logic ? i_group4 : 0.0);
        i_dac_i = i_group0 + i_group1 + i_group2 + i_group3 + i_group4 - i_dac_q;
        trim = (V(tm0, vss) > v_logic ? 1.0 : 0.0) + (V(tm1, vss) > v_logic ? 2.0 : 0.0)
             + (V(tm2, vss) > v_logic ? 4.0 : 0.0) + (V(tm3, vss) > v_logic ? 8.0 : 0.0);
        to_i = V(tdir, vss) > v_logic ? 1.0 : 0.0;
        i_dac_i = enable * (i_dac_i + trim * (to_i * i_trim_source - (1.0 - to_i) * i_trim_sink));
        i_dac_q = enable * (i_dac_q + trim * ((1.0 - to_i) * i_trim_source - to_i * i_trim_sink));
        x_i = max(i_dac_i / i_full, 0.0);
        x_q = max(i_dac_q / i_full, 0.0);

        // pair gm and quad source pole against the tail share
        gm_i = 0.0;
        tau_i = 0.0;
        if (x_i > x_off) begin
            gm_i = gm_full_i * pow(x_i, power_i) * (1.0 + bend_i * x_i) / (1.0 + bend_i);
            tau_i = tau_quad_i / sqrt(x_i);
        end
        gm_q = 0.0;
        tau_q = 0.0;
        if (x_q > x_off) begin
            gm_q = gm_full_q * pow(x_q, power_q) * (1.0 + bend_q * x_q) / (1.0 + bend_q);
            tau_q = tau_quad_q / sqrt(x_q);
        end
        v_lin_i = sqrt(v_lin_weak * v_lin_weak + (v_lin_full * v_lin_full - v_lin_weak * v_lin_weak) * min(x_i, 1.0));
        v_lin_q = sqrt(v_lin_weak * v_lin_weak + (v_lin_full * v_lin_full - v_lin_weak * v_lin_weak) * min(x_q, 1.0));

        // balun: RF_IN pin voltage, lagged, into a tanh-limited differential current
        I(rf_in, vss) <+ g_rf_in * V(rf_in, vss) + c_rf_in * ddt(V(rf_in, vss));
        I(rf_lag, vss) <+ V(rf_lag, vss) - V(rf_in, vss) + tau_balun * ddt(V(rf_lag, vss));
        I(qafn, qafp) <+ 0.5 * enable * gm_balun * v_lin_balun * tanh(V(rf_lag, vss) / v_lin_balun);
        I(qafp, vss) <+ V(qafp, vss) / r_balun + c_balun * ddt(V(qafp, vss));
        I(qafn, vss) <+ V(qafn, vss) / r_balun + c_balun * ddt(V(qafn, vss));

        // QAF: series C, 2R with QTRIM, coil with series R for q_coil at f_coil
        r_coil = `M_TWO_PI * f_coil * l_qaf / q_coil;
        I(qafp, qp) <+ c_qaf * ddt(V(qafp, qp));
        I(qafn, qn) <+ c_qaf * ddt(V(qafn, qn));
        V(ip, coil_p) <+ l_qaf * ddt(I(ip, coil_p));
        I(coil_p, qafp) <+ V(coil_p, qafp) / r_coil;
        V(in, coil_n) <+ l_qaf * ddt(I(in, coil_n));
        I(coil_n, qafn) <+ V(coil_n, qafn) / r_coil;
        I(qp, in) <+ g_base * V(qp, in);
        I(qn, ip) <+ g_base * V(qn, ip);
        `QTRIM_BRANCH(qp, in, s10, t10, code0, 1.0)
        `QTRIM_BRANCH(qp, in, s11, t11, code1, 2.0)
        `QTRIM_BRANCH(qp, in, s12, t12, code2, 4.0)
        `QTRIM_BRANCH(qp, in, s13, t13, code3, 8.0)
        `QTRIM_BRANCH(qn, ip, s20, t20, code0, 1.0)
        `QTRIM_BRANCH(qn, ip, s21, t21, code1, 2.0)
        `QTRIM_BRANCH(qn, ip, s22, t22, code2, 4.0)
        `QTRIM_BRANCH(qn, ip, s23, t23, code3, 8.0)

        // VGA inputs load the QAF outputs
        c_in_i = c_node + c_in_i0 + c_in_i1 * x_i + c_in_i2 * x_i * x_i;
        g_in_i = g_in_i0 + g_in_i1 * x_i + g_in_i2 * x_i * x_i;
        c_in_q = c_node + c_in_q0 + c_in_q1 * x_q + c_in_q2 * x_q * x_q;
        g_in_q = g_in_q0 + g_in_q1 * x_q + g_in_q2 * x_q * x_q;
        I(ip, vss) <+ g_in_i * V(ip, vss) + c_in_i * ddt(V(ip, vss));
        I(in, vss) <+ g_in_i * V(in, vss) + c_in_i * ddt(V(in, vss));
        I(qp, vss) <+ g_in_q * V(qp, vss) + c_in_q * ddt(V(qp, vss));
        I(qn, vss) <+ g_in_q * V(qn, vss) + c_in_q * ddt(V(qn, vss));

        // quad source pole on each path's input, in volts across a unit conductance
        I(lag_i, vss) <+ V(lag_i, vss) - V(ip, in) + tau_i * ddt(V(lag_i, vss));
        I(lag_q, vss) <+ V(lag_q, vss) - V(qp, qn) + tau_q * ddt(V(lag_q, vss));

        // both paths sum their currents into the shared load
        I(vga, vss) <+ -sign_i * (gm_i * v_lin_i * tanh(V(lag_i, vss) / v_lin_i) + gm_i * lead_i * ddt(V(lag_i, vss))
                                  + enable * (g_leak_i * V(ip, in) + c_leak_i * ddt(V(ip, in))));
        I(vga, vss) <+ -sign_q * (gm_q * v_lin_q * tanh(V(lag_q, vss) / v_lin_q) + gm_q * lead_q * ddt(V(lag_q, vss))
                                  + enable * (g_leak_q * V(qp, qn) + c_leak_q * ddt(V(qp, qn))));
        I(vga, vss) <+ V(vga, vss) / r_load + c_load * ddt(V(vga, vss));

        // excess delay as a first-order all-pass, then the buffer's pole
        I(delay, vss) <+ V(delay, vss) - V(vga, vss) + 0.5 * tau_delay * ddt(V(delay, vss));
        I(buffer, vss) <+ V(buffer, vss) - (2.0 * V(delay, vss) - V(vga, vss))
                          + ddt(V(buffer, vss)) / (`M_TWO_PI * f_buffer);
        V(outp, vss) <+ v_out_cm + 0.5 * a_buffer * V(buffer, vss);
        V(outn, vss) <+ v_out_cm - 0.5 * a_buffer * V(buffer, vss);
    end
endmodule
