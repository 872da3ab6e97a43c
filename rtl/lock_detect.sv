`timescale 1ns/1ps

// Lock flag and output gate. Lock rises when the gears have stepped down to
// LOCK_GEAR, the last reversal is at most LOCK_RUN decisions old (the phase
// is captured), a monitor window has read clean and the registered code is
// off both ends. It falls on the same edge as the monitor flag or the end of
// tracking, or on the edge after the code reaches either end, and then stays
// low until the next search. A lock release or a slip (the filter's lost
// phase) drops lock too, but the loop may lock again within tracking, and the
// gate stays open through that recapture except while the ring restarts.
// regain marks the recapture, in which the filter slips on a long run in
// gear 1. Both set phase_slip, which the registers keep. While hold freezes
// the filter, lock can fall but never rise. The rule is evaluated for both
// detector outcomes and fast only selects, as in the filter.
module lock_detect #(
    parameter logic [2:0] LOCK_GEAR = 3'd2,
    parameter logic [4:0] LOCK_RUN  = 5'd3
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
    input  logic [4:0] run_after_fast,
    input  logic [4:0] run_after_slow,
    input  logic       slip_fast,
    input  logic       slip_slow,
    input  logic       lock_release_fast,
    input  logic       lock_release_slow,
    input  logic       saturated,
    input  logic       flag_next,
    input  logic       clean_seen,
    input  logic       read,
    input  logic       hold,
    input  logic       out_enable,

    output logic       lock,
    output logic       lock_next,
    output logic       lock_drop,
    output logic       phase_slip,
    output logic       regain,
    output logic       out_en
);

    logic       lost;
    logic [4:0] after_fast, after_slow;
    logic       drop_fast, drop_slow;

    lock_decision #(.LOCK_GEAR(LOCK_GEAR), .LOCK_RUN(LOCK_RUN)) if_fast (
        .tracking, .stay_tracking(stay_tracking_fast), .decide, .gear_after(gear_after_fast),
        .run_after(run_after_fast), .slip(slip_fast), .lock_release(lock_release_fast), .saturated, .flag_next, .clean_seen, .read, .hold,
        .out_enable, .lock, .lost, .regain, .after(after_fast), .lock_drop(drop_fast)
    );

    lock_decision #(.LOCK_GEAR(LOCK_GEAR), .LOCK_RUN(LOCK_RUN)) if_slow (
        .tracking, .stay_tracking(stay_tracking_slow), .decide, .gear_after(gear_after_slow),
        .run_after(run_after_slow), .slip(slip_slow), .lock_release(lock_release_slow), .saturated, .flag_next, .clean_seen, .read, .hold,
        .out_enable, .lock, .lost, .regain, .after(after_slow), .lock_drop(drop_slow)
    );

    assign lock_next = fast ? after_fast[4] : after_slow[4];
    assign lock_drop = fast ? drop_fast : drop_slow;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            lost       <= 1'b0;
            regain     <= 1'b0;
            phase_slip <= 1'b0;
            out_en     <= 1'b0;
        end else begin
            {lock, lost, regain, phase_slip, out_en} <= fast ? after_fast : after_slow;

            // start depends on fast and trouble, so it clears after the select
            if (restart) begin
                lost   <= 1'b0;
                regain <= 1'b0;
            end
        end
    end

endmodule

// The lock rule for one detector outcome, with the lock registers after the
// edge.
module lock_decision #(
    parameter logic [2:0] LOCK_GEAR = 3'd2,
    parameter logic [4:0] LOCK_RUN  = 5'd3
) (
    input  logic       tracking,
    input  logic       stay_tracking,
    input  logic       decide,
    input  logic [2:0] gear_after,
    input  logic [4:0] run_after,
    input  logic       slip,
    input  logic       lock_release,
    input  logic       saturated,
    input  logic       flag_next,
    input  logic       clean_seen,
    input  logic       read,
    input  logic       hold,
    input  logic       out_enable,
    input  logic       lock,
    input  logic       lost,
    input  logic       regain,

    // lock, lost, regain, phase_slip and out_en after the edge
    output logic [4:0] after,
    output logic       lock_drop
);

    logic captured;
    logic clean;
    logic keep;
    logic lock_next;
    logic slipped;
    logic lost_next;
    logic regain_next;

    assign captured = decide && !hold && (gear_after >= LOCK_GEAR) && (run_after <= LOCK_RUN);
    assign clean    = clean_seen || (read && !flag_next);
    assign keep     = tracking && stay_tracking && !flag_next && !saturated && !lost;

    assign lock_next = keep && !slip && !lock_release && (lock || (captured && clean));
    assign lock_drop = lock && !lock_next;
    assign slipped   = lock && (slip || lock_release) && keep;

    assign lost_next = lost || (lock && !keep);

    always_comb begin
        if (slipped)
            regain_next = 1'b1;
        else if (lock_next || (tracking && !keep))
            regain_next = 1'b0;
        else
            regain_next = regain;
    end

    assign after = {lock_next, lost_next, regain_next, slipped,
                    out_enable && (lock_next || ((regain || slipped) && keep && !slip))};

endmodule
