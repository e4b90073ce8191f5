// Settling run harness
`timescale 1ps/1fs

module settle_harness #(
    parameter TABLE = "oscillator.txt",
    parameter LOG = "settle_log.txt",
    parameter int N = 10,
    parameter int NORM_GAIN = 8000,
    parameter int PRESET_COARSE = 32,
    parameter int PRESET_FINE = 256,
    parameter int PRESET_PERIOD = 10240,
    parameter real REF_PERIOD_PS = 4000.0,
    parameter real AFTER_PS = 100.0,
    parameter real DRAIN_PS = 800.0,
    parameter real DRAIN_GUARD_PS = 60.0,
    parameter real LEAD_PS = 40.0,
    parameter real STEP = 0.02,
    parameter real TARGET = 0.25,
    parameter real TOLERANCE = 0.02,
    parameter real DELAY_PS = 0.0,
    parameter int ATTEMPTS = 3,
    parameter int HOLD = 32,
    parameter int LIMIT = 200
) (
    input  logic        fref,
    input  logic        vreg_ok,
    input  logic [15:0] q_high,
    input  logic [31:0] q_middle,
    input  logic [31:0] q_low,
    output logic        ckv_tdc,
    output logic        fine_steps,
    output logic        drain_steps,
    output logic        done
);

    localparam int HOLDING = 0;
    localparam int STARTING = 1;
    localparam int TRACKING = 2;
    localparam real PLAN_PS = 1000.0;
    localparam real EDGE_GUARD_PS = 150.0;
    localparam real FALL_BEFORE_PS = 50.0;
    localparam real FALL_AFTER_PS = 100.0;

    logic        ckv, ckr, valid, drive_rst_n, window, enable;
    logic [5:0]  phv, coarse;
    logic [8:0]  fine;
    logic [17:0] phe;
    logic [12:0] eps;
    logic [15:0] period;
    logic        edge_found;
    int          edge_position;

    int  state, since, attempt, cycle, samples, held, log_file, arrivals;
    bit  measure_pending;
    real delay_ps, reference_phase, first_phe, first_arrival, sample_phase, sample_rate;

    loop_oscillator #(.TABLE(TABLE)) oscillator (
        .fine(fine),
        .ckv(ckv)
    );

    loop_counter counter (
        .ckv(ckv),
        .fref(fref),
        .ckr(ckr),
        .phv(phv)
    );

    basalt_tick_core #(.NT(80)) core (
        .CKR(ckr),
        .RST_N(drive_rst_n & vreg_ok),
        .PHV(phv),
        .TDC_Q({q_high, q_middle, q_low}),
        .N(4'(N)),
        .NORM_GAIN(16'(NORM_GAIN)),
        .ACQ(1'b1),
        .PRESET_EN(1'b1),
        .PRESET_COARSE(6'(PRESET_COARSE)),
        .PRESET_FINE(9'(PRESET_FINE)),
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

    word_edge #(.NT(80)) sample_edge (
        .word({q_high, q_middle, q_low}),
        .found(edge_found),
        .position(edge_position)
    );

    initial begin
        state = HOLDING;
        measure_pending = 1'b0;
        sample_phase = 0.0;
        sample_rate = 0.0;
        since = 0;
        attempt = 0;
        cycle = 0;
        samples = 0;
        held = 0;
        arrivals = 0;
        first_arrival = 0.0;
        delay_ps = DELAY_PS;
        reference_phase = 0.0;
        first_phe = 0.0;
        drive_rst_n = 1'b0;
        window = 1'b1;
        enable = 1'b1;
        fine_steps = 1'b1;
        drain_steps = 1'b0;
        done = 1'b0;
        log_file = $fopen(LOG, "w");
        $fdisplay(log_file, "cycle time_ps attempt state valid phe eps fine period phv phase");
    end

    // Gate CKV into the TDC
    // The gate opens like a clock-gating cell, while CKV is low, so the chain never
    // sees a cut pulse before a sample. It closes at once after the sample.
    always @(ckv or window)
        if (!ckv)
            enable = window;

    assign ckv_tdc = ckv & enable & window;

    function automatic real fraction(input real value);
        return value - $floor(value);
    endfunction

    // Put the next sample at the target fraction
    // FINE holds its preset until the first sample, so the phase ahead is a straight line.
    // The next FREF is predicted from the first, because a bridge registers each FREF
    // edge up to one time step late.
    task automatic steer();
        real ahead, at_sample, delta;
        ahead = first_arrival + arrivals * REF_PERIOD_PS + delay_ps - $realtime;
        at_sample = oscillator.phase_now() + oscillator.cycles_per_ps() * ahead;
        delta = (1.0 - fraction(TARGET + 0.5)) - fraction(at_sample);
        delta = delta - $floor(delta + 0.5);
        oscillator.shift(delta);
    endtask

    // Measure the delay from FREF to the TDC's sampling instant
    // The word of the sample taken as the logic leaves reset gives the CKV phase that the
    // TDC saw, against the oscillator's phase at that FREF edge. The delay then holds the
    // FREF tree and the latch's decision together.
    task automatic measure_delay();
        real seen, expected, shift;
        seen = $itor(edge_position) * 256.0 / $itor(PRESET_PERIOD);
        expected = fraction(sample_phase + sample_rate * delay_ps);
        shift = seen - expected;
        shift = shift - $floor(shift + 0.5);
        delay_ps = delay_ps + shift / sample_rate;
        $display("settle_harness: sampling delay %.1f ps from a word edge at %0d steps", delay_ps, edge_position);
    endtask

    // Time of the last rising CKV edge before limit_ps, at the present code
    function automatic real last_rise(input real limit_ps);
        real at_limit;
        at_limit = oscillator.phase_now() + oscillator.cycles_per_ps() * (limit_ps - $realtime);
        return limit_ps - fraction(at_limit) / oscillator.cycles_per_ps();
    endfunction

    // Open the window for one rising edge before each FREF, and bound the time step
    // The chain takes edges from the last rising edge before the sample until just after
    // it, with fine steps for its timing. The word is valid by then, so the chain drains
    // for DRAIN_PS in drain steps, which only keep the solver from failing on an edge.
    // The fine steps go on for DRAIN_GUARD_PS after the window shuts, because a 5 ps step
    // on the chain's first stages as the gate closed once ended a run with the step too small.
    // The reference buffer and FREF tree switch again at the falling FREF edge, in fine steps.
    // That edge comes half a period after the rising FREF within a few ps, and the word is
    // registered long before it, so its guard is short.
    always @(posedge fref) begin : window_control
        real next_fref, falling, rise, open;
        if (arrivals == 0)
            first_arrival = $realtime;
        sample_phase = oscillator.phase_now() - oscillator.cycles_per_ps()
                       * ($realtime - first_arrival - arrivals * REF_PERIOD_PS);
        sample_rate = oscillator.cycles_per_ps();
        arrivals = arrivals + 1;
        next_fref = first_arrival + arrivals * REF_PERIOD_PS;
        falling = next_fref - REF_PERIOD_PS / 2.0;
        #(AFTER_PS);
        window = 1'b0;
        #(DRAIN_GUARD_PS);
        fine_steps = 1'b0;
        drain_steps = 1'b1;
        if (state == HOLDING) begin
            steer();
            if (vreg_ok) begin
                drive_rst_n = 1'b1;
                state = STARTING;
                since = 0;
                measure_pending = 1'b1;
            end
        end else if (state == STARTING) begin
            since = since + 1;
            if (since <= 1)
                steer();
        end
        #(DRAIN_PS - DRAIN_GUARD_PS);
        drain_steps = 1'b0;
        #(falling - FALL_BEFORE_PS - $realtime);
        fine_steps = 1'b1;
        #(FALL_BEFORE_PS + FALL_AFTER_PS);
        fine_steps = 1'b0;
        #(next_fref - PLAN_PS - $realtime);
        rise = last_rise(next_fref - LEAD_PS);
        open = rise - LEAD_PS / 2.0;
        if (open > next_fref - EDGE_GUARD_PS)
            open = next_fref - EDGE_GUARD_PS;
        #(open - EDGE_GUARD_PS / 3.0 - $realtime);
        fine_steps = 1'b1;
        #(EDGE_GUARD_PS / 3.0);
        window = 1'b1;
    end

    // Sample the output phase on the reference grid
    initial begin
        @(posedge fref);
        forever begin
            reference_phase = oscillator.phase_now();
            #(REF_PERIOD_PS);
        end
    end

    // Judge the first sample, then count the cycles held one step
    // The check waits 1 fs so that it reads the core's registers after the edge.
    always @(posedge ckr) begin : judge
        real error;
        #(1.0e-3);
        cycle = cycle + 1;
        error = $itor($signed(phe)) / 4096.0;
        if (measure_pending && edge_found) begin
            measure_delay();
            measure_pending = 1'b0;
        end
        if (state == STARTING && valid) begin
            first_phe = error;
            attempt = attempt + 1;
            if ((first_phe - TARGET > TOLERANCE || TARGET - first_phe > TOLERANCE) && attempt < ATTEMPTS) begin
                delay_ps = delay_ps - (first_phe - TARGET) / oscillator.cycles_per_ps();
                drive_rst_n = 1'b0;
                state = HOLDING;
            end else begin
                state = TRACKING;
            end
        end
        if (state == TRACKING) begin
            samples = samples + 1;
            held = (error < STEP && -error < STEP) ? held + 1 : 0;
            if (held >= HOLD || samples >= LIMIT)
                done = 1'b1;
        end
        $fdisplay(log_file, "%0d %.3f %0d %0d %0d %.6f %.6f %0d %.4f %0d %.9f", cycle, $realtime, attempt,
                  state, valid, error, eps / 4096.0, fine, period / 256.0, core.phv_q, reference_phase);
        $fflush(log_file);
    end

endmodule
