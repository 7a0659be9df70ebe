// husvec signal path model

`include "constants.vams"
`include "disciplines.vams"

module husvec_model(rf_in, bp, bn, qp, qn, out_p, out_n, deti, detq, cmp_in, noise,
                    vctrl, quad1, quad0, d4, d3, d2, d1, d0, half, vdd, vss);
    inout rf_in, bp, bn, qp, qn, out_p, out_n, deti, detq, cmp_in, noise;
    inout vctrl, quad1, quad0, d4, d3, d2, d1, d0, half, vdd, vss;
    electrical rf_in, bp, bn, qp, qn, out_p, out_n, deti, detq, cmp_in, noise;
    electrical vctrl, quad1, quad0, d4, d3, d2, d1, d0, half, vdd, vss;
    electrical q, lag_in, lag_i, lag_q;

    // carrier
    parameter real freq = 2.45e9 from (0:inf);

    // balun, gains from the available source voltage
    parameter real r_in = 50 from (0:inf);
    parameter real gain_p = 2.0;
    parameter real phase_p = 0.0;
    parameter real gain_n = 2.0;
    parameter real phase_n = 0.0;

    // integrator, Gm against its own capacitance
    parameter real c_int = 1e-12 from (0:inf);
    parameter real gm_base = 10e-3;
    parameter real gm_4 = 5e-3;
    parameter real gm_3 = 2.5e-3;
    parameter real gm_2 = 1.25e-3;
    parameter real gm_1 = 0.63e-3;
    parameter real gm_0 = 0.31e-3;
    parameter real gm_half = 0.16e-3;
    parameter real go = 0.3e-3 from [0:inf);
    parameter real v_sat = 1.0 from (0:inf);

    // summer weights and path gains
    parameter real sum_mid = 0.6;
    parameter real sum_slope = 0.1 from (0:inf);
    parameter real sum_sharp = 1.5 from (0:inf);
    parameter real gain_i = 1.0;
    parameter real phase_i = 0.0;
    parameter real gain_q = 1.0;
    parameter real phase_q = 0.0;

    // detectors and comparator
    parameter real tau_filter = 6e-9 from (0:inf);
    parameter real ms_ref = 7.2e-3 from (0:inf);
    parameter real lift_i = 10e-3 from (0:inf);
    parameter real power_i = 2.0 from (0:inf);
    parameter real lift_q = 10e-3 from (0:inf);
    parameter real power_q = 2.0 from (0:inf);
    parameter real offset = 0.0;
    parameter real pre_gain = 1e3 from (0:inf);

    // logic inputs
    parameter real bit_width = 0.02 from (0:inf);

    real omega, vin, turned_in, x_i, turned_i, x_q, turned_q, threshold, gm, steer, weight_i, weight_q;
    real sign_i, sign_q, out, level_i, level_q;

    analog function real bit;
        input v, threshold, width;
        real v, threshold, width;
        begin
            bit = 0.5 * (1.0 + tanh((v - threshold) / width));
        end
    endfunction

    analog function real shift;
        input v, turned, phase;
        real v, turned, phase;
        begin
            shift = cos(phase) * v + sin(phase) * turned;
        end
    endfunction

    // smooth floor at zero, so that the power law has a finite slope at the start
    analog function real positive;
        input x;
        real x;
        begin
            positive = 0.5 * (x + sqrt(x * x + 1e-8));
        end
    endfunction

    analog begin
        omega = `M_TWO_PI * freq;
        threshold = V(vdd, vss) / 2.0;

        // Outputs are driven through 1 ohm, as current contributions, because voltage
        // contributions that read other nodes gave wrong node voltages in ngspice.

        // balun
        // A first-order all-pass at the carrier gives each signal a copy turned by 90 degrees,
        // and the two are mixed to turn it by any phase.
        I(rf_in, vss) <+ V(rf_in, vss) / r_in;
        vin = V(rf_in, vss);
        I(lag_in, vss) <+ ddt(V(lag_in, vss)) / omega + V(lag_in, vss) - vin;
        turned_in = vin - 2.0 * V(lag_in, vss);
        I(bp, vss) <+ V(bp, vss) - gain_p * shift(vin, turned_in, phase_p);
        I(bn, vss) <+ V(bn, vss) + gain_n * shift(vin, turned_in, phase_n);
        x_i = V(bp, bn);
        I(lag_i, vss) <+ ddt(V(lag_i, vss)) / omega + V(lag_i, vss) - x_i;
        turned_i = x_i - 2.0 * V(lag_i, vss);

        // integrator
        gm = gm_base + gm_4 * bit(V(d4, vss), threshold, bit_width) + gm_3 * bit(V(d3, vss), threshold, bit_width)
            + gm_2 * bit(V(d2, vss), threshold, bit_width) + gm_1 * bit(V(d1, vss), threshold, bit_width)
            + gm_0 * bit(V(d0, vss), threshold, bit_width) + gm_half * bit(V(half, vss), threshold, bit_width);
        I(q, vss) <+ c_int * ddt(V(q, vss)) + go * V(q, vss) - gm * v_sat * tanh(-x_i / v_sat);
        x_q = V(q, vss);
        I(lag_q, vss) <+ ddt(V(lag_q, vss)) / omega + V(lag_q, vss) - x_q;
        turned_q = x_q - 2.0 * V(lag_q, vss);
        I(qp, vss) <+ V(qp, vss) - x_q / 2.0;
        I(qn, vss) <+ V(qn, vss) + x_q / 2.0;

        // summer
        steer = 0.5 * (1.0 + tanh((V(vctrl, vss) - sum_mid) / sum_slope));
        weight_i = tanh(sum_sharp * (1.0 - steer)) / tanh(sum_sharp);
        weight_q = tanh(sum_sharp * steer) / tanh(sum_sharp);
        sign_i = 1.0 - 2.0 * bit(V(quad0, vss), threshold, bit_width);
        sign_q = 1.0 - 2.0 * bit(V(quad1, vss), threshold, bit_width);
        out = sign_i * weight_i * gain_i * shift(x_i, turned_i, phase_i)
            + sign_q * weight_q * gain_q * shift(x_q, turned_q, phase_q);
        I(out_p, vss) <+ V(out_p, vss) - out / 2.0;
        I(out_n, vss) <+ V(out_n, vss) + out / 2.0;

        // detectors
        // Each lifts its output by a power law of the amplitude, fitted to the transistors at
        // the reference level. A signal and its turned copy give the mean square with no ripple.
        level_i = lift_i * pow(positive((x_i * x_i + turned_i * turned_i) / 2.0 / ms_ref), power_i / 2.0);
        level_q = lift_q * pow(positive((x_q * x_q + turned_q * turned_q) / 2.0 / ms_ref), power_q / 2.0);
        I(deti, vss) <+ tau_filter * ddt(V(deti, vss)) + V(deti, vss) - level_i;
        I(detq, vss) <+ tau_filter * ddt(V(detq, vss)) + V(detq, vss) - level_q;

        // comparator preamplifier, high when Q is below I
        I(cmp_in, vss) <+ V(cmp_in, vss) - pre_gain * (V(deti, vss) - V(detq, vss) + offset + V(noise, vss));
    end
endmodule
