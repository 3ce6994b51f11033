// morrow_quad behavioural model: first-order current-mode all-pass with a trimmed pole,
// power-down and a first-order wake-up. Continuous time only (ddt and internal nodes).

`include "constants.vams"
`include "disciplines.vams"

module morrow_quad(VDD, VSS, IREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IIN, IOUT);
    inout VDD, VSS, IREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IIN, IOUT;
    electrical VDD, VSS, IREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IIN, IOUT;
    electrical lowpass, wake;

    // Defaults are the typical corner's, from the model bench (signoff sim signoff/morrow_quad.toml
    // model --corner tt, core extracted); the bench derives its own at every corner.

    // copy gain of the conveyors and the output mirror
    parameter real gain = 1.00905 from (0:inf);

    // pole 1/((R(code) + Rx2)(C + Cz12)), R at code 0 plus each bit's step; R is the resistance
    // that puts the pole where node A's is at 5 MHz (morrow_quad/model.py, pole_resistance)
    parameter real r_code0 = 4443.76 from (0:inf);
    parameter real r_bit0 = 141.99 from [0:inf);
    parameter real r_bit1 = 269.729 from [0:inf);
    parameter real r_bit2 = 524.559 from [0:inf);
    parameter real r_bit3 = 1031.25 from [0:inf);
    parameter real r_bit4 = 2033.7 from [0:inf);
    parameter real rx = 96.9074 from [0:inf);
    parameter real c = 5.088e-12 from (0:inf);
    parameter real cz = 0.04357e-12 from [0:inf);

    // wake-up time constant after PD falls
    parameter real t_wake = 261e-9 from (0:inf);

    // pins: input held at VCM, output resistance, reference and supply currents (the supply figures
    // are the typical ones of the supply and powerdown benches)
    localparam real vcm = 0.40;
    localparam real r_in = 100;
    localparam real r_out = 340e3;
    localparam real r_ref = 40e3;
    localparam real i_active = 712e-6;
    localparam real i_sleep = 0.08e-6;
    localparam real g_leak = 1e-12;

    // logic levels: a 20 mV wide step at VDD/2, so that no input is an event
    localparam real v_soft = 20e-3;

    real half, pd_level, awake, reference_ok, r_code, tau, i_in, i_ref;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 1 / (1 + exp(-(v - threshold) / width));
    endfunction

    analog begin
        half = V(VDD, VSS) / 2;
        pd_level = level(V(PD, VSS), half, v_soft);
        awake = 1 - pd_level;

        // trim code
        r_code = r_code0 + r_bit0 * level(V(TRIM0, VSS), half, v_soft)
                         + r_bit1 * level(V(TRIM1, VSS), half, v_soft)
                         + r_bit2 * level(V(TRIM2, VSS), half, v_soft)
                         + r_bit3 * level(V(TRIM3, VSS), half, v_soft)
                         + r_bit4 * level(V(TRIM4, VSS), half, v_soft);
        tau = (r_code + rx) * (c + cz);

        // reference: sunk while awake, opened in power-down
        I(IREF, VSS) <+ awake * V(IREF, VSS) / r_ref + g_leak * V(IREF, VSS);
        i_ref = awake * V(IREF, VSS) / r_ref;
        reference_ok = tanh(max(i_ref, 0) / 1e-6);

        // wake-up: dt(wake) = (target - wake) / t_wake
        I(wake) <+ V(wake) - awake * reference_ok;
        I(wake) <+ ddt(t_wake * V(wake));

        // input: X1 held at VCM while the bias is up
        i_in = V(wake) * (V(IIN, VSS) - vcm) / r_in;
        I(IIN, VSS) <+ i_in + g_leak * V(IIN, VSS);

        // low-pass branch through R: Ilp = Iin / (1 + s tau), carried as a voltage over 1 kOhm
        I(lowpass) <+ V(lowpass) / 1e3 - i_in;
        I(lowpass) <+ tau * ddt(V(lowpass)) / 1e3;

        // Iout = gain (2 Ilp - Iin) = -gain (s - 1/tau) / (s + 1/tau) Iin, into IOUT
        I(IOUT, VSS) <+ V(wake) * gain * (2 * V(lowpass) / 1e3 - i_in);
        I(IOUT, VSS) <+ (V(IOUT, VSS) - half) / r_out;

        // supply
        I(VDD, VSS) <+ i_sleep + V(wake) * (i_active - i_sleep);
    end
endmodule
