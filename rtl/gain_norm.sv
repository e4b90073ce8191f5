// Gain normalisation
`timescale 1ps/1fs

module gain_norm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        load,
    input  logic [3:0]  n,
    input  logic [5:0]  band,
    input  logic [22:0] band_sum,
    input  logic [15:0] nominal_gain,
    input  logic        valid,
    input  logic [17:0] phase,
    input  logic [15:0] period,
    output logic [5:0]  coarse,
    output logic [8:0]  fine,
    output logic        done,
    output logic        fail,
    output logic [15:0] gain,
    output logic [8:0]  preset,
    output logic [1:0]  step_valid,
    output logic [8:0]  step_below,
    output logic [8:0]  step_above,
    output logic [15:0] period_preset
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] FIRST = 4'd1;
    localparam logic [3:0] SLOW = 4'd2;
    localparam logic [3:0] FAST = 4'd3;
    localparam logic [3:0] DIVIDE = 4'd4;
    localparam logic [3:0] CENTRE = 4'd5;
    localparam logic [3:0] ABOVE = 4'd6;
    localparam logic [3:0] ABOVE_CODE = 4'd7;
    localparam logic [3:0] BELOW = 4'd8;
    localparam logic [3:0] BELOW_CODE = 4'd9;
    localparam logic [3:0] FINISH = 4'd10;

    // Smallest phase difference that U12.4 can normalise, 2^27 / 2^11 being 0x10000
    localparam logic [22:0] LEAST_DIFFERENCE = 23'd2049;

    logic [3:0]  state_q;
    logic [4:0]  count_q;
    logic [5:0]  coarse_q;
    logic [8:0]  fine_q, first_q, preset_q, step_below_q, step_above_q;
    logic [1:0]  step_valid_q;
    logic [15:0] gain_q;
    logic [22:0] slow_sum_q, divisor_q;
    logic [23:0] remainder_q;
    logic        done_q, fail_q, meter_start_q, long_q;
    logic [21:0] period_sum_q;
    logic [15:0] period_preset_q;

    logic        meter_done, summing;
    logic [22:0] sum;

    phase_meter meter (
        .clk(clk),
        .rst_n(rst_n),
        .start(meter_start_q),
        .long_window(long_q),
        .valid(valid),
        .phase(phase),
        .done(meter_done),
        .summing(summing),
        .sum(sum)
    );

    // Multiply a frequency error by a gain, one register on each side
    // The error is in 2^-12 cycle over the window and is limited to +-2^20, which is more
    // than a whole band at any gain.
    logic signed [20:0] error_q;
    logic [15:0]        factor_q;
    logic signed [37:0] product_q;

    function automatic logic signed [20:0] limit_error(input logic [22:0] measured, input logic [22:0] target);
        logic signed [23:0] difference;
        difference = $signed({1'b0, measured}) - $signed({1'b0, target});
        if (difference > 24'sd1048575)
            return 21'sd1048575;
        else if (difference < -24'sd1048575)
            return -21'sd1048575;
        return difference[20:0];
    endfunction

    // Round the product to a code offset
    // The shift is 20 for a 16-cycle window and 21 for a 32-cycle one.
    function automatic logic signed [11:0] code_offset(input logic signed [37:0] value, input int shift);
        logic signed [37:0] rounded;
        rounded = (value + (38'sd1 <<< (shift - 1))) >>> shift;
        if (rounded > 38'sd2047)
            return 12'sd2047;
        else if (rounded < -38'sd2047)
            return -12'sd2047;
        return rounded[11:0];
    endfunction

    function automatic logic [8:0] clamp_code(input logic signed [12:0] value, input logic [8:0] low,
                                              input logic [8:0] high);
        if (value < $signed({4'b0, low}))
            return low;
        else if (value > $signed({4'b0, high}))
            return high;
        return value[8:0];
    endfunction

    logic [22:0] target_short, target_long, centre_sum;
    logic signed [12:0] code_short, code_long, neighbour, step;

    assign target_short = {3'b0, n, 16'd0};
    assign target_long = {2'b0, n, 17'd0};
    assign centre_sum = 23'(({1'b0, slow_sum_q} + {1'b0, sum}) >> 1);
    assign code_short = 13'(code_offset(product_q, 20));
    assign code_long = 13'(code_offset(product_q, 21));
    assign neighbour = 13'sd256 + code_short;

    // Scale the mean period estimate of the two trials to the target frequency
    // The decoder loads every pair while the codes are held, so the estimate at each summed
    // sample is the last pair seen, at the band and near the target. The mean is multiplied
    // by the centre's frequency over the target's, 1 + error / (N 2^17), in two passes of the
    // multiplier during the division.
    logic [15:0]        period_average, reciprocal_n;
    logic signed [20:0] period_scaled;
    logic signed [37:0] period_rounded;
    logic signed [17:0] period_next;

    assign period_average = 16'((period_sum_q + 22'd32) >> 6);
    assign period_scaled = limit_product(product_q >>> 15);
    assign period_rounded = (product_q + (38'sd1 <<< 19)) >>> 20;
    assign period_next = $signed({2'b0, period_average}) + 18'(period_rounded);

    function automatic logic signed [20:0] limit_product(input logic signed [37:0] value);
        if (value > 38'sd1048575)
            return 21'sd1048575;
        else if (value < -38'sd1048575)
            return -21'sd1048575;
        return value[20:0];
    endfunction

    always_comb begin
        case (n)
            4'd8: reciprocal_n = 16'd32768;
            4'd9: reciprocal_n = 16'd29127;
            4'd11: reciprocal_n = 16'd23831;
            4'd12: reciprocal_n = 16'd21845;
            default: reciprocal_n = 16'd26214;
        endcase
    end

    // Divide 2^27 by the phase difference one quotient bit a cycle
    logic [23:0] shifted;

    assign shifted = {remainder_q[22:0], 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= IDLE;
            count_q <= '0;
            coarse_q <= 6'd32;
            fine_q <= 9'd256;
            first_q <= 9'd256;
            preset_q <= 9'd256;
            step_below_q <= '0;
            step_above_q <= '0;
            step_valid_q <= '0;
            gain_q <= '0;
            slow_sum_q <= '0;
            divisor_q <= '0;
            remainder_q <= '0;
            done_q <= 1'b0;
            fail_q <= 1'b0;
            meter_start_q <= 1'b0;
            long_q <= 1'b0;
            period_sum_q <= '0;
            period_preset_q <= 16'd10240;
            error_q <= '0;
            factor_q <= '0;
            product_q <= '0;
        end else begin
            meter_start_q <= 1'b0;
            done_q <= 1'b0;
            product_q <= error_q * $signed({1'b0, factor_q});
            count_q <= count_q + 5'd1;
            // Take the band with the search's result, so that COARSE changes only once
            if (load) begin
                coarse_q <= band;
                fine_q <= 9'd256;
            end
            if (start) begin
                state_q <= FIRST;
                count_q <= '0;
                coarse_q <= band;
                fine_q <= 9'd256;
                fail_q <= 1'b0;
                step_valid_q <= '0;
                period_sum_q <= '0;
                error_q <= limit_error(band_sum, target_short);
                factor_q <= nominal_gain;
            end else begin
                case (state_q)
                    FIRST: if (count_q == 5'd1) begin
                        // Estimate the preset from the band's mid frequency and the nominal gain
                        first_q <= clamp_code(code_short + 13'sd256, 9'd32, 9'd479);
                        fine_q <= clamp_code(code_short + 13'sd288, 9'd64, 9'd511);
                        long_q <= 1'b1;
                        meter_start_q <= 1'b1;
                        state_q <= SLOW;
                    end
                    SLOW, FAST: if (summing)
                        period_sum_q <= period_sum_q + 22'(period);
                    default: ;
                endcase
                case (state_q)
                    SLOW: if (meter_done) begin
                        slow_sum_q <= sum;
                        fine_q <= first_q - 9'd32;
                        meter_start_q <= 1'b1;
                        state_q <= FAST;
                    end
                    FAST: if (meter_done) begin
                        fine_q <= first_q;
                        divisor_q <= sum - slow_sum_q;
                        remainder_q <= 24'd2048;
                        error_q <= limit_error(centre_sum, target_long);
                        count_q <= '0;
                        if (sum <= slow_sum_q || sum - slow_sum_q < LEAST_DIFFERENCE) begin
                            fail_q <= 1'b1;
                            done_q <= 1'b1;
                            state_q <= FINISH;
                        end else begin
                            gain_q <= '0;
                            state_q <= DIVIDE;
                        end
                    end
                    DIVIDE: begin
                        // Scale the period beside the division, then restore the centre's error
                        case (count_q)
                            5'd0: factor_q <= period_average;
                            5'd2: begin
                                error_q <= period_scaled;
                                factor_q <= reciprocal_n;
                            end
                            5'd4: period_preset_q <= period_next < 18'sd2048 ? 16'd2048
                                                   : period_next > 18'sd32767 ? 16'd32767 : period_next[15:0];
                            5'd5: error_q <= limit_error(centre_sum, target_long);
                            default: ;
                        endcase
                        if (shifted >= {1'b0, divisor_q}) begin
                            remainder_q <= shifted - {1'b0, divisor_q};
                            gain_q <= {gain_q[14:0], 1'b1};
                        end else begin
                            remainder_q <= shifted;
                            gain_q <= {gain_q[14:0], 1'b0};
                        end
                        if (count_q == 5'd15) begin
                            count_q <= '0;
                            state_q <= CENTRE;
                        end
                    end
                    CENTRE: begin
                        factor_q <= gain_q;
                        if (count_q == 5'd2) begin
                            // Set the preset from the frequency at the first code and the measured gain
                            preset_q <= clamp_code($signed({4'b0, first_q}) + code_long, 9'd0, 9'd511);
                            fine_q <= clamp_code($signed({4'b0, first_q}) + code_long, 9'd0, 9'd511);
                            long_q <= 1'b0;
                            if (band != 6'd63) begin
                                coarse_q <= band + 6'd1;
                                fine_q <= 9'd256;
                                meter_start_q <= 1'b1;
                                state_q <= ABOVE;
                            end else if (band != 6'd0) begin
                                coarse_q <= band - 6'd1;
                                fine_q <= 9'd256;
                                meter_start_q <= 1'b1;
                                state_q <= BELOW;
                            end else begin
                                done_q <= 1'b1;
                                state_q <= FINISH;
                            end
                        end
                    end
                    ABOVE: if (meter_done) begin
                        error_q <= limit_error(sum, target_short);
                        count_q <= '0;
                        state_q <= ABOVE_CODE;
                    end
                    ABOVE_CODE: if (count_q == 5'd1) begin
                        step_above_q <= step[8:0];
                        step_valid_q[1] <= step > 0 && step < 13'sd512;
                        if (band != 6'd0) begin
                            coarse_q <= band - 6'd1;
                            meter_start_q <= 1'b1;
                            state_q <= BELOW;
                        end else begin
                            coarse_q <= band;
                            fine_q <= preset_q;
                            done_q <= 1'b1;
                            state_q <= FINISH;
                        end
                    end
                    BELOW: if (meter_done) begin
                        error_q <= limit_error(sum, target_short);
                        count_q <= '0;
                        state_q <= BELOW_CODE;
                    end
                    BELOW_CODE: if (count_q == 5'd1) begin
                        step_below_q <= step[8:0];
                        step_valid_q[0] <= step > 0 && step < 13'sd512;
                        coarse_q <= band;
                        fine_q <= preset_q;
                        done_q <= 1'b1;
                        state_q <= FINISH;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Step to a neighbour as the code difference at the target
    // The band above is slower, so it reaches the target at a lower code.
    assign step = state_q == ABOVE_CODE ? $signed({4'b0, preset_q}) - neighbour
                                        : neighbour - $signed({4'b0, preset_q});

    assign coarse = coarse_q;
    assign fine = fine_q;
    assign done = done_q;
    assign fail = fail_q;
    assign gain = gain_q;
    assign preset = preset_q;
    assign step_valid = step_valid_q;
    assign step_below = step_below_q;
    assign step_above = step_above_q;
    assign period_preset = period_preset_q;

endmodule
