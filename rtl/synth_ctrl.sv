// ----------------------------------------------------------------------------
// synth_ctrl.sv   synthesiser control logic, top level
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The reference clock is named ref_clk because ref is a SystemVerilog keyword.
module synth_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    input  logic        early,
    input  logic [3:0]  bus_address,
    input  logic [15:0] bus_write_data,
    input  logic        bus_write,
    output logic [15:0] bus_read_data,
    output logic        mc,
    output logic [3:0]  cc,
    output logic [5:0]  cf,
    output logic [4:0]  vco_band,
    output logic [3:0]  ilfd_band,
    output logic        pre,
    output logic [4:0]  trim
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] PRESET  = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED  = 3'd4;

    // ---------------------------------------------------------------- registers
    logic [23:0]       word;
    logic              word_applied;
    logic              start;
    logic              calibration_enable;
    logic              manual_band;
    logic              manual_ilfd;
    logic              manual_trim;
    logic              manual_coefficients;
    logic              preset;
    logic [4:0]        manual_vco_band;
    logic [3:0]        manual_ilfd_band;
    logic [15:0]       map_slope;
    logic [15:0]       map_offset;
    logic              gain_load;
    logic              ratio_load;
    logic              trim_load;
    logic [7:0]        gain_step;
    logic [7:0]        ratio_step;
    logic [8:0]        trim_tolerance;
    logic              locked;
    logic              calibration_failed;
    logic              coefficients_failed;
    logic              table_select;
    logic              table_write;
    logic [15:0]       table_read;
    logic              have_landing;
    logic              trim_settled;
    logic [2:0]        state;
    logic [15:0]       gain;
    logic [15:0]       ratio;
    logic [4:0]        landing_band;
    logic [12:0]       landing_count;
    logic signed [9:0] band_step;

    registers registers (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .bus_address         (bus_address),
        .bus_write_data      (bus_write_data),
        .bus_write           (bus_write),
        .bus_read_data       (bus_read_data),
        .word                (word),
        .word_applied        (word_applied),
        .start               (start),
        .calibration_enable  (calibration_enable),
        .manual_band         (manual_band),
        .manual_ilfd         (manual_ilfd),
        .manual_trim         (manual_trim),
        .manual_coefficients (manual_coefficients),
        .preset              (preset),
        .manual_vco_band     (manual_vco_band),
        .manual_ilfd_band    (manual_ilfd_band),
        .map_slope           (map_slope),
        .map_offset          (map_offset),
        .gain_load           (gain_load),
        .ratio_load          (ratio_load),
        .trim_load           (trim_load),
        .gain_step           (gain_step),
        .ratio_step          (ratio_step),
        .trim_tolerance      (trim_tolerance),
        .locked              (locked && state == LOCKED),
        .calibration_failed  (calibration_failed),
        .search_done         (have_landing),
        .trim_settled        (trim_settled),
        .state               (state),
        .vco_band            (vco_band),
        .ilfd_band           (ilfd_band),
        .gain                (gain),
        .ratio               (ratio),
        .trim                (trim),
        .landing_band        (landing_band),
        .landing_count       (landing_count),
        .band_step           (band_step),
        .table_select        (table_select),
        .table_write         (table_write),
        .table_read          (table_read)
    );

    // ---------------------------------------------------------------- feedback count
    logic [15:0] fb_count;

    fb_counter fb_counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .count   (fb_count)
    );

    // ---------------------------------------------------------------- sequence
    logic search_start;
    logic search_done;
    logic step_start;
    logic step_done;
    logic window_end;

    sequencer sequencer (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .start        (start),
        .manual_band  (manual_band),
        .word_applied (word_applied),
        .search_done  (search_done),
        .have_landing (have_landing),
        .step_done    (step_done),
        .locked       (locked),
        .window_end   (window_end),
        .state        (state),
        .search_start (search_start),
        .step_start   (step_start)
    );

    // A word change clears the lock detector, because the sequencer may go
    // straight from lock to acquisition, where the enable stays high.
    lock_detect lock_detect (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .enable     (state == ACQUIRE || state == LOCKED),
        .clear      (word_applied),
        .fb_count   (fb_count),
        .locked     (locked),
        .window_end (window_end)
    );

    // ---------------------------------------------------------------- bands
    logic [4:0]  search_band;
    logic [4:0]  step_band;
    logic [4:0]  auto_band;
    logic [4:0]  band_next;
    logic [3:0]  mapped_band;
    logic [15:0] landing_word;

    band_search band_search (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (search_start),
        .fb_count      (fb_count),
        .band          (search_band),
        .done          (search_done),
        .landing_band  (landing_band),
        .landing_count (landing_count),
        .band_step     (band_step)
    );

    band_step band_choice (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (step_start),
        .alpha         (word[23:8]),
        .landing_alpha (landing_word),
        .landing_band  (landing_band),
        .landing_count (landing_count),
        .band_step     (band_step),
        .band          (step_band),
        .done          (step_done)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            auto_band    <= 5'd16;
            landing_word <= '0;
            have_landing <= 1'b0;
        end else begin
            if (search_start)
                have_landing <= 1'b0;
            if (search_done) begin
                auto_band    <= search_band;
                landing_word <= word[23:8];
                have_landing <= 1'b1;
            end
            if (step_done)
                auto_band <= step_band;
        end
    end

    assign band_next = manual_band      ? manual_vco_band :
                       (state == SEARCH) ? search_band     : auto_band;

    band_map band_map (
        .vco_band  (band_next),
        .slope     (map_slope),
        .offset    (map_offset),
        .ilfd_band (mapped_band)
    );

    // both bands change on the same reference edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            vco_band  <= 5'd16;
            ilfd_band <= 4'd8;
        end else begin
            vco_band  <= band_next;
            ilfd_band <= manual_ilfd ? manual_ilfd_band : mapped_band;
        end
    end

    // ---------------------------------------------------------------- accumulator
    // The accumulator runs three edges ahead of the code that it sets, and
    // its carry and residue pass through the code's pipeline to stay with
    // it. After reset the first three edges repeat the reset code, as if
    // reset had been released three edges later.
    logic        carry_ahead;
    logic [23:0] residue_ahead;

    accumulator accumulator (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .word    (word),
        .carry   (carry_ahead),
        .residue (residue_ahead)
    );

    // ---------------------------------------------------------------- DTC code
    logic               carry;
    logic [23:0]        residue;
    logic [3:0]         coarse;
    logic [5:0]         fine;
    logic [1:0]         index_a;
    logic [1:0]         index_b;
    logic [1:0]         index_segment;
    logic [1:0]         lookup_a;
    logic [1:0]         lookup_b;
    logic signed [11:0] coarse_correction;
    logic signed [10:0] segment_correction;
    logic               fine_above_half;
    logic               code_saturated;
    logic               hold;
    logic               residue_high;
    logic               fine_high;
    logic               saturated;

    dtc_code dtc_code (
        .ref_clk            (ref_clk),
        .rst_n              (rst_n),
        .carry_in           (carry_ahead),
        .residue_in         (residue_ahead),
        .gain               (gain),
        .ratio              (ratio),
        .lookup_a           (lookup_a),
        .lookup_b           (lookup_b),
        .coarse_correction  (coarse_correction),
        .segment_correction (segment_correction),
        .carry              (carry),
        .residue            (residue),
        .index_a            (index_a),
        .index_b            (index_b),
        .index_segment      (index_segment),
        .coarse             (coarse),
        .fine               (fine),
        .fine_high          (fine_above_half),
        .saturated          (code_saturated)
    );

    assign hold = state == PRESET || state == SEARCH;

    // The carry and the code of one sum leave on the same edge.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            mc           <= 1'b0;
            cc           <= '0;
            cf           <= '0;
            residue_high <= 1'b0;
            fine_high    <= 1'b0;
            saturated    <= 1'b0;
            pre          <= 1'b1;
        end else begin
            mc           <= carry;
            cc           <= hold ? 4'd0 : coarse;
            cf           <= hold ? 6'd0 : fine;
            residue_high <= residue[23];
            fine_high    <= fine_above_half;
            saturated    <= code_saturated;
            pre          <= (state == IDLE) ? preset : hold;
        end
    end

    // ---------------------------------------------------------------- correction table
    // near a limit as the calibration counts it
    logic table_failed;
    logic coefficient_at_limit;

    assign coefficient_at_limit = gain <= 16'd2064 || gain >= 16'd4080
                                  || ratio <= 16'd8208 || ratio >= 16'd16368;

    dtc_table dtc_table (
        .ref_clk              (ref_clk),
        .rst_n                (rst_n),
        .run                  (state == LOCKED && calibration_enable),
        .trim_settled         (trim_settled),
        .manual_coefficients  (manual_coefficients),
        .coefficient_at_limit (coefficient_at_limit),
        .early                (early),
        .lookup_a             (lookup_a),
        .lookup_b             (lookup_b),
        .index_a              (index_a),
        .index_b              (index_b),
        .index_segment        (index_segment),
        .saturated            (code_saturated),
        .select_write         (table_select),
        .entry_write          (table_write),
        .write_data           (bus_write_data),
        .coarse_correction    (coarse_correction),
        .segment_correction   (segment_correction),
        .read_data            (table_read),
        .failed               (table_failed)
    );

    // ---------------------------------------------------------------- calibration
    calibration calibration (
        .ref_clk             (ref_clk),
        .rst_n               (rst_n),
        .run                 (state == LOCKED && calibration_enable),
        .manual_trim         (manual_trim),
        .manual_coefficients (manual_coefficients),
        .early               (early),
        .residue_high        (residue_high),
        .fine_high           (fine_high),
        .saturated           (saturated),
        .gain_load           (gain_load),
        .ratio_load          (ratio_load),
        .trim_load           (trim_load),
        .load_value          (bus_write_data),
        .gain_step           (gain_step),
        .ratio_step          (ratio_step),
        .trim_tolerance      (trim_tolerance),
        .gain                (gain),
        .ratio               (ratio),
        .trim                (trim),
        .trim_settled        (trim_settled),
        .failed              (coefficients_failed)
    );

    assign calibration_failed = coefficients_failed || table_failed;

endmodule
