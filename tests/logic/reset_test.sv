`timescale 1ns/1ps

// Reset test: every output of tulvane_ctrl must be known after reset.
module reset_test;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        go = 1'b0;
    logic        cfg_we = 1'b0;
    logic [2:0]  cfg_addr = 3'd3;
    logic [15:0] cfg_wdata = 16'd0;
    logic        fast = 1'bx;
    logic [8:0]  count = 9'bx;

    logic [15:0] cfg_rdata;
    logic        run, track_mode, window, count_clear, out_en, lock, mon_flag;
    logic [7:0]  band_sel;
    logic [6:0]  fine, track;
    logic [4:0]  n;

    integer failed = 0;
    logic [11:0] unknown_outputs = '0;
    logic [21:0] held_codes;

    tulvane_ctrl dut (.*);

    always #10 ref_clk = ~ref_clk;

    task automatic check_known(input string when);
        logic [73:0] outputs;
        outputs = {cfg_rdata, run, track_mode, band_sel, fine, track, n,
                   window, count_clear, out_en, lock, mon_flag};
        if ($isunknown(outputs)) begin
            failed++;
            unknown_outputs |= {$isunknown(cfg_rdata), $isunknown(run), $isunknown(track_mode),
                                $isunknown(band_sel), $isunknown(fine), $isunknown(track),
                                $isunknown(n), $isunknown(window), $isunknown(count_clear),
                                $isunknown(out_en), $isunknown(lock), $isunknown(mon_flag)};
            $display("FAIL unknown output %s: cfg_rdata=%b run=%b track_mode=%b band_sel=%b fine=%b track=%b n=%b window=%b count_clear=%b out_en=%b lock=%b mon_flag=%b",
                     when, cfg_rdata, run, track_mode, band_sel, fine, track, n,
                     window, count_clear, out_en, lock, mon_flag);
        end
    endtask

    task automatic write(input [2:0] addr, input [15:0] data);
        @(negedge ref_clk);
        cfg_addr = addr;
        cfg_wdata = data;
        cfg_we = 1'b1;
        @(negedge ref_clk);
        cfg_we = 1'b0;
        cfg_addr = 3'd3;
    endtask

    initial begin
        // Asserted reset with the clock running, then inputs still unknown. The
        // codes have no reset of their own and are known from the falling edge
        // after the third rising edge, so the check comes after that edge.
        #65 check_known("during reset");
        #10 rst_n = 1'b1;
        repeat (5) begin
            @(posedge ref_clk) #1 check_known("after reset, rising edge");
            @(negedge ref_clk) #1 check_known("after reset, falling edge");
        end
        fast = 1'b0;
        count = 9'd0;
        repeat (20) @(negedge ref_clk) #1 check_known("idle");

        // reset again in a warm start's tracking with hold set
        write(3'd7, 16'h0155);
        write(3'd0, 16'h0005);
        #3 go = 1'b1;
        #2 go = 1'b0;
        repeat (20) begin
            @(negedge ref_clk) #1 check_known("warm start");
            fast = ~fast;
            count = 9'd144;
        end
        write(3'd0, 16'h000d);
        repeat (5) @(negedge ref_clk) #1 check_known("hold");
        if (dut.state !== 3'd3 || dut.freeze !== 1'b1) begin
            failed++;
            $display("FAIL warm start did not reach tracking with hold (state %0d, freeze %b)", dut.state, dut.freeze);
        end
        held_codes = {band_sel, fine, track};
        #7 rst_n = 1'b0;
        fast = 1'bx;
        count = 9'bx;
        #1 check_known("reset in a warm start with hold");
        @(negedge ref_clk) #1 check_known("reset in a warm start with hold");
        // ring_enable runs the ring up to the second rising edge after the reset
        if ({band_sel, fine, track} !== held_codes) begin
            failed++;
            $display("FAIL codes changed while the ring still runs: %h to %h", held_codes,
                     {band_sel, fine, track});
        end
        @(negedge ref_clk) #1 check_known("reset in a warm start with hold");
        rst_n = 1'b1;
        cfg_addr = 3'd0;
        repeat (5) begin
            @(posedge ref_clk) #1 check_known("after the second reset, rising edge");
            @(negedge ref_clk) #1 check_known("after the second reset, falling edge");
        end
        if (cfg_rdata !== 16'd0 || lock !== 1'b0 || track_mode !== 1'b0) begin
            failed++;
            $display("FAIL registers and state not cleared by reset: CTRL %h lock %b track_mode %b",
                     cfg_rdata, lock, track_mode);
        end
        if (band_sel !== 8'hff || fine !== 7'd0 || track !== 7'd64) begin
            failed++;
            $display("FAIL codes not at their reset values: band_sel %b fine %0d track %0d", band_sel, fine, track);
        end
        $display("reset_unknowns = %0d", $countones(unknown_outputs));
        if (failed == 0)
            $display("reset test: 1 passed, 0 failed");
        else
            $display("reset test: 0 passed, 1 failed (%0d failed samples)", failed);
        $finish;
    end

endmodule
