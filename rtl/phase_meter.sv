// Calibration phase meter
`timescale 1ps/1fs

module phase_meter #(
    parameter int LONG_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        long_window,
    input  logic        valid,
    input  logic [17:0] phase,
    output logic        done,
    output logic        summing,
    output logic [22:0] sum
);

    // Phases are S6.12 cycles modulo 64, so an increment read as unsigned is 0 to 64 cycles.
    // Start comes one edge after the code, so the first sample is the FREF before the code
    // reached the DCO and is dropped. The next four increments only train the jump reference,
    // which is their mean. The retimer and the TDC decide apart, so a phase can carry one
    // extra cycle for as long as FREF sits between them. A single increment can then be off
    // by a whole cycle and drag the corrections after it, while the span of four is off by
    // one cycle at most and their mean by a quarter.
    localparam int          COUNT_BITS = $clog2(6 + LONG_CYCLES);
    localparam int          LONG_SHIFT = $clog2(LONG_CYCLES) - 2;
    localparam logic [COUNT_BITS-1:0] FIRST_SUMMED = COUNT_BITS'(6);
    localparam logic [COUNT_BITS-1:0] TRAINED = FIRST_SUMMED - COUNT_BITS'(1);
    localparam logic [17:0] ONE = 18'h01000;
    localparam logic signed [17:0] HALF = 18'sh00800;
    localparam logic signed [28:0] LONG_ROUND = 29'sd1 <<< (LONG_SHIFT - 1);

    logic        busy_q, done_q, add_q, late_q, finish_q;
    logic [COUNT_BITS-1:0] count_q, last, half;
    logic [17:0] previous_q, increment_q;
    logic [19:0] training_q, trained;
    logic [22:0] sum_q;
    logic [22:0] ramp_q;
    logic signed [27:0] total_q;

    // Correct a one-cycle jump against the previous increment
    logic [17:0]        increment, corrected;
    logic signed [17:0] change;

    assign increment = phase - previous_q;
    assign change = $signed(increment - increment_q);

    assign trained = training_q + 20'(increment) + 20'd2;

    always_comb begin
        if (count_q < FIRST_SUMMED)
            corrected = increment;
        else if (change > HALF)
            corrected = increment - ONE;
        else if (change < -HALF)
            corrected = increment + ONE;
        else
            corrected = increment;
    end

    assign last = long_window ? FIRST_SUMMED + COUNT_BITS'(LONG_CYCLES - 1) : FIRST_SUMMED + COUNT_BITS'(15);
    assign half = long_window ? FIRST_SUMMED + COUNT_BITS'(LONG_CYCLES / 2) : FIRST_SUMMED + COUNT_BITS'(8);

    // Sum the phases of the later half less those of the earlier half
    // Every phase is taken from the start of the window, so for a steady frequency the
    // difference is (W/2)^2 times the advance a cycle for a window of W cycles, and a shift by
    // log2(W) - 2 gives the advance over the window (2 for 16, 3 for 32, 4 for 64). Averaging
    // the phases spreads the TDC's quantisation across the steps the phase ramps through, where
    // the advance between two end points would carry it whole.
    // Each phase is added one edge after it is formed, to keep the sum off the jump path.
    logic signed [27:0] total;
    logic signed [28:0] rounded;

    assign total = late_q ? total_q + $signed({5'd0, ramp_q}) : total_q - $signed({5'd0, ramp_q});
    assign rounded = long_window ? (29'(total) + LONG_ROUND) >>> LONG_SHIFT : (29'(total) + 29'sd2) >>> 2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy_q <= 1'b0;
            done_q <= 1'b0;
            count_q <= '0;
            previous_q <= '0;
            increment_q <= '0;
            training_q <= '0;
            sum_q <= '0;
            ramp_q <= '0;
            total_q <= '0;
            add_q <= 1'b0;
            late_q <= 1'b0;
            finish_q <= 1'b0;
        end else begin
            done_q <= 1'b0;
            add_q <= 1'b0;
            finish_q <= 1'b0;
            if (add_q)
                total_q <= total;
            if (finish_q) begin
                sum_q <= 23'(rounded);
                done_q <= 1'b1;
            end
            if (start) begin
                busy_q <= 1'b1;
                count_q <= '0;
                sum_q <= '0;
                ramp_q <= '0;
                total_q <= '0;
            end else if (busy_q && valid) begin
                count_q <= count_q + COUNT_BITS'(1);
                if (count_q == COUNT_BITS'(1)) begin
                    previous_q <= phase;
                    training_q <= '0;
                end else if (count_q > COUNT_BITS'(1)) begin
                    previous_q <= previous_q + corrected;
                    increment_q <= count_q == TRAINED ? 18'(trained >> 2) : corrected;
                    training_q <= training_q + 20'(increment);
                end
                if (count_q >= FIRST_SUMMED) begin
                    ramp_q <= ramp_q + 23'(corrected);
                    add_q <= 1'b1;
                    late_q <= count_q >= half;
                end
                if (count_q == last) begin
                    busy_q <= 1'b0;
                    finish_q <= 1'b1;
                end
            end
        end
    end

    assign done = done_q;
    assign summing = busy_q && valid && count_q >= FIRST_SUMMED;
    assign sum = sum_q;

endmodule
