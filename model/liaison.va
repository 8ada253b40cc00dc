// Liaison envelope model: carrier amplitude at the antenna from DATA, PD and the supply, and DIV

`include "disciplines.vams"
`include "constants.vams"

module liaison_envelope(data, pd, vdd, amp, vss, trim3, trim2, trim1, trim0, cal_en, div);
    inout data, pd, vdd, amp, vss, trim3, trim2, trim1, trim0, cal_en, div;
    electrical data, pd, vdd, amp, vss, trim3, trim2, trim1, trim0, cal_en, div;
    electrical bias, key, tank, pair_x, pair_y;

    // supply and logic levels
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real vdd_on = 1.2 from (0:inf);
    parameter real logic_width = 0.05 from (0:inf);

    // tail, from the tail's block simulation
    parameter real i_on = 1.34e-3 from (0:inf);
    parameter real i_keep = 24e-6 from [0:inf);
    parameter real supply_slope = 0.0;
    parameter real tau_bias = 50e-9 from (0:inf);
    parameter real tau_on = 1e-9 from (0:inf);
    parameter real tau_off = 1e-9 from (0:inf);

    // M1, from its transfer curve and describing function
    parameter real gm_on = 20e-3 from (0:inf);
    parameter real gm_exponent = 0.5 from [0:1];
    parameter real shape = 2.0 from (0:inf);

    // core and tank, from the admittance at LX, in steady state and at the start
    parameter real gm_steady = 10e-3 from (0:inf);
    parameter real frequency = 405e6 from (0:inf);
    parameter real frequency_start = 405e6 from (0:inf);
    parameter real c1 = 5e-12 from (0:inf);
    parameter real c2 = 4e-12 from (0:inf);
    parameter real c_tank = 3.5e-12 from (0:inf);
    parameter real g_passive = 2e-3 from (0:inf);
    parameter real g_passive_start = 2e-3 from (0:inf);
    parameter real g_device = 0.0;
    parameter real g_device_start = 0.0;
    parameter real match_gain = 0.1 from (0:inf);

    // start-up seed: ringing left by the tail's on edge, and a floor
    parameter real a_kick = 10e-3 from [0:inf);
    parameter real a_floor = 1e-6 from (0:inf);

    // carrier at each trim code, from the admittance at each code and one transient
    parameter real carrier0 = 485000000 from (0:inf);
    parameter real carrier1 = 473000000 from (0:inf);
    parameter real carrier2 = 463000000 from (0:inf);
    parameter real carrier3 = 454000000 from (0:inf);
    parameter real carrier4 = 446000000 from (0:inf);
    parameter real carrier5 = 439000000 from (0:inf);
    parameter real carrier6 = 432000000 from (0:inf);
    parameter real carrier7 = 425000000 from (0:inf);
    parameter real carrier8 = 420000000 from (0:inf);
    parameter real carrier9 = 414000000 from (0:inf);
    parameter real carrier10 = 409000000 from (0:inf);
    parameter real carrier11 = 405000000 from (0:inf);
    parameter real carrier12 = 400000000 from (0:inf);
    parameter real carrier13 = 396000000 from (0:inf);
    parameter real carrier14 = 392000000 from (0:inf);
    parameter real carrier15 = 389000000 from (0:inf);

    // divided output: prescaler ratio, carrier level that runs it, radius and rest rates
    parameter real division = 8 from (0:inf);
    parameter real carrier_on = 0.1 from (0:inf);
    parameter real carrier_width = 0.02 from (0:inf);
    parameter real hold_rate = 0.05 from (0:inf);
    parameter real tau_rest = 10e-9 from (0:inf);
    parameter real edge_gain = 4 from (0:inf);
    parameter integer pair_doublings = 4 from [1:6];

    // time unit of the state equations, so that their residuals are of order one
    parameter real t_unit = 1e-9 from (0:inf);

    real supply, up, sleep, datum, wake, keyed, tau_key;
    real tail, gm, omega, c_series, amplitude, source, u, gm_large, g_negative, g_loss;
    real start, passive, device;
    real key_rate, seed;
    real step0_0, step0_1, step0_2, step0_3, step0_4, step0_5, step0_6, step0_7, step1_0, step1_1, step1_2, step1_3, step2_0, step2_1;
    real bit3, bit2, bit1, bit0, carrier;
    real omega_pair, rest, enable, radius, held, sine, cosine, doubled;
    integer turns;
    integer pass;

    analog begin
        // smooth levels of the supply and the pins
        supply = V(vdd, vss);
        up = 0.5 * (1 + tanh((supply - vdd_on) / logic_width));
        sleep = 0.5 * (1 + tanh((V(pd, vss) - 0.5 * supply) / logic_width));
        datum = 0.5 * (1 + tanh((V(data, vss) - 0.5 * supply) / logic_width));

        // bias wake-up: VG and the mirrors, first order from PD release
        wake = up * (1 - sleep);
        I(bias) <+ t_unit * (V(bias) - wake) / tau_bias;
        I(bias) <+ t_unit * ddt(V(bias));

        // tail key: driver gate KEY = DATA and not PD, with its own on and off times
        keyed = datum * (1 - sleep) * up;
        tau_key = tau_off + (tau_on - tau_off) * 0.5 * (1 + tanh((keyed - V(key)) / 0.01));
        key_rate = (keyed - V(key)) / tau_key;
        I(key) <+ t_unit * (V(key) - keyed) / tau_key;
        I(key) <+ t_unit * ddt(V(key));

        // tail current
        tail = (i_keep + (i_on - i_keep) * V(key)) * V(bias)
               * (1 + supply_slope * (supply - vdd_nominal));
        tail = max(tail, 1e-12);
        gm = gm_on * pow(tail / i_on, gm_exponent);

        // Colpitts core: source swing and large-signal Gm found together
        // Vs = A w C1 / |Gm + j w (C1 + C2)|, and Gm = I1(Vs) / Vs from the describing function.
        // The running frequency moves from its start value to its steady one as Gm falls.
        c_series = c1 + c2;
        amplitude = max(V(tank), 0.0);
        gm_large = gm;
        for (pass = 0; pass < 12; pass = pass + 1) begin
            start = min(max((gm_large - gm_steady) / (gm_on - gm_steady), 0.0), 1.0);
            omega = 2 * `M_PI * (frequency + start * (frequency_start - frequency));
            source = amplitude * omega * c1 / sqrt(gm_large * gm_large
                                                   + omega * omega * c_series * c_series);
            u = gm * source / (2 * tail);
            gm_large = gm / pow(1 + pow(u + 1e-12, shape), 1 / shape);
        end
        start = min(max((gm_large - gm_steady) / (gm_on - gm_steady), 0.0), 1.0);
        omega = 2 * `M_PI * (frequency + start * (frequency_start - frequency));
        passive = g_passive + start * (g_passive_start - g_passive);
        device = g_device + start * (g_device_start - g_device);

        // negative conductance at LX: -Re Y of Y = s^2 C1 C2 / (s (C1 + C2) + Gm)
        g_negative = omega * omega * c1 * c2 * gm_large
                     / (gm_large * gm_large + omega * omega * c_series * c_series);

        // tank loss: the passive tank and M1's own parts, which grow with its Gm
        g_loss = max(passive + device * gm_large / gm_on, 1e-6);

        // seed: the ringing of one whole tail on edge, spread over the edge
        seed = 2 * c_tank * a_kick * max(key_rate, 0.0) * V(bias);

        // tank envelope: 2 C dA/dt = (G_neg - G_loss) A + seed
        I(tank) <+ ddt(2 * c_tank * V(tank));
        I(tank) <+ (g_loss - g_negative) * V(tank);
        I(tank) <+ -seed - g_loss * a_floor;

        // antenna amplitude through the match
        I(amp, vss) <+ V(amp, vss) - match_gain * V(tank);

        // carrier of the trim code, interpolated between codes by each pin's level
        bit0 = 0.5 * (1 + tanh((V(trim0, vss) - 0.5 * supply) / logic_width));
        bit1 = 0.5 * (1 + tanh((V(trim1, vss) - 0.5 * supply) / logic_width));
        bit2 = 0.5 * (1 + tanh((V(trim2, vss) - 0.5 * supply) / logic_width));
        bit3 = 0.5 * (1 + tanh((V(trim3, vss) - 0.5 * supply) / logic_width));
        step0_0 = carrier0 + bit0 * (carrier1 - carrier0);
        step0_1 = carrier2 + bit0 * (carrier3 - carrier2);
        step0_2 = carrier4 + bit0 * (carrier5 - carrier4);
        step0_3 = carrier6 + bit0 * (carrier7 - carrier6);
        step0_4 = carrier8 + bit0 * (carrier9 - carrier8);
        step0_5 = carrier10 + bit0 * (carrier11 - carrier10);
        step0_6 = carrier12 + bit0 * (carrier13 - carrier12);
        step0_7 = carrier14 + bit0 * (carrier15 - carrier14);
        step1_0 = step0_0 + bit1 * (step0_1 - step0_0);
        step1_1 = step0_2 + bit1 * (step0_3 - step0_2);
        step1_2 = step0_4 + bit1 * (step0_5 - step0_4);
        step1_3 = step0_6 + bit1 * (step0_7 - step0_6);
        step2_0 = step1_0 + bit2 * (step1_1 - step1_0);
        step2_1 = step1_2 + bit2 * (step1_3 - step1_2);
        carrier = step2_0 + bit3 * (step2_1 - step2_0);

        // DIV from a quadrature pair, radius held at one
        // DIV is the sign of sin(turns theta) with turns = 2^pair_doublings, so the pair turns at
        // carrier / (8 turns). The warp of the trapezoidal rule, about (omega h)^2 / 12, falls as
        // turns^2, and with 16 turns it stays under 0.1 % at a 5 ns step. The pair rests where
        // DIV is lowest while CAL_EN is low or the carrier is off, so a start needs no seed.
        // Events would be wrong in OpenVAF, so benches bound the step instead.
        turns = 1;
        for (pass = 0; pass < pair_doublings; pass = pass + 1)
            turns = 2 * turns;
        omega_pair = 2 * `M_PI * carrier / (turns * division);
        rest = `M_PI / (2 * turns);
        enable = 0.5 * (1 + tanh((V(cal_en, vss) - 0.5 * supply) / logic_width))
                 * 0.5 * (1 + tanh((V(tank) - carrier_on) / carrier_width)) * up;
        radius = V(pair_x) * V(pair_x) + V(pair_y) * V(pair_y);
        held = hold_rate * omega_pair * (1 - radius);
        I(pair_x) <+ t_unit * ddt(V(pair_x));
        I(pair_x) <+ t_unit * enable * (omega_pair * V(pair_y) - held * V(pair_x));
        I(pair_x) <+ t_unit * (1 - enable) * (V(pair_x) - cos(rest)) / tau_rest;
        I(pair_y) <+ t_unit * ddt(V(pair_y));
        I(pair_y) <+ -t_unit * enable * (omega_pair * V(pair_x) + held * V(pair_y));
        I(pair_y) <+ t_unit * (1 - enable) * (V(pair_y) + sin(rest)) / tau_rest;

        // rail-to-rail DIV from sin(turns theta), by doubling the angle on the unit circle
        sine = V(pair_y) / sqrt(radius + 1e-12);
        cosine = V(pair_x) / sqrt(radius + 1e-12);
        for (pass = 0; pass < pair_doublings; pass = pass + 1) begin
            doubled = cosine * cosine - sine * sine;
            sine = 2 * sine * cosine;
            cosine = doubled;
        end
        I(div, vss) <+ V(div, vss) - supply * 0.5 * (1 + tanh(edge_gain * sine));
    end
endmodule
