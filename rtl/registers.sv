// Configuration and status registers
`timescale 1ps/1fs

module registers (
    input  logic        PCLK,
    input  logic        PRESETN,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [7:0]  PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        ref_loss,
    input  logic        vreg_ok,
    input  logic        pin_rst_n,
    input  logic        pd,
    input  logic        starting,
    input  logic [3:0]  state,
    input  logic [5:0]  band,
    input  logic [15:0] norm_gain,
    output logic [3:0]  n,
    output logic        start_locked,
    output logic        open_loop,
    output logic        gain_override,
    output logic        track_en,
    output logic [5:0]  preset_coarse,
    output logic [8:0]  preset_fine,
    output logic [15:0] preset_gain,
    output logic [15:0] preset_period,
    output logic        cfg_err
);

    localparam logic [7:0] N_ADDR = 8'h00;
    localparam logic [7:0] CONTROL_ADDR = 8'h04;
    localparam logic [7:0] COARSE_ADDR = 8'h08;
    localparam logic [7:0] FINE_ADDR = 8'h0C;
    localparam logic [7:0] GAIN_ADDR = 8'h10;
    localparam logic [7:0] PERIOD_ADDR = 8'h14;
    localparam logic [7:0] STATUS_ADDR = 8'h18;
    localparam logic [7:0] BAND_ADDR = 8'h1C;
    localparam logic [7:0] NORM_GAIN_ADDR = 8'h20;
    localparam logic [7:0] LIMIT_ADDR = 8'h24;

    // Start time-out, 2 ms of a 100 MHz PCLK
    localparam logic [23:0] LIMIT_RESET = 24'd200000;

    // Bring the status into PCLK through two flops
    // The band and the gain change only at a band step or a calibration, so a read that
    // straddles a change can mix two values. Read them twice if that matters.
    localparam int STATUS_BITS = 4 + 3 + 4 + 6 + 16;

    logic [STATUS_BITS-1:0] status_first_q, status_q;
    logic [15:0]            gain_status;
    logic [5:0]             band_status;
    logic [3:0]             state_status;
    logic [2:0]             flag_status;
    logic                   vreg_ok_status, rst_n_status, pd_status, starting_status;

    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            status_first_q <= '0;
            status_q <= '0;
        end else begin
            status_first_q <= {starting, pd, pin_rst_n, vreg_ok, norm_gain, band, state, ref_loss, cal_fail, lock};
            status_q <= status_first_q;
        end
    end

    assign {starting_status, pd_status, rst_n_status, vreg_ok_status, gain_status, band_status, state_status,
            flag_status} = status_q;

    // Time the start while RST_N is high and PD low
    // The logic reads WAIT while VREG_OK holds it in reset, so a regulator that never comes
    // up is counted as well, on PCLK because CKR may not run then.
    logic [23:0] limit, start_count_q;
    logic        start_timeout, clear_timeout, timing;

    assign timing = rst_n_status & ~pd_status & starting_status;

    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            start_count_q <= '0;
            start_timeout <= 1'b0;
        end else begin
            if (!timing || clear_timeout)
                start_count_q <= '0;
            else if (start_count_q != limit)
                start_count_q <= start_count_q + 24'd1;
            if (clear_timeout)
                start_timeout <= 1'b0;
            else if (timing && start_count_q == limit)
                start_timeout <= 1'b1;
        end
    end

    // Decode the access phase
    logic write, read, n_valid, known;

    assign write = PSEL & PENABLE & PWRITE;
    assign read = PSEL & PENABLE & ~PWRITE;
    assign n_valid = PWDATA[31:4] == '0 && PWDATA[3:0] >= 4'd8 && PWDATA[3:0] <= 4'd12;

    always_comb begin
        case (PADDR)
            N_ADDR, CONTROL_ADDR, COARSE_ADDR, FINE_ADDR, GAIN_ADDR, PERIOD_ADDR, STATUS_ADDR, LIMIT_ADDR:
                known = 1'b1;
            BAND_ADDR, NORM_GAIN_ADDR: known = ~PWRITE;
            default: known = 1'b0;
        endcase
    end

    assign PREADY = 1'b1;
    assign PSLVERR = (write | read) & (~known | (write && PADDR == N_ADDR && !n_valid));

    assign clear_timeout = write && PADDR == STATUS_ADDR && PWDATA[9];

    // Write the configuration
    // A refused N keeps the old value and sets CFG_ERR, which a write of 1 to STATUS bit 3 clears.
    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            n <= 4'd10;
            start_locked <= 1'b0;
            open_loop <= 1'b0;
            gain_override <= 1'b0;
            track_en <= 1'b1;
            preset_coarse <= 6'd32;
            preset_fine <= 9'd256;
            preset_gain <= 16'd16000;
            preset_period <= 16'd10240;
            limit <= LIMIT_RESET;
            cfg_err <= 1'b0;
        end else if (write) begin
            case (PADDR)
                N_ADDR:
                    if (n_valid)
                        n <= PWDATA[3:0];
                    else
                        cfg_err <= 1'b1;
                CONTROL_ADDR: {track_en, gain_override, open_loop, start_locked} <= PWDATA[3:0];
                COARSE_ADDR: preset_coarse <= PWDATA[5:0];
                FINE_ADDR: preset_fine <= PWDATA[8:0];
                GAIN_ADDR: preset_gain <= PWDATA[15:0];
                PERIOD_ADDR: preset_period <= PWDATA[15:0];
                LIMIT_ADDR: limit <= PWDATA[23:0];
                STATUS_ADDR:
                    if (PWDATA[3])
                        cfg_err <= 1'b0;
                default: ;
            endcase
        end
    end

    // Read back
    always_comb begin
        PRDATA = '0;
        if (read) begin
            case (PADDR)
                N_ADDR: PRDATA[3:0] = n;
                CONTROL_ADDR: PRDATA[3:0] = {track_en, gain_override, open_loop, start_locked};
                COARSE_ADDR: PRDATA[5:0] = preset_coarse;
                FINE_ADDR: PRDATA[8:0] = preset_fine;
                GAIN_ADDR: PRDATA[15:0] = preset_gain;
                PERIOD_ADDR: PRDATA[15:0] = preset_period;
                STATUS_ADDR: PRDATA[9:0] = {start_timeout, vreg_ok_status, state_status, cfg_err, flag_status};
                BAND_ADDR: PRDATA[5:0] = band_status;
                NORM_GAIN_ADDR: PRDATA[15:0] = gain_status;
                LIMIT_ADDR: PRDATA[23:0] = limit;
                default: ;
            endcase
        end
    end

endmodule
