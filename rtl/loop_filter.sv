// PI loop filter
`timescale 1ps/1fs

module loop_filter #(
    parameter int PF = 12,
    parameter logic [PF-1:0] PHASE_OFFSET = 1 << (PF - 1)
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              clear,
    input  logic              enable,
    input  logic [8:0]        preset_code,
    input  logic signed [5:0] base_cycles,
    input  logic signed [1:0] slip,
    input  logic [8:0]        since_rise,
    input  logic [26:0]       integral_weight,
    input  logic [31:0]       code_weight,
    input  logic [15:0]       gain,
    input  logic signed [PF:0] dither_next = '0,
    input  logic              track_en,
    input  logic [3:0]        n,
    input  logic [5:0]        band,
    input  logic              step_load,
    input  logic [1:0]        step_valid,
    input  logic [8:0]        step_below,
    input  logic [8:0]        step_above,
    output logic [8:0]        fine,
    output logic              band_up,
    output logic              band_down,
    output logic signed [15:0] gain_correction
);

    // Work in units of 2^-26 fine LSB, where rho * G * PHE is G * PHE in its own LSB
    // (2^-4 times 2^-12) shifted up by 2, and (alpha + rho) * G * PHE is 41 times that.
    // The error is taken apart as PHE = base_cycles + PHASE_OFFSET - slip - since_rise * R,
    // and since_rise * G * R comes from the decoder's weights. The largest code sum, at G = 4095.94,
    // T = 8 steps, base_cycles = -32 and since_rise = 511, stays under 2^41.4, so SW = 44
    // bits hold every sum with its sign.
    localparam int IF = PF + 14;
    localparam int SW = IF + 18;
    localparam int GS = PF + 2;
    localparam logic [SW-1:0] CODE_MAX = (SW'(512) << IF) - 1;
    localparam logic [SW-1:0] HALF_CODE = SW'(1) << (IF - 1);

    logic [8+IF:0]     integral_q;
    logic signed [1:0] pending_q;
    logic [8:0]        fine_q;
    logic [15:0]       gain_q;
    logic [21:0]       gain_pi_q;
    logic [SW-1:0]     offset_integral_q, offset_code_q;

    // Add the next sample's dither to PHASE_OFFSET
    // The offset rows are registered a cycle ahead, so they take the dither that the
    // phase detector will use on the next enabled edge.
    logic signed [PF+1:0] offset_total;
    logic [SW-1:0]        offset_wide;

    assign offset_total = $signed({2'b0, PHASE_OFFSET}) + dither_next;
    assign offset_wide = SW'(offset_total);

    // Scale the gains to one cycle
    logic [SW-1:0] cycle_integral, cycle_code, minus_integral, minus_code, pending_row;

    assign cycle_integral = SW'(gain_q) << GS;
    assign cycle_code = SW'(gain_pi_q) << GS;
    assign minus_integral = -cycle_integral;
    assign minus_code = -cycle_code;
    assign pending_row = (pending_q == 2'sd1) ? cycle_integral
                       : (pending_q == -2'sd1) ? minus_integral : '0;

    // Move the state by a band step
    // The step is chosen a cycle ahead and enters as an early row, so the band change
    // adds nothing to the path from the TDC fraction. The row is selected by the flops
    // alone, because the sums are used only on enabled edges.
    logic          shift_up_q, shift_down_q;
    logic [8:0]    shift_amount_q;
    logic [SW-1:0] shift_row;

    assign band_up = shift_up_q & enable;
    assign band_down = shift_down_q & enable;
    assign shift_row = shift_up_q ? -(SW'(shift_amount_q) << IF)
                     : shift_down_q ? SW'(shift_amount_q) << IF : '0;

    // Lay out the rows known early
    // The integrator carries the slip of the previous sample. The rows of -G * base_cycles
    // treat every bit as positive, and the sign bit, which weighs -2^5, gets a row of
    // +2^6 * G to make up the difference.
    logic [11*SW-1:0] early_integral_rows, early_code_rows;
    logic             base_sign;

    assign base_sign = base_cycles[5];
    assign early_integral_rows[3*SW-1:0] = {offset_integral_q, pending_row, SW'(integral_q)};
    assign early_code_rows[3*SW-1:0] = {offset_code_q, pending_row, SW'(integral_q)};
    assign early_integral_rows[9*SW +: SW] = base_sign ? cycle_integral << 6 : '0;
    assign early_code_rows[9*SW +: SW] = base_sign ? cycle_code << 6 : '0;
    assign early_integral_rows[10*SW +: SW] = shift_row;
    assign early_code_rows[10*SW +: SW] = shift_row;

    for (genvar j = 0; j < 6; j++) begin : base_row
        assign early_integral_rows[(3+j)*SW +: SW] = base_cycles[j] ? minus_integral << j : '0;
        assign early_code_rows[(3+j)*SW +: SW] = base_cycles[j] ? minus_code << j : '0;
    end

    logic [SW-1:0] early_integral_sum, early_integral_carry, early_code_sum, early_code_carry;

    carry_save #(.WIDTH(SW), .ROWS(11)) early_integral (
        .rows(early_integral_rows), .sum(early_integral_sum), .carry(early_integral_carry));
    carry_save #(.WIDTH(SW), .ROWS(11)) early_code (
        .rows(early_code_rows), .sum(early_code_sum), .carry(early_code_carry));

    // Add the TDC fraction rows
    logic [11*SW-1:0] integral_rows, code_rows;

    for (genvar j = 0; j < 9; j++) begin : fraction_row
        assign integral_rows[j*SW +: SW] = since_rise[j] ? SW'(integral_weight) << j : '0;
        assign code_rows[j*SW +: SW] = since_rise[j] ? SW'(code_weight) << j : '0;
    end

    assign integral_rows[9*SW +: 2*SW] = {early_integral_carry, early_integral_sum};
    assign code_rows[9*SW +: 2*SW] = {early_code_carry, early_code_sum};

    logic [SW-1:0] integral_sum, integral_carry, code_sum, code_carry;

    carry_save #(.WIDTH(SW), .ROWS(11)) late_integral (
        .rows(integral_rows), .sum(integral_sum), .carry(integral_carry));
    carry_save #(.WIDTH(SW), .ROWS(11)) late_code (
        .rows(code_rows), .sum(code_sum), .carry(code_carry));

    // Clamp the integrator to [0, 512) against windup
    // The slip of this sample reaches the integrator on the next cycle, so the stored
    // value can pass the fine range by one slip term before it is clamped.
    logic [SW-1:0] integral_total, integral;

    assign integral_total = integral_sum + integral_carry;
    assign integral = integral_total[SW-1] ? '0 : |integral_total[SW-2:IF+9] ? CODE_MAX : integral_total;

    // Form the code for each possible slip, then choose
    // The slip is decided late, so the three codes are summed in parallel.
    // The DCO slows as its code rises, so a positive error lowers the code.
    logic [SW-1:0] code_total [3];
    logic [8:0]    fine_next [3];

    assign code_total[0] = code_sum + code_carry + minus_code;
    assign code_total[1] = code_sum + code_carry;
    assign code_total[2] = code_sum + code_carry + cycle_code;

    for (genvar i = 0; i < 3; i++) begin : candidate
        assign fine_next[i] = code_total[i][SW-1] ? 9'd0
                            : |code_total[i][SW-2:IF+9] ? 9'd511 : code_total[i][IF+8:IF];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_q <= (9 + IF)'(256) << IF;
            pending_q <= 2'sd0;
            fine_q <= 9'd256;
            gain_q <= '0;
            gain_pi_q <= '0;
            offset_integral_q <= '0;
            offset_code_q <= HALF_CODE;
        end else begin
            gain_q <= gain;
            gain_pi_q <= gain * 22'd41;
            offset_integral_q <= -((SW'(gain) * offset_wide) << 2);
            offset_code_q <= HALF_CODE - ((SW'(gain) * offset_wide * SW'(41)) << 2);
            if (load) begin
                integral_q <= {preset_code, {IF{1'b0}}};
                pending_q <= 2'sd0;
                fine_q <= preset_code;
            end else if (enable) begin
                integral_q <= (9 + IF)'(integral);
                pending_q <= slip;
                fine_q <= (slip == 2'sd1) ? fine_next[2] : (slip == -2'sd1) ? fine_next[0] : fine_next[1];
            end
        end
    end

    // Track the band near the rails
    // Entry b of the table is the step from band b to band b + 1 in fine LSBs. A band
    // change waits SETTLE cycles after the last one and after the load, long enough to
    // learn a step over WINDOW cycles and then measure the drift over the next WINDOW.
    localparam logic [8:0] RAIL_LOW = 9'd32;
    localparam logic [8:0] RAIL_HIGH = 9'd480;
    localparam int WINDOW = 128;
    localparam logic [8:0] SETTLE = 9'(2 * WINDOW);

    logic [8:0]         step_table [64];
    logic [63:0]        step_known_q;
    logic [8:0]         default_step_q, learn_step_q, learn_base_q, base_code_q;
    logic [8:0]         settle_q;
    logic               learning_q, learn_up_q, correct_q;
    logic [5:0]         learn_boundary_q;
    logic signed [12:0] offset_q, delta_q;

    logic       near_high, near_low, step_now, learn_now;
    logic [5:0] boundary;
    logic [8:0] step_size;

    assign near_high = fine_q >= RAIL_HIGH && band != 6'd63;
    assign near_low = fine_q < RAIL_LOW && band != 6'd0;
    assign step_now = track_en & settle_q == SETTLE & ~shift_up_q & ~shift_down_q & (near_high | near_low);
    assign boundary = near_high ? band : band - 6'd1;
    assign step_size = step_known_q[boundary] ? step_table[boundary] : default_step_q;
    assign learn_now = learning_q && settle_q == 9'(WINDOW + 1);

    // Sample the integrator every WINDOW cycles for its drift
    logic [6:0]         trend_count_q;
    logic [8:0]         trend_last_q, trend_first_q, integral_code;
    logic signed [9:0]  drift, learn_drift_q;

    assign integral_code = integral_q[IF+8:IF];
    assign drift = $signed({1'b0, trend_last_q}) - $signed({1'b0, trend_first_q});

    // Learn an unknown step from the integrator
    // What the integrator moves in the WINDOW cycles after the change, less the drift of
    // the WINDOW cycles before it, is the error of the step used.
    logic signed [11:0] learned_wide;
    logic [8:0]         learned;

    assign learned_wide = learn_up_q
        ? $signed({3'b0, learn_step_q}) + $signed({3'b0, learn_base_q}) - $signed({3'b0, integral_code})
          + 12'(learn_drift_q)
        : $signed({3'b0, learn_step_q}) + $signed({3'b0, integral_code}) - $signed({3'b0, learn_base_q})
          - 12'(learn_drift_q);
    assign learned = learned_wide < 12'sd1 ? 9'd1 : learned_wide > 12'sd511 ? 9'd511 : learned_wide[8:0];

    // Correct the gain for the capacitance added since calibration
    // The ring's total load is about N * G fine LSBs, so the gain in LSB per cycle grows
    // by the code change over N. The product is 16 times that, in U12.4.
    logic [13:0]        reciprocal_n;
    logic signed [27:0] correction_product;

    always_comb begin
        case (n)
            4'd8: reciprocal_n = 14'd8192;
            4'd9: reciprocal_n = 14'd7282;
            4'd11: reciprocal_n = 14'd5958;
            4'd12: reciprocal_n = 14'd5461;
            default: reciprocal_n = 14'd6554;
        endcase
    end

    assign correction_product = delta_q * $signed({1'b0, reciprocal_n});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_up_q <= 1'b0;
            shift_down_q <= 1'b0;
            shift_amount_q <= '0;
            step_known_q <= '0;
            default_step_q <= 9'd256;
            settle_q <= '0;
            learning_q <= 1'b0;
            learn_up_q <= 1'b0;
            learn_boundary_q <= '0;
            learn_step_q <= '0;
            learn_base_q <= '0;
            learn_drift_q <= '0;
            trend_count_q <= '0;
            trend_first_q <= '0;
            trend_last_q <= '0;
            base_code_q <= 9'd256;
            offset_q <= '0;
            delta_q <= '0;
            correct_q <= 1'b0;
            gain_correction <= '0;
        end else begin
            if (clear)
                step_known_q <= '0;
            if (load) begin
                shift_up_q <= 1'b0;
                shift_down_q <= 1'b0;
                settle_q <= '0;
                learning_q <= 1'b0;
                base_code_q <= preset_code;
                offset_q <= '0;
                correct_q <= 1'b0;
                gain_correction <= '0;
                if (step_load) begin
                    if (step_valid[0] && band != 6'd0)
                        step_known_q[band - 6'd1] <= 1'b1;
                    if (step_valid[1] && band != 6'd63)
                        step_known_q[band] <= 1'b1;
                    if (step_valid[1])
                        default_step_q <= step_above;
                    else if (step_valid[0])
                        default_step_q <= step_below;
                end
            end else if (enable) begin
                shift_up_q <= step_now & near_high;
                shift_down_q <= step_now & ~near_high;
                if (step_now) begin
                    shift_amount_q <= step_size;
                    settle_q <= '0;
                    delta_q <= $signed({4'b0, fine_q}) + offset_q - $signed({4'b0, base_code_q});
                    learning_q <= ~step_known_q[boundary];
                    learn_up_q <= near_high;
                    learn_boundary_q <= boundary;
                    learn_step_q <= step_size;
                    learn_drift_q <= drift;
                end else if (settle_q != SETTLE) begin
                    settle_q <= settle_q + 9'd1;
                end
                trend_count_q <= trend_count_q + 7'd1;
                if (trend_count_q == 7'(WINDOW - 1)) begin
                    trend_first_q <= trend_last_q;
                    trend_last_q <= integral_code;
                end
                if (band_up | band_down) begin
                    offset_q <= band_up ? offset_q + $signed({4'b0, shift_amount_q})
                                        : offset_q - $signed({4'b0, shift_amount_q});
                    learn_base_q <= integral[IF+8:IF];
                    correct_q <= 1'b1;
                end
                if (correct_q) begin
                    gain_correction <= 16'(correction_product >>> 12);
                    correct_q <= 1'b0;
                end
                if (learn_now) begin
                    step_known_q[learn_boundary_q] <= 1'b1;
                    learning_q <= 1'b0;
                end
            end
        end
    end

    // Write the step table
    // The table has no reset, because an entry is read only once its known bit is set.
    always_ff @(posedge clk) begin
        if (load && step_load) begin
            if (step_valid[0] && band != 6'd0)
                step_table[band - 6'd1] <= step_below;
            if (step_valid[1] && band != 6'd63)
                step_table[band] <= step_above;
        end else if (enable && learn_now) begin
            step_table[learn_boundary_q] <= learned;
        end
    end

    assign fine = fine_q;

endmodule
