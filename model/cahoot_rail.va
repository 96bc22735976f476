// ---------------------------------------------------------------------------
// cahoot_rail.va  behavioural model of the regulator
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module cahoot_rail(VIN, VSS, VOUT, VREF, IBIAS, TRIM3, TRIM2, TRIM1, TRIM0);
    inout VIN, VSS, VOUT, VREF, IBIAS, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical VIN, VSS, VOUT, VREF, IBIAS, TRIM3, TRIM2, TRIM1, TRIM0;
    electrical GATE, MID, FFN, TAP, FB, SENSE, SLOPE_GS, SLOPE_GD;
    electrical LAG, PULL_UP_FIRST, PULL_UP, PULL_DOWN;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // error amplifier with the idle slew drive, zero-load value and boost
    parameter real gm_amp        = 60e-6    from (0:inf);
    parameter real gm_boost      = 0;
    parameter real g_up          = 0.1e-6;
    parameter real g_up_boost    = 0;
    parameter real g_down        = 0.1e-6;
    parameter real g_down_boost  = 0;
    parameter real c_up          = 0;
    parameter real c_down        = 0.3e-12;
    parameter real f_amp         = 50e6     from (0:inf);
    parameter real c_in          = 0.5e-12  from [0:inf);
    parameter real i_boost       = 2e-3     from (0:inf);

    // output swing and slew
    parameter real i_slew        = 12.5e-6  from (0:inf);
    parameter real head_up       = 0.20     from [0:inf);
    parameter real head_down     = 0.35     from [0:inf);
    parameter real head_soft     = 0.02     from (0:inf);

    // slew drive, proportional beyond its window
    parameter real i_pull_up     = 30e-6    from [0:inf);
    parameter real i_pull_down   = 3e-6     from [0:inf);
    parameter real g_pull_up     = 380e-6   from [0:inf);
    parameter real g_pull_down   = 18e-6    from [0:inf);
    parameter real window_up     = 10e-3    from (0:inf);
    parameter real window_down   = 15e-3    from (0:inf);
    parameter real window_soft   = 0.25e-3  from (0:inf);
    parameter real f_pull_up     = 10e6     from (0:inf);
    parameter real f_pull_down   = 10e6     from (0:inf);

    // lag-lead filter on the pull-up sense
    parameter real f_filter      = 530e3    from (0:inf);
    parameter real filter_share  = 0.333    from (0:1];

    // pass device
    parameter real is_pass       = 1e-3     from (0:inf);
    parameter real vt_pass       = 0.5;
    parameter real n_pass        = 1.4      from (0:inf);
    parameter real lambda_pass   = 0.1;
    parameter real vdsat_pass    = 0.1      from (0:inf);
    parameter real cgs_weak      = 1e-12    from [0:inf);
    parameter real cgs_strong    = 2e-12    from [0:inf);
    parameter real cgd_weak      = 0.8e-12  from [0:inf);
    parameter real cgd_strong    = 0.8e-12  from [0:inf);
    parameter real cdb_pass      = 1e-12    from [0:inf);
    parameter real c_wire        = 0.5e-12  from [0:inf);

    // Miller and feedforward blocks
    parameter real rz            = 20e3     from (0:inf);
    parameter real cc            = 1.5e-12  from (0:inf);
    parameter real c_miller_gate = 0        from [0:inf);
    parameter real c_miller_out  = 0        from [0:inf);
    parameter real cff           = 11.4e-12 from [0:inf);
    parameter real c_ff_out      = 0        from [0:inf);

    // divider, trim and mux
    parameter real r_divider     = 45e3     from (0:inf);
    parameter real ratio         = 0.3333   from (0:1);
    parameter real r_mux         = 3e3      from (0:inf);
    parameter real c_tap         = 0        from [0:inf);
    parameter real trim_step     = 0.008/1.2 from (0:0.1);
    parameter real v_trim        = 0.55     from (0:inf);

    // supply
    parameter real i_quiescent   = 40e-6    from [0:inf);
    parameter real r_ibias       = 300e3    from (0:inf);

    // -----------------------------------------------------------------------
    // Variables
    // -----------------------------------------------------------------------

    real ut, vsg, vsd, u, q, sigma, saturation, i_pass;
    real boost, gm, g_to_vin, g_to_vss, error, i_amp, room_up, room_down, steer;
    real filtered, excess_up, excess_down, i_up, i_down, code, r_upper, r_lower;

    analog begin
        ut = $vt;

        // ---- pass device ----------------------------------------------------
        // EKV-style current, q is the inversion level at the source
        vsg        = V(VIN, GATE);
        vsd        = V(VIN, VOUT);
        u          = (vsg - vt_pass) / (2 * n_pass * ut);
        q          = max(u, 0) + ln(1 + exp(-abs(u)));
        sigma      = 1 - exp(-q);
        saturation = (1 + lambda_pass * vsd) * tanh(vsd / vdsat_pass);
        i_pass     = is_pass * q * q * saturation;

        // Cgs and Cgd go from their weak to their strong inversion values
        // with sigma. They are written as C(bias) * dV/dt, which is exact in
        // small signal but does not conserve charge in a transient.
        // dV/dt is carried in V/us on a node of its own. Written as
        // C(bias) * ddt(V), OpenVAF solves for dV/dt in V/s against vntol, and
        // a transient then stops in its first steps with "timestep too small".
        I(SLOPE_GS, VSS) <+ V(SLOPE_GS, VSS) - 1e-6 * ddt(V(VIN, GATE));
        I(SLOPE_GD, VSS) <+ V(SLOPE_GD, VSS) - 1e-6 * ddt(V(GATE, VOUT));
        I(VIN, VOUT)  <+ i_pass;
        I(VIN, GATE)  <+ (cgs_weak + (cgs_strong - cgs_weak) * sigma) * V(SLOPE_GS, VSS) * 1e6;
        I(GATE, VOUT) <+ (cgd_weak + (cgd_strong - cgd_weak) * sigma) * V(SLOPE_GD, VSS) * 1e6;
        I(VOUT, VIN)  <+ cdb_pass * ddt(V(VOUT, VIN));
        I(GATE, VSS)  <+ c_wire * ddt(V(GATE, VSS));

        // ---- error amplifier ------------------------------------------------
        // The boost follows the pass current and saturates at about i_boost.
        boost    = tanh(max(i_pass, 0) / i_boost);
        gm       = gm_amp + gm_boost * boost;
        g_to_vin = g_up + g_up_boost * boost;
        g_to_vss = g_down + g_down_boost * boost;

        // internal pole of the folded cascode
        I(SENSE, VSS) <+ V(SENSE, VSS) - V(FB, VREF);
        I(SENSE, VSS) <+ ddt(V(SENSE, VSS)) / (2 * `M_PI * f_amp);

        error     = V(SENSE, VSS);
        i_amp     = i_slew * tanh(gm * error / i_slew);
        room_up   = 0.5 * (1 + tanh((V(VIN, GATE) - head_up) / head_soft));
        room_down = 0.5 * (1 + tanh((V(GATE, VSS) - head_down) / head_soft));
        steer     = 0.5 * (1 + tanh(i_amp / (0.01 * i_slew)));
        i_amp     = i_amp * (steer * room_up + (1 - steer) * room_down);

        I(VSS, GATE) <+ i_amp;
        I(VIN, GATE) <+ g_to_vin * V(VIN, GATE);
        I(GATE, VSS) <+ g_to_vss * V(GATE, VSS);
        I(VIN, GATE) <+ c_up * ddt(V(VIN, GATE));
        I(GATE, VSS) <+ c_down * ddt(V(GATE, VSS));
        I(FB, VSS)   <+ c_in * ddt(V(FB, VSS));

        // ---- slew drive -----------------------------------------------------
        // The pull-up senses FB through a lag-lead filter, which takes the
        // Cff lift back out of the fast part of FB. VREF is not filtered.
        I(LAG, VSS) <+ V(LAG, VSS) - V(FB, VSS);
        I(LAG, VSS) <+ ddt(V(LAG, VSS)) / (2 * `M_PI * f_filter);
        filtered = filter_share * V(FB, VSS) + (1 - filter_share) * V(LAG, VSS);

        // Each direction is cut off inside its window and proportional beyond
        // it up to its saturated current, so small signal sees almost nothing.
        excess_up   = (filtered - V(VREF, VSS) - window_up) / window_soft;
        excess_down = (V(VREF, FB) - window_down) / window_soft;
        excess_up   = window_soft * (max(excess_up, 0) + ln(1 + exp(-abs(excess_up))));
        excess_down = window_soft * (max(excess_down, 0) + ln(1 + exp(-abs(excess_down))));
        i_up        = i_pull_up * tanh(g_pull_up * excess_up / max(i_pull_up, 1e-12));
        i_down      = i_pull_down * tanh(g_pull_down * excess_down / max(i_pull_down, 1e-12));

        // Output poles of the two current mirrors. Each current is carried in
        // uA as a node voltage, so it converges against vntol like a voltage.
        // The pull-up passes two mirrors in turn, so it gets two equal poles.
        I(PULL_UP_FIRST, VSS) <+ V(PULL_UP_FIRST, VSS) - 1e6 * i_up;
        I(PULL_UP_FIRST, VSS) <+ ddt(V(PULL_UP_FIRST, VSS)) / (2 * `M_PI * f_pull_up);
        I(PULL_UP, VSS)   <+ V(PULL_UP, VSS) - V(PULL_UP_FIRST, VSS);
        I(PULL_UP, VSS)   <+ ddt(V(PULL_UP, VSS)) / (2 * `M_PI * f_pull_up);
        I(PULL_DOWN, VSS) <+ V(PULL_DOWN, VSS) - 1e6 * i_down;
        I(PULL_DOWN, VSS) <+ ddt(V(PULL_DOWN, VSS)) / (2 * `M_PI * f_pull_down);
        I(VIN, GATE) <+ 1e-6 * V(PULL_UP, VSS);
        I(GATE, VSS) <+ 1e-6 * V(PULL_DOWN, VSS);

        // ---- Miller block ---------------------------------------------------
        I(GATE, MID) <+ V(GATE, MID) / rz;
        I(MID, VOUT) <+ cc * ddt(V(MID, VOUT));
        I(GATE, VSS) <+ c_miller_gate * ddt(V(GATE, VSS));

        // ---- divider, feedforward and trim ----------------------------------
        r_upper = r_divider * (1 - ratio);
        r_lower = r_divider * ratio;
        I(VOUT, FFN) <+ V(VOUT, FFN) / r_upper;
        I(FFN, VSS)  <+ V(FFN, VSS) / r_lower;
        I(VOUT, FFN) <+ cff * ddt(V(VOUT, FFN));
        I(FFN, VSS)  <+ c_tap * ddt(V(FFN, VSS));
        I(VOUT, VSS) <+ (c_miller_out + c_ff_out) * ddt(V(VOUT, VSS));

        // two's complement code, each step scales the output by trim_step
        code = -8 * 0.5 * (1 + tanh((V(TRIM3, VSS) - v_trim) / 0.02))
             +  4 * 0.5 * (1 + tanh((V(TRIM2, VSS) - v_trim) / 0.02))
             +  2 * 0.5 * (1 + tanh((V(TRIM1, VSS) - v_trim) / 0.02))
             +  1 * 0.5 * (1 + tanh((V(TRIM0, VSS) - v_trim) / 0.02));
        V(TAP, VSS) <+ V(FFN, VSS) / (1 + trim_step * code);
        I(TAP, FB)  <+ V(TAP, FB) / r_mux;

        // ---- supply and bias pins -------------------------------------------
        I(VIN, VSS)   <+ i_quiescent;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / r_ibias;
    end
endmodule
