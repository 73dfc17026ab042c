// ============================================================================
// sibrail.va  behavioural model of the SIBRAIL amplifier
// ============================================================================
// Continuous time only: OpenVAF compiles cross, timer, transition, idtmod and
// absdelay but ngspice then gives wrong results, so enable and wake-up are
// smooth functions and a first-order state.

`include "constants.vams"
`include "disciplines.vams"

`define softplus(x, s) ((s) * ln(1.0 + limexp((x) / (s))))
`define logistic(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module sibrail (INP, INN, OUT, EN, IBIAS, VDD, VSS);

inout INP, INN, OUT, EN, IBIAS, VDD, VSS;
electrical INP, INN, OUT, EN, IBIAS, VDD, VSS;
electrical o1, cz, fold, mirror, wake, ready;

// ---------------------------------------------------------------- input stage
parameter real tail_p    = 8.5e-6 from (0:inf);     // PMOS tail unboosted, It (A)
parameter real tail_n    = 8.5e-6 from (0:inf);     // NMOS tail unboosted, It (A)
parameter real gm_p      = 41e-6  from (0:inf);     // PMOS pair gm at tail_p (S)
parameter real gm_n      = 43e-6  from (0:inf);     // NMOS pair gm at tail_n (S)
parameter real law_p     = 0.5    from (0:1];       // gm ~ tail^law
parameter real law_n     = 0.5    from (0:1];
parameter real on_n      = 0.96;                    // NMOS pair at half gm, V above VSS
parameter real width_n   = 0.08   from (0:inf);
parameter real on_p      = 1.15;                    // PMOS pair at half gm, V below VDD
parameter real width_p   = 0.08   from (0:inf);
parameter real sense_n   = 0.90;                    // NMOS sense pair at half, V above VSS
parameter real sense_width_n = 0.14 from (0:inf);
parameter real sense_slope_n = 0.09;                // drift of its share, per V of common mode
parameter real sense_p   = 1.15;                    // PMOS sense pair at half, V below VDD
parameter real sense_width_p = 0.12 from (0:inf);
parameter real sense_slope_p = 0.11;
parameter real boost     = 3.0    from [0:inf);     // boost mirror ratio, as drawn

// ---------------------------------------------------------------- offset
// Systematic input offset, mid-range and its change as either pair fades
parameter real vos_mid   = 0.0;
parameter real vos_low   = 0.0;
parameter real vos_high  = 0.0;

// ---------------------------------------------------------------- fold
parameter real r1        = 40e6   from (0:inf);     // OUT1 to its rest level (Ohm)
parameter real c1        = 0.25e-12 from (0:inf);   // OUT1 to VSS (F)
// Poles and zero of the transconductance into OUT1, at VDD/2 and where
// either pair works alone
parameter real f_mirror  = 10e6   from (0:inf);     // bottom mirror pole (Hz)
parameter real f_fold    = 50e6   from (0:inf);     // fold node pole (Hz)
parameter real f_zero    = 300e6  from (0:inf);     // feedforward zero, right half plane (Hz)
parameter real f_mirror_low  = 11e6  from (0:inf);
parameter real f_fold_low    = 70e6  from (0:inf);
parameter real f_zero_low    = 300e6 from (0:inf);
parameter real f_mirror_high = 7.6e6 from (0:inf);
parameter real f_fold_high   = 33e6  from (0:inf);
parameter real f_zero_high   = 300e6 from (0:inf);

// ---------------------------------------------------------------- output stage
parameter real cc        = 2.0e-12 from (0:inf);
parameter real rz        = 6e3    from (0:inf);
parameter real i_sink    = 112e-6 from (0:inf);
parameter real gm_out    = 1.38e-3 from (0:inf);
parameter real vsg_out   = 1.30   from (0:inf);     // driver VSG at rest
parameter real g_out     = 2e-6   from [0:inf);     // output conductance at rest
parameter real sat_p     = 0.15   from (0:inf);     // driver saturation voltage at rest
parameter real sat_n     = 0.10   from (0:inf);     // sink saturation voltage
parameter real c2        = 0.1e-12 from [0:inf);    // OUT to VSS, load excluded

// ---------------------------------------------------------------- supply and bias
parameter real idd       = 261e-6 from (0:inf);     // enabled, unloaded
parameter real ipd       = 1e-9   from [0:inf);     // disabled
parameter real ibias     = 2e-6   from (0:inf);     // nominal IBIAS
parameter real v_ibias   = 1.05;                    // IBIAS pin at ibias
parameter real vt_ibias  = 0.95;                    // IBIAS pin at no current

// ---------------------------------------------------------------- enable
parameter real en_level  = 0.5    from (0:1);       // EN threshold over VDD
parameter real en_width  = 0.05   from (0:inf);     // V
parameter real tau_wake  = 0.35e-6 from (0:inf);    // bias settling (s)
parameter real tau_ready = 2.3e-6 from (0:inf);     // output release, reached at half (s)
parameter real tau_off   = 10e-9  from (0:inf);     // both states falling (s)

// Soft rails of OUT1 and the clamp that holds it at VDD while disabled
parameter real g_rail    = 1e-3;
parameter real g_clamp   = 1e-4;

// Internal nodes carry currents as voltages through this scale, and their
// equations are divided by typical rates to keep their residues near 1
localparam real scale = 1e5;
localparam real fast  = 6.3e7;      // rad/s, fold and mirror states
localparam real slow  = 1e6;        // 1/s, enable states

real vdd, vcm, vd, target, alone_p, alone_n, pole_m, pole_f, zero;
real on_nmos, on_pmos, sense_nmos, sense_pmos, state, bias, released;
real i_tp, i_tn, g_p, g_n, i_first;
real vsg, over, over_rest, i_drive, i_sinking, lambda;

analog begin
    vdd = V(VDD, VSS);
    vcm = 0.5 * (V(INP, VSS) + V(INN, VSS));

    // bias: every current follows IBIAS, whose pin is linear about its rest
    bias = `softplus(V(IBIAS, VSS) - vt_ibias, 0.02) / (v_ibias - vt_ibias);
    state = V(wake);

    // pair fades, and each tail boosted as the other sense pair fades
    on_nmos = `logistic(vcm - on_n, width_n);
    on_pmos = `logistic(vdd - vcm - on_p, width_p);
    sense_nmos = `logistic(vcm - sense_n, sense_width_n)
                 * (1.0 + sense_slope_n * (vcm - 0.5 * vdd));
    sense_pmos = `logistic(vdd - vcm - sense_p, sense_width_p)
                 * (1.0 + sense_slope_p * (0.5 * vdd - vcm));
    i_tp = tail_p * bias * state * on_pmos * (1.0 + boost * (1.0 - sense_nmos));
    i_tn = tail_n * bias * state * on_nmos * (1.0 + boost * (1.0 - sense_pmos));
    g_p = gm_p * pow(max(i_tp, 0.0) / tail_p + 1e-12, law_p);
    g_n = gm_n * pow(max(i_tn, 0.0) / tail_n + 1e-12, law_n);

    // first stage, each pair limited to its tail (slew)
    vd = V(INP, INN) - (vos_mid + vos_low * (1.0 - on_nmos) + vos_high * (1.0 - on_pmos));
    i_first = i_tp * tanh(g_p * vd / (i_tp + 1e-15)) + i_tn * tanh(g_n * vd / (i_tn + 1e-15));

    // fold pole, then half the signal through the bottom mirror
    alone_p = 1.0 - on_nmos;
    alone_n = 1.0 - on_pmos;
    pole_m = `M_TWO_PI * (f_mirror + (f_mirror_low - f_mirror) * alone_p + (f_mirror_high - f_mirror) * alone_n);
    pole_f = `M_TWO_PI * (f_fold + (f_fold_low - f_fold) * alone_p + (f_fold_high - f_fold) * alone_n);
    zero   = `M_TWO_PI * (f_zero + (f_zero_low - f_zero) * alone_p + (f_zero_high - f_zero) * alone_n);
    // Each state node has a fixed capacitance and a conductance that sets
    // its pole, because a ddt() with a varying factor becomes an extra
    // implicit equation whose ringing stalls the time step.
    I(fold)   <+ (ddt(V(fold)) + pole_f * (V(fold) - scale * i_first)) / fast;
    I(mirror) <+ (ddt(V(mirror)) + pole_m * (V(mirror) - V(fold))) / fast;

    // OUT1: a rise of INP pulls it down
    released = `logistic(V(ready) - 0.5, 0.02);
    I(o1, VSS) <+ 0.5 * (V(fold) + V(mirror)) / scale;
    // the zero's lead, from the slopes of the two poles' states, which
    // their node equations give without a second ddt
    I(o1, VSS) <+ -0.5 * (pole_f * (scale * i_first - V(fold)) + pole_m * (V(fold) - V(mirror)))
                  / (zero * scale);
    I(o1, VSS) <+ bias * state * (V(o1, VDD) + vsg_out) / r1;
    I(o1, VSS) <+ c1 * ddt(V(o1, VSS));
    I(o1, VDD) <+ g_clamp * (1.0 - released) * V(o1, VDD);
    I(o1, VDD) <+ g_rail * `softplus(V(o1, VDD), 0.05);
    I(VSS, o1) <+ g_rail * `softplus(V(VSS, o1), 0.05);

    // Miller compensation
    I(o1, cz)  <+ V(o1, cz) / rz;
    I(cz, OUT) <+ cc * ddt(V(cz, OUT));

    // class-A output: square-law driver, sink switched by the release state
    over_rest = 2.0 * i_sink / gm_out;
    vsg = V(VDD, o1);
    over = `softplus(vsg - vsg_out + over_rest, 0.02);
    lambda = g_out / (2.0 * i_sink);
    i_drive = i_sink * pow(over / over_rest, 2) * tanh(V(VDD, OUT) / (sat_p * (over + 1e-3) / over_rest))
              * (1.0 + lambda * (V(VDD, OUT) - 0.5 * vdd));
    i_sinking = i_sink * bias * released * tanh(V(OUT, VSS) / sat_n)
                * (1.0 + lambda * (V(OUT, VSS) - 0.5 * vdd));
    I(VDD, OUT) <+ i_drive;
    I(OUT, VSS) <+ i_sinking;
    I(OUT, VSS) <+ c2 * ddt(V(OUT, VSS));

    // supply: first stage and bias, the driver's current is above
    I(VDD, VSS) <+ (idd - i_sink) * bias * state + ipd;
    I(IBIAS, VSS) <+ ibias * (V(IBIAS, VSS) - vt_ibias) / (v_ibias - vt_ibias);

    // enable, bias state and output release: each follows EN with its own
    // time constant while EN is high and with tau_off once it is low. The
    // time constants hang on EN alone, never on the states, so that a state
    // near its target does not switch its own time constant.
    target = `logistic(V(EN, VSS) - en_level * vdd, en_width);
    I(wake)  <+ (ddt(V(wake)) + (V(wake) - target) / (tau_off + (tau_wake - tau_off) * target)) / slow;
    I(ready) <+ (ddt(V(ready)) + (V(ready) - target) / (tau_off + (tau_ready - tau_off) * target)) / slow;
end

endmodule
