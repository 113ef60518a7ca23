// ----------------------------------------------------------------------------
// navy_amp.va    behavioural model of the two-stage amplifier with its bias
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

// smooth ramp, ln(1 + e^u), written so that it never overflows
`define softplus(u) (max((u), 0.0) + ln(1.0 + exp(-abs(u))))

// a value in the present range, from its slow and fast parameters
`define mix(slow, fast) ((slow) + range * ((fast) - (slow)))

module navy_amp(vdd, vss, inp, inn, out, fast);

    inout vdd, vss, inp, inn, out, fast;
    electrical vdd, vss, inp, inn, out, fast;
    electrical fold, x, cz, lag, state, line, gates;

    // ------------------------------------------------------------------------
    // First stage
    // ------------------------------------------------------------------------
    parameter real gm1_slow   = 6.0e-6   from (0:inf);   // input pair transconductance
    parameter real gm1_fast   = 40.0e-6  from (0:inf);
    parameter real i1_slow    = 0.5e-6   from (0:inf);   // largest output current
    parameter real i1_fast    = 4.0e-6   from (0:inf);
    parameter real r1_slow    = 200.0e6  from (0:inf);   // resistance at X
    parameter real r1_fast    = 30.0e6   from (0:inf);
    parameter real c1_slow    = 50.0e-15 from [0:inf);   // capacitance at X
    parameter real c1_fast    = 50.0e-15 from [0:inf);
    parameter real tau1_slow  = 60.0e-9  from (0:inf);   // delay of the folding nodes
    parameter real tau1_fast  = 30.0e-9  from (0:inf);

    // X cannot leave OUT1's range
    parameter real xlow_slow  = 0.05     from (-inf:inf);
    parameter real xlow_fast  = 0.05     from (-inf:inf);
    parameter real xhigh_slow = 1.3      from (-inf:inf);
    parameter real xhigh_fast = 1.3      from (-inf:inf);
    parameter real gclamp     = 1.0e-3   from (0:inf);
    parameter real vclamp     = 0.01     from (0:inf);

    // ------------------------------------------------------------------------
    // Second stage
    // ------------------------------------------------------------------------
    parameter real gm2_slow   = 20.0e-6  from (0:inf);   // driver transconductance at rest
    parameter real gm2_fast   = 130.0e-6 from (0:inf);
    parameter real isrc_slow  = 0.75e-6  from (0:inf);   // class-A source current
    parameter real isrc_fast  = 6.0e-6   from (0:inf);
    parameter real x0_slow    = 0.40     from (-inf:inf); // X at rest (driver Vgs)
    parameter real x0_fast    = 0.45     from (-inf:inf);
    parameter real vk_slow    = 0.04     from (0:inf);   // driver knee, about n kT/q
    parameter real vk_fast    = 0.04     from (0:inf);
    parameter real vt_slow    = 0.40     from (-inf:inf); // driver knee position
    parameter real vt_fast    = 0.40     from (-inf:inf);
    parameter real ro_slow    = 10.0e6   from (0:inf);   // output resistance
    parameter real ro_fast    = 1.5e6    from (0:inf);
    parameter real co_slow    = 50.0e-15 from [0:inf);   // own capacitance at OUT
    parameter real co_fast    = 50.0e-15 from [0:inf);
    parameter real cc_slow    = 0.7e-12  from (0:inf);   // Miller capacitor
    parameter real cc_fast    = 0.7e-12  from (0:inf);
    parameter real rz_slow    = 400.0e3  from [0:inf);   // nulling resistor
    parameter real rz_fast    = 60.0e3   from [0:inf);
    parameter real vsat       = 0.1      from (0:inf);   // swing knee at either rail

    // ------------------------------------------------------------------------
    // Inputs, noise, supply and range
    // ------------------------------------------------------------------------
    parameter real cin_slow   = 30.0e-15 from [0:inf);   // capacitance of each input
    parameter real cin_fast   = 30.0e-15 from [0:inf);
    parameter real cdiff_slow = 50.0e-15 from [0:inf);   // capacitance between the inputs
    parameter real cdiff_fast = 50.0e-15 from [0:inf);
    parameter real clag_slow  = 0.0      from [0:inf);   // between the inputs, above the TAIL corner
    parameter real clag_fast  = 0.0      from [0:inf);
    parameter real tlag_slow  = 0.5e-6   from (0:inf);   // TAIL's time constant
    parameter real tlag_fast  = 0.5e-6   from (0:inf);
    parameter real en_slow    = 60.0e-9  from [0:inf);   // white input noise, V/sqrt(Hz)
    parameter real en_fast    = 25.0e-9  from [0:inf);
    parameter real fcorner_slow = 100.0  from [0:inf);   // 1/f corner, Hz
    parameter real fcorner_fast = 500.0  from [0:inf);
    parameter real iq_slow    = 3.5e-6   from [0:inf);   // supply current
    parameter real iq_fast    = 17.0e-6  from [0:inf);
    parameter real trange     = 50.0e-9  from (0:inf);   // slices switching on or off

    // The bias lines share their charge with the slice gates that switch
    // on, and the reference recharges both. Every current falls by e for
    // wline of the line's relative voltage.
    parameter real cgates     = 0.0      from [0:inf);   // gate charge over line charge
    parameter real tline      = 1.0e-6   from (0:inf);   // recharge time constant
    parameter real wline      = 0.07     from (0:inf);

    real target, range;
    real gm1, i1max, tau1, r1, c1, xlow, xhigh;
    real gm2, isrc, x0, vk, vt, ro, co, cc, rz;
    real cin, cdiff, clag, tlag, en, fcorner, iq;
    real i1, idrv, rest, level;

    analog begin

        // range state follows FAST as the slices switch
        target = 0.5 * (1.0 + tanh((V(fast, vss) - 0.5 * V(vdd, vss)) / 0.05));
        I(state) <+ (V(state) - target) / trange;
        I(state) <+ ddt(V(state));
        range = V(state);

        // bias line level, 1 at rest; the switched gates sit at 0 while
        // their slices are off and join the line when they turn on
        I(line, vss) <+ ddt(V(line, vss));
        I(line, vss) <+ (1.0 + cgates) * (V(line, vss) - 1.0) / tline;
        I(gates, vss) <+ ddt(cgates * V(gates, vss));
        I(gates, line) <+ 1.0e9 * pow(target, 8) * V(gates, line);
        I(gates, vss) <+ 1.0e9 * pow(1.0 - target, 8) * V(gates, vss);
        level = exp(max(min(V(line, vss) - 1.0, 0.0), -0.7) / wline);

        // parameters of the present range
        gm1     = `mix(gm1_slow, gm1_fast);
        i1max   = `mix(i1_slow, i1_fast);
        r1      = `mix(r1_slow, r1_fast);
        c1      = `mix(c1_slow, c1_fast);
        tau1    = `mix(tau1_slow, tau1_fast);
        xlow    = `mix(xlow_slow, xlow_fast);
        xhigh   = `mix(xhigh_slow, xhigh_fast);
        gm2     = `mix(gm2_slow, gm2_fast);
        isrc    = `mix(isrc_slow, isrc_fast);
        x0      = `mix(x0_slow, x0_fast);
        vk      = `mix(vk_slow, vk_fast);
        vt      = `mix(vt_slow, vt_fast);
        ro      = `mix(ro_slow, ro_fast);
        co      = `mix(co_slow, co_fast);
        cc      = `mix(cc_slow, cc_fast);
        rz      = `mix(rz_slow, rz_fast);
        cin     = `mix(cin_slow, cin_fast);
        cdiff   = `mix(cdiff_slow, cdiff_fast);
        clag    = `mix(clag_slow, clag_fast);
        tlag    = `mix(tlag_slow, tlag_fast);
        en      = `mix(en_slow, en_fast);
        fcorner = `mix(fcorner_slow, fcorner_fast);
        iq      = `mix(iq_slow, iq_fast);

        // currents follow the bias line
        gm1     = gm1 * level;
        i1max   = i1max * level;
        gm2     = gm2 * level;
        isrc    = isrc * level;
        iq      = iq * level;

        // first stage, limited to its tail current and delayed by the
        // folding nodes; fold carries the current at 1 V per uA
        i1 = i1max * tanh(gm1 * V(inp, inn) / i1max);
        I(fold, vss) <+ V(fold, vss) / 1.0e6 - i1;
        I(fold, vss) <+ ddt(tau1 * V(fold, vss) / 1.0e6);
        I(x, vss) <+ V(fold, vss) / 1.0e6;
        I(x, vss) <+ (V(x, vss) - x0) / r1;
        I(x, vss) <+ ddt(c1 * V(x, vss));

        // OUT1's range
        I(x, vss) <+ gclamp * vclamp * `softplus((V(x, vss) - xhigh) / vclamp);
        I(x, vss) <+ -gclamp * vclamp * `softplus((xlow - V(x, vss)) / vclamp);

        // Miller capacitor behind its nulling resistor
        I(x, cz) <+ V(x, cz) / max(rz, 1.0);
        I(cz, out) <+ ddt(cc * V(cz, out));

        // driver, off below its knee, and class-A source
        rest = `softplus((x0 - vt) / vk);
        idrv = isrc * `softplus((V(x, vss) - vt) / vk) / rest;
        I(out, vss) <+ idrv * tanh(max(V(out, vss), -10 * vsat) / vsat);
        I(vdd, out) <+ isrc * tanh(max(V(vdd, out), -10 * vsat) / vsat);
        I(out, vss) <+ (V(out, vss) - 0.5 * V(vdd, vss)) / ro;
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
