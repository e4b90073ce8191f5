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
    input  logic        CKR,
    input  logic        ckr_rst_n,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        acq_fail,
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

    // Bring the flags into PCLK through two flops each
    localparam int FLAG_BITS = 9;

    logic [FLAG_BITS-1:0] flag_first_q, flag_q;
    logic [2:0]           flag_status;
    logic                 acq_fail_status, running_status;
    logic                 vreg_ok_status, rst_n_status, pd_status, starting_status;

    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            flag_first_q <= '0;
            flag_q <= '0;
        end else begin
            flag_first_q <= {ckr_rst_n, acq_fail, starting, pd, pin_rst_n, vreg_ok, ref_loss, cal_fail, lock};
            flag_q <= flag_first_q;
        end
    end

    assign {running_status, acq_fail_status, starting_status, pd_status, rst_n_status, vreg_ok_status,
            flag_status} = flag_q;

    // Take STATE, BAND and NORM_GAIN together on CKR
    // The bus side toggles a request, and the CKR side answers by loading the snapshot and
    // toggling the acknowledge. The bus side takes the snapshot only after the acknowledge
    // has passed its two flops, and asks again on that edge, so the snapshot has held for at
    // least two PCLK cycles whenever PCLK samples it. The flow must treat the snapshot as a
    // path between unrelated clocks.
    localparam int SNAPSHOT_BITS = 16 + 6 + 4;
    localparam logic [SNAPSHOT_BITS-1:0] RESET_VIEW = {16'd0, 6'd32, 4'd0};

    logic [1:0]               bus_reset_sync, request_sync, acknowledge_sync;
    logic                     ckr_presetn, request_q, acknowledge_q;
    logic [SNAPSHOT_BITS-1:0] snapshot_q, snapshot_status;
    logic [15:0]              gain_status;
    logic [5:0]               band_status;
    logic [3:0]               state_status;

    always_ff @(posedge CKR or negedge PRESETN) begin
        if (!PRESETN)
            bus_reset_sync <= 2'b00;
        else
            bus_reset_sync <= {bus_reset_sync[0], 1'b1};
    end

    assign ckr_presetn = bus_reset_sync[1];

    always_ff @(posedge CKR or negedge ckr_presetn) begin
        if (!ckr_presetn) begin
            request_sync <= 2'b00;
            acknowledge_q <= 1'b0;
            snapshot_q <= RESET_VIEW;
        end else begin
            request_sync <= {request_sync[0], request_q};
            if (request_sync[1] != acknowledge_q) begin
                snapshot_q <= {norm_gain, band, state};
                acknowledge_q <= request_sync[1];
            end
        end
    end

    always_ff @(posedge PCLK or negedge PRESETN) begin
        if (!PRESETN) begin
            acknowledge_sync <= 2'b00;
            request_q <= 1'b0;
            snapshot_status <= RESET_VIEW;
        end else begin
            acknowledge_sync <= {acknowledge_sync[0], acknowledge_q};
            if (acknowledge_sync[1] == request_q) begin
                snapshot_status <= snapshot_q;
                request_q <= ~request_q;
            end
        end
    end

    // Show the reset view while the CKR logic is in reset
    // CKR may be stopped then, and the last snapshot would show the state before the reset.
    assign {gain_status, band_status, state_status} = running_status ? snapshot_status : RESET_VIEW;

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
    // The CKR side uses the configuration without a synchroniser, so it is written only
    // while RST_N is low or PD is high, as seen through the flag flops.
    logic write, read, n_valid, known, configuration, configurable, refused;

    assign write = PSEL & PENABLE & PWRITE;
    assign read = PSEL & PENABLE & ~PWRITE;
    assign n_valid = PWDATA[31:4] == '0 && PWDATA[3:0] >= 4'd8 && PWDATA[3:0] <= 4'd12;
    assign configurable = ~rst_n_status | pd_status;

    always_comb begin
        case (PADDR)
            N_ADDR, CONTROL_ADDR, COARSE_ADDR, FINE_ADDR, GAIN_ADDR, PERIOD_ADDR: configuration = 1'b1;
            default: configuration = 1'b0;
        endcase
    end

    assign refused = write & configuration & (~configurable | (PADDR == N_ADDR && !n_valid));

    always_comb begin
        case (PADDR)
            N_ADDR, CONTROL_ADDR, COARSE_ADDR, FINE_ADDR, GAIN_ADDR, PERIOD_ADDR, STATUS_ADDR, LIMIT_ADDR:
                known = 1'b1;
            BAND_ADDR, NORM_GAIN_ADDR: known = ~PWRITE;
            default: known = 1'b0;
        endcase
    end

    assign PREADY = 1'b1;
    assign PSLVERR = (write | read) & ~known | refused;

    assign clear_timeout = write && PADDR == STATUS_ADDR && PWDATA[9];

    // Write the configuration
    // A refused write keeps the old value and sets CFG_ERR, which a write of 1 to STATUS bit 3 clears.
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
        end else if (refused) begin
            cfg_err <= 1'b1;
        end else if (write) begin
            case (PADDR)
                N_ADDR: n <= PWDATA[3:0];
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
                STATUS_ADDR: PRDATA[10:0] = {acq_fail_status, start_timeout, vreg_ok_status, state_status, cfg_err,
                                             flag_status};
                BAND_ADDR: PRDATA[5:0] = band_status;
                NORM_GAIN_ADDR: PRDATA[15:0] = gain_status;
                LIMIT_ADDR: PRDATA[23:0] = limit;
                default: ;
            endcase
        end
    end

endmodule
