// The cosim wrapper on a 50 MHz reference whose first rising edge comes at 6 ns, with a counter
// that reads 8N; prints the state at the hand-over and at the first reads after it.
`timescale 1ns/1ps
module monitor_hold_start_tb #(
  parameter int WORD = -1,
  parameter real FREQUENCY = 450.86e6,
  parameter real FREQUENCY_80 = 445.25e6,
  parameter bit TRACKING = 1'b0
);
  logic ref_clk = 1'b0, rst_n = 1'b1, go = 1'b0, we = 1'b0, fast = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [15:0] wdata = 16'd0;
  logic [8:0] count = 9'd0;
  wire [15:0] rdata;
  wire run, track_mode, window, count_clear, out_en, lock, flag;
  wire [7:0] band_sel;
  wire [6:0] fine, track;
  wire [4:0] n;

  tulvane_ctrl_cosim #(.HOLD_START_WORD(WORD), .HOLD_START_FREQUENCY(FREQUENCY),
                       .HOLD_START_FREQUENCY_80(FREQUENCY_80), .HOLD_START_TRACKING(TRACKING)) dut(ref_clk, rst_n, go, we, addr, wdata, fast, count, rdata, run, track_mode, band_sel,
                         fine, track, n, window, count_clear, out_en, lock, flag);

  initial begin
    #6;
    forever begin
      ref_clk = 1'b1;
      #10 ref_clk = 1'b0;
      #10;
    end
  end

  // the analog counter: whatever it held before the first window, 8N after
  initial begin
    count = 9'd13;
    wait (dut.starting == 1'b0);
    @(posedge window);
    count = {1'b0, n, 3'b000};
  end

  initial begin
    @(negedge dut.starting);
    #0.001 $display("handover track_mode %0b lock %0b window %0b band_sel %b fine %0d track %0d", track_mode, lock,
             window, band_sel, fine, track);
    repeat (3) begin
      @(negedge ref_clk);
      #1 $display("read %0b flag %0b lock %0b first_read %0b", dut.logic_core.read, flag, lock, dut.first_read);
    end
    repeat (20) @(negedge ref_clk);
    #1 $display("after 20 periods flag %0b lock %0b track %0d", flag, lock, track);
    $finish;
  end

  initial #600 begin
    $display("no handover");
    $finish;
  end
endmodule
