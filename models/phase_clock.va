// ----------------------------------------------------------------------------
// phase_clock.va   VCO and dividers as one phase integrator
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// The ILFD and the divide-by-2 follow the VCO without error at loop rates,
// so one integrator carries the phase of all three and drives the I clock.
// The phase node holds only the departure from f_mid, in output cycles, so
// that it stays small and the simulator's tolerances act on picoseconds
// rather than on thousands of cycles. The band code moves the frequency by
// band_step a code from band_ref, falling as the code rises, and enters the
// integrator too, so that a band change keeps the phase continuous.
module phase_clock (vss, vtune, band0, band1, band2, band3, band4, outp, outn);

    inout vss, vtune, band0, band1, band2, band3, band4, outp, outn;
    electrical vss, vtune, band0, band1, band2, band3, band4, outp, outn;
    electrical phase;

    // ---------------------------------------------------------------- parameters
    parameter real f_mid     = 3.5e9  from (0:inf);   // VCO at v_mid
    parameter real v_mid     = 0.6;
    parameter real kvco      = 60e6;                  // Hz/V at v_mid
    parameter real k2        = 0.0;                   // Hz/V^2
    parameter real k3        = 0.0;                   // Hz/V^3
    parameter real band_ref  = 0.0;                   // band code of f_mid
    parameter real band_step = 0.0    from [0:inf);   // Hz a band code
    parameter real v_logic   = 0.5;                   // band input threshold
    parameter real sharpness = 0.0    from [0:inf);   // 0 for a sine
    parameter real modulus   = 6.0    from (0:inf);   // VCO cycles per output cycle
    parameter real phase0    = 0.0;                   // output cycles
    parameter real amplitude = 0.2    from [0:inf);   // single-ended peak
    parameter real v_common  = 0.8;
    parameter real r_out     = 50.0   from (0:inf);

    real offset, band, departure, wave;

    analog function real on;
        input x;
        real x;
        begin
            on = 1.0 / (1.0 + exp(-min(max(x, -60.0), 60.0)));
        end
    endfunction

    analog begin
        // ---------------------------------------------------------------- phase
        offset = V(vtune, vss) - v_mid;
        band = on((V(band0, vss) - v_logic) / 0.01)
             + 2.0 * on((V(band1, vss) - v_logic) / 0.01)
             + 4.0 * on((V(band2, vss) - v_logic) / 0.01)
             + 8.0 * on((V(band3, vss) - v_logic) / 0.01)
             + 16.0 * on((V(band4, vss) - v_logic) / 0.01);
        departure = kvco * offset + k2 * offset * offset + k3 * offset * offset * offset
                  - band_step * (band - band_ref);
        V(phase) <+ idt(departure / modulus, phase0);

        // ---------------------------------------------------------------- outputs
        wave = sin(`M_TWO_PI * (f_mid / modulus * $abstime + V(phase)));
        if (sharpness > 0)
            wave = tanh(sharpness * wave) / tanh(sharpness);
        I(outp, vss) <+ (V(outp, vss) - v_common - amplitude * wave) / r_out;
        I(outn, vss) <+ (V(outn, vss) - v_common + amplitude * wave) / r_out;
    end

endmodule
