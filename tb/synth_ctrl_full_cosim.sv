// ----------------------------------------------------------------------------
// synth_ctrl_full_cosim.sv   ngspice d_cosim wrapper of the whole control logic
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

// Not synthesised. With +registers=1 the register writes are read from
// registers.txt in the working folder at every release of reset, one write
// a line as two hexadecimal numbers (address and data), and are made on the
// bus one a reference cycle from the first falling edge after the release.
// A line "wait N" holds the next write back by N reference cycles, so that
// a bench can step the word in mid-run. A line "lock" puts the sequencer
// and the lock detector in lock at its turn, so that a model run can start
// the calibration without waiting the 64 windows of the lock qualification;
// both then run on from there. A line "dump" prints every register as
// read on the bus at its turn. ngspice reads a path after an equals
// sign in sim_args as an expression, so the file name is fixed. With
// +trace=1 the sequencer state, the status and the calibration are printed
// whenever the state, lock, a status bit, the trim or the bands change, and
// every 256 reference cycles.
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
    output logic [4:0] trim
);

    logic [3:0]  bus_address    = '0;
    logic [15:0] bus_read_data;
    logic [15:0] bus_write_data = '0;
    logic        bus_write      = 1'b0;

    // The logic forms the DTC code three edges ahead of its use, so its
    // first three edges after reset would repeat the reset code. Three
    // 40 ps clock pulses in the reference's low half after the release flush
    // that pipeline, so that the first reference edge leaves the first sum,
    // as the benches expect of a loop closed straight from reset. A
    // reference edge inside the 120 ps of pulses stops the run, and the
    // pulses take no bus write.
    logic flush    = 1'b0;
    logic flushing = 1'b0;
    logic logic_clk;

    assign logic_clk = ref_clk | flush;

    always @(posedge rst_n) begin
        if (ref_clk)
            @(negedge ref_clk);
        flushing = 1'b1;
        repeat (3) begin
            #20 flush = 1'b1;
            #20 flush = 1'b0;
        end
        #1 flushing = 1'b0;
    end

    always @(posedge ref_clk)
        if (flush)
            $fatal(1, "synth_ctrl_full_cosim: reference edge during the pipeline flush");

    synth_ctrl synth_ctrl (
        .ref_clk        (logic_clk),
        .rst_n          (rst_n),
        .fb             (fb),
        .early          (early),
        .bus_address    (bus_address),
        .bus_write_data (bus_write_data),
        .bus_write      (bus_write && !flushing),
        .bus_read_data  (bus_read_data),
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
    int          waits[$];
    bit          forces[$];
    bit          dumps[$];
    bit          trace;

    initial begin
        int value;

        if ($value$plusargs("registers=%d", value) && value != 0)
            registers = "registers.txt";
        else
            registers = "";
        trace = $value$plusargs("trace=%d", value) && value != 0;
    end

    // A reset in mid-list stops the writes, and the next release starts
    // the list again.
    always @(negedge rst_n) begin
        disable writer;
        bus_write = 1'b0;
    end

    always @(posedge rst_n) begin : writer
        int          file, count, writes, cycles, pending;
        logic [31:0] address, data;
        string       line;

        if (registers != "") begin
            file = $fopen(registers, "r");
            if (file == 0)
                $fatal(1, "synth_ctrl_full_cosim: cannot open %s", registers);
            addresses.delete();
            values.delete();
            waits.delete();
            forces.delete();
            dumps.delete();
            pending = 0;
            while ($fgets(line, file) != 0) begin
                if (line.len() > 0 && line[line.len() - 1] == "\n")
                    line = line.substr(0, line.len() - 2);
                if (line == "")
                    continue;
                if ($sscanf(line, "wait %d", cycles) == 1) begin
                    if (cycles < 0)
                        $fatal(1, "synth_ctrl_full_cosim: '%s' in %s waits a negative time", line,
                               registers);
                    pending += cycles;
                    continue;
                end
                if (line == "lock" || line == "dump") begin
                    addresses.push_back(4'd0);
                    values.push_back(16'd0);
                    waits.push_back(pending);
                    forces.push_back(line == "lock");
                    dumps.push_back(line == "dump");
                    pending = 0;
                    continue;
                end
                count = $sscanf(line, "%h %h", address, data);
                if (count != 2)
                    $fatal(1, "synth_ctrl_full_cosim: '%s' in %s is not a write or a wait", line,
                           registers);
                if (address > 32'hF || data > 32'hFFFF)
                    $fatal(1, "synth_ctrl_full_cosim: %h %h in %s is out of range", address,
                           data, registers);
                addresses.push_back(address[3:0]);
                values.push_back(data[15:0]);
                waits.push_back(pending);
                forces.push_back(1'b0);
                dumps.push_back(1'b0);
                pending = 0;
            end
            $fclose(file);
            writes = addresses.size();
            $display("synth_ctrl_full_cosim: %0d register writes from %s", writes, registers);

            for (int index = 0; index < writes; index++) begin
                @(negedge ref_clk);
                if (waits[index] > 0) begin
                    bus_write = 1'b0;
                    repeat (waits[index]) @(negedge ref_clk);
                end
                if (forces[index]) begin
                    bus_write = 1'b0;
                    force synth_ctrl.sequencer.state   = 3'd4;
                    force synth_ctrl.lock_detect.locked = 1'b1;
                    @(negedge ref_clk);
                    release synth_ctrl.sequencer.state;
                    release synth_ctrl.lock_detect.locked;
                    if (trace)
                        $display("synth_ctrl_full_cosim: %0t ps lock forced", $time);
                    continue;
                end
                if (dumps[index]) begin
                    string text;

                    bus_write = 1'b0;
                    text = "";
                    for (int address = 0; address < 15; address++) begin
                        bus_address = 4'(address);
                        #1;
                        text = {text, $sformatf(" %0d:%h", address, bus_read_data)};
                    end
                    $display("synth_ctrl_full_cosim: %0t ps registers%s", $time, text);
                    continue;
                end
                bus_address    = addresses[index];
                bus_write_data = values[index];
                bus_write      = 1'b1;
                if (trace)
                    $display("synth_ctrl_full_cosim: %0t ps write %h %h", $time, addresses[index],
                             values[index]);
            end
            @(negedge ref_clk);
            bus_write = 1'b0;
        end
    end

    // ---------------------------------------------------------------- trace
    logic [2:0]  traced_state;
    logic        traced_locked;
    logic [15:0] traced_status;
    logic [4:0]  traced_trim;
    logic [8:0]  traced_bands;
    int          cycle = 0;

    always @(posedge ref_clk) begin
        logic [15:0] status;

        if (trace && rst_n) begin
            cycle++;
            status = synth_ctrl.registers.status;
            if (synth_ctrl.state != traced_state || synth_ctrl.locked != traced_locked
                    || status != traced_status || trim != traced_trim
                    || {vco_band, ilfd_band} != traced_bands || cycle % 256 == 0)
                $display("synth_ctrl_full_cosim: %0t ps state %0d locked %0d status %h gain %0d ratio %0d trim %0d vco %0d ilfd %0d",
                         $time, synth_ctrl.state, synth_ctrl.locked, status, synth_ctrl.gain,
                         synth_ctrl.ratio, trim, vco_band, ilfd_band);
            traced_state  = synth_ctrl.state;
            traced_locked = synth_ctrl.locked;
            traced_status = status;
            traced_trim   = trim;
            traced_bands  = {vco_band, ilfd_band};
        end
    end

endmodule
