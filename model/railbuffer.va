// ----------------------------------------------------------------------------
// railbuffer.va  behavioural model of the rail-to-rail buffer
// ----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module railbuffer_model(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out;
    electrical x, fn, fp;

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

    // gate node of the output stage
    parameter real r1  = 5e6 from (0:inf);
    parameter real c1  = 0.7e-12 from (0:inf);

    // cascoded Miller paths, n side and p side
    parameter real cmn = 1.45e-12 from [0:inf);
    parameter real cmp = 1.45e-12 from [0:inf);
    parameter real rfn = 4e3 from (0:inf);
    parameter real rfp = 4e3 from (0:inf);
    parameter real afn = 1.0 from [0:inf);
    parameter real afp = 1.0 from [0:inf);
    parameter real cfn = 0.3e-12 from [0:inf);
    parameter real cfp = 0.3e-12 from [0:inf);

    // output stage
    parameter real gmo  = 2.8e-3 from (0:inf);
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

    real vcm, vhi, vlo, vd, sn, sp, u, push, pull, hp0, hn0, hp, hn, i2;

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

        // pair currents into the folding nodes
        I(fn) <+ eta * itn * sn * tanh(gmn * (vd + vosn) / itn);
        I(fp) <+ eta * itp * sp * tanh(gmp * (vd + vosp) / itp);

        // folding nodes, cascodes into the gate node
        I(fn) <+ V(fn) / rfn + cfn * ddt(V(fn));
        I(fp) <+ V(fp) / rfp + cfp * ddt(V(fp));
        I(x)  <+ c1 * ddt(V(x)) + V(x) / r1 - afn * V(fn) / rfn - afp * V(fp) / rfp;

        // Miller capacitors into the folding nodes
        I(out, fn) <+ cmn * ddt(V(out, fn));
        I(out, fp) <+ cmp * ddt(V(out, fp));

        // class-AB output, softened toward each rail
        u    = -gmo * V(x);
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
