// LIAS behavioural model

`include "constants.vams"
`include "disciplines.vams"

// The regulator between its pins VIN VSS EN VREF VOUT, without power good.
// Continuous elements only, since OpenVAF compiles cross, timer, transition,
// idtmod and absdelay and then evaluates them wrongly. Parameters come from
// the block benches at one corner, fitted by lias/model.py.
module lias_model(vin, vss, en, vref, vout);
    inout vin, vss, en, vref, vout;
    electrical vin, vss, en, vref, vout;
    electrical gate, error, boost_first, boost_second, lift_first, lift_second, enable;

    // Divider
    parameter real ratio = 0.75 from (0:1);
    parameter real divider_resistance = 7.3e5 from (0:inf);

    // Amplifier
    parameter real transconductance = 11e-6 from (0:inf);
    parameter real output_conductance = 3.1e-8 from (0:inf);
    parameter real offset = 0.0;
    parameter real sink_current = 0.9e-6 from (0:inf);
    parameter real source_current = 0.9e-6 from (0:inf);
    parameter real second_pole = 2e7 from (0:inf);
    parameter real gate_rest = 0.85;
    parameter real supply_share = 0.0;
    parameter real fit_supply = 1.8;

    // Boost and lift
    parameter real boost_current = 50e-6 from [0:inf);
    parameter real boost_threshold = 0.025;
    parameter real boost_scale = 0.06 from (0:inf);
    parameter real boost_delay = 0.25e-6 from (0:inf);
    parameter real steer_voltage = 0.92;
    parameter real steer_width = 0.09 from (0:inf);
    parameter real steer_floor = 0.02 from (0:inf);
    parameter real lift_current = 9e-6 from [0:inf);
    parameter real lift_threshold = 0.04;
    parameter real lift_scale = 0.06 from (0:inf);
    parameter real knee = 0.003 from (0:inf);

    // Pass device
    parameter real pass_specific_current = 1e-3 from (0:inf);
    parameter real pass_threshold = 0.5;
    parameter real pass_slope = 1.3 from (0:inf);
    parameter real pass_dibl = 0.05 from [0:inf);
    parameter real pass_degradation = 0.8 from [0:inf);
    parameter real miller_capacitance = 9.9e-12 from [0:inf);
    parameter real gate_source_capacitance = 0.5e-12 from [0:inf);
    parameter real gate_drain_capacitance = 0.1e-12 from [0:inf);

    // Wake-up
    parameter real wake_delay = 1e-6 from (0:inf);
    parameter real hold_conductance = 1e-3 from (0:inf);

    // Rail softening of the gate drive
    parameter real rail_width = 0.05 from (0:inf);

    // Soft ramp ln(1 + exp(x)), written so that exp never overflows
    analog function real softplus;
        input x;
        real x;
        begin
            softplus = max(x, 0) + ln(1 + exp(-abs(x)));
        end
    endfunction

    real supply, feedback, drive, amplifier, bias, boost, lift, steer, spread, lag, pull, sinking;
    real source_gate, source_drain, threshold, forward, reverse, thermal;

    analog begin
        supply = V(vin, vss);
        thermal = $vt;

        // Divide the output
        feedback = ratio * V(vout, vss);
        I(vout, vss) <+ V(vout, vss) / divider_resistance;

        // Lag enable by the reference's start
        // A first-order lag crosses half of its step after ln 2 time constants.
        I(enable, vss) <+ V(enable, vss) - V(en, vss);
        I(enable, vss) <+ ddt(wake_delay / ln(2.0) * V(enable, vss));
        bias = 0.5 * (1 + tanh((V(enable, vss) - 0.5 * supply) / (0.05 * max(supply, 0.1))));

        // Lag the error by the second pole
        I(error, vss) <+ V(error, vss) - (V(vref, vss) - feedback);
        I(error, vss) <+ ddt(V(error, vss) / (`M_TWO_PI * second_pole));

        // Saturate the transconductance at the slew currents
        drive = transconductance * (V(error, vss) + offset);
        if (drive > 0)
            amplifier = sink_current * tanh(drive / sink_current);
        else
            amplifier = source_current * tanh(drive / source_current);

        // Detect the boost and the lift through their slow mirror
        // Each ramps up from its threshold with a rounded knee and saturates at its current.
        // Two equal lags reach half of a step after 1.678 time constants, which boost_delay sets.
        lag = boost_delay / 1.678;
        I(boost_first, vss) <+ V(boost_first, vss)
            - tanh(knee * softplus((V(error, vss) - boost_threshold) / knee) / boost_scale);
        I(boost_first, vss) <+ ddt(lag * V(boost_first, vss));
        I(boost_second, vss) <+ V(boost_second, vss) - V(boost_first, vss);
        I(boost_second, vss) <+ ddt(lag * V(boost_second, vss));
        I(lift_first, vss) <+ V(lift_first, vss)
            - tanh(knee * softplus((-V(error, vss) - lift_threshold) / knee) / lift_scale);
        I(lift_first, vss) <+ ddt(lag * V(lift_first, vss));
        I(lift_second, vss) <+ V(lift_second, vss) - V(lift_first, vss);
        I(lift_second, vss) <+ ddt(lag * V(lift_second, vss));

        // Steer the boost away as VOUT nears its level
        // The steering pair's tail is the boost, so its transfer narrows as the square root of
        // the boost's share, down to a floor in weak inversion.
        spread = sqrt(steer_floor * steer_floor + steer_width * steer_width * max(V(boost_second, vss), 0));
        steer = 0.5 * (1 + tanh((steer_voltage - V(vout, vss)) / (2 * spread)));
        boost = boost_current * V(boost_second, vss) * steer;
        lift = lift_current * V(lift_second, vss);

        // Drive the gate, softened at the rail it drives toward
        // A sink fades at VSS and a source at VIN. Each turns round beyond its rail, so the gate
        // is pulled back from either side and the operating point has no false solution there.
        pull = amplifier + boost;
        sinking = 0.5 * (1 + tanh(pull / 1e-8));
        I(gate, vss) <+ bias * pull
            * (sinking * tanh(V(gate, vss) / rail_width) + (1 - sinking) * tanh(V(vin, gate) / rail_width));
        I(vin, gate) <+ bias * lift * tanh(V(vin, gate) / rail_width);
        I(gate, vss) <+ bias * output_conductance
            * (V(gate, vss) - gate_rest - supply_share * (supply - fit_supply));

        // Hold the gate at VIN until the bias is present
        I(vin, gate) <+ (1 - bias) * hold_conductance * V(vin, gate);

        // Compensate onto the gate
        I(gate, vout) <+ ddt((miller_capacitance + gate_drain_capacitance) * V(gate, vout));
        I(vin, gate) <+ ddt(gate_source_capacitance * V(vin, gate));

        // Conduct through the pass device
        // EKV interpolation from weak to strong inversion, with the threshold lowered by the
        // source-drain voltage and the mobility degraded by the forward inversion.
        source_gate = V(vin, gate);
        source_drain = V(vin, vout);
        threshold = pass_threshold - pass_dibl * source_drain;
        forward = softplus((source_gate - threshold) / (2 * pass_slope * thermal));
        reverse = softplus((source_gate - threshold - pass_slope * source_drain) / (2 * pass_slope * thermal));
        I(vin, vout) <+ pass_specific_current * (forward * forward - reverse * reverse)
            / (1 + pass_degradation * forward);
    end
endmodule
