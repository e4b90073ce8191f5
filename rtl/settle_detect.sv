// Supply settle detector
`timescale 1ps/1fs

module settle_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [17:0] phase,
    output logic        done
);

    // Reading interval, 1 us of reference cycles
    localparam logic [7:0] INTERVAL = 8'd249;

    // Agreement of two readings, 1 MHz over 64 cycles
    // A reading is the advance over 64 reference cycles in 2^-12 CKV cycles, so 1 MHz is
    // 64 * 4096 / 250 = 1048.6 whatever N is, because the reading counts CKV against FREF.
    localparam logic [23:0] AGREEMENT = 24'd1048;

    logic        busy_q, done_q, have_q, meter_start_q;
    logic [7:0]  timer_q;
    logic [22:0] previous_q;

    logic        meter_done;
    logic [22:0] reading;

    phase_meter #(.LONG_CYCLES(64)) meter (
        .clk(clk),
        .rst_n(rst_n),
        .start(meter_start_q),
        .long_window(1'b1),
        .valid(1'b1),
        .phase(phase),
        .done(meter_done),
        .summing(),
        .sum(reading)
    );

    // Compare with the previous reading
    logic signed [23:0] change;
    logic [23:0]        distance;
    logic               agree;

    assign change = $signed({1'b0, reading}) - $signed({1'b0, previous_q});
    assign distance = change < 0 ? 24'(-change) : 24'(change);
    assign agree = have_q && distance <= AGREEMENT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy_q <= 1'b0;
            done_q <= 1'b0;
            have_q <= 1'b0;
            meter_start_q <= 1'b0;
            timer_q <= '0;
            previous_q <= '0;
        end else begin
            meter_start_q <= 1'b0;
            done_q <= 1'b0;
            if (start) begin
                busy_q <= 1'b1;
                have_q <= 1'b0;
                timer_q <= '0;
                meter_start_q <= 1'b1;
            end else if (busy_q) begin
                timer_q <= timer_q == INTERVAL ? 8'd0 : timer_q + 8'd1;
                if (timer_q == INTERVAL)
                    meter_start_q <= 1'b1;
                if (meter_done) begin
                    previous_q <= reading;
                    have_q <= 1'b1;
                    if (agree) begin
                        busy_q <= 1'b0;
                        done_q <= 1'b1;
                    end
                end
            end
        end
    end

    assign done = done_q;

endmodule
