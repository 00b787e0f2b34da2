// ------------------------------------------------------------------------------
// leak.va
// Discharge of the hold node in the release state
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module duiband_leak(p, n);
    inout p, n;
    electrical p, n;

    // ---------------------------------------------------------------- parameters
    parameter real il = 50p  from (0:inf);    // saturated sink current
    parameter real vl = 50m  from (0:inf);    // knee above vss
    parameter real gl = 0    from [0:inf);    // slope above the knee

    // i = il * tanh(v / vl) + gl * v
    analog begin
        I(p, n) <+ il * tanh(V(p, n) / vl) + gl * V(p, n);
    end
endmodule
