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
    parameter real gm0     = 55n   from (0:inf);   // slope at zero, both gates at vcm
    parameter real b       = 0;                    // p'(vd) = gm0 ((1 - b vd^2)^2 + (c vd)^2)
    parameter real c       = 0;
    parameter real imax    = 20n   from (0:inf);   // plateau, driven gate low
    parameter real depth_p = 0     from [0:1);     // leg squeeze with inp high
    parameter real knee_p  = 1;                    // inp level of half the squeeze
    parameter real width_p = 50m   from (0:inf);
    parameter real depth_n = 0     from [0:1);     // the same for inn
    parameter real knee_n  = 1;
    parameter real width_n = 50m   from (0:inf);
    parameter real vcm     = 0.28;                 // gate level of the fit
    parameter real fp      = 150k  from (0:inf);   // excess-phase pole
    parameter real gout    = 0.1n  from [0:inf);
    parameter real v0      = 0.28;                 // output level of zero current
    parameter real vlo     = 25m   from (0:inf);   // sink cut-off above vss
    parameter real vhi     = 25m   from (0:inf);   // source cut-off below vdd
    parameter real cin     = 0     from [0:inf);
    parameter real cout    = 0     from [0:inf);

    real vd, p, k, standing, i, source, sink;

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

    // share of the tail current that a pair leg keeps with its gate at x
    analog function real leg;
        input x, depth, knee, width;
        real x, depth, knee, width;
        begin
            leg = 1 - 0.5 * depth * (1 + tanh((x - knee) / width));
        end
    endfunction

    analog begin
        // input pole
        I(vx) <+ V(vx) - V(inp, inn);
        I(vx) <+ ddt(V(vx)) / (2 * `M_PI * fp);

        // p(vd) = gm0 (vd + (c^2 - 2 b) vd^3 / 3 + b^2 vd^5 / 5), never folds
        vd = V(vx);
        p  = gm0 * (vd + (c * c - 2 * b) * vd * vd * vd / 3 + b * b * vd * vd * vd * vd * vd / 5);

        // one leg factor for each gate, 1 with both gates at vcm
        k = leg(V(inp, vss), depth_p, knee_p, width_p) / leg(vcm, depth_p, knee_p, width_p)
            * leg(V(inn, vss), depth_n, knee_n, width_n) / leg(vcm, depth_n, knee_n, width_n);

        // i = k imax tanh(p / imax) about a standing current k imax, so the
        // halves never change form with the sign of vd
        standing = k * imax;
        i        = k * imax * tanh(p / imax);
        source   = 0.5 * (standing + i) * compliance(V(vdd, out), vhi);
        sink     = 0.5 * (standing - i) * compliance(V(out, vss), vlo);
        I(vss, out) <+ source - sink;

        // output conductance
        I(out, vss) <+ gout * (V(out, vss) - v0);

        // node capacitance
        I(inp, vss) <+ cin * ddt(V(inp, vss));
        I(inn, vss) <+ cin * ddt(V(inn, vss));
        I(out, vss) <+ cout * ddt(V(out, vss));
    end
endmodule
