// ----------------------------------------------------------------------------
// synth_ctrl_tb.sv   self-checking testbench of the control logic
// ----------------------------------------------------------------------------

// Femtosecond precision keeps the stand-in's feedback period from drifting
// by rounding, which would read as a frequency error of about 100 ppm.
`timescale 1ps / 1fs

module synth_ctrl_tb;

    localparam real PERIOD = 8000.0;
    localparam real SCALE  = 16777216.0;
    localparam real F_REF  = 125.0e6;

    // register addresses
    localparam logic [3:0] WORD_LOW       = 4'd0;
    localparam logic [3:0] WORD_HIGH      = 4'd1;
    localparam logic [3:0] CONTROL        = 4'd2;
    localparam logic [3:0] STATUS         = 4'd3;
    localparam logic [3:0] MANUAL_BANDS   = 4'd4;
    localparam logic [3:0] MAP_SLOPE      = 4'd5;
    localparam logic [3:0] MAP_OFFSET     = 4'd6;
    localparam logic [3:0] GAIN           = 4'd7;
    localparam logic [3:0] RATIO          = 4'd8;
    localparam logic [3:0] TRIM           = 4'd9;
    localparam logic [3:0] STEPS          = 4'd10;
    localparam logic [3:0] TRIM_TOLERANCE = 4'd11;
    localparam logic [3:0] BANDS          = 4'd12;
    localparam logic [3:0] LANDING_COUNT  = 4'd13;
    localparam logic [3:0] LANDING        = 4'd14;

    // control bits
    localparam logic [15:0] START        = 16'h0001;
    localparam logic [15:0] CALIBRATE    = 16'h0002;
    localparam logic [15:0] MANUAL_BAND  = 16'h0004;
    localparam logic [15:0] MANUAL_ILFD  = 16'h0008;
    localparam logic [15:0] MANUAL_TRIM  = 16'h0010;
    localparam logic [15:0] MANUAL_COEFF = 16'h0020;

    // sequencer states
    localparam int PRESET_STATE  = 1;
    localparam int SEARCH_STATE  = 2;
    localparam int ACQUIRE_STATE = 3;
    localparam int LOCKED_STATE  = 4;

    logic        ref_clk        = 1'b0;
    logic        rst_n          = 1'b0;
    logic        fb             = 1'b0;
    logic        early          = 1'b0;
    logic [3:0]  bus_address    = '0;
    logic [15:0] bus_write_data = '0;
    logic        bus_write      = 1'b0;
    logic [15:0] bus_read_data;
    logic        mc;
    logic [3:0]  cc;
    logic [5:0]  cf;
    logic [4:0]  vco_band;
    logic [3:0]  ilfd_band;
    logic        pre;
    logic [4:0]  trim;

    int failures = 0;
    int checks   = 0;
    int seed     = 7;

    synth_ctrl dut (.*);

    always #(PERIOD / 2.0) ref_clk = ~ref_clk;

    // ---------------------------------------------------------------- checks
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    // ---------------------------------------------------------------- bus
    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        bus_address    = address;
        bus_write_data = data;
        bus_write      = 1'b1;
        @(negedge ref_clk);
        bus_write      = 1'b0;
    endtask

    task automatic read(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        bus_address = address;
        #1;
        data = bus_read_data;
    endtask

    task automatic write_word(input logic [23:0] word);
        write(WORD_LOW, word[15:0]);
        write(WORD_HIGH, {8'd0, word[23:16]});
    endtask

    task automatic reset_dut();
        @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    function automatic logic [23:0] word_of(input real alpha);
        return 24'($rtoi(alpha * SCALE + 0.5));
    endfunction

    // ---------------------------------------------------------------- loop stand-in
    // VCO band b runs at vco_top - b x vco_step with vtune at mid-rail, and
    // reaches tuning_half either side of that once the preset is released.
    // A band that reaches the target locks: the feedback edge then follows
    // each reference edge by 2.5 ns. Otherwise vtune rails towards the
    // target and the feedback runs free. free_offset forces a free feedback
    // at that fraction off the reference frequency.
    real vco_top     = 3.80e9;
    real vco_step    = 18.0e6;
    real tuning_half = 16.0e6;
    bit  free_run    = 1'b0;
    real free_offset = 0.0;
    int  skip_edges  = 0;

    function automatic real target_hz();
        return 6.0 * F_REF * (4.0 + real'(dut.word) / SCALE);
    endfunction

    function automatic real band_hz(input int band);
        return vco_top - vco_step * band;
    endfunction

    function automatic int ilfd_of(input int band);
        int code;
        code = $rtoi(0.36401 * band + 0.31006 + 0.5);
        return (code > 15) ? 15 : code;
    endfunction

    real next_fb = 3217.0;

    initial begin
        forever begin
            real f_vco, error, aligned;

            #(next_fb - $realtime);
            if (skip_edges > 0)
                skip_edges--;
            else begin
                fb = 1'b1;
                fb <= #(900.0) 1'b0;
            end

            f_vco = band_hz(vco_band);
            error = target_hz() - f_vco;
            if (free_run) begin
                next_fb = next_fb + PERIOD / (1.0 + free_offset);
            end else if (!pre && error <= tuning_half && error >= -tuning_half) begin
                // next reference edge after this one, plus 2.5 ns
                aligned = PERIOD * $floor(($realtime - PERIOD / 2.0) / PERIOD + 1.0)
                          + PERIOD / 2.0 + 2500.0;
                if (aligned - $realtime < 2000.0)
                    aligned = aligned + PERIOD;
                next_fb = aligned;
            end else begin
                if (!pre)
                    f_vco = f_vco + ((error > 0.0) ? tuning_half : -tuning_half);
                next_fb = next_fb + 1.0e12 * 6.0 * (4.0 + real'(dut.word) / SCALE) / f_vco;
            end
        end
    end

    // DTC and sampler. The DTC takes the code on the falling reference
    // edge and delays the next rising edge. The error e is the delayed
    // reference less the feedback edge, whose mean the loop holds at zero,
    // and early follows 3 ns after the edge when e exceeds the sampler's
    // threshold. A higher trim lowers the threshold by trim_step.
    real t_out          = 1700.0;
    real coarse_ps      = 1700.0 / 12.5;
    real fine_ps        = 1700.0 / 12.5 / 57.0;
    real sampler_offset = 0.0;
    real trim_step      = 5.0;
    real noise          = 6.0;
    real loop_offset    = 0.0;

    // Forced decisions for the trim cases. early is high in highs_below of
    // every ten cycles below trim forced_code and in highs_at of ten from
    // that code up, whatever the phase error.
    bit  forced_early   = 1'b0;
    int  forced_code    = 31;
    int  highs_below    = 4;
    int  highs_at       = 6;
    int  forced_cycle   = 0;

    function automatic bit forced_decision();
        forced_cycle = (forced_cycle + 1) % 10;
        return forced_cycle < ((trim >= forced_code) ? highs_at : highs_below);
    endfunction

    logic [23:0] presented_residue = '0;
    logic [23:0] latched_residue   = '0;
    logic [3:0]  latched_cc        = '0;
    logic [5:0]  latched_cf        = '0;

    always @(posedge ref_clk)
        presented_residue <= dut.residue;

    always @(negedge ref_clk) begin
        latched_cc      = cc;
        latched_cf      = cf;
        latched_residue = presented_residue;
    end

    always @(posedge ref_clk) begin
        real e, threshold;

        e = latched_cc * coarse_ps + latched_cf * fine_ps
            - (1.0 - real'(latched_residue) / SCALE) * t_out - loop_offset
            + noise * real'($random(seed) % 1000) / 1000.0;
        loop_offset = loop_offset + 0.05 * e;
        threshold = sampler_offset - (real'(trim) - 16.0) * trim_step;
        if (forced_early)
            early <= #(3000.0) forced_decision();
        else
            early <= #(3000.0) (e > threshold);
    end

    // ---------------------------------------------------------------- band map monitor
    // With the default map, every reference edge must show the ILFD band of
    // the VCO band beside it, so that the two never change apart.
    bit map_watch = 1'b0;

    always @(posedge ref_clk) begin
        #1;
        if (map_watch && rst_n)
            check(ilfd_band == ilfd_of(vco_band),
                  $sformatf("ILFD band %0d beside VCO band %0d", ilfd_band, vco_band));
    end

    // ---------------------------------------------------------------- accumulator and code
    task automatic code_of(input longint residue, input longint gain_word,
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

    // The sum carried on one edge is followed in closed form from the
    // residue that the logic held on the edge before.
    task automatic check_code(input string name, input logic [23:0] word,
                              input logic [15:0] gain, input logic [15:0] ratio);
        longint residue;
        int     carry, coarse, fine, carries;
        real    wanted, realised;

        write_word(word);
        write(GAIN, gain);
        write(RATIO, ratio);
        cycles(2);
        @(posedge ref_clk);
        residue = longint'(dut.residue);
        carries = 0;
        for (int n = 0; n < 256; n++) begin
            @(posedge ref_clk);
            carry   = int'((residue + longint'(word)) >> 24);
            residue = (residue + longint'(word)) % (64'd1 << 24);
            #(PERIOD / 4.0);
            code_of(residue, gain, ratio, coarse, fine);
            check(mc === carry[0] && cc === coarse[3:0] && cf === fine[5:0],
                  $sformatf("%s edge %0d: mc %b cc %0d cf %0d against %0d %0d %0d",
                            name, n, mc, cc, cf, carry, coarse, fine));
            carries += carry;

            // unsaturated codes realise (1 - r) x gain within half a fine code
            wanted   = (1.0 - real'(residue) / SCALE) * real'(gain) / 256.0;
            realised = real'(cc) + real'(cf) * 256.0 / real'(ratio);
            if (wanted < 16.0 && cf < 63)
                check(realised - wanted <= 0.5 * 256.0 / real'(ratio) + 1e-3
                      && wanted - realised <= 0.5 * 256.0 / real'(ratio) + 1e-3,
                      $sformatf("%s edge %0d: code %0d/%0d gives %f for %f coarse steps",
                                name, n, cc, cf, realised, wanted));
        end
        check(carries >= (256 * longint'(word)) >> 24 && carries <= ((256 * longint'(word)) >> 24) + 1,
              $sformatf("%s: %0d carries in 256 edges", name, carries));
        $display("code %-12s word %8d gain %5d ratio %5d carries %0d", name, word, gain, ratio,
                 carries);
    endtask

    // ---------------------------------------------------------------- registers
    logic [15:0] snapshot[15];

    task automatic take_snapshot();
        logic [15:0] value;

        for (int index = 0; index < 15; index++) begin
            read(4'(index), value);
            snapshot[index] = value;
        end
    endtask

    // A bad write sets the refused bit and changes nothing else.
    task automatic refuse(input logic [3:0] address, input logic [15:0] data, input string name);
        logic [15:0] value;

        take_snapshot();
        write(address, data);
        for (int index = 0; index < 15; index++) begin
            read(4'(index), value);
            if (index == STATUS)
                check(value == (snapshot[index] | 16'h0004),
                      $sformatf("%s: status %h after a refused write, %h before", name, value,
                                snapshot[index]));
            else
                check(value == snapshot[index],
                      $sformatf("%s: register %0d moved from %h to %h", name, index,
                                snapshot[index], value));
        end
        write(STATUS, 16'h0004);
        read(STATUS, value);
        check(value[2] == 1'b0, $sformatf("%s: refused bit not cleared", name));
    endtask

    task automatic accept(input logic [3:0] address, input logic [15:0] data, input string name);
        logic [15:0] value;

        write(address, data);
        read(STATUS, value);
        check(value[2] == 1'b0, $sformatf("%s: good write refused", name));
        if (address != STATUS && address != WORD_LOW) begin
            read(address, value);
            check(value == data, $sformatf("%s: reads %h after writing %h", name, value, data));
        end
    endtask

    task automatic test_registers();
        logic [15:0] value;

        reset_dut();
        read(WORD_LOW, value);
        check(value == 16'hF7CF, "default word, lower half");
        read(WORD_HIGH, value);
        check(value == 16'h00B3, "default word, upper half");
        read(CONTROL, value);
        check(value == 16'h0040, "default control");
        read(MAP_SLOPE, value);
        check(value == 16'd1491, "default map slope");
        read(MAP_OFFSET, value);
        check(value == 16'd1270, "default map offset");
        read(GAIN, value);
        check(value == 16'd3840, "default gain");
        read(RATIO, value);
        check(value == 16'd11328, "default ratio");
        read(TRIM, value);
        check(value == 16'd16, "default trim");
        check(pre === 1'b1, "preset asserted after reset");

        // good writes, each field at both ends
        accept(MANUAL_BANDS, 16'h0F1F, "bands at full scale");
        accept(MANUAL_BANDS, 16'h0000, "bands at zero");
        accept(GAIN, 16'd2048, "gain at its lower limit");
        accept(GAIN, 16'd4096, "gain at its upper limit");
        accept(RATIO, 16'd8192, "ratio at its lower limit");
        accept(RATIO, 16'd16384, "ratio at its upper limit");
        accept(TRIM, 16'd31, "trim at full scale");
        accept(TRIM_TOLERANCE, 16'd511, "tolerance at full scale");
        accept(STEPS, 16'h0810, "steps");
        write_word(24'd10066330);
        read(WORD_HIGH, value);
        check(value == 16'h0099, "word at alpha 0.600 taken");
        write_word(24'd13824426);
        read(WORD_LOW, value);
        check(value == 16'hF1AA, "word at alpha 0.824 taken");

        // a lower half alone waits for the upper half
        write(WORD_LOW, 16'h1234);
        read(WORD_LOW, value);
        check(value == 16'hF1AA, "lower half applied before the upper half");

        // bad writes
        refuse(4'd12, 16'h0001, "write to read-only bands");
        refuse(4'd13, 16'h0001, "write to read-only landing count");
        refuse(4'd14, 16'h0001, "write to read-only landing");
        refuse(4'd15, 16'h0001, "write to address 15");
        write(WORD_LOW, 16'(24'd10066329));
        refuse(WORD_HIGH, 16'(24'd10066329 >> 16), "word below alpha 0.600");
        write(WORD_LOW, 16'(24'd13824427));
        refuse(WORD_HIGH, 16'(24'd13824427 >> 16), "word above alpha 0.824");
        write(WORD_LOW, 16'hC000);
        refuse(WORD_HIGH, 16'h01B3, "word with bits above 24");
        refuse(CONTROL, 16'h0080, "control bit 7");
        refuse(CONTROL, 16'h8041, "control bit 15");
        refuse(STATUS, 16'h0001, "status lock bit");
        refuse(STATUS, 16'h0008, "status search bit");
        refuse(MANUAL_BANDS, 16'h0020, "VCO band 32");
        refuse(MANUAL_BANDS, 16'h1000, "ILFD band 16");
        refuse(GAIN, 16'd2047, "gain below its range");
        refuse(GAIN, 16'd4097, "gain above its range");
        refuse(RATIO, 16'd8191, "ratio below its range");
        refuse(RATIO, 16'd16385, "ratio above its range");
        refuse(TRIM, 16'd32, "trim 32");
        refuse(TRIM_TOLERANCE, 16'd512, "tolerance 512");
    endtask

    // ---------------------------------------------------------------- ILFD map
    task automatic test_map();
        logic [15:0] value;

        reset_dut();
        write(CONTROL, MANUAL_BAND);
        for (int band = 0; band < 32; band++) begin
            write(MANUAL_BANDS, 16'(band));
            cycles(2);
            check(vco_band == band && ilfd_band == ilfd_of(band),
                  $sformatf("map: VCO band %0d gives ILFD band %0d, wanted %0d", vco_band,
                            ilfd_band, ilfd_of(band)));
        end

        // slope 0.75 and offset 4.25, which reaches the top of the bank
        write(MAP_SLOPE, 16'd3072);
        write(MAP_OFFSET, 16'd17408);
        for (int band = 0; band < 32; band += 5) begin
            write(MANUAL_BANDS, 16'(band));
            cycles(2);
            check(ilfd_band == ((band * 3 + 17 + 2) / 4 > 15 ? 15 : (band * 3 + 17 + 2) / 4),
                  $sformatf("map 0.75 b + 4.25: band %0d gives %0d", band, ilfd_band));
        end

        // manual ILFD band
        write(MANUAL_BANDS, 16'h0B07);
        write(CONTROL, MANUAL_BAND | MANUAL_ILFD);
        cycles(2);
        check(vco_band == 7 && ilfd_band == 11, "manual ILFD band");
        read(BANDS, value);
        check(value == 16'h0B07, $sformatf("band read-back %h", value));
    endtask

    // ---------------------------------------------------------------- band search
    task automatic wait_state(input int state, input int limit, input string name);
        int count = 0;

        while (dut.state != state && count < limit) begin
            @(posedge ref_clk);
            count++;
        end
        check(dut.state == state, $sformatf("%s: state %0d not reached in %0d cycles", name,
                                            state, limit));
    endtask

    task automatic search(input real alpha, input string name);
        logic [15:0] value;
        real         landed, limit;

        reset_dut();
        write_word(word_of(alpha));
        write(CONTROL, START);
        wait_state(SEARCH_STATE, 400, name);
        wait_state(ACQUIRE_STATE, 20000, name);
        cycles(2);
        read(STATUS, value);
        check(value[3] == 1'b1, $sformatf("%s: search done not set", name));
        landed = band_hz(vco_band);
        limit  = vco_step / 2.0 + target_hz() / 4096.0;
        check(landed - target_hz() <= limit && target_hz() - landed <= limit,
              $sformatf("%s: band %0d at %.2f MHz from the target, limit %.2f MHz", name,
                        vco_band, (landed - target_hz()) / 1.0e6, limit / 1.0e6));
        read(LANDING, value);
        check(value[15:11] == vco_band, $sformatf("%s: landing band %0d, VCO band %0d", name,
                                                  value[15:11], vco_band));
        $display("search %-24s band %2d, %6.2f MHz from the target (limit %.2f)", name, vco_band,
                 (landed - target_hz()) / 1.0e6, limit / 1.0e6);
    endtask

    task automatic test_search();
        real steps[3] = '{18.0e6, 24.3e6, 14.5e6};
        real tops[3]  = '{3.80e9, 3.72e9, 3.75e9};

        reset_dut();
        map_watch = 1'b1;
        for (int plant = 0; plant < 3; plant++) begin
            vco_step = steps[plant];
            vco_top  = tops[plant];
            for (real alpha = 0.600; alpha < 0.8245; alpha += 0.0448) begin
                next_fb = next_fb + real'($unsigned($random(seed)) % 8000);
                search(alpha, $sformatf("step %.1f MHz alpha %.4f", vco_step / 1.0e6, alpha));
            end
        end
    endtask

    // ---------------------------------------------------------------- lock
    // The manual band sits on the target, so the loop locks once the preset
    // is released.
    task automatic settle_manual(input logic [15:0] control);
        reset_dut();
        write_word(word_of(0.703));
        vco_top = target_hz() + 16 * vco_step;
        write(MANUAL_BANDS, 16'd16 | 16'(ilfd_of(16)) << 8);
        write(CONTROL, START | MANUAL_BAND | control);
        wait_state(ACQUIRE_STATE, 400, "manual start");
    endtask

    task automatic test_lock();
        logic [15:0] value;
        int          windows, locks, longest;
        real         offsets[5] = '{1.0e-4, 5.0e-4, -5.0e-4, 3.0e-3, -3.8e-3};

        // 64 clean windows, and no fewer
        vco_step = 18.0e6;
        free_run = 1'b0;
        settle_manual(16'h0);
        windows = 0;
        while (dut.state == ACQUIRE_STATE && windows < 66 * 256) begin
            @(posedge ref_clk);
            windows++;
        end
        check(dut.state == LOCKED_STATE, "no lock on a clean loop");
        check(windows > 64 * 256 && windows <= 65 * 256 + 8,
              $sformatf("lock after %0d cycles, wanted 64 windows of 256", windows));
        read(STATUS, value);
        check(value[0] == 1'b1, "lock bit not set");
        cycles(64 * 256);
        check(dut.state == LOCKED_STATE, "lock dropped in a clean loop");

        // one slipped window drops lock and restarts the band search
        reset_dut();
        write_word(word_of(0.703));
        vco_top = target_hz() + 16 * vco_step;
        write(CONTROL, START);
        wait_state(LOCKED_STATE, 80000, "lock after a search");
        cycles(20 * 256);
        skip_edges = 1;
        windows = 0;
        while (dut.state == LOCKED_STATE && windows < 300) begin
            @(posedge ref_clk);
            windows++;
        end
        check(dut.state == PRESET_STATE, "a slipped window kept lock");
        wait_state(SEARCH_STATE, 400, "search after a slip");
        wait_state(LOCKED_STATE, 80000, "relock after a slip");
        check(vco_band == 16, $sformatf("relock on band %0d after a slip", vco_band));

        // off frequency: lock never asserted
        for (int index = 0; index < 5; index++) begin
            free_offset = offsets[index];
            free_run    = 1'b1;
            settle_manual(16'h0);
            locks = 0;
            for (int n = 0; n < 200 * 256; n++) begin
                @(posedge ref_clk);
                locks += (dut.state == LOCKED_STATE);
            end
            check(locks == 0, $sformatf("lock held %0d cycles with the feedback %.2f %% off",
                                        locks, 100.0 * free_offset));
        end

        free_run    = 1'b0;
        free_offset = 0.0;
    endtask

    // ---------------------------------------------------------------- word steps
    // The landing sits 13 MHz below the target with bands 28 MHz apart, and
    // the word then moves +11, +11, -11 and -11 MHz. Each band must follow
    // from the absolute target, never from the last step alone.
    task automatic test_word_steps();
        logic [15:0] value;
        int          landing_band, count, wanted;
        real         f0, step, f_new, landed;
        logic [23:0] word;
        int          expected[4] = '{9, 9, 9, 10};

        map_watch = 1'b1;
        vco_step  = 28.0e6;
        reset_dut();
        word = word_of(0.70);
        write_word(word);
        vco_top = target_hz() - 13.0e6 + 10 * vco_step;
        write(CONTROL, START);
        wait_state(LOCKED_STATE, 80000, "landing 13 MHz low");
        check(vco_band == 10, $sformatf("landing band %0d, wanted 10", vco_band));

        read(LANDING, value);
        landing_band = value[15:11];
        step = real'(signed'(value[9:0])) / 4096.0 * target_hz();
        read(LANDING_COUNT, value);
        count = value;
        f0 = real'(count) / 4096.0 * target_hz();
        $display("landing band %0d at %.3f GHz, band step %.2f MHz", landing_band, f0 / 1.0e9,
                 step / 1.0e6);
        check(step < -26.0e6 && step > -30.0e6, $sformatf("band step %.2f MHz", step / 1.0e6));

        foreach (expected[index]) begin
            word = (index < 2) ? word + 24'd246066 : word - 24'd246066;
            write_word(word);
            cycles(4);
            wait_state(LOCKED_STATE, 100 * 256, $sformatf("relock after word step %0d", index));
            f_new  = target_hz();
            wanted = landing_band + $rtoi($floor((f_new - f0) / step + 0.5));
            landed = band_hz(vco_band);
            check(vco_band == wanted && vco_band == expected[index],
                  $sformatf("word step %0d: band %0d, %0d from the landing, %0d expected", index,
                            vco_band, wanted, expected[index]));
            check(landed - f_new <= 14.0e6 + 1.0e6 && f_new - landed <= 14.0e6 + 1.0e6,
                  $sformatf("word step %0d: band %.2f MHz from the target", index,
                            (landed - f_new) / 1.0e6));
            $display("word step %0d: band %0d, %6.2f MHz from the target", index, vco_band,
                     (landed - f_new) / 1.0e6);
        end
    endtask

    // ---------------------------------------------------------------- calibration
    task automatic calibrate(input real gain_start, input real ratio_start, input real offset,
                             input string name);
        logic [15:0] value;
        real         gain, ratio;

        sampler_offset = offset;
        vco_step       = 18.0e6;
        settle_manual(16'h0);
        write(GAIN, 16'($rtoi(gain_start * 12.5 * 256.0)));
        write(RATIO, 16'($rtoi(ratio_start * 57.0 * 256.0)));
        wait_state(LOCKED_STATE, 100 * 256, name);
        write(CONTROL, START | MANUAL_BAND | CALIBRATE);
        cycles(60000);
        check(dut.state == LOCKED_STATE, $sformatf("%s: lock lost", name));
        read(GAIN, value);
        gain = real'(value) / 256.0;
        read(RATIO, value);
        ratio = real'(value) / 256.0;
        read(STATUS, value);
        check(gain > 12.5 * 0.98 && gain < 12.5 * 1.02,
              $sformatf("%s: gain %.3f against 12.5", name, gain));
        check(ratio > 57.0 * 0.98 && ratio < 57.0 * 1.02,
              $sformatf("%s: ratio %.3f against 57", name, ratio));
        check(value[1] == 1'b0, $sformatf("%s: calibration failed", name));
        $display("calibration %-28s gain %.3f ratio %.3f trim %0d status %h", name, gain, ratio,
                 trim, value);
    endtask

    task automatic test_calibration();
        logic [15:0] value;

        map_watch = 1'b1;
        calibrate(0.8, 1.05, 5.0, "gain 0.8, offset +5 ps");
        calibrate(1.2, 0.95, -5.0, "gain 1.2, offset -5 ps");
        calibrate(0.8, 0.95, 30.0, "gain 0.8, offset +30 ps");
        calibrate(1.2, 1.05, -30.0, "gain 1.2, offset -30 ps");

        // a DTC too fast for the gain field holds the gain at its limit
        sampler_offset = 0.0;
        coarse_ps      = 1700.0 / 17.0;
        fine_ps        = coarse_ps / 57.0;
        settle_manual(16'h0);
        write(GAIN, 16'd4096);
        wait_state(LOCKED_STATE, 100 * 256, "gain at its limit");
        write(CONTROL, START | MANUAL_BAND | CALIBRATE | MANUAL_TRIM);
        cycles(900);
        read(STATUS, value);
        check(value[1] == 1'b0, "failure raised before 1024 updates");
        cycles(400);
        read(STATUS, value);
        check(value[1] == 1'b1, "no failure with the gain held at its limit");
        read(GAIN, value);
        check(value == 16'd4096, $sformatf("gain %0d left its limit", value));

        // sticky until a write of one, with the cause gone
        write(CONTROL, START | MANUAL_BAND | MANUAL_TRIM);
        write(GAIN, 16'd3000);
        cycles(2000);
        read(STATUS, value);
        check(value[1] == 1'b1, "failure bit not sticky");
        write(STATUS, 16'h0002);
        read(STATUS, value);
        check(value[1] == 1'b0, "failure bit not cleared by a write of one");
        coarse_ps = 1700.0 / 12.5;
        fine_ps   = coarse_ps / 57.0;
    endtask

    // ================================================================ word change and lock (CR-9)
    // A word change must clear the lock detector, so lock comes back only
    // after 64 clean windows at the new word, and a slip after the change
    // never presets the filter from a lock that was not earned there.

    // Cycles from the end of a word write until the sequencer reports lock
    // again, or limit. The new word reaches the sequencer two edges after
    // the write, so a lock held over those edges is not counted as a relock.
    task automatic cycles_to_lock(input int limit, output int count);
        count = 0;
        while (dut.state == LOCKED_STATE && count < 4) begin
            @(posedge ref_clk);
            count++;
        end
        while (dut.state != LOCKED_STATE && count < limit) begin
            @(posedge ref_clk);
            count++;
        end
    endtask

    // Watches count cycles and reports whether lock or the preset came back.
    task automatic watch_after_change(input int count, input string name);
        int locked_cycles, preset_cycles;

        locked_cycles = 0;
        preset_cycles = 0;
        for (int n = 0; n < count; n++) begin
            @(posedge ref_clk);
            #1;
            locked_cycles += (dut.locked === 1'b1 || dut.state == LOCKED_STATE);
            preset_cycles += (dut.state == PRESET_STATE || pre === 1'b1);
        end
        check(locked_cycles == 0, $sformatf("%s: lock seen in %0d cycles after the word change",
                                            name, locked_cycles));
        check(preset_cycles == 0, $sformatf("%s: preset in %0d cycles after the word change",
                                            name, preset_cycles));
    endtask

    task automatic test_word_change_lock();
        logic [15:0] value;
        int          count;

        map_watch   = 1'b0;
        vco_step    = 18.0e6;
        free_run    = 1'b0;
        free_offset = 0.0;

        // CONTROL 0x0005, lock, word 0xC00000, feedback stopped
        settle_manual(16'h0);
        read(CONTROL, value);
        check(value == 16'h0005, $sformatf("manual start writes control %h", value));
        wait_state(LOCKED_STATE, 66 * 256, "manual lock before the word change");
        write_word(24'hC00000);
        skip_edges = 1 << 30;
        cycles(2);
        read(STATUS, value);
        check(value[0] == 1'b0, "lock bit still set after the word change");
        check(dut.locked === 1'b0, "lock detector still locked after the word change");
        check(dut.state == ACQUIRE_STATE,
              $sformatf("state %0d after the word change, wanted acquisition", dut.state));
        watch_after_change(100 * 256, "manual band, feedback stopped");
        skip_edges = 0;

        // a manual band that reaches the new word locks after 64 windows there
        settle_manual(16'h0);
        wait_state(LOCKED_STATE, 66 * 256, "manual lock before a small step");
        write_word(word_of(0.708));
        cycles_to_lock(70 * 256, count);
        check(count > 64 * 256 && count <= 65 * 256 + 8,
              $sformatf("manual band: lock %0d cycles after the word change, wanted 64 windows",
                        count));
        $display("word change, manual band: lock again %0d cycles after the write", count);

        // a change 40 windows into acquisition starts the count again
        settle_manual(16'h0);
        cycles(40 * 256);
        check(dut.state == ACQUIRE_STATE, "lock before 40 windows");
        write_word(word_of(0.708));
        cycles_to_lock(70 * 256, count);
        check(count > 64 * 256 && count <= 65 * 256 + 8,
              $sformatf("change in acquisition: lock %0d cycles after it, wanted 64 windows",
                        count));

        // manual lock, then automatic bands before any landing
        settle_manual(16'h0);
        wait_state(LOCKED_STATE, 66 * 256, "manual lock before leaving the manual band");
        write(CONTROL, START);
        cycles(4);
        check(dut.state == LOCKED_STATE && vco_band == 16,
              $sformatf("state %0d band %0d after leaving the manual band", dut.state, vco_band));
        check(dut.have_landing === 1'b0, "a landing without a search");
        write_word(24'hC00000);
        skip_edges = 1 << 30;
        cycles(2);
        check(dut.locked === 1'b0 && dut.state == ACQUIRE_STATE,
              $sformatf("no landing: locked %b state %0d after the word change", dut.locked,
                        dut.state));
        watch_after_change(100 * 256, "no landing, feedback stopped");
        skip_edges = 0;

        // from a landing the band step also needs 64 windows at the new word
        reset_dut();
        write_word(word_of(0.703));
        vco_top = target_hz() + 16 * vco_step;
        write(CONTROL, START);
        wait_state(LOCKED_STATE, 80000, "landing before a small step");
        write_word(word_of(0.708));
        cycles_to_lock(70 * 256, count);
        check(count > 64 * 256 && count <= 65 * 256 + 64,
              $sformatf("from a landing: lock %0d cycles after the word change, wanted 64 windows",
                        count));
        $display("word change from a landing: lock again %0d cycles after the write", count);
    endtask

    // ---------------------------------------------------------------- trim limits
    // CR-10. A balance between the last two codes must leave the trim
    // settled and held on one of them with no failure. A balance beyond the
    // range must fail once the trim has asked past its limit at the end of
    // two consecutive windows.
    task automatic trim_run(input int below, input int at, input int code, input string name);
        forced_early = 1'b1;
        highs_below  = below;
        highs_at     = at;
        forced_code  = code;
        vco_step     = 18.0e6;
        settle_manual(16'h0);
        wait_state(LOCKED_STATE, 100 * 256, name);
        write(CONTROL, START | MANUAL_BAND | CALIBRATE | MANUAL_COEFF);
    endtask

    task automatic trim_dither(input int below, input int at, input int code, input int low,
                               input string name);
        logic [15:0] value;
        int          raised, visits, outside;
        logic [4:0]  previous;

        trim_run(below, at, code, name);
        raised  = 0;
        visits  = 0;
        outside = 0;
        previous = trim;
        for (int n = 0; n < 40 * 1024; n++) begin
            @(posedge ref_clk);
            raised += dut.calibration_failed;
            if (n >= 20 * 1024) begin
                outside += (trim != low && trim != low + 1);
                visits  += (trim != previous);
            end
            previous = trim;
        end
        read(STATUS, value);
        check(raised == 0 && value[1] == 1'b0,
              $sformatf("%s: failure raised for %0d cycles, status %h", name, raised, value));
        check(value[4] == 1'b1, $sformatf("%s: trim not settled, status %h", name, value));
        check(outside == 0 && visits == 0,
              $sformatf("%s: trim left codes %0d and %0d for %0d cycles, %0d steps", name, low,
                        low + 1, outside, visits));
        check(dut.state == LOCKED_STATE, $sformatf("%s: lock lost", name));
        $display("trim %-34s trim %0d status %h, %0d steps in 20 windows", name, trim, value,
                 visits);
        forced_early = 1'b0;
    endtask

    task automatic trim_beyond(input int highs, input int limit, input string name);
        logic [15:0] value;
        int          count;

        trim_run(highs, highs, 31, name);
        count = 0;
        while (trim != limit && count < 20 * 1024) begin
            @(posedge ref_clk);
            count++;
        end
        check(trim == limit, $sformatf("%s: trim %0d, never reached %0d", name, trim, limit));
        cycles(1024 + 8);
        read(STATUS, value);
        check(value[1] == 1'b0, $sformatf("%s: failure after one window at the limit", name));
        cycles(1024);
        read(STATUS, value);
        check(value[1] == 1'b1, $sformatf("%s: no failure after two windows at the limit", name));
        check(value[4] == 1'b0, $sformatf("%s: trim reads settled, status %h", name, value));
        check(trim == limit, $sformatf("%s: trim %0d left its limit", name, trim));
        $display("trim %-34s trim %0d status %h", name, trim, value);
        forced_early = 1'b0;
        write(CONTROL, START | MANUAL_BAND);
        write(STATUS, 16'h0002);
    endtask

    task automatic test_trim();
        map_watch = 1'b1;
        trim_dither(4, 6, 31, 30, "balance between codes 30 and 31");
        trim_dither(4, 6, 1, 0, "balance between codes 0 and 1");
        trim_beyond(4, 31, "balance beyond code 31");
        trim_beyond(6, 0, "balance below code 0");
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        test_registers();

        reset_dut();
        check_code("alpha_0.600", 24'd10066330, 16'd3840, 16'd14592);
        check_code("alpha_0.703", 24'd11794383, 16'd3840, 16'd14592);
        check_code("alpha_0.824", 24'd13824426, 16'd3584, 16'd15104);
        check_code("gain_full", 24'd10066330, 16'd4096, 16'd16384);
        check_code("random", 24'd10066330 + 24'($unsigned($random(seed)) % 3758096),
                   16'd2048 + 16'($unsigned($random(seed)) % 2048),
                   16'd8192 + 16'($unsigned($random(seed)) % 8192));

        test_map();
        test_search();
        test_lock();
        test_word_steps();
        test_calibration();
        test_word_change_lock();
        test_trim();

        $display("synth_ctrl_tb: %0d checks, %0d failed", checks, failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "synth_ctrl_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
