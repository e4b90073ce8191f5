// Cycle harness around an ideal IP
`timescale 1ps/1fs

module cycles_ideal_loop #(
    parameter TABLE = "oscillator.txt",
    parameter LOG = "cycles_log.txt",
    parameter int N = 10,
    parameter int NORM_GAIN = 8000,
    parameter int PRESET_FINE = 256,
    parameter int PRESET_PERIOD = 14629,
    parameter real STEP_PS = 7.0,
    parameter real FREF_DELAY_PS = 80.0,
    parameter real SAMPLE_DELAY_PS = 25.0,
    parameter real CHAIN_DELAY_PS = 10.0,
    parameter real TARGET = -0.3
) ();

    logic        ref_clock, fref, ckv, ckr, done;
    logic [5:0]  phv, coarse;
    logic [8:0]  fine;
    logic [79:0] word;

    cycles_harness #(
        .LOG(LOG),
        .N(N),
        .NORM_GAIN(NORM_GAIN),
        .PRESET_FINE(PRESET_FINE),
        .PRESET_PERIOD(PRESET_PERIOD),
        .GAIN_HZ(0.5e6),
        .TARGET(TARGET),
        .DELAY_PS(FREF_DELAY_PS + SAMPLE_DELAY_PS - CHAIN_DELAY_PS)
    ) harness (
        .ckv(ckv),
        .ckr(ckr),
        .phv(phv),
        .vreg_ok(1'b1),
        .q_high(word[79:64]),
        .q_middle(word[63:32]),
        .q_low(word[31:0]),
        .ref_clock(ref_clock),
        .coarse(coarse),
        .fine(fine),
        .done(done)
    );

    loop_oscillator #(.TABLE(TABLE)) dco (
        .fine(fine),
        .ckv(ckv)
    );

    loop_counter counter (
        .ckv(ckv),
        .fref(fref),
        .ckr(ckr),
        .phv(phv)
    );

    // Delay the reference as the pad and buffer would
    always @(ref_clock)
        fref <= #(FREF_DELAY_PS) ref_clock;

    // Sample the DCO's phase as a chain of STEP_PS taps would
    always @(posedge fref) begin : sample
        real now, rate, tap;
        #(SAMPLE_DELAY_PS);
        now = dco.phase_now();
        rate = dco.cycles_per_ps();
        for (int k = 0; k < 80; k++) begin
            tap = now - (CHAIN_DELAY_PS + k * STEP_PS) * rate;
            word[k] = (tap - $floor(tap)) < 0.5;
        end
    end

    initial begin
        word = '0;
        wait (done);
        #10.0;
        $finish;
    end

    initial begin
        #400000.0;
        $display("cycles_ideal_loop: no done flag after 400 ns");
        $finish;
    end

endmodule
