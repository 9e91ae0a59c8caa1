// Dulmera behavioural model

`include "constants.vams"
`include "disciplines.vams"

// a code pin read as a bit against half the supply
`define BIT(pin) (1.0 / (1.0 + exp((0.5 * V(vdd, vss) - V(pin, vss)) / bit_width)))

module dulmera_va(vdd, vss, vref,
                  slope0, slope1, slope2, slope3, slope4, slope5, slope6, slope7,
                  value0, value1, value2, value3, value4, value5, value6, value7);
    inout vdd, vss, vref;
    input slope0, slope1, slope2, slope3, slope4, slope5, slope6, slope7;
    input value0, value1, value2, value3, value4, value5, value6, value7;
    electrical vdd, vss, vref;
    electrical slope0, slope1, slope2, slope3, slope4, slope5, slope6, slope7;
    electrical value0, value1, value2, value3, value4, value5, value6, value7;

    // temperatures in degC
    parameter real tnom = 27.0;

    // Q1 (2 units) against Q2 (16 units), Q3 (2 units)
    parameter real nf = 1.018 from (0:inf);
    parameter real tnf = 1.5e-4;
    parameter real area_ratio = 8.0 from (1:inf);
    parameter real dvbe_offset = 0.0;
    parameter real q1_units = 2.0 from (0:inf);
    parameter real q2_units = 16.0 from (0:inf);
    parameter real q3_units = 2.0 from (0:inf);

    // saturation currents of Q1 and Q3 and their temperature law
    parameter real is1 = 1.0e-17 from (0:inf);
    parameter real is3 = 1.0e-17 from (0:inf);
    parameter real xis = 2.3;
    parameter real ea = 1.056 from (0:inf);

    // collector-substrate leakage of one unit at tnom, and its band gap
    parameter real leak = 0.0 from [0:inf);
    parameter real leak_eg = 1.12 from (0:inf);

    // R2 and R3 at tnom, rppd temperature law
    parameter real r2 = 920.0e3 from (0:inf);
    parameter real r3 = 690.0e3 from (0:inf);
    parameter real rtc1 = 0.0;
    parameter real rtc2 = 0.0;

    // MC and MD against MB, and MD's output conductance relative to its current about vhold
    parameter real mirror_c = 0.5 from (0:inf);
    parameter real mirror_c_tc1 = 0.0;
    parameter real mirror_c_tc2 = 0.0;
    parameter real mirror_d = 1.0 from (0:inf);
    parameter real mirror_tc1 = 0.0;
    parameter real mirror_tc2 = 0.0;
    parameter real mirror_d_gout = 0.0;
    parameter real vhold = 0.5;

    // line sensitivity of VREF about vdd_nom
    parameter real vdd_nom = 3.3;
    parameter real line1 = 0.0;
    parameter real line1_tc1 = 0.0;
    parameter real line1_tc2 = 0.0;
    parameter real line2 = 0.0;

    // slope ladder and R1's fixed part: a bit at 1 puts its segment in circuit
    parameter real r1_fixed = 99.0e3 from (0:inf);
    parameter real r1_fixed_tc1 = 0.0;
    parameter real r1_fixed_tc2 = 0.0;
    parameter real r1_bit0 = 260.0;
    parameter real r1_bit1 = 520.0;
    parameter real r1_bit2 = 1040.0;
    parameter real r1_bit3 = 2080.0;
    parameter real r1_bit4 = 4160.0;
    parameter real r1_bit5 = 8320.0;
    parameter real r1_bit6 = 16640.0;
    parameter real r1_bit7 = 33280.0;
    parameter real r1_bit_tc1 = 0.0;
    parameter real r1_bit_tc2 = 0.0;

    // value ladder, R4 in all
    parameter real r4_fixed = 410.0e3 from (0:inf);
    parameter real r4_bit0 = 355.0;
    parameter real r4_bit1 = 710.0;
    parameter real r4_bit2 = 1420.0;
    parameter real r4_bit3 = 2840.0;
    parameter real r4_bit4 = 5680.0;
    parameter real r4_bit5 = 11360.0;
    parameter real r4_bit6 = 22720.0;
    parameter real r4_bit7 = 45440.0;
    parameter real r4_fixed_tc1 = 0.0;
    parameter real r4_fixed_tc2 = 0.0;
    parameter real r4_bit_tc1 = 0.0;
    parameter real r4_bit_tc2 = 0.0;

    // supply current
    parameter real idd = 5.0e-6 from [0:inf);
    parameter real idd_tc1 = 0.0;
    parameter real idd_tc2 = 0.0;
    parameter real idd_line = 0.0;

    // not fitted: code pin threshold width, and the supply below which VREF collapses
    parameter real bit_width = 0.02 from (0:inf);
    parameter real vdd_min = 1.6;
    parameter real vdd_edge = 0.05 from (0:inf);

    real t, t0, dt, vt, vt0, nft, supply;
    real r1, r4, r2t, r3t, rho;
    real leakage, extra, dvbe0, dvbe, iptat, is1t, is3t, vbe1, vbe3, ibranch, i3;
    real mirror_ct, mirror, line, imd, alive;
    integer k;

    analog begin
        t = $temperature;
        t0 = tnom + `P_CELSIUS0;
        dt = t - t0;
        vt = `P_K * t / `P_Q;
        vt0 = `P_K * t0 / `P_Q;
        supply = V(vdd, vss);

        // ladders against code and temperature
        r1 = r1_fixed * (1.0 + r1_fixed_tc1 * dt + r1_fixed_tc2 * dt * dt)
             + (`BIT(slope0) * r1_bit0 + `BIT(slope1) * r1_bit1 + `BIT(slope2) * r1_bit2
                + `BIT(slope3) * r1_bit3 + `BIT(slope4) * r1_bit4 + `BIT(slope5) * r1_bit5
                + `BIT(slope6) * r1_bit6 + `BIT(slope7) * r1_bit7)
             * (1.0 + r1_bit_tc1 * dt + r1_bit_tc2 * dt * dt);
        r4 = r4_fixed * (1.0 + r4_fixed_tc1 * dt + r4_fixed_tc2 * dt * dt)
             + (`BIT(value0) * r4_bit0 + `BIT(value1) * r4_bit1 + `BIT(value2) * r4_bit2
                + `BIT(value3) * r4_bit3 + `BIT(value4) * r4_bit4 + `BIT(value5) * r4_bit5
                + `BIT(value6) * r4_bit6 + `BIT(value7) * r4_bit7)
             * (1.0 + r4_bit_tc1 * dt + r4_bit_tc2 * dt * dt);
        rho = 1.0 + rtc1 * dt + rtc2 * dt * dt;
        r2t = r2 * rho;
        r3t = r3 * rho;

        // Q2's collectors leak more than Q1's, so Q1 runs above the PTAT current at high temperature
        leakage = leak * pow(t / t0, 3.0) * exp(leak_eg / vt0 - leak_eg / vt);
        extra = (q2_units - q1_units) * leakage;

        // PTAT current from the emitter-area ratio
        nft = nf * (1.0 + tnf * dt);
        dvbe0 = nft * vt * ln(area_ratio) + dvbe_offset;
        dvbe = dvbe0 + nft * vt * ln(1.0 + extra * r1 / dvbe0);
        iptat = dvbe / r1;

        // VBE1 at Q1's current
        is1t = is1 * pow(t / t0, xis / nf) * exp(-ea / (nf * vt) * (1.0 - t / t0));
        is3t = is3 * pow(t / t0, xis / nf) * exp(-ea / (nf * vt) * (1.0 - t / t0));
        vbe1 = nft * vt * ln((iptat + extra) / is1t);

        // VBE3 at the MC copy of the branch current plus the correction current through R3A and R3B
        mirror_ct = mirror_c * (1.0 + mirror_c_tc1 * dt + mirror_c_tc2 * dt * dt);
        vbe3 = vbe1;
        for (k = 0; k < 8; k = k + 1) begin
            ibranch = iptat + vbe1 / r2t + (vbe1 - vbe3) / r3t + q2_units * leakage;
            i3 = mirror_ct * ibranch + 2.0 * (vbe1 - vbe3) / r3t - q3_units * leakage;
            vbe3 = nft * vt * ln(i3 / is3t);
        end
        ibranch = iptat + vbe1 / r2t + (vbe1 - vbe3) / r3t + q2_units * leakage;

        // MD into R4, with the line sensitivity
        mirror = mirror_d * (1.0 + mirror_tc1 * dt + mirror_tc2 * dt * dt);
        line = 1.0 + (line1 + line1_tc1 * dt + line1_tc2 * dt * dt) * (supply - vdd_nom)
               + line2 * (supply - vdd_nom) * (supply - vdd_nom);
        alive = 1.0 / (1.0 + exp((vdd_min - supply) / vdd_edge));
        imd = alive * mirror * ibranch * line;

        // MD's current into R4, supply current
        I(vref, vss) <+ V(vref, vss) / r4 - imd * (1.0 + mirror_d_gout * (V(vref, vss) - vhold));
        I(vdd, vss) <+ alive * idd * (1.0 + idd_tc1 * dt + idd_tc2 * dt * dt)
                       * (1.0 + idd_line * (supply - vdd_nom));
    end
endmodule
