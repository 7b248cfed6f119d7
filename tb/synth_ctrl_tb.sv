// ----------------------------------------------------------------------------
// synth_ctrl_tb.sv   self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module synth_ctrl_tb;

    localparam int  PERIOD = 8000;
    localparam int  CYCLES = 256;
    localparam real SCALE  = 16777216.0;

    logic        ref_clk = 1'b0;
    logic        rst_n   = 1'b1;
    logic [23:0] word    = '0;
    logic [15:0] gain    = '0;
    logic [15:0] ratio   = '0;
    logic        mc;
    logic [3:0]  cc;
    logic [5:0]  cf;

    int failures = 0;
    int checks   = 0;

    synth_ctrl dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .word    (word),
        .gain    (gain),
        .ratio   (ratio),
        .mc      (mc),
        .cc      (cc),
        .cf      (cf)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- reference model

    // Carry and residue of the n-th sum, in closed form. The accumulator
    // starts from a residue of one, so the first sum always carries.
    task automatic accumulate(input longint n, input longint step,
                              output int carry, output longint residue);
        carry   = int'(((n * step) >> 24) - (((n - 1) * step) >> 24)) + (n == 1);
        residue = (n * step) % (64'd1 << 24);
    endtask

    // Code with the word lengths of the logic.
    task automatic code(input longint residue, input longint gain_word,
                        input longint ratio_word, output int coarse, output int fine);
        longint remaining, delay, whole, fraction, rounded;
        remaining = ((64'd1 << 24) - residue) / 256;
        delay     = remaining * gain_word;
        whole     = delay / (64'd1 << 24);
        fraction  = (delay % (64'd1 << 24)) / 256;
        rounded   = (fraction * ratio_word + (64'd1 << 23)) / (64'd1 << 24);
        if (whole > 15) begin
            coarse = 15;
            fine   = 63;
        end else begin
            coarse = int'(whole);
            fine   = (rounded > 63) ? 63 : int'(rounded);
        end
    endtask

    // ---------------------------------------------------------------- checks

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic check_known(input string where);
        // Icarus returns 1 from $isunknown of a concatenation, so the
        // reduction is tested for x instead.
        checks++;
        if ((^{mc, cc, cf}) === 1'bx)
            fail($sformatf("%s: unknown output mc=%b cc=%b cf=%b", where, mc, cc, cf));
    endtask

    // The n-th edge after reset presents the carry and code of sum n.
    task automatic check_edge(input string name, input longint n);
        int     carry, coarse, fine;
        longint residue;
        real    wanted, realised;

        accumulate(n, longint'(word), carry, residue);
        code(residue, longint'(gain), longint'(ratio), coarse, fine);
        check_known(name);
        checks++;
        if (mc !== carry[0] || cc !== coarse[3:0] || cf !== fine[5:0])
            fail($sformatf("%s edge %0d: mc=%0d cc=%0d cf=%0d, model mc=%0d cc=%0d cf=%0d",
                           name, n, mc, cc, cf, carry, coarse, fine));

        // Unsaturated codes must realise (1 - r) x gain within half a fine code.
        wanted   = (1.0 - real'(residue) / SCALE) * real'(gain) / 256.0;
        realised = real'(cc) + real'(cf) * 256.0 / real'(ratio);
        if (wanted < 16.0 && cf < 63) begin
            checks++;
            if ((realised - wanted) > 0.5 * 256.0 / real'(ratio) + 1e-3 ||
                (wanted - realised) > 0.5 * 256.0 / real'(ratio) + 1e-3)
                fail($sformatf("%s edge %0d: code %0d/%0d realises %f for %f coarse steps",
                               name, n, cc, cf, realised, wanted));
        end
    endtask

    // ---------------------------------------------------------------- cases

    task automatic run_case(input string name, input logic [23:0] step,
                            input logic [15:0] gain_word, input logic [15:0] ratio_word);
        int carries = 0;

        @(negedge ref_clk);
        rst_n = 1'b0;
        #1;
        check_known({name, " in reset"});
        if (mc !== 1'b0 || cc !== 4'd0 || cf !== 6'd0)
            fail($sformatf("%s: reset state mc=%b cc=%b cf=%b", name, mc, cc, cf));
        word  = step;
        gain  = gain_word;
        ratio = ratio_word;

        @(negedge ref_clk);
        rst_n = 1'b1;
        for (longint n = 1; n <= CYCLES; n++) begin
            @(posedge ref_clk);
            #(PERIOD / 4);
            check_edge(name, n);
            carries += mc;
        end

        // Carries over CYCLES edges follow the word.
        checks++;
        if (carries != 1 + int'((longint'(CYCLES) * longint'(step)) >> 24))
            fail($sformatf("%s: %0d carries in %0d edges", name, carries, CYCLES));
        $display("case %-14s word %8d gain %5d ratio %5d carries %0d", name, step,
                 gain_word, ratio_word, carries);
    endtask

    // ---------------------------------------------------------------- sequence

    localparam logic [15:0] GAIN_TYPICAL  = 16'd3840;    // 15.0 coarse steps
    localparam logic [15:0] RATIO_TYPICAL = 16'd14592;   // 57.0 fine codes

    int          seed = 20;
    logic [23:0] random_word;
    logic [15:0] random_gain, random_ratio;

    initial begin

        // asynchronous reset from power-up
        #(PERIOD / 16);
        rst_n = 1'b0;
        #1;
        check_known("power-up reset");

        run_case("alpha_0.600", 24'd10066330, GAIN_TYPICAL, RATIO_TYPICAL);
        run_case("alpha_0.703", 24'd11794383, GAIN_TYPICAL, RATIO_TYPICAL);
        run_case("alpha_0.824", 24'd13824426, GAIN_TYPICAL, RATIO_TYPICAL);

        random_word  = 24'($random(seed));
        random_gain  = 16'd3072 + 16'($unsigned($random(seed)) % 1280);
        random_ratio = 16'd12800 + 16'($unsigned($random(seed)) % 3584);
        run_case("random", random_word, random_gain, random_ratio);

        run_case("residue_near_0", 24'd1, GAIN_TYPICAL, RATIO_TYPICAL);
        run_case("residue_near_1", 24'hFF_FFFF, GAIN_TYPICAL, RATIO_TYPICAL);
        run_case("coarse_full", 24'd10066330, 16'd4224, RATIO_TYPICAL);
        run_case("fine_full", 24'd11794383, GAIN_TYPICAL, 16'd17920);

        // reset asserted in mid-cycle
        @(posedge ref_clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check_known("mid-cycle reset");
        if (mc !== 1'b0 || cc !== 4'd0 || cf !== 6'd0)
            fail("mid-cycle reset leaves outputs set");

        $display("%0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "synth_ctrl_tb: %0d failures", failures);
        $finish;
    end

endmodule
