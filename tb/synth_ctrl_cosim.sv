// ----------------------------------------------------------------------------
// synth_ctrl_cosim.sv   ngspice d_cosim wrapper of the control logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Not synthesised. The settings come from plusargs in the d_cosim sim_args,
// so one compiled image serves every bench run.
module synth_ctrl_cosim (
    input  logic       ref_clk,
    input  logic       rst_n,
    output logic       mc,
    output logic [3:0] cc,
    output logic [5:0] cf
);

    logic [23:0] word;
    logic [15:0] gain;
    logic [15:0] ratio;

    // The logic runs in its manual state (no start, so no search, lock or
    // calibration), and the settings are forced onto its word and
    // coefficient registers, so that they hold through reset and apply from
    // the first reference edge after it, which no bus write could do.
    // The logic forms the DTC code three edges ahead of its use, so its
    // first three edges after reset would repeat the reset code. Three
    // 40 ps clock pulses in the reference's low half after the release flush
    // that pipeline, so that the first reference edge leaves the first sum,
    // as the benches expect of a loop closed straight from reset. A
    // reference edge inside the 120 ps of pulses stops the run.
    logic flush = 1'b0;
    logic logic_clk;

    assign logic_clk = ref_clk | flush;

    always @(posedge rst_n) begin
        if (ref_clk)
            @(negedge ref_clk);
        repeat (3) begin
            #20 flush = 1'b1;
            #20 flush = 1'b0;
        end
    end

    always @(posedge ref_clk)
        if (flush)
            $fatal(1, "synth_ctrl_cosim: reference edge during the pipeline flush");

    synth_ctrl synth_ctrl (
        .ref_clk        (logic_clk),
        .rst_n          (rst_n),
        .fb             (1'b0),
        .early          (1'b0),
        .bus_address    (4'd0),
        .bus_write_data (16'd0),
        .bus_write      (1'b0),
        .bus_read_data  (),
        .mc             (mc),
        .cc             (cc),
        .cf             (cf),
        .vco_band       (),
        .ilfd_band      (),
        .pre            (),
        .trim           ()
    );

    initial begin
        force synth_ctrl.registers.word    = word;
        force synth_ctrl.calibration.gain  = gain;
        force synth_ctrl.calibration.ratio = ratio;
    end

    // With +settings=1 the settings are read again from settings.txt in the
    // working folder (word, gain and ratio as decimal numbers) at every
    // release of reset, so that a bench can choose them in mid-run. ngspice
    // reads a path after an equals sign in sim_args as an expression, so the
    // file name is fixed.
    string settings;

    always @(posedge rst_n) begin
        int file, count;
        int values[3];

        if (settings != "") begin
            file = $fopen(settings, "r");
            if (file == 0)
                $fatal(1, "synth_ctrl_cosim: cannot open %s", settings);
            count = $fscanf(file, "%d %d %d", values[0], values[1], values[2]);
            $fclose(file);
            if (count != 3)
                $fatal(1, "synth_ctrl_cosim: %s holds %0d of 3 settings", settings, count);
            word  = 24'(values[0]);
            gain  = 16'(values[1]);
            ratio = 16'(values[2]);
            $display("synth_ctrl_cosim: word %0d gain %0d ratio %0d from %s", word, gain, ratio,
                     settings);
        end
    end

    initial begin
        int value;

        if ($value$plusargs("settings=%d", value) && value != 0)
            settings = "settings.txt";
        else
            settings = "";

        if (!$value$plusargs("word=%d", value))
            $fatal(1, "synth_ctrl_cosim: no +word");
        word = 24'(value);
        if (!$value$plusargs("gain=%d", value))
            $fatal(1, "synth_ctrl_cosim: no +gain");
        gain = 16'(value);
        if (!$value$plusargs("ratio=%d", value))
            $fatal(1, "synth_ctrl_cosim: no +ratio");
        ratio = 16'(value);
        $display("synth_ctrl_cosim: word %0d gain %0d ratio %0d", word, gain, ratio);
    end

endmodule
