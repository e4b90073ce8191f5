// basalt-tick logic top
`timescale 1ps/1fs

module basalt_tick_logic #(
    parameter int NT = 80,
    parameter logic [11:0] PHASE_OFFSET = 12'h800
) (
    input  logic          CKR,
    input  logic          RST_N,
    input  logic          PD,
    input  logic          VREG_OK,
    input  logic [5:0]    PHV,
    input  logic          DIV64,
    input  logic [NT-1:0] TDC_Q,
    input  logic          PCLK,
    input  logic          PRESETN,
    input  logic          PSEL,
    input  logic          PENABLE,
    input  logic          PWRITE,
    input  logic [7:0]    PADDR,
    input  logic [31:0]   PWDATA,
    output logic [31:0]   PRDATA,
    output logic          PREADY,
    output logic          PSLVERR,
    output logic [5:0]    COARSE,
    output logic [8:0]    FINE,
    output logic          LOCK,
    output logic          CAL_FAIL,
    output logic          ACQ_FAIL,
    output logic          REF_LOSS,
    output logic          CFG_ERR,
    output logic          HOLD,
    output logic [17:0]   PHE,
    output logic [3:0]    STATE,
    output logic [15:0]   NORM_GAIN
);

    localparam logic [3:0] BAND = 4'd1;
    localparam logic [3:0] GAIN = 4'd2;
    localparam logic [3:0] START = 4'd3;
    localparam logic [3:0] ACQUIRE = 4'd4;
    localparam logic [3:0] TRACK = 4'd5;
    localparam logic [3:0] OPEN = 4'd7;

    logic        rst_n, core_run, hold, acq, tracking, band_start, gain_start, step_load, cal_fail;
    logic        acq_fail;
    logic        settle_start, settle_done, starting, supply_hold;
    logic [3:0]  state;
    logic        lock, ref_loss, sample_valid;
    logic [3:0]  n;
    logic        start_locked, open_loop, gain_override, track_en;
    logic [5:0]  preset_coarse;
    logic [8:0]  preset_fine;
    logic [15:0] preset_gain, preset_period;
    logic [12:0] eps;
    logic [15:0] period, gain_used;

    // Reset while RST_N is low, PD is high or VREG_OK is low
    logic reset_n;

    assign reset_n = RST_N & ~PD & VREG_OK;

    // Form PHV - eps for the calibration trials
    // The core shows eps one edge after it registers the word, so PHV is delayed by two.
    logic [5:0]  phv_first_q, phv_second_q;
    logic [17:0] phase;

    always_ff @(posedge CKR or negedge rst_n) begin
        if (!rst_n) begin
            phv_first_q <= '0;
            phv_second_q <= '0;
        end else begin
            phv_first_q <= PHV;
            phv_second_q <= phv_first_q;
        end
    end

    assign phase = {phv_second_q, 12'd0} - {5'd0, eps};

    // Wait for the supply to settle
    settle_detect supply (
        .clk(CKR),
        .rst_n(rst_n),
        .start(settle_start),
        .phase(phase),
        .done(settle_done)
    );

    // Calibration
    logic        band_done, band_fail, gain_done, gain_fail;
    logic [5:0]  band_coarse, gain_coarse;
    logic [8:0]  band_fine, gain_fine, preset;
    logic [22:0] band_sum;
    logic [15:0] measured_gain;
    logic [1:0]  step_valid;
    logic [8:0]  step_below, step_above;
    logic [15:0] period_preset;

    band_search search (
        .clk(CKR),
        .rst_n(rst_n),
        .start(band_start),
        .n(n),
        .valid(1'b1),
        .phase(phase),
        .coarse(band_coarse),
        .fine(band_fine),
        .done(band_done),
        .fail(band_fail),
        .band_sum(band_sum)
    );

    gain_norm normalisation (
        .clk(CKR),
        .rst_n(rst_n),
        .start(gain_start),
        .load(band_done),
        .n(n),
        .band(band_coarse),
        .band_sum(band_sum),
        .nominal_gain(preset_gain),
        .valid(1'b1),
        .phase(phase),
        .period(period),
        .coarse(gain_coarse),
        .fine(gain_fine),
        .done(gain_done),
        .fail(gain_fail),
        .gain(measured_gain),
        .preset(preset),
        .step_valid(step_valid),
        .step_below(step_below),
        .step_above(step_above),
        .period_preset(period_preset)
    );

    // Choose the codes and presets for the core
    // They pass straight through the core while it holds or restarts, and they are the
    // mid codes in reset, so the DCO runs from power-up.
    logic [5:0]  core_coarse;
    logic [8:0]  core_fine;
    logic [15:0] core_gain, core_period;
    logic        running;

    assign running = state == START || state == ACQUIRE || state == TRACK;

    always_comb begin
        if (state == BAND) begin
            core_coarse = band_coarse;
            core_fine = band_fine;
        end else if (state == GAIN) begin
            core_coarse = gain_coarse;
            core_fine = gain_fine;
        end else if (state == OPEN || (running && start_locked)) begin
            core_coarse = preset_coarse;
            core_fine = preset_fine;
        end else if (running) begin
            core_coarse = gain_coarse;
            core_fine = preset;
        end else begin
            core_coarse = 6'd32;
            core_fine = 9'd256;
        end
    end

    assign core_gain = gain_override || start_locked ? preset_gain : measured_gain;
    assign core_period = running && !start_locked ? period_preset : preset_period;

    basalt_tick_core #(.NT(NT), .PHASE_OFFSET(PHASE_OFFSET)) core (
        .CKR(CKR),
        .RST_N(core_run),
        .PHV(PHV),
        .TDC_Q(TDC_Q),
        .N(n),
        .NORM_GAIN(core_gain),
        .ACQ(acq),
        .PRESET_EN(1'b1),
        .PRESET_COARSE(core_coarse),
        .PRESET_FINE(core_fine),
        .PRESET_PERIOD(core_period),
        .HOLD(hold),
        .TRACK_EN(track_en & tracking),
        .STEP_LOAD(step_load),
        .STEP_VALID(start_locked ? 2'b00 : step_valid),
        .STEP_BELOW(step_below),
        .STEP_ABOVE(step_above),
        .DITHER(lock),
        .COARSE(COARSE),
        .FINE(FINE),
        .PHE(PHE),
        .EPS(eps),
        .PERIOD(period),
        .SAMPLE_VALID(sample_valid),
        .GAIN_USED(gain_used)
    );

    sequencer control (
        .clk(CKR),
        .reset_n(reset_n),
        .start_locked(start_locked),
        .open_loop(open_loop),
        .settle_done(settle_done),
        .band_done(band_done),
        .band_fail(band_fail),
        .gain_done(gain_done),
        .gain_fail(gain_fail),
        .lock(lock),
        .ref_loss(ref_loss),
        .rst_n(rst_n),
        .state(state),
        .starting(starting),
        .supply_hold(supply_hold),
        .core_run(core_run),
        .hold(hold),
        .acq(acq),
        .tracking(tracking),
        .settle_start(settle_start),
        .band_start(band_start),
        .gain_start(gain_start),
        .step_load(step_load),
        .cal_fail(cal_fail),
        .acq_fail(acq_fail)
    );

    lock_detect detector (
        .clk(CKR),
        .rst_n(rst_n),
        .clear(!(state == ACQUIRE || state == TRACK)),
        .valid(sample_valid),
        .phe(PHE),
        .period(period),
        .lock(lock)
    );

    watchdog monitor (
        .ckr(CKR),
        .ckr_rst_n(rst_n),
        .div64(DIV64),
        .rst_n(reset_n),
        .ref_loss(ref_loss)
    );

    registers configuration (
        .PCLK(PCLK),
        .PRESETN(PRESETN),
        .PSEL(PSEL),
        .PENABLE(PENABLE),
        .PWRITE(PWRITE),
        .PADDR(PADDR),
        .PWDATA(PWDATA),
        .PRDATA(PRDATA),
        .PREADY(PREADY),
        .PSLVERR(PSLVERR),
        .CKR(CKR),
        .ckr_rst_n(rst_n),
        .lock(LOCK),
        .cal_fail(cal_fail),
        .acq_fail(acq_fail),
        .ref_loss(ref_loss),
        .vreg_ok(VREG_OK),
        .pin_rst_n(RST_N),
        .pd(PD),
        .starting(starting),
        .state(state),
        .band(COARSE),
        .norm_gain(gain_used),
        .n(n),
        .start_locked(start_locked),
        .open_loop(open_loop),
        .gain_override(gain_override),
        .track_en(track_en),
        .preset_coarse(preset_coarse),
        .preset_fine(preset_fine),
        .preset_gain(preset_gain),
        .preset_period(preset_period),
        .cfg_err(CFG_ERR)
    );

    assign LOCK = lock & ~ref_loss;
    assign CAL_FAIL = cal_fail;
    assign ACQ_FAIL = acq_fail;
    assign REF_LOSS = ref_loss;

    // Release the regulator at once for a start in lock
    // Those runs begin with the regulator already at its operating point.
    assign HOLD = supply_hold & ~(start_locked & ~open_loop);
    assign STATE = state;
    assign NORM_GAIN = gain_used;

endmodule
