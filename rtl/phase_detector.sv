// Phase detector
`timescale 1ps/1fs

module phase_detector #(
    parameter int PF = 12,
    parameter logic [PF-1:0] PHASE_OFFSET = 1 << (PF - 1)
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              align,
    input  logic              acq,
    input  logic [3:0]        n,
    input  logic [5:0]        phv,
    input  logic [8:0]        since_rise,
    input  logic [15:0]       reciprocal_period,
    input  logic [26:0]       fraction_sum,
    input  logic [26:0]       fraction_carry,
    input  logic signed [PF:0] dither = '0,
    output logic [PF+5:0]     phe,
    output logic signed [5:0] base_cycles,
    output logic signed [1:0] slip
);

    // Phase words are S6.12 cycles modulo 64. The TDC fraction F arrives from the decoder
    // in carry-save form, exact in units of 2^-21 cycle, and is rounded to 2^-12 half up.
    localparam int W = PF + 6;
    localparam int X = W + 9;
    localparam logic [W-1:0] ONE = W'(1) << PF;
    localparam logic signed [W:0] HALF = (W + 1)'(1) << (PF - 1);
    localparam logic signed [W:0] OFFSET = (W + 1)'(PHASE_OFFSET);

    logic [W-1:0] phr_q, measured_q, increment_q;
    logic         have_measured_q, have_increment_q;

    // Sum the three phases that take F
    // The error is base - F, the measured phase is PHV - 1 + F, and the increment is that
    // less the last measured phase, each before the slip and rounded as F alone would be.
    // The dither moves only the error's base, never PHR or the stored phase.
    logic [W-1:0] base, phv_less_one, increment_base;
    logic [X-1:0] error_total, measured_total, increment_total;

    assign base = {base_cycles, PHASE_OFFSET} + W'(dither);
    assign phv_less_one = {phv - 6'd1, {PF{1'b0}}};
    assign increment_base = phv_less_one - measured_q;
    assign error_total = {base, 9'd255} - fraction_sum - fraction_carry;
    assign measured_total = {phv_less_one, 9'd256} + fraction_sum + fraction_carry;
    assign increment_total = {increment_base, 9'd256} + fraction_sum + fraction_carry;

    // Set the thresholds on F
    // A jump (change of increment beyond 1/2) and the wrap of the first error into
    // [-1/2, 1/2) both reduce to F > upper or F < lower. The increment change is taken
    // without the modulo, which only differs beyond 31 cycles.
    logic [W-1:0]      early;
    logic signed [W:0] change_base, upper, lower;
    logic              decide, above, below;

    assign early = phv_less_one - measured_q - increment_q;
    assign change_base = $signed({early[W-1], early});

    always_comb begin
        if (align) begin
            decide = 1'b1;
            upper = OFFSET + HALF;
            lower = OFFSET - HALF + (W + 1)'(1);
        end else begin
            decide = acq & have_increment_q;
            upper = HALF - change_base;
            lower = -HALF - change_base;
        end
    end

    // Compare F with each level to 1/64 cycle and a whole TDC step
    // The level times the period is ready before since_rise, so the decision adds one
    // comparison after it and does not wait for F.
    function automatic logic [14:0] level_steps(input logic [W:0] level, input logic [15:0] period);
        return 15'(7'(level >> (PF - 6)) * 8'(period >> 8));
    endfunction

    logic [14:0] upper_steps, lower_steps, time_steps;

    assign upper_steps = level_steps(upper, reciprocal_period);
    assign lower_steps = level_steps(lower, reciprocal_period);
    assign time_steps = {since_rise, 5'd0};

    always_comb begin
        if (upper < 0)
            above = 1'b1;
        else if (upper >= $signed({1'b0, ONE}))
            above = 1'b0;
        else
            above = time_steps > upper_steps;
        if (lower <= 0)
            below = 1'b0;
        else if (lower > $signed({1'b0, ONE}))
            below = 1'b1;
        else
            below = time_steps < lower_steps;
        slip = !decide ? 2'sd0 : above ? -2'sd1 : below ? 2'sd1 : 2'sd0;
    end

    // Form the base, the error and the next reference phase
    // PHR keeps the fraction PHASE_OFFSET from the first sample on, so the base has the
    // same fraction and only its whole cycles change. A slip moves PHR rather than the
    // stored phase. The retimer can count one cycle more or less than the TDC for many
    // samples, and a slip kept in the stored phase would be taken again on every sample
    // until ACQ falls, when PHE would step by a whole cycle.
    logic [W-1:0] reference, jump, measured;

    assign reference = phr_q + {n, {PF{1'b0}}};
    assign base_cycles = align ? 6'sd0 : 6'(reference[W-1:PF] - phv + 6'd1);
    assign phe = W'(error_total >> (X - W)) - (W'(slip) << PF);
    assign jump = align ? '0 : W'(slip) << PF;
    assign measured = W'(measured_total >> (X - W));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phr_q <= '0;
            measured_q <= '0;
            increment_q <= '0;
            have_measured_q <= 1'b0;
            have_increment_q <= 1'b0;
        end else if (enable) begin
            phr_q <= align ? phv_less_one + W'(PHASE_OFFSET) - (W'(slip) << PF) : reference - jump;
            measured_q <= measured;
            increment_q <= W'(increment_total >> (X - W)) + jump;
            have_measured_q <= 1'b1;
            have_increment_q <= have_measured_q;
        end
    end

endmodule
