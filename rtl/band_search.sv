// ----------------------------------------------------------------------------
// band_search.sv   VCO band search by feedback counts
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// A higher band number gives a lower frequency. The binary search keeps a
// bit while its band counts 256 or more edges in 256 reference cycles (too
// fast). The fine step then counts over 4096 cycles, walking one band at a
// time towards the target until two adjacent bands lie on either side of it,
// and keeps the nearer one. The walk also covers a binary result that the
// count's one-edge error left two bands from the crossing.
//
// Each count is closed into a register and judged over DECIDE_CYCLES
// cycles, one register stage a cycle, before the band moves.
module band_search #(
    parameter int SETTLE_CYCLES = 32
) (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              start,
    input  logic [15:0]       fb_count,
    output logic [4:0]        band,
    output logic              done,
    output logic [4:0]        landing_band,
    output logic [12:0]       landing_count,
    output logic signed [9:0] band_step
);

    localparam int DECIDE_CYCLES = 4;

    typedef enum logic [2:0] {
        IDLE,
        COARSE_SETTLE,
        COARSE_COUNT,
        COARSE_DECIDE,
        FINE_SETTLE,
        FINE_COUNT,
        FINE_DECIDE
    } state_t;

    state_t      state;
    logic [11:0] cycle;
    logic [15:0] count_start;
    logic [15:0] counted;
    logic [4:0]  result;
    logic [4:0]  trial_bit;
    logic        first_fine;
    logic        towards_higher;
    logic        last_count;
    logic [4:0]  held_band;
    logic [12:0] held_count;
    logic        held_fast;
    logic [12:0] held_distance;

    // ---------------------------------------------------------------- count stages
    // These run every cycle. Their inputs hold still from the close of a
    // count until its decision, so each stage is settled by the decision.
    logic        too_fast;
    logic        fast;
    logic [12:0] count_now;
    logic [12:0] distance_now;
    logic        nearer;
    logic [9:0]  step_count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            too_fast     <= 1'b0;
            fast         <= 1'b0;
            count_now    <= '0;
            distance_now <= '0;
            nearer       <= 1'b0;
            step_count   <= '0;
        end else begin
            too_fast  <= counted >= 16'd256;
            fast      <= counted >= 16'd4096;
            count_now <= (counted > 16'd8191) ? 13'd8191 : counted[12:0];

            distance_now <= fast ? count_now - 13'd4096 : 13'd4096 - count_now;
            step_count   <= (band > held_band) ? count_now[9:0] - held_count[9:0]
                                                   : held_count[9:0] - count_now[9:0];

            nearer <= distance_now < held_distance;
        end
    end

    // ---------------------------------------------------------------- next band
    logic       at_end;
    logic [4:0] walk_band;
    logic [4:0] kept_band;

    assign at_end    = towards_higher ? band == 5'd31 : band == 5'd0;
    assign walk_band = towards_higher ? band + 5'd1 : band - 5'd1;
    assign kept_band = too_fast ? band : result;

    // ---------------------------------------------------------------- sequence
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            cycle          <= '0;
            count_start    <= '0;
            counted        <= '0;
            band           <= 5'd16;
            result         <= '0;
            trial_bit      <= '0;
            first_fine     <= 1'b0;
            towards_higher <= 1'b0;
            last_count     <= 1'b0;
            held_band      <= '0;
            held_count     <= '0;
            held_fast      <= 1'b0;
            held_distance  <= '0;
            done           <= 1'b0;
            landing_band   <= 5'd16;
            landing_count  <= '0;
            band_step      <= '0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        band      <= 5'b10000;
                        result    <= '0;
                        trial_bit <= 5'b10000;
                        cycle     <= '0;
                        state     <= COARSE_SETTLE;
                    end
                end

                // One cycle past SETTLE_CYCLES, to take up the cycle that the
                // decode register in fb_counter adds.
                COARSE_SETTLE, FINE_SETTLE: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'(SETTLE_CYCLES)) begin
                        cycle       <= '0;
                        count_start <= fb_count;
                        if (state == COARSE_SETTLE)
                            state <= COARSE_COUNT;
                        else
                            state <= FINE_COUNT;
                    end
                end

                COARSE_COUNT: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'd255) begin
                        cycle   <= '0;
                        counted <= fb_count - count_start;
                        state   <= COARSE_DECIDE;
                    end
                end

                FINE_COUNT: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'd4095) begin
                        cycle   <= '0;
                        counted <= fb_count - count_start;
                        state   <= FINE_DECIDE;
                    end
                end

                COARSE_DECIDE: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'(DECIDE_CYCLES - 1)) begin
                        cycle <= '0;
                        if (trial_bit == 5'b00001) begin
                            band       <= kept_band;
                            first_fine <= 1'b1;
                            state      <= FINE_SETTLE;
                        end else begin
                            result    <= kept_band;
                            band      <= kept_band | (trial_bit >> 1);
                            trial_bit <= trial_bit >> 1;
                            state     <= COARSE_SETTLE;
                        end
                    end
                end

                FINE_DECIDE: begin
                    cycle <= cycle + 12'd1;
                    if (cycle == 12'(DECIDE_CYCLES - 1)) begin
                        cycle         <= '0;
                        first_fine    <= 1'b0;
                        held_band     <= band;
                        held_count    <= count_now;
                        held_fast     <= fast;
                        held_distance <= distance_now;
                        state         <= FINE_SETTLE;
                        if (first_fine) begin
                            // A band at the end of the range is compared with the
                            // band behind it, which gives the band step.
                            towards_higher <= fast;
                            last_count     <= fast ? band == 5'd31 : band == 5'd0;
                            if (fast ? band == 5'd31 : band == 5'd0)
                                band <= fast ? band - 5'd1 : band + 5'd1;
                            else
                                band <= fast ? band + 5'd1 : band - 5'd1;
                        end else if (fast != held_fast || last_count || at_end) begin
                            landing_band  <= nearer ? band : held_band;
                            landing_count <= nearer ? count_now : held_count;
                            band          <= nearer ? band : held_band;
                            band_step     <= step_count;
                            done          <= 1'b1;
                            state         <= IDLE;
                        end else begin
                            band <= walk_band;
                        end
                    end
                end

                default: state <= IDLE;
            endcase

            if (start && state != IDLE) begin
                band      <= 5'b10000;
                result    <= '0;
                trial_bit <= 5'b10000;
                cycle     <= '0;
                state     <= COARSE_SETTLE;
            end
        end
    end

endmodule
