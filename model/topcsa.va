// Behavioural topcsa channel: charge amplifier, PZ stage, biquad and output stage, with trim codes and noise.

`include "disciplines.vams"
`include "constants.vams"

module topcsa_model(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;
    electrical vo, state, pz_out, v1, pair1, pair2, v2, shaped, out_linear, series, flat, pair_noise, buffer_noise;

    // TRIM CODES
    (* units="" *) parameter integer ptrim = 3 from [0:7];
    (* units="" *) parameter integer gtrim = 3 from [0:7];
    (* units="" *) parameter real peak_base = 0.64 from (0:inf);
    (* units="" *) parameter real peak_step = 0.12 from (0:inf);
    (* units="Ohm" *) parameter real ra = 11.53e3 from (0:inf);
    (* units="Ohm" *) parameter real rb = 17.83e3 from (0:inf);
    (* units="Ohm" *) parameter real rg_step = 287 from [0:inf);

    // CHARGE AMPLIFIER
    (* units="V" *) parameter real vin_rest = 0.6;
    (* units="F" *) parameter real cin = 1e-12 from [0:inf);
    (* units="F" *) parameter real cf = 0.5e-12 from (0:inf);
    (* units="Ohm" *) parameter real rf = 40e6 from (0:inf);       // Mf at the bench's leakage
    (* units="Hz" *) parameter real gbw = 100e6 from (0:inf);
    (* units="" *) parameter real a0 = 2000 from (0:inf);
    (* units="" *) parameter real n_cap = 40;                       // Cpz over Cf, with the follower's gain
    (* units="" *) parameter real n_res = 40;                       // copies over Mf

    // PZ STAGE, AT PEAKING CODE 3
    (* units="Ohm" *) parameter real r1 = 103.3e3 from (0:inf);
    (* units="F" *) parameter real c1 = 6.65e-12 from (0:inf);
    (* units="s" *) parameter real tau_pz_excess = 0 from [0:inf);   // OTA1's bandwidth

    // BIQUAD, AT CODES 3 AND 3
    (* units="" *) parameter real gain_pair = -1.4;
    (* units="Hz" *) parameter real f_pair = 0.92e6 from (0:inf);
    (* units="" *) parameter real q_pair = 0.56 from (0:inf);
    (* units="s" *) parameter real tau_pair_excess = 0 from [0:inf); // OTA2's bandwidth

    // BUFFER AND OUTPUT POLE, AT PEAKING CODE 3
    (* units="" *) parameter real gain_out = 2.5;
    (* units="s" *) parameter real tau_out = 270e-9 from (0:inf);
    (* units="s" *) parameter real tau_out_excess = 0 from [0:inf);  // the buffer's bandwidth

    // OUTPUT
    (* units="V" *) parameter real baseline = 0.3;
    (* units="1/V" *) parameter real k2 = 0;
    (* units="1/V^2" *) parameter real k3 = 0;
    (* units="V" *) parameter real headroom_low = 0.05 from [0:inf);
    (* units="V" *) parameter real headroom_high = 0.2 from [0:inf);
    (* units="V" *) parameter real knee = 0.01 from (0:inf);

    // NOISE
    (* units="V^2/Hz" *) parameter real en_white = 0 from [0:inf);
    (* units="V^2" *) parameter real en_flicker = 0 from [0:inf);
    (* units="A" *) parameter real ileak = 1e-9 from [0:inf);
    (* units="A" *) parameter real ipar_other = 0 from [0:inf);
    (* units="A^2/Hz" *) parameter real ipz_white = 0 from [0:inf);
    (* units="A^2" *) parameter real ipz_flicker = 0 from [0:inf);
    (* units="V^2/Hz" *) parameter real epair_white = 0 from [0:inf);
    (* units="V^2" *) parameter real epair_flicker = 0 from [0:inf);
    (* units="V^2/Hz" *) parameter real ebuffer_white = 0 from [0:inf);
    (* units="V^2" *) parameter real ebuffer_flicker = 0 from [0:inf);

    real scale, gain_code, wu, w_pair, linear, bent, high, low, level;

    analog function real softplus;
        input x, width;
        real x, width;
        softplus = (x > 40 * width) ? x : width * ln(1 + exp(x / width));
    endfunction

    analog begin
        // CODE TABLE
        // The peaking code scales every resistor of the shaper alike, and each set bit of the gain code shorts its
        // segments in series with ra.
        scale = (peak_base + peak_step * ptrim) / (peak_base + 3 * peak_step);
        gain_code = (rb * scale / (ra * scale + rg_step * (7 - gtrim))) / (rb / (ra + 4 * rg_step));
        wu = 2 * `M_PI * gbw;
        w_pair = 2 * `M_PI * f_pair / scale;

        // SERIES AND PARALLEL NOISE AT THE INPUT
        I(series) <+ V(series);
        I(series) <+ white_noise(en_white, "series_white");
        I(series) <+ flicker_noise(en_flicker, 1, "series_flicker");
        I(in, vss) <+ white_noise(2 * `P_Q * (2 * ileak + ipar_other), "parallel");

        // CHARGE AMPLIFIER
        // An amplifier of DC gain a0 and unity-gain frequency gbw, with Cf and the reset across it.
        I(in, vss) <+ ddt(cin * V(in, vss));
        I(state) <+ ddt(V(state)) / wu + V(state) / a0 + V(in, vss) - vin_rest + V(series);
        V(vo) <+ V(state) + vin_rest;
        I(vo, in) <+ ddt(cf * V(vo, in)) + V(vo, in) / rf;

        // PZ STAGE
        // Cpz and the copies follow vo, as Cf and Mf do, and deliver n_cap and n_res times their currents into the
        // stage's virtual ground.
        I(pz_out) <+ V(pz_out) / (r1 * scale) + ddt(c1 * V(pz_out)) + n_cap * ddt(cf * V(vo)) + n_res * (V(vo) - vin_rest) / rf;
        I(v1) <+ ddt(tau_pz_excess * V(v1)) + V(v1) - V(pz_out);
        // The shaper's noise: a current here, and a voltage at each later stage's input
        I(flat) <+ V(flat);
        I(flat) <+ white_noise(ipz_white, "pz_white");
        I(flat) <+ flicker_noise(ipz_flicker, 1, "pz_flicker");
        I(pz_out) <+ V(flat);

        // BIQUAD
        I(pair_noise) <+ V(pair_noise);
        I(pair_noise) <+ white_noise(epair_white, "pair_white");
        I(pair_noise) <+ flicker_noise(epair_flicker, 1, "pair_flicker");
        I(pair1) <+ ddt(V(pair1)) / w_pair - V(pair2);
        I(pair2) <+ ddt(V(pair2)) / w_pair - (gain_pair * gain_code * (V(v1) + V(pair_noise)) - V(pair1) - V(pair2) / q_pair);
        I(v2) <+ ddt(tau_pair_excess * V(v2)) + V(v2) - V(pair1);

        // BUFFER AND OUTPUT POLE
        I(buffer_noise) <+ V(buffer_noise);
        I(buffer_noise) <+ white_noise(ebuffer_white, "buffer_white");
        I(buffer_noise) <+ flicker_noise(ebuffer_flicker, 1, "buffer_flicker");
        I(shaped) <+ ddt(tau_out * scale * V(shaped)) + V(shaped) - gain_out * (V(v2) + V(buffer_noise));
        I(out_linear) <+ ddt(tau_out_excess * V(out_linear)) + V(out_linear) - V(shaped);

        // OUTPUT
        linear = V(out_linear);
        bent = linear + k2 * linear * linear + k3 * linear * linear * linear;
        level = baseline + bent;
        high = V(vdd, vss) - headroom_high;
        low = headroom_low;
        V(out, vss) <+ level - softplus(level - high, knee) + softplus(low - level, knee);
    end
endmodule
