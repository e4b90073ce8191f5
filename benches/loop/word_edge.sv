// TDC word edge finder
`timescale 1ps/1fs

module word_edge #(
    parameter int NT = 80
) (
    input  logic [NT-1:0] word,
    output logic          found,
    output int            position
);

    logic [NT-1:0] clean;

    // Remove single bubbles as the decoder does
    assign clean[0] = word[0];
    assign clean[NT-1] = word[NT-1];
    for (genvar k = 1; k < NT - 1; k++) begin : bubble
        assign clean[k] = (word[k-1] & word[k]) | (word[k] & word[k+1]) | (word[k-1] & word[k+1]);
    end

    // Find the first rising edge, the decoder's time since the last rising CKV edge
    always_comb begin
        found = 1'b0;
        position = 0;
        for (int k = NT - 1; k >= 1; k--) begin
            if (clean[k-1] && !clean[k]) begin
                found = 1'b1;
                position = k;
            end
        end
    end

endmodule
