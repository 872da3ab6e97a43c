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

    localparam logic [2:0] IDLE = 3'd0;

    logic [1:0] reset_sync;
    logic       rst_sync_n;
    logic [2:0] ring_busy;
    logic       codes_hold;

    logic        out_enable, auto_relock, warm, hold, hold_clear, freeze;
    logic [4:0]  ratio;
    logic [8:0]  threshold;
    logic [9:0]  warm_word;
    logic [15:0] status;

    logic        start, first_trial, sample, load, preset, tracking, restarting, decide;
    logic        stay_tracking_fast, stay_tracking_slow;
    logic        cal_fail, go_waiting, warm_active;
    logic [2:0]  state;
    logic [1:0]  attempt;

    logic [9:0]  word, word_next, word_final;
    logic [3:0]  trial;
    logic        last_trial;

    logic [6:0]  track_next;
    logic [2:0]  gear, gear_after_fast, gear_after_slow;
    logic [4:0]  run_length, run_after_fast, run_after_slow;
    logic        slip_fast, slip_slow, lock_release_fast, lock_release_slow, saturated;

    logic [8:0]  count_read;
    logic        read, flag_now, flag_next, clean_seen;
    logic        lock_next, lock_drop, phase_slip, regain;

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
        .out_enable, .auto_relock, .warm, .hold, .ratio, .threshold, .warm_word,
        .hold_clear, .phase_slip, .status, .word, .track, .count(count_read)
    );

    // bit 3 is err, bit 15 phase_lost, and bit 4 is kept for the self-test
    assign status = {1'b0, warm_active, go_waiting, attempt, gear, state, 1'b0, 1'b0, cal_fail, mon_flag, lock};

    ctrl_sequencer sequencer (
        .clk(ref_clk), .rst_n(rst_sync_n), .go,
        .ratio, .auto_relock, .warm, .lock,
        .trouble(flag_now || saturated), .fast, .slip_fast, .slip_slow,
        .last_trial, .word_final,
        .run, .track_mode, .n,
        .start, .first_trial, .sample, .load, .preset, .tracking, .restarting,
        .stay_tracking_fast, .stay_tracking_slow, .decide,
        .hold_clear, .cal_fail, .state, .attempt, .go_waiting, .warm_active
    );

    sar_search search (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .start(first_trial), .sample, .fast, .preset, .warm_word,
        .word, .word_next, .word_final, .trial, .last_trial
    );

    // hold acts only while tracking, and the filter stands still while the
    // ring restarts after a slip
    assign freeze = (hold && tracking) || restarting;

    track_filter filter (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .load, .active(tracking || restarting), .decide, .fast, .freeze, .locked(lock), .regain, .code_now(track),
        .track_next, .gear, .run_length, .gear_after_fast, .gear_after_slow, .run_after_fast, .run_after_slow,
        .slip_fast, .slip_slow, .lock_release_fast, .lock_release_slow, .saturated
    );

    freq_monitor monitor (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .tracking(track_mode), .restart(start),
        .ratio(n), .threshold, .count,
        .window, .count_clear, .count_read, .read, .flag_now, .flag_next, .mon_flag, .clean_seen
    );

    lock_detect lock_flag (
        .clk(ref_clk), .rst_n(rst_sync_n),
        .restart(start), .tracking, .fast, .stay_tracking_fast, .stay_tracking_slow, .decide,
        .gear_after_fast, .gear_after_slow, .run_after_fast, .run_after_slow, .slip_fast, .slip_slow,
        .lock_release_fast, .lock_release_slow, .saturated, .flag_next, .clean_seen, .read, .hold(freeze),
        .out_enable,
        .lock, .lock_next, .lock_drop, .phase_slip, .regain, .out_en
    );

    // Ring activity at the last three rising edges, with no reset of its own.
    // rst_n is sampled too, so that a power-up reset clears the record in
    // three edges whatever run and track_mode start at. A first flop caught by
    // rst_n's edge is safe either way, since the third edge covers a late 0.
    always_ff @(posedge ref_clk)
        ring_busy <= {ring_busy[1:0], rst_n && (run || track_mode)};

    // A reset drops run and track_mode at once, but ring_enable runs the ring
    // on until the second rising edge after it sees them fall, one edge later
    // if the fall reaches it just after an edge. So the codes stay as they are
    // until three rising edges have found the ring idle. Only a reset enters
    // IDLE, so the hold never acts outside one.
    assign codes_hold = (state == IDLE) && (ring_busy != 3'b000);

    code_map codes (
        .clk(ref_clk), .hold(codes_hold),
        .word_next, .track_next,
        .band_sel, .fine, .track
    );

endmodule
