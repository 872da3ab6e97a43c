// tulvane_ctrl with its ports in the order that spice/tulvane.spice gives d_cosim
`timescale 1ns/1ps
module tulvane_ctrl_cosim(
  input ref_clk, input rst_n, input go, input cfg_we, input [2:0] cfg_addr, input [15:0] cfg_wdata,
  input fast, input [8:0] count,
  output [15:0] cfg_rdata, output run, output track_mode, output [7:0] band_sel, output [6:0] fine,
  output [6:0] track, output [4:0] n, output window, output count_clear, output out_en,
  output lock, output mon_flag);

  tulvane_ctrl logic_core(
    .ref_clk(ref_clk), .rst_n(rst_n), .go(go), .cfg_we(cfg_we), .cfg_addr(cfg_addr), .cfg_wdata(cfg_wdata),
    .fast(fast), .count(count), .cfg_rdata(cfg_rdata), .run(run), .track_mode(track_mode),
    .band_sel(band_sel), .fine(fine), .track(track), .n(n), .window(window), .count_clear(count_clear),
    .out_en(out_en), .lock(lock), .mon_flag(mon_flag));
endmodule
