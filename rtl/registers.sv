// ----------------------------------------------------------------------------
// registers.sv   register block on the parallel bus
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module registers (
    input  logic              ref_clk,
    input  logic              rst_n,

    // ---------------------------------------------------------------- bus
    input  logic [3:0]        bus_address,
    input  logic [15:0]       bus_write_data,
    input  logic              bus_write,
    output logic [15:0]       bus_read_data,

    // ---------------------------------------------------------------- settings
    output logic [23:0]       word,
    output logic              word_applied,
    output logic              start,
    output logic              calibration_enable,
    output logic              manual_band,
    output logic              manual_ilfd,
    output logic              manual_trim,
    output logic              manual_coefficients,
    output logic              preset,
    output logic [4:0]        manual_vco_band,
    output logic [3:0]        manual_ilfd_band,
    output logic [15:0]       map_slope,
    output logic [15:0]       map_offset,
    output logic              gain_load,
    output logic              ratio_load,
    output logic              trim_load,
    output logic [7:0]        gain_step,
    output logic [7:0]        ratio_step,
    output logic [8:0]        trim_tolerance,

    // ---------------------------------------------------------------- status and read-back
    input  logic              locked,
    input  logic              calibration_failed,
    input  logic              search_done,
    input  logic              trim_settled,
    input  logic [2:0]        state,
    input  logic [4:0]        vco_band,
    input  logic [3:0]        ilfd_band,
    input  logic [15:0]       gain,
    input  logic [15:0]       ratio,
    input  logic [4:0]        trim,
    input  logic [4:0]        landing_band,
    input  logic [12:0]       landing_count,
    input  logic signed [9:0] band_step,

    // ---------------------------------------------------------------- correction table
    output logic              table_select,
    output logic              table_write,
    input  logic [15:0]       table_read
);

    // ---------------------------------------------------------------- map
    localparam logic [3:0] WORD_LOW       = 4'd0;
    localparam logic [3:0] WORD_HIGH      = 4'd1;
    localparam logic [3:0] CONTROL        = 4'd2;
    localparam logic [3:0] STATUS         = 4'd3;
    localparam logic [3:0] MANUAL_BANDS   = 4'd4;
    localparam logic [3:0] MAP_SLOPE      = 4'd5;
    localparam logic [3:0] MAP_OFFSET     = 4'd6;
    localparam logic [3:0] GAIN           = 4'd7;
    localparam logic [3:0] RATIO          = 4'd8;
    localparam logic [3:0] TRIM           = 4'd9;
    localparam logic [3:0] STEPS          = 4'd10;
    localparam logic [3:0] TRIM_TOLERANCE = 4'd11;
    localparam logic [3:0] BANDS          = 4'd12;
    localparam logic [3:0] LANDING_COUNT  = 4'd13;
    localparam logic [3:0] LANDING        = 4'd14;
    localparam logic [3:0] TABLE          = 4'd15;

    // words nearest alpha 0.600 and 0.824
    localparam logic [23:0] WORD_MIN = 24'd10066330;
    localparam logic [23:0] WORD_MAX = 24'd13824426;

    // ---------------------------------------------------------------- checks
    logic [23:0] word_candidate;
    logic        accepted;
    logic        refused_now;
    logic [15:0] word_low;
    logic [6:0]  control;
    logic        refused;
    logic        failed;

    assign word_candidate = {bus_write_data[7:0], word_low};

    logic [7:0] data_high;

    assign data_high = bus_write_data[15:8];

    assign accepted =
        (bus_address == WORD_LOW)       ? 1'b1 :
        (bus_address == WORD_HIGH)      ? data_high == '0 && word_candidate >= WORD_MIN
                                          && word_candidate <= WORD_MAX :
        (bus_address == CONTROL)        ? bus_write_data < 16'h0080 :
        (bus_address == STATUS)         ? bus_write_data < 16'h0008 && !bus_write_data[0] :
        (bus_address == MANUAL_BANDS)   ? (bus_write_data & 16'hF0E0) == '0 :
        (bus_address == MAP_SLOPE)      ? 1'b1 :
        (bus_address == MAP_OFFSET)     ? 1'b1 :
        (bus_address == GAIN)           ? bus_write_data >= 16'd2048 && bus_write_data <= 16'd4096 :
        (bus_address == RATIO)          ? bus_write_data >= 16'd8192 && bus_write_data <= 16'd16384 :
        (bus_address == TRIM)           ? bus_write_data < 16'h0020 :
        (bus_address == STEPS)          ? 1'b1 :
        (bus_address == TRIM_TOLERANCE) ? bus_write_data < 16'h0200 :
        (bus_address == TABLE)          ? (bus_write_data[15:12] < 4'd12
                                           && (bus_write_data[11] || bus_write_data[10:0] == '0))
                                          || (bus_write_data[15:12] == 4'd15
                                              && bus_write_data[11:1] == '0) :
                                          1'b0;

    assign refused_now = bus_write && !accepted;

    // ---------------------------------------------------------------- writes
    logic write;

    assign write = bus_write && accepted;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            word_low         <= 16'hF7CF;
            word             <= 24'hB3F7CF;
            word_applied     <= 1'b0;
            control          <= 7'b100_0000;
            manual_vco_band  <= 5'd16;
            manual_ilfd_band <= 4'd8;
            map_slope        <= 16'd1491;
            map_offset       <= 16'd1270;
            gain_step        <= 8'd16;
            ratio_step       <= 8'd16;
            trim_tolerance   <= 9'd64;
            refused          <= 1'b0;
            failed           <= 1'b0;
        end else begin
            word_applied <= 1'b0;
            if (write) begin
                case (bus_address)
                    WORD_LOW:       word_low <= bus_write_data;
                    WORD_HIGH: begin
                        word         <= word_candidate;
                        word_applied <= 1'b1;
                    end
                    CONTROL:        control <= bus_write_data[6:0];
                    MANUAL_BANDS: begin
                        manual_vco_band  <= bus_write_data[4:0];
                        manual_ilfd_band <= bus_write_data[11:8];
                    end
                    MAP_SLOPE:      map_slope <= bus_write_data;
                    MAP_OFFSET:     map_offset <= bus_write_data;
                    STEPS: begin
                        gain_step  <= bus_write_data[7:0];
                        ratio_step <= bus_write_data[15:8];
                    end
                    TRIM_TOLERANCE: trim_tolerance <= bus_write_data[8:0];
                    default: ;
                endcase
            end

            // sticky bits, cleared by a write of one unless set again
            if (write && bus_address == STATUS && bus_write_data[1])
                failed <= 1'b0;
            if (calibration_failed)
                failed <= 1'b1;
            if (write && bus_address == STATUS && bus_write_data[2])
                refused <= 1'b0;
            if (refused_now)
                refused <= 1'b1;
        end
    end

    assign gain_load  = write && bus_address == GAIN;
    assign ratio_load = write && bus_address == RATIO;
    assign trim_load  = write && bus_address == TRIM;

    // TABLE selects the entry in [15:12] and, with bit 11 set, writes the
    // signed value in [10:0] to it. A select alone must carry a zero value.
    // Index 15 selects the hold bit, written and read in bit 0.
    assign table_select = write && bus_address == TABLE;
    assign table_write  = write && bus_address == TABLE && bus_write_data[11];

    assign start               = control[0];
    assign calibration_enable  = control[1];
    assign manual_band         = control[2];
    assign manual_ilfd         = control[3];
    assign manual_trim         = control[4];
    assign manual_coefficients = control[5];
    assign preset              = control[6];

    // ---------------------------------------------------------------- reads
    logic [15:0] status;
    logic [15:0] word_high;

    assign status    = {5'd0, state, 3'd0, trim_settled, search_done, refused, failed, locked};
    assign word_high = {8'd0, word[23:16]};

    assign bus_read_data =
        (bus_address == WORD_LOW)       ? word[15:0] :
        (bus_address == WORD_HIGH)      ? word_high :
        (bus_address == CONTROL)        ? {9'd0, control} :
        (bus_address == STATUS)         ? status :
        (bus_address == MANUAL_BANDS)   ? {4'd0, manual_ilfd_band, 3'd0, manual_vco_band} :
        (bus_address == MAP_SLOPE)      ? map_slope :
        (bus_address == MAP_OFFSET)     ? map_offset :
        (bus_address == GAIN)           ? gain :
        (bus_address == RATIO)          ? ratio :
        (bus_address == TRIM)           ? {11'd0, trim} :
        (bus_address == STEPS)          ? {ratio_step, gain_step} :
        (bus_address == TRIM_TOLERANCE) ? {7'd0, trim_tolerance} :
        (bus_address == BANDS)          ? {4'd0, ilfd_band, 3'd0, vco_band} :
        (bus_address == LANDING_COUNT)  ? {3'd0, landing_count} :
        (bus_address == LANDING)        ? {landing_band, 1'b0, band_step} :
        (bus_address == TABLE)          ? table_read :
                                          16'd0;

endmodule
