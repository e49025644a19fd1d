// ----------------------------------------------------------------------------
// railbuffer.va  behavioural model of the rail-to-rail buffer
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module railbuffer_model(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical gp, gn, fn, fp, mn, mp;

    // input pairs: turn-on edge, width, plateau gm and tail current
    parameter real gmn = 120e-6 from (0:inf);
    parameter real vn  = 0.45;
    parameter real wn  = 0.03 from (0:inf);
    parameter real itn = 10e-6 from (0:inf);
    parameter real gmp = 90e-6 from (0:inf);
    parameter real vp  = 1.55;
    parameter real wp  = 0.04 from (0:inf);
    parameter real itp = 10e-6 from (0:inf);
    parameter real eta = 1.0 from (0:inf);

    // gate nodes of the output stage and the floating control between them
    parameter real r1  = 5e6 from (0:inf);
    parameter real c1p = 0.35e-12 from (0:inf);
    parameter real c1n = 0.35e-12 from (0:inf);
    parameter real gf  = 100e-6 from [0:inf);
    parameter real cf  = 0.0 from [0:inf);

    // cascoded Miller paths, n side and p side
    parameter real cmn = 1.45e-12 from [0:inf);
    parameter real cmp = 1.45e-12 from [0:inf);
    parameter real rfn = 4e3 from (0:inf);
    parameter real rfp = 4e3 from (0:inf);
    parameter real rm   = 1e6 from (0:inf);
    parameter real afnp = 1.0;
    parameter real afnn = 0.0;
    parameter real afpp = 0.0;
    parameter real afpn = 1.0;
    parameter real tmn = -1.0;
    parameter real tmp = -1.0;
    parameter real fmn = 20e6 from (0:inf);
    parameter real fmp = 20e6 from (0:inf);
    parameter real cfn = 0.3e-12 from [0:inf);
    parameter real cfp = 0.3e-12 from [0:inf);

    // output stage
    parameter real gmop = 1.4e-3 from [0:inf);
    parameter real gmon = 1.4e-3 from [0:inf);
    parameter real iq   = 88e-6 from (0:inf);
    parameter real r2   = 17e3 from (0:inf);
    parameter real vq   = 0.9;
    parameter real vkp  = 0.1 from (0:inf);
    parameter real vkn  = 0.1 from (0:inf);
    parameter real cout = 0.1e-12 from [0:inf);

    // offset and trim, code signed (TRIM5 = 1 gives a negative code)
    parameter real vosn = 0.0;
    parameter real vosp = 0.0;
    parameter real kcm  = 0.0;
    parameter real kcm2 = 0.0;
    parameter real kcm3 = 0.0;
    parameter real lsb  = 0.34e-3;
    parameter integer code = 0 from [-31:31];

    real i_n, i_p, vcm, vhi, vlo, vd, sn, sp, u, push, pull, hp0, hn0, hp, hn, i2;

    analog begin
        // input stage, each tail following the input nearer its rail
        // through a max and a min smoothed over 1 mV
        vcm = 0.5 * (V(inp, vss) + V(inn, vss));
        vhi = 0.5 * (V(inp, vss) + V(inn, vss) + sqrt(V(inp, inn) * V(inp, inn) + 1e-6));
        vlo = 0.5 * (V(inp, vss) + V(inn, vss) - sqrt(V(inp, inn) * V(inp, inn) + 1e-6));
        vd  = V(inp, inn) + kcm * (vcm - vq) + kcm2 * pow(vcm - vq, 2) + kcm3 * pow(vcm - vq, 3)
              + code * lsb;
        sn  = 1.0 / (1.0 + limexp(-(vhi - vn) / wn));
        sp  = 1.0 / (1.0 + limexp((vlo - vp) / wp));

        // pair currents, half into each side's folding node
        i_n = eta * itn * sn * tanh(gmn * (vd + vosn) / itn);
        i_p = eta * itp * sp * tanh(gmp * (vd + vosp) / itp);
        I(fn) <+ 0.5 * i_n;
        I(fp) <+ 0.5 * i_p;

        // input side through the NMOS mirror, one pole each, scaled by rm
        I(mn) <+ V(mn) / rm + ddt(V(mn)) / (`M_TWO_PI * fmn * rm) - 0.5 * i_n;
        I(mp) <+ V(mp) / rm + ddt(V(mp)) / (`M_TWO_PI * fmp * rm) - 0.5 * i_p;
        I(gn) <+ -tmn * V(mn) / rm - tmp * V(mp) / rm;

        // folding nodes, cascodes into the gates
        I(fn) <+ V(fn) / rfn + cfn * ddt(V(fn));
        I(fp) <+ V(fp) / rfp + cfp * ddt(V(fp));
        I(gp) <+ c1p * ddt(V(gp)) + V(gp) / (2.0 * r1) - afnp * V(fn) / rfn - afpp * V(fp) / rfp;
        I(gn) <+ c1n * ddt(V(gn)) + V(gn) / (2.0 * r1) - afnn * V(fn) / rfn - afpn * V(fp) / rfp;
        I(gp, gn) <+ gf * V(gp, gn) + cf * ddt(V(gp, gn));

        // Miller capacitors into the folding nodes
        I(out, fn) <+ cmn * ddt(V(out, fn));
        I(out, fp) <+ cmp * ddt(V(out, fp));

        // class-AB output, softened toward each rail
        u    = -(gmop * V(gp) + gmon * V(gn));
        push = 0.5 * (u + sqrt(u * u + 4.0 * iq * iq));
        pull = push - u;
        hp0  = tanh((V(vdd, vss) - vq) / vkp);
        hn0  = tanh(vq / vkn);
        hp   = tanh(max(V(vdd, out), 0.0) / vkp) / hp0;
        hn   = tanh(max(V(out, vss), 0.0) / vkn) / hn0;
        i2   = push * hp - pull * hn - (V(out, vss) - vq) / r2;
        I(out) <+ -i2 + cout * ddt(V(out));
    end
endmodule
