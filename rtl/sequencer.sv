// ----------------------------------------------------------------------------
// sequencer.sv   start-up and relock sequence
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module sequencer #(
    parameter int PRESET_CYCLES   = 256,
    parameter int ACQUIRE_WINDOWS = 128
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       manual_band,
    input  logic       word_applied,
    input  logic       search_done,
    input  logic       have_landing,
    input  logic       step_done,
    input  logic       locked,
    input  logic       window_end,
    output logic [2:0] state,
    output logic       search_start,
    output logic       step_start
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] PRESET  = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] LOCKED  = 3'd4;
    localparam logic [2:0] STEP    = 3'd5;

    logic [8:0] cycle;
    logic [6:0] windows;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            cycle        <= '0;
            windows      <= '0;
            search_start <= 1'b0;
            step_start   <= 1'b0;
        end else begin
            search_start <= 1'b0;
            step_start   <= 1'b0;

            if (!start) begin
                state <= IDLE;
            end else if (word_applied && (state == PRESET || state == SEARCH)) begin
                state <= PRESET;
                cycle <= '0;
            end else if (word_applied && state != IDLE) begin
                // a new word is served from the landing, never by a new search
                if (have_landing && !manual_band) begin
                    state      <= STEP;
                    step_start <= 1'b1;
                end else begin
                    state   <= ACQUIRE;
                    windows <= '0;
                end
            end else begin
                case (state)
                    IDLE: begin
                        state <= PRESET;
                        cycle <= '0;
                    end

                    // filter at mid-rail, phase detector clear, DTC at code 0
                    PRESET: begin
                        cycle <= cycle + 9'd1;
                        if (cycle == 9'(PRESET_CYCLES - 1)) begin
                            windows <= '0;
                            if (manual_band) begin
                                state <= ACQUIRE;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            state   <= ACQUIRE;
                            windows <= '0;
                        end
                    end

                    // A loop that does not lock in time is searched again.
                    ACQUIRE: begin
                        if (locked) begin
                            state <= LOCKED;
                        end else if (window_end) begin
                            windows <= windows + 7'd1;
                            if (windows == 7'(ACQUIRE_WINDOWS - 1)) begin
                                state <= PRESET;
                                cycle <= '0;
                            end
                        end
                    end

                    // the first slipped window restarts the band search
                    LOCKED: begin
                        if (!locked) begin
                            state <= PRESET;
                            cycle <= '0;
                        end
                    end

                    STEP: begin
                        if (step_done) begin
                            state   <= ACQUIRE;
                            windows <= '0;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
