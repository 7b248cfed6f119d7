// ----------------------------------------------------------------------------
// synth_ctrl_full_cosim.sv   ngspice d_cosim wrapper of the whole control logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Not synthesised. With +registers=1 the register writes are read from
// registers.txt in the working folder at every release of reset, one write
// a line as two hexadecimal numbers (address and data), and are made on the
// bus one a reference cycle from the first falling edge after the release.
// ngspice reads a path after an equals sign in sim_args as an expression,
// so the file name is fixed.
module synth_ctrl_full_cosim (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       early,
    output logic       mc,
    output logic [3:0] cc,
    output logic [5:0] cf,
    output logic [4:0] vco_band,
    output logic [3:0] ilfd_band,
    output logic       pre,
    output logic [3:0] trim
);

    logic [3:0]  bus_address    = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write      = 1'b0;

    synth_ctrl synth_ctrl (
        .ref_clk        (ref_clk),
        .rst_n          (rst_n),
        .fb             (fb),
        .early          (early),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_write      (bus_write),
        .bus_read_data  (),
        .mc             (mc),
        .cc             (cc),
        .cf             (cf),
        .vco_band       (vco_band),
        .ilfd_band      (ilfd_band),
        .pre            (pre),
        .trim           (trim)
    );

    // ---------------------------------------------------------------- register file
    string       registers;
    logic [3:0]  addresses[$];
    logic [15:0] values[$];

    initial begin
        int value;

        if ($value$plusargs("registers=%d", value) && value != 0)
            registers = "registers.txt";
        else
            registers = "";
    end

    always @(posedge rst_n) begin
        int          file, count, writes;
        logic [31:0] address, data;

        if (registers != "") begin
            file = $fopen(registers, "r");
            if (file == 0)
                $fatal(1, "synth_ctrl_full_cosim: cannot open %s", registers);
            addresses.delete();
            values.delete();
            forever begin
                count = $fscanf(file, "%h %h\n", address, data);
                if (count != 2)
                    break;
                if (address > 32'hF || data > 32'hFFFF)
                    $fatal(1, "synth_ctrl_full_cosim: %h %h in %s is out of range", address,
                           data, registers);
                addresses.push_back(address[3:0]);
                values.push_back(data[15:0]);
            end
            if (!$feof(file))
                $fatal(1, "synth_ctrl_full_cosim: %s holds a line that is not two hexadecimal numbers",
                       registers);
            $fclose(file);
            writes = addresses.size();
            $display("synth_ctrl_full_cosim: %0d register writes from %s", writes, registers);

            for (int index = 0; index < writes; index++) begin
                @(negedge ref_clk);
                bus_address    = addresses[index];
                bus_write_data = values[index];
                bus_write      = 1'b1;
            end
            @(negedge ref_clk);
            bus_write = 1'b0;
        end
    end

endmodule
