`timescale 1ns/1ps

// Register file on the reference clock. Writes land on the rising edge and
// reads are registered, so cfg_rdata is valid one rising edge after cfg_addr.
// A RATIO write outside 9 to 18 or a WARM write wider than the 10-bit search
// word is dropped and sets the sticky err bit, which a write of 1 to STATUS
// bit 3 clears. A lock release or a slip sets the sticky phase_lost bit,
// STATUS bit 15, which a write of 1 to that bit clears. A search or warm
// restart clears hold, so tracking never begins frozen.
module ctrl_regs #(
    parameter logic [4:0] RATIO_RESET     = 5'd18,
    parameter logic [8:0] THRESHOLD_RESET = 9'd3,
    parameter logic [9:0] WARM_RESET      = 10'd0
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        cfg_we,
    input  logic [2:0]  cfg_addr,
    input  logic [15:0] cfg_wdata,
    output logic [15:0] cfg_rdata,

    output logic        out_enable,
    output logic        auto_relock,
    output logic        warm,
    output logic        hold,
    output logic [4:0]  ratio,
    output logic [8:0]  threshold,
    output logic [9:0]  warm_word,

    input  logic        hold_clear,
    input  logic        phase_slip,
    input  logic [15:0] status,
    input  logic [9:0]  word,
    input  logic [6:0]  track,
    input  logic [8:0]  count
);

    localparam logic [2:0] ADDR_CTRL      = 3'd0;
    localparam logic [2:0] ADDR_RATIO     = 3'd1;
    localparam logic [2:0] ADDR_THRESHOLD = 3'd2;
    localparam logic [2:0] ADDR_STATUS    = 3'd3;
    localparam logic [2:0] ADDR_CODE      = 3'd4;
    localparam logic [2:0] ADDR_TRACK     = 3'd5;
    localparam logic [2:0] ADDR_COUNT     = 3'd6;
    localparam logic [2:0] ADDR_WARM      = 3'd7;

    logic err;
    logic phase_lost;
    logic ratio_ok;
    logic warm_ok;

    assign ratio_ok = (cfg_wdata[15:5] == 11'd0) &&
                      (cfg_wdata[4:0] >= 5'd9) && (cfg_wdata[4:0] <= 5'd18);
    assign warm_ok  = (cfg_wdata[15:10] == 6'd0);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_enable  <= 1'b0;
            auto_relock <= 1'b0;
            warm        <= 1'b0;
            hold        <= 1'b0;
            ratio       <= RATIO_RESET;
            threshold   <= THRESHOLD_RESET;
            warm_word   <= WARM_RESET;
            err         <= 1'b0;
            phase_lost  <= 1'b0;
        end else begin
            if (cfg_we) begin
                case (cfg_addr)
                    ADDR_CTRL: begin
                        out_enable  <= cfg_wdata[0];
                        auto_relock <= cfg_wdata[1];
                        warm        <= cfg_wdata[2];
                        hold        <= cfg_wdata[3];
                    end
                    ADDR_RATIO: begin
                        if (ratio_ok)
                            ratio <= cfg_wdata[4:0];
                        else
                            err <= 1'b1;
                    end
                    ADDR_THRESHOLD: threshold <= cfg_wdata[8:0];
                    ADDR_STATUS: begin
                        if (cfg_wdata[3])
                            err <= 1'b0;
                        if (cfg_wdata[15])
                            phase_lost <= 1'b0;
                    end
                    ADDR_WARM: begin
                        if (warm_ok)
                            warm_word <= cfg_wdata[9:0];
                        else
                            err <= 1'b1;
                    end
                    default: ;
                endcase
            end

            // a search or restart always wins over a hold write, and a slip
            // over a clear
            if (hold_clear)
                hold <= 1'b0;
            if (phase_slip)
                phase_lost <= 1'b1;
        end
    end

    // registered read
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cfg_rdata <= 16'd0;
        end else begin
            case (cfg_addr)
                ADDR_CTRL:      cfg_rdata <= {12'd0, hold, warm, auto_relock, out_enable};
                ADDR_RATIO:     cfg_rdata <= {11'd0, ratio};
                ADDR_THRESHOLD: cfg_rdata <= {7'd0, threshold};
                ADDR_STATUS:    cfg_rdata <= {phase_lost, status[14:4], err, status[2:0]};
                ADDR_CODE:      cfg_rdata <= {6'd0, word};
                ADDR_TRACK:     cfg_rdata <= {9'd0, track};
                ADDR_COUNT:     cfg_rdata <= {7'd0, count};
                ADDR_WARM:      cfg_rdata <= {6'd0, warm_word};
                default:        cfg_rdata <= 16'd0;
            endcase
        end
    end

endmodule
