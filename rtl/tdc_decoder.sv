// TDC decoder
`timescale 1ps/1fs

module tdc_decoder #(
    parameter int NT = 80,
    parameter int PF = 12,
    parameter logic [15:0] DEFAULT_PERIOD = 16'd10240
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          load,
    input  logic          enable,
    input  logic          hold,
    input  logic          preset_en,
    input  logic [15:0]   preset_period,
    input  logic [15:0]   gain,
    input  logic [NT-1:0] word,
    output logic [8:0]    since_rise,
    output logic [15:0]   reciprocal_period,
    output logic [26:0]   fraction_sum,
    output logic [26:0]   fraction_carry,
    output logic [PF:0]   eps,
    output logic [26:0]   integral_weight,
    output logic [31:0]   code_weight,
    output logic          ready,
    output logic [15:0]   period,
    output logic [17:0]   reciprocal
);

    localparam int IW = $clog2(NT);
    localparam int SPAN = NT + 64;
    localparam int SW = $clog2(SPAN);
    localparam int RF = 20;
    localparam int LOW = 8;
    localparam int HIGH = 128;

    logic [NT-1:0] clean, rise, fall, rise_first_hot, fall_first_hot;
    logic [IW-1:0] rise_first, rise_second, fall_first, fall_second;
    logic          rise_found, rise_pair, fall_found, fall_pair, edge_seen;

    logic [25:0]   average_q;
    logic [15:0]   period_q;
    logic          seeded_q;
    logic [17:0]   reciprocal_q;
    logic [15:0]   reciprocal_period_q;
    logic [8:0]    since_rise_q;
    logic [26:0]   integral_weight_q;
    logic [31:0]   code_weight_q;

    // Find the lowest set bit by a tree of halves, returning {found, index}
    function automatic logic [SW:0] first_set(input logic [SPAN-1:0] bits);
        logic [(1<<SW)-1:0] found;
        logic [SW-1:0]      index [1<<SW];
        found = (1 << SW)'(bits);
        for (int k = 0; k < (1 << SW); k++)
            index[k] = '0;
        for (int level = 0; level < SW; level++) begin
            for (int k = 0; k < ((1 << SW) >> (level + 1)); k++) begin
                index[k] = found[2*k] ? index[2*k] : index[2*k+1] | SW'(1 << level);
                found[k] = found[2*k] | found[2*k+1];
            end
        end
        return {found[0], index[0]};
    endfunction

    // Remove single bubbles
    assign clean[0] = word[0];
    assign clean[NT-1] = word[NT-1];
    for (genvar k = 1; k < NT - 1; k++) begin : bubble
        assign clean[k] = (word[k-1] & word[k]) | (word[k] & word[k+1]) | (word[k-1] & word[k+1]);
    end

    // Mark edges going up in k
    assign rise = {clean[NT-2:0] & ~clean[NT-1:1], 1'b0};
    assign fall = {~clean[NT-2:0] & clean[NT-1:1], 1'b0};

    // Find the first two edges of each polarity
    // The falling edges are also searched shifted by half the estimated period, which
    // gives the fallback time below without an adder after the search. The second edges
    // only feed the period estimate, so they may wait on the first.
    logic [6:0]      half_period;
    logic [SPAN-1:0] fall_shifted;
    logic [SW-1:0]   fall_late;
    logic [SW-1:0]   rise_first_wide, rise_second_wide, fall_first_wide, fall_second_wide;

    assign half_period = (period_q[15:8] > 8'd127) ? 7'd63 : 7'(period_q[15:9]);
    assign fall_shifted = SPAN'(fall) << half_period;

    assign rise_first_hot = rise & (~rise + 1'b1);
    assign fall_first_hot = fall & (~fall + 1'b1);
    assign {rise_found, rise_first_wide} = first_set(SPAN'(rise));
    assign {fall_found, fall_first_wide} = first_set(SPAN'(fall));
    assign {rise_pair, rise_second_wide} = first_set(SPAN'(rise & ~rise_first_hot));
    assign {fall_pair, fall_second_wide} = first_set(SPAN'(fall & ~fall_first_hot));
    assign fall_late = SW'(first_set(fall_shifted));
    assign rise_first = IW'(rise_first_wide);
    assign rise_second = IW'(rise_second_wide);
    assign fall_first = IW'(fall_first_wide);
    assign fall_second = IW'(fall_second_wide);
    assign edge_seen = rise_found | fall_found;

    // Measure the period from same-polarity pairs
    // The average keeps ten fraction bits below the estimate, because a pair moves it by
    // 1/1024 of its error, which is under one LSB of the estimate for errors below 4 steps.
    logic [15:0] rise_period, fall_period, measured;
    logic        pair_seen;
    logic signed [26:0] period_error;
    logic [25:0] average_next;

    assign period_q = average_q[25:10];

    always_comb begin
        rise_period = {8'(rise_second - rise_first), 8'd0};
        fall_period = {8'(fall_second - fall_first), 8'd0};
        pair_seen = rise_pair | fall_pair;
        if (rise_pair & fall_pair)
            measured = 16'(({1'b0, rise_period} + {1'b0, fall_period}) >> 1);
        else if (rise_pair)
            measured = rise_period;
        else
            measured = fall_period;
        period_error = $signed({1'b0, measured, 10'd0}) - $signed({1'b0, average_q});
        average_next = 26'($signed({1'b0, average_q}) + ((period_error + 27'sd512) >>> 10));
    end

    // Catch an estimate that is too short for the word
    // A band trial can start with the estimate of a faster band and see no same-polarity
    // pair for a whole trial, which at 2 GHz and ff happens while the edge lies more than
    // 15 steps from FREF. F then reaches 1 and the phase stops, so a trial reads whole cycles.
    // While the codes are held, an estimate that is at or below the time since the rising
    // edge, or short of a second edge of either polarity that the span would show, is
    // replaced by twice the spacing of the first rising and falling edges, which are
    // adjacent. That assumes a duty cycle near 50%, and the next pair replaces it.
    logic [7:0]  period_whole;
    logic [IW-1:0] half_spacing;
    logic        too_short;
    logic [15:0] spaced;

    assign period_whole = period_q[15:8];
    assign half_spacing = rise_first > fall_first ? rise_first - fall_first : fall_first - rise_first;
    assign spaced = {7'(half_spacing), 9'd0};
    assign too_short = rise_found && fall_found && !pair_seen
                     && ({1'b0, rise_first} >= {1'b0, period_whole}
                         || 9'(NT) - 9'(rise_first) > {1'b0, period_whole} + 9'd1
                         || 9'(NT) - 9'(fall_first) > {1'b0, period_whole} + 9'd1);

    // Time since the last rising edge, in U8.1
    // With no rising edge in the word, the rising edge is taken half an estimated period
    // beyond the first falling edge, which assumes a CKV duty cycle near 50%. The time is
    // held when the word has no edge.
    logic [8:0] rise_time, fall_time;

    assign rise_time = {8'(rise_first), 1'b0};
    assign fall_time = {8'(fall_late), period_q[8]};
    assign since_rise = !edge_seen ? since_rise_q : rise_found ? rise_time : fall_time;

    // Form F = since_rise * R in carry-save form, in units of 2^-21 cycle
    // Every user of F adds it into its own sum, so the product is built only once.
    logic [9*27-1:0] fraction_rows;

    for (genvar j = 0; j < 9; j++) begin : fraction_row
        assign fraction_rows[j*27 +: 27] = since_rise[j] ? 27'(reciprocal_q) << j : '0;
    end

    carry_save #(.WIDTH(27), .ROWS(9)) fraction_tree (
        .rows(fraction_rows), .sum(fraction_sum), .carry(fraction_carry));

    // Show eps = 1 - F, rounded as in the phase detector and limited to [0, 1]
    logic [28:0] eps_scaled;

    assign eps_scaled = (29'd1 << (RF + 1)) + 29'd255 - 29'(fraction_sum) - 29'(fraction_carry);
    assign eps = eps_scaled[28] ? '0 : (PF + 1)'(eps_scaled >> (RF + 1 - PF));

    // Tabulate 2^20 / T at whole steps
    logic [17:0] knots [LOW:HIGH];
    for (genvar i = LOW; i <= HIGH; i++) begin : knot
        assign knots[i] = 18'((2 ** (RF + 1) / i + 1) / 2);
    end

    // Interpolate the reciprocal of the previous estimate
    // The reciprocal and the weights trail the estimate by two cycles to keep them off the
    // sample path. Their registers have no reset, so that on the two synchroniser edges
    // before release they already take the presets, which the first sample then uses.
    logic [15:0] source, clamped, period_first_q;
    logic [6:0]  index;
    logic [7:0]  step_fraction;
    logic [17:0] upper, lower, reciprocal_next, reciprocal_first_q;
    logic [25:0] correction;
    logic        seeded_late_q;

    assign source = load ? (preset_en ? preset_period : DEFAULT_PERIOD) : period_q;
    assign clamped = (source < 16'(LOW << 8)) ? 16'(LOW << 8)
                   : (source >= 16'(HIGH << 8)) ? 16'((HIGH << 8) - 1) : source;
    assign index = 7'(clamped >> 8);
    assign step_fraction = 8'(clamped);
    assign upper = knots[index];
    assign lower = knots[index + 8'd1];
    assign correction = (upper - lower) * step_fraction + 26'd128;
    assign reciprocal_next = upper - 18'(correction >> 8);

    // Weigh one half step in fine-code units of 2^-26
    // The integral weight is G * R / 2^7, with G the U12.4 code, and the code weight is
    // 41 times it, for the rho and alpha + rho paths of the filter. At the top gain and
    // T = 8 steps they reach just under 2^26 and 2^31.4.
    logic [33:0] gain_product;
    logic [39:0] gain_product_pi;

    assign gain_product = gain * reciprocal_first_q + 34'd64;
    assign gain_product_pi = gain * 40'd41 * reciprocal_first_q + 40'd64;

    always_ff @(posedge clk) begin
        reciprocal_first_q <= reciprocal_next;
        period_first_q <= clamped;
        reciprocal_q <= reciprocal_first_q;
        reciprocal_period_q <= period_first_q;
        integral_weight_q <= 27'(gain_product >> 7);
        code_weight_q <= 32'(gain_product_pi >> 7);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seeded_late_q <= 1'b0;
            ready <= 1'b0;
        end else begin
            seeded_late_q <= seeded_q;
            ready <= load ? preset_en : seeded_late_q;
        end
    end

    // Track the period estimate
    // A period is loaded directly while unseeded, then averaged over 1,024 pairs, and it
    // keeps its value only on a word without a pair. While the codes are held for
    // calibration every pair is loaded directly, because the trials change the frequency
    // faster than the average would follow.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            average_q <= {DEFAULT_PERIOD, 10'd0};
            seeded_q <= 1'b0;
            since_rise_q <= '0;
        end else if (load) begin
            average_q <= {preset_en ? preset_period : DEFAULT_PERIOD, 10'd0};
            seeded_q <= preset_en;
            since_rise_q <= '0;
        end else if (enable) begin
            since_rise_q <= since_rise;
            if (pair_seen) begin
                average_q <= seeded_q && !hold ? average_next : {measured, 10'd0};
                seeded_q <= 1'b1;
            end else if (hold && too_short) begin
                average_q <= {spaced, 10'd0};
            end
        end
    end

    assign reciprocal_period = reciprocal_period_q;
    assign integral_weight = integral_weight_q;
    assign code_weight = code_weight_q;
    assign period = period_q;
    assign reciprocal = reciprocal_q;

endmodule
