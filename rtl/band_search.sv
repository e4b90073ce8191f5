// Coarse band search
`timescale 1ps/1fs

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  n,
    input  logic        valid,
    input  logic [17:0] phase,
    output logic [5:0]  coarse,
    output logic [8:0]  fine,
    output logic        done,
    output logic        fail,
    output logic [22:0] band_sum
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] ADJACENT = 3'd2;
    localparam logic [2:0] RAIL = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;

    logic [2:0]  state_q;
    logic [2:0]  bit_q;
    logic [5:0]  trial_q, result_q;
    logic [8:0]  fine_q;
    logic        done_q, fail_q, meter_start_q;
    logic        fast_valid_q, slow_valid_q;
    logic [5:0]  fast_code_q, slow_code_q;
    logic [22:0] fast_sum_q, slow_sum_q;

    logic        meter_done;
    logic [22:0] sum;

    phase_meter meter (
        .clk(clk),
        .rst_n(rst_n),
        .start(meter_start_q),
        .long_window(1'b0),
        .valid(valid),
        .phase(phase),
        .done(meter_done),
        .summing(),
        .sum(sum)
    );

    // Compare with the target of 16 N cycles
    // The DCO slows as its code rises, so a faster trial keeps its bit.
    logic [22:0] target;
    logic        faster;

    assign target = {3'b0, n, 16'd0};
    assign faster = sum > target;

    // Update the slots with this trial
    logic        fast_valid, slow_valid;
    logic [22:0] fast_sum, slow_sum;
    logic [5:0]  fast_code, slow_code, result;

    always_comb begin
        fast_valid = fast_valid_q | faster;
        slow_valid = slow_valid_q | ~faster;
        fast_sum = faster ? sum : fast_sum_q;
        slow_sum = faster ? slow_sum_q : sum;
        fast_code = faster ? trial_q : fast_code_q;
        slow_code = faster ? slow_code_q : trial_q;
        result = faster ? trial_q : result_q;
    end

    // Pick the nearer of the two bands around the target
    logic [22:0] fast_error, slow_error;
    logic        take_fast;

    assign fast_error = fast_sum - target;
    assign slow_error = target - slow_sum;
    assign take_fast = fast_error <= slow_error;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= IDLE;
            bit_q <= '0;
            trial_q <= 6'd32;
            result_q <= '0;
            fine_q <= 9'd256;
            done_q <= 1'b0;
            fail_q <= 1'b0;
            meter_start_q <= 1'b0;
            fast_valid_q <= 1'b0;
            slow_valid_q <= 1'b0;
            fast_code_q <= '0;
            slow_code_q <= '0;
            fast_sum_q <= '0;
            slow_sum_q <= '0;
        end else begin
            meter_start_q <= 1'b0;
            done_q <= 1'b0;
            if (start) begin
                state_q <= SEARCH;
                bit_q <= 3'd5;
                trial_q <= 6'd32;
                result_q <= '0;
                fine_q <= 9'd256;
                fail_q <= 1'b0;
                meter_start_q <= 1'b1;
                fast_valid_q <= 1'b0;
                slow_valid_q <= 1'b0;
            end else if (meter_done && state_q != IDLE && state_q != FINISH) begin
                meter_start_q <= 1'b1;
                case (state_q)
                    SEARCH: begin
                        fast_valid_q <= fast_valid;
                        slow_valid_q <= slow_valid;
                        fast_sum_q <= fast_sum;
                        slow_sum_q <= slow_sum;
                        fast_code_q <= fast_code;
                        slow_code_q <= slow_code;
                        result_q <= result;
                        if (bit_q == 3'd0) begin
                            // Try the neighbour of the result that the search did not measure
                            state_q <= ADJACENT;
                            trial_q <= result[0] && result != 6'd63 ? result + 6'd1 : result;
                        end else begin
                            bit_q <= bit_q - 3'd1;
                            trial_q <= result | (6'd1 << (bit_q - 3'd1));
                        end
                    end
                    ADJACENT: begin
                        fast_valid_q <= fast_valid;
                        slow_valid_q <= slow_valid;
                        fast_sum_q <= fast_sum;
                        slow_sum_q <= slow_sum;
                        fast_code_q <= fast_code;
                        slow_code_q <= slow_code;
                        if (fast_valid && slow_valid) begin
                            state_q <= FINISH;
                            meter_start_q <= 1'b0;
                            done_q <= 1'b1;
                            trial_q <= take_fast ? fast_code : slow_code;
                        end else begin
                            // Check that the end band reaches the target from its fine rail
                            state_q <= RAIL;
                            trial_q <= fast_valid ? 6'd63 : 6'd0;
                            fine_q <= fast_valid ? 9'd511 : 9'd0;
                        end
                    end
                    default: begin
                        state_q <= FINISH;
                        meter_start_q <= 1'b0;
                        done_q <= 1'b1;
                        fine_q <= 9'd256;
                        if (fast_valid_q ? sum > target : sum < target)
                            fail_q <= 1'b1;
                    end
                endcase
            end
        end
    end

    assign coarse = trial_q;
    assign fine = fine_q;
    assign done = done_q;
    assign fail = fail_q;
    assign band_sum = fast_valid_q && (!slow_valid_q || trial_q == fast_code_q) ? fast_sum_q : slow_sum_q;

endmodule
