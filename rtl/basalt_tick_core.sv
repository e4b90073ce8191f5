// basalt-tick loop core
`timescale 1ps/1fs

module basalt_tick_core #(
    parameter int NT = 80,
    parameter logic [11:0] PHASE_OFFSET = 12'h800
) (
    input  logic          CKR,
    input  logic          RST_N,
    input  logic [5:0]    PHV,
    input  logic [NT-1:0] TDC_Q,
    input  logic [3:0]    N,
    input  logic [15:0]   NORM_GAIN,
    input  logic          ACQ,
    input  logic          PRESET_EN,
    input  logic [5:0]    PRESET_COARSE,
    input  logic [8:0]    PRESET_FINE,
    input  logic [15:0]   PRESET_PERIOD,
    input  logic          HOLD,
    input  logic          TRACK_EN,
    input  logic          STEP_LOAD,
    input  logic [1:0]    STEP_VALID,
    input  logic [8:0]    STEP_BELOW,
    input  logic [8:0]    STEP_ABOVE,
    input  logic          DITHER = 1'b0,
    output logic [5:0]    COARSE,
    output logic [8:0]    FINE,
    output logic [17:0]   PHE,
    output logic [12:0]   EPS,
    output logic [15:0]   PERIOD,
    output logic          SAMPLE_VALID,
    output logic [15:0]   GAIN_USED
);

    localparam int PF = 12;
    localparam logic [15:0] DEFAULT_PERIOD = 16'd10240;
    localparam logic [15:0] DITHER_SEED = 16'hACE1;

    logic [1:0]        reset_sync;
    logic              rst_n, started, aligned_q;
    logic [NT-1:0]     word_q;
    logic [5:0]        phv_q, coarse_q;
    logic [8:0]        since_rise, fine;
    logic [26:0]       fraction_sum, fraction_carry;
    logic [PF:0]       eps, eps_q;
    logic [26:0]       integral_weight;
    logic [31:0]       code_weight;
    logic [PF+5:0]     phe, phe_q;
    logic signed [5:0] base_cycles;
    logic signed [1:0] slip;
    logic [15:0]       period, reciprocal_period;
    logic [17:0]       reciprocal;
    logic              period_ready, load, sample, align, run, hold_codes;
    logic              band_up, band_down;
    logic signed [15:0] gain_correction;
    logic [15:0]       gain, gain_tracked_q;

    // Synchronise the reset release
    always_ff @(posedge CKR or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // Register the inputs
    // The state registers take their preset on the first edge after release, and the
    // word captured on that edge is the first sample.
    always_ff @(posedge CKR or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            word_q <= '0;
            phv_q <= '0;
        end else begin
            started <= 1'b1;
            word_q <= TDC_Q;
            phv_q <= PHV;
        end
    end

    assign load = ~started;
    assign sample = started;
    assign align = sample & ~aligned_q & period_ready & ~HOLD;
    assign run = sample & ~HOLD & (aligned_q | align);
    assign hold_codes = load | HOLD;

    // Add the band correction to the gain
    // The sum is registered to keep it off the decoder's weight path. Its register clears
    // on RST_N itself, so that it holds NORM_GAIN on the synchroniser edges, where the
    // decoder forms the weights of the first sample.
    logic signed [16:0] gain_sum;

    assign gain_sum = $signed({1'b0, NORM_GAIN}) + gain_correction;

    always_ff @(posedge CKR or negedge RST_N) begin
        if (!RST_N)
            gain_tracked_q <= '0;
        else
            gain_tracked_q <= gain_sum < 0 ? 16'd0 : gain_sum[16] ? 16'hFFFF : gain_sum[15:0];
    end

    assign gain = TRACK_EN ? gain_tracked_q : NORM_GAIN;

    tdc_decoder #(.NT(NT), .PF(PF), .DEFAULT_PERIOD(DEFAULT_PERIOD)) decoder (
        .clk(CKR),
        .rst_n(rst_n),
        .load(load),
        .enable(sample),
        .hold(HOLD),
        .preset_en(PRESET_EN),
        .preset_period(PRESET_PERIOD),
        .gain(gain),
        .word(word_q),
        .since_rise(since_rise),
        .reciprocal_period(reciprocal_period),
        .fraction_sum(fraction_sum),
        .fraction_carry(fraction_carry),
        .eps(eps),
        .integral_weight(integral_weight),
        .code_weight(code_weight),
        .ready(period_ready),
        .period(period),
        .reciprocal(reciprocal)
    );

    // Dither PHASE_OFFSET while locked
    // The dither is the first difference of an LFSR's bits at a quarter TDC step a bit, so it
    // takes -1/2, 0 and +1/2 step and has no dc. Half a step is the reciprocal 2^20 / T
    // shifted down by 9, in 2^-12 cycle.
    logic [15:0]        lfsr_q;
    logic               last_bit_q;
    logic [PF-1:0]      half_step;
    logic signed [PF:0] dither_q, dither_next, dither_value;
    logic               advance;

    assign half_step = PF'((reciprocal + 18'd256) >> 9);
    assign advance = run & DITHER;
    assign dither_value = lfsr_q[0] == last_bit_q ? '0
                        : lfsr_q[0] ? $signed({1'b0, half_step}) : -$signed({1'b0, half_step});
    assign dither_next = !DITHER ? '0 : advance ? dither_value : dither_q;

    always_ff @(posedge CKR or negedge rst_n) begin
        if (!rst_n) begin
            lfsr_q <= DITHER_SEED;
            last_bit_q <= DITHER_SEED[0];
            dither_q <= '0;
        end else begin
            dither_q <= dither_next;
            if (advance) begin
                lfsr_q <= {lfsr_q[0] ^ lfsr_q[2] ^ lfsr_q[3] ^ lfsr_q[5], lfsr_q[15:1]};
                last_bit_q <= lfsr_q[0];
            end
        end
    end

    phase_detector #(.PF(PF), .PHASE_OFFSET(PHASE_OFFSET)) detector (
        .clk(CKR),
        .rst_n(rst_n),
        .enable(run),
        .align(align),
        .acq(ACQ),
        .n(N),
        .phv(phv_q),
        .since_rise(since_rise),
        .reciprocal_period(reciprocal_period),
        .fraction_sum(fraction_sum),
        .fraction_carry(fraction_carry),
        .dither(dither_q),
        .phe(phe),
        .base_cycles(base_cycles),
        .slip(slip)
    );

    loop_filter #(.PF(PF), .PHASE_OFFSET(PHASE_OFFSET)) filter (
        .clk(CKR),
        .rst_n(rst_n),
        .load(hold_codes),
        .clear(load),
        .enable(run),
        .preset_code(PRESET_EN ? PRESET_FINE : 9'd256),
        .base_cycles(base_cycles),
        .slip(slip),
        .since_rise(since_rise),
        .integral_weight(integral_weight),
        .code_weight(code_weight),
        .gain(gain),
        .dither_next(dither_next),
        .track_en(TRACK_EN),
        .n(N),
        .band(COARSE),
        .step_load(STEP_LOAD),
        .step_valid(STEP_VALID),
        .step_below(STEP_BELOW),
        .step_above(STEP_ABOVE),
        .fine(fine),
        .band_up(band_up),
        .band_down(band_down),
        .gain_correction(gain_correction)
    );

    // Hold the band and the sample outputs
    always_ff @(posedge CKR or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= 6'd32;
            aligned_q <= 1'b0;
            eps_q <= '0;
            phe_q <= '0;
        end else begin
            if (hold_codes)
                coarse_q <= PRESET_EN ? PRESET_COARSE : 6'd32;
            else if (band_up)
                coarse_q <= coarse_q + 6'd1;
            else if (band_down)
                coarse_q <= coarse_q - 6'd1;
            if (HOLD)
                aligned_q <= 1'b0;
            else if (align)
                aligned_q <= 1'b1;
            if (sample)
                eps_q <= eps;
            if (run)
                phe_q <= phe;
        end
    end

    // Show the reset codes until the registers hold them
    // This mux makes the codes follow RST_N without a CKR edge, so the ring runs from power-up.
    // HOLD passes the presets straight through as well, so a calibration code reaches the
    // DCO on the edge that sets it.
    always_comb begin
        if (started && !HOLD) begin
            COARSE = coarse_q;
            FINE = fine;
        end else begin
            COARSE = PRESET_EN ? PRESET_COARSE : 6'd32;
            FINE = PRESET_EN ? PRESET_FINE : 9'd256;
        end
        PERIOD = started ? period : PRESET_EN ? PRESET_PERIOD : DEFAULT_PERIOD;
    end

    assign PHE = phe_q;
    assign EPS = eps_q;
    assign SAMPLE_VALID = aligned_q;
    assign GAIN_USED = gain;

endmodule
