`timescale 1ns/1ps

// Subtraction-only successive approximation over {band, fine}. The first
// trial sets only the MSB, and every sample keeps or clears the current trial
// bit and sets the next one on the same edge. Bits above the trial are never
// written, so a kept bit stays kept until the next search. A warm start loads
// the stored word instead and runs no trial.
module sar_search (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       start,
    input  logic       sample,
    input  logic       fast,
    input  logic       preset,
    input  logic [9:0] warm_word,

    output logic [9:0] word,
    output logic [9:0] word_next,
    output logic [9:0] word_final,
    output logic [3:0] trial,
    output logic       last_trial
);

    logic [3:0] trial_next;

    assign last_trial = (trial == 4'd0);

    // result if this is the last sample, kept apart from the start path
    assign word_final = {word[9:1], fast};

    always_comb begin
        word_next  = word;
        trial_next = trial;
        if (preset) begin
            word_next  = warm_word;
            trial_next = 4'd0;
        end else if (start) begin
            word_next  = 10'b10_0000_0000;
            trial_next = 4'd9;
        end else if (sample) begin
            word_next[trial] = fast;
            if (!last_trial) begin
                word_next[trial - 4'd1] = 1'b1;
                trial_next = trial - 4'd1;
            end
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word  <= 10'd0;
            trial <= 4'd0;
        end else begin
            word  <= word_next;
            trial <= trial_next;
        end
    end

endmodule
