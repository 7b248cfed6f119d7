// ----------------------------------------------------------------------------
// dtc_table.sv   DTC correction table, trained by sign-LMS
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Entries 0 to 3 follow mux A (cc[1:0]), 4 to 7 mux B (cc[3:2]) and 8 to 11
// the fine segments (cf[5:4]). Each is a signed offset in sixteenths of a
// fine code.
module dtc_table (
    input  logic               ref_clk,
    input  logic               rst_n,
    input  logic               run,
    input  logic               trim_settled,
    input  logic               manual_coefficients,
    input  logic               coefficient_at_limit,
    input  logic               early,
    input  logic [1:0]         lookup_a,
    input  logic [1:0]         lookup_b,
    input  logic [1:0]         index_a,
    input  logic [1:0]         index_b,
    input  logic [1:0]         index_segment,
    input  logic               saturated,
    input  logic               select_write,
    input  logic               entry_write,
    input  logic [15:0]        write_data,
    output logic signed [11:0] coarse_correction,
    output logic signed [10:0] segment_correction,
    output logic [15:0]        read_data,
    output logic               failed
);

    // ---------------------------------------------------------------- limits
    localparam logic signed [10:0] ENTRY_MIN = -11'sd1024;
    localparam logic signed [10:0] ENTRY_MAX = 11'sd1023;
    localparam logic signed [10:0] STEP      = 11'sd2;

    logic signed [10:0] entry [12];
    logic [3:0]         select;
    logic               hold;

    // ---------------------------------------------------------------- lookup
    // The coarse code's entries are read a cycle before the segment's, so
    // an update between the two reads can mix old and new entries once.
    assign coarse_correction  = 12'(entry[{2'd0, lookup_a}]) + 12'(entry[{2'd1, lookup_b}]);
    assign segment_correction = entry[{2'd2, index_segment}];

    // ---------------------------------------------------------------- alignment
    // As in the calibration: the entries used by the code leaving on edge n
    // meet the early decision of that code on edge n + 3. The table keeps a
    // synchroniser of its own on early, so on a metastable edge it can take
    // the other sign from the coefficients' once, one step of one update.
    logic [1:0] early_sync;
    logic [3:0][5:0] used_pipe;
    logic [3:0] saturated_pipe;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sync     <= '0;
            used_pipe      <= '0;
            saturated_pipe <= '0;
        end else begin
            early_sync     <= {early_sync[0], early};
            used_pipe      <= {used_pipe[2:0], index_segment, index_b, index_a};
            saturated_pipe <= {saturated_pipe[2:0], saturated};
        end
    end

    // ---------------------------------------------------------------- update
    // Early high means the reference left late, so the used entries step
    // down. Entries 0, 4 and 8 sit under the shortest code and hold the
    // offset of each part at zero. Entries 6 and 10 hold the gain's line
    // (through mux B) and the ratio's line (through the segments) at zero.
    // They are pinned in place of the entries of the longest code, because
    // the longest code can be met in a few cycles in a thousand, too rarely
    // to hold the line, while codes 8 to 11 and fine codes 32 to 47 are met
    // in at least one cycle in ten over the DTC's range at every corner.
    //
    // A coefficient near its limit holds the table, which would otherwise
    // take up the straight line that the coefficient cannot. Software can
    // hold it too (index 15 of TABLE), once it is trained at a word whose
    // codes sweep the range quickly. Near a fraction of small denominator
    // the codes in use move slowly, the loop follows their error, and the
    // entries drift. The segments step on one update in eight, because a
    // ratio LSB moves a fine code by less than a sixteenth and the ratio
    // must stay the faster of the two. The updates are balanced in early as
    // the coefficients' are, so they tend to alternate in sign, and the
    // segments take updates 0 and 9 of every 16, one even and one odd.
    logic              update;
    logic signed [4:0] excess;
    logic              segment_turn;
    logic [3:0]        update_count;
    logic [1:0]        used_a;
    logic [1:0]        used_b;
    logic [1:0]        used_segment;

    assign update = run && trim_settled && !manual_coefficients && !coefficient_at_limit
                    && !hold && !saturated_pipe[3]
                    && (early_sync[1] ? excess < 5'sd15 : excess > -5'sd15);
    assign segment_turn = update_count == 4'd0 || update_count == 4'd9;
    assign {used_segment, used_b, used_a} = used_pipe[3];

    function automatic logic signed [10:0] stepped(input logic signed [10:0] value, input logic down);
        logic signed [11:0] next;

        next = down ? 12'(value) - 12'(STEP) : 12'(value) + 12'(STEP);
        if (next < 12'(ENTRY_MIN))
            return ENTRY_MIN;
        if (next > 12'(ENTRY_MAX))
            return ENTRY_MAX;
        return next[10:0];
    endfunction

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int index = 0; index < 12; index++)
                entry[index] <= '0;
            select       <= '0;
            update_count <= '0;
            hold         <= 1'b0;
            excess       <= '0;
        end else begin
            if (!run)
                excess <= '0;
            else if (update)
                excess <= early_sync[1] ? excess + 5'sd1 : excess - 5'sd1;
            if (update)
                update_count <= update_count + 4'd1;

            if (select_write)
                select <= write_data[15:12];
            if (select_write && write_data[15:12] == 4'd15)
                hold <= write_data[0];

            if (entry_write) begin
                entry[write_data[15:12]] <= write_data[10:0];
            end else if (update) begin
                entry[{2'd0, used_a}]       <= stepped(entry[{2'd0, used_a}], early_sync[1]);
                entry[{2'd1, used_b}]       <= stepped(entry[{2'd1, used_b}], early_sync[1]);
                if (segment_turn)
                    entry[{2'd2, used_segment}] <= stepped(entry[{2'd2, used_segment}], early_sync[1]);
                entry[0]                    <= '0;
                entry[4]                    <= '0;
                entry[8]                    <= '0;
                entry[6]                    <= '0;
                entry[10]                   <= '0;
            end
        end
    end

    assign read_data = (select == 4'd15) ? {4'd15, 11'd0, hold} : {select, 1'b0, entry[select]};

    // ---------------------------------------------------------------- failure
    // Any entry within one fine code of a limit for 1024 updates fails the
    // calibration, as for the coefficients.
    logic [10:0] at_limit;
    logic        near_limit;

    always_comb begin
        near_limit = 1'b0;
        for (int index = 0; index < 12; index++)
            if (entry[index] <= ENTRY_MIN + 11'sd16 || entry[index] >= ENTRY_MAX - 11'sd16)
                near_limit = 1'b1;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            at_limit <= '0;
        else if (!run)
            at_limit <= '0;
        else if (update)
            at_limit <= near_limit ? at_limit + 11'(!at_limit[10]) : '0;
    end

    assign failed = at_limit[10];

endmodule
