// ----------------------------------------------------------------------------
// band_step.sv   VCO band for a new word from the landing
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// New band = b0 + round((f_new - f0) / s). With X = 4 + alpha (alpha as the
// word's upper 16 bits) and counts C over 4096 reference cycles at the
// landing word, frequencies in units of 6 f_ref / 4096 are f_new = 4096 X_new,
// f0 = C0 X0 and s = S X0, where S is the count step from one band to the
// next higher band number (negative). The products are formed one bit a
// cycle and the quotient one bit in three cycles, about 40 cycles in all.
module band_step (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       alpha,
    input  logic [15:0]       landing_alpha,
    input  logic [4:0]        landing_band,
    input  logic [12:0]       landing_count,
    input  logic signed [9:0] band_step,
    output logic [4:0]        band,
    output logic              done
);

    typedef enum logic [3:0] {
        IDLE,
        MULTIPLY,
        DIFFERENCE,
        DIFFERENCE_HIGH,
        MAGNITUDE,
        PREPARE,
        PREPARE_HIGH,
        TRIAL,
        TRIAL_HIGH,
        SELECT
    } state_t;

    state_t     state;
    logic [3:0] index;
    logic [9:0] step_size;

    assign step_size = band_step < 0 ? 10'(-band_step) : 10'(band_step);

    // ---------------------------------------------------------------- products
    // Shift-and-add from the right, so that each adder is only as wide as
    // X0 (19 bits). The multiplier bits leave through the low half.
    logic [18:0] x_landing;
    logic [18:0] landing_high;
    logic [12:0] landing_low;
    logic [18:0] step_high;
    logic [12:0] step_low;
    logic [19:0] landing_sum;
    logic [19:0] step_sum;
    logic [31:0] landing_product;
    logic [31:0] step_product;

    assign landing_sum     = 20'(landing_high) + (landing_low[0] ? 20'(x_landing) : 20'd0);
    assign step_sum        = 20'(step_high) + (step_low[0] ? 20'(x_landing) : 20'd0);
    assign landing_product = {landing_high, landing_low};
    assign step_product    = {step_high, step_low};

    // ---------------------------------------------------------------- quotient
    // round(|N| / |D|) = floor((2 |N| + |D|) / 2 |D|). A quotient of 64 or
    // more only needs its sign, because the band saturates.
    //
    // The wide sums are split at bit 19 with the carry held in a register
    // between the halves, because the mapped adders ripple at about 0.17 ns
    // a bit at the slow library.
    logic signed [33:0] difference;
    logic [36:0]        remainder;
    logic [36:0]        divisor;
    logic [18:0]        low_half;
    logic               carry;
    logic [18:0]        trial;
    logic [6:0]         quotient;
    logic               negative;
    logic [5:0]         shift_size;
    logic signed [7:0]  target;

    assign shift_size = quotient[6] ? 6'd63 : quotient[5:0];
    assign target     = negative ? 8'(landing_band) - 8'(shift_size) : 8'(landing_band) + 8'(shift_size);
    assign band       = (target < 0) ? 5'd0 : (target > 8'sd31) ? 5'd31 : 5'(target);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            index           <= '0;
            x_landing       <= '0;
            landing_high    <= '0;
            landing_low     <= '0;
            step_high       <= '0;
            step_low        <= '0;
            difference      <= '0;
            remainder       <= '0;
            divisor         <= '0;
            low_half        <= '0;
            carry           <= 1'b0;
            trial           <= '0;
            quotient        <= '0;
            negative        <= 1'b0;
            done            <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                x_landing    <= {3'd4, landing_alpha};
                landing_high <= '0;
                landing_low  <= landing_count;
                step_high    <= '0;
                step_low     <= {3'd0, step_size};
                index        <= '0;
                state        <= MULTIPLY;
            end else begin
                case (state)
                    MULTIPLY: begin
                        {landing_high, landing_low} <= {landing_sum, landing_low[12:1]};
                        {step_high, step_low}       <= {step_sum, step_low[12:1]};
                        index <= index + 4'd1;
                        if (index == 4'd12)
                            state <= DIFFERENCE;
                    end

                    // 4096 X_new - C0 X0, in two halves like the sums below
                    DIFFERENCE: begin
                        {carry, low_half} <= {1'b0, alpha[6:0], 12'd0}
                                             - {1'b0, landing_product[18:0]};
                        state <= DIFFERENCE_HIGH;
                    end

                    DIFFERENCE_HIGH: begin
                        difference <= {15'({3'b000, 3'd4, alpha[15:7]})
                                       - 15'({2'b00, landing_product[31:19]}) - 15'(carry),
                                       low_half};
                        state      <= MAGNITUDE;
                    end

                    MAGNITUDE: begin
                        difference <= difference < 0 ? -difference : difference;
                        negative   <= (difference < 0) != (band_step < 0);
                        state      <= PREPARE;
                    end

                    PREPARE: begin
                        {carry, low_half} <= {1'b0, difference[17:0], 1'b0}
                                             + {1'b0, step_product[18:0]};
                        state <= PREPARE_HIGH;
                    end

                    PREPARE_HIGH: begin
                        remainder <= {18'({2'b00, difference[33:18]})
                                      + 18'(step_product[31:19]) + 18'(carry), low_half};
                        divisor   <= {step_product[29:0], 7'd0};
                        quotient  <= '0;
                        index     <= '0;
                        if (step_product == '0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state <= TRIAL;
                        end
                    end

                    // One quotient bit in three cycles. carry holds the low
                    // half's borrow, and the high half's top bit is the sign.
                    TRIAL: begin
                        {carry, low_half} <= {1'b0, remainder[18:0]} - {1'b0, divisor[18:0]};
                        state <= TRIAL_HIGH;
                    end

                    TRIAL_HIGH: begin
                        trial <= {1'b0, remainder[36:19]} - {1'b0, divisor[36:19]} - 19'(carry);
                        state <= SELECT;
                    end

                    SELECT: begin
                        if (!trial[18]) begin
                            remainder <= {trial[17:0], low_half};
                            quotient  <= {quotient[5:0], 1'b1};
                        end else begin
                            quotient <= {quotient[5:0], 1'b0};
                        end
                        divisor <= divisor >> 1;
                        index   <= index + 4'd1;
                        if (index == 4'd6) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state <= TRIAL;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
