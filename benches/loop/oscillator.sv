// Behavioural DCO for the settling run
`timescale 1ps/1fs

module loop_oscillator #(
    parameter TABLE = "oscillator.txt",
    parameter real START = 16.0
) (
    input  logic [8:0] fine,
    output logic       ckv
);

    real    frequency [0:511];
    real    phase, base, rate;
    longint half;
    event   retime;

    // Load the frequency of each fine code in Hz
    initial begin
        int file, count;
        file = $fopen(TABLE, "r");
        if (file == 0)
            $fatal(1, "oscillator table %s cannot be opened", TABLE);
        for (int code = 0; code < 512; code++) begin
            count = $fscanf(file, "%f", frequency[code]);
            if (count != 1 || !(frequency[code] > 0.0))
                $fatal(1, "oscillator table %s has no valid entry %0d", TABLE, code);
        end
        $fclose(file);
        phase = START;
        base = 0.0;
        rate = frequency[fine] * 1.0e-12;
        half = longint'($floor(2.0 * phase)) + 1;
        ckv = (half % 2) == 1;
    end

    // Phase in cycles, rising edges at whole cycles
    function automatic real phase_now();
        return phase + rate * ($realtime - base);
    endfunction

    function automatic real cycles_per_ps();
        return rate;
    endfunction

    task automatic rebase();
        phase = phase_now();
        base = $realtime;
    endtask

    // Follow the code without moving the phase
    always @(fine) begin
        rebase();
        rate = frequency[fine] * 1.0e-12;
        -> retime;
    end

    // Jump the phase by delta cycles
    // The output takes the level of the new phase at once, which can make a short pulse.
    // START keeps the phase positive under any jump, because the level test needs it.
    task automatic shift(input real delta);
        rebase();
        phase = phase + delta;
        half = longint'($floor(2.0 * phase)) + 1;
        ckv = (half % 2) == 1;
        -> retime;
    endtask

    // Toggle at each half cycle
    // The edge index is kept rather than recomputed, so rounding the wait to 1 fs can
    // never repeat or skip an edge.
    always begin : half_cycle
        real wait_ps;
        wait_ps = (half / 2.0 - phase_now()) / rate;
        if (wait_ps < 0.0)
            wait_ps = 0.0;
        #(wait_ps);
        ckv = (half % 2) == 0;
        half = half + 1;
    end

    always @(retime)
        disable half_cycle;

endmodule
