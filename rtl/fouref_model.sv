// Fouref real-number model

`timescale 1ns/1ps

module fouref_model #(
    // Defaults are the fit that scripts/model_bench.py wrote at tt (doc/model.md names the run).
    // The bench overrides them with its own fit at each corner.

    // npn arrays: VBE = NF(T) VT ln(I / IS(T)), NF(T) = NF (1 + TNF dT),
    // ln IS(T) = LNIS + XTI ln(T / T0) + EGK (1 / T0 - 1 / T)
    parameter real NF1   = 1.02346,
    parameter real TNF1  = 0.000169799,
    parameter real LNIS1 = -35.4836,
    parameter real XTI1  = 2.22491,
    parameter real EGK1  = 12048.7,
    parameter real NF2   = 1.0243,
    parameter real TNF2  = 0.000183375,
    parameter real LNIS2 = -33.3882,
    parameter real XTI2  = 2.12971,
    parameter real EGK2  = 12088.9,

    // resistor strings at T0 (ohm) and the rppd's temperature coefficients
    parameter real R0    = 108161.0,
    parameter real R1    = 953786.0,
    parameter real R2    = 953786.0,
    parameter real R3    = 457262.0,   // at trim code 000
    parameter real RT    = 2998.85,    // one trim unit of R3
    parameter real TCR1  = 0.000162027,
    parameter real TCR2  = 3.97152e-07,
    parameter real KTAP  = 0.505155,   // tap ratio of R1 and R2 at the op-amp's inputs

    // op-amp offset at its inputs, V(inm) - V(inp) (V), mirror ratios, bias bleed into node a (A)
    // each as X + X_T dT + X_T2 dT^2
    parameter real VOS    = 0.000124922,
    parameter real VOS_T  = -3.79579e-07,
    parameter real VOS_T2 = 9.32866e-09,
    parameter real M9     = 0.999812,
    parameter real M9_T   = 1.26287e-06,
    parameter real M9_T2  = -4.99724e-10,
    parameter real M10    = 1.00048,
    parameter real M10_T  = -1.57558e-05,
    parameter real M10_T2 = 8.41938e-08,
    parameter real IBL    = 1.01116e-08,
    parameter real IBL_T  = 3.20823e-11,
    parameter real IBL_T2 = 2.13129e-14,

    // supply rejection: A_LOOP at DC rising by A_MID above F_LOOP, rolled off above F_ROLL, and the
    // coupling A_COUPLE above F_COUPLE
    parameter real VDD0     = 1.2,
    parameter real A_LOOP   = 0.00110079,
    parameter real A_MID    = 0.0023747,
    parameter real F_LOOP   = 135.816,
    parameter real F_ROLL   = 495677.0,
    parameter real A_COUPLE = 0.00198306,
    parameter real F_COUPLE = 84102.8,

    // output filter Rf Cf (Hz)
    parameter real F_FILTER = 119.61,

    // start-up: vraw toward POR_LEVEL x final while por, then toward final; vref toward
    // (1 + PRE_ERR) x vraw while fast, stepped by REL_STEP as fast falls
    // Fitted at tt by signoff sim signoff/fouref.toml model --corner tt,ss,ff -j 2 on commit cfcc5eb
    // (extracted core).
    parameter real TAU_POR   = 3.86683e-07, // s
    parameter real POR_LEVEL = 1.69548,
    parameter real TAU_CORE  = 1.90281e-06, // s
    parameter real TAU_FAST  = 2.64329e-06, // s
    parameter real PRE_ERR   = -0.00482687,
    parameter real REL_STEP  = 0.00283365,  // V

    // vraw's fall in power-down (s), typed, because the start-up record holds no power-down
    parameter real TAU_OFF   = 2.0e-6,

    parameter real STEP = 100e-9     // s
) (
    input  real  temp_c,
    input  real  vdd,
    input  logic pd, dis, por, fast,
    input  logic [2:0] trim,
    output real  vref
);

    // dis changes nothing here. In the circuit it only discharges the bias generator's start-up
    // capacitor, which the model does not carry, while pd holds the core off.

    localparam real T0C = 27.0;
    localparam real KELVIN = 273.15;
    localparam real K_Q = 8.617333e-5;   // Boltzmann constant over the electron charge (V/K)
    localparam real TWO_PI = 6.283185307;

    integer code;   // trim code v, -4 .. +3, as last read from the pins

    // forward voltage of one array
    function automatic real vbe(input real current, input real t_c, input real nf, input real tnf,
                                input real lnis, input real xti, input real egk);
        real t, vt, ln_is;
        t = t_c + KELVIN;
        vt = K_Q * t;
        ln_is = lnis + xti * $ln(t / (T0C + KELVIN)) + egk * (1.0 / (T0C + KELVIN) - 1.0 / t);
        return nf * (1.0 + tnf * (t_c - T0C)) * vt * ($ln(current) - ln_is);
    endfunction

    function automatic real vbe1(input real current, input real t_c);
        return vbe(current, t_c, NF1, TNF1, LNIS1, XTI1, EGK1);
    endfunction

    function automatic real vbe2(input real current, input real t_c);
        return vbe(current, t_c, NF2, TNF2, LNIS2, XTI2, EGK2);
    endfunction

    function automatic real quadratic(input real c0, input real c1, input real c2, input real t_c);
        return c0 + c1 * (t_c - T0C) + c2 * (t_c - T0C) * (t_c - T0C);
    endfunction

    function automatic real r_scale(input real t_c);
        return quadratic(1.0, TCR1, TCR2, t_c);
    endfunction

    // Q2's current under R0 for a given V(b): VB = VBE2(I2) + I2 R0
    function automatic real q2_current(input real vb, input real t_c);
        real lo, hi, mid;
        lo = -40.0;
        hi = -9.0;
        repeat (80) begin
            mid = 0.5 * (lo + hi);
            if (vbe2($exp(mid), t_c) + $exp(mid) * R0 * r_scale(t_c) > vb) hi = mid;
            else lo = mid;
        end
        return $exp(0.5 * (lo + hi));
    endfunction

    // Q1's current that balances node b against M9's copy of M8
    // M8 feeds Q1, R1 and the bleed's share at node a; M9 = M9 x M8 feeds Q2 with R0, and R2.
    function automatic real q1_current(input real t_c);
        real lo, hi, mid, i1, va, vb, i2, i8, rs, vos, m9;
        rs = r_scale(t_c);
        vos = quadratic(VOS, VOS_T, VOS_T2, t_c);
        m9 = quadratic(M9, M9_T, M9_T2, t_c);
        lo = -30.0;
        hi = -11.0;
        repeat (80) begin
            mid = 0.5 * (lo + hi);
            i1 = $exp(mid);
            va = vbe1(i1, t_c);
            vb = va - vos / KTAP;
            i2 = q2_current(vb, t_c);
            i8 = i1 + va / (R1 * rs) - bleed(t_c);
            if (m9 * i8 > i2 + vb / (R2 * rs)) hi = mid;
            else lo = mid;
        end
        return $exp(0.5 * (lo + hi));
    endfunction

    function automatic real bleed(input real t_c);
        return quadratic(IBL, IBL_T, IBL_T2, t_c);
    endfunction

    // R3 at T0 for the trim code
    function automatic real r3_trimmed();
        return R3 + code * RT;
    endfunction

    // operating point of the core: V(a), V(b), M8's current, VREF and the arrays' currents
    // With M9 = M10 = 1, no offset and no bleed, VREF is (R3/R1) [VBE1 + (R1/R0) dVBE].
    task automatic core(input real t_c, output real va, output real vb, output real i8, output real vout,
                        output real i1, output real i2);
        real rs, dv, vos, gain, r3;
        rs = r_scale(t_c);
        r3 = r3_trimmed();
        vos = quadratic(VOS, VOS_T, VOS_T2, t_c);
        gain = quadratic(M10, M10_T, M10_T2, t_c) / quadratic(M9, M9_T, M9_T2, t_c);
        i1 = q1_current(t_c);
        va = vbe1(i1, t_c);
        vb = va - vos / KTAP;
        i2 = q2_current(vb, t_c);
        i8 = i1 + va / (R1 * rs) - bleed(t_c);
        dv = va - vbe2(i2, t_c);
        vout = gain * (r3 / R1) * (va * (R1 / R2) + (R1 / R0) * dv) - gain * (vos / KTAP) * (r3 / R0 + r3 / R2);
    endtask

    // one first-order step of a low-pass toward x
    function automatic real low_pass(input real state, input real x, input real f);
        return x + (state - x) * $exp(-TWO_PI * f * STEP);
    endfunction

    real vraw, vout, ripple_loop, ripple_filter, ripple_couple, final_value, last_temp;
    real target, tau, ripple, node_a, node_b, mirror, q1, q2;
    logic fast_before;
    logic [2:0] last_trim;
    bit resolve;

    initial begin
        vraw = 0.0;
        vout = 0.0;
        ripple_loop = 0.0;
        ripple_filter = 0.0;
        ripple_couple = 0.0;
        last_temp = -1.0e9;
        last_trim = 3'bxxx;
        code = 0;
        fast_before = 1'b0;
        vref = 0.0;
    end

    // step the core, the output and the rejection filter
    always #(STEP * 1e9) begin
        // read the trim code v = trim0 + 2 trim1 - 4 trim2 (-4 .. +3)
        // An unknown bit leaves the last code in place, and is reported once each time the pins change.
        resolve = 1'b0;
        if (trim !== last_trim) begin
            if ($isunknown(trim)) $error("fouref_model: trim is %b, VREF keeps code %0d", trim, code);
            else code = int'(trim[0]) + 2 * int'(trim[1]) - 4 * int'(trim[2]);
            last_trim = trim;
            resolve = 1'b1;
        end

        // solve the core again only when the temperature or the code moves
        if (temp_c != last_temp || resolve) begin
            core(temp_c, node_a, node_b, mirror, final_value, q1, q2);
            last_temp = temp_c;
        end

        // core: off in power-down, pulled up while por, else toward its settled value
        if (pd) begin
            target = 0.0;
            tau = TAU_OFF;
        end else if (por) begin
            target = final_value * POR_LEVEL;
            tau = TAU_POR;
        end else begin
            target = final_value;
            tau = TAU_CORE;
        end
        vraw = target + (vraw - target) * $exp(-STEP / tau);

        // output: pre-charged while fast, else filtered
        if (fast) begin
            target = vraw * (1.0 + PRE_ERR);
            tau = TAU_FAST;
        end else begin
            target = vraw;
            tau = 1.0 / (TWO_PI * F_FILTER);
        end
        vout = target + (vout - target) * $exp(-STEP / tau);

        // add the copies' channel charge as the pre-charge lets go
        if (fast_before && !fast) vout = vout + REL_STEP;
        fast_before = fast;

        // supply ripple in three bands, only while the core runs
        if (pd) begin
            ripple_loop = vdd - VDD0;
            ripple_filter = 0.0;
            ripple_couple = vdd - VDD0;
        end else begin
            ripple_loop = low_pass(ripple_loop, vdd - VDD0, F_LOOP);
            ripple_filter = low_pass(ripple_filter,
                                     A_LOOP * (vdd - VDD0) + A_MID * (vdd - VDD0 - ripple_loop), F_ROLL);
            ripple_couple = low_pass(ripple_couple, vdd - VDD0, F_COUPLE);
        end
        ripple = pd ? 0.0 : ripple_filter + A_COUPLE * (vdd - VDD0 - ripple_couple);
        vref = vout + ripple;
    end

endmodule
