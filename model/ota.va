// ------------------------------------------------------------------------------
// ota.va
// Symmetric-diffuser OTA, large-signal law with output rails
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module duiband_ota(vdd, vss, inp, inn, out);
    inout vdd, vss, inp, inn, out;
    electrical vdd, vss, inp, inn, out, vx;

    // ---------------------------------------------------------------- parameters
    parameter real gm0  = 55n   from (0:inf);    // slope at zero
    parameter real a3   = 0;                      // odd terms of p(vd)
    parameter real a5   = 0;
    parameter real imax = 20n   from (0:inf);     // output plateau
    parameter real fp   = 150k  from (0:inf);     // excess-phase pole
    parameter real gout = 0.1n  from [0:inf);
    parameter real v0   = 0.28;                   // output level of zero current
    parameter real vlo  = 25m   from (0:inf);     // sink cut-off above vss
    parameter real vhi  = 25m   from (0:inf);     // source cut-off below vdd
    parameter real cin  = 0     from [0:inf);
    parameter real cout = 0     from [0:inf);

    real vd, p, t, source, sink;

    // 1 - exp(-x/v), carried on as a straight line below zero so that an
    // output driven past its rail never makes an exponential current
    analog function real compliance;
        input x, v;
        real x, v;
        begin
            if (x > 0)
                compliance = 1 - exp(-x / v);
            else
                compliance = x / v;
        end
    endfunction

    analog begin
        // input pole
        I(vx) <+ V(vx) - V(inp, inn);
        I(vx) <+ ddt(V(vx)) / (2 * `M_PI * fp);

        // i = imax * tanh(p(vd) / imax)
        vd = V(vx);
        p  = gm0 * vd + a3 * vd * vd * vd + a5 * vd * vd * vd * vd * vd;
        t  = tanh(p / imax);

        // halves of the output, each at imax / 2 when balanced
        source = 0.5 * imax * (1 + t) * compliance(V(vdd, out), vhi);
        sink   = 0.5 * imax * (1 - t) * compliance(V(out, vss), vlo);
        I(vss, out) <+ source - sink;

        // output conductance
        I(out, vss) <+ gout * (V(out, vss) - v0);

        // node capacitance
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));
    end
endmodule
