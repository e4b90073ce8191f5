// Behavioural counter and retimer
`timescale 1ps/1fs

module loop_counter (
    input  logic       ckv,
    input  logic       fref,
    output logic       ckr,
    output logic [5:0] phv
);

    logic [5:0] count;
    logic       retimed;

    initial begin
        count = '0;
        retimed = 1'b0;
        ckr = 1'b0;
        phv = '0;
    end

    // Count rising edges and retime FREF by two of them
    always @(posedge ckv) begin
        count <= count + 6'd1;
        retimed <= fref;
        ckr <= retimed;
    end

    // Take the count on the falling edge between the retimer's flops
    always @(negedge ckv)
        if (retimed && !ckr)
            phv <= count;

endmodule
