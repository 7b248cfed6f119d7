// ----------------------------------------------------------------------------
// accumulator.sv   first-order accumulator of the frequency word
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module accumulator (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [23:0] word,
    output logic        carry,
    output logic [23:0] residue
);

    logic        first;
    logic        carry_held;
    logic [23:0] residue_held;

    // The sum is formed one edge ahead of its use, so that the DTC code path
    // behind the residue has a whole reference period.
    //
    // The output stage's reset code 0 stands for a residue of one. Until the
    // first edge after reset, the sum shown is the one that follows it (a
    // carry and the word), so that the first edge gives a consistent carry
    // and code and the loop can be closed on it.
    assign carry   = first ? 1'b1 : carry_held;
    assign residue = first ? word : residue_held;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            first        <= 1'b1;
            carry_held   <= 1'b0;
            residue_held <= '0;
        end else begin
            first                      <= 1'b0;
            {carry_held, residue_held} <= {1'b0, residue} + {1'b0, word};
        end
    end

endmodule
