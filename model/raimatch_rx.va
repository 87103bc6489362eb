// ==============================================================================
// raimatch_rx.va    CTLE, limiter and offset loop, behavioural
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module raimatch_rx(inp, inn, outp, outn, speed, pd);
    inout inp, inn, outp, outn, speed, pd;
    electrical inp, inn, outp, outn, speed, pd;
    electrical loop, ctle1, ctle2, stage1, stage2, stage3;

    // --------------------------------------------------------------------------
    // Mode select, power-down and output levels
    // --------------------------------------------------------------------------

    (* type="instance" *) parameter real speed_threshold = 0.9;
    (* type="instance" *) parameter real pd_threshold    = 0.9;
    (* type="instance" *) parameter real output_cm       = 1.2;
    (* type="instance" *) parameter real output_park     = 1.8;

    // --------------------------------------------------------------------------
    // 2 Gb/s mode (SPEED high)
    // --------------------------------------------------------------------------

    (* type="instance" *) parameter real loop_corner_2g = 300e3 from (0:inf);
    (* type="instance" *) parameter real ctle_gain_2g   = 1.0   from (0:inf);
    (* type="instance" *) parameter real ctle_zero_2g   = 200e6 from (0:inf);
    (* type="instance" *) parameter real ctle_pole1_2g  = 1e9   from (0:inf);
    (* type="instance" *) parameter real ctle_pole2_2g  = 3e9   from (0:inf);
    (* type="instance" *) parameter real gain1_2g       = 3.0   from (0:inf);
    (* type="instance" *) parameter real swing1_2g      = 0.25  from (0:inf);
    (* type="instance" *) parameter real pole1_2g       = 3e9   from (0:inf);
    (* type="instance" *) parameter real gain2_2g       = 3.0   from (0:inf);
    (* type="instance" *) parameter real swing2_2g      = 0.25  from (0:inf);
    (* type="instance" *) parameter real pole2_2g       = 3e9   from (0:inf);
    (* type="instance" *) parameter real gain3_2g       = 3.0   from (0:inf);
    (* type="instance" *) parameter real swing3_2g      = 0.5   from (0:inf);
    (* type="instance" *) parameter real pole3_2g       = 3e9   from (0:inf);

    // --------------------------------------------------------------------------
    // 1 Gb/s mode (SPEED low)
    // --------------------------------------------------------------------------

    (* type="instance" *) parameter real loop_corner_1g = 300e3 from (0:inf);
    (* type="instance" *) parameter real ctle_gain_1g   = 1.0   from (0:inf);
    (* type="instance" *) parameter real ctle_zero_1g   = 100e6 from (0:inf);
    (* type="instance" *) parameter real ctle_pole1_1g  = 500e6 from (0:inf);
    (* type="instance" *) parameter real ctle_pole2_1g  = 2e9   from (0:inf);
    (* type="instance" *) parameter real gain1_1g       = 2.0   from (0:inf);
    (* type="instance" *) parameter real swing1_1g      = 0.12  from (0:inf);
    (* type="instance" *) parameter real pole1_1g       = 2e9   from (0:inf);
    (* type="instance" *) parameter real gain2_1g       = 2.0   from (0:inf);
    (* type="instance" *) parameter real swing2_1g      = 0.12  from (0:inf);
    (* type="instance" *) parameter real pole2_1g       = 2e9   from (0:inf);
    (* type="instance" *) parameter real gain3_1g       = 2.0   from (0:inf);
    (* type="instance" *) parameter real swing3_1g      = 0.25  from (0:inf);
    (* type="instance" *) parameter real pole3_1g       = 2e9   from (0:inf);

    real fast, slow, awake, received, corrected;
    real loop_w, gain0, zero_w, pole1_w, pole2_w;
    real gain1, swing1, w1, gain2, swing2, w2, gain3, swing3, w3;

    analog begin
        // mode weight, 1 at 2 Gb/s
        // A smooth step keeps the Jacobian finite while SPEED moves.
        fast = 0.5 * (1.0 + tanh((V(speed) - speed_threshold) / 0.02));
        slow = 1.0 - fast;

        // 1 while powered, 0 with PD high
        awake = 0.5 * (1.0 - tanh((V(pd) - pd_threshold) / 0.02));

        // parameters of the selected mode
        loop_w  = `M_TWO_PI * (fast * loop_corner_2g + slow * loop_corner_1g);
        gain0   = fast * ctle_gain_2g  + slow * ctle_gain_1g;
        zero_w  = `M_TWO_PI * (fast * ctle_zero_2g  + slow * ctle_zero_1g);
        pole1_w = `M_TWO_PI * (fast * ctle_pole1_2g + slow * ctle_pole1_1g);
        pole2_w = `M_TWO_PI * (fast * ctle_pole2_2g + slow * ctle_pole2_1g);
        gain1   = fast * gain1_2g  + slow * gain1_1g;
        swing1  = fast * swing1_2g + slow * swing1_1g;
        w1      = `M_TWO_PI * (fast * pole1_2g + slow * pole1_1g);
        gain2   = fast * gain2_2g  + slow * gain2_1g;
        swing2  = fast * swing2_2g + slow * swing2_1g;
        w2      = `M_TWO_PI * (fast * pole2_2g + slow * pole2_1g);
        gain3   = fast * gain3_2g  + slow * gain3_1g;
        swing3  = fast * swing3_2g + slow * swing3_1g;
        w3      = `M_TWO_PI * (fast * pole3_2g + slow * pole3_1g);

        // Every internal node carries a state in volts on a 1 S conductance, so
        // each line reads  v + (1/w) dv/dt = drive.

        // offset loop, the input less its low-pass
        // Power-down holds the loop state at zero, so it starts from there
        // when PD falls.
        received = V(inp, inn);
        I(loop) <+ V(loop) - awake * received + awake * ddt(V(loop)) / loop_w;
        corrected = received - V(loop);

        // CTLE, A0 (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2))
        I(ctle1) <+ V(ctle1) - gain0 * corrected + ddt(V(ctle1)) / pole1_w;
        I(ctle2) <+ V(ctle2) - V(ctle1) - ddt(V(ctle1)) / zero_w + ddt(V(ctle2)) / pole2_w;

        // limiter stages, tanh then the output pole
        I(stage1) <+ V(stage1) - swing1 * tanh(gain1 * V(ctle2) / swing1) + ddt(V(stage1)) / w1;
        I(stage2) <+ V(stage2) - swing2 * tanh(gain2 * V(stage1) / swing2) + ddt(V(stage2)) / w2;
        I(stage3) <+ V(stage3) - swing3 * tanh(gain3 * V(stage2) / swing3) + ddt(V(stage3)) / w3;

        // differential output about its common mode, both sides parked in
        // power-down
        V(outp) <+ awake * (output_cm + 0.5 * V(stage3)) + (1.0 - awake) * output_park;
        V(outn) <+ awake * (output_cm - 0.5 * V(stage3)) + (1.0 - awake) * output_park;
    end
endmodule
