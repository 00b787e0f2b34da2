// ------------------------------------------------------------------------------
// rectifier.va
// Diode-connected NMOS of the peak hold, weak inversion
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module duiband_rectifier(a, c, b);
    inout a, c, b;
    electrical a, c, b;

    // ---------------------------------------------------------------- parameters
    parameter real i0 = 1f   from (0:inf);
    parameter real n  = 1.3  from (0:inf);    // gate slope factor
    parameter real m  = 1.2  from (0:inf);    // source and drain weight, body effect

    real ut, forward, reverse;

    // Gate and drain are a, source c, body b. The forward term follows the
    // source and the reverse term the drain, so the device conducts both ways.
    analog begin
        ut      = $vt;
        forward = limexp((V(a, b) - m * V(c, b)) / (n * ut));
        reverse = limexp((V(a, b) - m * V(a, b)) / (n * ut));
        I(a, c) <+ i0 * (forward - reverse);
    end
endmodule
