// weatherproof-ldo behavioural model

`include "disciplines.vams"
`include "constants.vams"

// smooth max(x, 0) with a knee of width s
`define softplus(x, s) ((x) / (s) > 40.0 ? (x) : (s) * ln(1.0 + exp((x) / (s))))

// current that rises at gain g and saturates at bound b
`define bounded(x, g, b) ((b) * tanh((g) * (x) / (b)))

module ldo(vin, vout, vsense, vref, gnd);
    inout vin, vout, vsense, vref, gnd;
    electrical vin, vout, vsense, vref, gnd;

    // buffer input and pass gate
    electrical in, pg;

    // pull-up gate memory, following the buffer input through the coupling
    electrical coupling_memory;

    // detector memories, following sense with the high-pass time constant
    electrical under_memory, over_memory;

    // path currents after the first and second halves of their lags, and
    // the adaptive bias after its lag, 1 V for 1 A
    electrical feed_half, sink_half, down_half, up_half;
    electrical feed_q1, feed_q2, sink_q1, sink_q2, down_q1, down_q2, up_q1, up_q2;
    electrical feed, sink, down, up, adapt;

    // adaptive share after the amplifier's slow mirror
    electrical adapt_slow;

    // window enables after the slow comparators, 1 V when enabled
    electrical over_enable, under_enable;

    // divider
    parameter real divider_ratio = 0.6667 from (0:1);
    parameter real divider_r = 300e3 from (0:inf);

    // pass device: square law with a smoothed knee, triode below Vov
    parameter real pass_beta = 0.3 from (0:inf);
    parameter real pass_vt = 0.9;
    parameter real pass_knee = 0.05 from (0:inf);
    parameter real pass_lambda = 0.05 from [0:inf);
    parameter real pass_cgs = 8e-12 from [0:inf);
    parameter real pass_cgd = 1e-12 from [0:inf);

    // amplifier: transconductance with its output clamped at its branch currents
    parameter real ea_offset = 0.0;
    parameter real ea_rest_light = 0.0;
    parameter real ea_rest_heavy = 0.0;
    parameter real ea_gm_light = 15e-6 from (0:inf);
    parameter real ea_gm_heavy = 60e-6 from (0:inf);
    parameter real ea_source_light = 3e-6 from (0:inf);
    parameter real ea_source_heavy = 10e-6 from (0:inf);
    parameter real ea_sink_light = 3e-6 from (0:inf);
    parameter real ea_sink_heavy = 10e-6 from (0:inf);

    // buffer input diode, its bias and the node's capacitance
    parameter real in_bias = 1e-6 from [0:inf);
    parameter real in_k = 20e-6 from (0:inf);
    parameter real in_vt = 0.8;
    parameter real in_c = 0.5e-12 from (0:inf);

    // buffer output: pull-down K times the input diode, pull-up at its quiescent current
    parameter real buffer_k = 2.0 from (0:inf);
    parameter real pullup_light = 2.4e-6 from [0:inf);
    parameter real pullup_heavy = 2.4e-6 from [0:inf);
    parameter real pulldown_max = 40e-6 from (0:inf);
    parameter real pullup_ratio = 5.0 from (1:inf);
    parameter real coupling_overdrive = 0.3 from (0:inf);
    parameter real coupling_tau = 1e-6 from (0:inf);
    parameter real pg_g = 0.3e-6 from [0:inf);
    parameter real pg_rest = 2.3;
    parameter real rail_knee = 0.1 from (0:inf);
    parameter real pg_c = 1e-12 from [0:inf);
    parameter real miller_c = 10e-12 from [0:inf);

    // adaptive bias between the light and heavy pass currents of the fit
    parameter real adapt_light = 1e-3 from (0:inf);
    parameter real adapt_heavy = 30e-3 from (0:inf);
    parameter real adapt_lag = 10e-9 from (0:inf);
    parameter real kick_amplitude = 0.0;
    parameter real kick_tau = 1e-6 from (0:inf);

    // detectors and the four transient paths: trip, gain, bound and lag
    parameter real under_tau = 2.5e-6 from (0:inf);
    parameter real over_tau = 2.5e-6 from (0:inf);
    parameter real path_knee = 2e-3 from (0:inf);
    parameter real window_over = 0.98 from (0:inf);
    parameter real window_under = 1.02 from (0:inf);
    parameter real window_width = 2.4e-3 from (0:inf);
    parameter real window_lag = 0.8e-6 from (0:inf);
    parameter real feed_trip = 0.05;
    parameter real feed_gain = 0.03 from (0:inf);
    parameter real feed_bound = 1.2e-3 from (0:inf);
    parameter real feed_lag = 5e-9 from (0:inf);
    parameter real down_trip = 0.07;
    parameter real down_gain = 5e-3 from (0:inf);
    parameter real down_bound = 150e-6 from (0:inf);
    parameter real down_lag = 5e-9 from (0:inf);
    parameter real sink_trip = 0.1;
    parameter real sink_gain = 0.03 from (0:inf);
    parameter real sink_bound = 1.8e-3 from (0:inf);
    parameter real sink_lag = 5e-9 from (0:inf);
    parameter real up_trip = 0.12;
    parameter real up_gain = 5e-3 from (0:inf);
    parameter real up_bound = 150e-6 from (0:inf);
    parameter real up_lag = 5e-9 from (0:inf);

    real fb, error, share, gm, source_max, sink_max, ea_out;
    real vsg, vsd, overdrive, ipass, diode, pull_down, pull_up;
    real to_ground, to_supply, coupled, kick;
    real fall, rise, feed_target, down_target, sink_target, up_target;

    analog begin
        // divider
        fb = divider_ratio * V(vsense, gnd);
        I(vsense, gnd) <+ V(vsense, gnd) / divider_r;

        // pass device
        vsg = V(vin, pg);
        vsd = V(vin, vout);
        overdrive = `softplus(vsg - pass_vt, pass_knee);
        if (vsd >= overdrive)
            ipass = 0.5 * pass_beta * overdrive * overdrive * (1.0 + pass_lambda * `softplus(vsd, 0.01));
        else
            ipass = pass_beta * (overdrive - 0.5 * vsd) * vsd * (1.0 + pass_lambda * `softplus(vsd, 0.01));
        I(vin, vout) <+ ipass;
        I(vin, pg) <+ ddt(pass_cgs * V(vin, pg));
        I(pg, vout) <+ ddt(pass_cgd * V(pg, vout));

        // adaptive bias, 0 at the light and 1 at the heavy fit point
        I(adapt, gnd) <+ V(adapt, gnd) - ipass;
        I(adapt, gnd) <+ ddt(adapt_lag * V(adapt, gnd));
        share = (V(adapt, gnd) - adapt_light) / (adapt_heavy - adapt_light);
        share = min(max(share, -0.1), 1.5);

        // amplifier into the buffer input, clamped at its branch currents
        gm = ea_gm_light + share * (ea_gm_heavy - ea_gm_light);
        source_max = ea_source_light + share * (ea_source_heavy - ea_source_light);
        sink_max = ea_sink_light + share * (ea_sink_heavy - ea_sink_light);
        error = V(vref, gnd) + ea_offset - fb;
        // the sink fades as the buffer input reaches ground
        if (error >= 0.0)
            ea_out = `bounded(error, gm, source_max);
        else
            ea_out = `bounded(error, gm, sink_max) * tanh(`softplus(V(in, gnd), 0.01) / rail_knee);
        // a rising share lifts the fast side of the output mirror before the slow side follows
        I(adapt_slow, gnd) <+ V(adapt_slow, gnd) - share;
        I(adapt_slow, gnd) <+ ddt(kick_tau * V(adapt_slow, gnd));
        kick = kick_amplitude * (share - V(adapt_slow, gnd));
        I(gnd, in) <+ ea_rest_light + share * (ea_rest_heavy - ea_rest_light) + ea_out + kick + in_bias;

        // buffer input diode
        diode = in_k * pow(`softplus(V(in, gnd) - in_vt, 0.05), 2);
        I(in, gnd) <+ diode;
        I(in, gnd) <+ ddt(in_c * V(in, gnd));

        // buffer output into the pass gate, with Cm to the output
        // each side fades as pg reaches its rail
        to_ground = tanh(`softplus(V(pg, gnd), 0.01) / rail_knee);
        to_supply = tanh(`softplus(V(vin, pg), 0.01) / rail_knee);
        pull_down = `bounded(buffer_k * diode, 1.0, pulldown_max);
        // class AB: the input swing, coupled onto the pull-up gate, scales the pull-up square-law
        I(coupling_memory, gnd) <+ V(coupling_memory, in);
        I(coupling_memory, gnd) <+ ddt(coupling_tau * V(coupling_memory, gnd));
        coupled = `softplus(1.0 - V(in, coupling_memory) / coupling_overdrive, 0.02);
        pull_up = (pullup_light + share * (pullup_heavy - pullup_light)) * `bounded(coupled * coupled, 1.0, pullup_ratio);
        I(pg, gnd) <+ pull_down * to_ground;
        I(vin, pg) <+ pull_up * to_supply;
        I(pg, gnd) <+ pg_g * (V(pg, gnd) - pg_rest);
        I(pg, gnd) <+ ddt(pg_c * V(pg, gnd));
        I(pg, vout) <+ ddt(miller_c * V(pg, vout));

        // detector memories follow sense with the high-pass time constant
        I(under_memory, gnd) <+ V(under_memory, vsense);
        I(under_memory, gnd) <+ ddt(under_tau * V(under_memory, gnd));
        I(over_memory, gnd) <+ V(over_memory, vsense);
        I(over_memory, gnd) <+ ddt(over_tau * V(over_memory, gnd));
        fall = V(under_memory, vsense);
        rise = V(vsense, over_memory);

        // window: overshoot side above window_over, undershoot side below window_under
        I(over_enable, gnd) <+ V(over_enable, gnd) - 0.5 * (1.0 + tanh((fb - window_over * V(vref, gnd)) / window_width));
        I(over_enable, gnd) <+ ddt(window_lag * V(over_enable, gnd));
        I(under_enable, gnd) <+ V(under_enable, gnd) - 0.5 * (1.0 + tanh((window_under * V(vref, gnd) - fb) / window_width));
        I(under_enable, gnd) <+ ddt(window_lag * V(under_enable, gnd));

        // transient paths, each bounded and lagged
        feed_target = V(under_enable, gnd) * `bounded(`softplus(fall - feed_trip, path_knee), feed_gain, feed_bound);
        down_target = V(under_enable, gnd) * `bounded(`softplus(fall - down_trip, path_knee), down_gain, down_bound);
        sink_target = V(over_enable, gnd) * `bounded(`softplus(rise - sink_trip, path_knee), sink_gain, sink_bound);
        up_target = V(over_enable, gnd) * `bounded(`softplus(rise - up_trip, path_knee), up_gain, up_bound);
        // four equal poles stand for each path's delay
        I(feed_q1, gnd) <+ V(feed_q1, gnd) - feed_target;
        I(feed_q1, gnd) <+ ddt(0.25 * feed_lag * V(feed_q1, gnd));
        I(feed_q2, gnd) <+ V(feed_q2, feed_q1);
        I(feed_q2, gnd) <+ ddt(0.25 * feed_lag * V(feed_q2, gnd));
        I(feed_half, gnd) <+ V(feed_half, feed_q2);
        I(feed_half, gnd) <+ ddt(0.25 * feed_lag * V(feed_half, gnd));
        I(feed, gnd) <+ V(feed, feed_half);
        I(feed, gnd) <+ ddt(0.25 * feed_lag * V(feed, gnd));
        I(down_q1, gnd) <+ V(down_q1, gnd) - down_target;
        I(down_q1, gnd) <+ ddt(0.25 * down_lag * V(down_q1, gnd));
        I(down_q2, gnd) <+ V(down_q2, down_q1);
        I(down_q2, gnd) <+ ddt(0.25 * down_lag * V(down_q2, gnd));
        I(down_half, gnd) <+ V(down_half, down_q2);
        I(down_half, gnd) <+ ddt(0.25 * down_lag * V(down_half, gnd));
        I(down, gnd) <+ V(down, down_half);
        I(down, gnd) <+ ddt(0.25 * down_lag * V(down, gnd));
        I(sink_q1, gnd) <+ V(sink_q1, gnd) - sink_target;
        I(sink_q1, gnd) <+ ddt(0.25 * sink_lag * V(sink_q1, gnd));
        I(sink_q2, gnd) <+ V(sink_q2, sink_q1);
        I(sink_q2, gnd) <+ ddt(0.25 * sink_lag * V(sink_q2, gnd));
        I(sink_half, gnd) <+ V(sink_half, sink_q2);
        I(sink_half, gnd) <+ ddt(0.25 * sink_lag * V(sink_half, gnd));
        I(sink, gnd) <+ V(sink, sink_half);
        I(sink, gnd) <+ ddt(0.25 * sink_lag * V(sink, gnd));
        I(up_q1, gnd) <+ V(up_q1, gnd) - up_target;
        I(up_q1, gnd) <+ ddt(0.25 * up_lag * V(up_q1, gnd));
        I(up_q2, gnd) <+ V(up_q2, up_q1);
        I(up_q2, gnd) <+ ddt(0.25 * up_lag * V(up_q2, gnd));
        I(up_half, gnd) <+ V(up_half, up_q2);
        I(up_half, gnd) <+ ddt(0.25 * up_lag * V(up_half, gnd));
        I(up, gnd) <+ V(up, up_half);
        I(up, gnd) <+ ddt(0.25 * up_lag * V(up, gnd));
        I(vin, vout) <+ V(feed, gnd);
        I(pg, gnd) <+ V(down, gnd) * to_ground;
        I(vout, gnd) <+ V(sink, gnd);
        I(vin, pg) <+ V(up, gnd) * to_supply;
    end
endmodule
