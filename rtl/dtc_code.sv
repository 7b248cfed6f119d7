// ----------------------------------------------------------------------------
// dtc_code.sv   pipelined DTC code with table correction
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// D = (1 - r) x gain coarse steps, cc = floor(D), cf = round(frac(D) x ratio),
// then the table's correction is added in fine codes. The sum at the input
// leaves on the output register three edges after the next, so that
// neither multiplier shares a period with the other or with the table.
module dtc_code (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               carry_in,
    input  logic [23:0]        residue_in,
    input  logic [15:0]        gain,
    input  logic [15:0]        ratio,
    output logic [1:0]         lookup_a,
    output logic [1:0]         lookup_b,
    input  logic signed [11:0] coarse_correction,
    input  logic signed [10:0] segment_correction,
    output logic               carry,
    output logic [23:0]        residue,
    output logic [1:0]         index_a,
    output logic [1:0]         index_b,
    output logic [1:0]         index_segment,
    output logic [3:0]         coarse,
    output logic [5:0]         fine,
    output logic               fine_high,
    output logic               saturated
);

    // ---------------------------------------------------------------- stage 0
    // 1 - r with 16 fractional bits, and copies of the coefficients that
    // take the multipliers' load off the calibration's registers
    logic        carry_0;
    logic [23:0] residue_0;
    logic [16:0] remaining_0;
    logic [12:0] gain_0;
    logic [15:0] ratio_0;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            carry_0     <= 1'b0;
            residue_0   <= '0;
            remaining_0 <= '0;
            gain_0      <= 13'd3840;
            ratio_0     <= 16'd11328;
        end else begin
            carry_0     <= carry_in;
            residue_0   <= residue_in;
            remaining_0 <= 17'((25'h100_0000 - {1'b0, residue_in}) >> 8);
            gain_0      <= gain[12:0];
            ratio_0     <= ratio;
        end
    end

    // ---------------------------------------------------------------- stage 1
    // (1 - r) x gain, 24 fractional bits
    logic [32:0] product;
    logic        carry_1;
    logic [23:0] residue_1;
    logic [8:0]  whole_1;
    logic [15:0] fraction_1;
    logic [15:0] ratio_1;

    // The gain's field limits keep it below 8192, so the multiplier takes
    // 13 bits of it. 1 - r reaches 1.0 only at r = 0, which is shifted in
    // place of a seventeenth row. Both keep the product inside the period.
    assign product = remaining_0[16] ? {4'd0, gain_0, 16'd0}
                                     : 33'(remaining_0[15:0]) * 33'(gain_0);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            carry_1    <= 1'b0;
            residue_1  <= '0;
            whole_1    <= '0;
            fraction_1 <= '0;
            ratio_1    <= 16'd11328;
        end else begin
            carry_1    <= carry_0;
            residue_1  <= residue_0;
            whole_1    <= product[32:24];
            fraction_1 <= product[23:8];
            ratio_1    <= ratio_0;
        end
    end

    // ---------------------------------------------------------------- stage 2
    // fine part x ratio, kept in sixteenths of a fine code, beside the
    // coarse code's table entries
    logic [31:0]        fine_product;
    logic [3:0]         coarse_1;
    logic [11:0]        fine_sixteenths;
    logic               whole_over;
    logic [3:0]         coarse_plain;
    logic [15:0]        ratio_2;
    logic signed [11:0] coarse_correction_2;

    assign fine_product = 32'(fraction_1) * 32'(ratio_1);
    assign coarse_1     = (whole_1 > 9'd15) ? 4'd15 : whole_1[3:0];
    assign lookup_a     = coarse_1[1:0];
    assign lookup_b     = coarse_1[3:2];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            carry               <= 1'b0;
            residue             <= '0;
            whole_over          <= 1'b0;
            coarse_plain        <= '0;
            fine_sixteenths     <= '0;
            ratio_2             <= 16'd11328;
            coarse_correction_2 <= '0;
        end else begin
            carry               <= carry_1;
            residue             <= residue_1;
            whole_over          <= whole_1 > 9'd15;
            coarse_plain        <= coarse_1;
            fine_sixteenths     <= 12'(fine_product >> 20);
            ratio_2             <= ratio_1;
            coarse_correction_2 <= coarse_correction;
        end
    end

    // ---------------------------------------------------------------- uncorrected code
    // Rounding the sixteenths gives exactly the rounding of the full product,
    // because the dropped bits lie below the half-code point. The segment is
    // read from the sixteenths before rounding, to keep the rounding adder
    // out of the table's path.
    logic [8:0]         fine_rounded;
    logic [5:0]         fine_plain;
    logic signed [12:0] correction;

    assign fine_rounded = 9'((13'(fine_sixteenths) + 13'd8) >> 4);
    assign fine_plain   = (whole_over || fine_rounded > 9'd63) ? 6'd63 : fine_rounded[5:0];

    assign index_a       = coarse_plain[1:0];
    assign index_b       = coarse_plain[3:2];
    assign index_segment = (whole_over || fine_sixteenths[11:10] != '0) ? 2'd3 : fine_sixteenths[9:8];
    assign fine_high     = {1'b0, fine_plain, 9'd0} >= ratio_2;
    assign correction    = 13'(coarse_correction_2) + 13'(segment_correction);

    // ---------------------------------------------------------------- correction
    // The correction moves the fine code, and a fine code pushed past 63 or
    // below 0 carries into or borrows from the coarse code at the ratio. A
    // fine code that saturates without a positive correction stays at 63 as
    // in the plain code, so that an empty table changes nothing. The three
    // sums run side by side.
    logic signed [14:0] kept_sum;
    logic signed [14:0] carried_sum;
    logic signed [14:0] borrowed_sum;
    logic signed [10:0] rounded;
    logic signed [10:0] rounded_carried;
    logic signed [10:0] rounded_borrowed;
    logic               carry_up;
    logic               borrow;

    assign kept_sum     = 15'(fine_sixteenths) + 15'sd8 + 15'(correction);
    assign carried_sum  = 15'(fine_sixteenths) + 15'sd8 - 15'(ratio_2 >> 4) + 15'(correction);
    assign borrowed_sum = 15'(fine_sixteenths) + 15'sd8 + 15'(ratio_2 >> 4) + 15'(correction);

    assign rounded          = 11'(kept_sum >>> 4);
    assign rounded_carried  = 11'(carried_sum >>> 4);
    assign rounded_borrowed = 11'(borrowed_sum >>> 4);

    assign carry_up = correction > 13'sd0 && rounded > 11'sd63;
    assign borrow   = rounded < 11'sd0;

    logic [5:0] fine_carried;
    logic [5:0] fine_borrowed;
    logic [5:0] fine_kept;

    assign fine_carried  = (rounded_carried < 11'sd0) ? 6'd0 :
                           (rounded_carried > 11'sd63) ? 6'd63 : 6'(rounded_carried);
    assign fine_borrowed = (rounded_borrowed < 11'sd0) ? 6'd0 :
                           (rounded_borrowed > 11'sd63) ? 6'd63 : 6'(rounded_borrowed);
    assign fine_kept     = (rounded > 11'sd63) ? 6'd63 : 6'(rounded);

    assign coarse = whole_over                        ? 4'd15 :
                    carry_up && coarse_plain == 4'd15 ? 4'd15 :
                    carry_up                          ? coarse_plain + 4'd1 :
                    borrow && coarse_plain == 4'd0    ? 4'd0 :
                    borrow                            ? coarse_plain - 4'd1 :
                                                        coarse_plain;

    assign fine = whole_over                        ? 6'd63 :
                  carry_up && coarse_plain == 4'd15 ? 6'd63 :
                  carry_up                          ? fine_carried :
                  borrow && coarse_plain == 4'd0    ? 6'd0 :
                  borrow                            ? fine_borrowed :
                                                      fine_kept;

    // Full scale, or a borrow below code 0. A carry from code 14 past fine
    // code 62 would need a correction of more than 60 fine codes and is not
    // flagged.
    assign saturated = whole_over || (coarse_plain == 4'd15 && rounded > 11'sd62)
                       || (borrow && coarse_plain == 4'd0);

endmodule
