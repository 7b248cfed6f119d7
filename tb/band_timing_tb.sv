// ----------------------------------------------------------------------------
// band_timing_tb.sv   band search and band step decisions
// ----------------------------------------------------------------------------

`timescale 1ps / 1fs

module band_timing_tb;

    localparam real PERIOD = 8000.0;

    logic              ref_clk       = 1'b0;
    logic              rst_n         = 1'b0;
    logic              fb            = 1'b0;
    logic              search_start  = 1'b0;
    logic              step_start    = 1'b0;
    logic [15:0]       alpha         = '0;
    logic [15:0]       landing_alpha = '0;
    logic [15:0]       fb_count;
    logic [4:0]        search_band;
    logic              search_done;
    logic [4:0]        landing_band;
    logic [12:0]       landing_count;
    logic signed [9:0] band_step;
    logic [4:0]        step_band;
    logic              step_done;

    int failures = 0;
    int checks   = 0;

    fb_counter fb_counter (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .fb      (fb),
        .count   (fb_count)
    );

    band_search band_search (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (search_start),
        .fb_count      (fb_count),
        .band          (search_band),
        .done          (search_done),
        .landing_band  (landing_band),
        .landing_count (landing_count),
        .band_step     (band_step)
    );

    band_step band_choice (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .start         (step_start),
        .alpha         (alpha),
        .landing_alpha (landing_alpha),
        .landing_band  (landing_band),
        .landing_count (landing_count),
        .band_step     (band_step),
        .band          (step_band),
        .done          (step_done)
    );

    always #(PERIOD / 2.0) ref_clk = ~ref_clk;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    // ---------------------------------------------------------------- plant
    // Band b runs at (1 + (crossing - b) x step) times the reference. The fb
    // phase restarts on every band change, so that each count depends only
    // on the band and the cycles since it changed, never on how long the
    // search took to reach it.
    real crossing = 10.0;
    real step     = 0.005;
    real next_fb;

    function automatic real ratio_of(input int band);
        return 1.0 + (crossing - real'(band)) * step;
    endfunction

    initial begin
        forever begin
            next_fb = $realtime + 3217.0;
            fork : running
                forever begin
                    #(next_fb - $realtime);
                    fb = 1'b1;
                    fb <= #(900.0) 1'b0;
                    next_fb = next_fb + PERIOD / ratio_of(search_band);
                end
                @(search_band or negedge rst_n);
            join_any
            disable running;
        end
    end

    // Every band that the search sets, in order
    string      visited;
    logic [4:0] last_band = 5'd16;

    always @(posedge ref_clk) begin
        #1;
        if (rst_n && search_band != last_band)
            visited = {visited, $sformatf(" %0d", search_band)};
        last_band = search_band;
    end

    // ---------------------------------------------------------------- search
    task automatic search(input real case_crossing, input real case_step, input string trail,
                          input int band, input int count, input int difference);
        int cycles;
        int nearer;

        crossing = case_crossing;
        step     = case_step;
        @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (2) @(negedge ref_clk);
        rst_n   = 1'b1;
        visited = "";
        repeat (4) @(negedge ref_clk);
        search_start = 1'b1;
        @(negedge ref_clk);
        search_start = 1'b0;

        cycles = 0;
        while (!search_done && cycles < 200000) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(search_done, $sformatf("crossing %.2f: search not done", crossing));

        // the nearer of the two bands either side of the target
        nearer = $rtoi($floor(crossing + 0.5));
        nearer = (nearer < 0) ? 0 : (nearer > 31) ? 31 : nearer;

        $display("search crossing %5.2f step %.4f: band %2d count %4d step %4d after %0d cycles,%s",
                 crossing, step, landing_band, landing_count, band_step, cycles, visited);
        check(landing_band == band && search_band == band && landing_band == nearer,
              $sformatf("crossing %.2f: band %0d, wanted %0d", crossing, landing_band, band));
        check(landing_count == count,
              $sformatf("crossing %.2f: count %0d, wanted %0d", crossing, landing_count, count));
        check(band_step == difference,
              $sformatf("crossing %.2f: band step %0d, wanted %0d", crossing, band_step,
                        difference));
        check(visited == trail,
              $sformatf("crossing %.2f: bands%s, wanted%s", crossing, visited, trail));
    endtask

    // ---------------------------------------------------------------- step
    // b0 + round((f_new - f0) / s) with halves rounded away from zero and
    // the band held to 0..31, in whole numbers
    function automatic int band_for(input int new_alpha, input int old_alpha);
        longint numerator, denominator, size, quotient, band;

        numerator   = 64'd4096 * (262144 + new_alpha) - longint'(landing_count) * (262144 + old_alpha);
        denominator = longint'(band_step) * (262144 + old_alpha);
        size        = (numerator < 0) ? -numerator : numerator;
        quotient    = (2 * size + ((denominator < 0) ? -denominator : denominator))
                      / (2 * ((denominator < 0) ? -denominator : denominator));
        band        = ((numerator < 0) != (denominator < 0)) ? landing_band - quotient
                                                             : landing_band + quotient;
        return (band < 0) ? 0 : (band > 31) ? 31 : int'(band);
    endfunction

    task automatic choose(input int new_alpha, input int old_alpha, input int band);
        int cycles;

        @(negedge ref_clk);
        alpha         = 16'(new_alpha);
        landing_alpha = 16'(old_alpha);
        step_start    = 1'b1;
        @(negedge ref_clk);
        step_start = 1'b0;

        cycles = 0;
        while (!step_done && cycles < 1000) begin
            @(negedge ref_clk);
            cycles++;
        end
        check(step_done, $sformatf("alpha %0d: step not done", new_alpha));
        $display("step alpha %5d from %5d: band %2d after %0d cycles", new_alpha, old_alpha,
                 step_band, cycles);
        check(step_band == band && step_band == band_for(new_alpha, old_alpha),
              $sformatf("alpha %0d from %0d: band %0d, wanted %0d (formula %0d)", new_alpha,
                        old_alpha, step_band, band, band_for(new_alpha, old_alpha)));
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        // Bands, counts and steps as the search and the band step gave them
        // with every count path in one period. The expected trail lists the
        // bands after the start band 16.
        search(10.30, 0.0050, " 8 12 10 11 10 11 10", 10, 4102, -20);
        choose(46000, 46000, 10);
        choose(52000, 46000, 6);
        choose(40000, 46000, 14);

        search(20.80, 0.0070, " 24 20 22 21 20 21", 21, 4090, -29);
        choose(39322, 39322, 21);
        choose(53000, 39322, 14);
        choose(0, 39322, 31);

        search(3.60, 0.0040, " 8 4 6 5 4 3 4", 4, 4089, -17);
        choose(54000, 54000, 4);
        choose(48000, 54000, 8);
        choose(65535, 54000, 0);

        search(15.25, 0.0035, " 8 12 14 15 16 15", 15, 4100, -15);
        choose(44000, 44000, 15);
        choose(44800, 44000, 15);
        choose(43100, 44000, 16);

        // every band too fast, then every band too slow
        search(31.40, 0.0050, " 24 28 30 31 30 31", 31, 4104, -21);
        choose(50000, 50000, 31);
        choose(58000, 50000, 26);

        search(-0.60, 0.0050, " 8 4 2 1 0 1 0", 0, 4084, -21);
        choose(50000, 50000, 0);
        choose(40000, 50000, 6);

        $display("band_timing_tb: %0d checks, %0d failed", checks, failures);
        if (failures != 0 || checks == 0)
            $fatal(1, "band_timing_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end

endmodule
