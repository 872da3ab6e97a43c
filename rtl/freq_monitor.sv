`timescale 1ns/1ps

// Frequency monitor. While tracking, window opens on a rising reference edge
// for eight periods and stays low for the ninth. The count is read on the
// falling edge in that ninth period and compared with 8N, and count_clear
// then holds the counter cleared until the next window opens, so a stopped
// DCO reads zero and flags.
module freq_monitor (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       tracking,
    input  logic       restart,
    input  logic [4:0] ratio,
    input  logic [8:0] threshold,
    input  logic [8:0] count,

    output logic       window,
    output logic       count_clear,
    output logic [8:0] count_read,
    output logic       read,
    output logic       flag_now,
    output logic       flag_next,
    output logic       mon_flag,
    output logic       clean_seen
);

    logic       active;
    logic [3:0] slot;
    logic       release_clear;
    logic       clear_rst_n;
    logic [8:0] expected;
    logic [9:0] upper;
    logic [9:0] lower;
    logic       outside;
    logic       restarted;

    // window sequence, rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            slot   <= 4'd0;
            window <= 1'b0;
        end else if (!tracking) begin
            active <= 1'b0;
            slot   <= 4'd0;
            window <= 1'b0;
        end else if (!active) begin
            active <= 1'b1;
            slot   <= 4'd0;
            window <= 1'b1;
        end else begin
            slot   <= (slot == 4'd8) ? 4'd0 : slot + 4'd1;
            window <= (slot != 4'd7);
        end
    end

    // count_clear falls on the rising edge that opens a window. We do that
    // with an asynchronous reset from a rising-edge flop, because the clear
    // must start on a falling edge and end on a rising one while staying a
    // flop output.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_clear <= 1'b0;
        else
            release_clear <= count_clear && tracking && (!active || slot == 4'd8);
    end

    assign clear_rst_n = rst_n & ~release_clear;

    always_ff @(negedge clk or negedge clear_rst_n) begin
        if (!clear_rst_n)
            count_clear <= 1'b0;
        else
            count_clear <= !tracking || read;
    end

    // read and compare, falling edge
    // The count settles late in the half period before the read, so it meets
    // two bounds worked out from the registers instead of a subtraction. A
    // count is off by at least the threshold when it reaches 8N + threshold
    // or falls to 8N - threshold, and the lower bound is below zero (bit 9
    // set) when the threshold exceeds 8N.
    assign read     = active && (slot == 4'd8);
    assign expected = {1'b0, ratio, 3'b000};
    assign upper    = {1'b0, expected} + {1'b0, threshold};
    assign lower    = {1'b0, expected} - {1'b0, threshold};
    assign outside  = ({1'b0, count} >= upper) || (!lower[9] && (count <= lower[8:0]));

    // A restart clears the flag one period late, so that a flag on which the
    // sequencer retries still shows on the pin and in STATUS for a period.
    // The clear comes from a flop, so the retry decision does not feed back
    // into the flag that drives it.
    assign flag_now  = read ? outside : mon_flag;
    assign flag_next = flag_now && !restarted;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_read <= 9'd0;
            mon_flag   <= 1'b0;
            restarted  <= 1'b0;
            clean_seen <= 1'b0;
        end else begin
            mon_flag  <= flag_next;
            restarted <= restart;
            if (read)
                count_read <= count;
            if (restart)
                clean_seen <= 1'b0;
            else if (read && !flag_next)
                clean_seen <= 1'b1;
        end
    end

endmodule
