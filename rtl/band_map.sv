// ----------------------------------------------------------------------------
// band_map.sv   ILFD band from the VCO band
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// ILFD band = round(slope x VCO band + offset), both unsigned with 12
// fractional bits, limited to the 4-bit bank.
module band_map (
    input  logic [4:0]  vco_band,
    input  logic [15:0] slope,
    input  logic [15:0] offset,
    output logic [3:0]  ilfd_band
);

    logic [9:0] rounded;

    assign rounded = 10'((22'(slope) * 22'(vco_band) + 22'(offset) + 22'd2048) >> 12);

    assign ilfd_band = (rounded > 10'd15) ? 4'd15 : rounded[3:0];

endmodule
