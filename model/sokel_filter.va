`include "constants.vams"
`include "disciplines.vams"

// sokel_filter: gyrator node equations of the vdta core with gR and C1
// every current is taken from ground, so vcm, in, en, the code lines and the mode lines only sense
module sokel_filter(in, p, z, vcm, en, ftrim0, ftrim1, ftrim2, ftrim3, ftrim4, ftrim5, ctrim0, ctrim1, ctrim2, m, u0, u1, u2);
    inout in, p, z, vcm, en, ftrim0, ftrim1, ftrim2, ftrim3, ftrim4, ftrim5, ctrim0, ctrim1, ctrim2, m, u0, u1, u2;
    electrical in, p, z, vcm, en, ftrim0, ftrim1, ftrim2, ftrim3, ftrim4, ftrim5, ctrim0, ctrim1, ctrim2, m, u0, u1, u2;

    // logic levels
    parameter real vdd = 1.8 from (0:inf);
    parameter real width = 0.02 from (0:inf);

    // tail current over its value at code 0, one weight a fine bit
    parameter real w0 = 0.0, w1 = 0.0, w2 = 0.0, w3 = 0.0, w4 = 0.0, w5 = 0.0;

    // node capacitance at trim 0 and the step of each trim bit
    parameter real cz = 18e-12 from (0:inf);
    parameter real cz0 = 0.0, cz1 = 0.0, cz2 = 0.0;
    parameter real cp = 18e-12 from (0:inf);
    parameter real cp0 = 0.0, cp1 = 0.0, cp2 = 0.0;

    // capacitance that the banks' second halves add in the 50 kHz mode: the base on m and each trim group
    // on its u line; in the 100 kHz mode their floating units are part of cz and cp
    parameter real czm = 0.0 from [0:inf);
    parameter real czu0 = 0.0, czu1 = 0.0, czu2 = 0.0;
    parameter real cpm = 0.0 from [0:inf);
    parameter real cpu0 = 0.0, cpu1 = 0.0, cpu2 = 0.0;

    // each transconductor: degeneration ra, k = gm*ra at code 0, cubic voltage vn,
    // output conductance over gm' (lo) and noise factor (nf)
    parameter real ra_gm1 = 70e3 from (0:inf), k0_gm1 = 1.7 from (0:inf), vn_gm1 = 0.033 from (0:inf), lo_gm1 = 0.0, nf_gm1 = 0.0 from [0:inf);
    parameter real ra_gm2p = 70e3 from (0:inf), k0_gm2p = 1.7 from (0:inf), vn_gm2p = 0.033 from (0:inf), lo_gm2p = 0.0, nf_gm2p = 0.0 from [0:inf);
    parameter real ra_gm2n = 70e3 from (0:inf), k0_gm2n = 1.7 from (0:inf), vn_gm2n = 0.033 from (0:inf), lo_gm2n = 0.0, nf_gm2n = 0.0 from [0:inf);
    parameter real ra_gra = 280e3 from (0:inf), k0_gra = 1.7 from (0:inf), vn_gra = 0.033 from (0:inf), lo_gra = 0.0, nf_gra = 0.0 from [0:inf);
    parameter real ra_grb = 280e3 from (0:inf), k0_grb = 1.7 from (0:inf), vn_grb = 0.033 from (0:inf), lo_grb = 0.0, nf_grb = 0.0 from [0:inf);
    parameter real ra_gqz = 1.9e6 from (0:inf), k0_gqz = 1.7 from (0:inf), vn_gqz = 0.033 from (0:inf), lo_gqz = 0.0, nf_gqz = 0.0 from [0:inf);
    parameter real ra_gqp = 2.7e6 from (0:inf), k0_gqp = 1.7 from (0:inf), vn_gqp = 0.033 from (0:inf), lo_gqp = 0.0, nf_gqp = 0.0 from [0:inf);

    real tail, select, c_z, c_p, four_kt;
    real k_gm1, k_gm2p, k_gm2n, k_gra, k_grb, k_gqz, k_gqp;
    real g_gm1, g_gm2p, g_gm2n, g_gra, g_grb, g_gqz, g_gqp;
    real i_gm1, i_gm2p, i_gm2n, i_gra, i_grb, i_gqz, i_gqp;

    analog function real level;
        input v, vdd, width;
        real v, vdd, width;
        level = 0.5 * (1.0 + tanh((v - vdd / 2.0) / width));
    endfunction

    // degenerated pair: gm' = gm/(1 + gm*ra), and its third-order term falls as (1 + k)^3
    analog function real degenerated;
        input k, ra;
        real k, ra;
        degenerated = k / (1.0 + k) / ra;
    endfunction

    // tanh whose cubic term is -v^3/(12*vn^2*(1 + k)^3); a bare cubic folds back past its peak, and the
    // resonator then runs away on a large tone
    analog function real cubic;
        input v, k, vn;
        real v, k, vn, limit;
        begin
            limit = 2.0 * vn * pow(1.0 + k, 1.5);
            cubic = limit * tanh(v / limit);
        end
    endfunction

    analog begin
        // code and mode
        tail = 1.0 + w0 * level(V(ftrim0), vdd, width) + w1 * level(V(ftrim1), vdd, width) + w2 * level(V(ftrim2), vdd, width)
             + w3 * level(V(ftrim3), vdd, width) + w4 * level(V(ftrim4), vdd, width) + w5 * level(V(ftrim5), vdd, width);
        c_z = cz + cz0 * level(V(ctrim0), vdd, width) + cz1 * level(V(ctrim1), vdd, width) + cz2 * level(V(ctrim2), vdd, width)
            + czm * level(V(m), vdd, width) + czu0 * level(V(u0), vdd, width) + czu1 * level(V(u1), vdd, width) + czu2 * level(V(u2), vdd, width);
        c_p = cp + cp0 * level(V(ctrim0), vdd, width) + cp1 * level(V(ctrim1), vdd, width) + cp2 * level(V(ctrim2), vdd, width)
            + cpm * level(V(m), vdd, width) + cpu0 * level(V(u0), vdd, width) + cpu1 * level(V(u1), vdd, width) + cpu2 * level(V(u2), vdd, width);
        select = level(V(en), vdd, width);

        // gm' against code
        k_gm1 = k0_gm1 * tail;
        k_gm2p = k0_gm2p * tail;
        k_gm2n = k0_gm2n * tail;
        k_gra = k0_gra * tail;
        k_grb = k0_grb * tail;
        k_gqz = k0_gqz * tail;
        k_gqp = k0_gqp * tail;
        g_gm1 = degenerated(k_gm1, ra_gm1);
        g_gm2p = degenerated(k_gm2p, ra_gm2p);
        g_gm2n = degenerated(k_gm2n, ra_gm2n);
        g_gra = degenerated(k_gra, ra_gra);
        g_grb = degenerated(k_grb, ra_grb);
        g_gqz = degenerated(k_gqz, ra_gqz);
        g_gqp = degenerated(k_gqp, ra_gqp);

        // output currents; grb's input sits on vcm while en is high
        i_gm1 = g_gm1 * cubic(V(p, z), k_gm1, vn_gm1);
        i_gm2p = g_gm2p * cubic(V(z, vcm), k_gm2p, vn_gm2p);
        i_gm2n = g_gm2n * cubic(V(vcm, z), k_gm2n, vn_gm2n);
        i_gra = g_gra * cubic(V(in, p), k_gra, vn_gra);
        i_grb = g_grb * cubic((1.0 - select) * V(in, vcm) - V(p, vcm), k_grb, vn_grb);
        i_gqz = g_gqz * cubic(V(z, vcm), k_gqz, vn_gqz);
        i_gqp = g_gqp * cubic(V(p, vcm), k_gqp, vn_gqp);

        // node z: C0 bank, gm1, gm2p and its loss restore
        I(z) <+ c_z * ddt(V(z));
        I(z) <+ -(i_gm1 + i_gm2p + i_gqz);
        I(z) <+ (lo_gm1 * g_gm1 + lo_gm2p * g_gm2p + lo_gqz * g_gqz) * V(z, vcm);

        // node p: C1 bank, gm2n, both gR halves and the loss restore
        I(p) <+ c_p * ddt(V(p));
        I(p) <+ -(i_gm2n + i_gra + i_grb + i_gqp);
        I(p) <+ (lo_gm2n * g_gm2n + lo_gra * g_gra + lo_grb * g_grb + lo_gqp * g_gqp) * V(p, vcm);

        // white current noise at each output
        four_kt = 4.0 * `P_K * $temperature;
        I(z) <+ white_noise(four_kt * nf_gm1 * g_gm1, "gm1");
        I(z) <+ white_noise(four_kt * nf_gm2p * g_gm2p, "gm2p");
        I(z) <+ white_noise(four_kt * nf_gqz * g_gqz, "gqz");
        I(p) <+ white_noise(four_kt * nf_gm2n * g_gm2n, "gm2n");
        I(p) <+ white_noise(four_kt * nf_gra * g_gra, "gra");
        I(p) <+ white_noise(four_kt * nf_grb * g_grb, "grb");
        I(p) <+ white_noise(four_kt * nf_gqp * g_gqp, "gqp");
    end
endmodule

// sokel_limiter: the comparator as a continuous limiter about mid-swing
// the logic and an xspice bridge do the sampling, since transition and cross do not work here
module sokel_limiter(inp, inn, out);
    inout inp, inn, out;
    electrical inp, inn, out;

    parameter real gain = 100.0;
    parameter real offset = 0.0;
    parameter real low = 0.0;
    parameter real swing = 1.8 from (0:inf);

    analog begin
        V(out) <+ low + swing / 2.0 * (1.0 + tanh(2.0 * gain * (V(inp, inn) - offset) / swing));
    end
endmodule
