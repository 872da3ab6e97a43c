`timescale 1ns/1ps

// Test input: code_map with band b driven as b zeros from the MSB of band_sel, the rest ones.
module code_map (
    input  logic       clk,
    input  logic       hold,
    input  logic [9:0] word_next,
    input  logic [6:0] track_next,
    output logic [7:0] band_sel,
    output logic [6:0] fine,
    output logic [6:0] track
);

    always_ff @(negedge clk) begin
        if (!hold) begin
            band_sel <= 8'hff >> word_next[9:7];
            fine     <= word_next[6:0];
            track    <= track_next;
        end
    end

endmodule
