// Strand tap model
`include "constants.vams"
`include "disciplines.vams"

module strand_tap(gp, gn, dp, dn, b5, b4, b3, b2, b1, b0, s, range, vcc, gnd);
    inout gp, gn, dp, dn, b5, b4, b3, b2, b1, b0, s, range, vcc, gnd;
    electrical gp, gn, dp, dn, b5, b4, b3, b2, b1, b0, s, range, vcc, gnd;
    electrical delayed;

    // DAC law
    parameter real trickle = 0.5 from [0:inf);
    parameter integer steered = 0 from [0:1];
    parameter integer halves = 0 from [0:1];

    // gain at full x and its degeneration knee, low and high range
    // Where halves is set, these are the values of one half of the pair.
    parameter real gain_low = 0.05 from (0:inf);
    parameter real knee_low = 50 from (0:inf);
    parameter real gain_high = 0.05 from (0:inf);
    parameter real knee_high = 50 from (0:inf);

    // delay network, tau = fixed + first / x + second / x^2
    parameter real pole_low_fixed = 4p;
    parameter real pole_low_first = 0;
    parameter real pole_low_second = 0;
    parameter real zero_low_fixed = 2p;
    parameter real zero_low_first = 0;
    parameter real zero_low_second = 0;
    parameter real pole_high_fixed = 4p;
    parameter real pole_high_first = 0;
    parameter real pole_high_second = 0;
    parameter real zero_high_fixed = 2p;
    parameter real zero_high_first = 0;
    parameter real zero_high_second = 0;
    parameter real delay_floor = 1.5 from (0:inf);

    // compression, output current limit at full x
    parameter real limit_low = 5m from (0:inf);
    parameter real limit_high = 5m from (0:inf);

    // port capacitances, the output's linear in x
    parameter real cin = 20f from [0:inf);
    parameter real cout_full = 80f from [0:inf);
    parameter real cout_slope = 0;

    real code, full, x, xd, high, polarity, half_full, x_a, x_b;
    real gain, knee, limit, tau_pole, tau_zero, i_max_a, i_max_b, scale_a, scale_b, i_out, cout, vin, vd;

    analog begin
        // code from the pins, by the designed binary weights
        code = 32 * (V(b5, gnd) > V(vcc, gnd) / 2) + 16 * (V(b4, gnd) > V(vcc, gnd) / 2)
             + 8 * (V(b3, gnd) > V(vcc, gnd) / 2) + 4 * (V(b2, gnd) > V(vcc, gnd) / 2)
             + 2 * (V(b1, gnd) > V(vcc, gnd) / 2) + (V(b0, gnd) > V(vcc, gnd) / 2);
        full = 63 + trickle;
        x = code + trickle;
        xd = max(x, delay_floor);
        high = V(range, gnd) > V(vcc, gnd) / 2;
        polarity = (steered && V(s, gnd) > V(vcc, gnd) / 2) ? -1 : 1;

        // halves of the pair, bit 5 on half a and the other bits on half b, each with half the trickle
        // With halves = 0 the whole pair runs as half a and half b carries nothing.
        if (halves) begin
            half_full = full / 2;
            x_a = 32 * (V(b5, gnd) > V(vcc, gnd) / 2) + trickle / 2;
            x_b = x - x_a;
        end else begin
            half_full = full;
            x_a = x;
            x_b = 0;
        end

        // range selects the calibrated law
        gain = high ? gain_high : gain_low;
        knee = high ? knee_high : knee_low;
        limit = high ? limit_high : limit_low;

        // time constants from the whole tap's x
        // Keep them on the tap's x where the pair is in halves, because both halves' collectors feed
        // one quad, whose emitters carry the sum of their currents and set the delay.
        tau_pole = high ? pole_high_fixed + pole_high_first / xd + pole_high_second / (xd * xd)
                        : pole_low_fixed + pole_low_first / xd + pole_low_second / (xd * xd);
        tau_zero = high ? zero_high_fixed + zero_high_first / xd + zero_high_second / (xd * xd)
                        : zero_low_fixed + zero_low_first / xd + zero_low_second / (xd * xd);

        // degenerated half pairs, g = gain x (half_full + knee) / (half_full (x + knee))
        // The tanh takes its scale as i_max / g written out, which stays finite for a half
        // without current, where i_max and g are both zero.
        i_max_a = limit * x_a / half_full;
        i_max_b = limit * x_b / half_full;
        scale_a = limit * (x_a + knee) / (gain * (half_full + knee));
        scale_b = limit * (x_b + knee) / (gain * (half_full + knee));

        // delay, (1 - s tau_zero) / (1 + s tau_pole)
        vin = V(gp, gn);
        I(delayed) <+ V(delayed) - vin + ddt(tau_pole * V(delayed) + tau_zero * vin);
        vd = V(delayed);

        // steered output current, the sum of both halves under tanh compression
        i_out = i_max_a * tanh(vd / scale_a) + i_max_b * tanh(vd / scale_b);
        I(dp, gnd) <+ -0.5 * polarity * i_out;
        I(dn, gnd) <+ 0.5 * polarity * i_out;

        // port capacitances
        cout = cout_full + cout_slope * (full - x) / full;
        I(gp, gnd) <+ ddt(cin * V(gp, gnd));
        I(gn, gnd) <+ ddt(cin * V(gn, gnd));
        I(dp, gnd) <+ ddt(cout * V(dp, gnd));
        I(dn, gnd) <+ ddt(cout * V(dn, gnd));
    end
endmodule
