// Sign-sign LMS for the DFE tap, data level and canceller gains

`timescale 1ns / 1ps

module cosfex_lms #(
    parameter int DISCARD_WORDS = 9,
    parameter int GUARD_WORDS   = 1,
    parameter int SEARCH_PAIRS  = 20,
    parameter int PROBE_CODES   = 15,
    parameter int FRACTION_BITS = 2,
    parameter int COARSE_UPDATES = 32,
    parameter int LAG_SUM_BITS  = 12
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        enable,
    input  logic        lag_search,
    input  logic        adapt_gains,
    input  logic        average,
    input  logic        average_gains,
    input  logic        apply_average,
    input  logic [5:0]  h1_initial,
    input  logic [5:0]  dlev_initial,
    input  logic [4:0]  left_initial,
    input  logic [4:0]  right_initial,
    input  logic [4:0]  latency,

    input  logic [15:0] pattern,
    input  logic [15:0] error,
    input  logic [15:0] error_mask,
    input  logic [15:0] left_next,
    input  logic [15:0] right_next,

    output logic        phase_high,
    output logic        phase_zeros,
    output logic [5:0]  h1,
    output logic [5:0]  dlev,
    output logic [5:0]  dlev_zero,
    output logic [4:0]  cancel_left,
    output logic [4:0]  cancel_right,
    output logic        update_levels,
    output logic        update_gains,
    output logic [3:0]  left_lag,
    output logic [3:0]  right_lag,
    output logic        lag_done,
    output logic        left_saturated,
    output logic        right_saturated
);

    // A gain accumulator counts in 1/2^FRACTION_BITS of a code and reaches three quarters of a
    // code past full scale, where its code stays at 15. After a load with a lag search it moves
    // a whole code an update for COARSE_UPDATES updates, and one fraction step otherwise.
    localparam int ONE        = 1 << FRACTION_BITS;
    localparam int GAIN_LIMIT = 16 * ONE - 1;
    localparam int FULL_SCALE = 15 * ONE - ONE / 2;

    // Every lag of -4..4 is summed over the whole search on saturating counters. The probe's
    // effect at the canceller's lag stays well inside their range over 20 block pairs.
    localparam int LAGS      = 9;
    localparam int SUM_BITS  = LAG_SUM_BITS;
    localparam int SUM_LIMIT = (1 << (SUM_BITS - 1)) - 1;
    localparam int PAIR_BITS = $clog2(SEARCH_PAIRS + 1);
    localparam int PROBE     = PROBE_CODES * ONE;

    // block timing at the threshold output and at the words
    logic [4:0]  block_word;
    logic [5:0]  words_seen;
    logic [5:0]  word_delay;
    logic [4:0]  delayed_word;
    logic        delayed_high;
    logic [1:0]  pair_count;
    logic [1:0]  delayed_pair;
    logic        delayed_valid;
    logic        used;

    // inputs, registered while the engine runs; the pattern word lines up with the error
    // word of the cycle before it
    logic [15:0] pattern_word;
    logic        pattern_last;
    logic [15:0] error_previous;
    logic [15:0] error_word;
    logic        odd_word;
    logic [15:0] left_word;
    logic [15:0] left_current;
    logic [15:0] left_previous;
    logic [15:0] right_word;
    logic [15:0] right_current;
    logic [15:0] right_previous;
    logic        use_word;
    logic        high_word;
    logic        zeros_word;
    logic        end_word;

    // word sums, registered before they are accumulated
    logic        use_sums;
    logic        high_sums;
    logic        zeros_sums;
    logic        end_sums;
    logic signed [4:0] level_sums;
    logic signed [4:0] left_sum;
    logic signed [4:0] right_sum;
    logic signed [4:0] left_pair_sum;
    logic signed [4:0] right_pair_sum;
    logic signed [5:0] left_trials  [LAGS];
    logic signed [5:0] right_trials [LAGS];

    // accumulators
    logic signed [9:0]  level_block;
    logic signed [9:0]  left_block;
    logic signed [9:0]  right_block;
    logic signed [SUM_BITS-1:0] left_lag_sum  [LAGS];
    logic signed [SUM_BITS-1:0] right_lag_sum [LAGS];
    logic signed [1:0]  sign_high;
    logic signed [6:0]  h1_value;
    logic signed [6:0]  dlev_value;
    logic signed [6:0]  dlev_zero_value;
    logic signed [7:0]  left_gain;
    logic signed [7:0]  right_gain;
    logic [5:0]  left_coarse;
    logic [5:0]  right_coarse;
    logic [1:0]  left_stage;
    logic [1:0]  right_stage;
    logic        left_check;
    logic        right_check;
    logic signed [7:0] left_start;
    logic signed [7:0] right_start;
    logic [3:0]  left_first;
    logic [3:0]  right_first;
    logic [3:0]  left_second;
    logic [3:0]  right_second;
    logic [3:0]  left_pair;
    logic [3:0]  right_pair;
    logic        gains_moved;
    logic [5:0]  left_full_count;
    logic [5:0]  right_full_count;
    logic [PAIR_BITS-1:0] search_pairs;
    logic        probing;
    logic        probe_last;
    logic        delayed_probe;
    logic        probe_word;
    logic        searching;
    logic        choosing;
    logic [3:0]  candidate;
    logic        keeping_lags;
    logic signed [SUM_BITS-1:0] left_best;
    logic signed [SUM_BITS-1:0] right_best;
    logic [3:0]  lag_index;
    logic        settled;
    logic        counting;
    logic        average_1;
    logic        average_gains_1;
    logic [6:0]  gain_updates;
    logic [3:0]  level_updates;
    logic signed [13:0] left_total;
    logic signed [13:0] right_total;
    logic signed [10:0] h1_total;
    logic signed [10:0] dlev_total;
    logic signed [1:0] level_sign;
    logic signed [2:0] difference;
    logic signed [2:0] total;
    logic signed [7:0] left_next_gain;
    logic signed [7:0] right_next_gain;
    logic signed [SUM_BITS-1:0] left_candidate_sum;
    logic signed [SUM_BITS-1:0] right_candidate_sum;
    logic [1:0]  updates;
    logic signed [6:0] h1_before   [3];
    logic signed [6:0] dlev_before [3];
    logic signed [7:0] h1_drift;
    logic signed [7:0] dlev_drift;
    logic [3:0]  left_index;
    logic [3:0]  right_index;

    // A search word counts once with the probe and twice less without it: the probe's effect
    // on the correlation, less the correlation that the gains must cancel
    function automatic logic signed [5:0] weighted(input logic signed [4:0] value, input logic probe);
        return probe ? 6'(value) : -(6'(value) <<< 1);
    endfunction

    function automatic logic signed [SUM_BITS-1:0] saturated_add(input logic signed [SUM_BITS-1:0] sum,
                                                                  input logic signed [5:0] value);
        logic signed [SUM_BITS:0] wide;
        wide = (SUM_BITS+1)'(sum) + (SUM_BITS+1)'(value);
        if (wide > (SUM_BITS+1)'(SUM_LIMIT))
            return SUM_BITS'(SUM_LIMIT);
        if (wide < -(SUM_BITS+1)'(SUM_LIMIT))
            return -SUM_BITS'(SUM_LIMIT);
        return wide[SUM_BITS-1:0];
    endfunction

    // The fallback is the adjacent lag with the larger sum, the one nearer lag 0 when they are
    // equal: a gain that saturates at a lag one bit off runs the other way at the true lag's
    // neighbour, where a coupling beyond the range saturates it again.
    function automatic logic [3:0] neighbour_lag(input logic [3:0] first,
                                                 input logic signed [SUM_BITS-1:0] earlier,
                                                 input logic signed [SUM_BITS-1:0] later);
        if (first == 4'd0)
            return 4'd1;
        if (first == 4'(LAGS - 1))
            return 4'(LAGS - 2);
        if (earlier > later || (earlier == later && first > 4'd4))
            return first - 4'd1;
        return first + 4'd1;
    endfunction

    // lag indices from lag 0 outwards (0, -1, 1, -2, 2, ..), so that equal sums keep the
    // lag nearest 0
    function automatic logic [3:0] outward(input logic [3:0] turn);
        return turn[0] ? 4'd4 - 4'((turn + 4'd1) >> 1) : 4'd4 + 4'(turn >> 1);
    endfunction

    // ones of each set less ones of the other; $countones only ever gets a variable, because
    // Icarus counts an expression given to it wrongly

    function automatic logic signed [4:0] signed_ones(input logic [7:0] up, input logic [7:0] down);
        return 5'($countones(up)) - 5'($countones(down));
    endfunction

    function automatic logic signed [1:0] sign_of(input logic signed [11:0] value);
        return (value > 0) ? 2'sd1 : (value < 0) ? -2'sd1 : 2'sd0;
    endfunction

    // bits 0, 2, .. 14 and bits 1, 3, .. 15 of a word
    function automatic logic [7:0] evens(input logic [15:0] bits);
        return {bits[14], bits[12], bits[10], bits[8], bits[6], bits[4], bits[2], bits[0]};
    endfunction

    function automatic logic [7:0] odds(input logic [15:0] bits);
        return {bits[15], bits[13], bits[11], bits[9], bits[7], bits[5], bits[3], bits[1]};
    endfunction

    // Error signs of the samples whose bit and previous bit, taken from the pattern, fit the
    // block's pattern, folded onto the eight error slicer positions: {above, below}
    function automatic logic [15:0] signs(input logic [15:0] bits, input logic last,
                                          input logic [15:0] errors, input logic odd,
                                          input logic high, input logic zeros);
        logic [7:0] even_bits;
        logic [7:0] odd_bits;
        logic [7:0] current;
        logic [7:0] previous;
        logic [7:0] error_bits;
        logic [7:0] selected;
        even_bits  = evens(bits);
        odd_bits   = odds(bits);
        current    = odd ? odd_bits : even_bits;
        previous   = odd ? even_bits : {odd_bits[6:0], last};
        error_bits = odd ? odds(errors) : evens(errors);
        selected   = (zeros ? ~current : current) & (high ? previous : ~previous);
        return {selected & error_bits, selected & ~error_bits};
    endfunction

    // Correlation of the signs with the neighbour's transitions between window bits 2k and
    // 2k+1 of each slicer position k: a rise counts +1, a fall -1
    function automatic logic signed [4:0] correlation(input logic [15:0] sign_bits,
                                                      input logic [15:0] window);
        logic [7:0] rise;
        logic [7:0] fall;
        rise = odds(window) & ~evens(window);
        fall = ~odds(window) & evens(window);
        return signed_ones((sign_bits[15:8] & rise) | (sign_bits[7:0] & fall),
                           (sign_bits[15:8] & fall) | (sign_bits[7:0] & rise));
    endfunction

    // Neighbour bit n+m of the word sits at window position n+m+5; odd error positions see
    // the window one bit later
    function automatic logic [24:0] window_of(input logic [15:0] next, input logic [15:0] current,
                                              input logic [15:0] previous, input logic odd);
        logic [24:0] window;
        window = {next[3:0], current, previous[15:11]};
        return odd ? {1'b0, window[24:1]} : window;
    endfunction

    // code of a gain accumulator, rounded half away from zero and held at full scale
    function automatic logic signed [5:0] code_of(input logic signed [7:0] gain);
        logic [7:0] magnitude;
        magnitude = (gain < 0) ? 8'(-gain) : 8'(gain);
        magnitude = (magnitude + 8'(ONE / 2)) >> FRACTION_BITS;
        if (magnitude > 8'd15)
            magnitude = 8'd15;
        return (gain < 0) ? -6'(magnitude) : 6'(magnitude);
    endfunction

    function automatic logic [4:0] sign_magnitude(input logic signed [5:0] value);
        return (value < 0) ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    function automatic logic signed [7:0] gain_of(input logic [4:0] code);
        return code[4] ? -8'(code[3:0]) * 8'(ONE) : 8'(code[3:0]) * 8'(ONE);
    endfunction

    function automatic logic full_scale(input logic signed [7:0] gain);
        return gain >= 8'(FULL_SCALE) || gain <= -8'(FULL_SCALE);
    endfunction

    function automatic logic signed [7:0] clamp_gain(input logic signed [8:0] value);
        if (value > 9'sd0 + 9'(GAIN_LIMIT))
            return 8'(GAIN_LIMIT);
        if (value < -9'sd0 - 9'(GAIN_LIMIT))
            return -8'(GAIN_LIMIT);
        return value[7:0];
    endfunction

    // Error words reach the LMS a word after the codes reach the aligner, so the thresholds
    // they carry were set latency + 1 words earlier
    assign word_delay    = 6'(latency) + 6'd1;
    assign delayed_word  = block_word - word_delay[4:0];
    assign delayed_high  = phase_high ^ (6'(block_word) < word_delay);
    assign delayed_pair  = pair_count - 2'((6'(block_word) < word_delay) && phase_high);
    assign phase_zeros   = pair_count[1];
    assign delayed_valid = words_seen >= word_delay;
    assign delayed_probe = (6'(block_word) < word_delay) ? probe_last : probing;
    assign used          = enable && delayed_valid &&
                           delayed_word >= 5'(DISCARD_WORDS + GUARD_WORDS) &&
                           delayed_word < 5'(32 - GUARD_WORDS);

    // The word registers and their sums only move while the engine runs, so the engine costs
    // nothing when idle; the sums are formed inside the clocked block for the same reason.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_word     <= '0;
            words_seen     <= '0;
            phase_high     <= 1'b1;
            pair_count     <= '0;
            pattern_word   <= '0;
            pattern_last   <= 1'b0;
            error_previous <= '0;
            error_word     <= '0;
            odd_word       <= 1'b0;
            left_word      <= '0;
            left_current   <= '0;
            left_previous  <= '0;
            right_word     <= '0;
            right_current  <= '0;
            right_previous <= '0;
            use_word       <= 1'b0;
            high_word      <= 1'b0;
            zeros_word     <= 1'b0;
            end_word       <= 1'b0;
            probe_word     <= 1'b0;
            probe_last     <= 1'b0;
            use_sums       <= 1'b0;
            high_sums      <= 1'b0;
            zeros_sums     <= 1'b0;
            end_sums       <= 1'b0;
            level_sums     <= '0;
            left_sum       <= '0;
            right_sum      <= '0;
            left_pair_sum  <= '0;
            right_pair_sum <= '0;
            for (int trial = 0; trial < LAGS; trial++) begin
                left_trials[trial]  <= '0;
                right_trials[trial] <= '0;
            end
        end else if (enable || use_word || end_word || use_sums || end_sums) begin
            logic [15:0] sign_bits;
            logic [24:0] left_window;
            logic [24:0] right_window;

            // sums of the word registered last cycle
            use_sums  <= use_word;
            high_sums  <= high_word;
            zeros_sums <= zeros_word;
            end_sums  <= end_word;
            if (use_word) begin
                sign_bits    = signs(pattern_word, pattern_last, error_word, odd_word, high_word,
                                     zeros_word);
                left_window  = window_of(left_word, left_current, left_previous, odd_word);
                right_window = window_of(right_word, right_current, right_previous, odd_word);

                level_sums <= signed_ones(sign_bits[15:8], sign_bits[7:0]);
                left_sum       <= correlation(sign_bits, 16'(left_window >> left_index));
                left_pair_sum  <= correlation(sign_bits, 16'(left_window >> left_pair));
                right_sum      <= correlation(sign_bits, 16'(right_window >> right_index));
                right_pair_sum <= correlation(sign_bits, 16'(right_window >> right_pair));

                // every lag on the same words
                if (searching) begin
                    for (int trial = 0; trial < LAGS; trial++) begin
                        left_trials[trial]  <= weighted(correlation(sign_bits, 16'(left_window >> trial)),
                                                        probe_word);
                        right_trials[trial] <= weighted(correlation(sign_bits, 16'(right_window >> trial)),
                                                        probe_word);
                    end
                end
            end

            // the word and its block timing
            use_word   <= used;
            high_word  <= delayed_high;
            zeros_word <= delayed_pair[1];
            probe_word <= delayed_probe;
            end_word   <= enable && delayed_valid && delayed_word == 5'd31;
            if (enable) begin
                pattern_word   <= pattern;
                pattern_last   <= pattern_word[15];
                error_previous <= error;
                error_word     <= error_previous;
                odd_word       <= error_mask[1];
                left_word      <= left_next;
                left_current   <= left_word;
                left_previous  <= left_current;
                right_word     <= right_next;
                right_current  <= right_word;
                right_previous <= right_current;
            end

            if (!enable) begin
                block_word <= '0;
                words_seen <= '0;
                phase_high <= 1'b1;
                pair_count <= '0;
                probe_last <= 1'b0;
            end else begin
                block_word <= block_word + 5'd1;
                if (block_word == 5'd31) begin
                    phase_high <= !phase_high;
                    probe_last <= probing;
                end

                // Two pairs of ones blocks (11 and 01 about VREF + DLEV) alternate with two of
                // zeros blocks (10 and 00 about VREF - the zeros' level), and h1 follows all of
                // them. The line's rise and fall differ, so the ones alone give a post-cursor
                // one to three codes short of the one that the data slicers see. Two pairs a
                // kind keep the probe pairs of the lag search even over both kinds.
                if (block_word == 5'd31 && !phase_high)
                    pair_count <= pair_count + 2'd1;
                if (words_seen != 6'd63)
                    words_seen <= words_seen + 6'd1;
            end
        end
    end

    assign h1           = h1_value[5:0];
    assign dlev         = dlev_value[5:0];
    assign dlev_zero    = dlev_zero_value[5:0];
    assign cancel_left  = sign_magnitude(code_of(left_gain));
    assign cancel_right = sign_magnitude(code_of(right_gain));

    // Correlation with a neighbour transition at lag k is the sum at k+5 less the sum at k+4
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_block      <= '0;
            left_block       <= '0;
            right_block      <= '0;
            sign_high        <= '0;
            h1_value         <= 7'sd8;
            dlev_value       <= 7'sd20;
            dlev_zero_value  <= 7'sd20;
            left_gain        <= '0;
            right_gain       <= '0;
            left_coarse      <= '0;
            right_coarse     <= '0;
            left_stage       <= '0;
            right_stage      <= '0;
            left_check       <= 1'b0;
            right_check      <= 1'b0;
            left_start       <= '0;
            right_start      <= '0;
            left_first       <= 4'd4;
            right_first      <= 4'd4;
            left_second      <= 4'd4;
            right_second     <= 4'd4;
            left_pair        <= 4'd5;
            right_pair       <= 4'd5;
            gains_moved      <= 1'b0;
            left_full_count  <= '0;
            right_full_count <= '0;
            update_levels    <= 1'b0;
            update_gains     <= 1'b0;
            left_lag         <= '0;
            right_lag        <= '0;
            lag_done         <= 1'b0;
            average_1        <= 1'b0;
            average_gains_1  <= 1'b0;
            gain_updates     <= '0;
            level_updates    <= '0;
            left_total       <= '0;
            right_total      <= '0;
            h1_total         <= '0;
            dlev_total       <= '0;
            search_pairs     <= '0;
            probing          <= 1'b0;
            searching        <= 1'b0;
            choosing         <= 1'b0;
            candidate        <= '0;
            keeping_lags     <= 1'b0;
            counting         <= 1'b0;
            updates          <= '0;
            for (int turn = 0; turn < 3; turn++) begin
                h1_before[turn]   <= '0;
                dlev_before[turn] <= '0;
            end
            left_best        <= '0;
            right_best       <= '0;
            left_index       <= 4'd4;
            right_index      <= 4'd4;
            for (int trial = 0; trial < LAGS; trial++) begin
                left_lag_sum[trial]  <= '0;
                right_lag_sum[trial] <= '0;
            end
        end else begin
            update_levels <= 1'b0;
            update_gains  <= 1'b0;
            gains_moved   <= 1'b0;
            lag_done      <= 1'b0;

            if (load) begin
                h1_value         <= 7'(signed'(h1_initial));
                dlev_value       <= 7'({1'b0, dlev_initial});
                if (lag_search)
                    dlev_zero_value <= 7'({1'b0, dlev_initial});
                left_gain        <= gain_of(left_initial);
                right_gain       <= gain_of(right_initial);
                left_start       <= gain_of(left_initial);
                right_start      <= gain_of(right_initial);
                left_coarse      <= lag_search ? '0 : 6'(COARSE_UPDATES);
                right_coarse     <= lag_search ? '0 : 6'(COARSE_UPDATES);
                left_stage       <= lag_search ? 2'd0 : 2'd2;
                right_stage      <= lag_search ? 2'd0 : 2'd2;
                left_check       <= 1'b0;
                right_check      <= 1'b0;
                left_full_count  <= '0;
                right_full_count <= '0;
                level_block      <= '0;
                left_block       <= '0;
                right_block      <= '0;
                sign_high        <= '0;
                search_pairs     <= '0;
                probing          <= 1'b0;
                searching        <= lag_search;
                choosing         <= 1'b0;
                candidate        <= '0;
                keeping_lags     <= !lag_search;
                counting         <= 1'b0;
                updates          <= '0;
                if (lag_search) begin
                    left_index  <= 4'd4;
                    right_index <= 4'd4;
                end
                left_best        <= '0;
                right_best       <= '0;

                // ADAPT keeps the sums of the last search, which place the second lag
                if (lag_search) begin
                    for (int trial = 0; trial < LAGS; trial++) begin
                        left_lag_sum[trial]  <= '0;
                        right_lag_sum[trial] <= '0;
                    end
                end
            end else begin
                // accumulate the used words of the block
                if (use_sums) begin
                    level_block <= level_block + 10'(level_sums);
                    left_block  <= left_block + 10'(left_sum) + 10'(left_pair_sum);
                    right_block <= right_block + 10'(right_sum) + 10'(right_pair_sum);
                    if (searching && counting) begin
                        for (int trial = 0; trial < LAGS; trial++) begin
                            left_lag_sum[trial]  <= saturated_add(left_lag_sum[trial], left_trials[trial]);
                            right_lag_sum[trial] <= saturated_add(right_lag_sum[trial], right_trials[trial]);
                        end
                    end
                end

                // update at the end of each block the words saw
                if (end_sums) begin
                    level_block <= '0;
                    left_block  <= '0;
                    right_block <= '0;
                    if (high_sums) begin
                        sign_high <= level_sign;
                    end else begin
                        if (difference > 0 && h1_value < 7'sd31)
                            h1_value <= h1_value + 7'sd1;
                        if (difference < 0 && h1_value > -7'sd31)
                            h1_value <= h1_value - 7'sd1;
                        if (!zeros_sums && total > 0 && dlev_value < 7'sd63)
                            dlev_value <= dlev_value + 7'sd1;
                        if (!zeros_sums && total < 0 && dlev_value > 7'sd0)
                            dlev_value <= dlev_value - 7'sd1;
                        if (zeros_sums && total < 0 && dlev_zero_value < 7'sd63)
                            dlev_zero_value <= dlev_zero_value + 7'sd1;
                        if (zeros_sums && total > 0 && dlev_zero_value > 7'sd0)
                            dlev_zero_value <= dlev_zero_value - 7'sd1;
                        update_levels <= 1'b1;
                        h1_before[0]   <= h1_value;
                        dlev_before[0] <= dlev_value;
                        for (int turn = 1; turn < 3; turn++) begin
                            h1_before[turn]   <= h1_before[turn - 1];
                            dlev_before[turn] <= dlev_before[turn - 1];
                        end
                        if (updates != 2'd3)
                            updates <= updates + 2'd1;

                        // the search counts whole block pairs from the first one after h1
                        // and dlev settle
                        if (searching && counting)
                            search_pairs <= search_pairs + 1'b1;
                        else if (searching && settled)
                            counting <= 1'b1;
                        if (average && level_updates != 4'd8) begin
                            level_updates <= level_updates + 4'd1;
                            h1_total      <= h1_total + 11'(h1_value);
                            dlev_total    <= dlev_total + 11'(dlev_value);
                        end
                    end

                    // A gain rises when the error sign runs against the neighbour's edges at its
                    // lag and at the adjacent lag with the larger search sum, counted alike.
                    // Where the sampling phase splits the canceller's response over two bits
                    // (more victim loss), one lag alone settles the gain far from the tallest
                    // eye. The fraction dithers while the code stays, at the clamp too, so a
                    // gain that the coupling drives past full scale keeps code 15 at every
                    // update. A gain that reaches full scale in its coarse updates tries the
                    // adjacent lag from its loaded value, and one that saturates there too
                    // returns to the first lag for good, so a coupling beyond the range still
                    // pins it.
                    if (adapt_gains) begin
                        gains_moved  <= 1'b1;
                        update_gains <= 1'b1;
                        left_gain    <= left_next_gain;
                        right_gain   <= right_next_gain;
                        left_check   <= left_coarse != 6'(COARSE_UPDATES) && left_stage != 2'd2;
                        right_check  <= right_coarse != 6'(COARSE_UPDATES) && right_stage != 2'd2;
                        if (left_coarse != 6'(COARSE_UPDATES))
                            left_coarse <= left_coarse + 6'd1;
                        if (right_coarse != 6'(COARSE_UPDATES))
                            right_coarse <= right_coarse + 6'd1;
                    end
                end
            end

            // count and sum the new gains a cycle after each update, to keep the path short
            if (gains_moved && !load) begin
                if (left_check && full_scale(left_gain)) begin
                    left_gain    <= left_start;
                    left_coarse  <= '0;
                    left_stage   <= left_stage + 2'd1;
                    left_index   <= (left_stage == 2'd0) ? left_second : left_first;
                    update_gains <= 1'b1;
                end
                if (right_check && full_scale(right_gain)) begin
                    right_gain   <= right_start;
                    right_coarse <= '0;
                    right_stage  <= right_stage + 2'd1;
                    right_index  <= (right_stage == 2'd0) ? right_second : right_first;
                    update_gains <= 1'b1;
                end
                if (average_gains && gain_updates != 7'd64) begin
                    gain_updates <= gain_updates + 7'd1;
                    left_total   <= left_total + 14'(left_gain);
                    right_total  <= right_total + 14'(right_gain);
                end
                if (full_scale(left_gain)) begin
                    if (left_full_count != 6'd63)
                        left_full_count <= left_full_count + 6'd1;
                end else begin
                    left_full_count <= '0;
                end
                if (full_scale(right_gain)) begin
                    if (right_full_count != 6'd63)
                        right_full_count <= right_full_count + 6'd1;
                end else begin
                    right_full_count <= '0;
                end
            end

            // The codes kept are the averages of the last 64 gain updates and 8 level
            // updates, rounded. The gains take the longer window because at a weak coupling
            // their fraction wanders for tens of updates about its best value.
            average_1       <= average;
            average_gains_1 <= average_gains;
            if (average && !average_1) begin
                level_updates <= '0;
                h1_total      <= '0;
                dlev_total    <= '0;
            end
            if (average_gains && !average_gains_1) begin
                gain_updates <= '0;
                left_total   <= '0;
                right_total  <= '0;
            end
            if (apply_average) begin
                if (gain_updates == 7'd64) begin
                    left_gain    <= 8'((left_total + 14'sd32) >>> 6);
                    right_gain   <= 8'((right_total + 14'sd32) >>> 6);
                    update_gains <= 1'b1;
                end
                if (level_updates == 4'd8) begin
                    h1_value      <= 7'((h1_total + 11'sd4) >>> 3);
                    dlev_value    <= 7'((dlev_total + 11'sd4) >>> 3);
                    update_levels <= 1'b1;
                end
            end

            // Every other block pair of the search runs with both gains raised by the probe, at
            // the edge where the thresholds change, so the discarded words cover the step
            if (!load && searching && enable && block_word == 5'd31 && !phase_high) begin
                probing      <= !probing;
                left_gain    <= clamp_gain(probing ? 9'(left_gain) - 9'(PROBE) : 9'(left_gain) + 9'(PROBE));
                right_gain   <= clamp_gain(probing ? 9'(right_gain) - 9'(PROBE) : 9'(right_gain) + 9'(PROBE));
                update_gains <= 1'b1;
            end

            // Each sum is the probe's effect on the correlation at its lag less the correlation
            // at the gains, and the largest is kept. The probe's effect peaks where a positive
            // code cancels, whereas the FEXT alone can correlate as much one bit away at some
            // sampling phases, where a gain adapted on it runs to the clamp. A coupling far
            // beyond the probe saturates the error signs and hides its effect, and the
            // correlation then decides. The sums are compared one lag a cycle from lag 0
            // outwards, and a lag must beat every one before it, so equal sums (quiet
            // neighbours) keep lag 0.
            if (!load && searching && search_pairs == PAIR_BITS'(SEARCH_PAIRS)) begin
                searching    <= 1'b0;
                counting     <= 1'b0;
                choosing     <= 1'b1;
                candidate    <= '0;
                probing      <= 1'b0;
                left_gain    <= probing ? clamp_gain(9'(left_gain) - 9'(PROBE)) : left_gain;
                right_gain   <= probing ? clamp_gain(9'(right_gain) - 9'(PROBE)) : right_gain;
                update_gains <= 1'b1;
            end
            if (!load && choosing) begin
                if (candidate == 4'd0 || left_candidate_sum > left_best) begin
                    left_best  <= left_candidate_sum;
                    left_index <= lag_index;
                    left_first <= lag_index;
                end
                if (candidate == 4'd0 || right_candidate_sum > right_best) begin
                    right_best  <= right_candidate_sum;
                    right_index <= lag_index;
                    right_first <= lag_index;
                end
                if (candidate == 4'(LAGS - 1)) begin
                    choosing <= 1'b0;
                    lag_done <= 1'b1;
                end else begin
                    candidate <= candidate + 4'd1;
                end
            end

            // Without a search the lags kept are done once h1 and dlev have settled
            if (!load && keeping_lags && settled) begin
                keeping_lags <= 1'b0;
                lag_done     <= 1'b1;
            end

            left_lag     <= left_index - 4'd4;
            right_lag    <= right_index - 4'd4;
            left_second  <= neighbour_lag(left_first, left_lag_sum[left_first - 4'd1],
                                          left_lag_sum[left_first + 4'd1]);
            right_second <= neighbour_lag(right_first, right_lag_sum[right_first - 4'd1],
                                          right_lag_sum[right_first + 4'd1]);
            left_pair    <= neighbour_lag(left_index, left_lag_sum[left_index - 4'd1],
                                          left_lag_sum[left_index + 4'd1]);
            right_pair   <= neighbour_lag(right_index, right_lag_sum[right_index - 4'd1],
                                          right_lag_sum[right_index + 4'd1]);
        end
    end

    // updates at the end of a block
    always_comb begin
        logic signed [8:0] left_step;
        logic signed [8:0] right_step;
        left_step       = (left_coarse == 6'(COARSE_UPDATES)) ? 9'sd1 : 9'(ONE);
        right_step      = (right_coarse == 6'(COARSE_UPDATES)) ? 9'sd1 : 9'(ONE);
        level_sign      = sign_of(12'(level_block));
        difference      = 3'(sign_high) - 3'(level_sign);
        total           = 3'(sign_high) + 3'(level_sign);
        left_next_gain  = clamp_gain(9'(left_gain) - 9'(sign_of(12'(left_block))) * left_step);
        right_next_gain = clamp_gain(9'(right_gain) - 9'(sign_of(12'(right_block))) * right_step);
    end

    assign lag_index           = outward(candidate);
    assign left_candidate_sum  = left_lag_sum[lag_index];
    assign right_candidate_sum = right_lag_sum[lag_index];

    // The lag search starts once h1 and dlev have moved by at most a code over three updates
    assign h1_drift   = 8'(h1_value) - 8'(h1_before[2]);
    assign dlev_drift = 8'(dlev_value) - 8'(dlev_before[2]);
    assign settled    = updates == 2'd3 && h1_drift >= -8'sd1 && h1_drift <= 8'sd1 &&
                        dlev_drift >= -8'sd1 && dlev_drift <= 8'sd1;

    assign left_saturated  = left_full_count >= 6'd32;
    assign right_saturated = right_full_count >= 6'd32;

endmodule
