// ----------------------------------------------------------------------------
// vco_phase.va   LC oscillator as a phase integrator
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// The phase node holds cycles, so it grows without bound. Only continuous
// operators are used, because OpenVAF has no event semantics.
module vco_phase (vdd, vss, vtune, band0, band1, band2, band3, band4, outp, outn);

    inout vdd, vss, vtune, band0, band1, band2, band3, band4, outp, outn;
    electrical vdd, vss, vtune, band0, band1, band2, band3, band4, outp, outn;
    electrical phase;

    // ---------------------------------------------------------------- parameters
    parameter real f_top     = 3.66e9  from (0:inf);   // band 0 at v_center
    parameter real band_step = 7e6     from [0:inf);   // drop per band LSB
    parameter real kvco      = 60e6;                   // Hz/V
    parameter real v_center  = 0.6;
    parameter real amplitude = 0.6     from [0:inf);   // single-ended peak
    parameter real v_common  = 0.6;
    parameter real sharpness = 0.0     from [0:inf);   // 0 gives a sine
    parameter real r_out     = 50.0    from (0:inf);
    parameter real phase0    = 0.0;                    // cycles
    parameter real f_floor   = 0.5e9   from (0:inf);

    real threshold, code, frequency, wave;

    // Logic level of a control input. It is a logistic rather than a tanh,
    // because OpenVAF folded 2.0 * (0.5 + 0.5 * tanh(x)) to a wrong value.
    analog function real level;
        input value, threshold;
        real value, threshold;
        begin
            level = 1.0 / (1.0 + exp((threshold - value) / 0.01));
        end
    endfunction

    analog begin
        // ---------------------------------------------------------------- band code
        threshold = 0.5 * V(vdd, vss);
        code = level(V(band0, vss), threshold)
             + 2.0 * level(V(band1, vss), threshold)
             + 4.0 * level(V(band2, vss), threshold)
             + 8.0 * level(V(band3, vss), threshold)
             + 16.0 * level(V(band4, vss), threshold);

        // ---------------------------------------------------------------- phase
        frequency = f_top - band_step * code + kvco * (V(vtune, vss) - v_center);
        frequency = max(frequency, f_floor);
        V(phase) <+ idt(frequency, phase0);

        // ---------------------------------------------------------------- outputs
        wave = sin(`M_TWO_PI * V(phase));
        if (sharpness > 0.0)
            wave = tanh(sharpness * wave) / tanh(sharpness);
        I(outp, vss) <+ (V(outp, vss) - v_common - amplitude * wave) / r_out;
        I(outn, vss) <+ (V(outn, vss) - v_common + amplitude * wave) / r_out;
    end

endmodule
