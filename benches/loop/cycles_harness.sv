// Cycle run harness
`timescale 1ps/1fs

module cycles_harness #(
    parameter LOG = "cycles_log.txt",
    parameter int N = 10,
    parameter int NORM_GAIN = 8000,
    parameter int PRESET_COARSE = 32,
    parameter int PRESET_FINE = 256,
    parameter int PRESET_PERIOD = 10240,
    parameter real REF_PERIOD_PS = 4000.0,
    parameter real FIRST_PS = 2000.0,
    parameter real AFTER_PS = 200.0,
    parameter real TARGET_HZ = 2.5e9,
    parameter real GAIN_HZ = 2.5e5,
    parameter int TRIMS = 1,
    parameter real FIT_START_PS = 4500.0,
    parameter real FIT_PS = 3500.0,
    parameter real SETTLE_PS = 1000.0,
    parameter real TARGET = 0.1,
    parameter real TOLERANCE = 0.03,
    parameter real DELAY_PS = 0.0,
    parameter int ATTEMPTS = 3,
    parameter int CYCLES = 10
) (
    input  logic        ckv,
    input  logic        ckr,
    input  logic [5:0]  phv,
    input  logic        vreg_ok,
    input  logic [15:0] q_high,
    input  logic [31:0] q_middle,
    input  logic [31:0] q_low,
    output logic        ref_clock,
    output logic [5:0]  coarse,
    output logic [8:0]  fine,
    output logic        done
);

    localparam int HOLDING = 0;
    localparam int STARTING = 1;
    localparam int TRACKING = 2;

    logic        valid, drive_rst_n;
    logic [17:0] phe;
    logic [12:0] eps;
    logic [15:0] period;

    logic [8:0]  preset_fine;

    int  state, since, attempt, cycle, samples, log_file, trims, fit_edges;
    real delay_ps, next_rise, ckv_period, ckv_anchor, reference_phase, first_phe;
    real fit_start, sum_t, sum_k, sum_kk, sum_kt;

    basalt_tick_core #(.NT(80)) core (
        .CKR(ckr),
        .RST_N(drive_rst_n & vreg_ok),
        .PHV(phv),
        .TDC_Q({q_high, q_middle, q_low}),
        .N(4'(N)),
        .NORM_GAIN(16'(NORM_GAIN)),
        .ACQ(1'b0),
        .PRESET_EN(1'b1),
        .PRESET_COARSE(6'(PRESET_COARSE)),
        .PRESET_FINE(preset_fine),
        .PRESET_PERIOD(16'(PRESET_PERIOD)),
        .HOLD(1'b0),
        .TRACK_EN(1'b0),
        .STEP_LOAD(1'b0),
        .STEP_VALID(2'b00),
        .STEP_BELOW(9'd0),
        .STEP_ABOVE(9'd0),
        .COARSE(coarse),
        .FINE(fine),
        .PHE(phe),
        .EPS(eps),
        .PERIOD(period),
        .SAMPLE_VALID(valid),
        .GAIN_USED()
    );

    initial begin
        state = HOLDING;
        since = 0;
        attempt = 0;
        cycle = 0;
        samples = 0;
        trims = 0;
        preset_fine = 9'(PRESET_FINE);
        delay_ps = DELAY_PS;
        next_rise = FIRST_PS;
        ckv_period = 0.0;
        ckv_anchor = 0.0;
        restart_fit(FIT_START_PS);
        reference_phase = 0.0;
        first_phe = 0.0;
        drive_rst_n = 1'b0;
        ref_clock = 1'b0;
        done = 1'b0;
        log_file = $fopen(LOG, "w");
        $fdisplay(log_file, "cycle time_ps attempt state valid phe eps fine period phv phase");
    end

    function automatic real fraction(input real value);
        return value - $floor(value);
    endfunction

    // Fit a line through the rising CKV edges since fit_start
    // A bridge registers each edge up to one time step late, and the fit averages that out.
    // The first fit starts 4.5 ns in, because at ss the DCO speeds up by about 2% over the
    // first 5 ns while the regulator takes up the running ring's current.
    task automatic restart_fit(input real start_ps);
        fit_start = start_ps;
        fit_edges = 0;
        sum_t = 0.0;
        sum_k = 0.0;
        sum_kk = 0.0;
        sum_kt = 0.0;
    endtask

    always @(posedge ckv) begin
        real t, k, n;
        if ($realtime >= fit_start) begin
            t = $realtime - fit_start;
            k = fit_edges;
            sum_t = sum_t + t;
            sum_k = sum_k + k;
            sum_kk = sum_kk + k * k;
            sum_kt = sum_kt + k * t;
            fit_edges = fit_edges + 1;
            n = fit_edges;
            if (fit_edges >= 4) begin
                ckv_period = (n * sum_kt - sum_k * sum_t) / (n * sum_kk - sum_k * sum_k);
                ckv_anchor = fit_start + (sum_t - ckv_period * sum_k) / n;
            end
        end
    end

    // CKV phase in cycles from the fitted line, at time_ps
    function automatic real ckv_phase(input real time_ps);
        return (time_ps - ckv_anchor) / ckv_period;
    endfunction

    // Trim the preset so that the DCO runs at N times the reference
    task automatic trim();
        real error_codes;
        int code;
        error_codes = (1.0e12 / ckv_period - TARGET_HZ) / GAIN_HZ;
        code = int'(preset_fine) + int'($floor(error_codes + 0.5));
        preset_fine = code < 0 ? 9'd0 : code > 511 ? 9'd511 : 9'(code);
        trims = trims + 1;
        restart_fit($realtime + SETTLE_PS);
    endtask

    // Move the next reference edge so that its sample lands at the target fraction
    task automatic steer();
        real delta;
        if (ckv_period > 0.0) begin
            delta = (1.0 - fraction(TARGET + 0.5)) - fraction(ckv_phase(next_rise + delay_ps));
            delta = delta - $floor(delta + 0.5);
            next_rise = next_rise + delta * ckv_period;
        end
    endtask

    // Make the reference, steered until the first sample and strictly periodic after it
    always begin : reference
        #(next_rise - $realtime);
        ref_clock = 1'b1;
        if (ckv_period > 0.0)
            reference_phase = fraction(ckv_phase($realtime));
        next_rise = $realtime + REF_PERIOD_PS;
        #(AFTER_PS);
        if (state == HOLDING) begin
            if (trims < TRIMS && $realtime - fit_start >= FIT_PS && fit_edges >= 4)
                trim();
            steer();
            if (vreg_ok && trims >= TRIMS) begin
                drive_rst_n = 1'b1;
                state = STARTING;
                since = 0;
            end
        end else if (state == STARTING) begin
            since = since + 1;
            if (since <= 1)
                steer();
        end
        #(REF_PERIOD_PS / 2.0 - AFTER_PS);
        ref_clock = 1'b0;
    end

    // Judge the first sample, then run the cycles
    // The check waits 1 fs so that it reads the core's registers after the edge.
    always @(posedge ckr) begin : judge
        real error;
        #(1.0e-3);
        cycle = cycle + 1;
        error = $itor($signed(phe)) / 4096.0;
        if (state == STARTING && valid) begin
            first_phe = error;
            attempt = attempt + 1;
            if ((first_phe - TARGET > TOLERANCE || TARGET - first_phe > TOLERANCE) && attempt < ATTEMPTS) begin
                delay_ps = delay_ps - (first_phe - TARGET) * ckv_period;
                drive_rst_n = 1'b0;
                state = HOLDING;
            end else begin
                state = TRACKING;
            end
        end
        if (state == TRACKING) begin
            samples = samples + 1;
            if (samples > CYCLES)
                done = 1'b1;
        end
        $fdisplay(log_file, "%0d %.3f %0d %0d %0d %.6f %.6f %0d %.4f %0d %.9f", cycle, $realtime, attempt,
                  state, valid, error, eps / 4096.0, fine, period / 256.0, core.phv_q, reference_phase);
        $fflush(log_file);
    end

endmodule
