// Settling harness around an ideal TDC
`timescale 1ps/1fs

module settle_ideal_tdc #(
    parameter TABLE = "oscillator.txt",
    parameter LOG = "settle_log.txt",
    parameter int N = 10,
    parameter int NORM_GAIN = 8000,
    parameter int PRESET_FINE = 256,
    parameter int PRESET_PERIOD = 14629,
    parameter real STEP_PS = 7.0,
    parameter real SAMPLE_DELAY_PS = 25.0,
    parameter real CHAIN_DELAY_PS = 10.0,
    parameter real STEP = 0.0175
) ();

    logic        fref, ckv_tdc, fine_steps, drain_steps, done;
    logic [79:0] word;

    settle_harness #(
        .TABLE(TABLE),
        .LOG(LOG),
        .N(N),
        .NORM_GAIN(NORM_GAIN),
        .PRESET_FINE(PRESET_FINE),
        .PRESET_PERIOD(PRESET_PERIOD),
        .STEP(STEP)
    ) harness (
        .fref(fref),
        .vreg_ok(1'b1),
        .q_high(word[79:64]),
        .q_middle(word[63:32]),
        .q_low(word[31:0]),
        .ckv_tdc(ckv_tdc),
        .fine_steps(fine_steps),
        .drain_steps(drain_steps),
        .done(done)
    );

    // Record the gated CKV that the chain sees
    real  change_time [0:1023];
    logic change_level [0:1023];
    int   changes = 0;

    always @(ckv_tdc) begin
        change_time[changes % 1024] = $realtime;
        change_level[changes % 1024] = ckv_tdc;
        changes = changes + 1;
    end

    function automatic logic level_at(input real time_ps);
        for (int i = changes - 1; i >= 0 && i >= changes - 1024; i--)
            if (change_time[i % 1024] <= time_ps)
                return change_level[i % 1024];
        return 1'b0;
    endfunction

    // Sample the gated CKV as a chain of STEP_PS taps would
    initial begin
        fref = 1'b0;
        word = '0;
        #1500.0;
        forever begin
            real now;
            fref = 1'b1;
            #(SAMPLE_DELAY_PS);
            now = $realtime;
            for (int k = 0; k < 80; k++)
                word[k] = level_at(now - CHAIN_DELAY_PS - k * STEP_PS);
            #(2000.0 - SAMPLE_DELAY_PS);
            fref = 1'b0;
            #2000.0;
        end
    end

    initial begin
        wait (done);
        #10.0;
        $finish;
    end

    initial begin
        #1000000.0;
        $display("settle_ideal_tdc: no done flag after 1 us");
        $finish;
    end

endmodule
