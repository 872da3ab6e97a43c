`timescale 1ns/1ps

// Control logic of the Tulvane ADPLL, clocked by the 50 MHz reference.
// Every output to the analog blocks is a flop output. The sequencer, search,
// filter, lock and the monitor's read work on the falling edge, where fast
// and count are sampled, and the registers and monitor window on the rising.
module tulvane_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        go,
    input  logic        cfg_we,
    input  logic [2:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    input  logic        fast,
    input  logic [8:0]  count,

    output logic [15:0] cfg_rdata,
    output logic        run,
    output logic        track_mode,
    output logic [7:0]  band_sel,
    output logic [6:0]  fine,
    output logic [6:0]  track,
    output logic [4:0]  n,
    output logic        window,
    output logic        count_clear,
    output logic        out_en,
    output logic        lock,
    output logic        mon_flag
);

    logic [1:0] reset_sync;
    logic       rst_sync_n;

    logic        out_enable, auto_relock;
    logic [4:0]  ratio;
    logic [8:0]  threshold;
    logic [15:0] status;

    logic        start, sample, load, tracking, stay_tracking, decide;
    logic        cal_fail, go_waiting;
    logic [2:0]  state;
    logic [1:0]  attempt;

    logic [9:0]  word, word_next, word_final;
    logic [3:0]  trial;
    logic        last_trial;

    logic [6:0]  track_next;
    logic [2:0]  gear, gear_after;
    logic [3:0]  run_length, run_after;
    logic        saturated;

    logic [8:0]  count_read;
    logic        read, flag_now, flag_next, clean_seen;
    logic        lock_next, lock_drop;

    // reset, released on a rising edge
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    ctrl_regs regs (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .cfg_we, .cfg_addr, .cfg_wdata, .cfg_rdata,
        .out_enable, .auto_relock, .ratio, .threshold,
        .status, .word, .track, .count(count_read)
    );

    assign status = {2'b00, go_waiting, attempt, gear, state, 1'b0, 1'b0, cal_fail, mon_flag, lock};

    ctrl_sequencer sequencer (
        .clk(ref_clk), .rst_n(rst_sync_n), .go,
        .ratio, .auto_relock, .lock,
        .trouble(flag_now || saturated),
        .last_trial, .word_final,
        .run, .track_mode, .n,
        .start, .sample, .load, .tracking, .stay_tracking, .decide,
        .cal_fail, .state, .attempt, .go_waiting
    );

    sar_search search (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .start, .sample, .fast,
        .word, .word_next, .word_final, .trial, .last_trial
    );

    track_filter filter (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .load, .active(tracking), .decide, .fast,
        .track_next, .gear, .run_length, .gear_after, .run_after, .saturated
    );

    freq_monitor monitor (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .tracking(track_mode), .restart(start),
        .ratio(n), .threshold, .count,
        .window, .count_clear, .count_read, .read, .flag_now, .flag_next, .mon_flag, .clean_seen
    );

    lock_detect lock_flag (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .restart(start), .tracking, .stay_tracking, .decide,
        .gear_after, .run_after, .saturated, .flag_next, .clean_seen, .read,
        .out_enable,
        .lock, .lock_next, .lock_drop, .out_en
    );

    code_map codes (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .word_next, .track_next,
        .band_sel, .fine, .track
    );

endmodule
