`timescale 1ns/1ps

// Start-up sequencer, clocked on the falling reference edge so that run and
// track_mode never change near the rising edges that ring_enable acts on.
// A go toggles a flop, crosses a two-flop synchroniser and is taken as one
// request, which waits while a search runs. Each search holds the ring
// stopped, steps the successive approximation every second period, then
// hands over to tracking, and a lost lock can start the next attempt.
module ctrl_sequencer #(
    parameter int         ATTEMPTS     = 3,
    parameter logic [6:0] LOCK_TIMEOUT = 7'd48
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       go,

    input  logic [4:0] ratio,
    input  logic       auto_relock,
    input  logic       lock,
    input  logic       trouble,
    input  logic       last_trial,
    input  logic [9:0] word_final,

    output logic       run,
    output logic       track_mode,
    output logic [4:0] n,
    output logic       start,
    output logic       sample,
    output logic       load,
    output logic       tracking,
    output logic       stay_tracking,
    output logic       decide,
    output logic       cal_fail,
    output logic [2:0] state,
    output logic [1:0] attempt,
    output logic       go_waiting
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] HOLD   = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] TRACK  = 3'd3;
    localparam logic [2:0] FAIL   = 3'd4;

    logic       go_toggle;
    logic [2:0] go_sync;
    logic       go_edge;
    logic       request;
    logic       searching;

    logic [2:0] state_next;
    logic       hold_long;
    logic       phase;
    logic       started;
    logic [6:0] wait_count;
    logic       attempt_failed;
    logic       retry;
    logic       out_of_range;

    // go request
    always_ff @(posedge go or negedge rst_n) begin
        if (!rst_n)
            go_toggle <= 1'b0;
        else
            go_toggle <= ~go_toggle;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            go_sync <= 3'b000;
        else
            go_sync <= {go_sync[1:0], go_toggle};
    end

    assign go_edge   = go_sync[2] ^ go_sync[1];
    assign searching = (state == HOLD) || (state == SEARCH);
    assign request   = go_edge || go_waiting;

    // attempt bookkeeping
    assign tracking       = (state == TRACK);
    assign decide         = tracking && started;
    assign attempt_failed = tracking && ((lock && trouble) || (!lock && wait_count == LOCK_TIMEOUT));
    assign retry          = attempt_failed && auto_relock && (attempt < 2'(ATTEMPTS - 1));
    assign sample         = (state == SEARCH) && phase;
    assign out_of_range   = (word_final == 10'd0) || (word_final == 10'h3ff);

    always_comb begin
        state_next = state;
        start      = 1'b0;
        load       = 1'b0;
        if (request && !searching) begin
            state_next = HOLD;
            start      = 1'b1;
        end else begin
            case (state)
                HOLD:
                    if (!hold_long)
                        state_next = SEARCH;
                SEARCH:
                    if (sample && last_trial) begin
                        state_next = out_of_range ? FAIL : TRACK;
                        load       = !out_of_range;
                    end
                TRACK:
                    if (retry) begin
                        state_next = HOLD;
                        start      = 1'b1;
                    end else if (attempt_failed && (auto_relock || !lock)) begin
                        state_next = FAIL;
                    end
                default: ;
            endcase
        end
    end

    assign stay_tracking = (state_next == TRACK);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            go_waiting <= 1'b0;
            hold_long  <= 1'b0;
            phase      <= 1'b0;
            started    <= 1'b0;
            wait_count <= 7'd0;
            attempt    <= 2'd0;
            run        <= 1'b0;
            track_mode <= 1'b0;
            n          <= 5'd18;
            cal_fail   <= 1'b0;
        end else begin
            state <= state_next;

            if (go_edge && searching)
                go_waiting <= 1'b1;
            else if (!searching)
                go_waiting <= 1'b0;

            // ring_enable holds en for two rising edges after tracking ends,
            // so a search from tracking waits one more period
            if (start)
                hold_long <= tracking;
            else
                hold_long <= 1'b0;

            if (start) begin
                n        <= ratio;
                cal_fail <= 1'b0;
                attempt  <= retry ? attempt + 2'd1 : 2'd0;
            end

            if (state_next == FAIL && state != FAIL)
                cal_fail <= 1'b1;

            run        <= (state_next == SEARCH);
            track_mode <= (state_next == TRACK);
            phase      <= (state_next == SEARCH) && !sample && (state == SEARCH);
            started    <= (state_next == TRACK) && (state == TRACK);

            if (state_next != TRACK || lock)
                wait_count <= 7'd0;
            else if (wait_count != LOCK_TIMEOUT)
                wait_count <= wait_count + 7'd1;
        end
    end

endmodule
