// ----------------------------------------------------------------------------
// early_sampler.va   sampler decision with offset and clock trim
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// early is high when fb rose before refd + t_off, where
//   t_off = t_offset + (trim - 16) x trim_step.
// A ramp of 1 V/ns runs from each rising crossing of refd and of fb. The
// master follows the fb ramp until t_wait after refd rose and then holds
// it, and the slave takes the master over once refd has been high t_wait
// plus 50 ps and holds it while refd is low, so the decision stands for a
// whole reference period. Only continuous operators are used, because
// OpenVAF has no event semantics. The master goes on following the ramp for
// about 1.3 ps after the nominal moment (its 0.1 ps time constant against
// its 0.5 ps closing edge), which the threshold takes back. The ramps leak
// through 1 uS, enough for an operating point with an input held high and
// 0.1 % of a ramp's slope at 1 ns.
module early_sampler (vddt, vss, refd, fb, trim0, trim1, trim2, trim3, trim4, early);

    inout vddt, vss, refd, fb, trim0, trim1, trim2, trim3, trim4, early;
    electrical vddt, vss, refd, fb, trim0, trim1, trim2, trim3, trim4, early;
    electrical ramp_refd, ramp_fb, master, slave;

    // ---------------------------------------------------------------- parameters
    parameter real t_offset  = 0.0;                   // decision offset at trim 16
    parameter real trim_step = 3e-12  from [0:inf);   // per trim code
    parameter real t_wait    = 0.2e-9 from (0:inf);   // decision after refd
    parameter real v_logic   = 0.5;
    parameter real r_out     = 100.0  from (0:inf);

    real high_refd, high_fb, code, threshold, open, take, value;

    // The argument is limited so that exp never overflows.
    analog function real on;
        input x;
        real x;
        begin
            on = 1.0 / (1.0 + exp(-min(max(x, -60.0), 60.0)));
        end
    endfunction

    analog begin
        high_refd = on((V(refd, vss) - v_logic) / 0.01);
        high_fb   = on((V(fb, vss) - v_logic) / 0.01);

        // ---------------------------------------------------------------- ramps
        I(ramp_refd, vss) <+ ddt(1e-12 * V(ramp_refd, vss));
        I(ramp_refd, vss) <+ -1e-3 * high_refd * on((9.0 - V(ramp_refd, vss)) / 0.05)
                           + (0.1 * (1.0 - high_refd) + 1e-6) * V(ramp_refd, vss);
        I(ramp_fb, vss) <+ ddt(1e-12 * V(ramp_fb, vss));
        I(ramp_fb, vss) <+ -1e-3 * high_fb * on((9.0 - V(ramp_fb, vss)) / 0.05)
                         + (0.1 * (1.0 - high_fb) + 1e-6) * V(ramp_fb, vss);

        // ---------------------------------------------------------------- master and slave
        open = on((1e9 * t_wait - V(ramp_refd, vss)) / 0.0005);
        take = on((V(ramp_refd, vss) - 1e9 * t_wait - 0.05) / 0.002);
        I(master, vss) <+ ddt(1e-12 * V(master, vss));
        I(master, vss) <+ (10.0 * open + 1e-9) * (V(master, vss) - V(ramp_fb, vss));
        I(slave, vss) <+ ddt(1e-12 * V(slave, vss));
        I(slave, vss) <+ (0.1 * take + 1e-9) * (V(slave, vss) - V(master, vss));

        // ---------------------------------------------------------------- decision
        code = on((V(trim0, vss) - v_logic) / 0.01)
             + 2.0 * on((V(trim1, vss) - v_logic) / 0.01)
             + 4.0 * on((V(trim2, vss) - v_logic) / 0.01)
             + 8.0 * on((V(trim3, vss) - v_logic) / 0.01)
             + 16.0 * on((V(trim4, vss) - v_logic) / 0.01);
        threshold = 1e9 * (t_wait - t_offset - (code - 16.0) * trim_step) + 0.0013;
        value = V(vddt, vss) * on((V(slave, vss) - threshold) / 0.0002);
        I(early, vss) <+ (V(early, vss) - value) / r_out;
    end

endmodule
