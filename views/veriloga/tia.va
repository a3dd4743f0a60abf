// ---------------------------------------------------------------------------
// tia.va: behavioural model of the TIA core
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module tia(in, out, ref, en, fs, g2en, vdd, vss);
    inout in, out, ref, en, fs, g2en, vdd, vss;
    electrical in, out, ref, en, fs, g2en, vdd, vss;
    electrical y, v, r;

    // transfer, G2EN high and low
    parameter real zt_on    = 1k    from (0:inf);
    parameter real f0_on    = 3e9   from (0:inf);
    parameter real q_on     = 0.7   from (0:inf);
    parameter real zt_off   = 1k    from (0:inf);
    parameter real f0_off   = 2e9   from (0:inf);
    parameter real q_off    = 0.6   from (0:inf);

    // levels and ports
    parameter real vin      = 0.5   from [0:inf);
    parameter real vout     = 0.6   from [0:inf);
    parameter real rin      = 1     from (0:inf);
    parameter real rout     = 1     from (0:inf);

    // input noise, A^2/Hz and A^2/Hz^3
    parameter real noise_white = 0  from [0:inf);
    parameter real noise_f2    = 0  from [0:inf);

    // supply and hold
    parameter real idd      = 1m    from [0:inf);
    parameter real idd_off  = 1n    from [0:inf);
    parameter real tau_hold = 100n  from (0:inf);
    parameter real tau_fs   = 1n    from (0:inf);
    parameter real hold_leak = 1e-3 from (0:1];
    parameter real vwidth   = 20m   from (0:inf);

    // The state equations run in units of tscale, so that the matrix stays near unity.
    localparam real tscale = 1e-10;

    real half, k_en, k_fs, k_g2, zt, w0, q, i_in, target, g_ref;

    analog begin
        // logic levels against half the supply
        half = V(vdd, vss) / 2;
        k_en = 0.5 * (1 + tanh((V(en, vss) - half) / vwidth));
        k_fs = 0.5 * (1 + tanh((V(fs, vss) - half) / vwidth));
        k_g2 = 0.5 * (1 + tanh((V(g2en, vss) - half) / vwidth));

        zt = k_g2 * zt_on + (1 - k_g2) * zt_off;
        w0 = `M_TWO_PI * (k_g2 * f0_on + (1 - k_g2) * f0_off);
        q  = k_g2 * q_on + (1 - k_g2) * q_off;

        // input: current into IN, with its noise
        I(in, vss) <+ (V(in, vss) - vin) / rin;
        I(in, vss) <+ white_noise(noise_white, "white");
        I(in, vss) <+ flicker_noise(noise_f2, -2, "rising");
        i_in = (V(in, vss) - vin) / rin;

        // two poles: y'' / w0^2 + y' / (w0 q) + y = -zt i_in
        I(y) <+ tscale * ddt(V(y)) - tscale * w0 * V(v);
        I(v) <+ tscale * ddt(V(v)) + tscale * w0 * (V(v) / q + V(y) + zt * i_in);

        // offset hold: REF follows OUT, slowly while EN is low
        g_ref = (k_fs / tau_fs + (1 - k_fs) / tau_hold) * (k_en + (1 - k_en) * hold_leak);
        I(r) <+ tscale * ddt(V(r)) - tscale * g_ref * (vout + V(y) - V(r));
        I(ref, vss) <+ (V(ref, vss) - V(r)) / rout;

        // output: the amplifier while enabled, REF's level while not
        target = k_en * (vout + V(y)) + (1 - k_en) * V(r);
        I(out, vss) <+ (V(out, vss) - target) / rout;

        // supply
        I(vdd, vss) <+ k_en * idd + (1 - k_en) * idd_off;
    end
endmodule
