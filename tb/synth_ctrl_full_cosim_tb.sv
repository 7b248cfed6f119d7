// ----------------------------------------------------------------------------
// synth_ctrl_full_cosim_tb.sv   register file of the whole-logic d_cosim image
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module synth_ctrl_full_cosim_tb;

    localparam int PERIOD = 8000;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       fb      = 1'b0;
    logic       early   = 1'b0;
    logic       mc;
    logic [3:0] cc;
    logic [5:0] cf;
    logic [4:0] vco_band;
    logic [3:0] ilfd_band;
    logic       pre;
    logic [4:0] trim;

    int failures = 0;
    int checks   = 0;

    synth_ctrl_full_cosim image (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    initial begin
        int file;

        // manual bands 7 and 11, trim 19, start with both bands manual, and
        // bands 5 and 12 after 400 more cycles, then lock forced
        file = $fopen("registers.txt", "w");
        $fdisplay(file, "4 0b07");
        $fdisplay(file, "9 0013");
        $fdisplay(file, "2 000d");
        $fdisplay(file, "wait 400");
        $fdisplay(file, "4 0c05");
        $fdisplay(file, "lock");
        $fclose(file);

        repeat (4) @(negedge ref_clk);
        check(pre === 1'b1, "preset not asserted in reset");
        rst_n = 1'b1;
        repeat (8) @(negedge ref_clk);
        check(vco_band == 5'd7 && ilfd_band == 4'd11 && trim == 5'd19,
              $sformatf("bands %0d and %0d, trim %0d after the writes", vco_band, ilfd_band, trim));
        check(pre === 1'b1 && cc == 4'd0 && cf == 6'd0, "preset or code 0 missing after start");
        repeat (300) @(negedge ref_clk);
        check(pre === 1'b0, "preset not released");
        check(vco_band == 5'd7 && ilfd_band == 4'd11,
              $sformatf("bands %0d and %0d before the wait ends", vco_band, ilfd_band));
        repeat (110) @(negedge ref_clk);
        check(vco_band == 5'd5 && ilfd_band == 4'd12,
              $sformatf("bands %0d and %0d after the wait", vco_band, ilfd_band));
        check(image.synth_ctrl.state == 3'd4 && image.synth_ctrl.locked === 1'b1,
              $sformatf("state %0d after the forced lock", image.synth_ctrl.state));

        // no fb edges, so the first whole window drops the lock
        repeat (520) @(negedge ref_clk);
        check((image.synth_ctrl.state == 3'd1 || image.synth_ctrl.state == 3'd3)
              && image.synth_ctrl.locked === 1'b0,
              $sformatf("state %0d with no fb edges after the forced lock", image.synth_ctrl.state));

        // a reset in mid-list starts the list again at its release
        rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        check(pre === 1'b1 && vco_band == 5'd16, "reset in mid-list not taken");
        rst_n = 1'b1;
        repeat (8) @(negedge ref_clk);
        check(vco_band == 5'd7 && ilfd_band == 4'd11 && trim == 5'd19,
              $sformatf("bands %0d and %0d, trim %0d after the second release", vco_band, ilfd_band, trim));

        $display("synth_ctrl_full_cosim_tb: %0d checks, %0d failed", checks, failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "synth_ctrl_full_cosim_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
