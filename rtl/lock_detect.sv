`timescale 1ns/1ps

// Lock flag and output gate. Lock rises when the gears have stepped down to
// LOCK_GEAR, the last reversal is at most LOCK_RUN decisions old (the phase
// is captured), a monitor window has read clean and the code is off both
// ends. It falls on the same edge as the monitor flag, a saturated code or
// the end of tracking, and then stays low until the next search. A slip
// (the filter's lost phase) drops lock too, but the loop may lock again
// within tracking, and the gate stays open through that recapture except
// while the ring restarts. While hold freezes the filter, lock can fall but
// never rise.
module lock_detect #(
    parameter logic [2:0] LOCK_GEAR = 3'd2,
    parameter logic [4:0] LOCK_RUN  = 5'd3
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       restart,
    input  logic       tracking,
    input  logic       stay_tracking,
    input  logic       decide,
    input  logic [2:0] gear_after,
    input  logic [4:0] run_after,
    input  logic       slip,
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
    output logic       out_en
);

    logic lost;
    logic regain;
    logic captured;
    logic clean;
    logic keep;

    assign captured = decide && !hold && (gear_after >= LOCK_GEAR) && (run_after <= LOCK_RUN);
    assign clean    = clean_seen || (read && !flag_next);
    assign keep     = tracking && stay_tracking && !flag_next && !saturated && !lost;

    assign lock_next = keep && !slip && (lock || (captured && clean));
    assign lock_drop = lock && !lock_next;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            lost       <= 1'b0;
            regain     <= 1'b0;
            phase_slip <= 1'b0;
            out_en     <= 1'b0;
        end else begin
            lock       <= lock_next;
            phase_slip <= lock && slip && keep;
            out_en     <= out_enable && (lock_next || (regain && keep && !slip));

            if (restart)
                lost <= 1'b0;
            else if (lock && !keep)
                lost <= 1'b1;

            if (restart)
                regain <= 1'b0;
            else if (lock && slip && keep)
                regain <= 1'b1;
            else if (lock_next || (tracking && !keep))
                regain <= 1'b0;
        end
    end

endmodule
