// ----------------------------------------------------------------------------
// dtc_delay.va   DTC as a ramp compared with a held code
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// A ramp of 1 V/ns starts at each rising ref crossing, and refd rises where
// it meets the held delay (in volts equal to ns), so the delay is continuous
// in time: t_zero + cc x t_coarse + cf x t_fine, plus the measured table's
// departures from that line (c0 to c15 by coarse code, f0 to f63 by fine
// code, zero for a linear DTC). The held value tracks the code from t_latch
// after the falling ref crossing until the next rising one, which stands
// for the block's latch on the falling pulse at its last tap. Only
// continuous operators are used, because OpenVAF has no event semantics.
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

    // table departures from the line, in s
    parameter real
                   c0 = 0.0, c1 = 0.0, c2 = 0.0, c3 = 0.0,
                   c4 = 0.0, c5 = 0.0, c6 = 0.0, c7 = 0.0,
                   c8 = 0.0, c9 = 0.0, c10 = 0.0, c11 = 0.0,
                   c12 = 0.0, c13 = 0.0, c14 = 0.0, c15 = 0.0;
    parameter real
                   f0 = 0.0, f1 = 0.0, f2 = 0.0, f3 = 0.0, f4 = 0.0, f5 = 0.0, f6 = 0.0, f7 = 0.0,
                   f8 = 0.0, f9 = 0.0, f10 = 0.0, f11 = 0.0, f12 = 0.0, f13 = 0.0, f14 = 0.0, f15 = 0.0,
                   f16 = 0.0, f17 = 0.0, f18 = 0.0, f19 = 0.0, f20 = 0.0, f21 = 0.0, f22 = 0.0, f23 = 0.0,
                   f24 = 0.0, f25 = 0.0, f26 = 0.0, f27 = 0.0, f28 = 0.0, f29 = 0.0, f30 = 0.0, f31 = 0.0,
                   f32 = 0.0, f33 = 0.0, f34 = 0.0, f35 = 0.0, f36 = 0.0, f37 = 0.0, f38 = 0.0, f39 = 0.0,
                   f40 = 0.0, f41 = 0.0, f42 = 0.0, f43 = 0.0, f44 = 0.0, f45 = 0.0, f46 = 0.0, f47 = 0.0,
                   f48 = 0.0, f49 = 0.0, f50 = 0.0, f51 = 0.0, f52 = 0.0, f53 = 0.0, f54 = 0.0, f55 = 0.0,
                   f56 = 0.0, f57 = 0.0, f58 = 0.0, f59 = 0.0, f60 = 0.0, f61 = 0.0, f62 = 0.0, f63 = 0.0;

    real high, coarse, fine, code, open, value;

    analog function real on;
        input x;
        real x;
        begin
            on = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    // Weight of the entry at code at for code k, linear between entries
    analog function real hat;
        input k, at;
        real k, at;
        begin
            hat = max(0.0, 1.0 - abs(k - at));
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
        coarse = on((V(cc0, vss) - v_logic) / 0.01) + 2.0 * on((V(cc1, vss) - v_logic) / 0.01)
               + 4.0 * on((V(cc2, vss) - v_logic) / 0.01) + 8.0 * on((V(cc3, vss) - v_logic) / 0.01);
        fine = on((V(cf0, vss) - v_logic) / 0.01) + 2.0 * on((V(cf1, vss) - v_logic) / 0.01)
             + 4.0 * on((V(cf2, vss) - v_logic) / 0.01) + 8.0 * on((V(cf3, vss) - v_logic) / 0.01)
             + 16.0 * on((V(cf4, vss) - v_logic) / 0.01) + 32.0 * on((V(cf5, vss) - v_logic) / 0.01);
        code = 1e9 * (t_zero + coarse * t_coarse + fine * t_fine
               + c0 * hat(coarse, 0) + c1 * hat(coarse, 1) + c2 * hat(coarse, 2) + c3 * hat(coarse, 3)
               + c4 * hat(coarse, 4) + c5 * hat(coarse, 5) + c6 * hat(coarse, 6) + c7 * hat(coarse, 7)
               + c8 * hat(coarse, 8) + c9 * hat(coarse, 9) + c10 * hat(coarse, 10) + c11 * hat(coarse, 11)
               + c12 * hat(coarse, 12) + c13 * hat(coarse, 13) + c14 * hat(coarse, 14) + c15 * hat(coarse, 15)
               + f0 * hat(fine, 0) + f1 * hat(fine, 1) + f2 * hat(fine, 2) + f3 * hat(fine, 3)
               + f4 * hat(fine, 4) + f5 * hat(fine, 5) + f6 * hat(fine, 6) + f7 * hat(fine, 7)
               + f8 * hat(fine, 8) + f9 * hat(fine, 9) + f10 * hat(fine, 10) + f11 * hat(fine, 11)
               + f12 * hat(fine, 12) + f13 * hat(fine, 13) + f14 * hat(fine, 14) + f15 * hat(fine, 15)
               + f16 * hat(fine, 16) + f17 * hat(fine, 17) + f18 * hat(fine, 18) + f19 * hat(fine, 19)
               + f20 * hat(fine, 20) + f21 * hat(fine, 21) + f22 * hat(fine, 22) + f23 * hat(fine, 23)
               + f24 * hat(fine, 24) + f25 * hat(fine, 25) + f26 * hat(fine, 26) + f27 * hat(fine, 27)
               + f28 * hat(fine, 28) + f29 * hat(fine, 29) + f30 * hat(fine, 30) + f31 * hat(fine, 31)
               + f32 * hat(fine, 32) + f33 * hat(fine, 33) + f34 * hat(fine, 34) + f35 * hat(fine, 35)
               + f36 * hat(fine, 36) + f37 * hat(fine, 37) + f38 * hat(fine, 38) + f39 * hat(fine, 39)
               + f40 * hat(fine, 40) + f41 * hat(fine, 41) + f42 * hat(fine, 42) + f43 * hat(fine, 43)
               + f44 * hat(fine, 44) + f45 * hat(fine, 45) + f46 * hat(fine, 46) + f47 * hat(fine, 47)
               + f48 * hat(fine, 48) + f49 * hat(fine, 49) + f50 * hat(fine, 50) + f51 * hat(fine, 51)
               + f52 * hat(fine, 52) + f53 * hat(fine, 53) + f54 * hat(fine, 54) + f55 * hat(fine, 55)
               + f56 * hat(fine, 56) + f57 * hat(fine, 57) + f58 * hat(fine, 58) + f59 * hat(fine, 59)
               + f60 * hat(fine, 60) + f61 * hat(fine, 61) + f62 * hat(fine, 62) + f63 * hat(fine, 63));
        open = on((V(idle, vss) - 1e9 * t_latch) / 0.01);
        I(held, vss) <+ ddt(1e-12 * V(held, vss));
        I(held, vss) <+ 0.1 * open * (V(held, vss) - code);

        // ---------------------------------------------------------------- output
        value = V(vddt, vss) * softclip((V(ramp, vss) - V(held, vss)) / (1e9 * span) + 0.5);
        I(refd, vss) <+ (V(refd, vss) - value) / r_out;
    end

endmodule
