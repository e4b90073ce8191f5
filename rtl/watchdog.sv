// Reference watchdog
`timescale 1ps/1fs

module watchdog (
    input  logic ckr,
    input  logic ckr_rst_n,
    input  logic div64,
    input  logic rst_n,
    output logic ref_loss
);

    // Release the reset on DIV64
    logic [1:0] reset_sync;

    always_ff @(posedge div64 or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // Toggle a request on DIV64
    logic request_q;

    always_ff @(posedge div64 or negedge reset_sync[1])
        if (!reset_sync[1])
            request_q <= 1'b0;
        else
            request_q <= ~request_q;

    // Echo the request on CKR
    // The echo can go metastable only on a DIV64 edge, and it is next sampled a whole
    // DIV64 period later, so one flop is enough on this side.
    logic echo_q;

    always_ff @(posedge ckr or negedge ckr_rst_n)
        if (!ckr_rst_n)
            echo_q <= 1'b0;
        else
            echo_q <= request_q;

    // Watch the echo for a change
    // A live CKR copies each toggle within one CKR period, so at any CKR rate above DIV64's
    // every sample holds a new value, and more CKR edges a period never hide one. One
    // sample without a change sets REF_LOSS, two to four DIV64 periods after the last CKR
    // edge. The first samples after release are taken as changes, until the pipeline
    // holds real ones.
    logic first_q, second_q, last_q;
    logic [2:0] filled_q;

    always_ff @(posedge div64 or negedge reset_sync[1]) begin
        if (!reset_sync[1]) begin
            first_q <= 1'b0;
            second_q <= 1'b0;
            last_q <= 1'b0;
            filled_q <= '0;
            ref_loss <= 1'b0;
        end else begin
            first_q <= echo_q;
            second_q <= first_q;
            last_q <= second_q;
            filled_q <= {filled_q[1:0], 1'b1};
            ref_loss <= filled_q[2] && second_q == last_q;
        end
    end

endmodule
