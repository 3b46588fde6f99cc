// UluTrimRef behavioural model

`include "disciplines.vams"
`include "constants.vams"

module ulutrimref_va(VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, VREF, PD);
    inout VDD, VSS, VREF;
    input TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, PD;
    electrical VDD, VSS, TRIM0, TRIM1, TRIM2, TRIM3, TRIM4, TRIM5, TRIM6, VREF, PD;
    electrical supply_slow;

    // operating point of the characterisation
    parameter real tnom = 27.0;
    parameter real vdd_nom = 1.8;
    parameter real tleak_ref = 125.0;
    parameter real tleak = 12.0 from (0:inf);
    parameter real vpin = 0.01 from (0:inf);

    // VGS of M1: polynomial in u = (code - 64) / 64 and t = (T - tnom) / 100 K
    parameter real g00 = 0.75, g01 = 0.0, g02 = 0.0, g03 = 0.0, g04 = 0.0;
    parameter real g10 = 0.0, g11 = 0.0, g12 = 0.0, g13 = 0.0, g14 = 0.0;
    parameter real g20 = 0.0, g21 = 0.0, g22 = 0.0, g23 = 0.0, g24 = 0.0;
    parameter real g30 = 0.0, g31 = 0.0, g32 = 0.0, g33 = 0.0, g34 = 0.0;

    // VGS of M1: leakage terms, per trim bit and along the code
    parameter real gl = 0.0, gluu = 0.0;
    parameter real gb0 = 0.0, gb1 = 0.0, gb2 = 0.0, gb3 = 0.0, gb4 = 0.0, gb5 = 0.0, gb6 = 0.0;

    // VNT across the stack: the same form
    parameter real n00 = 0.11, n01 = 0.0, n02 = 0.0, n03 = 0.0, n04 = 0.0;
    parameter real n10 = 0.0, n11 = 0.0, n12 = 0.0, n13 = 0.0, n14 = 0.0;
    parameter real n20 = 0.0, n21 = 0.0, n22 = 0.0, n23 = 0.0, n24 = 0.0;
    parameter real n30 = 0.0, n31 = 0.0, n32 = 0.0, n33 = 0.0, n34 = 0.0;
    parameter real nl = 0.0, nluu = 0.0;
    parameter real nb0 = 0.0, nb1 = 0.0, nb2 = 0.0, nb3 = 0.0, nb4 = 0.0, nb5 = 0.0, nb6 = 0.0;

    // buffer offset
    parameter real os0 = 0.0, os1 = 0.0, os2 = 0.0, osu = 0.0;

    // supply: DC slope in V/V, then one pole for the rise of the supply gain
    parameter real ps0 = 0.0, psu = 0.0, pst = 0.0, pstt = 0.0;
    parameter real psr_hf = 0.0;
    parameter real tau_psr = 1e-6 from (0:inf);

    real b0, b1, b2, b3, b4, b5, b6, on;
    real code, u, t, leak, bits_g, bits_n;
    real vgs, vnt, vos, slope, vcore;

    analog function real quartic;
        input x, c0, c1, c2, c3, c4;
        real x, c0, c1, c2, c3, c4;
        quartic = c0 + x * (c1 + x * (c2 + x * (c3 + x * c4)));
    endfunction

    analog function real pin_level;
        input v, supply, width;
        real v, supply, width, x;
        begin
            x = min(max((v - 0.5 * supply) / width, -60.0), 60.0);
            pin_level = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    analog begin
        // trim code from the pins, which switch at half the supply
        b0 = pin_level(V(TRIM0, VSS), V(VDD, VSS), vpin);
        b1 = pin_level(V(TRIM1, VSS), V(VDD, VSS), vpin);
        b2 = pin_level(V(TRIM2, VSS), V(VDD, VSS), vpin);
        b3 = pin_level(V(TRIM3, VSS), V(VDD, VSS), vpin);
        b4 = pin_level(V(TRIM4, VSS), V(VDD, VSS), vpin);
        b5 = pin_level(V(TRIM5, VSS), V(VDD, VSS), vpin);
        b6 = pin_level(V(TRIM6, VSS), V(VDD, VSS), vpin);
        code = b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4 + 32 * b5 + 64 * b6;

        // normalised code and temperature
        u = (code - 64.0) / 64.0;
        t = ($temperature - `P_CELSIUS0 - tnom) / 100.0;

        // Junction leakage of the off trim switches and the chain ends grows by e every tleak
        // kelvin, and each bit leaks by its own amount, so the steps are uneven near 125 C.
        leak = exp(($temperature - `P_CELSIUS0 - tleak_ref) / tleak);
        bits_g = gb0 * b0 + gb1 * b1 + gb2 * b2 + gb3 * b3 + gb4 * b4 + gb5 * b5 + gb6 * b6;
        bits_n = nb0 * b0 + nb1 * b1 + nb2 * b2 + nb3 * b3 + nb4 * b4 + nb5 * b5 + nb6 * b6;

        // M1 gate-source voltage, which moves with the code because the bias current does
        vgs = quartic(t, g00, g01, g02, g03, g04)
            + u * (quartic(t, g10, g11, g12, g13, g14)
            + u * (quartic(t, g20, g21, g22, g23, g24)
            + u * quartic(t, g30, g31, g32, g33, g34)))
            + leak * (gl + gluu * u * u + bits_g);

        // voltage across the trim stack, not PTAT, taken over code and temperature
        vnt = quartic(t, n00, n01, n02, n03, n04)
            + u * (quartic(t, n10, n11, n12, n13, n14)
            + u * (quartic(t, n20, n21, n22, n23, n24)
            + u * quartic(t, n30, n31, n32, n33, n34)))
            + leak * (nl + nluu * u * u + bits_n);

        vcore = vgs + vnt;
        vos = os0 + os1 * t + os2 * t * t + osu * u;

        // low-pass copy of the supply, whose difference from the supply is the fast part
        I(supply_slow, VSS) <+ V(supply_slow, VSS) - V(VDD, VSS);
        I(supply_slow, VSS) <+ tau_psr * ddt(V(supply_slow, VSS));

        // power-down holds VREF at VSS
        on = 1.0 - pin_level(V(PD, VSS), V(VDD, VSS), vpin);
        slope = ps0 + psu * u + pst * t + pstt * t * t;
        V(VREF, VSS) <+ on * (vcore + vos + slope * (V(VDD, VSS) - vdd_nom)
                      + psr_hf * (V(VDD, VSS) - V(supply_slow, VSS)));
    end
endmodule
