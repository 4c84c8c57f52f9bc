// dervish-rx behavioural model, fitted at one corner by python3 -m dervish.model

`include "disciplines.vams"
`include "constants.vams"

module lna_model(rf_in, rf_out, vdd, vss, vss_rf, iref, hi, en);
    inout rf_in, rf_out, vdd, vss, vss_rf, iref, hi, en;
    electrical rf_in, rf_out, vdd, vss, vss_rf, iref, hi, en;

    // State variables. Currents are carried as node voltages, 1 V for 1 A.
    electrical i_lm, i_in, v_cin;
    electrical t1, i_t1, t2, i_t2, t3, i_t3;
    electrical i_out, v_cout;

    // shunt coil Lm, the in-band coil of circuits/lna.sp (Q 10 at 3.9 GHz)
    parameter real lm = 6.5e-9 from (0:inf);
    parameter real rs_lm = 7.96 from [0:inf);
    parameter real rp_lm = 3185.0 from (0:inf);

    // series branch behind Lm, fitted to the transistors' Z11 less Lm
    parameter real r_in = 32.0 from (0:inf);
    parameter real l_in = 0.86e-9 from [0:inf);
    parameter real c_in = 1.15e-12 from (0:inf);

    // voltage gain from the series branch's R to the cubic, per range
    parameter real gain_hi = 95.0;
    parameter real gain_lo = 23.0;

    // gain with EN low, from the transistors' S21 at 4 GHz in power-down
    parameter real gain_off = 6.0e-9;

    // saturation of the cubic, per range, from each range's 1 dB point
    parameter real vsat_hi = 1.0 from (0:inf);
    parameter real vsat_lo = 1.0 from (0:inf);

    // three resonators, unity gain at resonance, fitted to |S21|
    parameter real f1 = 1.5e9 from (0:inf);
    parameter real q1 = 1.5 from (0:inf);
    parameter real f2 = 4.0e9 from (0:inf);
    parameter real q2 = 0.8 from (0:inf);
    parameter real f3 = 5.4e9 from (0:inf);
    parameter real q3 = 1.1 from (0:inf);

    // output, fitted to the transistors' Z22
    parameter real r_out = 18.0 from (0:inf);
    parameter real l_out = 0.0 from [0:inf);
    parameter real c_out = 5.4e-12 from (0:inf);

    // input-referred noise current at RF_IN, per range, from NF at 4 GHz
    parameter real in2_hi = 0.0 from [0:inf);
    parameter real in2_lo = 0.0 from [0:inf);

    // supply and reference pins, from the operating point
    parameter real idd_hi = 16.5e-3 from [0:inf);
    parameter real idd_lo = 16.5e-3 from [0:inf);
    parameter real r_iref = 7.0e3 from (0:inf);

    // supply current with EN low, from a transient
    parameter real idd_off = 0.5e-6;

    // resonator impedance level; it scales the internal nodes only
    parameter real r_tank = 1.0e3 from (0:inf);

    real select, enable, gain, vsat, in2, u, x;
    real w1, w2, w3;

    analog begin
        // range from HI and power-down from EN, each against half the supply
        select = 0.5 * (1 + tanh((V(hi, vss) - 0.5 * V(vdd, vss)) / 0.05));
        enable = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / 0.05));
        gain = enable * (select * gain_hi + (1 - select) * gain_lo) + (1 - enable) * gain_off;
        vsat = select * vsat_hi + (1 - select) * vsat_lo;
        in2 = select * in2_hi + (1 - select) * in2_lo;

        // input match
        I(rf_in, vss_rf) <+ V(rf_in, vss_rf) / rp_lm + V(i_lm);
        I(i_lm) <+ rs_lm * V(i_lm) + lm * ddt(V(i_lm)) - V(rf_in, vss_rf);
        I(rf_in, vss_rf) <+ V(i_in);
        I(i_in) <+ r_in * V(i_in) + l_in * ddt(V(i_in)) + V(v_cin) - V(rf_in, vss_rf);
        I(v_cin) <+ c_in * ddt(V(v_cin)) - V(i_in);
        I(rf_in, vss_rf) <+ white_noise(in2, "input");

        // range gain, then the cubic, which holds its peak beyond vsat
        u = gain * r_in * V(i_in);
        if (u > vsat)
            x = 2.0 * vsat / 3.0;
        else if (u < -vsat)
            x = -2.0 * vsat / 3.0;
        else
            x = u - u * u * u / (3.0 * vsat * vsat);

        // parallel RLC resonators, each driven by a current of input/r_tank
        w1 = `M_TWO_PI * f1;
        w2 = `M_TWO_PI * f2;
        w3 = `M_TWO_PI * f3;
        I(t1) <+ (V(t1) - x) / r_tank + q1 / (w1 * r_tank) * ddt(V(t1)) + V(i_t1);
        I(i_t1) <+ r_tank / (q1 * w1) * ddt(V(i_t1)) - V(t1);
        I(t2) <+ (V(t2) - V(t1)) / r_tank + q2 / (w2 * r_tank) * ddt(V(t2)) + V(i_t2);
        I(i_t2) <+ r_tank / (q2 * w2) * ddt(V(i_t2)) - V(t2);
        I(t3) <+ (V(t3) - V(t2)) / r_tank + q3 / (w3 * r_tank) * ddt(V(t3)) + V(i_t3);
        I(i_t3) <+ r_tank / (q3 * w3) * ddt(V(i_t3)) - V(t3);

        // output source behind series R, L and C
        I(i_out) <+ r_out * V(i_out) + l_out * ddt(V(i_out)) + V(v_cout) + V(rf_out, vss) - V(t3);
        I(v_cout) <+ c_out * ddt(V(v_cout)) - V(i_out);
        I(rf_out, vss) <+ -V(i_out);

        // supply and reference
        I(vdd, vss) <+ enable * (select * idd_hi + (1 - select) * idd_lo) + (1 - enable) * idd_off;
        I(iref, vss) <+ V(iref, vss) / r_iref;
    end
endmodule
