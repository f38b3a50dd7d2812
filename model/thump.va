// THUMP channel, behavioural model: csa, shaper with servo, thresh_amp, trim and a smooth discriminator

`include "constants.vams"
`include "disciplines.vams"

module thump_channel(in, noise, vthp, vthn, trim3, trim2, trim1, trim0, half, hit, shp, shn);
    inout in;
    input noise, vthp, vthn, trim3, trim2, trim1, trim0, half;
    output hit, shp, shn;
    electrical in, noise, vthp, vthn, trim3, trim2, trim1, trim0, half, hit, shp, shn;
    electrical csa_ideal, csa, copy, pz, stage1, out, sense, correction, decision;

    // csa: charge gain, decay Rf Cf, rise
    parameter real charge_gain = 1.8e12 from (0:inf);   // V/C at the csa output, sign taken below
    parameter real tau_decay = 110e-9 from (0:inf);
    parameter real tau_rise = 1.5e-9 from (0:inf);
    parameter real input_level = 0.85;
    parameter real input_resistance = 1.0 from (0:inf);

    // shaper: low-passed copy, pole-zero, two integrating poles, stage 2 limit
    parameter real shaper_gain = 80.0 from (0:inf);     // midband, SHP - SHN against the csa output, inverting
    parameter real tau_copy = 1.3e-6 from (0:inf);
    parameter real tau_zero = 110e-9 from (0:inf);
    parameter real tau_pole = 24e-9 from (0:inf);
    parameter real tau_stage1 = 5e-9 from (0:inf);
    parameter real tau_stage2 = 20e-9 from (0:inf);
    parameter real output_limit = 0.8 from (0:inf);
    parameter real common_mode = 1.0;

    // servo
    parameter real tau_sense = 4e-6 from (0:inf);      // 1 Mohm against 2 pF and the pair's gates, 40 kHz
    parameter real tau_servo = 60e-6 from (0:inf);

    // thresh_amp, trim and discriminator
    parameter real threshold_gain = 3.3 from (0:inf);
    parameter real trim_step = 5.2e-3 from (0:inf);     // V at the shaper output for one TRIM LSB
    parameter real offset = 0.0;                        // V at the shaper output; positive fires at zero charge
    parameter real feedback = 1.5e-3 from (0:inf);      // V at the discriminator input; switches near +-0.6 of it
    parameter real tau_decision = 1e-9 from (0:inf);
    parameter real logic_supply = 1.2 from (0:inf);

    real input_current, high_passed, code, threshold, drive;

    analog function real logic_bit;
        input level, supply;
        real level, supply;
        logic_bit = 0.5 * (1.0 + tanh(20.0 * (level / supply - 0.5)));
    endfunction

    analog begin
        // input held at its DC level; the current into it is the signal
        input_current = (V(in) - input_level) / input_resistance;
        I(in) <+ input_current;

        // csa
        I(csa_ideal) <+ V(csa_ideal) + charge_gain * tau_decay * input_current;
        I(csa_ideal) <+ ddt(tau_decay * V(csa_ideal));
        I(csa) <+ V(csa) - V(csa_ideal);
        I(csa) <+ ddt(tau_rise * V(csa));

        // shaper stage 1 against its low-passed copy
        I(copy) <+ V(copy) - V(csa) - V(noise);
        I(copy) <+ ddt(tau_copy * V(copy));
        high_passed = V(csa) + V(noise) - V(copy);

        // pole-zero network, unity gain in band
        I(pz) <+ V(pz) - tau_pole / tau_zero * high_passed;
        I(pz) <+ ddt(tau_pole * V(pz) - tau_pole * high_passed);
        I(stage1) <+ V(stage1) - V(pz);
        I(stage1) <+ ddt(tau_stage1 * V(stage1));

        // stage 2, limited by its tail current, with the servo's correction at its inputs
        drive = -shaper_gain * V(stage1) + V(correction);
        I(out) <+ V(out) - output_limit * tanh(drive / output_limit);
        I(out) <+ ddt(tau_stage2 * V(out));
        V(shp) <+ common_mode + 0.5 * V(out);
        V(shn) <+ common_mode - 0.5 * V(out);

        // servo: sensed through its low-pass, integrated into the correction
        I(sense) <+ V(sense) - V(out);
        I(sense) <+ ddt(tau_sense * V(sense));
        I(correction) <+ V(sense);
        I(correction) <+ ddt(tau_servo * V(correction));

        // thresh_amp with the trim code
        code = 8.0 * logic_bit(V(trim3), logic_supply) + 4.0 * logic_bit(V(trim2), logic_supply)
             + 2.0 * logic_bit(V(trim1), logic_supply) + logic_bit(V(trim0), logic_supply)
             + 0.5 * logic_bit(V(half), logic_supply);
        threshold = V(vthp) - V(vthn) + trim_step * (code - 8.0) - offset;

        // discriminator, tanh with hysteresis held by its own state
        I(decision) <+ V(decision)
            - tanh(5.0 * (threshold_gain * (V(out) - threshold) + feedback * V(decision)) / feedback);
        I(decision) <+ ddt(tau_decision * V(decision));
        V(hit) <+ 0.5 * logic_supply * (1.0 + V(decision));
    end
endmodule
