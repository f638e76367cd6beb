// Smira logic testbench

`timescale 1ns / 1ps

module logic_tb;

    localparam real FREF = 100e6;
    localparam real TRIM_TARGET = 1330e-6 * 1e6;  // I_cp x K_vco / N in A Hz/V

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        phase_ok = 1'b0;
    logic [11:0] q = 12'd0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [7:0]  reg_wdata = 8'd0;
    wire  [7:0]  reg_rdata;
    wire  [4:0]  band;
    wire  [4:0]  trim;
    wire         en, force_en, precharge, cal, gate, lock, lol, cal_fail;
    wire  [1:0]  force_sel;
    wire  [2:0]  s;

    smira_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .phase_ok(phase_ok), .q(q),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .band(band), .trim(trim), .en(en), .force_en(force_en), .force_sel(force_sel),
        .precharge(precharge), .cal(cal), .gate(gate), .s(s),
        .lock(lock), .lol(lol), .cal_fail(cal_fail)
    );

    always #5 ref_clk = ~ref_clk;

    // Behavioural ring: band frequencies at vmid (Hz), gains (Hz/V), loop readiness
    real band_freq [0:31];
    real band_gain [0:31];
    real count_phase = 0.37;
    int  ready_after = 100;
    bit  loop_works = 1'b1;
    int  pump_cycles = 0;
    int  failures = 0;
    string last_case = "none";
    int  cycles = 0;

    function automatic real ring_freq();
        real offset;
        offset = 0.0;
        if (force_en && force_sel == 2'b01)
            offset = -0.2;
        else if (force_en && force_sel == 2'b10)
            offset = 0.2;
        return band_freq[band] + band_gain[band] * offset;
    endfunction

    // The loop can settle only where the band reaches N x 100 MHz within the pump's
    // compliance of vmid -/+ 0.25 V
    function automatic bit reachable();
        return $abs((20 + s) * FREF - band_freq[band]) <= 0.25 * band_gain[band];
    endfunction

    // Count the /4 prescaler over each reference cycle with the gate high
    always @(posedge ref_clk) begin
        cycles <= cycles + 1;
        if (gate)
            count_phase = count_phase + ring_freq() / 4.0 / FREF;
        if (en && !force_en)
            pump_cycles <= pump_cycles + 1;
        else
            pump_cycles <= 0;
    end
    always @(negedge ref_clk) begin
        q <= 12'($rtoi(count_phase) % 4096);
        phase_ok <= loop_works && reachable() && en && !force_en && pump_cycles >= ready_after;
    end

    // Fill the band table at a constant ratio, band 0 fastest
    task automatic make_ring(input real fastest, input real ratio, input real kvco);
        for (int k = 0; k < 32; k++) begin
            band_freq[k] = fastest / (ratio ** k);
            band_gain[k] = kvco;
        end
    endtask

    // Read a corner's table: frequency at vmid and gain of each band
    task automatic read_ring(input string path);
        int file;
        int found;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        for (int k = 0; k < 32; k++) begin
            found = $fscanf(file, "%f %f\n", band_freq[k], band_gain[k]);
            if (found != 2) begin
                $display("error: %s line %0d is not two numbers", path, k + 1);
                $fatal(1);
            end
        end
        $fclose(file);
    endtask

    // Band nearest the target, and a neighbour within one count of it
    function automatic bit band_acceptable(input int n, input int code);
        int best;
        real target;
        target = n * FREF;
        best = 0;
        for (int k = 1; k < 32; k++)
            if ($abs(band_freq[k] - target) < $abs(band_freq[best] - target))
                best = k;
        if (code == best)
            return 1'b1;
        return (code == best - 1 || code == best + 1)
               && $abs(band_freq[code] - target) <= $abs(band_freq[best] - target) + target / (8.0 * n);
    endfunction

    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 8'd0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
        reg_addr = 4'd0;
    endtask

    task automatic start(input int n);
        rst_n = 1'b0;
        loop_works = 1'b1;
        ready_after = 100;
        repeat (3) @(posedge ref_clk);
        #2 rst_n = 1'b1;
        cycles = 0;
        // writes count from the third edge, after the reset synchroniser
        repeat (2) @(posedge ref_clk);
        write_reg(4'd0, 8'(n - 20));
    endtask

    // Wait for lock or cal_fail, at most limit cycles
    task automatic settle(input int limit, output int waited);
        waited = 0;
        while (!lock && !cal_fail && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
    endtask

    // Wait for lock or cal_fail like settle, listing each gate window as its length and force tap
    task automatic settle_windows(input int limit, output int waited, output string windows);
        int run;
        string tap;
        run = 0;
        tap = "";
        windows = "";
        waited = 0;
        while (!lock && !cal_fail && waited < limit) begin
            @(negedge ref_clk);
            waited++;
            if (gate) begin
                run++;
                tap = force_sel == 2'b01 ? "l" : force_sel == 2'b10 ? "h" : "m";
            end else if (run > 0) begin
                windows = {windows, windows == "" ? "" : " ", $sformatf("%0d%s", run, tap)};
                run = 0;
            end
        end
    endtask

    task automatic report(input string name, input bit ok, input string detail);
        last_case = name;
        if (ok)
            $display("case %s: pass (%s)", name, detail);
        else begin
            $display("case %s: FAIL (%s)", name, detail);
            failures++;
        end
    endtask

    // Ideal trim from the loop design, unrounded
    function automatic real ideal_trim(input real kvco, input int n);
        return $ln(TRIM_TARGET * n / (15e-6 * kvco)) / $ln(1.097);
    endfunction

    // Band nearest the target by frequency at vmid
    function automatic int nearest_band(input int n);
        int best;
        best = 0;
        for (int k = 1; k < 32; k++)
            if ($abs(band_freq[k] - n * FREF) < $abs(band_freq[best] - n * FREF))
                best = k;
        return best;
    endfunction

    logic [7:0] value;
    logic [7:0] low_byte;
    int waited;
    int expected;
    int worst_band;
    real worst_trim;
    real ideal;
    string detail;

    string ring_file;
    string corner;

    initial begin
        // every N on one corner's ring
        if ($value$plusargs("ring=%s", ring_file)) begin
            if (!$value$plusargs("corner=%s", corner))
                corner = "ring";
            read_ring(ring_file);
            for (int n = 20; n <= 24; n++) begin
                start(n);
                settle(3000, waited);
                ideal = ideal_trim(band_gain[band], n);
                $sformat(detail, "band %0d, trim %0d (ideal %0.2f), lock after %0d cycles",
                         band, trim, ideal, cycles);
                report($sformatf("every_n_%0d", n), lock && !cal_fail && s == 3'(n - 20)
                       && band_acceptable(n, band) && $abs(trim - ideal) <= 0.6, detail);
            end
            $display("failures = %0d", failures);
            $finish;
        end

        make_ring(3.26e9, 1.0244, 800e6);

        // reset values and idle outputs
        rst_n = 1'b0;
        repeat (2) @(posedge ref_clk);
        #2 rst_n = 1'b1;
        begin
            bit ok;
            ok = 1'b1;
            read_reg(4'd0, value); ok &= value == 8'h00;
            read_reg(4'd1, value); ok &= value == 8'h10;
            read_reg(4'd2, value); ok &= value == 8'h0a;
            read_reg(4'd3, value); ok &= value == 8'h08;
            read_reg(4'd4, value); ok &= value == 8'h00;
            read_reg(4'd5, value); ok &= value == 8'h00;
            report("reset_values", ok, "CTRL 0, BAND 16, TRIM 10, STATUS busy, GAIN 0");
        end
        begin
            bit ok;
            int first_precharge;
            ok = 1'b1;
            first_precharge = -1;
            rst_n = 1'b0;
            @(posedge ref_clk);
            #2 rst_n = 1'b1;
            for (int k = 0; k < 40; k++) begin
                @(negedge ref_clk);
                if (precharge && first_precharge < 0)
                    first_precharge = k;
                if (first_precharge < 0)
                    ok &= !en && !force_en && !cal && !gate;
            end
            $sformat(detail, "precharge from cycle %0d after release, nothing driven before", first_precharge);
            report("idle_before_precharge", ok && first_precharge >= 16 && first_precharge <= 19, detail);
        end

        // sequence: precharge through search, choose and gain, then acquire
        begin
            bit ok;
            int gate_runs [$];
            int run;
            int precharge_low;
            int low_cycles, high_cycles, force_cycles;
            ok = 1'b1;
            run = 0;
            precharge_low = 0;
            low_cycles = 0;
            high_cycles = 0;
            force_cycles = 0;
            start(22);
            for (int k = 0; k < 200 && !precharge; k++) @(posedge ref_clk);
            while (!lock && cycles < 3000) begin
                @(negedge ref_clk);
                if (gate) run++;
                else if (run > 0) begin
                    gate_runs.push_back(run);
                    run = 0;
                end
                if (cal && !precharge) precharge_low++;
                if (gate && force_sel == 2'b01) low_cycles++;
                if (gate && force_sel == 2'b10) high_cycles++;
                if (!cal && force_en) force_cycles++;
                if (en && cal) ok = 1'b0;
            end
            ok &= gate_runs.size() == 7 && precharge_low == 0;
            foreach (gate_runs[k])
                ok &= gate_runs[k] == (k < 5 ? 32 : 256);
            ok &= low_cycles == 256 && high_cycles == 256 && force_cycles == 50;
            $sformat(detail, "%0d gate windows, precharge low in cal for %0d cycles, vmid-0.2/+0.2 counts %0d/%0d, forced %0d cycles in acquire, lock %0d cycles after release",
                     gate_runs.size(), precharge_low, low_cycles, high_cycles, force_cycles, cycles);
            report("sequence", ok && lock && cycles < 1400, detail);
        end

        // band choice on either side of a band edge
        begin
            static real fraction [4] = '{0.3, 0.7, -0.002, 0.002};
            static string names [4] = '{"target_nearer_faster_band", "target_nearer_slower_band",
                                 "target_just_below_band_edge", "target_just_above_band_edge"};
            for (int c = 0; c < 4; c++) begin
                int base;
                base = 9;
                // place band 9 against the target of N = 22
                if (c < 2)
                    make_ring(2.2e9 * (1.0244 ** (base + fraction[c])), 1.0244, 800e6);
                else
                    make_ring(2.2e9 * (1.0 - fraction[c]) * (1.0244 ** base), 1.0244, 800e6);
                start(22);
                settle(3000, waited);
                expected = c == 1 ? base + 1 : base;
                $sformat(detail, "band %0d, expected %0d", band, expected);
                report(names[c], lock && band == 5'(expected), detail);
            end
        end

        // the search ending at band 0, both ways
        begin
            static real fraction [2] = '{0.3, 0.7};
            for (int c = 0; c < 2; c++) begin
                make_ring(2.2e9 * (1.0244 ** fraction[c]), 1.0244, 800e6);
                start(22);
                settle(3000, waited);
                $sformat(detail, "band %0d, expected %0d", band, c);
                report(c == 0 ? "band_0_kept" : "band_1_after_band_0", lock && band == 5'(c), detail);
            end
        end

        // End bands judged by the fine range. The force taps move the ring by 160 MHz, and
        // band 31 (N = 20) or band 0 (N = 24) sits 0.3 or 1.2 taps beyond the target at vmid.
        begin
            static string names [4] = '{"band_31_inside_fine_range", "band_31_beyond_fine_range",
                                        "band_0_inside_fine_range", "band_0_beyond_fine_range"};
            static real beyond [4] = '{0.3, 1.2, 0.3, 1.2};
            static string expected_windows [4] = '{"32m 32m 32m 32m 32m 32l 256l 256h",
                                                   "32m 32m 32m 32m 32m 32l",
                                                   "32m 32m 32m 32m 32m 32m 32h 256l 256h",
                                                   "32m 32m 32m 32m 32m 32m 32h"};
            static int lock_cycles [4] = '{1394, 0, 1444, 0};
            string windows;
            bit ok;
            int n;
            for (int c = 0; c < 4; c++) begin
                n = c < 2 ? 20 : 24;
                if (c < 2)
                    make_ring((n * FREF + beyond[c] * 160e6) * (1.0244 ** 31), 1.0244, 800e6);
                else
                    make_ring(n * FREF - beyond[c] * 160e6, 1.0244, 800e6);
                start(n);
                settle_windows(3000, waited, windows);
                ok = windows == expected_windows[c];
                if (lock_cycles[c] > 0) begin
                    ideal = ideal_trim(800e6, n);
                    ok &= lock && !cal_fail && band == (c < 2 ? 5'd31 : 5'd0) && cycles == lock_cycles[c]
                          && $abs(trim - ideal) <= 0.6;
                    $sformat(detail, "band %0d, trim %0d (ideal %0.2f), windows %s, lock after %0d cycles",
                             band, trim, ideal, windows, cycles);
                end else begin
                    ok &= cal_fail && !lock;
                    $sformat(detail, "cal_fail %0d after %0d cycles, band %0d, windows %s",
                             cal_fail, waited, band, windows);
                end
                report(names[c], ok, detail);
            end
        end

        // every N on a typical ring
        make_ring(3.26e9, 1.0244, 800e6);
        for (int n = 20; n <= 24; n++) begin
            start(n);
            settle(3000, waited);
            expected = nearest_band(n);
            $sformat(detail, "band %0d (nearest %0d), trim %0d, N field %0d, lock after %0d cycles",
                     band, expected, trim, s, cycles);
            report($sformatf("every_n_%0d", n), lock && !cal_fail && s == 3'(n - 20)
                   && (band == 5'(expected) || band == 5'(expected + 1) || band + 5'd1 == 5'(expected)), detail);
        end

        // ring whose range misses the target, and a still ring
        make_ring(2.0e9, 1.0244, 800e6);
        start(24);
        settle(3000, waited);
        report("range_above_top_band", cal_fail && !lock && waited < 1000,
               $sformatf("cal_fail after %0d cycles, band %0d", waited, band));
        make_ring(8.0e9, 1.0244, 800e6);
        start(20);
        settle(3000, waited);
        report("range_below_band_0", cal_fail && !lock && waited < 1000,
               $sformatf("cal_fail after %0d cycles, band %0d", waited, band));
        make_ring(3.26e9, 1.0244, 0.0);
        foreach (band_freq[k]) band_freq[k] = 0.0;
        foreach (band_gain[k]) band_gain[k] = 0.0;
        start(22);
        settle(3000, waited);
        read_reg(4'd3, value);
        report("still_ring", cal_fail && !lock && waited < 1000 && value[3] == 1'b0,
               $sformatf("cal_fail after %0d cycles, STATUS %02h", waited, value));

        // loop that never gives phase_ok
        make_ring(3.26e9, 1.0244, 800e6);
        start(22);
        loop_works = 1'b0;
        settle(3000, waited);
        report("watchdog", cal_fail && !lock && cycles >= 1995 && cycles <= 2010,
               $sformatf("cal_fail %0d cycles after release", cycles));

        // trim against the ideal over the gain spread
        worst_trim = 0.0;
        begin
            bit ok;
            ok = 1'b1;
            for (int n = 20; n <= 24; n += 2)
                for (real kvco = 420e6; kvco <= 1340e6; kvco += 80e6) begin
                    make_ring(3.26e9, 1.0244, kvco);
                    start(n);
                    settle(3000, waited);
                    ideal = ideal_trim(kvco, n);
                    if ($abs(trim - ideal) > worst_trim)
                        worst_trim = $abs(trim - ideal);
                    ok &= lock && $abs(trim - ideal) <= 0.6;
                    if (!lock || $abs(trim - ideal) > 0.6)
                        $display("  N %0d, K_vco %0.0f MHz/V: trim %0d, ideal %0.2f", n, kvco / 1e6, trim, ideal);
                end
            report("trim_against_ideal", ok, $sformatf("largest distance %0.2f codes", worst_trim));
        end
        make_ring(3.26e9, 1.0244, 2000e6);
        start(20);
        settle(3000, waited);
        report("gain_above_trim_range", cal_fail && !lock, $sformatf("cal_fail %0d, trim %0d", cal_fail, trim));
        make_ring(3.26e9, 1.0244, 90e6);
        start(24);
        settle(3000, waited);
        report("gain_below_trim_range", cal_fail && !lock, $sformatf("cal_fail %0d, trim %0d", cal_fail, trim));

        // GAIN register against the counted difference
        make_ring(3.26e9, 1.0244, 800e6);
        start(22);
        settle(3000, waited);
        read_reg(4'd4, low_byte);
        read_reg(4'd5, value);
        expected = $rtoi(64.0 * 800e6 * 0.4 / FREF + 0.5);
        report("gain_register", {value, low_byte} >= 16'(expected - 1) && {value, low_byte} <= 16'(expected + 1),
               $sformatf("GAIN %0d, expected %0d", {value, low_byte}, expected));

        // lock, sticky loss of lock, clear, relock without auto_relock
        begin
            bit ok;
            int lost;
            ok = lock;
            loop_works = 1'b0;
            for (int k = 0; k < 4 && phase_ok; k++) begin
                @(negedge ref_clk);
                #1;
            end
            ok &= !phase_ok;
            repeat (3) @(posedge ref_clk);
            #1 ok &= lock && !lol;
            @(posedge ref_clk);
            #1 ok &= !lock && lol;
            loop_works = 1'b1;
            ready_after = 0;
            repeat (70) @(posedge ref_clk);
            #1 ok &= lock && lol && !dut.busy;
            write_reg(4'd3, 8'h02);
            #1 ok &= !lol;
            report("loss_of_lock_sticky", ok, "lock falls on the 4th cycle without phase_ok, lol holds until written");
        end

        // loss of lock with auto_relock restarts the sequence
        begin
            bit ok;
            start(22);
            write_reg(4'd0, 8'h12);
            settle(3000, waited);
            ok = lock;
            loop_works = 1'b0;
            repeat (8) @(posedge ref_clk);
            ok &= lol && precharge && cal && band == 5'd16;
            loop_works = 1'b1;
            ready_after = 100;
            cycles = 0;
            settle(3000, waited);
            ok &= lock && lol;
            report("auto_relock", ok, $sformatf("restarted and relocked %0d cycles after the loss", waited + 8));
        end

        // N outside 20 to 24 is ignored
        begin
            bit ok;
            start(22);
            settle(3000, waited);
            ok = lock;
            for (int bad = 5; bad <= 7; bad++) begin
                write_reg(4'd0, 8'(bad));
                repeat (4) @(posedge ref_clk);
                read_reg(4'd0, value);
                ok &= value[2:0] == 3'd2 && s == 3'd2 && lock && !precharge;
            end
            report("n_out_of_range", ok, $sformatf("CTRL reads %02h after writes of 5, 6 and 7", value));
        end

        // change of N while locked restarts and relocks
        begin
            bit ok;
            ok = lock;
            write_reg(4'd0, 8'd4);
            @(posedge ref_clk);
            #1 ok &= precharge && !lock && s == 3'd4;
            settle(3000, waited);
            ok &= lock && (band == 5'(nearest_band(24)) || band == 5'(nearest_band(24) + 1));
            report("n_change_while_locked", ok, $sformatf("relocked at band %0d after %0d cycles", band, waited + 1));
        end

        // restart bit clears itself
        begin
            bit ok;
            write_reg(4'd0, 8'h0c);
            #1 ok = precharge;
            read_reg(4'd0, value);
            ok &= value == 8'h04;
            report("restart_bit", ok, $sformatf("CTRL reads %02h", value));
        end

        // manual mode
        begin
            bit ok;
            rst_n = 1'b0;
            @(posedge ref_clk);
            #2 rst_n = 1'b1;
            repeat (2) @(posedge ref_clk);
            write_reg(4'd1, 8'd13);
            write_reg(4'd2, 8'd5);
            write_reg(4'd0, 8'h23);
            repeat (2) @(posedge ref_clk);
            #1 ok = band == 5'd13 && trim == 5'd5 && en && !force_en && !precharge && !cal && s == 3'd3;
            write_reg(4'd0, 8'h24);
            repeat (20) @(posedge ref_clk);
            #1 ok &= s == 3'd4 && en && !precharge && !cal && band == 5'd13;
            ready_after = 0;
            repeat (70) @(posedge ref_clk);
            #1 ok &= lock && !cal_fail;
            read_reg(4'd1, value);
            ok &= value == 8'd13;
            write_reg(4'd0, 8'h04);
            @(posedge ref_clk);
            #1 ok &= precharge && cal && !lock;
            report("manual_mode", ok, "codes from BAND and TRIM, pump on, N write without restart, lock detected, leaving restarts");
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // Count a hung run as one more failure, so that the bench still reports
    initial begin
        #20ms;
        $display("case timeout: FAIL (no progress after case %s)", last_case);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
