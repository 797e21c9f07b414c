// Cosfex lane logic

`timescale 1ns / 1ps

module cosfex_logic (
    input  logic        clk,
    input  logic        rst_n,

    // register bus
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    input  logic        read,
    output logic [15:0] rdata,

    // transmit
    input  logic        tx_clk2,
    output logic [7:0]  tx_d,

    // receive
    input  logic        rx_clk2,
    input  logic [7:0]  rx_q,
    input  logic [3:0]  rx_e,
    input  logic [15:0] left_data,
    input  logic [15:0] right_data,
    output logic [15:0] rx_data,
    output logic        rx_valid,

    // codes
    output logic [4:0]  driver_pd_code,
    output logic [4:0]  driver_pu_code,
    output logic [4:0]  termination_code,
    output logic [5:0]  thr_hi,
    output logic [5:0]  thr_lo,
    output logic [5:0]  thr_err,
    output logic [5:0]  delay_code,
    output logic [4:0]  cancel_left,
    output logic [4:0]  cancel_right,
    output logic        cancel_range,
    output logic [5:0]  trim_ehi,
    output logic [5:0]  trim_elo,
    output logic [5:0]  trim_ohi,
    output logic [5:0]  trim_olo,
    output logic [5:0]  trim_err,
    output logic        cal,
    output logic        force_hi,
    output logic        force_lo,
    output logic        rx_clock_enable,
    output logic        rx_divider_reset,

    // status
    output logic        trained,
    output logic        idle,
    output logic        overrange,
    output logic        check_failed,
    output logic        timeout
);

    localparam int NEIGHBOUR_WORDS = 32;

    // A termination code below this shows low resistors, where the canceller's units are scaled
    // up by its range bit
    localparam logic [4:0] RANGE_BELOW = 5'd17;

    // reset, asserted at once and released on clk
    logic [1:0] reset_sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    // register block
    logic        cmd_train, cmd_idle, cmd_wake, cmd_adapt;
    logic        cmd_bist_scan, cmd_bist_point, cmd_abort, cmd_clear;
    logic [1:0]  prbs_select;
    logic        manual_cal, manual_force_hi, manual_force_lo;
    logic [14:0] driver;
    logic [5:0]  h1_preset;
    logic [3:0]  coarse_count, fine_count, error_limit;
    logic [5:0]  bist_ref, bist_delay;
    logic [7:0]  bist_dwell;
    logic [5:0]  vref, h1, dlev, delay;
    logic [4:0]  cancel_left_code, cancel_right_code;
    logic [29:0] trim;
    logic [5:0]  align;
    logic [4:0]  reference_lag, pipeline, neighbour_delay;
    logic [15:0] status;
    logic [15:0] errors;

    // sequencer
    logic        busy, sequence_idle;
    logic [3:0]  phase;
    logic        rx_valid_state, fifo_error;
    logic        trained_state, idle_state, overrange_state, check_failed_state, timeout_state;
    logic        wake_failed, train_needed, code_written;
    logic [15:0] train_words;
    logic        fifo_hold, slip_hold, slip_skip;
    logic        pattern_load, reference_hold;
    logic        probe, probe_ones;
    logic        trim_start, trimming, trim_done;
    logic [29:0] trim_engine;
    logic        trim_force_hi, trim_force_lo;
    logic        scan_centre, scan_2d, scan_point, scanning;
    logic [5:0]  scan_start_ref, scan_target;
    logic [3:0]  scan_count;
    logic        lms_load, lms_enable, lms_lag_search, lms_adapt_gains;
    logic        lms_average, lms_average_gains, lms_apply_average;
    logic        train_update_vref, train_update_delay, train_update_dlev, train_update_h1;
    logic [5:0]  train_vref, train_delay, train_dlev, train_h1;
    logic        update_align, update_latency, update_trim, clear_gains;
    logic [5:0]  new_align;
    logic [4:0]  new_reference_lag, new_pipeline, new_neighbour_delay;
    logic        frame_search;

    // data path
    logic [15:0] tx_word, reference_word;
    logic [15:0] raw_data, raw_error;
    logic        rx_running, fifo_full, fifo_empty;
    logic [15:0] aligned_data, aligned_error;
    logic [4:0]  mismatches, reference_errors;
    logic        steady;
    logic        match;
    logic [5:0]  match_offset;

    // margin scan
    logic        scan_done, scan_found;
    logic [5:0]  scan_ref, scan_delay, scan_result_ref, scan_result_delay, scan_top;
    logic [6:0]  codes_per_ui;
    logic        scan_split, scan_narrow, scan_joined;
    logic [12:0] bist_pass;
    logic [6:0]  bist_width, bist_height;
    logic [15:0] bist_errors;

    // LMS
    logic        phase_high, phase_zeros;
    logic [5:0]  lms_h1, lms_dlev, dlev_zero;
    logic [4:0]  lms_left, lms_right;
    logic        update_levels, update_gains;
    logic [3:0]  left_lag, right_lag;
    logic        lag_done, left_saturated, right_saturated;
    logic [31:0] neighbour_word;

    cosfex_regs registers (
        .clk, .rst_n(rst_sync_n),
        .addr, .wdata, .write, .read, .rdata,
        .cmd_train, .cmd_idle, .cmd_wake, .cmd_adapt,
        .cmd_bist_scan, .cmd_bist_point, .cmd_abort, .cmd_clear,
        .prbs_select, .manual_cal, .manual_force_hi, .manual_force_lo,
        .driver, .h1_preset, .coarse_count, .fine_count, .error_limit,
        .bist_ref, .bist_delay, .bist_dwell,
        .busy, .code_written,
        .update_vref(train_update_vref), .new_vref(train_vref),
        .update_h1(train_update_h1 || update_levels),
        .new_h1(train_update_h1 ? train_h1 : lms_h1),
        .update_dlev(train_update_dlev || update_levels),
        .new_dlev(train_update_dlev ? train_dlev : lms_dlev),
        .update_delay(train_update_delay), .new_delay(train_delay),
        .update_cancel(update_gains || clear_gains),
        .new_cancel_left(clear_gains ? 5'd0 : lms_left),
        .new_cancel_right(clear_gains ? 5'd0 : lms_right),
        .update_trim, .new_trim(trim_engine),
        .update_align, .new_align, .new_reference_lag,
        .update_latency, .new_pipeline, .new_neighbour_delay,
        .vref, .h1, .dlev, .delay,
        .cancel_left(cancel_left_code), .cancel_right(cancel_right_code),
        .trim, .align, .reference_lag, .pipeline, .neighbour_delay,
        .status,
        .lags({right_lag, left_lag}),
        .bist_errors, .bist_pass, .bist_width, .bist_height,
        .errors,
        .scan_result({scan_joined, scan_narrow, scan_split, 1'b0, codes_per_ui}),
        .train_words
    );

    cosfex_train sequencer (
        .clk, .rst_n(rst_sync_n),
        .cmd_train, .cmd_idle, .cmd_wake, .cmd_adapt,
        .cmd_bist_scan, .cmd_bist_point, .cmd_abort, .cmd_clear, .code_written,
        .vref, .delay, .h1_preset, .align, .reference_lag, .pipeline,
        .coarse_count, .fine_count,
        .rx_running, .fifo_full, .fifo_empty, .aligned_data,
        .match, .match_offset, .reference_errors,
        .rx_clock_enable, .rx_divider_reset, .fifo_hold, .slip_hold, .slip_skip,
        .pattern_load, .reference_hold,
        .probe, .probe_ones,
        .trim_done, .trim_start, .trimming,
        .scan_done, .scan_found,
        .scan_ref(scan_result_ref), .scan_delay(scan_result_delay), .scan_top,
        .scan_centre, .scan_2d, .scan_point, .scan_start_ref, .scan_target, .scan_count, .scanning,
        .lag_done, .left_saturated, .right_saturated,
        .lms_load, .lms_enable, .lms_lag_search, .lms_adapt_gains,
        .lms_average, .lms_average_gains, .lms_apply_average,
        .update_vref(train_update_vref), .new_vref(train_vref),
        .update_delay(train_update_delay), .new_delay(train_delay),
        .update_dlev(train_update_dlev), .new_dlev(train_dlev),
        .update_h1(train_update_h1), .new_h1(train_h1),
        .frame_search, .update_align, .new_align, .new_reference_lag,
        .update_latency, .new_pipeline, .new_neighbour_delay,
        .update_trim, .clear_gains,
        .busy, .sequence_idle, .phase,
        .trained(trained_state), .in_idle(idle_state), .overrange(overrange_state),
        .check_failed(check_failed_state), .timeout(timeout_state),
        .wake_failed, .train_needed,
        .rx_valid(rx_valid_state), .fifo_error, .train_words
    );

    // transmit pattern and its reference copy, held back by the reference lag
    cosfex_prbs_gen transmit_pattern (
        .clk, .rst_n(rst_sync_n), .select(prbs_select),
        .load(pattern_load), .enable(1'b1), .word(tx_word)
    );

    cosfex_prbs_gen reference_pattern (
        .clk, .rst_n(rst_sync_n), .select(prbs_select),
        .load(pattern_load), .enable(!reference_hold), .word(reference_word)
    );

    cosfex_tx_gearbox transmit_gearbox (
        .clk, .tx_clk2, .rst_n(rst_sync_n), .word(tx_word), .tx_d
    );

    // receive path
    cosfex_rx_gearbox receive_gearbox (
        .clk, .rst_n(rst_sync_n), .hold(fifo_hold), .slip_hold, .slip_skip,
        .rx_clk2, .rx_q, .rx_e,
        .word(raw_data), .error_word(raw_error),
        .running(rx_running), .full_error(fifo_full), .empty_error(fifo_empty)
    );

    cosfex_align aligner (
        .clk, .rst_n(rst_sync_n), .position(align),
        .data_in(raw_data), .error_in(raw_error),
        .data_out(aligned_data), .error_out(aligned_error)
    );

    cosfex_prbs_check pattern_checker (
        .clk, .rst_n(rst_sync_n), .select(prbs_select), .search(frame_search),
        .word(aligned_data), .reference(reference_word),
        .mismatches, .steady, .reference_errors, .match, .match_offset
    );

    cosfex_trim trimmer (
        .clk, .rst_n(rst_sync_n), .start(trim_start), .abort(cmd_abort),
        .pipeline, .initial_trim(trim),
        .data_word(raw_data), .error_word(raw_error),
        .busy(), .done(trim_done), .trim(trim_engine),
        .force_hi(trim_force_hi), .force_lo(trim_force_lo)
    );

    cosfex_margin_scan scanner (
        .clk, .rst_n(rst_sync_n),
        .start_centre(scan_centre), .start_scan(scan_2d), .start_point(scan_point),
        .abort(cmd_abort),
        .start_ref(scan_start_ref), .target_delay(scan_target),
        .point_ref(bist_ref), .point_delay(bist_delay),
        .count_words(scan_count), .point_words(bist_dwell),
        .pipeline, .error_limit, .mismatches, .steady,
        .busy(), .done(scan_done), .found(scan_found),
        .scan_ref, .scan_delay,
        .result_ref(scan_result_ref), .result_delay(scan_result_delay), .result_top(scan_top),
        .codes_per_ui, .split(scan_split), .narrow(scan_narrow), .joined(scan_joined),
        .pass_points(bist_pass), .width(bist_width), .height(bist_height),
        .point_errors(bist_errors)
    );

    // neighbour words, delayed to line up with the aligned words
    logic [31:0] neighbour_memory [NEIGHBOUR_WORDS];
    logic [4:0]  neighbour_pointer;

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            neighbour_pointer <= '0;
            for (int index = 0; index < NEIGHBOUR_WORDS; index++)
                neighbour_memory[index] <= '0;
        end else begin
            neighbour_memory[neighbour_pointer] <= {right_data, left_data};
            neighbour_pointer <= neighbour_pointer + 5'd1;
        end
    end
    assign neighbour_word = neighbour_memory[neighbour_pointer - neighbour_delay];

    cosfex_lms adaptation (
        .clk, .rst_n(rst_sync_n),
        .load(lms_load), .enable(lms_enable), .lag_search(lms_lag_search),
        .adapt_gains(lms_adapt_gains), .average(lms_average), .average_gains(lms_average_gains),
        .apply_average(lms_apply_average),
        .h1_initial(h1), .dlev_initial(dlev),
        .left_initial(cancel_left_code), .right_initial(cancel_right_code),
        .latency(pipeline),
        .pattern(reference_word), .error(aligned_error),
        .error_mask(align[0] ? 16'hAAAA : 16'h5555),
        .left_next(neighbour_word[15:0]), .right_next(neighbour_word[31:16]),
        .phase_high, .phase_zeros, .h1(lms_h1), .dlev(lms_dlev), .dlev_zero,
        .cancel_left(lms_left), .cancel_right(lms_right),
        .update_levels, .update_gains,
        .left_lag, .right_lag, .lag_done, .left_saturated, .right_saturated
    );

    // thresholds from the reference, tap and level, clamped to the DAC range
    function automatic logic [5:0] clamp(input logic signed [8:0] value);
        return (value < 0) ? 6'd0 : (value > 9'sd63) ? 6'd63 : value[5:0];
    endfunction

    logic [5:0]        reference;
    logic signed [8:0] tap;
    logic signed [8:0] error_level;

    assign reference   = scanning ? scan_ref : vref;
    assign tap         = 9'(signed'(h1));
    assign error_level = 9'(reference) + ((lms_enable && phase_zeros) ? -9'(dlev_zero) : 9'(dlev)) +
                         ((lms_enable && !phase_high) ? -tap : tap);

    // status
    assign status = {phase, 1'b0, train_needed, wake_failed, scan_joined,
                     fifo_error, rx_valid_state, busy, timeout_state,
                     check_failed_state, overrange_state, idle_state, trained_state};

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            errors <= '0;
        else if (cmd_clear)
            errors <= '0;
        else if (rx_valid_state && errors <= 16'hFFFF - 16'd16)
            errors <= errors + 16'(reference_errors);
        else if (rx_valid_state)
            errors <= 16'hFFFF;
    end

    // The probe sets every trim to +31 (words of zeros) or -31 (words of ones)
    logic [29:0] trims;

    always_comb begin
        if (probe)
            trims = {5{probe_ones ? 6'b011111 : 6'b111111}};
        else if (trimming)
            trims = trim_engine;
        else
            trims = trim;
    end

    // every code leaves through a flip-flop
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            driver_pd_code   <= 5'd16;
            driver_pu_code   <= 5'd16;
            termination_code <= 5'd15;
            thr_hi       <= 6'd40;
            thr_lo       <= 6'd24;
            thr_err      <= 6'd60;
            delay_code   <= 6'd32;
            cancel_left  <= '0;
            cancel_right <= '0;
            cancel_range <= 1'b1;
            trim_ehi     <= '0;
            trim_elo     <= '0;
            trim_ohi     <= '0;
            trim_olo     <= '0;
            trim_err     <= '0;
            cal          <= 1'b0;
            force_hi     <= 1'b0;
            force_lo     <= 1'b0;
            trained      <= 1'b0;
            idle         <= 1'b0;
            overrange    <= 1'b0;
            check_failed <= 1'b0;
            timeout      <= 1'b0;
            rx_valid     <= 1'b0;
        end else begin
            {termination_code, driver_pu_code, driver_pd_code} <= driver;
            thr_hi       <= clamp(9'(reference) + tap);
            thr_lo       <= clamp(9'(reference) - tap);
            thr_err      <= clamp(error_level);
            delay_code   <= scanning ? scan_delay : delay;
            cancel_left  <= cancel_left_code;
            cancel_right <= cancel_right_code;
            cancel_range <= driver[14:10] < RANGE_BELOW;
            {trim_err, trim_olo, trim_ohi, trim_elo, trim_ehi} <= trims;

            cal      <= probe || trimming || (sequence_idle && manual_cal);
            force_hi <= trimming ? trim_force_hi : sequence_idle && manual_force_hi;
            force_lo <= trimming ? trim_force_lo : sequence_idle && manual_force_lo;

            trained      <= trained_state;
            idle         <= idle_state;
            overrange    <= overrange_state;
            check_failed <= check_failed_state;
            timeout      <= timeout_state;
            rx_valid     <= rx_valid_state;
        end
    end

    assign rx_data = aligned_data;

endmodule
