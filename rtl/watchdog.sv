// Reference watchdog
`timescale 1ps/1fs

module watchdog (
    input  logic ckr,
    input  logic ckr_rst_n,
    input  logic div64,
    input  logic rst_n,
    output logic ref_loss
);

    // Count CKR edges in Gray code
    // One bit changes an edge, so a sample taken mid-change is either neighbour. Every DIV64
    // period holds 5 to 9 CKR edges, never 16, so a live CKR always changes the sample.
    logic [3:0] count_q, gray_q;

    always_ff @(posedge ckr or negedge ckr_rst_n) begin
        if (!ckr_rst_n) begin
            count_q <= '0;
            gray_q <= '0;
        end else begin
            count_q <= count_q + 4'd1;
            gray_q <= (count_q + 4'd1) ^ ((count_q + 4'd1) >> 1);
        end
    end

    // Release the reset on DIV64
    logic [1:0] reset_sync;

    always_ff @(posedge div64 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // Watch the count for a change
    // One sample without a change sets REF_LOSS. With the synchroniser that is two to
    // four DIV64 periods after the last CKR edge, about 60 to 120 ns from 3.0 down to
    // 2.0 GHz. The first samples after release are taken as changes, until the pipeline
    // holds real ones.
    logic [3:0] first_q, second_q, last_q;
    logic [2:0] filled_q;

    always_ff @(posedge div64 or negedge reset_sync[1]) begin
        if (!reset_sync[1]) begin
            first_q <= '0;
            second_q <= '0;
            last_q <= '0;
            filled_q <= '0;
            ref_loss <= 1'b0;
        end else begin
            first_q <= gray_q;
            second_q <= first_q;
            last_q <= second_q;
            filled_q <= {filled_q[1:0], 1'b1};
            ref_loss <= filled_q[2] && second_q == last_q;
        end
    end

endmodule
