// ----------------------------------------------------------------------------
// fb_counter.sv   feedback edge count brought to the reference domain
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module fb_counter (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        fb,
    output logic [15:0] count
);

    // ---------------------------------------------------------------- fb domain
    logic        fb_reset_meta;
    logic        fb_rst_n;
    logic [15:0] fb_binary;
    logic [15:0] fb_gray;
    logic [15:0] fb_next;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_reset_meta <= 1'b0;
            fb_rst_n      <= 1'b0;
        end else begin
            fb_reset_meta <= 1'b1;
            fb_rst_n      <= fb_reset_meta;
        end
    end

    assign fb_next = fb_binary + 16'd1;

    // The count crosses as Gray code from a register of its own, so that
    // only one bit moves on each fb edge and the reference domain never
    // samples a mixture of two counts. The bus must reach the synchroniser
    // with less skew than one fb period.
    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_next;
            fb_gray   <= fb_next ^ (fb_next >> 1);
        end
    end

    // ---------------------------------------------------------------- reference domain
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;
    logic [15:0] decoded;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= fb_gray;
            gray_sync <= gray_meta;
        end
    end

    // The decode is written as a prefix XOR of four levels, because a chain
    // of fifteen gates takes most of the period at the slow library. Its
    // register delays the count by one more reference cycle.
    always_comb begin
        decoded = gray_sync;
        for (int level = 0; level < 4; level++)
            decoded = decoded ^ (decoded >> (1 << level));
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else
            count <= decoded;
    end

endmodule
