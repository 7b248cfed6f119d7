// ----------------------------------------------------------------------------
// locked_divider.va   injection-locked divider as a pulled phase oscillator
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// The phase (in output cycles) is pulled by the product of the input voltage
// and the modulus-th harmonic of the phase. Averaged over the fast terms this
// is Adler's equation, locking the output to the input over
// lock_range x input frequency at an input peak of v_reference, with the
// range scaled by the input amplitude.
module locked_divider (vdd, vss, inp, inn, band0, band1, band2, band3,
                       outp, outn, quadp, quadn);

    inout vdd, vss, inp, inn, band0, band1, band2, band3, outp, outn, quadp, quadn;
    electrical vdd, vss, inp, inn, band0, band1, band2, band3, outp, outn, quadp, quadn;
    electrical phase;

    // ---------------------------------------------------------------- parameters
    parameter integer modulus     = 3       from [2:inf);
    parameter real    f_top       = 1.22e9  from (0:inf);   // free running, band 0
    parameter real    band_step   = 5e6     from [0:inf);
    parameter real    lock_range  = 0.08    from (0:1);
    parameter real    v_reference = 1.2     from (0:inf);   // differential input peak
    parameter real    amplitude   = 0.4     from [0:inf);   // single-ended peak
    parameter real    v_drop      = 0.0;                    // common mode below vdd
    parameter real    sharpness   = 0.0     from [0:inf);   // 0 gives a sine
    parameter real    r_out       = 50.0    from (0:inf);
    parameter real    phase0      = 0.0;                    // cycles

    real threshold, code, free, pull, common, wave, quadrature;

    // Logic level of a control input. It is a logistic rather than a tanh,
    // because OpenVAF folded 2.0 * (0.5 + 0.5 * tanh(x)) to a wrong value.
    analog function real level;
        input value, threshold;
        real value, threshold;
        begin
            level = 1.0 / (1.0 + exp((threshold - value) / 0.01));
        end
    endfunction

    analog function real shape;
        input cycles, sharpness;
        real cycles, sharpness;
        begin
            shape = sin(`M_TWO_PI * cycles);
            if (sharpness > 0.0)
                shape = tanh(sharpness * shape) / tanh(sharpness);
        end
    endfunction

    analog begin
        // ---------------------------------------------------------------- band code
        threshold = 0.5 * V(vdd, vss);
        code = level(V(band0, vss), threshold)
             + 2.0 * level(V(band1, vss), threshold)
             + 4.0 * level(V(band2, vss), threshold)
             + 8.0 * level(V(band3, vss), threshold);

        // ---------------------------------------------------------------- phase
        free = f_top - band_step * code;
        pull = 0.5 * lock_range * free;
        V(phase) <+ idt(free - 2.0 * pull * V(inp, inn) / v_reference
                        * cos(`M_TWO_PI * modulus * V(phase)), phase0);

        // ---------------------------------------------------------------- outputs
        common     = V(vdd, vss) - v_drop;
        wave       = shape(V(phase), sharpness);
        quadrature = shape(V(phase) - 0.25, sharpness);
        I(outp, vss)  <+ (V(outp, vss) - common - amplitude * wave) / r_out;
        I(outn, vss)  <+ (V(outn, vss) - common + amplitude * wave) / r_out;
        I(quadp, vss) <+ (V(quadp, vss) - common - amplitude * quadrature) / r_out;
        I(quadn, vss) <+ (V(quadn, vss) - common + amplitude * quadrature) / r_out;
    end

endmodule
