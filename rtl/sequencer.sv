// Start-up sequencer
`timescale 1ps/1fs

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start_locked,
    input  logic       open_loop,
    input  logic       settle_done,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic       gain_done,
    input  logic       gain_fail,
    input  logic       lock,
    input  logic       ref_loss,
    output logic       rst_n,
    output logic [3:0] state,
    output logic       starting,
    output logic       supply_hold,
    output logic       core_run,
    output logic       hold,
    output logic       acq,
    output logic       tracking,
    output logic       settle_start,
    output logic       band_start,
    output logic       gain_start,
    output logic       step_load,
    output logic       cal_fail,
    output logic       acq_fail
);

    localparam logic [3:0] WAIT = 4'd0;
    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] GAIN = 4'd2;
    localparam logic [3:0] START = 4'd3;
    localparam logic [3:0] ACQUIRE = 4'd4;
    localparam logic [3:0] TRACK = 4'd5;
    localparam logic [3:0] FAIL = 4'd6;
    localparam logic [3:0] OPEN = 4'd7;
    localparam logic [3:0] SETTLE = 4'd8;

    // Cycles in WAIT, enough for the core to release and deliver its first eps
    localparam logic [9:0] WAIT_CYCLES = 10'd7;
    // Edges in START, through the core's synchroniser and its load edge
    localparam logic [9:0] START_CYCLES = 10'd3;
    // Cycles of acquisition without LOCK before calibration starts again
    localparam logic [9:0] ACQUIRE_LIMIT = 10'd1023;
    // Failed acquisitions before FAIL, less one
    localparam logic [1:0] LAST_ATTEMPT = 2'd3;

    // Release the reset on CKR
    logic [1:0] reset_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // Bring REF_LOSS into CKR
    // CKR is stopped while REF_LOSS rises, so the rise is seen on the first edges after
    // CKR returns, which is when the search has to start again.
    logic [2:0] loss_sync;
    logic       restart;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            loss_sync <= '0;
        else
            loss_sync <= {loss_sync[1:0], ref_loss};
    end

    assign restart = loss_sync[1] & ~loss_sync[2];

    logic [3:0] state_q;
    logic [9:0] count_q;
    logic       core_run_q, settle_start_q, band_start_q, gain_start_q, cal_fail_q;
    logic       starting_q, supply_hold_q, acq_fail_q;
    logic [1:0] attempt_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= WAIT;
            count_q <= '0;
            core_run_q <= 1'b0;
            settle_start_q <= 1'b0;
            band_start_q <= 1'b0;
            gain_start_q <= 1'b0;
            cal_fail_q <= 1'b0;
            acq_fail_q <= 1'b0;
            attempt_q <= '0;
            starting_q <= 1'b1;
            supply_hold_q <= 1'b1;
        end else begin
            settle_start_q <= 1'b0;
            band_start_q <= 1'b0;
            gain_start_q <= 1'b0;
            starting_q <= state_q == WAIT || state_q == SETTLE;
            count_q <= count_q + 10'd1;
            // Leave SETTLE to its readings after a reference loss
            // A reading across the gap only delays the agreement by one interval.
            if (restart && state_q != WAIT && state_q != SETTLE && state_q != OPEN) begin
                state_q <= BAND;
                band_start_q <= 1'b1;
                cal_fail_q <= 1'b0;
                acq_fail_q <= 1'b0;
                attempt_q <= '0;
            end else begin
                case (state_q)
                    WAIT: begin
                        core_run_q <= 1'b1;
                        if (count_q == WAIT_CYCLES) begin
                            count_q <= '0;
                            if (start_locked && !open_loop) begin
                                state_q <= START;
                                core_run_q <= 1'b0;
                                supply_hold_q <= 1'b0;
                            end else begin
                                state_q <= SETTLE;
                                settle_start_q <= 1'b1;
                            end
                        end
                    end
                    SETTLE: if (settle_done) begin
                        supply_hold_q <= 1'b0;
                        if (open_loop) begin
                            state_q <= OPEN;
                        end else begin
                            state_q <= BAND;
                            band_start_q <= 1'b1;
                        end
                    end
                    BAND: if (band_done) begin
                        if (band_fail) begin
                            state_q <= FAIL;
                            cal_fail_q <= 1'b1;
                        end else begin
                            state_q <= GAIN;
                            gain_start_q <= 1'b1;
                        end
                    end
                    GAIN: if (gain_done) begin
                        count_q <= '0;
                        // Count a gain that cannot be normalised as a failed acquisition
                        if (gain_fail && attempt_q == LAST_ATTEMPT) begin
                            state_q <= FAIL;
                            acq_fail_q <= 1'b1;
                        end else if (gain_fail) begin
                            state_q <= BAND;
                            band_start_q <= 1'b1;
                            attempt_q <= attempt_q + 2'd1;
                        end else begin
                            state_q <= START;
                            core_run_q <= 1'b0;
                        end
                    end
                    START: begin
                        core_run_q <= 1'b1;
                        if (count_q == START_CYCLES) begin
                            count_q <= '0;
                            state_q <= ACQUIRE;
                        end
                    end
                    ACQUIRE: begin
                        if (lock) begin
                            state_q <= TRACK;
                            attempt_q <= '0;
                        end else if (count_q == ACQUIRE_LIMIT && attempt_q == LAST_ATTEMPT) begin
                            state_q <= FAIL;
                            acq_fail_q <= 1'b1;
                        end else if (count_q == ACQUIRE_LIMIT) begin
                            state_q <= BAND;
                            band_start_q <= 1'b1;
                            attempt_q <= attempt_q + 2'd1;
                        end
                    end
                    TRACK: if (!lock) begin
                        state_q <= BAND;
                        band_start_q <= 1'b1;
                    end
                    default: ;
                endcase
            end
        end
    end

    assign state = state_q;
    assign starting = starting_q;
    assign supply_hold = supply_hold_q;
    assign core_run = core_run_q;
    assign hold = state_q != START && state_q != ACQUIRE && state_q != TRACK;
    assign acq = state_q == START || state_q == ACQUIRE;
    assign tracking = state_q == TRACK;
    assign settle_start = settle_start_q;
    assign band_start = band_start_q;
    assign gain_start = gain_start_q;
    assign step_load = state_q == START;
    assign cal_fail = cal_fail_q;
    assign acq_fail = acq_fail_q;

endmodule
