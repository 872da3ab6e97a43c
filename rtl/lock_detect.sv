`timescale 1ns/1ps

// Lock flag and output gate. Lock rises once per search, when the gears have
// stepped down to LOCK_GEAR, the last reversal is at most LOCK_RUN decisions
// old (the phase is captured), a monitor window has read clean and the
// registered code is off both ends. It falls on the same edge as the monitor
// flag or the end of tracking, or on the edge after the code reaches either
// end, and then stays low until the next search. While hold freezes the
// filter, lock can fall but never rise. The rule is evaluated for both
// detector outcomes and fast only selects, as in the filter.
module lock_detect #(
    parameter logic [2:0] LOCK_GEAR = 3'd2,
    parameter logic [3:0] LOCK_RUN  = 4'd3
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       restart,
    input  logic       tracking,
    input  logic       fast,
    input  logic       stay_tracking_fast,
    input  logic       stay_tracking_slow,
    input  logic       decide,
    input  logic [2:0] gear_after_fast,
    input  logic [2:0] gear_after_slow,
    input  logic [3:0] run_after_fast,
    input  logic [3:0] run_after_slow,
    input  logic       saturated,
    input  logic       flag_next,
    input  logic       clean_seen,
    input  logic       read,
    input  logic       hold,
    input  logic       out_enable,

    output logic       lock,
    output logic       lock_next,
    output logic       lock_drop,
    output logic       out_en
);

    logic lost;
    logic next_fast, next_slow, drop_fast, drop_slow;

    lock_decision #(.LOCK_GEAR(LOCK_GEAR), .LOCK_RUN(LOCK_RUN)) if_fast (
        .tracking, .stay_tracking(stay_tracking_fast), .decide, .gear_after(gear_after_fast),
        .run_after(run_after_fast), .saturated, .flag_next, .clean_seen, .read, .hold, .lock, .lost,
        .lock_next(next_fast), .lock_drop(drop_fast)
    );

    lock_decision #(.LOCK_GEAR(LOCK_GEAR), .LOCK_RUN(LOCK_RUN)) if_slow (
        .tracking, .stay_tracking(stay_tracking_slow), .decide, .gear_after(gear_after_slow),
        .run_after(run_after_slow), .saturated, .flag_next, .clean_seen, .read, .hold, .lock, .lost,
        .lock_next(next_slow), .lock_drop(drop_slow)
    );

    assign lock_next = fast ? next_fast : next_slow;
    assign lock_drop = fast ? drop_fast : drop_slow;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock   <= 1'b0;
            lost   <= 1'b0;
            out_en <= 1'b0;
        end else begin
            lock   <= lock_next;
            out_en <= lock_next && out_enable;
            if (restart)
                lost <= 1'b0;
            else if (lock_drop)
                lost <= 1'b1;
        end
    end

endmodule

// The lock rule for one detector outcome.
module lock_decision #(
    parameter logic [2:0] LOCK_GEAR = 3'd2,
    parameter logic [3:0] LOCK_RUN  = 4'd3
) (
    input  logic       tracking,
    input  logic       stay_tracking,
    input  logic       decide,
    input  logic [2:0] gear_after,
    input  logic [3:0] run_after,
    input  logic       saturated,
    input  logic       flag_next,
    input  logic       clean_seen,
    input  logic       read,
    input  logic       hold,
    input  logic       lock,
    input  logic       lost,

    output logic       lock_next,
    output logic       lock_drop
);

    logic captured;
    logic clean;
    logic keep;

    assign captured = decide && !hold && (gear_after >= LOCK_GEAR) && (run_after <= LOCK_RUN);
    assign clean    = clean_seen || (read && !flag_next);
    assign keep     = tracking && stay_tracking && !flag_next && !saturated && !lost;

    assign lock_next = keep && (lock || (captured && clean));
    assign lock_drop = lock && !lock_next;

endmodule
