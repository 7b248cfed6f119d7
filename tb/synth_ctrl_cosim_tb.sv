// ----------------------------------------------------------------------------
// synth_ctrl_cosim_tb.sv   d_cosim image against the first fixed-setting logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// The control logic as it stood before the sequencer and the register block:
// fixed word, gain and ratio, accumulator and code only.
module synth_ctrl_reference (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [23:0] word,
    input  logic [15:0] gain,
    input  logic [15:0] ratio,
    output logic        mc,
    output logic [3:0]  cc,
    output logic [5:0]  cf
);

    logic        carry;
    logic [23:0] residue;
    logic [3:0]  coarse;
    logic [5:0]  fine;

    accumulator accumulator (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .word    (word),
        .carry   (carry),
        .residue (residue)
    );

    dtc_code_reference dtc_code (
        .residue (residue),
        .gain    (gain),
        .ratio   (ratio),
        .coarse  (coarse),
        .fine    (fine)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            mc <= 1'b0;
            cc <= '0;
            cf <= '0;
        end else begin
            mc <= carry;
            cc <= coarse;
            cf <= fine;
        end
    end

endmodule

module synth_ctrl_cosim_tb;

    localparam int PERIOD = 8000;
    localparam int CYCLES = 400;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic [23:0] word;
    logic [15:0] gain;
    logic [15:0] ratio;
    logic        mc,  mc_reference;
    logic [3:0]  cc,  cc_reference;
    logic [5:0]  cf,  cf_reference;

    int failures = 0;
    int checks   = 0;

    synth_ctrl_cosim image (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .mc      (mc),
        .cc      (cc),
        .cf      (cf)
    );

    synth_ctrl_reference reference (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .word    (word),
        .gain    (gain),
        .ratio   (ratio),
        .mc      (mc_reference),
        .cc      (cc_reference),
        .cf      (cf_reference)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- checks
    task automatic compare(input string name, input int cycles);
        int carries = 0;

        for (int n = 1; n <= cycles; n++) begin
            @(posedge ref_clk);
            #(PERIOD / 4);
            checks++;
            if ({mc, cc, cf} !== {mc_reference, cc_reference, cf_reference}) begin
                failures++;
                if (failures <= 20)
                    $display("FAIL %s edge %0d: image mc=%b cc=%0d cf=%0d, reference mc=%b cc=%0d cf=%0d",
                             name, n, mc, cc, cf, mc_reference, cc_reference, cf_reference);
            end
            carries += mc_reference;
        end
        $display("case %-12s word %8d gain %5d ratio %5d carries %0d", name, word, gain, ratio,
                 carries);
    endtask

    // The next settings go to settings.txt, which the image reads at the
    // release of reset.
    task automatic restart(input logic [23:0] next_word, input logic [15:0] next_gain,
                           input logic [15:0] next_ratio);
        int file;

        @(negedge ref_clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        file = $fopen("settings.txt", "w");
        $fdisplay(file, "%0d %0d %0d", next_word, next_gain, next_ratio);
        $fclose(file);
        word  = next_word;
        gain  = next_gain;
        ratio = next_ratio;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        int value;
        bit from_file;

        if (!$value$plusargs("word=%d", value))
            $fatal(1, "synth_ctrl_cosim_tb: no +word");
        word = 24'(value);
        if (!$value$plusargs("gain=%d", value))
            $fatal(1, "synth_ctrl_cosim_tb: no +gain");
        gain = 16'(value);
        if (!$value$plusargs("ratio=%d", value))
            $fatal(1, "synth_ctrl_cosim_tb: no +ratio");
        ratio = 16'(value);
        from_file = $value$plusargs("settings=%d", value) && value != 0;

        // settings from the plusargs alone
        if (!from_file) begin
            repeat (3) @(negedge ref_clk);
            rst_n = 1'b1;
            compare("plusargs", CYCLES);
        end

        // settings from the file, read again at every release of reset
        if (from_file) begin
            restart(word, gain, ratio);
            compare("file", CYCLES);
            restart(24'd11794383, 16'd3840, 16'd14592);
            compare("alpha_0.703", CYCLES);
            restart(24'd13824426, 16'd3584, 16'd15104);
            compare("alpha_0.824", CYCLES);
            restart(24'd1, 16'd3840, 16'd14592);
            compare("residue_low", CYCLES);
            restart(24'hFF_FFFF, 16'd4224, 16'd17920);
            compare("saturated", CYCLES);
        end

        // reset in mid-cycle
        @(posedge ref_clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        checks++;
        if ({mc, cc, cf} !== 11'd0 || {mc_reference, cc_reference, cf_reference} !== 11'd0) begin
            failures++;
            $display("FAIL mid-cycle reset leaves outputs set");
        end

        $display("%0d checks, %0d failures", checks, failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "synth_ctrl_cosim_tb: %0d failures in %0d checks", failures, checks);
        $finish;
    end

endmodule
