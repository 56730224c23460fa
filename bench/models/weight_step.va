// Stored weight whose conductance follows a control voltage, so that one run can read
// several patterns: scale (S) for each volt at C.
`include "disciplines.vams"

module weight_step(p, n, c);
    inout p, n;
    input c;
    electrical p, n, c;
    (* type="instance" *) parameter real scale = 1e-6 from (0:inf);

    analog I(p, n) <+ scale * V(c) * V(p, n);
endmodule
