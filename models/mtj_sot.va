//----------------------------------------------------------------------------
// mtj_sot.va  SOT-MTJ bench compact model
//----------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module mtj_sot(T, S1, S2);
    inout T, S1, S2;
    electrical T, S1, S2;
    electrical x;

    //--- device card ---------------------------------------------------------
    parameter real rp     = 3.47e3  from (0:inf);
    parameter real rstrip = 600.0   from (0:inf);
    parameter real ith    = 100e-6  from [0:inf);
    parameter real qflip  = 200e-15 from (0:inf);

    // Barrier of equation 3 of "Novel Radiation Hardened SOT-MRAM Read
    // Circuit for Multi-Node Upset Tolerance" (section II). The nominal
    // R_P is fixed by rp, so tox and phi only set how R_P follows dtox.
    // Assumed MgO figures: 0.85 nm thick, 0.4 eV barrier height, free
    // electron mass, which gives R_P about 14 % up for dtox = +2 %.
    parameter real tox    = 0.85e-9 from (0:inf);
    parameter real phi    = 0.4     from (0:inf);

    //--- smoothing -----------------------------------------------------------
    parameter real ismooth = 1e-6   from (0:inf);
    parameter real xstep   = 0.05   from (0:inf);
    parameter real xbound  = 0.02   from (0:inf);

    //--- instance ------------------------------------------------------------
    (* type="instance" *) parameter real pol   = 1.0 from [-1:1];
    (* type="instance" *) parameter real state = 0.0 from [0:1];
    (* type="instance" *) parameter real tmr   = 1.5 from [0:inf);
    (* type="instance" *) parameter real dtmr  = 0.0 from (-1:inf);
    (* type="instance" *) parameter real dtox  = 0.0 from (-1:1);

    real mass, alpha, rp_eff, tmr_eff, x0;
    real istrip, zup, zdown, oup, odown, toward_ap, toward_p;
    real xs, rbar;

    analog begin
        //--- barrier -----------------------------------------------------------
        mass    = 9.1093837e-31;
        alpha   = 2.0 * sqrt(2.0 * mass * `P_Q * phi) * 2.0 * `M_PI / `P_H;
        rp_eff  = rp * (1.0 + dtox) * exp(alpha * tox * dtox);
        tmr_eff = tmr * (1.0 + dtmr);

        xs   = V(x);
        rbar = rp_eff * (1.0 + tmr_eff * 0.5 * (1.0 + tanh(xs / xstep)));
        I(T, S2) <+ V(T, S2) / rbar;

        //--- strip ---------------------------------------------------------------
        istrip = V(S1, S2) / rstrip;
        I(S1, S2) <+ istrip;

        //--- over-threshold drive ----------------------------------------------
        // Softplus on each side of the threshold, written so exp never
        // overflows.
        zup   = (istrip - ith) / ismooth;
        zdown = (-istrip - ith) / ismooth;
        if (zup > 0.0)
            oup = ismooth * (zup + ln(1.0 + exp(-zup)));
        else
            oup = ismooth * ln(1.0 + exp(zup));
        if (zdown > 0.0)
            odown = ismooth * (zdown + ln(1.0 + exp(-zdown)));
        else
            odown = ismooth * ln(1.0 + exp(zdown));

        toward_ap = 0.5 * (1.0 + pol) * oup + 0.5 * (1.0 - pol) * odown;
        toward_p  = 0.5 * (1.0 - pol) * oup + 0.5 * (1.0 + pol) * odown;

        //--- state ---------------------------------------------------------------
        // Each window is exactly 1 away from its rail and changes sign past
        // it, so x is held at +-1 without a hard clamp. A transient's
        // operating point runs as analysis "tran", so t = 0 is used as well
        // to pin x to its preset.
        x0 = 2.0 * state - 1.0;
        I(x) <+ qflip * ddt(V(x));
        if (analysis("static") || $abstime <= 0.0)
            I(x) <+ V(x) - x0;
        else
            I(x) <+ toward_p  * tanh((1.0 + xs) / xbound)
                    - toward_ap * tanh((1.0 - xs) / xbound);
    end
endmodule
