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
    electrical gate, error, small_boost, large_boost, enable;

    // Divider
    parameter real ratio = 0.75 from (0:1];
    parameter real divider_resistance = 7.3e5 from (0:inf);

    // Amplifier at light load
    parameter real transconductance = 11e-6 from (0:inf);
    parameter real output_conductance = 3.4e-8 from (0:inf);
    parameter real offset = 0.0;
    parameter real sink_current = 1e-6 from (0:inf);
    parameter real source_current = 1e-6 from (0:inf);
    parameter real second_pole = 2e6 from (0:inf);
    parameter real gate_rest = 1.0;
    parameter real supply_share = 0.0;
    parameter real fit_supply = 1.8;

    // Load-adaptive bias
    parameter real adaptive_growth = 1.8 from [0:inf);
    parameter real adaptive_span = 6e-3 from (0:inf);
    parameter real input_widening = 0.1 from [0:inf);

    // Gate clamp
    parameter real clamp_current = 9e-6 from [0:inf);
    parameter real clamp_voltage = 0.5;
    parameter real clamp_width = 0.003 from (0:inf);

    // Boost
    parameter real small_boost_current = 2e-6 from [0:inf);
    parameter real small_boost_threshold = 0.04;
    parameter real small_boost_scale = 0.06 from (0:inf);
    parameter real small_boost_knee = 0.004 from (0:inf);
    parameter real large_boost_current = 22e-6 from [0:inf);
    parameter real large_boost_threshold = 0.23;
    parameter real large_boost_scale = 0.12 from (0:inf);
    parameter real large_boost_knee = 0.013 from (0:inf);
    parameter real boost_slope = 0.7;
    parameter real boost_delay = 40e-9 from (0:inf);

    // Output sink and gate lift, against FB less VREF
    parameter real output_sink_offset = 0.04;
    parameter real output_sink_transconductance = 30e-3 from (0:inf);
    parameter real output_sink_current = 2e-3 from [0:inf);
    parameter real output_sink_knee = 0.002 from (0:inf);
    parameter real lift_offset = 0.023;
    parameter real lift_transconductance = 0.12e-3 from (0:inf);
    parameter real lift_current = 12e-6 from [0:inf);
    parameter real lift_knee = 0.002 from (0:inf);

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

    // Detector shape, zero below threshold, rising with a rounded knee and saturating at 1
    analog function real ramp;
        input x, threshold, scale, knee;
        real x, threshold, scale, knee;
        begin
            ramp = tanh(knee * softplus((x - threshold) / knee) / scale);
        end
    endfunction

    real supply, feedback, bias, thermal, source_gate, source_drain, threshold, forward, reverse, saturated;
    real growth, gain, drive, amplifier, clamp, modulation, boost, pull, sinking, excess, output_sink, lift;

    analog begin
        supply = V(vin, vss);
        thermal = $vt;
        source_gate = V(vin, gate);
        source_drain = V(vin, vout);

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

        // Find the pass device's saturated current
        // EKV interpolation from weak to strong inversion, with the threshold lowered by the
        // source-drain voltage and the mobility degraded by the forward inversion.
        threshold = pass_threshold - pass_dibl * source_drain;
        forward = softplus((source_gate - threshold) / (2 * pass_slope * thermal));
        reverse = softplus((source_gate - threshold - pass_slope * source_drain) / (2 * pass_slope * thermal));
        saturated = pass_specific_current * forward * forward / (1 + pass_degradation * forward);

        // Grow the bias with the pass current
        // The sense stack sees the pass device's source and gate but not its drain, so the bias
        // follows the saturated current. The growth saturates where the sense current is capped,
        // and the input pair widens its input range as it leaves weak inversion.
        growth = 1 + adaptive_growth * tanh(saturated / adaptive_span);
        gain = transconductance * growth / (1 + input_widening * (growth - 1));

        // Saturate the transconductance at the slew currents
        drive = gain * (V(error, vss) + offset);
        if (drive > 0)
            amplifier = growth * sink_current * tanh(drive / (growth * sink_current));
        else
            amplifier = growth * source_current * tanh(drive / (growth * source_current));

        // Clamp the gate while the pass current is under its floor
        clamp = clamp_current * 0.5 * (1 + tanh((clamp_voltage - source_gate) / (2 * clamp_width)));

        // Detect the two boost stages through a lag each
        I(small_boost, vss) <+ V(small_boost, vss)
            - ramp(V(error, vss), small_boost_threshold, small_boost_scale, small_boost_knee);
        I(small_boost, vss) <+ ddt(boost_delay / ln(2.0) * V(small_boost, vss));
        I(large_boost, vss) <+ V(large_boost, vss)
            - ramp(V(error, vss), large_boost_threshold, large_boost_scale, large_boost_knee);
        I(large_boost, vss) <+ ddt(boost_delay / ln(2.0) * V(large_boost, vss));

        // Scale the boost with the gate voltage
        // The boost mirrors are short, so their current grows steeply with their drain, the gate.
        // The factor is floored softly at zero, so it never turns negative far below ground.
        modulation = 0.01 * softplus((1 + boost_slope * (V(gate, vss) - gate_rest)) / 0.01);
        boost = (small_boost_current * V(small_boost, vss) + large_boost_current * V(large_boost, vss))
            * modulation;

        // Drive the gate, softened at the rail it drives toward
        // A sink fades at VSS and a source at VIN. Each turns round beyond its rail, so the gate
        // is pulled back from either side and the operating point has no false solution there.
        pull = amplifier + clamp + boost;
        sinking = 0.5 * (1 + tanh(pull / 1e-8));
        I(gate, vss) <+ bias * pull
            * (sinking * tanh(V(gate, vss) / rail_width) + (1 - sinking) * tanh(V(vin, gate) / rail_width));

        // Sink the output and lift the gate once FB is well above VREF
        // Each is a softplus onset limited by tanh, with its own offset, and the lift starts first.
        // Both follow FB without the second pole's lag. The lift fades as the gate nears VIN and
        // the sink as VOUT nears VSS, where their devices leave saturation.
        excess = feedback - V(vref, vss);
        output_sink = output_sink_current * ramp(excess, output_sink_offset,
            output_sink_current / output_sink_transconductance, output_sink_knee);
        lift = lift_current * ramp(excess, lift_offset, lift_current / lift_transconductance, lift_knee);
        I(vout, vss) <+ bias * output_sink * tanh(V(vout, vss) / rail_width);
        I(vin, gate) <+ bias * lift * tanh(V(vin, gate) / rail_width);

        // Leak through the output conductance
        // It grows with the branch currents, so the balance point moves with the load.
        I(gate, vss) <+ bias * output_conductance * growth
            * (V(gate, vss) - gate_rest - supply_share * (supply - fit_supply));

        // Hold the gate at VIN until the bias is present
        I(vin, gate) <+ (1 - bias) * hold_conductance * V(vin, gate);

        // Compensate onto the gate
        I(gate, vout) <+ ddt((miller_capacitance + gate_drain_capacitance) * V(gate, vout));
        I(vin, gate) <+ ddt(gate_source_capacitance * V(vin, gate));

        // Conduct through the pass device
        I(vin, vout) <+ pass_specific_current * (forward * forward - reverse * reverse)
            / (1 + pass_degradation * forward);
    end
endmodule
