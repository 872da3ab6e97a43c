`timescale 1ns/1ps

// DCO code registers. band_sel is a thermometer code, band b turning on the
// ring's band paths b to 7, so band 0 uses every path. It is decoded before
// the flops so that every code line is a flop output and settles without a
// decode glitch.
//
// The registers have no reset of their own. While the rest of the logic is in
// reset, word_next and track_next carry the reset codes (band 0, fine 0,
// track 64), and they load once hold has dropped, that is once the ring has
// stopped. At power-up the codes are unknown until then.
module code_map (
    input  logic       clk,
    input  logic       hold,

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

    always_ff @(negedge clk) begin
        if (!hold) begin
            band_sel <= band_decoded;
            fine     <= word_next[6:0];
            track    <= track_next;
        end
    end

endmodule
