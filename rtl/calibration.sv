// ----------------------------------------------------------------------------
// calibration.sv   sign-LMS of the DTC gain and ratio, sampler trim
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module calibration (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        manual_trim,
    input  logic        manual_coefficients,
    input  logic        early,
    input  logic        residue_high,
    input  logic        fine_high,
    input  logic        saturated,
    input  logic        gain_load,
    input  logic        ratio_load,
    input  logic        trim_load,
    input  logic [15:0] load_value,
    input  logic [7:0]  gain_step,
    input  logic [7:0]  ratio_step,
    input  logic [8:0]  trim_tolerance,
    output logic [15:0] gain,
    output logic [15:0] ratio,
    output logic [4:0]  trim,
    output logic        trim_settled,
    output logic        failed
);

    // ---------------------------------------------------------------- limits
    // gain in coarse steps per output period, ratio in fine codes per
    // coarse step, both with 8 fractional bits
    localparam logic [15:0] GAIN_MIN  = 16'd2048;
    localparam logic [15:0] GAIN_MAX  = 16'd4096;
    localparam logic [15:0] RATIO_MIN = 16'd8192;
    localparam logic [15:0] RATIO_MAX = 16'd16384;

    // ---------------------------------------------------------------- alignment
    // The code leaving on edge n is latched by the DTC after that edge and
    // sets the reference edge n + 1, whose early decision reaches the second
    // synchroniser flip-flop on edge n + 3. The signs of the code are held
    // for the same three edges, which assumes that the decision arrives less
    // than one reference period after its reference edge.
    logic [1:0] early_sync;
    logic [2:0] residue_pipe;
    logic [2:0] fine_pipe;
    logic [2:0] saturated_pipe;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sync     <= '0;
            residue_pipe   <= '0;
            fine_pipe      <= '0;
            saturated_pipe <= '0;
        end else begin
            early_sync     <= {early_sync[0], early};
            residue_pipe   <= {residue_pipe[1:0], residue_high};
            fine_pipe      <= {fine_pipe[1:0], fine_high};
            saturated_pipe <= {saturated_pipe[1:0], saturated};
        end
    end

    // ---------------------------------------------------------------- update signs
    // The feedback edge is early by r output periods and the DTC delays the
    // reference by (1 - r) T_out g, so a gain too high leaves the reference
    // late (early high) for r < 1/2: the gain moves by +sign(early) sign(r - 1/2).
    // The fine stage adds f x ratio fine steps, so a ratio too high leaves
    // early high for f > 1/2: the ratio moves by -sign(early) sign(f - 1/2).
    logic              eligible;
    logic              update;
    logic signed [4:0] excess;
    logic              gain_up;
    logic              ratio_up;

    assign eligible = run && trim_settled && !manual_coefficients && !saturated_pipe[2];
    assign update   = eligible && (early_sync[1] ? excess < 5'sd15 : excess > -5'sd15);
    assign gain_up  = early_sync[1] == residue_pipe[2];
    assign ratio_up = early_sync[1] != fine_pipe[2];

    // ---------------------------------------------------------------- balance
    // The updates taken with early high may outnumber those taken with
    // early low by 15 at most, either way. A sampler threshold off the
    // loop's mean error biases early, and the loop takes up any common
    // shift of the DTC's delays, so plain sign-LMS integrates that bias
    // wherever its regressor's sign is unbalanced. Bursts of one sign after
    // a step of the error still pass whole.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            excess <= '0;
        else if (!run || gain_load || ratio_load)
            excess <= '0;
        else if (update)
            excess <= early_sync[1] ? excess + 5'sd1 : excess - 5'sd1;
    end

    // ---------------------------------------------------------------- coefficients
    // Four bits below the coefficient's own LSB carry steps smaller than one LSB.
    logic [3:0]  gain_fraction;
    logic [3:0]  ratio_fraction;
    logic [20:0] gain_sum;
    logic [20:0] ratio_sum;

    assign gain_sum  = gain_up  ? {1'b0, gain, gain_fraction} + 21'(gain_step)
                                : {1'b0, gain, gain_fraction} - 21'(gain_step);
    assign ratio_sum = ratio_up ? {1'b0, ratio, ratio_fraction} + 21'(ratio_step)
                                : {1'b0, ratio, ratio_fraction} - 21'(ratio_step);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain           <= 16'd3840;
            gain_fraction  <= '0;
            // Near a word whose residues slide slowly past a fraction of
            // small denominator, the fine parts of every code in use move
            // together and the ratio is barely observed, so it stays close
            // to where it starts: the typical DTC's 44.25 fine codes.
            ratio          <= 16'd11328;
            ratio_fraction <= '0;
        end else begin
            if (gain_load) begin
                gain          <= load_value;
                gain_fraction <= '0;
            end else if (update) begin
                if (gain_sum[20] || gain_sum[19:4] < GAIN_MIN) begin
                    gain          <= GAIN_MIN;
                    gain_fraction <= '0;
                end else if (gain_sum[19:4] >= GAIN_MAX) begin
                    gain          <= GAIN_MAX;
                    gain_fraction <= '0;
                end else begin
                    gain          <= gain_sum[19:4];
                    gain_fraction <= gain_sum[3:0];
                end
            end

            if (ratio_load) begin
                ratio          <= load_value;
                ratio_fraction <= '0;
            end else if (update) begin
                if (ratio_sum[20] || ratio_sum[19:4] < RATIO_MIN) begin
                    ratio          <= RATIO_MIN;
                    ratio_fraction <= '0;
                end else if (ratio_sum[19:4] >= RATIO_MAX) begin
                    ratio          <= RATIO_MAX;
                    ratio_fraction <= '0;
                end else begin
                    ratio          <= ratio_sum[19:4];
                    ratio_fraction <= ratio_sum[3:0];
                end
            end
        end
    end

    // ---------------------------------------------------------------- sampler trim
    // A higher trim delays the sampler's clock, so early is high more often.
    // A trim step can be coarser than the spread of the phase error, so a
    // step that reverses the one before it settles the trim. The third
    // reversal in a row holds whichever of the two codes left its window's
    // count nearer 512, until calibration restarts or the trim is written. Left to dither between two codes, the trim
    // moved the threshold every window and put a 61 kHz line on the lane
    // clock. A single reversal is not held, because one made while the LMS
    // is still far off is followed by further steps the same way.
    localparam logic [4:0] TRIM_MIN = 5'd0;
    localparam logic [4:0] TRIM_MID = 5'd16;
    localparam logic [4:0] TRIM_MAX = 5'd31;

    logic [9:0]  window_cycle;
    logic [10:0] highs;
    logic [10:0] highs_now;
    logic        window_end;
    logic        ask_down;
    logic        ask_up;
    logic        last_up;
    logic        stepped;
    logic        reverses;
    logic [1:0]  reversals;
    logic        held;
    logic        hold_here;
    logic [9:0]  distance;
    logic [9:0]  last_distance;

    assign highs_now  = highs + 11'(early_sync[1]);
    assign window_end = window_cycle == 10'd1023;
    assign ask_down   = highs_now > 11'd512 + 11'(trim_tolerance);
    assign ask_up     = highs_now + 11'(trim_tolerance) < 11'd512;
    assign reverses   = stepped && (ask_down ? last_up : ask_up && !last_up);
    assign distance   = 10'(highs_now >= 11'd512 ? highs_now - 11'd512 : 11'd512 - highs_now);
    assign hold_here  = distance <= last_distance;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim         <= TRIM_MID;
            trim_settled <= 1'b0;
            window_cycle <= '0;
            highs        <= '0;
            last_up      <= 1'b0;
            stepped      <= 1'b0;
            reversals    <= '0;
            held         <= 1'b0;
            last_distance <= '0;
        end else if (trim_load) begin
            trim         <= load_value[4:0];
            trim_settled <= 1'b0;
            window_cycle <= '0;
            highs        <= '0;
            stepped      <= 1'b0;
            reversals    <= '0;
            held         <= 1'b0;
        end else if (!run) begin
            trim_settled <= 1'b0;
            window_cycle <= '0;
            highs        <= '0;
            stepped      <= 1'b0;
            reversals    <= '0;
            held         <= 1'b0;
        end else if (manual_trim) begin
            trim_settled <= 1'b1;
            window_cycle <= '0;
            highs        <= '0;
        end else begin
            window_cycle <= window_cycle + 10'd1;
            highs        <= highs_now;
            if (window_end)
                highs <= '0;
            if (window_end && !held) begin
                trim_settled  <= reverses || !(ask_down || ask_up);
                last_distance <= distance;
                if (reverses)
                    reversals <= reversals + 2'd1;
                else if (ask_down || ask_up)
                    reversals <= '0;

                if (reverses && reversals == 2'd2 && hold_here) begin
                    held <= 1'b1;
                end else if (ask_down) begin
                    held    <= reverses && reversals == 2'd2;
                    last_up <= 1'b0;
                    stepped <= 1'b1;
                    if (trim != TRIM_MIN)
                        trim <= trim - 5'd1;
                end else if (ask_up) begin
                    held    <= reverses && reversals == 2'd2;
                    last_up <= 1'b1;
                    stepped <= 1'b1;
                    if (trim != TRIM_MAX)
                        trim <= trim + 5'd1;
                end
            end
        end
    end

    // ---------------------------------------------------------------- failure
    // A coefficient that sits at a limit for 1024 updates fails the
    // calibration. Sign-LMS pressed against a limit still steps off it now
    // and then, so a coefficient within 16 LSB of its limit counts as
    // sitting there. The trim fails only when it asks to step past its range
    // at the end of two consecutive windows. Time at a limit is no test for
    // the trim, because one that dithers between its last two codes sits on
    // the limit for a whole window at a time and is settled. The counts
    // clear while calibration is off, so that the sticky bit can be cleared.
    logic [10:0] gain_at_limit;
    logic [10:0] ratio_at_limit;
    logic [1:0]  trim_beyond;
    logic        gain_near_limit;
    logic        ratio_near_limit;
    logic        trim_asks_beyond;

    assign gain_near_limit  = gain <= GAIN_MIN + 16'd16 || gain >= GAIN_MAX - 16'd16;
    assign ratio_near_limit = ratio <= RATIO_MIN + 16'd16 || ratio >= RATIO_MAX - 16'd16;
    assign trim_asks_beyond = (ask_down && trim == TRIM_MIN) || (ask_up && trim == TRIM_MAX);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_at_limit  <= '0;
            ratio_at_limit <= '0;
            trim_beyond    <= '0;
        end else begin
            if (gain_load || !run)
                gain_at_limit <= '0;
            else if (update)
                gain_at_limit <= gain_near_limit
                                 ? gain_at_limit + 11'(!gain_at_limit[10]) : '0;

            if (ratio_load || !run)
                ratio_at_limit <= '0;
            else if (update)
                ratio_at_limit <= ratio_near_limit
                                  ? ratio_at_limit + 11'(!ratio_at_limit[10]) : '0;

            if (trim_load || !run || manual_trim)
                trim_beyond <= '0;
            else if (window_end)
                trim_beyond <= trim_asks_beyond ? trim_beyond + 2'(!trim_beyond[1]) : '0;
        end
    end

    // failure causes
    assign failed = gain_at_limit[10]
                 || ratio_at_limit[10]
                 || trim_beyond[1];

endmodule
