// Oscillator code steps
`timescale 1ps/1fs

module oscillator_steps #(
    parameter TABLE = "oscillator.txt"
) (
    input  logic unused,
    output logic ckv
);

    logic [8:0] fine;

    loop_oscillator #(.TABLE(TABLE)) oscillator (
        .fine(fine),
        .ckv(ckv)
    );

    // Step the code at known times
    initial begin
        fine = 9'd200;
        #3000.0 fine = 9'd255;
        #4000.0 fine = 9'd256;
        #5000.0 fine = 9'd100;
        #4000.0 fine = 9'd511;
    end

endmodule
