// Carry-save adder tree
`timescale 1ps/1fs

module carry_save #(
    parameter int WIDTH = 8,
    parameter int ROWS = 3
) (
    input  logic [ROWS*WIDTH-1:0] rows,
    output logic [WIDTH-1:0]      sum,
    output logic [WIDTH-1:0]      carry
);

    // Reduce three rows to two at a time until two are left
    // The loop bounds are constants, so synthesis unrolls it into full adders.
    function automatic logic [2*WIDTH-1:0] reduce(input logic [ROWS*WIDTH-1:0] packed_rows);
        logic [WIDTH-1:0] level [ROWS];
        logic [WIDTH-1:0] a, b, c;
        int count, next, rest;
        for (int i = 0; i < ROWS; i++)
            level[i] = packed_rows[i*WIDTH +: WIDTH];
        count = ROWS;
        for (int step = 0; step < ROWS; step++) begin
            if (count > 2) begin
                next = 0;
                for (int g = 0; g < ROWS / 3; g++) begin
                    if (3 * g + 2 < count) begin
                        a = level[3*g];
                        b = level[3*g+1];
                        c = level[3*g+2];
                        level[next] = a ^ b ^ c;
                        level[next+1] = ((a & b) | (a & c) | (b & c)) << 1;
                        next = next + 2;
                    end
                end
                rest = 3 * (count / 3);
                for (int r = 0; r < 2; r++) begin
                    if (rest + r < count) begin
                        level[next] = level[rest+r];
                        next = next + 1;
                    end
                end
                count = next;
            end
        end
        if (count < 2)
            level[1] = '0;
        return {level[1], level[0]};
    endfunction

    assign {carry, sum} = reduce(rows);

endmodule
