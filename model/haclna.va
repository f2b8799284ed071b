// haclna behavioural model

`include "constants.vams"
`include "disciplines.vams"

// Same pins as haclna. lowest_range above vdd/2 selects the lowest range's parameters
// whatever low_range is; low_range above vdd/2 alone selects the low range's.
module haclna_va(rfin, rfout, low_range, lowest_range, vdd, vss);
    inout rfin, rfout, low_range, lowest_range, vdd, vss;
    electrical rfin, rfout, low_range, lowest_range, vdd, vss;
    electrical g, m;

    branch (rfin, g) b_in;     // rin in series with lin
    branch (m, vss) b_lm;      // interstage inductor
    branch (rfout, vss) b_lo;  // output inductor

    // high range
    parameter real rin_hi = 50 from (0:inf);       // input resistance (Ohm)
    parameter real lin_hi = 1e-9 from (0:inf);     // input series inductance (H)
    parameter real cin_hi = 0.78e-12 from (0:inf); // input series capacitance (F)
    parameter real gm_hi = 0.1 from [0:inf);       // transconductance from v(g) (S)
    parameter real fm_hi = 5.7e9 from (0:inf);     // interstage resonance (Hz)
    parameter real qm_hi = 3 from (0:inf);         // interstage quality
    parameter real ro_hi = 300 from (0:inf);       // output resistance (Ohm)
    parameter real lo_hi = 2e-9 from (0:inf);      // output inductance (H)
    parameter real co_hi = 0.2e-12 from [0:inf);   // output capacitance (F)
    parameter real a3_hi = 0 from (-inf:0];        // third-order term of the gm (1/V^2)
    parameter real eni_hi = 0 from [0:inf);        // input noise voltage density (V^2/Hz)
    parameter real inm_hi = 0 from [0:inf);        // interstage noise current density (A^2/Hz)
    parameter real ino_hi = 0 from [0:inf);        // output noise current density (A^2/Hz)

    // low range
    parameter real rin_lo = 50 from (0:inf);
    parameter real lin_lo = 1e-9 from (0:inf);
    parameter real cin_lo = 0.78e-12 from (0:inf);
    parameter real gm_lo = 0.05 from [0:inf);
    parameter real fm_lo = 5.7e9 from (0:inf);
    parameter real qm_lo = 3 from (0:inf);
    parameter real ro_lo = 300 from (0:inf);
    parameter real lo_lo = 2e-9 from (0:inf);
    parameter real co_lo = 0.2e-12 from [0:inf);
    parameter real a3_lo = 0 from (-inf:0];
    parameter real eni_lo = 0 from [0:inf);
    parameter real inm_lo = 0 from [0:inf);
    parameter real ino_lo = 0 from [0:inf);

    // lowest range
    parameter real rin_lw = 50 from (0:inf);
    parameter real lin_lw = 1e-9 from (0:inf);
    parameter real cin_lw = 0.78e-12 from (0:inf);
    parameter real gm_lw = 0.025 from [0:inf);
    parameter real fm_lw = 5.7e9 from (0:inf);
    parameter real qm_lw = 3 from (0:inf);
    parameter real ro_lw = 300 from (0:inf);
    parameter real lo_lw = 2e-9 from (0:inf);
    parameter real co_lw = 0.2e-12 from [0:inf);
    parameter real a3_lw = 0 from (-inf:0];
    parameter real eni_lw = 0 from [0:inf);
    parameter real inm_lw = 0 from [0:inf);
    parameter real ino_lw = 0 from [0:inf);

    parameter real idd = 9e-3 from [0:inf);        // supply current (A)
    parameter real vswitch = 0.02 from (0:inf);    // width of the range threshold (V)

    real low_set, lowest_set, high, low, lowest;
    real rin, lin, cin, gm, a3, fm, qm, lm, cm, ro, lo, co, eni, inm, ino, vg;

    analog begin
        // weights of the three ranges, smooth about vdd/2
        low_set = 0.5 * (1 + tanh((V(low_range, vss) - 0.5 * V(vdd, vss)) / vswitch));
        lowest_set = 0.5 * (1 + tanh((V(lowest_range, vss) - 0.5 * V(vdd, vss)) / vswitch));
        high = (1 - lowest_set) * (1 - low_set);
        low = (1 - lowest_set) * low_set;
        lowest = lowest_set;

        rin = high * rin_hi + low * rin_lo + lowest * rin_lw;
        lin = high * lin_hi + low * lin_lo + lowest * lin_lw;
        cin = high * cin_hi + low * cin_lo + lowest * cin_lw;
        gm = high * gm_hi + low * gm_lo + lowest * gm_lw;
        a3 = high * a3_hi + low * a3_lo + lowest * a3_lw;
        fm = high * fm_hi + low * fm_lo + lowest * fm_lw;
        qm = high * qm_hi + low * qm_lo + lowest * qm_lw;
        ro = high * ro_hi + low * ro_lo + lowest * ro_lw;
        lo = high * lo_hi + low * lo_lo + lowest * lo_lw;
        co = high * co_hi + low * co_lo + lowest * co_lw;
        eni = high * eni_hi + low * eni_lo + lowest * eni_lw;
        inm = high * inm_hi + low * inm_lo + lowest * inm_lw;
        ino = high * ino_hi + low * ino_lo + lowest * ino_lw;

        // unit-peak interstage tank of resonance fm and quality qm
        lm = 1 / (2 * `M_PI * fm * qm);
        cm = qm / (2 * `M_PI * fm);

        // input: series R, L and C
        // rin is noiseless, because the three fitted sources carry all the added noise
        V(b_in) <+ rin * I(b_in) + lin * ddt(I(b_in));
        V(b_in) <+ white_noise(eni, "input");
        I(g, vss) <+ cin * ddt(V(g, vss));

        // first transconductance with its third-order term, into the unit interstage tank
        vg = V(g, vss);
        I(m, vss) <+ -gm * (vg + a3 * vg * vg * vg);
        I(m, vss) <+ V(m, vss) + cm * ddt(V(m, vss));
        V(b_lm) <+ lm * ddt(I(b_lm));
        I(m, vss) <+ white_noise(inm, "interstage");

        // output transconductance of 1 S into the output tank, with the added noise
        I(rfout, vss) <+ -V(m, vss);
        I(rfout, vss) <+ V(rfout, vss) / ro + co * ddt(V(rfout, vss));
        V(b_lo) <+ lo * ddt(I(b_lo));
        I(rfout, vss) <+ white_noise(ino, "output");

        // supply
        I(vdd, vss) <+ idd;
    end
endmodule
