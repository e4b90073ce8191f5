// Done flag after a fixed time
`timescale 1ps/1fs

module done_flag #(
    parameter real DONE_PS = 5000.0
) (
    input  logic unused,
    output logic done
);

    initial begin
        done = 1'b0;
        #(DONE_PS) done = 1'b1;
    end

endmodule
