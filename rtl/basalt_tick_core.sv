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
    output logic [5:0]    COARSE,
    output logic [8:0]    FINE,
    output logic [17:0]   PHE,
    output logic [12:0]   EPS,
    output logic [15:0]   PERIOD,
    output logic          SAMPLE_VALID
);

    localparam int PF = 12;
    localparam logic [15:0] DEFAULT_PERIOD = 16'd10240;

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
    logic              period_ready, load, sample, align, run;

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
    assign align = sample & ~aligned_q & period_ready;
    assign run = sample & (aligned_q | align);

    tdc_decoder #(.NT(NT), .PF(PF), .DEFAULT_PERIOD(DEFAULT_PERIOD)) decoder (
        .clk(CKR),
        .rst_n(rst_n),
        .load(load),
        .enable(sample),
        .preset_en(PRESET_EN),
        .preset_period(PRESET_PERIOD),
        .gain(NORM_GAIN),
        .word(word_q),
        .since_rise(since_rise),
        .reciprocal_period(reciprocal_period),
        .fraction_sum(fraction_sum),
        .fraction_carry(fraction_carry),
        .eps(eps),
        .integral_weight(integral_weight),
        .code_weight(code_weight),
        .ready(period_ready),
        .period(period)
    );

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
        .phe(phe),
        .base_cycles(base_cycles),
        .slip(slip)
    );

    loop_filter #(.PF(PF), .PHASE_OFFSET(PHASE_OFFSET)) filter (
        .clk(CKR),
        .rst_n(rst_n),
        .load(load),
        .enable(run),
        .preset_code(PRESET_EN ? PRESET_FINE : 9'd256),
        .base_cycles(base_cycles),
        .slip(slip),
        .since_rise(since_rise),
        .integral_weight(integral_weight),
        .code_weight(code_weight),
        .gain(NORM_GAIN),
        .fine(fine)
    );

    // Hold the band and the sample outputs
    always_ff @(posedge CKR or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= 6'd32;
            aligned_q <= 1'b0;
            eps_q <= '0;
            phe_q <= '0;
        end else begin
            if (load)
                coarse_q <= PRESET_EN ? PRESET_COARSE : 6'd32;
            if (align)
                aligned_q <= 1'b1;
            if (sample)
                eps_q <= eps;
            if (run)
                phe_q <= phe;
        end
    end

    // Show the reset codes until the registers hold them
    // This mux makes the codes follow RST_N without a CKR edge, so the ring runs from power-up.
    always_comb begin
        if (started) begin
            COARSE = coarse_q;
            FINE = fine;
            PERIOD = period;
        end else begin
            COARSE = PRESET_EN ? PRESET_COARSE : 6'd32;
            FINE = PRESET_EN ? PRESET_FINE : 9'd256;
            PERIOD = PRESET_EN ? PRESET_PERIOD : DEFAULT_PERIOD;
        end
    end

    assign PHE = phe_q;
    assign EPS = eps_q;
    assign SAMPLE_VALID = aligned_q;

endmodule
