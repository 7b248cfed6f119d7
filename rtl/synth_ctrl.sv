// ----------------------------------------------------------------------------
// synth_ctrl.sv   synthesiser control logic, top level
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The reference clock is named ref_clk because ref is a SystemVerilog keyword.
module synth_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [23:0] word,
    input  logic [15:0] gain,
    input  logic [15:0] ratio,
    output logic        mc,
    output logic [3:0]  cc,
    output logic [5:0]  cf
);

    // ---------------------------------------------------------------- accumulator
    logic        carry;
    logic [23:0] residue;

    accumulator accumulator (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .word    (word),
        .carry   (carry),
        .residue (residue)
    );

    // ---------------------------------------------------------------- DTC code
    logic [3:0] coarse;
    logic [5:0] fine;

    dtc_code dtc_code (
        .residue (residue),
        .gain    (gain),
        .ratio   (ratio),
        .coarse  (coarse),
        .fine    (fine)
    );

    // ---------------------------------------------------------------- outputs
    // The carry and the code of one sum leave on the same edge.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            mc <= 1'b0;
            cc <= '0;
            cf <= '0;
        end else begin
            mc <= carry;
            cc <= coarse;
            cf <= fine;
        end
    end

endmodule
