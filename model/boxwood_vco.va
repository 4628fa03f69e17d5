// Behavioural model of the boxwood-tune oscillator, with its parameters fitted per corner from block simulations.
`include "constants.vams"
`include "disciplines.vams"

module boxwood_vco(VCC, GND, IBIAS, EN, VF, TRIM2, TRIM1, TRIM0, OUTP, OUTN);
    inout VCC, GND, IBIAS, EN, VF, TRIM2, TRIM1, TRIM0, OUTP, OUTN;
    electrical VCC, GND, IBIAS, EN, VF, TRIM2, TRIM1, TRIM0, OUTP, OUTN;

    // The tank is one differential node (tank) against GND, with the series loss of the
    // inductor on the internal node (loss); envelope holds the filtered swing.
    electrical tank, loss, envelope;
    branch (tank, loss) inductor;

    // TANK
    parameter real l_tank = 3e-9 from (0:inf);        // both halves, differential
    parameter real r_tank = 4.72 from (0:inf);        // series loss of both halves
    parameter real c_fixed = 1.08e-12 from [0:inf);   // XCT, code-0 bank and buffer input
    parameter real g_fixed = 0 from (-inf:inf);       // code-0 bank and buffer input

    // TRIM BANK
    parameter real c_bit0 = 55e-15 from [0:inf);
    parameter real c_bit1 = 110e-15 from [0:inf);
    parameter real c_bit2 = 220e-15 from [0:inf);

    // TRANSLINEAR LAW, a against x = VF - 1.8 V
    parameter real a0 = 0;
    parameter real a1 = 1.25;
    parameter real a2 = 0;
    parameter real a3 = 0;

    // CORE (NIC AND VIC) AT THE SWING, against a
    parameter real cc0 = 0;
    parameter real cc1 = 250e-15;
    parameter real cc2 = 0;
    parameter real cc3 = 0;
    parameter real gc0 = -8.5e-3;
    parameter real gc1 = 2.0e-3;
    parameter real gc2 = 0;
    parameter real nic_vsat = 0.7 from (0:inf);       // tanh knee of the core's negative conductance
    parameter real f_fit = 2.5e9 from (0:inf);        // frequency of the core's fit

    // AMPLITUDE LOOP AT THE SWING, against x = VF - 1.8 V
    parameter real ca0 = 70e-15;                      // detector and feed-forward shunt
    parameter real ca1 = 0;
    parameter real ca2 = 0;
    parameter real ca3 = 0;
    parameter real ga0 = 2.9e-3;
    parameter real ga1 = 0;
    parameter real ga2 = 0;
    parameter real ga3 = 0;
    parameter real swing = 0.36 from (0:inf);         // set point, differential peak
    parameter real swing_width = 0.05 from (0:inf);
    parameter real g_loop_max = 12e-3 from (0:inf);
    parameter real c_loop_on = 20e-15 from [0:inf);   // loop shunt's channel once inverted
    parameter real g_loop_knee = 0.4e-3 from (0:inf);
    parameter real tau_envelope = 0.5e-9 from (0:inf);

    // OUTPUT, SUPPLY AND ENABLE
    parameter real buffer_gain = 0.5;
    parameter real out_cm = 2.9;                      // below VCC
    parameter real r_out = 50 from (0:inf);
    parameter real icc = 18e-3 from [0:inf);
    parameter real r_ibias = 20e3 from (0:inf);
    parameter real kick = 50e-15;                     // charge put on the tank as EN rises

    real vcc, on, bit0, bit1, bit2, x, a, c_core, g_core, c_agc, g_agc;
    real c_total, w0, v, amplitude, g_loop, c_loop;

    analog begin
        // CONTROL INPUTS
        vcc = V(VCC, GND);
        on = 0.5 * (1 + tanh((V(EN, GND) - 0.5 * vcc) / 0.1));
        bit0 = 0.5 * (1 + tanh((V(TRIM0, GND) - 0.5 * vcc) / 0.1));
        bit1 = 0.5 * (1 + tanh((V(TRIM1, GND) - 0.5 * vcc) / 0.1));
        bit2 = 0.5 * (1 + tanh((V(TRIM2, GND) - 0.5 * vcc) / 0.1));
        x = V(VF, GND) - 1.8;
        a = a0 + x * (a1 + x * (a2 + x * a3));

        // TANK LOADS
        c_core = cc0 + a * (cc1 + a * (cc2 + a * cc3));
        c_agc = ca0 + x * (ca1 + x * (ca2 + x * ca3));
        g_agc = ga0 + x * (ga1 + x * (ga2 + x * ga3));

        // AMPLITUDE LOOP
        // The loop shunt follows the filtered swing, so its conductance is flat over a cycle
        // and adds no harmonics; its channel capacitance comes with its conductance.
        g_loop = 0.5 * g_loop_max * (1 + tanh((V(envelope) - swing) / swing_width));
        c_loop = c_loop_on * g_loop / (g_loop + g_loop_knee);
        c_total = c_fixed + bit0 * c_bit0 + bit1 * c_bit1 + bit2 * c_bit2 + c_core + c_agc + c_loop;
        w0 = 1 / sqrt(l_tank * c_total);

        // The VIC's part of the core's conductance, the terms in a, goes as w^2 C1^2 (Chen and
        // Wu, Section II), so it is carried from the fit's frequency to the tank's own.
        g_core = gc0 + pow(w0 / (2 * `M_PI * f_fit), 2) * a * (gc1 + a * gc2);
        v = V(tank, GND);
        amplitude = sqrt(v * v + pow(ddt(v) / w0, 2) + 1e-12);
        I(envelope, GND) <+ V(envelope, GND) - amplitude + tau_envelope * ddt(V(envelope, GND));

        // TANK
        I(tank, GND) <+ c_total * ddt(v);
        V(inductor) <+ l_tank * ddt(I(inductor));
        I(loss, GND) <+ V(loss, GND) / r_tank;
        I(tank, GND) <+ (g_fixed + g_agc + g_loop) * v;
        I(tank, GND) <+ on * g_core * nic_vsat * tanh(v / nic_vsat);
        I(tank, GND) <+ kick * ddt(on);

        // OUTPUT, SUPPLY AND BIAS PIN
        I(OUTP, GND) <+ (V(OUTP, GND) - (vcc - out_cm + 0.5 * buffer_gain * v)) / r_out;
        I(OUTN, GND) <+ (V(OUTN, GND) - (vcc - out_cm - 0.5 * buffer_gain * v)) / r_out;
        I(VCC, GND) <+ on * icc;
        I(IBIAS, GND) <+ V(IBIAS, GND) / r_ibias;
        I(VF, GND) <+ 1e-12 * V(VF, GND);
        I(EN, GND) <+ 1e-12 * V(EN, GND);
        I(TRIM0, GND) <+ 1e-12 * V(TRIM0, GND);
        I(TRIM1, GND) <+ 1e-12 * V(TRIM1, GND);
        I(TRIM2, GND) <+ 1e-12 * V(TRIM2, GND);
    end
endmodule
