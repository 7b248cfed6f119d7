// ----------------------------------------------------------------------------
// pfd_steer.va   PFD outputs with rising edges on the input crossings
// ----------------------------------------------------------------------------

`include "disciplines.vams"

// up = armed_up x clip(refd) OR set_up, and dn likewise with fb, where the
// armed and set levels (0 to 1) come from the PFD logic. The rising output
// edge therefore sits on the analog input crossing, while the falling edge
// follows the common reset, so the net pump charge carries no time-step
// error.
module pfd_steer (vddt, vss, refd, fb, armed_up, set_up, armed_dn, set_dn,
                  up, upb, dn, dnb);

    inout vddt, vss, refd, fb, armed_up, set_up, armed_dn, set_dn, up, upb, dn, dnb;
    electrical vddt, vss, refd, fb, armed_up, set_up, armed_dn, set_dn, up, upb, dn, dnb;

    parameter real v_logic = 0.5   from (0:inf);
    parameter real window  = 0.3   from (0:inf);   // input volts, 0 to 100 %
    parameter real r_out   = 100.0 from (0:inf);

    real up_level, dn_level;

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
        up_level = 1.0 - (1.0 - V(armed_up, vss) * softclip((V(refd, vss) - v_logic) / window + 0.5))
                       * (1.0 - V(set_up, vss));
        dn_level = 1.0 - (1.0 - V(armed_dn, vss) * softclip((V(fb, vss) - v_logic) / window + 0.5))
                       * (1.0 - V(set_dn, vss));
        I(up, vss)  <+ (V(up, vss) - V(vddt, vss) * up_level) / r_out;
        I(upb, vss) <+ (V(upb, vss) - V(vddt, vss) * (1.0 - up_level)) / r_out;
        I(dn, vss)  <+ (V(dn, vss) - V(vddt, vss) * dn_level) / r_out;
        I(dnb, vss) <+ (V(dnb, vss) - V(vddt, vss) * (1.0 - dn_level)) / r_out;
    end

endmodule
