// ----------------------------------------------------------------------------
// lock_detect.sv   lock and loss of lock from feedback windows
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lock_detect #(
    parameter int WINDOWS = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [15:0] fb_count,
    output logic        locked,
    output logic        window_end
);

    logic [7:0]  cycle;
    logic [15:0] window_start;
    logic [15:0] counted;
    logic [6:0]  clean;

    assign counted    = fb_count - window_start;
    assign window_end = enable && cycle == 8'd255;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            window_start <= '0;
            clean        <= '0;
            locked       <= 1'b0;
        end else if (!enable || clear) begin
            cycle        <= '0;
            window_start <= fb_count;
            clean        <= '0;
            locked       <= 1'b0;
        end else begin
            cycle <= cycle + 8'd1;

            if (window_end) begin
                window_start <= fb_count;
                if (counted == 16'd256) begin
                    if (clean < 7'(WINDOWS))
                        clean <= clean + 7'd1;
                    if (clean >= 7'(WINDOWS - 1))
                        locked <= 1'b1;
                end else begin
                    clean  <= '0;
                    locked <= 1'b0;
                end
            end
        end
    end

endmodule
