// ----------------------------------------------------------------------------
// edge_gate.va   clock crossing gated into a rail-level edge
// ----------------------------------------------------------------------------

`include "disciplines.vams"

// out = vddt x (enable x clip(V(inp, inn) / span + 0.5) OR hold), where
// enable and hold are 0 to 1 levels. A rising output edge therefore sits on
// the analog input crossing, linear over span volts of input.
module edge_gate (vddt, vss, inp, inn, enable, hold, out);

    inout vddt, vss, inp, inn, enable, hold, out;
    electrical vddt, vss, inp, inn, enable, hold, out;

    parameter real span  = 0.185 from (0:inf);
    parameter real r_out = 100.0 from (0:inf);

    real gated, value;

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
        gated = V(enable, vss) * softclip(V(inp, inn) / span + 0.5);
        value = V(vddt, vss) * (1.0 - (1.0 - gated) * (1.0 - V(hold, vss)));
        I(out, vss) <+ (V(out, vss) - value) / r_out;
    end

endmodule
