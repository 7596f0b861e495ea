// ISHEL behavioural model
`include "disciplines.vams"
`include "constants.vams"

module ishel_model(env, vout, vth, state, data);
    inout env, vout, vth, state, data;
    electrical env, vout, vth, state, data;
    electrical highpass, lowpass, pole;

    // preamplifier
    parameter real gain = -31.6;
    parameter real f_low = 0.03 from (0:inf);
    parameter real f_high = 4e3 from (0:inf);
    parameter real swing_high = 0.3 from (0:inf);
    parameter real swing_low = 0.3 from (0:inf);
    parameter real rest = 0.9;

    // threshold
    parameter real tau_th = 6e-3 from (0:inf);

    // comparator
    parameter real trip_rise = 10e-3;
    parameter real trip_fall = -1e-3;
    parameter real tau_rise = 1e-6 from (0:inf);
    parameter real tau_fall = 1e-6 from (0:inf);
    parameter real v_pair = 70e-3 from (0:inf);
    parameter real knee = 2e-3 from (0:inf);
    parameter real tau_cmp = 10e-6 from (0:inf);
    parameter real sharp = 0.05 from (0:inf);
    parameter real vdd = 1.8 from (0:inf);

    real tau_low, tau_high, swing, centre, half, difference, decision, overdrive, speed;

    analog begin
        // Each internal node is a state whose current law is its differential equation.
        tau_low = 1 / (`M_TWO_PI * f_low);
        tau_high = 1 / (`M_TWO_PI * f_high);

        // high-pass at f_low
        I(highpass) <+ V(highpass) - tau_low * ddt(V(env) - V(highpass));

        // midband gain and upper corner
        I(lowpass) <+ V(lowpass) - gain * V(highpass) + tau_high * ddt(V(lowpass));

        // output swing, each side its own
        swing = V(lowpass) > 0 ? swing_high : swing_low;
        V(vout) <+ rest + swing * tanh(V(lowpass) / swing);

        // running mean of VOUT
        I(vth) <+ V(vth) - V(vout) + tau_th * ddt(V(vth));

        // first stage, integrating between rails at -1 and +1
        // The state runs from -1 (DATA low, trips at trip_rise) to +1 (DATA high, trips at trip_fall). The pair's
        // tanh-limited current integrates the overdrive past the pending trip point, so a small overdrive takes
        // about tau v_pair / overdrive to bring the state to zero. The pending trip point then moves to the other
        // one, which finishes the edge.
        centre = (trip_rise + trip_fall) / 2;
        half = (trip_rise - trip_fall) / 2;
        difference = V(vth) - V(vout);
        decision = tanh(V(state) / knee);
        overdrive = difference - centre + half * decision;
        speed = overdrive > 0 ? 1 : tau_rise / tau_fall;
        I(state) <+ tau_rise * ddt(V(state)) - speed * tanh(overdrive / v_pair)
            + limexp((V(state) - 1) / knee) - limexp((-1 - V(state)) / knee);

        // second stage pole
        I(pole) <+ V(pole) - decision + tau_cmp * ddt(V(pole));

        // output stage, DATA to the rails
        // DATA crosses VDD/2 where the pole crosses zero, so sharp shapes the edge and leaves the delay alone.
        V(data) <+ vdd * (1 + tanh(V(pole) / sharp)) / 2;
    end
endmodule
