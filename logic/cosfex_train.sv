// Training, idle and wake sequencer

`timescale 1ns / 1ps

module cosfex_train #(
    parameter int RESET_WORDS    = 100,
    parameter int TRIM_WORDS     = 1200,
    parameter int COARSE_WORDS   = 2000,
    parameter int LOCK_WORDS     = 250,
    parameter int LAG_WORDS      = 3500,
    parameter int LMS_WORDS      = 4000,
    parameter int RECENTRE_WORDS = 3100,
    parameter int REFINE_WORDS   = 1024,
    parameter int CHECK_WORDS    = 500,
    parameter int WAKE_WORDS     = 64,
    parameter int CHECK_COUNT    = 256,
    parameter int WINDOW_WORDS   = 16
) (
    input  logic        clk,
    input  logic        rst_n,

    // commands
    input  logic        cmd_train,
    input  logic        cmd_idle,
    input  logic        cmd_wake,
    input  logic        cmd_adapt,
    input  logic        cmd_bist_scan,
    input  logic        cmd_bist_point,
    input  logic        cmd_abort,
    input  logic        cmd_clear,
    input  logic        code_written,

    // codes held in the registers
    input  logic [5:0]  vref,
    input  logic [5:0]  delay,
    input  logic [5:0]  h1_preset,
    input  logic [5:0]  align,
    input  logic [4:0]  reference_lag,
    input  logic [4:0]  pipeline,
    input  logic [3:0]  coarse_count,
    input  logic [3:0]  fine_count,

    // receive path
    input  logic        rx_running,
    input  logic        fifo_full,
    input  logic        fifo_empty,
    input  logic [15:0] aligned_data,
    input  logic        match,
    input  logic [5:0]  match_offset,
    input  logic [4:0]  reference_errors,
    output logic        rx_clock_enable,
    output logic        rx_divider_reset,
    output logic        fifo_hold,
    output logic        slip_hold,
    output logic        slip_skip,
    output logic        pattern_load,
    output logic        reference_hold,

    // probe of the code-to-word pipeline
    output logic        probe,
    output logic        probe_ones,

    // trim
    input  logic        trim_done,
    output logic        trim_start,
    output logic        trimming,

    // margin scan
    input  logic        scan_done,
    input  logic        scan_found,
    input  logic [5:0]  scan_ref,
    input  logic [5:0]  scan_delay,
    input  logic [5:0]  scan_top,
    output logic        scan_centre,
    output logic        scan_2d,
    output logic        scan_point,
    output logic [5:0]  scan_start_ref,
    output logic [5:0]  scan_target,
    output logic [3:0]  scan_count,
    output logic        scanning,

    // LMS
    input  logic        lag_done,
    input  logic        left_saturated,
    input  logic        right_saturated,
    output logic        lms_load,
    output logic        lms_enable,
    output logic        lms_lag_search,
    output logic        lms_adapt_gains,
    output logic        lms_average,
    output logic        lms_average_gains,
    output logic        lms_apply_average,

    // register updates
    output logic        update_vref,
    output logic [5:0]  new_vref,
    output logic        update_delay,
    output logic [5:0]  new_delay,
    output logic        update_dlev,
    output logic [5:0]  new_dlev,
    output logic        update_h1,
    output logic [5:0]  new_h1,
    output logic        frame_search,
    output logic        update_align,
    output logic [5:0]  new_align,
    output logic [4:0]  new_reference_lag,
    output logic        update_latency,
    output logic [4:0]  new_pipeline,
    output logic [4:0]  new_neighbour_delay,
    output logic        update_trim,
    output logic        clear_gains,

    // status
    output logic        busy,
    output logic        sequence_idle,
    output logic [3:0]  phase,
    output logic        trained,
    output logic        in_idle,
    output logic        overrange,
    output logic        check_failed,
    output logic        timeout,
    output logic        wake_failed,
    output logic        train_needed,
    output logic        rx_valid,
    output logic        fifo_error,
    output logic [15:0] train_words
);

    typedef enum logic [3:0] {
        P_READY    = 4'd0,
        P_RESET    = 4'd1,
        P_TRIM     = 4'd2,
        P_COARSE   = 4'd3,
        P_LOCK     = 4'd4,
        P_LAG      = 4'd5,
        P_LMS      = 4'd6,
        P_RECENTRE = 4'd7,
        P_CHECK    = 4'd8,
        P_IDLE     = 4'd9,
        P_WAKE     = 4'd10,
        P_BIST     = 4'd11,
        P_START    = 4'd12,
        P_REFINE   = 4'd13
    } phase_t;

    // steps inside a phase
    typedef enum logic [2:0] {
        L_SEARCH,
        L_SETTLE,
        L_CONFIRM,
        L_WINDOW,
        L_COUNT,
        L_DONE
    } lock_t;

    phase_t      state;
    lock_t       lock_step;
    logic [12:0] phase_words;
    logic [12:0] phase_limit;
    logic        expired;
    logic [4:0]  restart_words;
    logic        restart_done;
    logic [1:0]  probe_step;
    logic [4:0]  probe_count;
    logic [2:0]  zero_words;
    logic [4:0]  hold_count;
    logic [4:0]  lag;
    logic [5:0]  position;
    logic [5:0]  kept_position;
    logic [2:0]  step_words;
    logic [5:0]  hold_off;
    logic [1:0]  confirm_words;
    logic [4:0]  window_words;
    logic        have_candidate;
    logic [5:0]  candidate;
    logic [8:0]  check_count;
    logic        check_errors;
    logic        training;
    logic signed [7:0] level;
    logic signed [7:0] moved;
    logic              past_end;
    logic              before_start;

    assign expired = phase_words >= phase_limit;
    assign phase   = state;
    assign busy    = state != P_READY && state != P_IDLE;
    assign sequence_idle = state == P_READY;
    assign reference_hold = hold_count != 5'd0;
    assign level   = 8'(scan_top) + 8'sd2 - 8'(scan_ref);

    assign frame_search = state == P_LOCK || state == P_CHECK || state == P_WAKE;

    // new aligner position from the frame offset, folded back by a word when outside 0..47
    always_comb begin
        moved  = 8'(signed'({2'b00, position})) + 8'(signed'(match_offset));
        past_end = moved > 8'sd47;
        before_start = moved < 8'sd0;
        if (past_end)
            moved = moved - 8'sd16;
        else if (before_start)
            moved = moved + 8'sd16;
    end

    function automatic logic [12:0] limit_of(input phase_t next);
        case (next)
            P_RESET:    return 13'(RESET_WORDS);
            P_TRIM:     return 13'(TRIM_WORDS);
            P_COARSE:   return 13'(COARSE_WORDS);
            P_LOCK:     return 13'(LOCK_WORDS);
            P_LAG:      return 13'(LAG_WORDS);
            P_LMS:      return 13'(LMS_WORDS);
            P_RECENTRE: return 13'(RECENTRE_WORDS);
            P_REFINE:   return 13'(REFINE_WORDS);
            P_CHECK:    return 13'(CHECK_WORDS);
            P_WAKE:     return 13'(WAKE_WORDS);
            default:    return 13'h1FFF;
        endcase
    endfunction

    // A phase lasts at most its limit in words, counted from the word it starts
    task automatic enter(input phase_t next);
        state       <= next;
        phase_words <= 13'd1;
        phase_limit <= limit_of(next);
    endtask

    task automatic finish(input logic success);
        state      <= P_READY;
        training   <= 1'b0;
        lms_enable <= 1'b0;
        lms_lag_search  <= 1'b0;
        lms_adapt_gains <= 1'b0;
        trained    <= success;
        rx_valid   <= success;
        if (success)
            train_needed <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state               <= P_START;
            lock_step           <= L_SEARCH;
            phase_words         <= '0;
            phase_limit         <= 13'(RESET_WORDS);
            restart_words       <= '0;
            restart_done        <= 1'b0;
            probe_step          <= '0;
            probe_count         <= '0;
            zero_words          <= '0;
            hold_count          <= '0;
            lag                 <= 5'd2;
            position            <= '0;
            kept_position       <= 6'd16;
            step_words          <= '0;
            hold_off            <= '0;
            confirm_words       <= '0;
            window_words        <= '0;
            have_candidate      <= 1'b0;
            candidate           <= '0;
            check_count         <= '0;
            check_errors        <= 1'b0;
            training            <= 1'b0;
            rx_clock_enable     <= 1'b1;
            rx_divider_reset    <= 1'b1;
            fifo_hold           <= 1'b1;
            slip_hold           <= 1'b0;
            slip_skip           <= 1'b0;
            pattern_load        <= 1'b0;
            probe               <= 1'b0;
            probe_ones          <= 1'b0;
            trim_start          <= 1'b0;
            trimming            <= 1'b0;
            scan_centre         <= 1'b0;
            scan_2d             <= 1'b0;
            scan_point          <= 1'b0;
            scan_start_ref      <= 6'd32;
            scan_target         <= 6'd32;
            scan_count          <= 4'd3;
            scanning            <= 1'b0;
            lms_load            <= 1'b0;
            lms_enable          <= 1'b0;
            lms_lag_search      <= 1'b0;
            lms_adapt_gains     <= 1'b0;
            lms_average         <= 1'b0;
            lms_average_gains   <= 1'b0;
            lms_apply_average   <= 1'b0;
            update_vref         <= 1'b0;
            new_vref            <= '0;
            update_delay        <= 1'b0;
            new_delay           <= '0;
            update_dlev         <= 1'b0;
            new_dlev            <= '0;
            update_h1           <= 1'b0;
            new_h1              <= '0;
            update_align        <= 1'b0;
            new_align           <= '0;
            new_reference_lag   <= '0;
            update_latency      <= 1'b0;
            new_pipeline        <= '0;
            new_neighbour_delay <= '0;
            update_trim         <= 1'b0;
            clear_gains         <= 1'b0;
            trained             <= 1'b0;
            in_idle             <= 1'b0;
            overrange           <= 1'b0;
            check_failed        <= 1'b0;
            timeout             <= 1'b0;
            wake_failed         <= 1'b0;
            train_needed        <= 1'b0;
            rx_valid            <= 1'b0;
            fifo_error          <= 1'b0;
            train_words         <= '0;
        end else begin
            // one-cycle strobes
            pattern_load   <= 1'b0;
            slip_hold      <= 1'b0;
            slip_skip      <= 1'b0;
            trim_start     <= 1'b0;
            scan_centre    <= 1'b0;
            scan_2d        <= 1'b0;
            scan_point     <= 1'b0;
            lms_load       <= 1'b0;
            lms_apply_average <= 1'b0;
            update_vref    <= 1'b0;
            update_delay   <= 1'b0;
            update_dlev    <= 1'b0;
            update_h1      <= 1'b0;
            update_align   <= 1'b0;
            update_latency <= 1'b0;
            update_trim    <= 1'b0;
            clear_gains    <= 1'b0;

            // Every phase counts its words and gives up when its count expires
            if (phase_words != 13'h1FFF)
                phase_words <= phase_words + 13'd1;
            if (busy && train_words != 16'hFFFF)
                train_words <= train_words + 16'd1;
            if (hold_count != 5'd0)
                hold_count <= hold_count - 5'd1;

            if (rx_running && (fifo_full || fifo_empty))
                fifo_error <= 1'b1;
            if (cmd_clear) begin
                fifo_error   <= 1'b0;
                overrange    <= 1'b0;
                check_failed <= 1'b0;
                timeout      <= 1'b0;
            end
            if (cmd_train || cmd_wake) begin
                timeout     <= 1'b0;
                wake_failed <= 1'b0;
            end

            // A written code may sit at the eye's edge, which no wake window can tell from a
            // good one, so the lane must train again before its data is valid
            if (code_written && trained) begin
                trained      <= 1'b0;
                rx_valid     <= 1'b0;
                train_needed <= 1'b1;
            end

            // restart of the receive clock path: divider reset, settling, FIFO fill
            if (!restart_done) begin
                restart_words <= restart_words + 5'd1;
                if (restart_words == 5'd3)
                    rx_divider_reset <= 1'b0;
                if (restart_words == 5'd15) begin
                    fifo_hold    <= 1'b0;
                    restart_done <= 1'b1;
                end
            end

            if (cmd_abort && busy) begin
                state    <= P_READY;
                training <= 1'b0;
                probe    <= 1'b0;
                trimming <= 1'b0;
                scanning <= 1'b0;
                lms_enable      <= 1'b0;
                lms_lag_search  <= 1'b0;
                lms_adapt_gains <= 1'b0;
            end else begin
                case (state)
                    // receive path comes up after reset
                    P_START: begin
                        if (restart_done)
                            state <= P_READY;
                    end

                    P_READY: begin
                        if (cmd_train) begin
                            training      <= 1'b1;
                            trained       <= 1'b0;
                            rx_valid      <= 1'b0;
                            overrange     <= 1'b0;
                            check_failed  <= 1'b0;
                            timeout       <= 1'b0;
                            train_words   <= '0;
                            pattern_load  <= 1'b1;
                            clear_gains   <= 1'b1;
                            hold_count    <= 5'd3;
                            lag           <= 5'd2;
                            position      <= '0;
                            update_align  <= 1'b1;
                            new_align     <= '0;
                            new_reference_lag <= 5'd2;
                            update_h1     <= 1'b1;
                            new_h1        <= h1_preset;
                            restart_words <= '0;
                            restart_done  <= 1'b0;
                            rx_clock_enable  <= 1'b1;
                            rx_divider_reset <= 1'b1;
                            fifo_hold     <= 1'b1;
                            probe         <= 1'b1;
                            probe_ones    <= 1'b0;
                            probe_step    <= '0;
                            zero_words    <= '0;
                            enter(P_RESET);
                        end else if (cmd_adapt) begin
                            // The LMS takes its patterns from the reference, which keeps the
                            // frame found in training, so it needs no lock and recovers from
                            // codes at which every decision is wrong. The neighbour lags are
                            // kept too: with the gains near their best no lag stands out.
                            training        <= 1'b1;
                            rx_valid        <= 1'b0;
                            overrange       <= 1'b0;
                            check_failed    <= 1'b0;
                            timeout         <= 1'b0;
                            train_words     <= '0;
                            position        <= align;
                            lag             <= reference_lag;
                            lms_load        <= 1'b1;
                            lms_enable      <= 1'b1;
                            lms_lag_search  <= 1'b0;
                            lms_adapt_gains <= 1'b0;
                            enter(P_LAG);
                        end else if (cmd_idle) begin
                            in_idle          <= 1'b1;
                            rx_valid         <= 1'b0;
                            rx_clock_enable  <= 1'b0;
                            rx_divider_reset <= 1'b1;
                            fifo_hold        <= 1'b1;
                            restart_done     <= 1'b1;
                            state            <= P_IDLE;
                        end else if (cmd_bist_scan || cmd_bist_point) begin
                            scanning       <= 1'b1;
                            scan_2d        <= cmd_bist_scan;
                            scan_point     <= cmd_bist_point;
                            scan_start_ref <= vref;
                            scan_target    <= delay;
                            enter(P_BIST);
                        end
                    end

                    // Cal mode with every trim at +31 gives words of zeros, and at -31 words of
                    // ones, so the first word of ones marks the pipeline from a code to a word
                    P_RESET: begin
                        if (expired) begin
                            timeout <= 1'b1;
                            probe   <= 1'b0;
                            finish(1'b0);
                        end else if (restart_done && rx_running) begin
                            case (probe_step)
                                2'd0: begin
                                    zero_words <= (aligned_data == 16'h0000) ? zero_words + 3'd1 : 3'd0;
                                    if (zero_words == 3'd4) begin
                                        probe_ones  <= 1'b1;
                                        probe_count <= '0;
                                        probe_step  <= 2'd1;
                                    end
                                end
                                // a pipeline of 31 words or more is out of range and times out
                                2'd1: begin
                                    if (aligned_data != 16'h0000 && probe_count != 5'd31) begin
                                        update_latency      <= 1'b1;
                                        new_pipeline        <= probe_count;
                                        new_neighbour_delay <= 5'd8;
                                        probe      <= 1'b0;
                                        probe_ones <= 1'b0;
                                        trimming   <= 1'b1;
                                        trim_start <= 1'b1;
                                        enter(P_TRIM);
                                    end else if (probe_count != 5'd31) begin
                                        probe_count <= probe_count + 5'd1;
                                    end
                                end
                                default: ;
                            endcase
                        end
                    end

                    P_TRIM: begin
                        if (trim_done) begin
                            update_trim    <= 1'b1;
                            trimming       <= 1'b0;
                            scanning       <= 1'b1;
                            scan_centre    <= 1'b1;
                            scan_start_ref <= vref;
                            scan_target    <= 6'd32;
                            scan_count     <= coarse_count;
                            enter(P_COARSE);
                        end else if (expired) begin
                            trimming <= 1'b0;
                            timeout  <= 1'b1;
                            finish(1'b0);
                        end
                    end

                    // centre on the margin scan, then take a first data level from the eye top
                    P_COARSE, P_RECENTRE: begin
                        if (scan_done) begin
                            scanning <= 1'b0;
                            if (scan_found) begin
                                update_vref  <= 1'b1;
                                new_vref     <= scan_ref;
                                update_delay <= 1'b1;
                                new_delay    <= scan_delay;
                                lock_step    <= L_SEARCH;
                                step_words   <= '0;
                                hold_off     <= 6'(pipeline) + 6'd6;
                                if (state == P_COARSE) begin
                                    update_dlev <= 1'b1;
                                    new_dlev    <= (level < 0) ? 6'd0 : (level > 63) ? 6'd63 : 6'(level);
                                    enter(P_LOCK);
                                end else begin
                                    lms_load        <= 1'b1;
                                    lms_enable      <= 1'b1;
                                    lms_lag_search  <= 1'b0;
                                    lms_adapt_gains <= 1'b0;
                                    enter(P_REFINE);
                                end
                            end else begin
                                timeout <= 1'b1;
                                finish(1'b0);
                            end
                        end else if (expired) begin
                            scanning <= 1'b0;
                            timeout  <= 1'b1;
                            finish(1'b0);
                        end
                    end

                    // find the frame against the reference, then confirm it
                    P_LOCK, P_CHECK, P_WAKE: begin
                        if (state == P_WAKE && !restart_done) begin
                            step_words <= '0;
                        end else if (hold_off != 6'd0 && !expired) begin
                            // let the new codes reach the checker first
                            hold_off   <= hold_off - 6'd1;
                            step_words <= '0;
                        end else if (expired) begin
                            if (state == P_WAKE) begin
                                // a wake that finds no frame keeps the trained codes
                                timeout     <= 1'b1;
                                wake_failed <= 1'b1;
                                state       <= P_READY;
                            end else if (state == P_LOCK) begin
                                timeout <= 1'b1;
                                finish(1'b0);
                            end else begin
                                check_failed <= 1'b1;
                                finish(1'b0);
                            end
                        end else begin
                            case (lock_step)
                                // A frame seen in two successive words is taken, because a
                                // window still holding words from before a restart can match
                                // once; in training a try that finds none adds a word to the
                                // reference lag
                                L_SEARCH: begin
                                    if (step_words != 3'd7)
                                        step_words <= step_words + 3'd1;
                                    if (!rx_running || step_words < 3'd7 && state == P_WAKE) begin
                                        have_candidate <= 1'b0;
                                        if (!rx_running)
                                            step_words <= '0;
                                    end else if (match && have_candidate && candidate == match_offset) begin
                                        // A frame past_end the window moves the reference in
                                        // training, or the FIFO by one word otherwise
                                        if (past_end && state == P_LOCK) begin
                                            lag        <= lag + 5'd1;
                                            hold_count <= hold_count + 5'd1 - 5'(hold_count != 5'd0);
                                        end
                                        slip_skip <= past_end && state != P_LOCK;
                                        slip_hold <= before_start;
                                        position          <= 6'(moved);
                                        update_align      <= 1'b1;
                                        new_align         <= 6'(moved);
                                        new_reference_lag <= (past_end && state == P_LOCK) ? lag + 5'd1 : lag;
                                        have_candidate    <= 1'b0;
                                        step_words        <= '0;
                                        lock_step         <= L_SETTLE;
                                    end else if (match) begin
                                        have_candidate <= 1'b1;
                                        candidate      <= match_offset;
                                    end else begin
                                        have_candidate <= 1'b0;
                                        if (state == P_LOCK && step_words >= 3'd6 && lag != 5'd31) begin
                                            hold_count <= hold_count + 5'd1 - 5'(hold_count != 5'd0);
                                            lag        <= lag + 5'd1;
                                            step_words <= '0;
                                        end
                                    end
                                end

                                // Wait for the new alignment to reach the checker. The wake reads
                                // the error count, which sees a word a cycle before the frame
                                // search does.
                                L_SETTLE: begin
                                    step_words    <= step_words + 3'd1;
                                    confirm_words <= '0;
                                    if (step_words == 3'd7 || state == P_WAKE && step_words == 3'd6)
                                        lock_step <= L_CONFIRM;
                                end

                                L_CONFIRM: begin
                                    if (state == P_WAKE && reference_errors == 5'd0) begin
                                        window_words <= 5'd1;
                                        lock_step    <= L_WINDOW;
                                    end else if (match && match_offset == 6'd0) begin
                                        confirm_words <= confirm_words + 2'd1;
                                        if (confirm_words == 2'd1) begin
                                            // The probe measured the pipeline at position 0;
                                            // the frame found in training saves the aligner's
                                            // words of delay above its position, and later
                                            // frames keep the latency, so they keep it too
                                            update_latency      <= 1'b1;
                                            new_pipeline        <= (state != P_LOCK) ? pipeline :
                                                (position[5:4] == 2'd3) ? pipeline - 5'd2 :
                                                pipeline - 5'(position[5:4]);
                                            new_neighbour_delay <= lag;
                                            update_align        <= 1'b1;
                                            new_align           <= position;
                                            new_reference_lag   <= lag;
                                            check_count  <= '0;
                                            check_errors <= 1'b0;
                                            if (state == P_LOCK) begin
                                                lms_load        <= 1'b1;
                                                lms_enable      <= 1'b1;
                                                lms_lag_search  <= 1'b1;
                                                lms_adapt_gains <= 1'b0;
                                                enter(P_LAG);
                                            end else begin
                                                kept_position <= position;
                                                lock_step     <= L_COUNT;
                                            end
                                        end
                                    end else begin
                                        // A word slip and a change of the aligner's word delay
                                        // leave a few mixed windows, so the frame gets four
                                        // more words before the search starts again
                                        confirm_words <= '0;
                                        step_words    <= step_words + 3'd1;
                                        if (step_words == 3'd4) begin
                                            step_words <= '0;
                                            lock_step  <= L_SEARCH;
                                        end
                                    end
                                end

                                // The new frame must give error-free words over the whole
                                // window, because the divider can restart in any of its phases
                                L_WINDOW: begin
                                    window_words <= window_words + 5'd1;
                                    if (reference_errors != 5'd0) begin
                                        wake_failed <= 1'b1;
                                        state       <= P_READY;
                                    end else if (window_words == 5'(WINDOW_WORDS - 1)) begin
                                        rx_valid <= 1'b1;
                                        state    <= P_READY;
                                    end
                                end

                                // count bit errors against the reference
                                L_COUNT: begin
                                    check_count <= check_count + 9'd1;
                                    if (reference_errors != 5'd0)
                                        check_errors <= 1'b1;
                                    if (check_count == 9'(CHECK_COUNT - 1)) begin
                                        check_failed <= check_errors || reference_errors != 5'd0;
                                        finish(!(check_errors || reference_errors != 5'd0));
                                    end
                                end

                                default: lock_step <= L_SEARCH;
                            endcase
                        end
                    end

                    // search the neighbour lags with the data level and tap adapting
                    P_LAG: begin
                        if (phase_words == 13'(LAG_WORDS - 12))
                            lms_lag_search <= 1'b0;
                        if (lag_done) begin
                            lms_lag_search  <= 1'b0;
                            lms_adapt_gains <= 1'b1;
                            enter(P_LMS);
                        end else if (expired) begin
                            timeout <= 1'b1;
                            finish(1'b0);
                        end
                    end

                    // The LMS phase always runs its full count, and overrange is judged at its end
                    P_LMS: begin
                        lms_average       <= phase_words >= 13'(LMS_WORDS - 768);
                        lms_average_gains <= phase_words >= 13'(LMS_WORDS - 2048);
                        if (expired) begin
                            lms_average       <= 1'b0;
                            lms_average_gains <= 1'b0;
                            lms_apply_average <= 1'b1;
                            overrange       <= left_saturated || right_saturated;
                            lms_enable      <= 1'b0;
                            lms_adapt_gains <= 1'b0;
                            scanning        <= 1'b1;
                            scan_centre     <= 1'b1;
                            scan_start_ref  <= vref;
                            scan_target     <= delay;
                            scan_count      <= fine_count;
                            enter(P_RECENTRE);
                        end
                    end

                    // Re-centring moves the sampling instant, and with it the post-cursor, so h1
                    // and the levels adapt once more there, with the gains held
                    P_REFINE: begin
                        lms_average <= phase_words >= 13'(REFINE_WORDS - 768);
                        if (expired) begin
                            lms_average       <= 1'b0;
                            lms_apply_average <= 1'b1;
                            lms_enable        <= 1'b0;
                            enter(P_CHECK);
                        end
                    end

                    // Every wake starts from the frame kept in training, so its result does not
                    // depend on the restarts before it
                    P_IDLE: begin
                        if (cmd_wake && !trained) begin
                            // no kept codes to wake with: restart the clock path for TRAIN
                            in_idle          <= 1'b0;
                            train_needed     <= 1'b1;
                            rx_clock_enable  <= 1'b1;
                            rx_divider_reset <= 1'b1;
                            restart_words    <= '0;
                            restart_done     <= 1'b0;
                            state            <= P_READY;
                        end else if (cmd_wake) begin
                            position          <= kept_position;
                            update_align      <= 1'b1;
                            new_align         <= kept_position;
                            new_reference_lag <= reference_lag;
                            in_idle          <= 1'b0;
                            train_words      <= '0;
                            rx_clock_enable  <= 1'b1;
                            rx_divider_reset <= 1'b1;
                            restart_words    <= '0;
                            restart_done     <= 1'b0;
                            lock_step        <= L_SEARCH;
                            step_words       <= '0;
                            have_candidate   <= 1'b0;
                            enter(P_WAKE);
                        end
                    end

                    P_BIST: begin
                        if (scan_done) begin
                            scanning <= 1'b0;
                            state    <= P_READY;
                        end
                    end

                    default: state <= P_READY;
                endcase
            end
        end
    end

endmodule
