// tulvane_ctrl with its ports in the order that spice/tulvane.spice gives d_cosim
`timescale 1ns/1ps
module tulvane_ctrl_cosim #(
  // search word of a start in hold; -1 starts from reset as the deck drives it
  parameter int HOLD_START_WORD = -1,
  parameter int HOLD_START_RATIO = 9,
  parameter int HOLD_START_THRESHOLD = 3,
  // DCO at the word with the tracking code at 64 and at 80, for the detector of the start
  parameter real HOLD_START_FREQUENCY = 450e6,
  parameter real HOLD_START_FREQUENCY_80 = 450e6,
  // 1: the same start left tracking in its final gear, not in hold
  parameter bit HOLD_START_TRACKING = 1'b0
) (
  input ref_clk, input rst_n, input go, input cfg_we, input [2:0] cfg_addr, input [15:0] cfg_wdata,
  input fast, input [8:0] count,
  output [15:0] cfg_rdata, output run, output track_mode, output [7:0] band_sel, output [6:0] fine,
  output [6:0] track, output [4:0] n, output window, output count_clear, output out_en,
  output lock, output mon_flag);

  localparam bit HOLD_START = HOLD_START_WORD >= 0;
  localparam logic [2:0] CTRL = 3'd0, RATIO = 3'd1, THRESHOLD = 3'd2, WARM = 3'd7;
  localparam logic [15:0] OUT_EN = 16'h1, WARM_START = 16'h4, HOLD = 16'h8;
  localparam int LOCK_LIMIT = 64;
  localparam int GEAR_LIMIT = 256;
  localparam int FINAL_GEAR = 7;
  localparam real REFERENCE_PERIOD = 20e-9;

  real phase_error = 0.0;

  logic starting = HOLD_START;
  logic first_read = HOLD_START;
  logic start_clk = 1'b0, start_rst_n = 1'b0, start_go = 1'b0, start_we = 1'b0, start_fast = 1'b0;
  logic [2:0] start_addr = 3'd0;
  logic [15:0] start_wdata = 16'd0;

  logic core_clk, core_rst_n, core_go, core_we, core_fast;
  logic [2:0] core_addr;
  logic [15:0] core_wdata;
  logic [8:0] core_count;

  logic [15:0] core_rdata;
  logic core_run, core_track_mode, core_window, core_count_clear, core_out_en, core_lock, core_mon_flag;
  logic [7:0] core_band_sel;
  logic [6:0] core_fine, core_track;
  logic [4:0] core_n;

  assign core_clk = starting ? start_clk : ref_clk;
  assign core_rst_n = starting ? start_rst_n : rst_n;
  assign core_go = starting ? start_go : go;
  assign core_we = starting ? start_we : cfg_we;
  assign core_addr = starting ? start_addr : cfg_addr;
  assign core_wdata = starting ? start_wdata : cfg_wdata;
  assign core_fast = starting ? start_fast : fast;
  assign core_count = first_read ? {1'b0, core_n, 3'b000} : count;

  tulvane_ctrl logic_core(
    .ref_clk(core_clk), .rst_n(core_rst_n), .go(core_go), .cfg_we(core_we), .cfg_addr(core_addr),
    .cfg_wdata(core_wdata), .fast(core_fast), .count(core_count), .cfg_rdata(core_rdata), .run(core_run),
    .track_mode(core_track_mode), .band_sel(core_band_sel), .fine(core_fine), .track(core_track), .n(core_n),
    .window(core_window), .count_clear(core_count_clear), .out_en(core_out_en), .lock(core_lock),
    .mon_flag(core_mon_flag));

  // outputs at their reset levels until the hand-over
  assign cfg_rdata = starting ? 16'd0 : core_rdata;
  assign run = starting ? 1'b0 : core_run;
  assign track_mode = starting ? 1'b0 : core_track_mode;
  assign band_sel = starting ? 8'hff : core_band_sel;
  assign fine = starting ? 7'd0 : core_fine;
  assign track = starting ? 7'd64 : core_track;
  assign n = starting ? 5'd18 : core_n;
  assign window = starting ? 1'b0 : core_window;
  assign count_clear = starting ? 1'b0 : core_count_clear;
  assign out_en = starting ? 1'b0 : core_out_en;
  assign lock = starting ? 1'b0 : core_lock;
  assign mon_flag = starting ? 1'b0 : core_mon_flag;

  // Start in hold, for the monitor's small decks, which have no detector or divider, or tracking in the
  // final gear for the monitor's locked run. Before the deck's
  // first reference edge the logic goes through its own warm start on a 20 ps clock: reset, RATIO,
  // WARM, CTRL with warm and go, THRESHOLD, and CTRL with hold once lock has risen. Its detector input
  // comes from a noiseless phase model of the DCO, linear in the tracking code between the two
  // frequencies given, so the code is held where the loop locks, and every read counts 8N. The logic
  // has no delays, so the clock's rate leaves its state as the reference would. It is handed to ref_clk
  // after the falling edge in the last period of a window, with the ring stopped until then. The ring
  // starts on the next rising edge, which closes that window, so the read that follows still gets 8N.
  function automatic real dco_frequency(input int code);
    return HOLD_START_FREQUENCY + (HOLD_START_FREQUENCY_80 - HOLD_START_FREQUENCY) * (code - 64) / 16.0;
  endfunction

  // the divided edge moves by N DCO periods less a reference period each period, and is early when fast
  task automatic start_cycle;
    #0.005 start_clk = 1'b1;
    if (core_run || core_track_mode)
      phase_error += core_n / dco_frequency(core_track) - REFERENCE_PERIOD;
    else
      phase_error = 0.0;
    #0.003 start_fast = phase_error < 0.0;
    #0.002 start_clk = 1'b0;
    #0.005;
  endtask

  task automatic start_write(input logic [2:0] address, input logic [15:0] data);
    start_we = 1'b1;
    start_addr = address;
    start_wdata = data;
    start_cycle();
    start_we = 1'b0;
  endtask

  initial if (HOLD_START) begin : start_in_hold
    int cycles;
    repeat (2) start_cycle();
    start_rst_n = 1'b1;
    repeat (2) start_cycle();
    start_write(RATIO, 16'(HOLD_START_RATIO));
    start_write(WARM, 16'(HOLD_START_WORD));
    start_go = 1'b1;
    start_write(CTRL, OUT_EN | WARM_START);
    start_go = 1'b0;
    start_write(THRESHOLD, 16'(HOLD_START_THRESHOLD));
    for (cycles = 0; cycles < LOCK_LIMIT && !logic_core.lock; cycles++)
      start_cycle();
    if (!logic_core.lock)
      $display("hold start: no lock after %0d periods", LOCK_LIMIT);
    if (HOLD_START_TRACKING) begin
      for (cycles = 0; cycles < GEAR_LIMIT && !(logic_core.filter.gear == FINAL_GEAR
                                                 && logic_core.monitor.slot == 4'd7); cycles++)
        start_cycle();
    end else begin
      start_write(CTRL, OUT_EN | WARM_START | HOLD);
      for (cycles = 0; cycles < 9 && !(logic_core.freeze && logic_core.monitor.slot == 4'd7); cycles++)
        start_cycle();
    end
    $display("hold start: word %0d, track %0d, gear %0d, lock %0b, hold %0b at %.3f ns", logic_core.word,
             logic_core.track, logic_core.filter.gear, logic_core.lock, logic_core.freeze, $realtime);
    // the deck's supply ramps for 2 ns
    #2 wait (ref_clk === 1'b0);
    starting = 1'b0;
  end

  always @(negedge ref_clk)
    if (!starting && first_read && logic_core.read)
      first_read <= 1'b0;
endmodule
