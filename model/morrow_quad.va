// morrow_quad behavioural model: first-order current-mode all-pass with a trimmed pole, the lead
// capacitor across R, the R path's lag and the copies' peaking, power-down and a delayed first-order wake-up. Continuous time only
// (ddt and internal nodes).

`include "constants.vams"
`include "disciplines.vams"

module morrow_quad(VDD, VSS, IREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IIN, IOUT);
    inout VDD, VSS, IREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IIN, IOUT;
    electrical VDD, VSS, IREF, PD, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, IIN, IOUT;
    electrical node_a, lead, lag, peak, peak_rate, release_timer, wake;

    // Defaults are the typical corner's, from the model bench (signoff sim signoff/morrow_quad.toml
    // model --corner tt, core extracted); the bench derives its own at every corner.

    // gain of the section at 5 MHz, set apart from the shape terms below
    parameter real gain = 1.00076 from (0:inf);

    // peaking of the conveyors' and the output mirror's copies, a second-order section
    parameter real f_peak = 95.76e6 from (0:inf);
    parameter real q_peak = 2 from (0.5:inf);

    // lag of the R path against the direct path, a first-order all-pass
    parameter real t_lag = 0.7059e-9 from [0:inf);

    // pole 1/((R(code) + Rx2)(C + Cz12)), R at code 0 plus each bit's step, and node A's conductance
    parameter real r_code0 = 3733.38 from (0:inf);
    parameter real r_bit0 = 139.451 from [0:inf);
    parameter real r_bit1 = 264.502 from [0:inf);
    parameter real r_bit2 = 513.776 from [0:inf);
    parameter real r_bit3 = 1008.63 from [0:inf);
    parameter real r_bit4 = 1984.63 from [0:inf);
    parameter real rx = 93.6074 from [0:inf);
    parameter real c = 5.1011e-12 from (0:inf);
    parameter real cz = 0.04331e-12 from [0:inf);
    parameter real g_node = 1.5465e-6 from [0:inf);

    // lead capacitor from node A to X2, across R
    parameter real c_lead = 0.2646e-12 from [0:inf);

    // wake-up after PD falls: the output stage is released after t_release, then settles
    parameter real t_release = 940e-9 from [0:inf);
    parameter real t_wake = 27.23e-9 from (0:inf);

    // pins: input held at VCM, output resistance, reference and supply currents (the supply figures
    // are the typical ones of the supply and powerdown benches)
    localparam real vcm = 0.40;
    localparam real r_in = 100;
    localparam real r_out = 478e3;
    localparam real r_ref = 40e3;
    localparam real i_active = 741e-6;
    localparam real i_sleep = 0.15e-6;
    localparam real g_leak = 1e-12;

    // Internal nodes carry currents as voltages over r_state.
    localparam real r_state = 1e3;

    // logic levels: a 20 mV wide step at VDD/2, so that no input is an event
    localparam real v_soft = 20e-3;

    // The release timer charges towards 2 and crosses 1 at t_release; PD clears it in t_clear.
    localparam real t_clear = 10e-9;
    localparam real timer_soft = 5e-3;

    real half, pd_level, awake, reference_ok, released, r_total, c_total, i_ref, i_in, i_node_a, i_lagged, w_peak;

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
        r_total = rx + r_code0 + r_bit0 * level(V(TRIM0, VSS), half, v_soft)
                               + r_bit1 * level(V(TRIM1, VSS), half, v_soft)
                               + r_bit2 * level(V(TRIM2, VSS), half, v_soft)
                               + r_bit3 * level(V(TRIM3, VSS), half, v_soft)
                               + r_bit4 * level(V(TRIM4, VSS), half, v_soft);
        c_total = c + cz + c_lead;

        // reference: sunk while awake, opened in power-down
        I(IREF, VSS) <+ awake * V(IREF, VSS) / r_ref + g_leak * V(IREF, VSS);
        i_ref = awake * V(IREF, VSS) / r_ref;
        reference_ok = tanh(max(i_ref, 0) / 1e-6);

        // release timer
        if (t_release > 0) begin
            I(release_timer) <+ ddt(t_release / ln(2) * V(release_timer)) - awake * (2 - V(release_timer))
                                + pd_level * V(release_timer) * t_release / ln(2) / t_clear;
            released = level(V(release_timer), 1, timer_soft);
        end else begin
            I(release_timer) <+ V(release_timer);
            released = 1;
        end

        // wake-up: dt(wake) = (target - wake) / t_wake
        I(wake) <+ V(wake) - awake * reference_ok * released;
        I(wake) <+ ddt(t_wake * V(wake));

        // input: IIN held at VCM while awake and near VSS in power-down
        i_in = (V(IIN, VSS) - vcm * awake * reference_ok) / r_in;
        I(IIN, VSS) <+ i_in + g_leak * V(IIN, VSS);

        // node A: Iin into C, node A's conductance and the R branch to X2
        I(node_a) <+ (1 + g_node * r_total) * V(node_a) / r_state - i_in;
        I(node_a) <+ ddt(r_total * c_total * V(node_a)) / r_state;

        // R path with the lead capacitor beside it: (1 + s R c_lead) times the current through R
        I(lead) <+ V(lead) - V(node_a) - ddt(r_total * c_lead * V(node_a));
        i_node_a = V(lead) / r_state;

        // R path's lag: (1 - s t_lag/2)/(1 + s t_lag/2)
        I(lag) <+ V(lag) / r_state - i_node_a;
        I(lag) <+ ddt(t_lag / 2 * V(lag)) / r_state;
        i_lagged = 2 * V(lag) / r_state - i_node_a;

        // copies' peaking on 2 Ilp - Iin: 1/(1 + s/(w Q) + s^2/w^2)
        w_peak = 2 * `M_PI * f_peak;
        I(peak) <+ ddt(V(peak)) / w_peak - V(peak_rate);
        I(peak_rate) <+ ddt(V(peak_rate)) / w_peak + V(peak_rate) / q_peak + V(peak) - (2 * i_lagged - i_in) * r_state;

        // Iout = -gain (s - 1/tau) / (s + 1/tau) Iin with the terms above, into IOUT
        I(IOUT, VSS) <+ V(wake) * gain * V(peak) / r_state;
        I(IOUT, VSS) <+ (V(IOUT, VSS) - half) / r_out;

        // supply
        I(VDD, VSS) <+ i_sleep + V(wake) * (i_active - i_sleep);
    end
endmodule
