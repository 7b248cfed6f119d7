// ----------------------------------------------------------------------------
// band_step.sv   VCO band for a new word from the landing
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// New band = b0 + round((f_new - f0) / s). With X = 4 + alpha (alpha as the
// word's upper 16 bits) and counts C over 4096 reference cycles at the
// landing word, frequencies in units of 6 f_ref / 4096 are f_new = 4096 X_new,
// f0 = C0 X0 and s = S X0, where S is the count step from one band to the
// next higher band number (negative). The products and the quotient are
// formed one bit a cycle, about 22 cycles in all.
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

    typedef enum logic [1:0] {
        IDLE,
        MULTIPLY,
        PREPARE,
        DIVIDE
    } state_t;

    state_t      state;
    logic [3:0]  index;
    logic [9:0]  step_size;
    logic [31:0] x_shifted;
    logic [31:0] landing_product;
    logic [28:0] step_product;

    assign step_size = band_step < 0 ? 10'(-band_step) : 10'(band_step);

    // ---------------------------------------------------------------- difference
    logic signed [33:0] difference;
    logic [33:0]        difference_size;

    assign difference      = signed'({3'b000, 3'd4, alpha, 12'd0}) - signed'({2'b00, landing_product});
    assign difference_size = difference < 0 ? 34'(-difference) : 34'(difference);

    // ---------------------------------------------------------------- quotient
    // round(|N| / |D|) = floor((2 |N| + |D|) / 2 |D|). A quotient of 64 or
    // more only needs its sign, because the band saturates.
    logic [36:0]       remainder;
    logic [36:0]       divisor;
    logic [6:0]        quotient;
    logic              negative;
    logic [5:0]        shift_size;
    logic signed [7:0] target;

    assign shift_size = quotient[6] ? 6'd63 : quotient[5:0];
    assign target     = negative ? 8'(landing_band) - 8'(shift_size) : 8'(landing_band) + 8'(shift_size);
    assign band       = (target < 0) ? 5'd0 : (target > 8'sd31) ? 5'd31 : 5'(target);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            index           <= '0;
            x_shifted       <= '0;
            landing_product <= '0;
            step_product    <= '0;
            remainder       <= '0;
            divisor         <= '0;
            quotient        <= '0;
            negative        <= 1'b0;
            done            <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                x_shifted       <= {13'd0, 3'd4, landing_alpha};
                landing_product <= '0;
                step_product    <= '0;
                index           <= '0;
                state           <= MULTIPLY;
            end else begin
                case (state)
                    MULTIPLY: begin
                        if (landing_count[index])
                            landing_product <= landing_product + x_shifted;
                        if (index < 4'd10 && step_size[index])
                            step_product <= step_product + x_shifted[28:0];
                        x_shifted <= x_shifted << 1;
                        index     <= index + 4'd1;
                        if (index == 4'd12)
                            state <= PREPARE;
                    end

                    PREPARE: begin
                        remainder <= {2'b00, difference_size, 1'b0} + 37'(step_product);
                        divisor   <= {1'b0, step_product, 7'd0};
                        negative  <= (difference < 0) != (band_step < 0);
                        quotient  <= '0;
                        index     <= '0;
                        if (step_product == '0) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            state <= DIVIDE;
                        end
                    end

                    DIVIDE: begin
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            quotient  <= {quotient[5:0], 1'b1};
                        end else begin
                            quotient <= {quotient[5:0], 1'b0};
                        end
                        divisor <= divisor >> 1;
                        index   <= index + 4'd1;
                        if (index == 4'd6) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
