// ----------------------------------------------------------------------------
// navy_amp.va    behavioural model of the two-stage amplifier with its bias
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// smooth ramp, ln(1 + e^u), written so that it never overflows
`define softplus(u) (max((u), 0.0) + ln(1.0 + exp(-abs(u))))

// a value in the present range, from its three parameters
`define mix(slow, mid, fast) (wslow * (slow) + wmid * (mid) + wfast * (fast))

module navy_amp(vdd, vss, inp, inn, out, fast, mid, chop);

    inout vdd, vss, inp, inn, out, fast, mid, chop;
    electrical vdd, vss, inp, inn, out, fast, mid, chop;
    electrical fold, mirror, x, cz, lag, fstate, mstate, mlead, flead, mcharge, fcharge;

    // ------------------------------------------------------------------------
    // First stage
    // ------------------------------------------------------------------------
    parameter real gm1_slow     = 6.0e-6   from (0:inf);    // input pair transconductance
    parameter real gm1_mid      = 20.0e-6  from (0:inf);
    parameter real gm1_fast     = 40.0e-6  from (0:inf);
    parameter real i1_slow      = 0.5e-6   from (0:inf);    // largest output current
    parameter real i1_mid       = 2.0e-6   from (0:inf);
    parameter real i1_fast      = 4.0e-6   from (0:inf);
    parameter real r1_slow      = 200.0e6  from (0:inf);    // resistance at X
    parameter real r1_mid       = 60.0e6   from (0:inf);
    parameter real r1_fast      = 30.0e6   from (0:inf);
    parameter real c1_slow      = 50.0e-15 from [0:inf);    // capacitance at X
    parameter real c1_mid       = 50.0e-15 from [0:inf);
    parameter real c1_fast      = 50.0e-15 from [0:inf);
    parameter real tau1_slow    = 60.0e-9  from (0:inf);    // delay of the folding nodes
    parameter real tau1_mid     = 40.0e-9  from (0:inf);
    parameter real tau1_fast    = 30.0e-9  from (0:inf);
    parameter real tmir_slow    = 300.0e-9 from (0:inf);    // mirror pole time constant
    parameter real tmir_mid     = 70.0e-9  from (0:inf);
    parameter real tmir_fast    = 30.0e-9  from (0:inf);

    // input offset
    parameter real vos_slow     = 0.0      from (-inf:inf); // part that CHOP flips, with CHOP low
    parameter real vos_mid      = 0.0      from (-inf:inf);
    parameter real vos_fast     = 0.0      from (-inf:inf);
    parameter real vres_slow    = 0.0      from (-inf:inf); // part that CHOP leaves
    parameter real vres_mid     = 0.0      from (-inf:inf);
    parameter real vres_fast    = 0.0      from (-inf:inf);

    // X cannot leave OUT1's range
    parameter real xlow_slow    = 0.05     from (-inf:inf);
    parameter real xlow_mid     = 0.05     from (-inf:inf);
    parameter real xlow_fast    = 0.05     from (-inf:inf);
    parameter real xhigh_slow   = 1.3      from (-inf:inf);
    parameter real xhigh_mid    = 1.3      from (-inf:inf);
    parameter real xhigh_fast   = 1.3      from (-inf:inf);
    parameter real gclamp       = 1.0e-3   from (0:inf);
    parameter real vclamp       = 0.01     from (0:inf);

    // ------------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------------
    parameter real gm2_slow     = 20.0e-6  from (0:inf);    // driver transconductance at rest
    parameter real gm2_mid      = 70.0e-6  from (0:inf);
    parameter real gm2_fast     = 130.0e-6 from (0:inf);
    parameter real isrc_slow    = 0.75e-6  from (0:inf);    // class-A source current
    parameter real isrc_mid     = 3.0e-6   from (0:inf);
    parameter real isrc_fast    = 6.0e-6   from (0:inf);
    parameter real x0_slow      = 0.40     from (-inf:inf); // X at rest (driver Vgs)
    parameter real x0_mid       = 0.43     from (-inf:inf);
    parameter real x0_fast      = 0.45     from (-inf:inf);
    parameter real vk_slow      = 0.04     from (0:inf);    // driver knee, about n kT/q
    parameter real vk_mid       = 0.04     from (0:inf);
    parameter real vk_fast      = 0.04     from (0:inf);
    parameter real vt_slow      = 0.40     from (-inf:inf); // driver knee position
    parameter real vt_mid       = 0.40     from (-inf:inf);
    parameter real vt_fast      = 0.40     from (-inf:inf);
    parameter real ro_slow      = 10.0e6   from (0:inf);    // output resistance
    parameter real ro_mid       = 3.0e6    from (0:inf);
    parameter real ro_fast      = 1.5e6    from (0:inf);
    parameter real co_slow      = 50.0e-15 from [0:inf);    // own capacitance at OUT
    parameter real co_mid       = 50.0e-15 from [0:inf);
    parameter real co_fast      = 50.0e-15 from [0:inf);
    parameter real cc_slow      = 0.7e-12  from (0:inf);    // Miller capacitor
    parameter real cc_mid       = 0.7e-12  from (0:inf);
    parameter real cc_fast      = 0.7e-12  from (0:inf);
    parameter real rz_slow      = 400.0e3  from [0:inf);    // nulling resistor
    parameter real rz_mid       = 120.0e3  from [0:inf);
    parameter real rz_fast      = 60.0e3   from [0:inf);
    parameter real icz_slow     = 0.1      from (0:inf);    // inversion of Rz's channel at rest
    parameter real icz_mid      = 0.4      from (0:inf);
    parameter real icz_fast     = 0.8      from (0:inf);
    parameter real vsat         = 0.1      from (0:inf);    // swing knee at either rail
    parameter real vrest        = 0.6      from (-inf:inf); // OUT where the driver sinks isrc

    // ------------------------------------------------------------------------
    // Inputs, noise, supply and range
    // ------------------------------------------------------------------------
    parameter real cin_slow     = 30.0e-15 from [0:inf);    // capacitance of each input
    parameter real cin_mid      = 30.0e-15 from [0:inf);
    parameter real cin_fast     = 30.0e-15 from [0:inf);
    parameter real cdiff_slow   = 50.0e-15 from [0:inf);    // capacitance between the inputs
    parameter real cdiff_mid    = 50.0e-15 from [0:inf);
    parameter real cdiff_fast   = 50.0e-15 from [0:inf);
    parameter real clag_slow    = 0.0      from (-inf:inf); // between the inputs, change above tlag
    parameter real clag_mid     = 0.0      from (-inf:inf);
    parameter real clag_fast    = 0.0      from (-inf:inf);
    parameter real tlag_slow    = 0.5e-6   from (0:inf);    // corner of that change
    parameter real tlag_mid     = 0.5e-6   from (0:inf);
    parameter real tlag_fast    = 0.5e-6   from (0:inf);
    parameter real en_slow      = 60.0e-9  from [0:inf);    // white input noise, V/sqrt(Hz)
    parameter real en_mid       = 35.0e-9  from [0:inf);
    parameter real en_fast      = 25.0e-9  from [0:inf);
    parameter real fcorner_slow = 100.0    from [0:inf);    // 1/f corner, Hz
    parameter real fcorner_mid  = 250.0    from [0:inf);
    parameter real fcorner_fast = 500.0    from [0:inf);
    parameter real iq_slow      = 3.5e-6   from [0:inf);    // supply current
    parameter real iq_mid       = 9.5e-6   from [0:inf);
    parameter real iq_fast      = 17.0e-6  from [0:inf);
    parameter real trange       = 50.0e-9  from (0:inf);    // slices switching on or off

    // ------------------------------------------------------------------------
    // Switching charge of the enable groups
    // ------------------------------------------------------------------------
    // Group M (slices 1 to 3) is on while FAST or MID is high, group F
    // (slices 4 to 7) while FAST is high. Each charge is the one that lands
    // on its node as the group turns on or off, positive into the node. The
    // charge on MIRD reaches X through the mirror's pole, as a current of
    // q/tmir that decays with tmir; positive pulls X down.
    parameter real qx_m_on      = 0.0      from (-inf:inf);
    parameter real qx_m_off     = 0.0      from (-inf:inf);
    parameter real qout_m_on    = 0.0      from (-inf:inf);
    parameter real qout_m_off   = 0.0      from (-inf:inf);
    parameter real qmir_m_on    = 0.0      from (-inf:inf);
    parameter real qmir_m_off   = 0.0      from (-inf:inf);
    parameter real tq_m_on      = 20.0e-9  from (0:inf);    // delay of the charge
    parameter real tq_m_off     = 20.0e-9  from (0:inf);
    parameter real qx_f_on      = 0.0      from (-inf:inf);
    parameter real qx_f_off     = 0.0      from (-inf:inf);
    parameter real qout_f_on    = 0.0      from (-inf:inf);
    parameter real qout_f_off   = 0.0      from (-inf:inf);
    parameter real qmir_f_on    = 0.0      from (-inf:inf);
    parameter real qmir_f_off   = 0.0      from (-inf:inf);
    parameter real tq_f_on      = 20.0e-9  from (0:inf);
    parameter real tq_f_off     = 20.0e-9  from (0:inf);

    real high_fast, high_mid, wslow, wmid, wfast;
    real gm1, i1max, tau1, tmir, r1, c1, xlow, xhigh, chop_sign, vos;
    real gm2, isrc, x0, vk, vt, ro, co, cc, rz, icz, charge0, pinch0, pinch, charge, channel;
    real cin, cdiff, clag, tlag, en, fcorner, iq;
    real i1, idrv, rest;
    real enable_m, enable_f, tq_m, tq_f, rate_m, rate_f;

    analog begin

        // range weights follow the pins as the slices switch
        high_fast = 0.5 * (1.0 + tanh((V(fast, vss) - 0.5 * V(vdd, vss)) / 0.05));
        high_mid  = 0.5 * (1.0 + tanh((V(mid, vss) - 0.5 * V(vdd, vss)) / 0.05));
        I(fstate) <+ (V(fstate) - high_fast) / trange;
        I(fstate) <+ ddt(V(fstate));
        I(mstate) <+ (V(mstate) - (1.0 - high_fast) * high_mid) / trange;
        I(mstate) <+ ddt(V(mstate));
        wfast = V(fstate);
        wmid  = V(mstate);
        wslow = 1.0 - wfast - wmid;

        // switching charge: each group's state follows its enable through
        // two lags of the group's delay, so the charge arrives at the
        // state's rate and peaks one delay after the edge
        enable_m = high_fast + high_mid - high_fast * high_mid;
        enable_f = high_fast;
        tq_m = (enable_m > V(mcharge)) ? tq_m_on : tq_m_off;
        tq_f = (enable_f > V(fcharge)) ? tq_f_on : tq_f_off;
        I(mlead) <+ -(enable_m - V(mlead)) / tq_m;
        I(mlead) <+ ddt(V(mlead));
        I(flead) <+ -(enable_f - V(flead)) / tq_f;
        I(flead) <+ ddt(V(flead));
        rate_m = (V(mlead) - V(mcharge)) / tq_m;
        rate_f = (V(flead) - V(fcharge)) / tq_f;
        I(mcharge) <+ -rate_m;
        I(mcharge) <+ ddt(V(mcharge));
        I(fcharge) <+ -rate_f;
        I(fcharge) <+ ddt(V(fcharge));
        I(vss, x)   <+ qx_m_on * max(rate_m, 0.0) - qx_m_off * min(rate_m, 0.0)
                     + qx_f_on * max(rate_f, 0.0) - qx_f_off * min(rate_f, 0.0);
        I(vss, out) <+ qout_m_on * max(rate_m, 0.0) - qout_m_off * min(rate_m, 0.0)
                     + qout_f_on * max(rate_f, 0.0) - qout_f_off * min(rate_f, 0.0);
        I(vss, mirror) <+ qmir_m_on * max(rate_m, 0.0) - qmir_m_off * min(rate_m, 0.0)
                        + qmir_f_on * max(rate_f, 0.0) - qmir_f_off * min(rate_f, 0.0);

        // parameters of the present range
        gm1     = `mix(gm1_slow, gm1_mid, gm1_fast);
        i1max   = `mix(i1_slow, i1_mid, i1_fast);
        r1      = `mix(r1_slow, r1_mid, r1_fast);
        c1      = `mix(c1_slow, c1_mid, c1_fast);
        tau1    = `mix(tau1_slow, tau1_mid, tau1_fast);
        tmir    = `mix(tmir_slow, tmir_mid, tmir_fast);
        xlow    = `mix(xlow_slow, xlow_mid, xlow_fast);
        xhigh   = `mix(xhigh_slow, xhigh_mid, xhigh_fast);
        gm2     = `mix(gm2_slow, gm2_mid, gm2_fast);
        isrc    = `mix(isrc_slow, isrc_mid, isrc_fast);
        x0      = `mix(x0_slow, x0_mid, x0_fast);
        vk      = `mix(vk_slow, vk_mid, vk_fast);
        vt      = `mix(vt_slow, vt_mid, vt_fast);
        ro      = `mix(ro_slow, ro_mid, ro_fast);
        co      = `mix(co_slow, co_mid, co_fast);
        cc      = `mix(cc_slow, cc_mid, cc_fast);
        rz      = `mix(rz_slow, rz_mid, rz_fast);
        icz     = `mix(icz_slow, icz_mid, icz_fast);
        cin     = `mix(cin_slow, cin_mid, cin_fast);
        cdiff   = `mix(cdiff_slow, cdiff_mid, cdiff_fast);
        clag    = `mix(clag_slow, clag_mid, clag_fast);
        tlag    = `mix(tlag_slow, tlag_mid, tlag_fast);
        en      = `mix(en_slow, en_mid, en_fast);
        fcorner = `mix(fcorner_slow, fcorner_mid, fcorner_fast);
        iq      = `mix(iq_slow, iq_mid, iq_fast);

        // input offset, its chopped part flipped while CHOP is high
        chop_sign = -tanh((V(chop, vss) - 0.5 * V(vdd, vss)) / 0.05);
        vos = `mix(vres_slow, vres_mid, vres_fast) + chop_sign * `mix(vos_slow, vos_mid, vos_fast);

        // first stage, limited to its tail current and delayed by the
        // folding nodes; fold carries the current at 1 V per uA
        i1 = i1max * tanh(gm1 * (V(inp, inn) + vos) / i1max);
        I(fold, vss) <+ V(fold, vss) / 1.0e6 - i1;
        I(fold, vss) <+ ddt(tau1 * V(fold, vss) / 1.0e6);

        // half of it reaches X through the mirror, behind its pole
        I(mirror, vss) <+ (V(mirror, vss) - 0.5 * V(fold, vss)) / 1.0e6;
        I(mirror, vss) <+ ddt(tmir * V(mirror, vss) / 1.0e6);
        I(x, vss) <+ (0.5 * V(fold, vss) + V(mirror, vss)) / 1.0e6;
        I(x, vss) <+ (V(x, vss) - x0) / r1;
        I(x, vss) <+ ddt(c1 * V(x, vss));

        // OUT1's range
        I(x, vss) <+ gclamp * vclamp * `softplus((V(x, vss) - xhigh) / vclamp);
        I(x, vss) <+ -gclamp * vclamp * `softplus((xlow - V(x, vss)) / vclamp);

        // Miller capacitor behind its nulling resistor. Rz is a triode nfet
        // whose gate sits one replica Vgs above OUT1's rest, so its
        // conductance follows the channel's charge as X and CZ move (EKV,
        // q = ln(1 + e^(v/2)), g ~ q (1 - e^-q)). It grows about sevenfold
        // while OUT1 falls 0.12 V in a rising step, which holds OUT1 up.
        // The pinch-off level is kept within 6 kT/q below its rest.
        charge0 = sqrt(icz);
        pinch0  = 2.0 * ln(exp(charge0) - 1.0);
        pinch   = pinch0 + (x0 - 0.5 * (V(x, vss) + V(cz, vss))) / $vt;
        pinch   = pinch0 - 6.0 + `softplus(pinch - pinch0 + 6.0);
        charge  = `softplus(0.5 * pinch);
        channel = charge * (1.0 - exp(-charge)) / (charge0 * (1.0 - exp(-charge0)));
        I(x, cz) <+ V(x, cz) * channel / max(rz, 1.0);
        I(cz, out) <+ ddt(cc * V(cz, out));

        // driver, off below its knee, and class-A source
        rest = `softplus((x0 - vt) / vk);
        idrv = isrc * `softplus((V(x, vss) - vt) / vk) / rest;
        I(out, vss) <+ idrv * tanh(max(V(out, vss), -10 * vsat) / vsat);
        I(vdd, out) <+ isrc * tanh(max(V(vdd, out), -10 * vsat) / vsat);
        I(out, vss) <+ (V(out, vss) - vrest) / ro;
        I(out, vss) <+ ddt(co * V(out, vss));

        // input capacitance; the pair's gate-source share sits between
        // the inputs, because TAIL follows their common mode, and part of
        // it only shows above TAIL's corner
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
        I(inp, inn) <+ ddt(cdiff * V(inp, inn));
        I(lag, vss) <+ V(lag, vss) - V(inp, inn);
        I(lag, vss) <+ ddt(tlag * V(lag, vss));
        I(inp, inn) <+ ddt(clag * (V(inp, inn) - V(lag, vss)));

        // input noise, carried to X through gm1
        I(x, vss) <+ white_noise(gm1 * gm1 * en * en, "white");
        I(x, vss) <+ flicker_noise(gm1 * gm1 * en * en * fcorner, 1.0, "flicker");

        // bias and first-stage current, less what the source already draws
        I(vdd, vss) <+ max(iq - isrc, 0.0);
    end

endmodule
