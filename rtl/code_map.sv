`timescale 1ns/1ps

// DCO code registers. band_sel is a thermometer code, band b turning on the
// ring's band paths b to 7, so band 0 uses every path. It is decoded before
// the flops so that every code line is a flop output and settles without a
// decode glitch.
module code_map (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [9:0] word_next,
    input  logic [6:0] track_next,

    output logic [7:0] band_sel,
    output logic [6:0] fine,
    output logic [6:0] track
);

    logic [2:0] band;
    logic [7:0] band_decoded;

    assign band = word_next[9:7];

    always_comb begin
        for (int path = 0; path < 8; path++)
            band_decoded[path] = path >= band;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_sel <= 8'b1111_1111;
            fine     <= 7'd0;
            track    <= 7'd64;
        end else begin
            band_sel <= band_decoded;
            fine     <= word_next[6:0];
            track    <= track_next;
        end
    end

endmodule
