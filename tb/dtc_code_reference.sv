// ----------------------------------------------------------------------------
// dtc_code_reference.sv   single-cycle DTC code, reference for testbenches
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The code as the logic formed it before the pipeline and the table:
// D = (1 - r) x gain coarse steps, cc = floor(D), cf = round(frac(D) x ratio),
// and the whole code at full scale from 16 coarse steps.
module dtc_code_reference (
    input  logic [23:0] residue,
    input  logic [15:0] gain,
    input  logic [15:0] ratio,
    output logic [3:0]  coarse,
    output logic [5:0]  fine
);

    logic [16:0] remaining;
    logic [32:0] delay;
    logic [8:0]  whole;
    logic [15:0] fraction;
    logic [32:0] fine_product;
    logic [8:0]  fine_rounded;

    assign remaining    = 17'((25'h100_0000 - {1'b0, residue}) >> 8);
    assign delay        = 33'(remaining) * 33'(gain);
    assign whole        = delay[32:24];
    assign fraction     = delay[23:8];
    assign fine_product = 33'(fraction) * 33'(ratio);
    assign fine_rounded = 9'((fine_product + 33'h80_0000) >> 24);

    assign coarse = (whole > 9'd15) ? 4'd15 : whole[3:0];
    assign fine   = (whole > 9'd15 || fine_rounded > 9'd63) ? 6'd63 : fine_rounded[5:0];

endmodule
