// Behavioural model of the okaslew unity-gain buffer with its slew enhancer.
`include "constants.vams"
`include "disciplines.vams"

// A bias line that recharges at a limited rate after PD falls, so its
// node ramps towards the target rather than following an exponential.
// It discharges ten times faster when PD rises.
`define WAKE_NODE(node, rate) \
    I(node, VSS) <+ 1e-3 * ddt(V(node, VSS)) / (rate); \
    I(node, VSS) <+ -1e-3 * tanh((target - V(node, VSS)) / 0.05) * (1.0 + 9.0 * pd_level); \
    I(node, VSS) <+ 1e-6 * (V(node, VSS) - target);

module okaslew_buffer(VDD, VSS, IBIAS, PD, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VIN, VOUT);
    inout VDD, VSS, IBIAS, PD, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VIN, VOUT;
    electrical VDD, VSS, IBIAS, PD, TRIM5, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, VIN, VOUT;
    electrical x, stage, tail, miller, load_line, knee_up, knee_dn, up, dn, up_bar, dn_bar;
    electrical wake_stage, wake_detector, wake_load;

    // FIRST STAGE
    parameter real gm1 = 150e-6 from (0:inf);         // pair transconductance
    parameter real itail_sink = 16e-6 from (0:inf);   // largest current out of x
    parameter real itail_source = 8e-6 from (0:inf);  // largest current into x
    parameter real tau_stage = 2e-9 from [0:inf);     // tail and fold nodes
    parameter real c_tail = 0 from [0:inf);           // pair's tail node, following the lower input
    parameter real ro1 = 4e6 from (0:inf);            // resistance at x
    parameter real cx = 1e-12 from [0:inf);           // x to VSS
    parameter real vx0 = 0.57;                        // x at rest, from VSS
    parameter real vos = 0;                           // VOUT - VIN at code 32
    parameter real trim_step = -0.35e-3;              // offset per code

    // COMPENSATION
    parameter real cc = 1.6e-12 from (0:inf);
    parameter real rz = 5e3 from (0:inf);
    parameter real cgd = 50e-15 from [0:inf);         // M2, x to OUT

    // SECOND STAGE
    parameter real isrc = 36e-6 from (0:inf);         // load current into OUT
    parameter real vt2 = 0.6;                         // M2 threshold, from VSS
    parameter real m2_softness = 0.075 from (0:inf);  // twice n kT/q
    parameter real cout = 0.2e-12 from [0:inf);       // OUT to VSS, ADC load excluded
    parameter real load_kick = 0 from [0:inf);        // relative load current per volt of OUT step
    parameter real tau_load = 50e-9 from (0:inf);     // the load's gate line recovering
    parameter real load_pd = 0;                       // that line after power-down, in volts of OUT

    // DETECTORS AND BOOST
    parameter real vsw_up = 0.17 from (0:inf);
    parameter real vsw_dn = 0.17 from (0:inf);
    parameter real vsw_width = 5e-3 from (0:inf);
    parameter real vsw_knee = -0.2;                   // level of a detector's INN where its
    parameter real vsw_knee_width = 0.01 from (0:inf);  // threshold collapses
    parameter real vsw_drop = 0.47 from [0:inf);
    parameter real tau_knee = 1e-12 from (0:inf);     // collapse taking hold
    parameter real tau_up_on = 10e-9 from (0:inf);    // detection and release lags
    parameter real tau_up_off = 10e-9 from (0:inf);
    parameter real tau_dn_on = 10e-9 from (0:inf);
    parameter real tau_dn_off = 10e-9 from (0:inf);
    parameter real tau_fast = 1e-9 from (0:inf);      // past half swing
    parameter real tau_up_bar_on = 0.3e-9 from (0:inf);   // FIRE_B after FIRE
    parameter real tau_up_bar_off = 0.3e-9 from (0:inf);
    parameter real tau_dn_bar_on = 0.3e-9 from (0:inf);
    parameter real tau_dn_bar_off = 0.3e-9 from (0:inf);
    parameter real iup_out = 200e-6 from [0:inf);     // into OUT, OUT at vout0
    parameter real iup_x = 80e-6 from [0:inf);        // out of miller
    parameter real idn_x = 90e-6 from [0:inf);        // into miller
    parameter real idn_out = 240e-6 from [0:inf);     // out of OUT, OUT at vout0
    parameter real vout0 = 0.5;                       // OUT at rest
    parameter real up_slope = 0;                      // relative change per volt of OUT
    parameter real dn_slope = 0;
    parameter real up_kick = 0 from (-1:inf);         // source lines kicked by firing
    parameter real dn_kick = 0 from [0:inf);          // per volt of OUT
    parameter real up_x_kick = 0 from (-1:inf);
    parameter real dn_x_kick = 0 from (-1:inf);

    // BIAS, POWER-DOWN AND WAKE
    // Each rate is in full scale per second; each threshold is the level
    // where that group's currents start.
    parameter real rbias = 70e3 from (0:inf);         // IBIAS pin, the diode seen as a resistor
    parameter real iq = 95e-6 from [0:inf);           // VDD current awake, boost idle
    parameter real ipd = 10e-9 from [0:inf);          // VDD current in power-down
    parameter real vx_pd = 1.8;                       // x parked in power-down, from VSS
    parameter real ipark = 1e-6 from (0:inf);
    parameter real wake_stage_rate = 1e7 from (0:inf);   // first stage
    parameter real wake_stage_on = 0.5 from [0:1);
    parameter real wake_detector_rate = 1e7 from (0:inf);  // detectors' decisions
    parameter real wake_detector_on = 0.5 from [0:1);
    parameter real wake_load_rate = 1e7 from (0:inf);    // second stage's load
    parameter real wake_load_on = 0.5 from [0:1);

    real vdd, vhalf, pd_level, target, scale;
    real bias, detector, load;
    real code, offset, error, stage1, split_width, split, vtail, isink, headroom_top, headroom_bottom;
    real fire_up, fire_dn, lag_up, lag_dn, gate_up, gate_dn, collapse_up, collapse_dn, near_up, near_dn;
    real boost_up, boost_dn, gate_up_bar, gate_dn_bar;

    // Softplus, written so that exp never overflows.
    analog function real softplus;
        input x;
        real x;
        softplus = max(x, 0.0) + ln(1.0 + exp(-abs(x)));
    endfunction

    analog function real logic_level;
        input v, threshold;
        real v, threshold;
        logic_level = 0.5 * (1.0 + tanh((v - threshold) / 0.02));
    endfunction

    // Currents of a bias group against its wake node: none below the
    // threshold, full at the node's final level of 1.
    analog function real wake_level;
        input level, on;
        real level, on;
        wake_level = softplus((level - on) / 0.02) / softplus((1.0 - on) / 0.02);
    endfunction

    analog function real detector_lag;
        input target, level, tau_on, tau_off, tau_fast;
        real target, level, tau_on, tau_off, tau_fast, charging, beyond;
        begin
            charging = 0.5 * (1.0 + tanh((target - level) / 0.02));
            beyond = 0.5 * (1.0 + tanh((level - 0.5) / 0.01));
            detector_lag = charging * (tau_fast + (tau_on - tau_fast) * (1.0 - beyond))
                         + (1.0 - charging) * (tau_fast + (tau_off - tau_fast) * beyond);
        end
    endfunction

    analog function real switch_lag;
        input target, level, tau_on, tau_off;
        real target, level, tau_on, tau_off, closing;
        begin
            closing = 0.5 * (1.0 + tanh((target - level) / 0.02));
            switch_lag = closing * tau_on + (1.0 - closing) * tau_off;
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vhalf = 0.5 * vdd;

        // BIAS AND WAKE
        pd_level = logic_level(V(PD, VSS), vhalf);
        target = 1.0 - pd_level;
        `WAKE_NODE(wake_stage, wake_stage_rate)
        `WAKE_NODE(wake_detector, wake_detector_rate)
        `WAKE_NODE(wake_load, wake_load_rate)

        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
        scale = V(IBIAS, VSS) / (rbias * 10e-6);
        bias = scale * wake_level(V(wake_stage, VSS), wake_stage_on);
        detector = wake_level(V(wake_detector, VSS), wake_detector_on);
        load = scale * wake_level(V(wake_load, VSS), wake_load_on);

        // TRIM CODE
        code = 32.0 * logic_level(V(TRIM5, VSS), vhalf) + 16.0 * logic_level(V(TRIM4, VSS), vhalf)
             + 8.0 * logic_level(V(TRIM3, VSS), vhalf) + 4.0 * logic_level(V(TRIM2, VSS), vhalf)
             + 2.0 * logic_level(V(TRIM1, VSS), vhalf) + logic_level(V(TRIM0, VSS), vhalf);
        offset = vos + (code - 32.0) * trim_step;

        // FIRST STAGE
        // The folded stage sinks up to the tail current but sources only
        // the fold current, so each side has its own limit. The current
        // reaches x through the pole of the tail and fold nodes, held on
        // the stage node at 10 uA per volt.
        error = V(VIN, VOUT) + offset;
        if (error >= 0.0)
            stage1 = bias * itail_sink * tanh(gm1 * error / itail_sink);
        else
            stage1 = bias * itail_source * tanh(gm1 * error / itail_source);
        // The PMOS pair's tail follows the lower input, a softmin of the
        // pair's own width. Charging it takes current from the tail
        // source, so while OUT slews up the stage sinks less than its
        // tail. Discharging it through INP would add to what the stage
        // puts into X, but that side is held at the fold current, so only
        // the sinking side is affected. The charging current is held on
        // the tail node at 10 uA per volt.
        split_width = itail_sink / (2.0 * gm1);
        split = tanh(error / (2.0 * split_width));
        vtail = min(V(VIN, VSS), V(VOUT, VSS))
              - split_width * ln(1.0 + exp(-abs(V(VIN, VOUT)) / split_width));
        I(tail, VSS) <+ V(tail, VSS) * 1e-3;
        I(tail, VSS) <+ -ddt(c_tail * 1e2 * vtail);
        stage1 = stage1 - bias * V(tail, VSS) * 1e-5 * 0.5 * (1.0 + split) * split;
        I(stage, VSS) <+ (V(stage, VSS) - stage1 * 1e5) * 1e-3;
        I(stage, VSS) <+ tau_stage * ddt(V(stage, VSS)) * 1e-3;
        I(x, VSS) <+ V(stage, VSS) * 1e-5;
        I(x, VSS) <+ bias * (V(x, VSS) - vx0) / ro1;
        I(x, VSS) <+ cx * ddt(V(x, VSS));
        I(VDD, x) <+ max(1.0 - bias, 0.0) * ipark * tanh((vx_pd - V(x, VSS)) / 0.05);

        // x stays between the rails.
        I(x, VSS) <+ 1e-3 * 0.02 * (softplus(V(x, VDD) / 0.02) - softplus(V(VSS, x) / 0.02));

        // COMPENSATION
        I(x, miller) <+ V(x, miller) / rz;
        I(miller, VOUT) <+ cc * ddt(V(miller, VOUT));
        I(x, VOUT) <+ cgd * ddt(V(x, VOUT));

        // SECOND STAGE
        // OUT's swing couples into the load's gate line, which recovers
        // slowly, so the load current follows OUT's steps through a
        // high-pass of time constant tau_load. In power-down the line
        // rests on its keeper below its awake level, and it returns from
        // there when PD falls, so the load starts stronger.
        headroom_top = tanh(max(V(VDD, VOUT), 0.0) / 0.1);
        headroom_bottom = tanh(max(V(VOUT, VSS), 0.0) / 0.05);
        isink = isrc * pow(softplus((V(x, VSS) - vt2) / m2_softness)
                           / softplus((vx0 - vt2) / m2_softness), 2);
        I(load_line, VSS) <+ V(load_line, VSS) * 1e-3;
        I(load_line, VSS) <+ ddt(tau_load * 1e-3 * (V(load_line, VSS) - V(VOUT, VSS)));
        I(load_line, VSS) <+ -pd_level * load_pd * 1e-3;
        I(VDD, VOUT) <+ load * isrc * headroom_top * (1.0 - load_kick * V(load_line, VSS));
        I(VOUT, VSS) <+ isink * headroom_bottom;
        I(VOUT, VSS) <+ cout * ddt(V(VOUT, VSS));

        // DETECTORS
        // Each comparator's slow inner node follows its threshold test
        // through a lag, and the output inverters square it at half swing.
        // The lag runs at tau_on up to half swing and at tau_off down to
        // it, and fast beyond, so a comparator that has fired releases
        // after its own delay whatever the length of the firing.
        // Near VSS each pair runs out of headroom and its threshold falls,
        // but only as its inner nodes follow, so the fall takes hold
        // through a lag of tau_knee. The rising detector's INN is OUT
        // and the falling one's is VIN.
        // A comparator decides at full swing on a fraction of its tail
        // current, so on wake the detectors fire before the first stage
        // has its full current.
        collapse_up = vsw_drop / (1.0 + exp(min(max((V(VOUT, VSS) - vsw_knee) / vsw_knee_width, -50.0), 50.0)));
        collapse_dn = vsw_drop / (1.0 + exp(min(max((V(VIN, VSS) - vsw_knee) / vsw_knee_width, -50.0), 50.0)));
        I(knee_up, VSS) <+ 1e-12 * ((V(knee_up, VSS) - collapse_up) / tau_knee + ddt(V(knee_up, VSS)));
        I(knee_dn, VSS) <+ 1e-12 * ((V(knee_dn, VSS) - collapse_dn) / tau_knee + ddt(V(knee_dn, VSS)));
        fire_up = detector * 0.5 * (1.0 + tanh((V(VIN, VOUT) - vsw_up + V(knee_up, VSS)) / vsw_width));
        fire_dn = detector * 0.5 * (1.0 + tanh((V(VOUT, VIN) - vsw_dn + V(knee_dn, VSS)) / vsw_width));
        lag_up = detector_lag(fire_up, V(up, VSS), tau_up_on, tau_up_off, tau_fast);
        lag_dn = detector_lag(fire_dn, V(dn, VSS), tau_dn_on, tau_dn_off, tau_fast);
        I(up, VSS) <+ 1e-12 * ((V(up, VSS) - fire_up) / lag_up + ddt(V(up, VSS)));
        I(dn, VSS) <+ 1e-12 * ((V(dn, VSS) - fire_dn) / lag_dn + ddt(V(dn, VSS)));

        // The simulator's step is bounded while a detector is within
        // 50 mV of its threshold or between states, so that the instant
        // it trips or clears is not rounded to a step of the testbench.
        near_up = V(VIN, VOUT) - vsw_up + V(knee_up, VSS);
        near_dn = V(VOUT, VIN) - vsw_dn + V(knee_dn, VSS);
        if (abs(near_up) < 0.05 || abs(near_dn) < 0.05
            || abs(V(up, VSS) - 0.5) < 0.45 || abs(V(dn, VSS) - 0.5) < 0.45)
            $bound_step(50e-12);

        // A switch carries its source's whole current until its gate
        // nears its threshold, so it turns over within a small part of
        // the output's swing.
        gate_up = 0.5 * (1.0 + tanh((V(up, VSS) - 0.5) / 0.01));
        gate_dn = 0.5 * (1.0 + tanh((V(dn, VSS) - 0.5) / 0.01));

        // FIRE_B follows FIRE through one more inverter. It drives the
        // rising boost's OUT-side switch and the falling boost's X-side
        // switch, which so close and open later than their partners.
        I(up_bar, VSS) <+ 1e-12 * ((V(up_bar, VSS) - gate_up)
                        / switch_lag(gate_up, V(up_bar, VSS), tau_up_bar_on, tau_up_bar_off)
                        + ddt(V(up_bar, VSS)));
        I(dn_bar, VSS) <+ 1e-12 * ((V(dn_bar, VSS) - gate_dn)
                        / switch_lag(gate_dn, V(dn_bar, VSS), tau_dn_bar_on, tau_dn_bar_off)
                        + ddt(V(dn_bar, VSS)));
        gate_up_bar = 0.5 * (1.0 + tanh((V(up_bar, VSS) - 0.5) / 0.01));
        gate_dn_bar = 0.5 * (1.0 + tanh((V(dn_bar, VSS) - 0.5) / 0.01));

        // BOOST SOURCES
        // Firing swings each OUT-side source's drain, which kicks the
        // source's gate line through its gate-drain capacitance, and the
        // line is too slow to recover within an edge. The rising source's
        // drain sits behind its switch, which runs saturated, so its kick
        // holds whatever OUT does. The falling sink's switch is in triode,
        // so its drain and kick follow OUT down.
        boost_up = iup_out * (1.0 + up_slope * (V(VOUT, VSS) - vout0)) * (1.0 + up_kick);
        boost_dn = idn_out * (1.0 + dn_slope * (V(VOUT, VSS) - vout0))
                 * (1.0 + dn_kick * V(VOUT, VSS));
        I(VDD, VOUT) <+ scale * boost_up * gate_up_bar * headroom_top;
        I(miller, VSS) <+ scale * iup_x * (1.0 + up_x_kick) * gate_up * tanh(max(V(miller, VSS), 0.0) / 0.1);
        I(VOUT, VSS) <+ scale * boost_dn * gate_dn * headroom_bottom;
        I(VDD, miller) <+ scale * idn_x * (1.0 + dn_x_kick) * gate_dn_bar * tanh(max(V(VDD, miller), 0.0) / 0.1);

        // SUPPLY
        // The load and boost currents are drawn through VDD above, so the
        // rest of the quiescent current is added here.
        I(VDD, VSS) <+ bias * max(iq - isrc, 0.0) + max(1.0 - bias, 0.0) * ipd;
    end
endmodule
