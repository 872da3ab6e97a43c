`timescale 1ns/1ps

// Test input: code_map with band b driven as b zeros from the MSB of band_sel, the rest ones.
module code_map (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [9:0] word_next,
    input  logic [6:0] track_next,
    output logic [7:0] band_sel,
    output logic [6:0] fine,
    output logic [6:0] track
);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_sel <= 8'hff;
            fine     <= 7'd0;
            track    <= 7'd64;
        end else begin
            band_sel <= 8'hff >> word_next[9:7];
            fine     <= word_next[6:0];
            track    <= track_next;
        end
    end

endmodule
