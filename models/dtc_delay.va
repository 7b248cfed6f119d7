// ----------------------------------------------------------------------------
// dtc_delay.va   DTC as a ramp compared with a held code
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// A ramp of 1 V/ns starts at each rising ref crossing, and refd rises where
// it meets the held delay (in volts equal to ns), so the delay is continuous
// in time: t_zero + cc x t_coarse + cf x t_fine. The held value tracks the
// code from t_latch after the falling ref crossing until the next rising
// one, which stands for the block's latch on the falling pulse at its last
// tap. Only continuous operators are used, because OpenVAF has no event
// semantics.
module dtc_delay (vddt, vss, ref, cc0, cc1, cc2, cc3, cf0, cf1, cf2, cf3, cf4, cf5, refd);

    inout vddt, vss, ref, cc0, cc1, cc2, cc3, cf0, cf1, cf2, cf3, cf4, cf5, refd;
    electrical vddt, vss, ref, cc0, cc1, cc2, cc3, cf0, cf1, cf2, cf3, cf4, cf5, refd;
    electrical ramp, idle, held;

    // ---------------------------------------------------------------- parameters
    parameter real t_zero   = 0.3e-9  from [0:inf);
    parameter real t_coarse = 114e-12 from [0:inf);
    parameter real t_fine   = 2e-12   from [0:inf);
    parameter real t_latch  = 0.5e-9  from (0:inf);   // after the falling ref
    parameter real span     = 60e-12  from (0:inf);   // refd edge, 0 to 100 %
    parameter real v_logic  = 0.5;
    parameter real r_out    = 100.0   from (0:inf);

    real high, code, open, value;

    analog function real on;
        input x;
        real x;
        begin
            on = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    // Softened clip to [0, 1], linear over its middle.
    analog function real softclip;
        input u;
        real u, a, b;
        begin
            a = 20.0 * u;
            b = 20.0 * (u - 1.0);
            softclip = (max(a, 0.0) + ln(1.0 + exp(-abs(a)))
                      - max(b, 0.0) - ln(1.0 + exp(-abs(b)))) / 20.0;
        end
    endfunction

    analog begin
        high = on((V(ref, vss) - v_logic) / 0.01);

        // ---------------------------------------------------------------- ramps
        // Both charge at 1 V/ns up to 9 V and discharge in 10 ps, so each
        // has a DC solution.
        I(ramp, vss) <+ ddt(1e-12 * V(ramp, vss));
        I(ramp, vss) <+ -1e-3 * high * on((9.0 - V(ramp, vss)) / 0.05)
                      + 0.1 * V(ramp, vss) * (1.0 - high);
        I(idle, vss) <+ ddt(1e-12 * V(idle, vss));
        I(idle, vss) <+ -1e-3 * (1.0 - high) * on((9.0 - V(idle, vss)) / 0.05)
                      + 0.1 * V(idle, vss) * high;

        // ---------------------------------------------------------------- code latch
        code = 1e9 * t_zero
             + 1e9 * t_coarse * (on((V(cc0, vss) - v_logic) / 0.01)
                                 + 2.0 * on((V(cc1, vss) - v_logic) / 0.01)
                                 + 4.0 * on((V(cc2, vss) - v_logic) / 0.01)
                                 + 8.0 * on((V(cc3, vss) - v_logic) / 0.01))
             + 1e9 * t_fine * (on((V(cf0, vss) - v_logic) / 0.01)
                               + 2.0 * on((V(cf1, vss) - v_logic) / 0.01)
                               + 4.0 * on((V(cf2, vss) - v_logic) / 0.01)
                               + 8.0 * on((V(cf3, vss) - v_logic) / 0.01)
                               + 16.0 * on((V(cf4, vss) - v_logic) / 0.01)
                               + 32.0 * on((V(cf5, vss) - v_logic) / 0.01));
        open = on((V(idle, vss) - 1e9 * t_latch) / 0.01);
        I(held, vss) <+ ddt(1e-12 * V(held, vss));
        I(held, vss) <+ 0.1 * open * (V(held, vss) - code);

        // ---------------------------------------------------------------- output
        value = V(vddt, vss) * softclip((V(ramp, vss) - V(held, vss)) / (1e9 * span) + 0.5);
        I(refd, vss) <+ (V(refd, vss) - value) / r_out;
    end

endmodule
