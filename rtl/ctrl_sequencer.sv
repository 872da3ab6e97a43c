`timescale 1ns/1ps

// Start-up sequencer, clocked on the falling reference edge so that run and
// track_mode never change near the rising edges that ring_enable acts on.
// A go toggles a flop, crosses a two-flop synchroniser and is taken as one
// request, which waits while a search or warm restart runs. The
// synchroniser's first flop is on the rising edge and its last on the
// falling edge, so a go is taken on the second falling edge after the first
// rising edge that sees it. A search holds
// the ring stopped, steps the successive approximation every second period
// and hands over to tracking. A warm start holds the ring stopped the same
// way and then tracks from the stored word. Failed attempts are retried up
// to ATTEMPTS in all, and a warm start that fails before lock falls back to a
// search, which counts as the first attempt. A slip stops the ring and
// restarts it on a reference edge with the codes kept, which zeroes the
// phase, and tracking goes on.
module ctrl_sequencer #(
    parameter int         ATTEMPTS     = 3,
    parameter logic [6:0] LOCK_TIMEOUT = 7'd48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,

    input  logic [4:0] ratio,
    input  logic       auto_relock,
    input  logic       warm,
    input  logic       lock,
    input  logic       trouble,
    input  logic       fast,
    input  logic       slip_fast,
    input  logic       slip_slow,
    input  logic       last_trial,
    input  logic [9:0] word_final,

    output logic       run,
    output logic       track_mode,
    output logic [4:0] n,
    output logic       start,
    output logic       first_trial,
    output logic       sample,
    output logic       load,
    output logic       preset,
    output logic       tracking,
    output logic       restarting,
    output logic       stay_tracking_fast,
    output logic       stay_tracking_slow,
    output logic       decide,
    output logic       hold_clear,
    output logic       cal_fail,
    output logic [2:0] state,
    output logic [1:0] attempt,
    output logic       go_waiting,
    output logic       warm_active
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] HOLD   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] TRACK  = 3'd3;
    localparam logic [2:0] FAIL   = 3'd4;
    localparam logic [2:0] WARM   = 3'd5;
    localparam logic [2:0] RESTART = 3'd6;

    logic       go_toggle;
    logic       go_capture;
    logic [1:0] go_sync;
    logic       go_edge;
    logic       request;
    logic       accept;
    logic       searching;
    logic       busy;

    logic [2:0] state_next;
    logic       hold_long;
    logic       phase;
    logic       started;
    logic [6:0] wait_count;

    logic        search_done, attempts_left;
    logic [18:0] after [4];
    logic [3:0]  strobe [4];
    logic [18:0] after_chosen;
    logic [2:0]  state_fast, state_slow;
    logic [1:0]  slip;

    // Two rising go edges with no rising reference edge between them cancel
    // in the toggle and the go is lost, so rising edges of go must be two
    // reference periods apart.
    always_ff @(posedge go or negedge rst_n) begin
        if (!rst_n)
            go_toggle <= 1'b0;
        else
            go_toggle <= ~go_toggle;
    end

    // Half a period is ample for the first flop to settle at 50 MHz, and it
    // saves a period for a go that comes after a falling edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            go_capture <= 1'b0;
        else
            go_capture <= go_toggle;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            go_sync <= 2'b00;
        else
            go_sync <= {go_sync[0], go_capture};
    end

    assign go_edge   = go_sync[1] ^ go_sync[0];
    assign searching = (state == HOLD) || (state == SEARCH) || (state == WARM);
    assign busy      = searching || (state == RESTART);
    assign request   = go_edge || go_waiting;
    assign accept    = request && !busy;

    // attempt bookkeeping
    assign tracking      = (state == TRACK);
    assign restarting    = (state == RESTART);
    assign decide        = tracking && started;
    assign sample        = (state == SEARCH) && phase;
    assign search_done   = sample && last_trial;
    assign attempts_left = (attempt < 2'(ATTEMPTS - 1));

    assign slip = {slip_fast, slip_slow};

    // fast and trouble settle late before the falling edge, so the registers
    // after it are worked out for each of their four values and they only
    // select
    for (genvar option = 0; option < 4; option++) begin : choice
        sequencer_decision #(.LOCK_TIMEOUT(LOCK_TIMEOUT)) decision (
            .fast(1'(option % 2)), .trouble(1'(option / 2)), .slip(slip[option % 2]),
            .state, .accept, .warm, .hold_long, .sample, .search_done, .word_high(word_final[9:1]),
            .tracking, .lock, .warm_active, .wait_count, .auto_relock, .attempts_left, .attempt, .cal_fail,
            .after(after[option]), .start(strobe[option][3]), .first_trial(strobe[option][2]),
            .load(strobe[option][1]), .preset(strobe[option][0])
        );
    end

    assign after_chosen = trouble ? (fast ? after[3] : after[2]) : (fast ? after[1] : after[0]);
    assign start        = trouble ? (fast ? strobe[3][3] : strobe[2][3]) : (fast ? strobe[1][3] : strobe[0][3]);
    assign state_next   = after_chosen[18:16];

    // The strobes into the search and the filter never depend on trouble. Taking
    // them from the options without it keeps saturated, which the filter gates
    // with load, off a loop through trouble.
    assign {first_trial, load, preset} = fast ? strobe[1][2:0] : strobe[0][2:0];

    // the lock rule takes the next state for each detector outcome
    assign state_fast         = trouble ? after[3][18:16] : after[1][18:16];
    assign state_slow         = trouble ? after[2][18:16] : after[0][18:16];
    assign stay_tracking_fast = (state_fast == TRACK) || (state_fast == RESTART);
    assign stay_tracking_slow = (state_slow == TRACK) || (state_slow == RESTART);

    // hold_clear goes to the rising-edge registers, so it comes from the state
    // flops alone. start would carry the monitor compare, which reads a cleared
    // counter for the half period after each read.
    assign hold_clear = searching;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            go_waiting  <= 1'b0;
            hold_long   <= 1'b0;
            phase       <= 1'b0;
            started     <= 1'b0;
            wait_count  <= 7'd0;
            attempt     <= 2'd0;
            warm_active <= 1'b0;
            run         <= 1'b0;
            track_mode  <= 1'b0;
            n           <= 5'd18;
            cal_fail    <= 1'b0;
        end else begin
            {state, hold_long, attempt, warm_active, cal_fail, run, track_mode, phase, started, wait_count}
                <= after_chosen;

            if (go_edge && busy)
                go_waiting <= 1'b1;
            else if (!busy)
                go_waiting <= 1'b0;

            // A written ratio waits for the next go, so a retry or a warm
            // fallback relocks at the ratio the supply was set for.
            if (accept)
                n <= ratio;
        end
    end

endmodule

// Next state of the sequencer for one detector outcome and one monitor verdict.
module sequencer_decision #(
    parameter logic [6:0] LOCK_TIMEOUT = 7'd48
) (
    input  logic       fast,
    input  logic       trouble,
    input  logic       slip,

    input  logic [2:0] state,
    input  logic       accept,
    input  logic       warm,
    input  logic       hold_long,
    input  logic       sample,
    input  logic       search_done,
    input  logic [8:0] word_high,
    input  logic       tracking,
    input  logic       lock,
    input  logic       warm_active,
    input  logic [6:0] wait_count,
    input  logic       auto_relock,
    input  logic       attempts_left,
    input  logic [1:0] attempt,
    input  logic       cal_fail,

    // state, hold_long, attempt, warm_active, cal_fail, run, track_mode,
    // phase, started and wait_count after the edge
    output logic [18:0] after,
    output logic        start,
    output logic        first_trial,
    output logic        load,
    output logic        preset
);

    localparam logic [2:0] HOLD   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] TRACK  = 3'd3;
    localparam logic [2:0] FAIL   = 3'd4;
    localparam logic [2:0] WARM   = 3'd5;
    localparam logic [2:0] RESTART = 3'd6;

    logic [9:0] word_final;
    logic       out_of_range;
    logic       lost, timed_out, warm_failed, retry;
    logic       new_series;

    logic [2:0] state_next;
    logic       hold_long_next, warm_active_next, cal_fail_next;
    logic [1:0] attempt_next;
    logic [6:0] wait_count_next;

    assign word_final    = {word_high, fast};
    assign out_of_range  = (word_final == 10'd0) || (word_final == 10'h3ff);
    assign lost          = tracking && lock && trouble;
    assign timed_out     = tracking && !lock && (wait_count == LOCK_TIMEOUT);
    assign warm_failed   = tracking && warm_active && !lock && (trouble || wait_count == LOCK_TIMEOUT);

    // A lost lock starts a new series of attempts, since the one before it
    // succeeded. A timeout or an untrackable result uses up one attempt.
    assign retry      = auto_relock && (lost || ((timed_out || (search_done && out_of_range)) && attempts_left));
    assign new_series = accept || warm_failed || lost;

    always_comb begin
        state_next  = state;
        start       = 1'b0;
        first_trial = 1'b0;
        load        = 1'b0;
        preset      = 1'b0;
        if (accept) begin
            state_next = warm ? WARM : HOLD;
            start      = 1'b1;
        end else begin
            case (state)
                HOLD:
                    if (!hold_long) begin
                        state_next  = SEARCH;
                        first_trial = 1'b1;
                    end
                WARM:
                    if (!hold_long) begin
                        state_next = TRACK;
                        load       = 1'b1;
                        preset     = 1'b1;
                    end
                SEARCH:
                    if (search_done) begin
                        if (!out_of_range) begin
                            state_next = TRACK;
                            load       = 1'b1;
                        end else if (retry) begin
                            state_next = HOLD;
                            start      = 1'b1;
                        end else begin
                            state_next = FAIL;
                        end
                    end
                TRACK:
                    if (warm_failed || retry) begin
                        state_next = HOLD;
                        start      = 1'b1;
                    end else if (timed_out) begin
                        state_next = FAIL;
                    end else if (slip && !trouble) begin
                        state_next = RESTART;
                    end
                RESTART:
                    if (!hold_long)
                        state_next = TRACK;
                default: ;
            endcase
        end
    end

    always_comb begin
        // ring_enable holds en for two rising edges after tracking ends,
        // so a restart from tracking waits one more period
        hold_long_next = tracking && (start || (state_next == RESTART));

        attempt_next     = attempt;
        warm_active_next = warm_active;
        cal_fail_next    = cal_fail;
        if (start) begin
            cal_fail_next    = 1'b0;
            attempt_next     = new_series ? 2'd0 : attempt + 2'd1;
            warm_active_next = accept && warm;
        end else if (lock) begin
            warm_active_next = 1'b0;
        end

        if (state_next == FAIL && state != FAIL)
            cal_fail_next = 1'b1;

        if (state_next != TRACK || lock)
            wait_count_next = 7'd0;
        else if (wait_count != LOCK_TIMEOUT)
            wait_count_next = wait_count + 7'd1;
        else
            wait_count_next = wait_count;
    end

    assign after = {state_next, hold_long_next, attempt_next, warm_active_next, cal_fail_next,
                    state_next == SEARCH,
                    state_next == TRACK,
                    (state_next == SEARCH) && !sample && (state == SEARCH),
                    (state_next == TRACK) && (state == TRACK),
                    wait_count_next};

endmodule
