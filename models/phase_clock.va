// ----------------------------------------------------------------------------
// phase_clock.va   VCO and dividers as one phase integrator
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// The ILFD and the divide-by-2 follow the VCO without error at loop rates,
// so one integrator carries the phase of all three and drives the I clock.
// The phase node holds only the departure from f_mid, in output cycles, so
// that it stays small and the simulator's tolerances act on picoseconds
// rather than on thousands of cycles.
module phase_clock (vss, vtune, outp, outn);

    inout vss, vtune, outp, outn;
    electrical vss, vtune, outp, outn;
    electrical phase;

    // ---------------------------------------------------------------- parameters
    parameter real f_mid     = 3.5e9  from (0:inf);   // VCO at v_mid
    parameter real v_mid     = 0.6;
    parameter real kvco      = 60e6;                  // Hz/V at v_mid
    parameter real k2        = 0.0;                   // Hz/V^2
    parameter real k3        = 0.0;                   // Hz/V^3
    parameter real modulus   = 6.0    from (0:inf);   // VCO cycles per output cycle
    parameter real phase0    = 0.0;                   // output cycles
    parameter real amplitude = 0.2    from [0:inf);   // single-ended peak
    parameter real v_common  = 0.8;
    parameter real r_out     = 50.0   from (0:inf);

    real offset, departure, wave;

    analog begin
        // ---------------------------------------------------------------- phase
        offset = V(vtune, vss) - v_mid;
        departure = kvco * offset + k2 * offset * offset + k3 * offset * offset * offset;
        V(phase) <+ idt(departure / modulus, phase0);

        // ---------------------------------------------------------------- outputs
        wave = sin(`M_TWO_PI * (f_mid / modulus * $abstime + V(phase)));
        I(outp, vss) <+ (V(outp, vss) - v_common - amplitude * wave) / r_out;
        I(outn, vss) <+ (V(outn, vss) - v_common + amplitude * wave) / r_out;
    end

endmodule
