`timescale 1ns/1ps

// Bang-bang proportional-integral filter on the tracking code, with a
// first-order sigma-delta on the fractional bits at the reference rate.
// The gains step down one gear at a reversal of the decisions once the gear
// has had its dwell. Out of the acquisition gear the integral is reset to the
// mean code of the run that just ended, which removes most of the overshoot.
// Gear 1 has the largest proportional step, so it captures the phase within
// one run even with the integral a few LSB off, and gear 2 holds it while
// most of that error goes. From gear 3 on Kp/Ki is 16 decisions in every
// gear, and a dwell of 12 lets the integral about halve the error, so the
// error is below the next gear's proportional step when that gear takes over.
// The final gear quarters the gains of gear 6, which keeps the tracking
// bandwidth under 2 MHz, so gear 6 dwells the longest before it.
// A run of UP_RUN equal decisions below the lock gear steps the gear back
// up, because a slow gear slews a large phase step for hundreds of periods.
// Gear 3 steps up to the lock gear, and every slower gear straight to gear
// 3. The run must also be UP_RUN decisions into the gear. The final gear's
// own limit cycle has runs of ten and more, so there it takes UP_RUN_FINAL.
// A run of LOST_RUN while locked is a lost phase. In the lock gear, once the
// run is also LOST_DWELL decisions into the gear, it releases lock and steps
// the gear up to gear 1, whose proportional step recaptures the phase with the
// ring running on: a run that long in gear 2 needs only about 5 LSB of
// integral error, which a small phase step can leave. While regaining, a run
// RECAPTURE_RUN longer in gear 1 is a slip. Elsewhere the run is a slip at
// once, and in gear 3 it must also be LOST_DWELL decisions into the gear,
// which lets gear 3 bring back a 100 ps step that a final-gear run handed it.
// A slip takes no step, and the filter starts again from its integral as after
// a load, while the sequencer restarts the ring.
// The first decision after a load is ignored, because its sign comes from
// where the search stopped inside a fine step, not from the frequency error.
// While freeze is high the code, the integral with its fraction, the dither
// and the gear state all stand still.
// fast settles late in the half period before the falling edge, so the next
// state and the slip are worked out for both of its values from the
// registers and fast only selects. Saturation is read from the registered
// code for the same reason.
module track_filter #(
    parameter int FRAC   = 9,
    parameter int GEARS  = 8,
    // gains in LSB scaled by 2**FRAC, final gear leftmost
    //   gear  0    1    2    3     4     5      6      7
    //   Kp    3    10   5/2  1     1/2   1/4    1/8    1/32
    //   Ki    3    1    1/4  1/16  1/32  1/64   1/128  1/512
    parameter logic [GEARS*16-1:0] KP = {16'd16, 16'd64, 16'd128, 16'd256, 16'd512, 16'd1280, 16'd5120, 16'd1536},
    parameter logic [GEARS*16-1:0] KI = {16'd1, 16'd4, 16'd8, 16'd16, 16'd32, 16'd128, 16'd512, 16'd1536},
    // decisions spent in a gear before a reversal may step it down
    parameter logic [GEARS*4-1:0]  DWELL   = {4'd4, 4'd15, 4'd12, 4'd12, 4'd12, 4'd6, 4'd1, 4'd3},
    parameter logic [GEARS-1:0]    AVERAGE = 8'b0000_0001,
    parameter int UP_RUN       = 10,
    parameter int UP_RUN_FINAL = 14,
    parameter int UP_GEAR      = 3,
    parameter int LOST_RUN     = 20,
    parameter int LOST_DWELL   = 8,
    parameter int RECAPTURE_RUN = 8,
    parameter int LOCK_GEAR = 2,
    parameter logic [6:0] PRESET = 7'd66
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       load,
    input  logic       active,
    input  logic       decide,
    input  logic       fast,
    input  logic       freeze,
    input  logic       locked,
    input  logic       regain,
    input  logic [6:0] code_now,

    output logic [6:0] track_next,
    output logic [2:0] gear,
    output logic [4:0] run_length,
    output logic [2:0] gear_after_fast,
    output logic [2:0] gear_after_slow,
    output logic [4:0] run_after_fast,
    output logic [4:0] run_after_slow,
    output logic       slip_fast,
    output logic       slip_slow,
    output logic       lock_release_fast,
    output logic       lock_release_slow,
    output logic       saturated
);

    localparam int W = 7 + FRAC;
    localparam int STATE = 2*W + FRAC + 1 + 5 + 4 + 3 + 1;

    logic [W-1:0]    integral;
    logic [W-1:0]    run_start;
    logic [FRAC-1:0] dither;
    logic            last_fast;
    logic [3:0]      dwell_count;
    logic            primed;

    logic [STATE-1:0] state_now, state_fast, state_slow;
    logic [6:0]       code_fast, code_slow;
    logic             slip_decided_fast, slip_decided_slow;
    logic             release_decided_fast, release_decided_slow;

    assign state_now = {integral, run_start, dither, last_fast, run_length, dwell_count, gear, primed};

    filter_decision #(
        .FRAC(FRAC), .GEARS(GEARS), .KP(KP), .KI(KI), .DWELL(DWELL), .AVERAGE(AVERAGE),
        .UP_RUN(UP_RUN), .UP_RUN_FINAL(UP_RUN_FINAL), .UP_GEAR(UP_GEAR), .LOST_RUN(LOST_RUN),
        .LOST_DWELL(LOST_DWELL), .RECAPTURE_RUN(RECAPTURE_RUN), .LOCK_GEAR(LOCK_GEAR)
    ) if_fast (
        .fast(1'b1), .decide, .locked, .regain, .state_now, .state_next(state_fast), .code(code_fast),
        .gear_after(gear_after_fast), .run_after(run_after_fast), .slip(slip_decided_fast),
        .lock_release(release_decided_fast)
    );

    filter_decision #(
        .FRAC(FRAC), .GEARS(GEARS), .KP(KP), .KI(KI), .DWELL(DWELL), .AVERAGE(AVERAGE),
        .UP_RUN(UP_RUN), .UP_RUN_FINAL(UP_RUN_FINAL), .UP_GEAR(UP_GEAR), .LOST_RUN(LOST_RUN),
        .LOST_DWELL(LOST_DWELL), .RECAPTURE_RUN(RECAPTURE_RUN), .LOCK_GEAR(LOCK_GEAR)
    ) if_slow (
        .fast(1'b0), .decide, .locked, .regain, .state_now, .state_next(state_slow), .code(code_slow),
        .gear_after(gear_after_slow), .run_after(run_after_slow), .slip(slip_decided_slow),
        .lock_release(release_decided_slow)
    );

    always_comb begin
        if (load)
            track_next = PRESET;
        else if (!active)
            track_next = 7'd64;
        else if (freeze)
            track_next = code_now;
        else
            track_next = fast ? code_fast : code_slow;
    end

    assign saturated = active && !load && ((code_now == 7'd0) || (code_now == 7'd127));

    // a frozen filter takes no decision, so it cannot slip or release
    assign slip_fast         = slip_decided_fast && !freeze;
    assign slip_slow         = slip_decided_slow && !freeze;
    assign lock_release_fast = release_decided_fast && !freeze;
    assign lock_release_slow = release_decided_slow && !freeze;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral    <= {7'd64, {FRAC{1'b0}}};
            run_start   <= {7'd64, {FRAC{1'b0}}};
            dither      <= '0;
            last_fast   <= 1'b0;
            run_length  <= 5'd0;
            dwell_count <= 4'd0;
            gear        <= 3'd0;
            primed      <= 1'b0;
        end else if (load) begin
            integral    <= {PRESET, {FRAC{1'b0}}};
            run_start   <= {PRESET, {FRAC{1'b0}}};
            dither      <= '0;
            last_fast   <= 1'b0;
            run_length  <= 5'd0;
            dwell_count <= 4'd0;
            gear        <= 3'd0;
            primed      <= 1'b0;
        end else if (active && !freeze) begin
            {integral, run_start, dither, last_fast, run_length, dwell_count, gear, primed}
                <= fast ? state_fast : state_slow;
        end
    end

endmodule

// One falling edge of the filter for a given detector outcome: the registers
// after the edge, the code it gives, and the decision state, slip and lock
// release that lock_detect and the sequencer read.
module filter_decision #(
    parameter int FRAC  = 9,
    parameter int GEARS = 8,
    parameter logic [GEARS*16-1:0] KP      = '0,
    parameter logic [GEARS*16-1:0] KI      = '0,
    parameter logic [GEARS*4-1:0]  DWELL   = '0,
    parameter logic [GEARS-1:0]    AVERAGE = '0,
    parameter int UP_RUN       = 0,
    parameter int UP_RUN_FINAL = 0,
    parameter int UP_GEAR      = 0,
    parameter int LOST_RUN     = 0,
    parameter int LOST_DWELL   = 0,
    parameter int RECAPTURE_RUN = 0,
    parameter int LOCK_GEAR    = 0,
    localparam int W     = 7 + FRAC,
    localparam int STATE = 2*W + FRAC + 1 + 5 + 4 + 3 + 1
) (
    input  logic             fast,
    input  logic             decide,
    input  logic             locked,
    input  logic             regain,
    input  logic [STATE-1:0] state_now,

    output logic [STATE-1:0] state_next,
    output logic [6:0]       code,
    output logic [2:0]       gear_after,
    output logic [4:0]       run_after,
    output logic             slip,
    output logic             lock_release
);

    localparam logic [W+1:0] TOP = {2'b00, 7'd127, {FRAC{1'b0}}};

    logic [W-1:0]    integral;
    logic [W-1:0]    run_start;
    logic [FRAC-1:0] dither;
    logic            last_fast;
    logic [4:0]      run_length;
    logic [3:0]      dwell_count;
    logic [2:0]      gear;
    logic            primed;
    logic            step;

    logic [15:0] kp_now, ki_next, kp_next;
    logic [3:0]  dwell_now;
    logic        reversal, shift, run_on, run_up, advance;
    logic        lost_run, settled, recapture_lost;
    logic [5:0]  up_run;
    logic [2:0]  gear_up, gear_next;

    logic [W+1:0] mean, integral_base, integral_sum, code_sum;
    logic [W-1:0] integral_next;
    logic [W-1:0] value;
    logic [FRAC:0] dither_sum;
    logic [7:0]   code_int;
    logic [3:0]   dwell_after;
    logic [W-1:0] integral_after, run_start_after;

    function automatic logic [W-1:0] clamp(input logic [W+1:0] x);
        if (x[W+1])
            clamp = '0;
        else if (x > TOP)
            clamp = TOP[W-1:0];
        else
            clamp = x[W-1:0];
    endfunction

    assign {integral, run_start, dither, last_fast, run_length, dwell_count, gear, primed} = state_now;

    // gear step on reversal
    assign kp_now    = KP[gear*16 +: 16];
    assign dwell_now = DWELL[gear*4 +: 4];
    assign step      = decide && primed;
    assign reversal  = step && (fast != last_fast) && (run_length != 5'd0);
    assign shift     = reversal && (dwell_count >= dwell_now) && (gear != 3'(GEARS - 1));
    assign up_run    = (gear == 3'(GEARS - 1)) ? 6'(UP_RUN_FINAL) : 6'(UP_RUN);
    assign run_on    = step && !reversal;
    assign run_up    = run_on && (gear > 3'(LOCK_GEAR))
                       && ({1'b0, run_length} + 6'd1 >= up_run)
                       && ({2'b00, dwell_count} + 6'd1 >= up_run);
    assign gear_up   = (gear > 3'(UP_GEAR)) ? 3'(UP_GEAR) : gear - 3'd1;
    assign gear_next = shift ? gear + 3'd1 : run_up ? gear_up : lock_release ? 3'd1 : gear;
    assign ki_next   = KI[gear_next*16 +: 16];
    assign kp_next   = KP[gear_next*16 +: 16];

    // lost phase: released in the settled lock gear, a slip elsewhere
    assign lost_run       = run_on && locked && ({1'b0, run_length} + 6'd1 >= 6'(LOST_RUN));
    assign settled        = {2'b00, dwell_count} + 6'd1 >= 6'(LOST_DWELL);
    assign lock_release   = lost_run && (gear == 3'(LOCK_GEAR)) && settled;
    assign recapture_lost = run_on && regain && (gear == 3'd1)
                            && ({1'b0, run_length} + 6'd1 >= 6'(LOST_RUN + RECAPTURE_RUN));
    assign slip    = (lost_run && !lock_release && ((gear != 3'(UP_GEAR)) || settled)) || recapture_lost;
    assign advance = step && !slip;

    // integral, averaged over the last run where asked
    assign mean = ({2'b00, run_start} + {2'b00, integral}) >> 1;

    always_comb begin
        integral_base = {2'b00, integral};
        if (shift && AVERAGE[gear]) begin
            if (last_fast)
                integral_base = mean + {{(W+2-16){1'b0}}, kp_now};
            else
                integral_base = mean - {{(W+2-16){1'b0}}, kp_now};
        end
        if (fast)
            integral_sum = integral_base + {{(W+2-16){1'b0}}, ki_next};
        else
            integral_sum = integral_base - {{(W+2-16){1'b0}}, ki_next};
        integral_next = clamp(integral_sum);

        if (fast)
            code_sum = {2'b00, integral_next} + {{(W+2-16){1'b0}}, kp_next};
        else
            code_sum = {2'b00, integral_next} - {{(W+2-16){1'b0}}, kp_next};
        value = clamp(code_sum);
    end

    // sigma-delta on the fraction
    assign dither_sum = {1'b0, dither} + {1'b0, (advance ? value[FRAC-1:0] : integral[FRAC-1:0])};
    assign code_int   = {1'b0, (advance ? value[W-1:FRAC] : integral[W-1:FRAC])} + {7'd0, dither_sum[FRAC]};
    assign code       = (code_int > 8'd127) ? 7'd127 : code_int[6:0];

    // decision state as it will be after this edge
    assign gear_after = slip ? 3'd0 : step ? gear_next : gear;
    always_comb begin
        if (!step)
            run_after = run_length;
        else if (slip)
            run_after = 5'd0;
        else if (reversal)
            run_after = 5'd1;
        else if (run_length != 5'h1f)
            run_after = run_length + 5'd1;
        else
            run_after = run_length;
    end

    always_comb begin
        if (!step)
            dwell_after = dwell_count;
        else if (slip)
            dwell_after = 4'd0;
        else if (shift || run_up || lock_release)
            dwell_after = 4'd1;
        else if (dwell_count != 4'hf)
            dwell_after = dwell_count + 4'd1;
        else
            dwell_after = dwell_count;
    end

    assign integral_after  = advance ? integral_next : integral;
    assign run_start_after = slip ? integral : (step && reversal) ? integral_base[W-1:0] : run_start;

    assign state_next = {integral_after, run_start_after, dither_sum[FRAC-1:0], advance ? fast : last_fast,
                         run_after, dwell_after, gear_after, primed || decide};

endmodule
