// Gemsaf filter core model

`include "disciplines.vams"

// Follower current with gate-source excess x: a small linear part keeps a cut-off follower's
// conductance, so an operating point from zero converges; current and gm at x = 0 are kept.
`define FOLLOWER(x) (itail * ((1 - linear_part) * limexp((x) / nut) + linear_part * (1 + (x) / nut)))

module gemsaf_filter(inp, inn, outp, outn, tune, vss);
    inout inp, inn, outp, outn, tune, vss;
    electrical inp, inn, outp, outn, tune, vss;
    electrical n1p, n1n, n2p, n2n;

    // tuning: the current driven into tune is each side's tail current
    parameter real rtune = 1e3 from (0:inf);          // input resistance of tune
    parameter real i_ref = 0.56e-6 from (0:inf);      // current of the gm fit's reference point
    parameter real gm_ref = 14e-6 from (0:inf);       // follower gm at i_ref
    parameter real gm_exponent = 0.9 from (0:2];      // gm = gm_ref (itail/i_ref)^gm_exponent
    parameter real gout_fraction = 0.0 from [0:1);    // output conductance over gm

    // ladder capacitors per side, devices and wiring included
    parameter real c1 = 3.0e-12 from (0:inf);
    parameter real c2 = 2.7e-12 from (0:inf);
    parameter real c3 = 0.5e-12 from (0:inf);
    parameter real cload = 0.5e-12 from [0:inf);

    // operating point
    parameter real vgs = 0.6;                         // gate-source drop of each follower at itail
    parameter real vos = 0.0;                         // input offset, inp against inn
    parameter real linear_part = 1e-3 from [0:0.1];   // linear share of each follower's current

    real itail, gm, gout, nut;
    real i1p, i1n, i2p, i2n, i3p, i3n;

    analog begin
        // tail mirror input
        I(tune, vss) <+ V(tune, vss) / rtune;
        itail = max(V(tune, vss) / rtune, 1e-12);

        // weak-inversion followers: i = itail exp((vg - vs - vgs)/(n UT)), n UT = itail/gm
        gm = gm_ref * pow(itail / i_ref, gm_exponent);
        nut = itail / gm;
        gout = gout_fraction * gm;

        // input followers M1
        i1p = `FOLLOWER(V(inp, vss) - vos / 2 - V(n1p, vss) - vgs);
        i1n = `FOLLOWER(V(inn, vss) + vos / 2 - V(n1n, vss) - vgs);

        // first cross-coupled pair M2, -gm at n1
        i2p = `FOLLOWER(V(n1n, vss) - V(n2p, vss) - vgs);
        i2n = `FOLLOWER(V(n1p, vss) - V(n2n, vss) - vgs);

        // second pair M3, gyrator with C2 and 1/gm termination
        i3p = `FOLLOWER(V(n2n, vss) - V(outp, vss) - vgs);
        i3n = `FOLLOWER(V(n2p, vss) - V(outn, vss) - vgs);

        // C1 dv1/dt = i1 - i2
        I(n1p, vss) <+ c1 * ddt(V(n1p, vss)) - i1p + i2p;
        I(n1n, vss) <+ c1 * ddt(V(n1n, vss)) - i1n + i2n;

        // C2 dv2/dt = i2 - i3
        I(n2p, vss) <+ c2 * ddt(V(n2p, vss)) - i2p + i3p;
        I(n2n, vss) <+ c2 * ddt(V(n2n, vss)) - i2n + i3n;

        // (C3 + Cload) dvout/dt = i3 - itail, and gout per side on the differential output
        I(outp, vss) <+ (c3 + cload) * ddt(V(outp, vss)) - i3p + itail;
        I(outn, vss) <+ (c3 + cload) * ddt(V(outn, vss)) - i3n + itail;
        I(outp, outn) <+ gout / 2 * V(outp, outn);
    end
endmodule
