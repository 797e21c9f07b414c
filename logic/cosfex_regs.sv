// Cosfex register block

`timescale 1ns / 1ps

module cosfex_regs (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    // commands, one cycle each
    output logic        cmd_train,
    output logic        cmd_idle,
    output logic        cmd_wake,
    output logic        cmd_adapt,
    output logic        cmd_bist_scan,
    output logic        cmd_bist_point,
    output logic        cmd_abort,
    output logic        cmd_clear,

    // software settings
    output logic [1:0]  prbs_select,
    output logic        manual_cal,
    output logic        manual_force_hi,
    output logic        manual_force_lo,
    output logic [14:0] driver,
    output logic [5:0]  h1_preset,
    output logic [3:0]  coarse_count,
    output logic [3:0]  fine_count,
    output logic [3:0]  error_limit,
    output logic [5:0]  bist_ref,
    output logic [5:0]  bist_delay,
    output logic [7:0]  bist_dwell,

    // codes, written by software when idle and by the sequencer
    input  logic        busy,
    output logic        code_written,
    input  logic        update_vref,
    input  logic [5:0]  new_vref,
    input  logic        update_h1,
    input  logic [5:0]  new_h1,
    input  logic        update_dlev,
    input  logic [5:0]  new_dlev,
    input  logic        update_delay,
    input  logic [5:0]  new_delay,
    input  logic        update_cancel,
    input  logic [4:0]  new_cancel_left,
    input  logic [4:0]  new_cancel_right,
    input  logic        update_trim,
    input  logic [29:0] new_trim,
    input  logic        update_align,
    input  logic [5:0]  new_align,
    input  logic [4:0]  new_reference_lag,
    input  logic        update_latency,
    input  logic [4:0]  new_pipeline,
    input  logic [4:0]  new_neighbour_delay,
    output logic [5:0]  vref,
    output logic [5:0]  h1,
    output logic [5:0]  dlev,
    output logic [5:0]  delay,
    output logic [4:0]  cancel_left,
    output logic [4:0]  cancel_right,
    output logic [29:0] trim,
    output logic [5:0]  align,
    output logic [4:0]  reference_lag,
    output logic [4:0]  pipeline,
    output logic [4:0]  neighbour_delay,

    // results
    input  logic [15:0] status,
    input  logic [7:0]  lags,
    input  logic [15:0] bist_errors,
    input  logic [12:0] bist_pass,
    input  logic [6:0]  bist_width,
    input  logic [6:0]  bist_height,
    input  logic [15:0] errors,
    input  logic [10:0] scan_result,
    input  logic [15:0] train_words
);

    localparam logic [15:0] IDENTITY = 16'hC0F5;

    localparam logic [7:0] A_ID           = 8'h00;
    localparam logic [7:0] A_COMMAND      = 8'h01;
    localparam logic [7:0] A_STATUS       = 8'h02;
    localparam logic [7:0] A_CONTROL      = 8'h03;
    localparam logic [7:0] A_DRIVER       = 8'h04;
    localparam logic [7:0] A_VREF         = 8'h05;
    localparam logic [7:0] A_H1           = 8'h06;
    localparam logic [7:0] A_DLEV         = 8'h07;
    localparam logic [7:0] A_DELAY        = 8'h08;
    localparam logic [7:0] A_CANCEL_LEFT  = 8'h09;
    localparam logic [7:0] A_CANCEL_RIGHT = 8'h0A;
    localparam logic [7:0] A_TRIM_EHI     = 8'h0B;
    localparam logic [7:0] A_TRIM_ERR     = 8'h0F;
    localparam logic [7:0] A_H1_PRESET    = 8'h10;
    localparam logic [7:0] A_ALIGN        = 8'h11;
    localparam logic [7:0] A_LATENCY      = 8'h12;
    localparam logic [7:0] A_LAG          = 8'h13;
    localparam logic [7:0] A_SCAN         = 8'h14;
    localparam logic [7:0] A_BIST_POINT   = 8'h15;
    localparam logic [7:0] A_BIST_DWELL   = 8'h16;
    localparam logic [7:0] A_BIST_ERRORS  = 8'h17;
    localparam logic [7:0] A_BIST_PASS    = 8'h18;
    localparam logic [7:0] A_BIST_EYE     = 8'h19;
    localparam logic [7:0] A_ERRORS       = 8'h1A;
    localparam logic [7:0] A_SCAN_RESULT  = 8'h1B;
    localparam logic [7:0] A_TRAIN_WORDS  = 8'h1C;

    logic [15:0] control;
    logic [15:0] scan;
    logic        code_write;

    assign prbs_select     = control[1:0];
    assign manual_cal      = control[4];
    assign manual_force_hi = control[5];
    assign manual_force_lo = control[6];
    assign coarse_count    = scan[3:0];
    assign fine_count      = scan[7:4];
    assign error_limit     = scan[11:8];

    // Software may change a trained code only while no sequence runs
    assign code_write = write && !busy;

    // The driver and termination codes count as trained codes, because the eye and the
    // canceller's range bit follow them
    assign code_written = code_write &&
                          (addr == A_DRIVER || (addr >= A_VREF && addr <= A_TRIM_ERR) ||
                           addr == A_ALIGN || addr == A_LATENCY);

    // commands
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {cmd_clear, cmd_abort, cmd_bist_point, cmd_bist_scan,
             cmd_adapt, cmd_wake, cmd_idle, cmd_train} <= '0;
        end else begin
            {cmd_clear, cmd_abort, cmd_bist_point, cmd_bist_scan,
             cmd_adapt, cmd_wake, cmd_idle, cmd_train} <=
                (write && addr == A_COMMAND) ? wdata[7:0] : 8'h00;
        end
    end

    // software settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control    <= 16'h0002;
            driver     <= {5'd15, 5'd16, 5'd16};
            h1_preset  <= 6'd8;
            scan       <= 16'h0063;
            bist_ref   <= 6'd32;
            bist_delay <= 6'd32;
            bist_dwell <= 8'd8;
        end else if (write) begin
            case (addr)
                A_CONTROL:    control    <= wdata & 16'h0073;
                A_DRIVER:     driver     <= wdata[14:0];
                A_H1_PRESET:  h1_preset  <= wdata[5:0];
                A_SCAN:       scan       <= {4'h0, wdata[11:0]};
                A_BIST_POINT: {bist_delay, bist_ref} <= {wdata[13:8], wdata[5:0]};
                A_BIST_DWELL: bist_dwell <= wdata[7:0];
                default: ;
            endcase
        end
    end

    // codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vref            <= 6'd32;
            h1              <= 6'd8;
            dlev            <= 6'd20;
            delay           <= 6'd32;
            cancel_left     <= '0;
            cancel_right    <= '0;
            trim            <= '0;
            align           <= '0;
            reference_lag   <= 5'd2;
            pipeline        <= 5'd12;
            neighbour_delay <= 5'd8;
        end else begin
            if (update_vref)
                vref <= new_vref;
            else if (code_write && addr == A_VREF)
                vref <= wdata[5:0];

            if (update_h1)
                h1 <= new_h1;
            else if (code_write && addr == A_H1)
                h1 <= wdata[5:0];

            if (update_dlev)
                dlev <= new_dlev;
            else if (code_write && addr == A_DLEV)
                dlev <= wdata[5:0];

            if (update_delay)
                delay <= new_delay;
            else if (code_write && addr == A_DELAY)
                delay <= wdata[5:0];

            if (update_cancel) begin
                cancel_left  <= new_cancel_left;
                cancel_right <= new_cancel_right;
            end else if (code_write && addr == A_CANCEL_LEFT) begin
                cancel_left <= wdata[4:0];
            end else if (code_write && addr == A_CANCEL_RIGHT) begin
                cancel_right <= wdata[4:0];
            end

            if (update_trim) begin
                trim <= new_trim;
            end else if (code_write && addr >= A_TRIM_EHI && addr <= A_TRIM_ERR) begin
                for (int slicer = 0; slicer < 5; slicer++)
                    if (addr == A_TRIM_EHI + 8'(slicer))
                        trim[6*slicer +: 6] <= wdata[5:0];
            end

            if (update_align) begin
                align         <= new_align;
                reference_lag <= new_reference_lag;
            end else if (code_write && addr == A_ALIGN) begin
                align         <= wdata[5:0];
                reference_lag <= wdata[12:8];
            end

            if (update_latency) begin
                pipeline        <= new_pipeline;
                neighbour_delay <= new_neighbour_delay;
            end else if (code_write && addr == A_LATENCY) begin
                pipeline        <= wdata[4:0];
                neighbour_delay <= wdata[12:8];
            end
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else if (read) begin
            case (addr)
                A_ID:           rdata <= IDENTITY;
                A_STATUS:       rdata <= status;
                A_CONTROL:      rdata <= control;
                A_DRIVER:       rdata <= {1'b0, driver};
                A_VREF:         rdata <= {10'd0, vref};
                A_H1:           rdata <= {10'd0, h1};
                A_DLEV:         rdata <= {10'd0, dlev};
                A_DELAY:        rdata <= {10'd0, delay};
                A_CANCEL_LEFT:  rdata <= {11'd0, cancel_left};
                A_CANCEL_RIGHT: rdata <= {11'd0, cancel_right};
                8'h0B:          rdata <= {10'd0, trim[5:0]};
                8'h0C:          rdata <= {10'd0, trim[11:6]};
                8'h0D:          rdata <= {10'd0, trim[17:12]};
                8'h0E:          rdata <= {10'd0, trim[23:18]};
                8'h0F:          rdata <= {10'd0, trim[29:24]};
                A_H1_PRESET:    rdata <= {10'd0, h1_preset};
                A_ALIGN:        rdata <= {3'd0, reference_lag, 2'd0, align};
                A_LATENCY:      rdata <= {3'd0, neighbour_delay, 3'd0, pipeline};
                A_LAG:          rdata <= {8'd0, lags};
                A_SCAN:         rdata <= scan;
                A_BIST_POINT:   rdata <= {2'd0, bist_delay, 2'd0, bist_ref};
                A_BIST_DWELL:   rdata <= {8'd0, bist_dwell};
                A_BIST_ERRORS:  rdata <= bist_errors;
                A_BIST_PASS:    rdata <= {3'd0, bist_pass};
                A_BIST_EYE:     rdata <= {1'b0, bist_height, 1'b0, bist_width};
                A_ERRORS:       rdata <= errors;
                A_SCAN_RESULT:  rdata <= {5'd0, scan_result};
                A_TRAIN_WORDS:  rdata <= train_words;
                default:        rdata <= 16'h0000;
            endcase
        end
    end

endmodule
