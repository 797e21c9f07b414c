// Margin scan and eye centring

`timescale 1ns / 1ps

module cosfex_margin_scan #(
    parameter int SETTLE_WORDS = 8,
    parameter int GUARD_WORDS  = 3,
    parameter int CHECK_DELAY  = 1,
    parameter int MIN_RUN      = 3,
    parameter int MIN_UI_CODES = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_centre,
    input  logic        start_scan,
    input  logic        start_point,
    input  logic        abort,
    input  logic [5:0]  start_ref,
    input  logic [5:0]  target_delay,
    input  logic [5:0]  point_ref,
    input  logic [5:0]  point_delay,
    input  logic [3:0]  count_words,
    input  logic [7:0]  point_words,
    input  logic [4:0]  pipeline,
    input  logic [3:0]  error_limit,
    input  logic [4:0]  mismatches,
    input  logic        steady,

    output logic        busy,
    output logic        done,
    output logic        found,
    output logic [5:0]  scan_ref,
    output logic [5:0]  scan_delay,
    output logic [5:0]  result_ref,
    output logic [5:0]  result_delay,
    output logic [5:0]  result_top,
    output logic [6:0]  codes_per_ui,
    output logic        split,
    output logic        narrow,
    output logic        joined,
    output logic [12:0] pass_points,
    output logic [6:0]  width,
    output logic [6:0]  height,
    output logic [15:0] point_errors
);

    typedef enum logic [3:0] {
        M_IDLE,
        M_SCAN0,
        M_ANALYSE0,
        M_TOP0,
        M_TOP63,
        M_SCAN1,
        M_ANALYSE1,
        M_SCAN2,
        M_ANALYSE2,
        M_PLACE,
        M_UP,
        M_DOWN,
        M_FINISH,
        M_ROW,
        M_POINT
    } mode_t;

    mode_t       mode;

    // sweep settings
    logic        sweep_go;
    logic        sweep_ref_axis;
    logic [5:0]  sweep_fixed;
    logic [5:0]  sweep_start;
    logic [5:0]  sweep_last;
    logic        sweep_down;
    logic        sweep_stop;
    logic [8:0]  sweep_length;

    // issuer and collector
    logic        sweeping;
    logic        sweep_finished;
    logic [5:0]  issue_value;
    logic [8:0]  issue_count;
    logic [8:0]  issue_slot;
    logic [5:0]  collect_wait;
    logic        collecting;
    logic [8:0]  collect_slot;
    logic [5:0]  collect_value;
    logic [15:0] collect_sum;
    logic        collect_moved;
    logic        point_pass;
    logic        point_end;

    // sweep results
    logic [63:0] passes;
    logic        seen_pass;
    logic [5:0]  first_pass;
    logic [5:0]  last_pass;
    logic [5:0]  top;
    logic [5:0]  bottom;
    logic [5:0]  top_0;
    logic [5:0]  level;

    // run analysis
    logic [6:0]  walk;
    logic        in_run;
    logic [6:0]  run_start;
    logic        any_pass;
    logic [6:0]  piece_end;
    logic [6:0]  piece_start;
    logic        best_valid;
    logic [6:0]  best_width;
    logic [7:0]  best_centre2;
    logic [5:0]  best_centre;
    logic [7:0]  best_distance;
    logic [1:0]  opens;
    logic [6:0]  open_0;
    logic [6:0]  open_1;
    logic [1:0]  closes;
    logic [6:0]  close_0;
    logic [6:0]  close_1;
    logic [6:0]  level_end_0;
    logic [6:0]  level_start_0;
    logic [5:0]  centre;
    logic [5:0]  bist_row;
    logic        up_seen;

    logic [8:0]  slot_length;
    logic [15:0] mismatch_sum;
    logic        walk_bit;
    logic [7:0]  run_centre2;
    logic [7:0]  run_distance;
    logic [6:0]  run_width;
    logic [6:0]  measured;
    logic [5:0]  top_63;
    logic [5:0]  lower;

    // placing the centre
    logic [3:0]  place_step;
    logic [6:0]  join_end;
    logic [6:0]  join_start;
    logic [6:0]  period;
    logic [7:0]  middle;
    logic [8:0]  candidate;
    logic [7:0]  best_code;
    logic [7:0]  best_gap;
    logic [7:0]  gap;
    logic [6:0]  low_bound;

    assign slot_length  = (mode == M_POINT) ? 9'(point_words) + 9'(GUARD_WORDS)
                                            : 9'(count_words) + 9'(GUARD_WORDS);
    assign mismatch_sum = (collect_sum > 16'hFFFF - 16'd16) ? 16'hFFFF
                                                           : collect_sum + 16'(mismatches);
    assign point_end    = collecting && collect_slot == slot_length - 9'd1;

    // The self-synchronising checker predicts no error on words of zeros, so a point at which
    // no counted word had a transition fails
    assign point_pass   = mismatch_sum <= 16'(error_limit) && (collect_moved || !steady);

    // Runs of passing codes, with a virtual fail after code 63. The first scan, through the
    // eye's middle, takes a single failing code between two passing ones as noise and passes it.
    always_comb begin
        walk_bit = (walk < 7'd64) ? passes[walk[5:0]] : 1'b0;
        if (mode == M_ANALYSE0 && walk != 7'd0 && walk < 7'd63 &&
            passes[walk[5:0] - 6'd1] && passes[walk[5:0] + 6'd1])
            walk_bit = 1'b1;
    end
    // A run with an even number of codes has its centre on a half code, which goes to the
    // later code
    assign best_centre  = 6'((best_centre2 + 8'd1) >> 1);

    assign run_width    = walk - run_start;
    assign run_centre2  = 8'(run_start) + 8'(walk) - 8'd1;
    assign run_distance = (run_centre2 > {1'b0, target_delay, 1'b0})
                              ? run_centre2 - {1'b0, target_delay, 1'b0}
                              : {1'b0, target_delay, 1'b0} - run_centre2;

    // A delay range of one to two UI gives 32 to 64 codes per UI, so two edges much closer
    // than that are not a UI apart
    always_comb begin
        measured = (opens == 2'd2)  ? open_1 - open_0 :
                   (closes == 2'd2) ? close_1 - close_0 : 7'd0;
        if (measured < 7'(MIN_UI_CODES))
            measured = 7'd0;
    end

    // Codes per UI for a join come from the narrowest split level: the far copy of each
    // piece lies beyond the range, which bounds them from below, and the range of at least
    // one UI bounds them from above
    always_comb begin
        low_bound = 7'd64 - join_end;
        if (join_start + 7'd1 > low_bound)
            low_bound = join_start + 7'd1;
        if (low_bound > 7'd64)
            low_bound = 7'd64;
    end

    assign gap = (candidate[7:0] > {2'b00, target_delay}) ? candidate[7:0] - {2'b00, target_delay}
                                                           : {2'b00, target_delay} - candidate[7:0];

    // tops of the two end pieces, and the lower of them
    assign top_63 = seen_pass ? last_pass : start_ref;
    assign lower  = (top_0 < top_63) ? top_0 : top_63;

    // sweep issuer and collector
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sweeping       <= 1'b0;
            sweep_finished <= 1'b0;
            issue_value    <= '0;
            issue_count    <= '0;
            issue_slot     <= '0;
            collect_wait   <= '0;
            collecting     <= 1'b0;
            collect_slot   <= '0;
            collect_value  <= '0;
            collect_sum    <= '0;
            collect_moved  <= 1'b0;
            scan_ref       <= 6'd32;
            scan_delay     <= 6'd32;
        end else if (abort) begin
            sweeping       <= 1'b0;
            sweep_finished <= 1'b0;
            collecting     <= 1'b0;
        end else begin
            sweep_finished <= 1'b0;

            if (sweep_go) begin
                sweeping      <= 1'b1;
                issue_value   <= sweep_start;
                issue_count   <= 9'd1;
                issue_slot    <= 9'(-SETTLE_WORDS);
                collect_wait  <= 6'(SETTLE_WORDS + CHECK_DELAY) + 6'(pipeline);
                collecting    <= 1'b0;
                collect_value <= sweep_start;
                if (sweep_ref_axis) begin
                    scan_ref   <= sweep_start;
                    scan_delay <= sweep_fixed;
                end else begin
                    scan_ref   <= sweep_fixed;
                    scan_delay <= sweep_start;
                end
            end else if (sweeping) begin
                // step the code every slot once it has settled
                issue_slot <= (issue_slot == slot_length - 9'd1) ? 9'd0 : issue_slot + 9'd1;
                if (issue_slot == slot_length - 9'd1 && issue_count < sweep_length) begin
                    issue_count <= issue_count + 9'd1;
                    issue_value <= sweep_down ? issue_value - 6'd1 : issue_value + 6'd1;
                    if (sweep_ref_axis)
                        scan_ref <= sweep_down ? issue_value - 6'd1 : issue_value + 6'd1;
                    else
                        scan_delay <= sweep_down ? issue_value - 6'd1 : issue_value + 6'd1;
                end

                // count the words that reflect one code, after the pipeline and guard
                if (!collecting) begin
                    if (collect_wait == '0) begin
                        collecting    <= 1'b1;
                        collect_slot  <= 9'd1;
                        collect_sum   <= '0;
                        collect_moved <= 1'b0;
                    end else begin
                        collect_wait <= collect_wait - 6'd1;
                    end
                end else begin
                    if (collect_slot >= 9'(GUARD_WORDS)) begin
                        collect_sum   <= mismatch_sum;
                        collect_moved <= collect_moved || !steady;
                    end
                    if (point_end) begin
                        collect_slot  <= '0;
                        collect_sum   <= '0;
                        collect_moved <= 1'b0;
                        collect_value <= sweep_down ? collect_value - 6'd1 : collect_value + 6'd1;
                        if (collect_value == sweep_last ||
                            (sweep_stop && seen_pass && !point_pass)) begin
                            sweeping       <= 1'b0;
                            collecting     <= 1'b0;
                            sweep_finished <= 1'b1;
                        end
                    end else begin
                        collect_slot <= collect_slot + 9'd1;
                    end
                end
            end
        end
    end

    // start a sweep of one code, the other held
    task automatic sweep(input logic ref_axis, input logic [5:0] fixed, input logic [5:0] first,
                         input logic [5:0] last, input logic down, input logic stop, input logic keep);
        sweep_go       <= 1'b1;
        sweep_ref_axis <= ref_axis;
        sweep_fixed    <= fixed;
        sweep_start    <= first;
        sweep_last     <= last;
        sweep_down     <= down;
        sweep_stop     <= stop;
        sweep_length   <= 9'(down ? first - last : last - first) + 9'd1;
        if (!keep)
            seen_pass <= 1'b0;
    endtask

    // start placing a centre, from a join or from a centre with its period
    task automatic place(input logic joining, input logic [5:0] code, input logic [6:0] code_period);
        mode       <= M_PLACE;
        place_step <= joining ? 4'd0 : 4'd5;
        middle     <= 8'(code);
        period     <= code_period;
    endtask

    // sequence of sweeps
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode           <= M_IDLE;
            busy           <= 1'b0;
            done           <= 1'b0;
            found          <= 1'b0;
            sweep_go       <= 1'b0;
            sweep_ref_axis <= 1'b0;
            sweep_fixed    <= '0;
            sweep_start    <= '0;
            sweep_last     <= '0;
            sweep_down     <= 1'b0;
            sweep_stop     <= 1'b0;
            sweep_length   <= '0;
            result_ref     <= '0;
            result_delay   <= '0;
            result_top     <= '0;
            codes_per_ui   <= '0;
            split          <= 1'b0;
            narrow         <= 1'b0;
            joined         <= 1'b0;
            pass_points    <= '0;
            width          <= '0;
            height         <= '0;
            point_errors   <= '0;
            passes         <= '0;
            seen_pass      <= 1'b0;
            first_pass     <= '0;
            last_pass      <= '0;
            top            <= '0;
            bottom         <= '0;
            top_0          <= '0;
            level          <= '0;
            walk           <= '0;
            in_run         <= 1'b0;
            run_start      <= '0;
            any_pass       <= 1'b0;
            piece_end      <= '0;
            piece_start    <= '0;
            best_valid     <= 1'b0;
            best_width     <= '0;
            best_centre2   <= '0;
            best_distance  <= '0;
            opens          <= '0;
            open_0         <= '0;
            open_1         <= '0;
            closes         <= '0;
            close_0        <= '0;
            close_1        <= '0;
            level_end_0    <= '0;
            level_start_0  <= '0;
            centre         <= '0;
            bist_row       <= '0;
            up_seen        <= 1'b0;
            place_step     <= '0;
            join_end       <= '0;
            join_start     <= '0;
            period         <= '0;
            middle         <= '0;
            candidate      <= '0;
            best_code      <= '0;
            best_gap       <= '0;
        end else if (abort) begin
            mode     <= M_IDLE;
            busy     <= 1'b0;
            done     <= 1'b0;
            sweep_go <= 1'b0;
        end else begin
            done     <= 1'b0;
            sweep_go <= 1'b0;

            // record each point as it completes
            if (point_end && sweeping) begin
                passes[collect_value] <= point_pass;
                if (point_pass) begin
                    if (!seen_pass)
                        first_pass <= collect_value;
                    seen_pass <= 1'b1;
                    last_pass <= collect_value;
                end
                if (mode == M_ROW && point_pass) begin
                    pass_points <= pass_points + 13'd1;
                    if (bist_row == start_ref)
                        width <= width + 7'd1;
                    if (collect_value == target_delay)
                        height <= height + 7'd1;
                end
                if (mode == M_POINT)
                    point_errors <= mismatch_sum;
            end

            case (mode)
                M_IDLE: begin
                    if (start_centre) begin
                        busy   <= 1'b1;
                        found  <= 1'b0;
                        split  <= 1'b0;
                        narrow <= 1'b0;
                        joined <= 1'b0;
                        mode   <= M_SCAN0;
                        sweep(1'b0, start_ref, 6'd0, 6'd63, 1'b0, 1'b0, 1'b0);
                    end else if (start_scan) begin
                        busy        <= 1'b1;
                        pass_points <= '0;
                        width       <= '0;
                        height      <= '0;
                        bist_row    <= '0;
                        mode        <= M_ROW;
                        sweep(1'b0, 6'd0, 6'd0, 6'd63, 1'b0, 1'b0, 1'b0);
                    end else if (start_point) begin
                        busy         <= 1'b1;
                        point_errors <= '0;
                        mode         <= M_POINT;
                        sweep(1'b0, point_ref, point_delay, point_delay, 1'b0, 1'b0, 1'b0);
                    end
                end

                // delay scan at the start reference
                M_SCAN0, M_SCAN1, M_SCAN2: begin
                    if (sweep_finished) begin
                        walk          <= '0;
                        in_run        <= 1'b0;
                        any_pass      <= 1'b0;
                        piece_end     <= '0;
                        piece_start   <= 7'd64;
                        best_valid    <= 1'b0;
                        best_width    <= '0;
                        best_distance <= '1;
                        opens         <= '0;
                        closes        <= '0;
                        if (mode == M_SCAN0)
                            mode <= M_ANALYSE0;
                        else if (mode == M_SCAN1)
                            mode <= M_ANALYSE1;
                        else
                            mode <= M_ANALYSE2;
                    end
                end

                // walk the runs of passing codes
                M_ANALYSE0, M_ANALYSE1, M_ANALYSE2: begin
                    if (walk <= 7'd64) begin
                        walk <= walk + 7'd1;
                        if (walk_bit && !in_run) begin
                            in_run    <= 1'b1;
                            run_start <= walk;
                        end else if (!walk_bit && in_run) begin
                            in_run <= 1'b0;

                            // In the first scan, through the eye's middle, a run inside the
                            // range narrower than MIN_RUN codes is noise at an eye edge and would
                            // give a false codes per UI; the pieces at the two ends, and runs at
                            // the narrower levels near the eye top, count at any width
                            if (run_start == 7'd0 || walk == 7'd64 || mode != M_ANALYSE0 ||
                                run_width >= 7'(MIN_RUN)) begin
                                any_pass <= 1'b1;
                                if (run_start == 7'd0) begin
                                    piece_end <= walk;
                                end else if (opens != 2'd2) begin
                                    opens <= opens + 2'd1;
                                    if (opens == 2'd0)
                                        open_0 <= run_start;
                                    else
                                        open_1 <= run_start;
                                end
                                if (walk == 7'd64) begin
                                    piece_start <= run_start;
                                end else if (closes != 2'd2) begin
                                    closes <= closes + 2'd1;
                                    if (closes == 2'd0)
                                        close_0 <= walk;
                                    else
                                        close_1 <= walk;
                                end
                                if (run_start != 7'd0 && walk != 7'd64 &&
                                    (run_width > best_width ||
                                     (run_width == best_width && run_distance < best_distance))) begin
                                    best_valid    <= 1'b1;
                                    best_width    <= run_width;
                                    best_centre2  <= run_centre2;
                                    best_distance <= run_distance;
                                end
                            end
                        end
                    end else begin
                        if (measured != 7'd0)
                            codes_per_ui <= measured;
                        case (mode)
                            M_ANALYSE0: begin
                                level_end_0   <= piece_end;
                                level_start_0 <= piece_start;
                                if (!any_pass) begin
                                    mode <= M_FINISH;
                                end else if (best_valid) begin
                                    place(1'b0, best_centre, measured);
                                end else begin
                                    split <= 1'b1;
                                    mode  <= M_TOP0;
                                    sweep(1'b1, 6'd0, start_ref, 6'd63, 1'b0, 1'b1, 1'b0);
                                end
                            end
                            M_ANALYSE1: begin
                                narrow <= best_valid;
                                joined <= !best_valid && (any_pass || level == 6'd0);
                                if (best_valid) begin
                                    place(1'b0, best_centre, measured);
                                end else if (any_pass || level == 6'd0) begin
                                    join_end   <= piece_end;
                                    join_start <= piece_start;
                                    place(1'b1, 6'd0, 7'd0);
                                end else begin
                                    mode <= M_SCAN2;
                                    sweep(1'b0, level - 6'd1, 6'd0, 6'd63, 1'b0, 1'b0, 1'b0);
                                end
                            end
                            default: begin
                                joined     <= 1'b1;
                                join_end   <= any_pass ? piece_end : level_end_0;
                                join_start <= any_pass ? piece_start : level_start_0;
                                place(1'b1, 6'd0, 7'd0);
                            end
                        endcase
                    end
                end

                // Place the centre in a few steps: for a join, the period and the middle of the
                // joined eye folded into one period; then the copy nearest the target delay
                M_PLACE: begin
                    place_step <= place_step + 4'd1;
                    case (place_step)
                        4'd0: period <= 7'((8'(low_bound) + 8'd65) >> 1);
                        4'd1: middle <= 8'((9'(level_start_0) + 9'(level_end_0) + 9'(period) - 9'd1) >> 1);
                        4'd2, 4'd3, 4'd4: begin
                            if (middle >= 8'(period))
                                middle <= middle - 8'(period);
                        end
                        4'd5: begin
                            candidate <= 9'(middle) - 9'(period);
                            best_code <= middle;
                            best_gap  <= 8'd255;
                        end
                        4'd6, 4'd7, 4'd8, 4'd9: begin
                            if (candidate < 9'd64 && gap < best_gap) begin
                                best_code <= candidate[7:0];
                                best_gap  <= gap;
                            end
                            candidate <= candidate + 9'(period);
                        end
                        default: begin
                            centre <= best_code[5:0];
                            mode   <= M_UP;
                            sweep(1'b1, best_code[5:0], start_ref, 6'd63, 1'b0, 1'b1, 1'b0);
                        end
                    endcase
                end

                // tops of the two pieces at the ends of the range
                M_TOP0: begin
                    if (sweep_finished) begin
                        top_0 <= seen_pass ? last_pass : start_ref;
                        mode  <= M_TOP63;
                        sweep(1'b1, 6'd63, start_ref, 6'd63, 1'b0, 1'b1, 1'b0);
                    end
                end

                // narrower level, just above the lower top
                M_TOP63: begin
                    if (sweep_finished) begin
                        if (lower == 6'd63) begin
                            level <= 6'd63;
                            mode  <= M_SCAN2;
                            sweep(1'b0, 6'd63, 6'd0, 6'd63, 1'b0, 1'b0, 1'b0);
                        end else begin
                            level <= lower + 6'd1;
                            mode  <= M_SCAN1;
                            sweep(1'b0, lower + 6'd1, 6'd0, 6'd63, 1'b0, 1'b0, 1'b0);
                        end
                    end
                end

                // reference scan through the chosen delay, upwards then downwards
                M_UP: begin
                    if (sweep_finished) begin
                        up_seen <= seen_pass;
                        top     <= last_pass;
                        bottom  <= first_pass;
                        if (start_ref == 6'd0) begin
                            mode <= M_FINISH;
                        end else begin
                            mode <= M_DOWN;
                            sweep(1'b1, centre, start_ref - 6'd1, 6'd0, 1'b1, 1'b1, 1'b1);
                        end
                    end
                end

                M_DOWN: begin
                    if (sweep_finished) begin
                        if (!up_seen) begin
                            top    <= first_pass;
                            bottom <= last_pass;
                        end else if (last_pass < start_ref) begin
                            bottom <= last_pass;
                        end
                        mode <= M_FINISH;
                    end
                end

                M_FINISH: begin
                    found        <= seen_pass;
                    result_delay <= centre;
                    result_ref   <= 6'((7'(top) + 7'(bottom)) >> 1);
                    result_top   <= top;
                    busy         <= 1'b0;
                    done         <= 1'b1;
                    mode         <= M_IDLE;
                end

                // BIST rows
                M_ROW: begin
                    if (sweep_finished) begin
                        if (bist_row == 6'd63) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                            mode <= M_IDLE;
                        end else begin
                            bist_row <= bist_row + 6'd1;
                            sweep(1'b0, bist_row + 6'd1, 6'd0, 6'd63, 1'b0, 1'b0, 1'b0);
                        end
                    end
                end

                M_POINT: begin
                    if (sweep_finished) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        mode <= M_IDLE;
                    end
                end

                default: mode <= M_IDLE;
            endcase
        end
    end

endmodule
