// Lock detector
`timescale 1ps/1fs

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        valid,
    input  logic [17:0] phe,
    input  logic [15:0] period,
    output logic        lock
);

    localparam logic [5:0] LOCK_COUNT = 6'd32;
    localparam logic [2:0] DROP_COUNT = 3'd4;

    // Take |PHE| to 2^-12 cycle, limited below half a cycle
    // Half a cycle is over 8 steps for any period the decoder accepts above 16 steps.
    logic [17:0] magnitude;
    logic [10:0] magnitude_q;
    logic        large_q, valid_q;

    assign magnitude = phe[17] ? -phe : phe;

    // Compare |PHE| T with 2 and 8 steps, T in U8.4 steps
    logic [22:0] scaled;
    logic        under, over;

    assign scaled = magnitude_q * period[15:4];
    assign under = !large_q && scaled < 23'd131072;
    assign over = large_q || scaled > 23'd524288;

    logic [5:0] good_q;
    logic [2:0] bad_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            magnitude_q <= '0;
            large_q <= 1'b0;
            valid_q <= 1'b0;
            good_q <= '0;
            bad_q <= '0;
            lock <= 1'b0;
        end else if (clear) begin
            valid_q <= 1'b0;
            good_q <= '0;
            bad_q <= '0;
            lock <= 1'b0;
        end else begin
            magnitude_q <= magnitude[17:11] != '0 ? 11'd2047 : magnitude[10:0];
            large_q <= magnitude[17:11] != '0;
            valid_q <= valid;
            if (valid_q) begin
                good_q <= under ? (good_q == LOCK_COUNT ? good_q : good_q + 6'd1) : '0;
                bad_q <= over ? (bad_q == DROP_COUNT ? bad_q : bad_q + 3'd1) : '0;
                if (under && good_q == LOCK_COUNT - 6'd1)
                    lock <= 1'b1;
                if (over && bad_q == DROP_COUNT - 3'd1)
                    lock <= 1'b0;
            end
        end
    end

endmodule
