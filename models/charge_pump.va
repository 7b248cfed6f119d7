// ----------------------------------------------------------------------------
// charge_pump.va   pump current steered by up and dn pairs
// ----------------------------------------------------------------------------

`include "disciplines.vams"

// Icp = vbg / r_set. Each switch is steered by its complementary pair, and
// each current fades within v_headroom of its rail.
module charge_pump (vdd, vss, vbg, up, upb, dn, dnb, vtune);

    inout vdd, vss, vbg, up, upb, dn, dnb, vtune;
    electrical vdd, vss, vbg, up, upb, dn, dnb, vtune;

    parameter real r_set      = 3e3  from (0:inf);
    parameter real mismatch   = 0.0  from (-1:1);    // (up - dn) / Icp
    parameter real v_sense    = 0.1  from (0:inf);
    parameter real v_headroom = 0.15 from [0:inf);

    real current;

    analog function real on;
        input x;
        real x;
        begin
            on = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    analog begin
        current = V(vbg, vss) / r_set;
        I(vdd, vtune) <+ current * (1.0 + 0.5 * mismatch) * on(V(up, upb) / v_sense)
                         * on((V(vdd, vtune) - v_headroom) / 0.01);
        I(vtune, vss) <+ current * (1.0 - 0.5 * mismatch) * on(V(dn, dnb) / v_sense)
                         * on((V(vtune, vss) - v_headroom) / 0.01);
    end

endmodule
