// Photodiode junction of the bench: n+ to substrate depletion charge and forward diode.
// The coefficients are the kit's area and perimeter junction models (darea, dperim). Its
// soft breakdown branch is left out: ngspice applies it from 3 n Vt of reverse bias, where
// the current jumps by four decades and a floating node stalls the transient.
`include "disciplines.vams"

module junction(a, c);
    inout a, c;
    electrical a, c;
    (* type="instance" *) parameter real area = 20.25e-12 from (0:inf);
    (* type="instance" *) parameter real perimeter = 18e-6 from [0:inf);
    parameter real cj_area = 9.371e-4;
    parameter real vj_area = 0.696;
    parameter real m_area = 0.3036;
    parameter real cj_perimeter = 1.821e-11;
    parameter real vj_perimeter = 0.598;
    parameter real m_perimeter = 0.01923;
    parameter real fc = 0.5;
    parameter real is_area = 2.315e-7;
    parameter real n = 1.009;

    real v, q;

    // depletion charge of one part, continued linearly above fc times vj as SPICE does
    analog function real depletion;
        input v, c0, vj, m, fc;
        real v, c0, vj, m, fc, vf;
        begin
            vf = fc * vj;
            if (v < vf)
                depletion = c0 * vj / (1 - m) * (1 - pow(1 - v / vj, 1 - m));
            else
                depletion = c0 * vj / (1 - m) * (1 - pow(1 - fc, 1 - m))
                    + c0 * pow(1 - fc, -m) * (v - vf)
                    + c0 * pow(1 - fc, -m - 1) * m / (2 * vj) * (v * v - vf * vf)
                    - c0 * pow(1 - fc, -m - 1) * m / vj * vf * (v - vf);
        end
    endfunction

    analog begin
        v = V(a, c);
        q = depletion(v, cj_area * area, vj_area, m_area, fc)
            + depletion(v, cj_perimeter * perimeter, vj_perimeter, m_perimeter, fc);
        I(a, c) <+ is_area * area * (limexp(v / (n * $vt)) - 1) + ddt(q);
    end
endmodule
