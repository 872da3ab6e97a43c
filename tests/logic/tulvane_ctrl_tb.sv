`timescale 1ns/1ps

// Closed-loop testbench of tulvane_ctrl around behavioural ring_enable, DCO,
// divider, bbpd and monitor counter.
module tulvane_ctrl_tb;

    localparam real TREF = 20.0;
    localparam real PHASE_MEAN_LIMIT = 60.0;
    localparam real PHASE_PEAK_LIMIT = 100.0;

    bit trace = 1'b0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        go = 1'b0;
    logic        cfg_we = 1'b0;
    logic [2:0]  cfg_addr = 3'd0;
    logic [15:0] cfg_wdata = 16'd0;
    logic        fast = 1'b0;
    logic [8:0]  count = 9'd0;

    logic [15:0] cfg_rdata;
    logic        run, track_mode, window, count_clear, out_en, lock, mon_flag;
    logic [7:0]  band_sel;
    logic [6:0]  fine, track;
    logic [4:0]  n;

    tulvane_ctrl dut (.*);

    always #(TREF / 2) ref_clk = ~ref_clk;

    // loop parameters
    real f0        = 1.34;     // GHz at code 0
    real scale     = 1.0;      // DCO offset, set per case
    real restart   = 0.04;     // ns, reference path minus divider path
    real t_buffer  = 0.15;
    real t_replica = 0.15;
    bit  dco_stop  = 1'b0;

    real t_go = 0.0, t_lock = 0.0;

    integer passed = 0;
    integer failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
            $display("PASS %s", what);
        end else begin
            failed++;
            $display("FAIL %s (t = %0.1f ns)", what, $realtime);
        end
    endtask

    // behavioural ring_enable
    logic en = 1'b0, arm = 1'b0, clear = 1'b1, ref_cmp = 1'b0;
    integer busy = 0;
    integer stop_count = 0;

    always @(posedge ref_clk) begin
        if (track_mode) begin
            en <= 1'b1;
            clear <= 1'b0;
            stop_count <= 2;
        end else if (stop_count > 0) begin
            stop_count <= stop_count - 1;
            if (stop_count == 1) begin
                en <= 1'b0;
                arm <= 1'b0;
                clear <= 1'b1;
            end
        end else if (busy == 0 && run) begin
            en <= 1'b1;
            clear <= 1'b0;
            busy <= 1;
        end else if (busy == 0) begin
            clear <= 1'b1;
        end
    end

    always @(negedge ref_clk) begin
        if (track_mode && en)
            arm <= 1'b1;
        else if (stop_count == 0 && !track_mode) begin
            if (busy == 1) begin
                arm <= 1'b1;
                busy <= 2;
            end else if (busy == 2) begin
                en <= 1'b0;
                arm <= 1'b0;
                clear <= 1'b1;
                busy <= 0;
            end
        end
    end

    always @(ref_clk) ref_cmp <= #(t_replica + restart) ref_clk;

    // behavioural DCO: period from the code, first edge one period after en
    logic dco_clk = 1'b1;
    real  period_ns;
    real  jitter_ps = 0.0;     // rms over one reference period
    integer seed = 7;

    // Gaussian period jitter, scaled so that the divided edge gathers
    // jitter_ps rms over one reference period
    function automatic real period_jitter();
        if (jitter_ps == 0.0)
            return 0.0;
        return jitter_ps * 1.0e-3 / $sqrt(real'(n)) * real'($dist_normal(seed, 0, 1000)) / 1000.0;
    endfunction

    // Band and fine come from the search word, which code_map registers on the
    // same edge as band_sel and fine, so the bench holds for any band_sel
    // decode. They differ only while a reset holds the codes, when no decision
    // is taken; the invariant check reads band_sel and fine themselves.
    function automatic real dco_freq();
        real f;
        f = f0 * scale * (0.84 ** dut.word[9:7]) * (0.998 ** dut.word[6:0]) * (0.9995 ** (real'(track) - 64.0));
        return f;
    endfunction

    always @(posedge en) begin : ring
        real t_next;
        t_next = $realtime + t_buffer;
        while (en) begin
            period_ns = 1.0 / dco_freq() + period_jitter();
            t_next = t_next + period_ns;
            #(t_next - period_ns / 2.0 - $realtime);
            if (!en) disable ring;
            if (!dco_stop) dco_clk = 1'b0;
            #(t_next - $realtime);
            if (!dco_stop) dco_clk = 1'b1;
        end
    end

    always @(negedge en) dco_clk <= #0.2 1'b1;

    // divider
    integer div_count = 0;
    logic   div_clk = 1'b0;

    always @(posedge dco_clk or posedge clear) begin
        if (clear) begin
            div_count <= 0;
            div_clk <= 1'b0;
        end else begin
            if (div_count == n - 1) begin
                div_count <= 0;
                div_clk <= 1'b1;
            end else begin
                div_count <= div_count + 1;
                if (div_count == n / 2) div_clk <= 1'b0;
            end
        end
    end

    // bbpd
    bit  ref_seen = 0, div_seen = 0;
    real t_div_edge = 0.0, t_ref_edge = 0.0, phase_ps = 0.0;

    always @(posedge ref_cmp) begin
        if (arm && !clear) begin
            t_ref_edge = $realtime;
            if (div_seen) begin
                phase_ps = (t_div_edge - t_ref_edge) * 1000.0;
                fast <= #1.0 1'b1;
                div_seen = 0;
            end else begin
                fast <= #1.0 1'b0;
                ref_seen = 1;
            end
        end
    end

    always @(posedge div_clk) begin
        t_div_edge = $realtime;
        if (!clear) begin
            if (ref_seen) begin
                phase_ps = (t_div_edge - t_ref_edge) * 1000.0;
                ref_seen = 0;
            end else begin
                div_seen = 1;
            end
        end
    end

    always @(posedge clear) begin
        ref_seen = 0;
        div_seen = 0;
    end

    // monitor counter
    logic window_dco = 1'b0;
    always @(posedge dco_clk) window_dco <= window;
    always @(posedge dco_clk or posedge count_clear) begin
        if (count_clear)
            count <= 9'd0;
        else if (window_dco && count != 9'h1ff)
            count <= count + 9'd1;
    end

    // invariants
    logic [9:0] word_seen, kept;
    logic [9:0] band_word;
    logic       in_search;
    integer     lock_with_flag = 0, kept_cleared = 0, band_changed = 0;
    integer     searches = 0;
    logic [7:0] band_frozen;
    logic [6:0] fine_frozen;

    always @(posedge lock) begin
        #0.1;
        if (mon_flag) lock_with_flag++;
    end

    always @(negedge ref_clk) if (dut.first_trial) searches++;

    logic track_seen = 1'b0;
    logic search_unfinished = 1'b0;

    // A search that goes back to hold or warm without its last sample has
    // dropped its kept bits along with the word, which the bit test below
    // cannot see because hold clears kept.
    always @(negedge ref_clk) begin
        #1;
        if (search_unfinished && (dut.state == 3'd1 || dut.state == 3'd5)) kept_cleared++;
        search_unfinished = dut.state == 3'd2 && !dut.sequencer.search_done;
        if (dut.state == 3'd1) begin
            kept = 10'd0;
        end else if (dut.state == 3'd2) begin
            if (((dut.word & kept) != kept)) kept_cleared++;
            for (int i = 9; i >= 0; i--)
                if (i > dut.trial && dut.word[i]) kept[i] = 1'b1;
        end
        // kept on through a reset, while ring_enable still runs the ring
        if (track_seen && (track_mode || stop_count > 0)) begin
            if (band_sel !== band_frozen || fine !== fine_frozen) band_changed++;
        end else begin
            band_frozen = band_sel;
            fine_frozen = fine;
            track_seen = track_mode;
        end
    end

    // Residual injection at the start of tracking. The search ends with the
    // restart error already in the frequency, so the case sets restart to
    // the matching sign and then forces the frequency at mid-scale to
    // target * (1 + residual).
    bit  inject = 0;
    real residual = 0.0;
    real target_ghz;

    always @(posedge track_mode) begin
        if (inject) begin
            real f_at_mid;
            target_ghz = n / TREF;
            scale = 1.0;
            #0.01;
            f_at_mid = f0 * (0.84 ** dut.word[9:7]) * (0.998 ** dut.word[6:0]);
            scale = target_ghz * (1.0 + residual) / f_at_mid;
        end
    end

    // per-period trace of tracking with +trace
    always @(negedge ref_clk)
        if (trace && dut.tracking)
            $display("trace %0.1f phase %0.1f fast %b track %0d gear %0d run %0d integral %0.4f lock %b",
                     (t_go > 0.0) ? ($realtime - t_go) / TREF : 0.0, phase_ps, fast, track, dut.gear,
                     dut.run_length, real'(dut.filter.integral) / real'(1 << dut.filter.FRAC), lock);

    // stimulus helpers
    task automatic write_reg(input [2:0] addr, input [15:0] data);
        @(negedge ref_clk);
        cfg_addr = addr;
        cfg_wdata = data;
        cfg_we = 1'b1;
        @(negedge ref_clk);
        cfg_we = 1'b0;
    endtask

    task automatic pulse_go(input real width);
        go = 1'b1;
        #(width);
        go = 1'b0;
    endtask

    // waits for lock and checks time and phase
    task automatic expect_lock(input string name);
        real limit;
        limit = t_go + 40.0 * TREF;
        fork
            begin
                wait (lock === 1'b1);
            end
            begin
                #(limit - $realtime + 1.0);
            end
        join_any
        disable fork;
        t_lock = $realtime;
        check(lock === 1'b1 && t_lock <= limit,
              $sformatf("%s: lock after %0.1f periods (limit 40)", name, (t_lock - t_go) / TREF));
        check(lock === 1'b1 && phase_ps < 100.0 && phase_ps > -100.0,
              $sformatf("%s: phase error at lock %0.1f ps", name, phase_ps));
    endtask

    // Lock must hold, and from the lock flag on the phase must stay inside
    // the specification's static phase error limit as a 10-period mean, with
    // a wider bound on single decisions.
    task automatic expect_hold(input string name, input integer periods);
        integer drops, taken;
        real    recent[10];
        real    sum, mean, worst_mean, peak;
        drops = 0;
        taken = 0;
        sum = 0.0;
        worst_mean = 0.0;
        peak = 0.0;
        repeat (periods) begin
            @(negedge ref_clk);
            if (!lock) drops++;
            if (phase_ps > peak) peak = phase_ps;
            if (-phase_ps > peak) peak = -phase_ps;
            if (taken >= 10) sum -= recent[taken % 10];
            recent[taken % 10] = phase_ps;
            sum += phase_ps;
            taken++;
            if (taken >= 10) begin
                mean = sum / 10.0;
                if (mean > worst_mean) worst_mean = mean;
                if (-mean > worst_mean) worst_mean = -mean;
            end
        end
        check(drops == 0 && !mon_flag,
              $sformatf("%s: lock held %0d periods, count %0d", name, periods, dut.count_read));
        check(worst_mean <= PHASE_MEAN_LIMIT && peak <= PHASE_PEAK_LIMIT,
              $sformatf("%s: phase after lock, worst 10-period mean %0.1f ps, peak %0.1f ps",
                        name, worst_mean, peak));
    endtask

    task automatic start_search(input [4:0] ratio);
        scale = 1.0;
        write_reg(3'd1, {11'd0, ratio});
        @(posedge ref_clk);
        #3;
        t_go = $realtime;
        pulse_go(2.0);
    endtask

    task automatic cold_start(input [4:0] ratio);
        @(negedge ref_clk);
        rst_n = 1'b0;
        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        repeat (3) @(negedge ref_clk);
        write_reg(3'd0, 16'h0001);
        start_search(ratio);
    endtask

    task automatic relock(input [4:0] ratio, input string name);
        start_search(ratio);
        fork
            begin
                real t0;
                t0 = $realtime;
                wait (lock === 1'b0);
                check(($realtime - t0) <= 4.0 * TREF && out_en === 1'b0,
                      $sformatf("%s: lock falls %0.1f periods after go, gate closed", name, ($realtime - t0) / TREF));
            end
        join
        expect_lock(name);
        expect_hold(name, 200);
    endtask

    task automatic residual_case(input [4:0] ratio, input real error, input real restart_ns, input string name);
        restart = restart_ns;
        inject = 1;
        residual = error;
        start_search(ratio);
        wait (lock === 1'b0);
        expect_lock(name);
        expect_hold(name, 200);
        inject = 0;
    endtask

    // acquisition set, run once for each jitter value
    task automatic acquisition(input real jitter);
        string j;
        jitter_ps = jitter;
        j = $sformatf(" (jitter %0.0f ps)", jitter);

        restart = 0.04;
        cold_start(5'd18);
        expect_lock({"cold start N=18", j});
        check(out_en === 1'b1, {"cold start N=18: out_en follows lock", j});
        expect_hold({"cold start N=18", j}, 200);

        restart = -0.06;
        relock(5'd9, {"relock 18 to 9", j});
        restart = 0.02;
        relock(5'd18, {"relock 9 to 18", j});

        restart = -0.03;
        cold_start(5'd9);
        expect_lock({"cold start N=9", j});
        expect_hold({"cold start N=9", j}, 200);

        residual_case(5'd18, 0.002 + 0.004, -0.08, {"residual +1 fine step +80 ps N=18", j});
        residual_case(5'd9, 0.002 + 0.004, -0.08, {"residual +1 fine step +80 ps N=9", j});
        residual_case(5'd18, -0.004, 0.08, {"residual -2 fine steps N=18", j});
        residual_case(5'd9, -0.004, 0.08, {"residual -2 fine steps N=9", j});
        restart = 0.04;
        scale = 1.0;
    endtask

    initial begin
        $display("tulvane_ctrl closed-loop bench");
        trace = $test$plusargs("trace");
        #55 rst_n = 1'b1;
        #100;
        write_reg(3'd0, 16'h0001);

        acquisition(0.0);
        acquisition(2.0);
        jitter_ps = 0.0;

        // a go at each search bit queues exactly one more search
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            real t_second;
            searches = 0;
            start_search(5'd16);
            wait (dut.state == 3'd2 && dut.trial == bit_index);
            @(posedge ref_clk);
            #(0.3 + 1.7 * bit_index);
            pulse_go(1.0);
            wait (dut.state == 3'd3);
            wait (dut.start === 1'b1);
            t_second = $realtime;
            // the queued search gets the 3 periods of go entry in the budget
            t_go = t_second - 3.0 * TREF;
            expect_lock($sformatf("go at search bit %0d", bit_index));
            repeat (20) @(negedge ref_clk);
            check(searches == 2 && lock === 1'b1,
                  $sformatf("go at search bit %0d: %0d searches (expect 2), lock %b", bit_index, searches, lock));
        end

        // a go held for 100 periods starts one search
        check(lock === 1'b1, "held go starts from lock");
        searches = 0;
        @(posedge ref_clk);
        t_go = $realtime;
        go = 1'b1;
        repeat (100) @(posedge ref_clk);
        go = 1'b0;
        repeat (10) @(posedge ref_clk);
        check(searches == 1 && lock === 1'b1, $sformatf("held go: %0d searches, lock %b", searches, lock));

        // warm start from tracking with the word of the last lock
        begin : warm_case
            logic [9:0] stored;
            integer     earlier;
            stored = dut.word;
            write_reg(3'd7, {6'd0, stored});
            write_reg(3'd7, 16'h0400);
            write_reg(3'd0, 16'h0005);
            earlier = searches;
            start_search(5'd16);
            wait (lock === 1'b0);
            expect_lock("warm start N=16");
            check(searches == earlier, $sformatf("warm start: %0d searches", searches - earlier));
            check(dut.word === stored && dut.regs.warm_word === stored && dut.regs.err === 1'b1,
                  $sformatf("warm start: tracks the stored word %h (word %h, err %b)", stored, dut.word, dut.regs.err));
            check(t_lock - t_go <= 18.0 * TREF, $sformatf("warm start: lock after %0.1f periods (at most 18)",
                                                         (t_lock - t_go) / TREF));
            expect_hold("warm start N=16", 100);
            write_reg(3'd3, 16'h0008);
        end

        // holdover, then a 5 % step that the frozen loop cannot follow
        begin : hold_case
            logic [6:0] held;
            integer     moved;
            write_reg(3'd0, 16'h0009);
            @(negedge ref_clk);
            held = track;
            moved = 0;
            repeat (40) begin
                @(negedge ref_clk);
                if (track !== held) moved++;
            end
            check(moved == 0 && lock === 1'b1, $sformatf("hold: tracking code frozen (%0d moves), lock %b", moved, lock));
            scale = 1.05;
            fork
                wait (mon_flag === 1'b1);
                #(25 * TREF);
            join_any
            disable fork;
            #1;
            check(mon_flag === 1'b1 && lock === 1'b0 && out_en === 1'b0, "hold: a 5 % step flags and drops lock");
            repeat (70) @(negedge ref_clk);
            check(dut.cal_fail === 1'b1 && dut.regs.hold === 1'b1, "hold: without auto_relock the loss ends in cal_fail");
            scale = 1.0;
            write_reg(3'd0, 16'h0001);
            start_search(5'd15);
            expect_lock("after holdover");
            check(dut.regs.hold === 1'b0, "hold cleared by the search");
        end

        // stopped DCO
        check(lock === 1'b1, "stopped DCO starts from lock");
        begin
            real t_stop;
            integer periods;
            t_stop = $realtime;
            dco_stop = 1'b1;
            fork
                wait (mon_flag === 1'b1);
                #(30 * TREF);
            join_any
            disable fork;
            periods = int'(($realtime - t_stop) / TREF);
            check(mon_flag === 1'b1 && lock === 1'b0 && out_en === 1'b0 && periods <= 20,
                  $sformatf("stopped DCO flagged after %0d periods, count %0d, lock %b", periods, dut.count_read, lock));
            dco_stop = 1'b0;
        end

        // target outside the range
        f0 = 0.6;
        start_search(5'd18);
        repeat (60) @(negedge ref_clk);
        check(dut.cal_fail === 1'b1 && lock === 1'b0 && out_en === 1'b0,
              $sformatf("target out of range: cal_fail %b, word %h, lock %b", dut.cal_fail, dut.word, lock));
        f0 = 1.34;

        // recovery from cal_fail, auto-relock on a stopped DCO
        write_reg(3'd0, 16'h0003);
        start_search(5'd10);
        expect_lock("after cal_fail N=10");
        searches = 0;
        dco_stop = 1'b1;
        repeat (120) @(negedge ref_clk);
        check(dut.cal_fail === 1'b1 && lock === 1'b0 && searches == 3 && dut.attempt == 2'd2,
              $sformatf("auto-relock on a stopped DCO: %0d searches (expect 3), attempt %0d, cal_fail %b",
                        searches, dut.attempt, dut.cal_fail));
        dco_stop = 1'b0;

        // refused ratio
        write_reg(3'd1, 16'd19);
        write_reg(3'd3, 16'd0);
        @(negedge ref_clk);
        check(cfg_rdata[3] === 1'b1, "ratio 19 refused, err set");
        cfg_addr = 3'd1;
        @(negedge ref_clk);
        @(negedge ref_clk);
        check(cfg_rdata[4:0] === 5'd10, $sformatf("ratio kept at %0d", cfg_rdata[4:0]));

        // a 1 ns reset 0.3 ns before a rising edge, from lock
        write_reg(3'd0, 16'h0001);
        start_search(5'd12);
        expect_lock("before a reset pulse");
        repeat (10) @(negedge ref_clk);
        begin : reset_pulse
            logic [6:0] held_track;
            integer     moved;
            @(posedge ref_clk);
            #(TREF - 0.3);
            held_track = track;
            rst_n = 1'b0;
            #1 rst_n = 1'b1;
            moved = 0;
            while (en === 1'b1) begin
                @(negedge ref_clk);
                #1 if (en === 1'b1 && track !== held_track) moved++;
            end
            repeat (2) @(negedge ref_clk);
            #1 check(moved == 0 && band_sel === 8'hff && fine === 7'd0 && track === 7'd64,
                     $sformatf("reset pulse: track held while the ring ran (%0d moves), then codes %b %0d %0d",
                               moved, band_sel, fine, track));
        end

        check(lock_with_flag == 0, "invariant: lock never rose with mon_flag high");
        check(kept_cleared == 0, "invariant: no kept search bit cleared");
        check(band_changed == 0, "invariant: band and fine held while tracking and until the ring stops");

        $display("invariant_violations = %0d", lock_with_flag + kept_cleared + band_changed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #2000000;
        $display("FAIL bench timeout");
        failed++;
        $display("invariant_violations = %0d", lock_with_flag + kept_cleared + band_changed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
