// ----------------------------------------------------------------------------
// synth_ctrl_reset_tb.sv   unknown outputs of the control logic after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module synth_ctrl_reset_tb;

    localparam int PERIOD = 8000;
    localparam int WIDTH  = 42;

    logic        ref_clk        = 1'b0;
    logic        rst_n          = 1'b0;
    logic        fb             = 1'bx;
    logic        early          = 1'bx;
    logic [3:0]  bus_address    = 'x;
    logic [15:0] bus_write_data = 'x;
    logic        bus_write      = 1'bx;
    logic [15:0] bus_read_data;
    logic        mc;
    logic [3:0]  cc;
    logic [5:0]  cf;
    logic [4:0]  vco_band;
    logic [3:0]  ilfd_band;
    logic        pre;
    logic [4:0]  trim;

    synth_ctrl dut (.*);

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- watched bits
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    string            names[WIDTH];
    int               samples = 0;
    bit               watching = 1'b0;

    assign outputs = {bus_read_data, mc, cc, cf, vco_band, ilfd_band, pre, trim};

    initial begin
        for (int i = 0; i < 16; i++)
            names[26 + i] = $sformatf("bus_read_data[%0d]", i);
        names[25] = "mc";
        for (int i = 0; i < 4; i++)
            names[21 + i] = $sformatf("cc[%0d]", i);
        for (int i = 0; i < 6; i++)
            names[15 + i] = $sformatf("cf[%0d]", i);
        for (int i = 0; i < 5; i++)
            names[10 + i] = $sformatf("vco_band[%0d]", i);
        for (int i = 0; i < 4; i++)
            names[6 + i] = $sformatf("ilfd_band[%0d]", i);
        names[5] = "pre";
        for (int i = 0; i < 5; i++)
            names[i] = $sformatf("trim[%0d]", i);
    end

    // Both clock phases are sampled, a quarter period after each edge.
    always @(ref_clk) begin
        #(PERIOD / 4);
        if (watching) begin
            samples++;
            for (int i = 0; i < WIDTH; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown[i] = 1'b1;
        end
    end

    // ---------------------------------------------------------------- stimulus
    int seed = 11;

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        bus_address    = address;
        bus_write_data = data;
        bus_write      = 1'b1;
        @(negedge ref_clk);
        bus_write      = 1'b0;
    endtask

    // feedback near the reference rate once it is known
    initial begin
        wait (fb === 1'b0);
        forever begin
            #(PERIOD / 2 - 3) fb = ~fb;
        end
    end

    always @(posedge ref_clk)
        if (early !== 1'bx)
            early <= #3000 $random(seed);

    int unknown_count = 0;

    initial begin
        // reset held with every other input unknown, then known
        repeat (8) @(negedge ref_clk);
        fb             = 1'b0;
        early          = 1'b0;
        bus_address    = '0;
        bus_write_data = '0;
        bus_write      = 1'b0;
        repeat (8) @(negedge ref_clk);
        watching = 1'b1;
        repeat (8) @(negedge ref_clk);
        rst_n = 1'b1;

        // manual state, every register read back
        for (int n = 0; n < 512; n++) begin
            @(negedge ref_clk);
            bus_address = 4'(n);
        end

        // start-up sequence with calibration
        write(4'd2, 16'h0003);
        for (int n = 0; n < 6000; n++) begin
            @(negedge ref_clk);
            bus_address = 4'(n);
        end

        for (int i = 0; i < WIDTH; i++)
            if (unknown[i]) begin
                $display("unknown output bit %s", names[i]);
                unknown_count++;
            end
        $display("synth_ctrl_reset_tb: %0d unknown output bits after reset, %0d watched over %0d samples",
                 unknown_count, WIDTH, samples);
        $finish;
    end

endmodule
