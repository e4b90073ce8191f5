// PI loop filter
`timescale 1ps/1fs

module loop_filter #(
    parameter int PF = 12,
    parameter logic [PF-1:0] PHASE_OFFSET = 1 << (PF - 1)
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              enable,
    input  logic [8:0]        preset_code,
    input  logic signed [5:0] base_cycles,
    input  logic signed [1:0] slip,
    input  logic [8:0]        since_rise,
    input  logic [26:0]       integral_weight,
    input  logic [31:0]       code_weight,
    input  logic [15:0]       gain,
    output logic [8:0]        fine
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

    // Scale the gains to one cycle
    logic [SW-1:0] cycle_integral, cycle_code, minus_integral, minus_code, pending_row;

    assign cycle_integral = SW'(gain_q) << GS;
    assign cycle_code = SW'(gain_pi_q) << GS;
    assign minus_integral = -cycle_integral;
    assign minus_code = -cycle_code;
    assign pending_row = (pending_q == 2'sd1) ? cycle_integral
                       : (pending_q == -2'sd1) ? minus_integral : '0;

    // Lay out the rows known early
    // The integrator carries the slip of the previous sample. The rows of -G * base_cycles
    // treat every bit as positive, and the sign bit, which weighs -2^5, gets a row of
    // +2^6 * G to make up the difference.
    logic [10*SW-1:0] early_integral_rows, early_code_rows;
    logic             base_sign;

    assign base_sign = base_cycles[5];
    assign early_integral_rows[3*SW-1:0] = {offset_integral_q, pending_row, SW'(integral_q)};
    assign early_code_rows[3*SW-1:0] = {offset_code_q, pending_row, SW'(integral_q)};
    assign early_integral_rows[9*SW +: SW] = base_sign ? cycle_integral << 6 : '0;
    assign early_code_rows[9*SW +: SW] = base_sign ? cycle_code << 6 : '0;

    for (genvar j = 0; j < 6; j++) begin : base_row
        assign early_integral_rows[(3+j)*SW +: SW] = base_cycles[j] ? minus_integral << j : '0;
        assign early_code_rows[(3+j)*SW +: SW] = base_cycles[j] ? minus_code << j : '0;
    end

    logic [SW-1:0] early_integral_sum, early_integral_carry, early_code_sum, early_code_carry;

    carry_save #(.WIDTH(SW), .ROWS(10)) early_integral (
        .rows(early_integral_rows), .sum(early_integral_sum), .carry(early_integral_carry));
    carry_save #(.WIDTH(SW), .ROWS(10)) early_code (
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
            offset_integral_q <= -((SW'(gain) * SW'(PHASE_OFFSET)) << 2);
            offset_code_q <= HALF_CODE - ((SW'(gain) * SW'(PHASE_OFFSET) * SW'(41)) << 2);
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

    assign fine = fine_q;

endmodule
