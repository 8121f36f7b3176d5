`include "constants.vams"
`include "disciplines.vams"

module tacref_va(VDD, VSS, EN, RANGE, TRIM3, TRIM2, TRIM1, TRIM0, VREF, IOUT);
    inout VDD, VSS, EN, RANGE, TRIM3, TRIM2, TRIM1, TRIM0, VREF, IOUT;
    electrical VDD, VSS, EN, RANGE, TRIM3, TRIM2, TRIM1, TRIM0, VREF, IOUT;

    // Q1 and the eight-unit Q2, each Ie = Is(T) exp(VBE / (nf VT))
    parameter real is1 = 1e-17 from (0:inf);
    parameter real eg1 = 1.12 from (0:inf);
    parameter real xti1 = 3.0;
    parameter real nf1 = 1.0 from (0:inf);
    parameter real is2 = 8e-17 from (0:inf);
    parameter real eg2 = 1.12 from (0:inf);
    parameter real xti2 = 3.0;
    parameter real nf2 = 1.0 from (0:inf);
    parameter real tnom = 27.0;

    // resistors, R(T) = r0 (1 + tc1 dT + tc2 dT^2)
    parameter real r2 = 24.75e3 from (0:inf);
    parameter real r2_tc1 = 0.0;
    parameter real r2_tc2 = 0.0;
    parameter real rs_a = 247.5e3 from (0:inf);
    parameter real rs_a_tc1 = 0.0;
    parameter real rs_a_tc2 = 0.0;
    parameter real rs_b = 247.5e3 from (0:inf);
    parameter real rs_b_tc1 = 0.0;
    parameter real rs_b_tc2 = 0.0;
    parameter real rout = 100e3 from (0:inf);
    parameter real rout_tc1 = 0.0;
    parameter real rout_tc2 = 0.0;

    // core amplifier offset, V(TA) - V(TB), and the string taps it acts through
    parameter real vos = 0.0;
    parameter real tap_a = 0.93 from (0:1];
    parameter real tap_b = 0.93 from (0:1];

    // step of the A tap per code as a share of the string; a positive code selects a higher node
    // of the string and raises VREF
    parameter real delta = 0.0 from (-0.01:0.01);

    // copies of the second branch's current into the first, VREF and IOUT (per range)
    parameter real copy_a = 1.0 from (0:inf);
    parameter real copy_vref = 1.0 from (0:inf);
    parameter real copy_low = 1.0 from (0:inf);
    parameter real copy_high = 4.0 from (0:inf);

    // supply current besides the two core branches and the outputs, per unit of branch current
    parameter real aux = 2.2 from [0:inf);

    // logic thresholds at half supply, output headroom knee
    parameter real vsmooth = 0.05 from (0:inf);
    parameter real vknee = 0.05 from (0:inf);

    real temp, t_ratio, dt, vt, is1_t, is2_t, r2_t, rs_a_t, rs_b_t, rout_t;
    real va, vb, iq1, iq2, ibranch, enable, high, ivref, iiout, vsupply;
    real bit3, bit2, bit1, bit0, code, tap_code;
    integer step;

    analog begin
        temp = $temperature;
        t_ratio = temp / (tnom + `P_CELSIUS0);
        dt = temp - (tnom + `P_CELSIUS0);
        vt = `P_K * temp / `P_Q;

        // saturation currents over temperature, SPICE form
        is1_t = is1 * pow(t_ratio, xti1 / nf1) * exp(eg1 / (nf1 * vt) * (t_ratio - 1.0));
        is2_t = is2 * pow(t_ratio, xti2 / nf2) * exp(eg2 / (nf2 * vt) * (t_ratio - 1.0));

        r2_t = r2 * (1.0 + r2_tc1 * dt + r2_tc2 * dt * dt);
        rs_a_t = rs_a * (1.0 + rs_a_tc1 * dt + rs_a_tc2 * dt * dt);
        rs_b_t = rs_b * (1.0 + rs_b_tc1 * dt + rs_b_tc2 * dt * dt);
        rout_t = rout * (1.0 + rout_tc1 * dt + rout_tc2 * dt * dt);

        // trim code, two's complement, each pin read at half the supply like EN and RANGE
        vsupply = V(VDD, VSS);
        bit3 = 0.5 * (1.0 + tanh((V(TRIM3, VSS) - 0.5 * vsupply) / vsmooth));
        bit2 = 0.5 * (1.0 + tanh((V(TRIM2, VSS) - 0.5 * vsupply) / vsmooth));
        bit1 = 0.5 * (1.0 + tanh((V(TRIM1, VSS) - 0.5 * vsupply) / vsmooth));
        bit0 = 0.5 * (1.0 + tanh((V(TRIM0, VSS) - 0.5 * vsupply) / vsmooth));
        code = -8.0 * bit3 + 4.0 * bit2 + 2.0 * bit1 + bit0;
        tap_code = tap_a + code * delta;

        // the amplifier holds tap_a V(A) - tap_b V(B) at its offset; Q1 takes the first branch
        // less its string's share, Q2 the second branch less its own, and dVBE drops across R2;
        // every term moves with the currents only through a logarithm, so a few passes settle it
        iq2 = nf1 * vt * ln(is2_t / is1_t) / r2_t;
        va = nf1 * vt * ln(iq2 / is1_t + 1.0);
        for (step = 0; step < 12; step = step + 1) begin
            vb = (tap_code * va - vos) / tap_b;
            iq1 = max(copy_a * (iq2 + vb / rs_b_t) - va / rs_a_t, 1e-12);
            va = nf1 * vt * ln(iq1 / is1_t + 1.0);
            vb = (tap_code * va - vos) / tap_b;
            iq2 = max((vb - nf2 * vt * ln(iq2 / is2_t + 1.0)) / r2_t, 1e-12);
        end
        ibranch = iq2 + vb / rs_b_t;

        enable = 0.5 * (1.0 + tanh((V(EN, VSS) - 0.5 * vsupply) / vsmooth));
        high = 0.5 * (1.0 + tanh((V(RANGE, VSS) - 0.5 * vsupply) / vsmooth));

        // sourced from VDD, falling off as the output nears the rail
        ivref = enable * copy_vref * ibranch * (1.0 - limexp(-V(VDD, VREF) / vknee));
        iiout = enable * ((1.0 - high) * copy_low + high * copy_high) * ibranch
                * (1.0 - limexp(-V(VDD, IOUT) / vknee));

        I(VDD, VREF) <+ ivref;
        I(VREF, VSS) <+ V(VREF, VSS) / rout_t;
        I(VDD, IOUT) <+ iiout;
        I(VDD, VSS) <+ enable * (2.0 + aux) * ibranch;
    end
endmodule
