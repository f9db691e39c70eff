// Behavioural model of the denlog word-line DAC, continuous-time only.

`include "disciplines.vams"
`include "constants.vams"

module denlog(code0, code1, code2, code3, code4, wl, vss);
    inout code0, code1, code2, code3, code4, wl, vss;
    electrical code0, code1, code2, code3, code4, wl, vss;

    // TAP VOLTAGES, CODE 0 TO 31
    parameter real v0 = 0.0;
    parameter real v1 = 0.275;
    parameter real v2 = 0.3;
    parameter real v3 = 0.314624;
    parameter real v4 = 0.325;
    parameter real v5 = 0.333048;
    parameter real v6 = 0.339624;
    parameter real v7 = 0.345184;
    parameter real v8 = 0.35;
    parameter real v9 = 0.354248;
    parameter real v10 = 0.358048;
    parameter real v11 = 0.361486;
    parameter real v12 = 0.364624;
    parameter real v13 = 0.367511;
    parameter real v14 = 0.370184;
    parameter real v15 = 0.372672;
    parameter real v16 = 0.375;
    parameter real v17 = 0.377187;
    parameter real v18 = 0.379248;
    parameter real v19 = 0.381198;
    parameter real v20 = 0.383048;
    parameter real v21 = 0.384808;
    parameter real v22 = 0.386486;
    parameter real v23 = 0.388089;
    parameter real v24 = 0.389624;
    parameter real v25 = 0.391096;
    parameter real v26 = 0.392511;
    parameter real v27 = 0.393872;
    parameter real v28 = 0.395184;
    parameter real v29 = 0.39645;
    parameter real v30 = 0.397672;
    parameter real v31 = 0.398855;

    // OUTPUT AND INPUTS
    parameter real r_out = 10e3 from (0:inf);    // tree and output stage, Ohm
    parameter real c_out = 30e-15 from [0:inf);  // own capacitance on WL, F
    parameter real vdd = 1.8 from (0:inf);       // code pins switch at vdd/2
    parameter real width = 0.03 from (0:inf);    // threshold width, V

    real b0, b1, b2, b3, b4;
    real p0, p1, p2, p3, p4, p5, p6, p7, p8, p9, p10, p11, p12, p13, p14, p15;
    real q0, q1, q2, q3, q4, q5, q6, q7;
    real s0, s1, s2, s3;
    real h0, h1;
    real tap;

    analog function real level;
        input x, centre, spread;
        real x, centre, spread;
        begin
            level = 0.5 * (1.0 + tanh((x - centre) / spread));
        end
    endfunction

    analog begin
        // CODE BITS
        b0 = level(V(code0, vss), 0.5 * vdd, width);
        b1 = level(V(code1, vss), 0.5 * vdd, width);
        b2 = level(V(code2, vss), 0.5 * vdd, width);
        b3 = level(V(code3, vss), 0.5 * vdd, width);
        b4 = level(V(code4, vss), 0.5 * vdd, width);

        // TAP SELECTION
        // Each level blends two neighbours by its bit, in the order of the pass-gate tree, so the
        // tap is a continuous function of every code pin.
        p0 = v0 + b0 * (v1 - v0);
        p1 = v2 + b0 * (v3 - v2);
        p2 = v4 + b0 * (v5 - v4);
        p3 = v6 + b0 * (v7 - v6);
        p4 = v8 + b0 * (v9 - v8);
        p5 = v10 + b0 * (v11 - v10);
        p6 = v12 + b0 * (v13 - v12);
        p7 = v14 + b0 * (v15 - v14);
        p8 = v16 + b0 * (v17 - v16);
        p9 = v18 + b0 * (v19 - v18);
        p10 = v20 + b0 * (v21 - v20);
        p11 = v22 + b0 * (v23 - v22);
        p12 = v24 + b0 * (v25 - v24);
        p13 = v26 + b0 * (v27 - v26);
        p14 = v28 + b0 * (v29 - v28);
        p15 = v30 + b0 * (v31 - v30);

        q0 = p0 + b1 * (p1 - p0);
        q1 = p2 + b1 * (p3 - p2);
        q2 = p4 + b1 * (p5 - p4);
        q3 = p6 + b1 * (p7 - p6);
        q4 = p8 + b1 * (p9 - p8);
        q5 = p10 + b1 * (p11 - p10);
        q6 = p12 + b1 * (p13 - p12);
        q7 = p14 + b1 * (p15 - p14);

        s0 = q0 + b2 * (q1 - q0);
        s1 = q2 + b2 * (q3 - q2);
        s2 = q4 + b2 * (q5 - q4);
        s3 = q6 + b2 * (q7 - q6);

        h0 = s0 + b3 * (s1 - s0);
        h1 = s2 + b3 * (s3 - s2);

        tap = h0 + b4 * (h1 - h0);

        // WORD LINE
        I(wl, vss) <+ (V(wl, vss) - tap) / r_out;
        I(wl, vss) <+ c_out * ddt(V(wl, vss));
    end
endmodule
