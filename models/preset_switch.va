// ----------------------------------------------------------------------------
// preset_switch.va   switches pulling two nodes to half the rail
// ----------------------------------------------------------------------------

`include "disciplines.vams"

module preset_switch (vdd, vss, pre, first, second);

    inout vdd, vss, pre, first, second;
    electrical vdd, vss, pre, first, second;

    parameter real r_on = 100.0 from (0:inf);

    real closed;

    analog begin
        closed = 1.0 / (1.0 + exp((0.5 * V(vdd, vss) - V(pre, vss)) / 0.01));
        I(first, vss)  <+ closed * (V(first, vss) - 0.5 * V(vdd, vss)) / r_on;
        I(second, vss) <+ closed * (V(second, vss) - 0.5 * V(vdd, vss)) / r_on;
    end

endmodule
