`include "constants.vams"
`include "disciplines.vams"

module spoilt_gm(inp, inn, iref, code0, code1, code2, code3, outp, outn, vcm, rail, vdd, vss);
    inout inp, inn, iref, code0, code1, code2, code3, outp, outn, vcm, rail, vdd, vss;
    electrical inp, inn, iref, code0, code1, code2, code3, outp, outn, vcm, rail, vdd, vss;

    // n of each half against kT/q, quadratic in the temperature step from tnom
    parameter real n_n = 1.390 from (0:inf);
    parameter real tcn1_n = 0;
    parameter real tcn2_n = 0;
    parameter real n_p = 1.589 from (0:inf);
    parameter real tcn1_p = 0;
    parameter real tcn2_p = 0;

    // spoilt-source shape: tail ratio and the stretch of x, each linear in the core current
    parameter real r0 = 5 from (0:inf);
    parameter real r1 = 0;
    parameter real s0 = 1 from (0:inf);
    parameter real s1 = 0;
    parameter real st = 0;

    // Gm at balance against the weak-inversion figure
    parameter real g0 = 0;
    parameter real g1 = 0;
    parameter real g2 = 0;
    parameter real k0 = 0;
    parameter real k1 = 0;
    parameter real k2 = 0;
    parameter real i_scale = 1e-9 from (0:inf);

    // tune current, leakage into it, and the rest of the supply current
    parameter real iref_nom = 0.235e-9 from (0:inf);
    parameter real vref = 1.25 from (0:inf);
    parameter real vref_slope = 0.05 from (0:inf);
    parameter real ileak_hot = 0 from [0:inf);
    parameter real t_hot = 125;
    parameter real t_leak = 10 from (0:inf);
    parameter real amp_share = 0.70 from [0:inf);
    parameter real array_units = 15.5 from [0:inf);
    parameter real bias_units = 0;

    // voltage outputs and the supply level that starts the block
    parameter real vcm_nom = 0.448;
    parameter real tc_vcm = 0;
    parameter real rail_nom = 1.0145;
    parameter real tc_rail = 0;
    parameter real rout = 1e6 from (0:inf);
    parameter real gout = 1e-12 from [0:inf);
    parameter real vdd_on = 2.0 from (0:inf);
    parameter real vdd_width = 0.1 from (0:inf);
    parameter real tnom = 27;

    real on, supply, dt, ut, vd, q, r, s, gain;
    real iu, code, itune, icore;
    real nut_n, nut_p, x_n, x_p, diff_n, diff_p, tail_n, tail_p;

    analog function real bit;
        input level, supply;
        real level, supply;
        bit = 0.5*(1 + tanh((level - supply/2)/0.05));
    endfunction

    analog begin
        supply = V(vdd, vss);
        on = 0.5*(1 + tanh((supply - vdd_on)/vdd_width));
        dt = $temperature - `P_CELSIUS0 - tnom;
        ut = $vt;
        vd = V(inp, inn);

        // the reference branch carries the current sunk at iref, and iu is read from it
        iu = iref_nom*(limexp((V(vdd, iref) - vref)/vref_slope) - exp(-vref/vref_slope));
        I(vdd, iref) <+ iu;

        code = bit(V(code0, vss), supply) + 2*bit(V(code1, vss), supply)
            + 4*bit(V(code2, vss), supply) + 8*bit(V(code3, vss), supply);
        itune = iu*(0.5 + code) + ileak_hot*exp(($temperature - `P_CELSIUS0 - t_hot)/t_leak);
        icore = on*2*itune;

        q = icore/i_scale;
        r = r0*(1 + r1*q);
        s = s0*(1 + s1*q)*(1 + st*dt);
        gain = (1 + g0 + g1*dt + g2*dt*dt)*(1 - (k0 + k1*dt + k2*dt*dt)*q);
        nut_n = n_n*(1 + tcn1_n*dt + tcn2_n*dt*dt)*ut*s;
        nut_p = n_p*(1 + tcn1_p*dt + tcn2_p*dt*dt)*ut*s;
        x_n = vd/(2*nut_n);
        x_p = vd/(2*nut_p);
        diff_n = gain*s*icore*(r + 2)/2*sinh(x_n)/(r + 2*cosh(x_n));
        diff_p = gain*s*icore*(r + 2)/2*sinh(x_p)/(r + 2*cosh(x_p));
        tail_n = icore*(r + 2)*cosh(x_n)/(r + 2*cosh(x_n));
        tail_p = icore*(r + 2)*cosh(x_p)/(r + 2*cosh(x_p));

        // the p half feeds both outputs from the supply, the n half returns them to vss
        I(vdd, outp) <+ tail_p/2 + diff_p;
        I(vdd, outn) <+ tail_p/2 - diff_p;
        I(outp, vss) <+ tail_n/2 - diff_n;
        I(outn, vss) <+ tail_n/2 + diff_n;
        I(outp, vss) <+ gout*(V(outp, vss) - on*vcm_nom);
        I(outn, vss) <+ gout*(V(outn, vss) - on*vcm_nom);

        // the tune array runs whole at every code, to the replica or the dump
        I(vdd, vss) <+ on*(iu*(array_units + bias_units) + itune*amp_share);

        I(vcm, vss) <+ (V(vcm, vss) - on*(vcm_nom + tc_vcm*dt))/rout;
        I(rail, vss) <+ (V(rail, vss) - on*(rail_nom + tc_rail*dt))/rout;
    end
endmodule
