// Sign-sign LMS for the DFE tap, data level and canceller gains

`timescale 1ns / 1ps

module cosfex_lms #(
    parameter int DISCARD_WORDS = 9,
    parameter int GUARD_WORDS   = 1,
    parameter int PASS_WORDS    = 192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        enable,
    input  logic        lag_search,
    input  logic        adapt_gains,
    input  logic        average,
    input  logic        apply_average,
    input  logic [5:0]  h1_initial,
    input  logic [5:0]  dlev_initial,
    input  logic [4:0]  left_initial,
    input  logic [4:0]  right_initial,
    input  logic [4:0]  latency,

    input  logic [15:0] data,
    input  logic [15:0] error,
    input  logic [15:0] error_mask,
    input  logic [15:0] left_next,
    input  logic [15:0] right_next,

    output logic        phase_high,
    output logic [5:0]  h1,
    output logic [5:0]  dlev,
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

    // block timing at the threshold output and at the words
    logic [4:0]  block_word;
    logic [5:0]  words_seen;
    logic [4:0]  delayed_word;
    logic        delayed_high;
    logic        delayed_valid;
    logic        used;

    // inputs and block timing, registered together
    logic [15:0] data_word;
    logic [15:0] error_word;
    logic [15:0] mask_word;
    logic [15:0] left_word;
    logic [15:0] right_word;
    logic        use_word;
    logic        high_word;
    logic        end_word;

    // word sums, registered before they are accumulated
    logic        use_sums;
    logic        high_sums;
    logic        end_sums;
    logic signed [4:0] level_sums;
    logic signed [5:0] left_sums  [3];
    logic signed [5:0] right_sums [3];

    // word sums
    logic [15:0] left_current;
    logic [15:0] left_previous;
    logic [15:0] right_current;
    logic [15:0] right_previous;
    logic        data_last;
    logic [15:0] previous_bits;
    logic [15:0] selected;
    logic [15:0] above;
    logic [15:0] below;
    logic [24:0] left_window;
    logic [24:0] right_window;
    logic [24:0] left_even;
    logic [24:0] right_even;
    logic [7:0]  above_8;
    logic [7:0]  below_8;
    logic signed [4:0] level_sum;
    logic signed [5:0] left_trial  [3];
    logic signed [5:0] right_trial [3];
    logic signed [4:0] left_level  [4];
    logic signed [4:0] right_level [4];
    logic [24:0] left_shifted;
    logic [24:0] right_shifted;
    logic        odd;

    // accumulators
    logic signed [9:0]  level_block;
    logic signed [9:0]  left_block;
    logic signed [9:0]  right_block;
    logic signed [11:0] left_lag_sum  [3];
    logic signed [11:0] right_lag_sum [3];
    logic signed [1:0]  sign_high;
    logic signed [6:0]  h1_value;
    logic signed [6:0]  dlev_value;
    logic signed [5:0]  left_gain;
    logic signed [5:0]  right_gain;
    logic [5:0]  left_full_count;
    logic [5:0]  right_full_count;
    logic [1:0]  pass;
    logic [8:0]  pass_used;
    logic        searching;
    logic signed [11:0] left_best;
    logic signed [11:0] right_best;
    logic        settled;
    logic        counting;
    logic        average_1;
    logic [4:0]  gain_updates;
    logic [3:0]  level_updates;
    logic signed [9:0]  left_total;
    logic signed [9:0]  right_total;
    logic signed [10:0] h1_total;
    logic signed [10:0] dlev_total;
    logic signed [1:0] level_sign;
    logic signed [2:0] difference;
    logic signed [2:0] total;
    logic signed [5:0] left_next_gain;
    logic signed [5:0] right_next_gain;
    logic signed [11:0] left_strongest;
    logic signed [11:0] right_strongest;
    logic [3:0]  left_choice;
    logic [3:0]  right_choice;
    logic [1:0]  updates;
    logic signed [6:0] h1_before   [3];
    logic signed [6:0] dlev_before [3];
    logic signed [7:0] h1_drift;
    logic signed [7:0] dlev_drift;
    logic [3:0]  left_index;
    logic [3:0]  right_index;

    // population count as an adder tree, to keep the path short
    function automatic logic [3:0] ones(input logic [7:0] bits);
        logic [1:0] pair_0, pair_1, pair_2, pair_3;
        logic [2:0] quad_0, quad_1;
        pair_0 = {1'b0, bits[0]} + {1'b0, bits[1]};
        pair_1 = {1'b0, bits[2]} + {1'b0, bits[3]};
        pair_2 = {1'b0, bits[4]} + {1'b0, bits[5]};
        pair_3 = {1'b0, bits[6]} + {1'b0, bits[7]};
        quad_0 = {1'b0, pair_0} + {1'b0, pair_1};
        quad_1 = {1'b0, pair_2} + {1'b0, pair_3};
        return {1'b0, quad_0} + {1'b0, quad_1};
    endfunction

    function automatic logic signed [4:0] signed_ones(input logic [7:0] up, input logic [7:0] down);
        return $signed({1'b0, ones(up)}) - $signed({1'b0, ones(down)});
    endfunction

    function automatic logic signed [1:0] sign_of(input logic signed [9:0] value);
        return (value > 0) ? 2'sd1 : (value < 0) ? -2'sd1 : 2'sd0;
    endfunction

    function automatic logic [7:0] every_other(input logic [24:0] window, input int first);
        logic [7:0] bits;
        for (int k = 0; k < 8; k++)
            bits[k] = window[2 * k + first];
        return bits;
    endfunction

    function automatic logic [4:0] sign_magnitude(input logic signed [5:0] value);
        return (value < 0) ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    // Words reaching the LMS carry the threshold that was set latency words earlier
    assign delayed_word  = block_word - latency;
    assign delayed_high  = phase_high ^ (block_word < latency);
    assign delayed_valid = words_seen >= 6'(latency);
    assign used          = enable && delayed_valid &&
                           delayed_word >= 5'(DISCARD_WORDS + GUARD_WORDS) &&
                           delayed_word < 5'(32 - GUARD_WORDS);

    // Samples of a one after a one (high phase) or after a zero, on error slicer bits
    assign previous_bits = {data_word[14:0], data_last};
    assign selected      = mask_word & data_word & (high_word ? previous_bits : ~previous_bits);
    assign above         = selected & error_word;
    assign below         = selected & ~error_word;

    // Only the eight error slicer positions of a word carry a sign, so fold the word and
    // the neighbour windows onto them
    assign odd = mask_word[1];
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            above_8[k] = odd ? above[2 * k + 1] : above[2 * k];
            below_8[k] = odd ? below[2 * k + 1] : below[2 * k];
        end
    end
    assign level_sum = signed_ones(above_8, below_8);

    // Neighbour bit n+m sits at window position n+m+5
    assign left_window  = {left_word[3:0], left_current, left_previous[15:11]};
    assign right_window = {right_word[3:0], right_current, right_previous[15:11]};
    assign left_even    = odd ? {1'b0, left_window[24:1]} : left_window;
    assign right_even   = odd ? {1'b0, right_window[24:1]} : right_window;

    // The lag search tries three lags a pass (-4..-2, -1..1, 2..4); afterwards the first
    // trial is the chosen lag. Trial j correlates with bit j+1 less bit j of the window.
    assign left_shifted  = left_even >> (searching ? 4'(3 * pass) : left_index);
    assign right_shifted = right_even >> (searching ? 4'(3 * pass) : right_index);
    always_comb begin
        for (int shift = 0; shift < 4; shift++) begin
            left_level[shift]  = signed_ones(above_8 & every_other(left_shifted, shift),
                                             below_8 & every_other(left_shifted, shift));
            right_level[shift] = signed_ones(above_8 & every_other(right_shifted, shift),
                                             below_8 & every_other(right_shifted, shift));
        end
        for (int trial = 0; trial < 3; trial++) begin
            left_trial[trial]  = 6'(left_level[trial + 1]) - 6'(left_level[trial]);
            right_trial[trial] = 6'(right_level[trial + 1]) - 6'(right_level[trial]);
        end
    end

    // block timing and neighbour words
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block_word     <= '0;
            words_seen     <= '0;
            phase_high     <= 1'b1;
            data_word      <= '0;
            error_word     <= '0;
            mask_word      <= '0;
            left_word      <= '0;
            right_word     <= '0;
            use_word       <= 1'b0;
            high_word      <= 1'b0;
            end_word       <= 1'b0;
            use_sums       <= 1'b0;
            high_sums      <= 1'b0;
            end_sums       <= 1'b0;
            level_sums     <= '0;
            for (int trial = 0; trial < 3; trial++) begin
                left_sums[trial]  <= '0;
                right_sums[trial] <= '0;
            end
            left_current   <= '0;
            left_previous  <= '0;
            right_current  <= '0;
            right_previous <= '0;
            data_last      <= 1'b0;
        end else begin
            data_word      <= data;
            error_word     <= error;
            mask_word      <= error_mask;
            left_word      <= left_next;
            right_word     <= right_next;
            use_word       <= used;
            high_word      <= delayed_high;
            end_word       <= enable && delayed_valid && delayed_word == 5'd31;
            use_sums       <= use_word;
            high_sums      <= high_word;
            end_sums       <= end_word;
            level_sums     <= level_sum;
            for (int trial = 0; trial < 3; trial++) begin
                left_sums[trial]  <= left_trial[trial];
                right_sums[trial] <= right_trial[trial];
            end
            left_current   <= left_word;
            left_previous  <= left_current;
            right_current  <= right_word;
            right_previous <= right_current;
            data_last      <= data_word[15];

            if (!enable) begin
                block_word <= '0;
                words_seen <= '0;
                phase_high <= 1'b1;
            end else begin
                block_word <= block_word + 5'd1;
                if (block_word == 5'd31)
                    phase_high <= !phase_high;
                if (words_seen != 6'd63)
                    words_seen <= words_seen + 6'd1;
            end
        end
    end

    assign h1           = h1_value[5:0];
    assign dlev         = dlev_value[5:0];
    assign cancel_left  = sign_magnitude(left_gain);
    assign cancel_right = sign_magnitude(right_gain);

    // Correlation with a neighbour transition at lag k is the sum at k+5 less the sum at k+4
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_block      <= '0;
            left_block       <= '0;
            right_block      <= '0;
            sign_high        <= '0;
            h1_value         <= 7'sd8;
            dlev_value       <= 7'sd20;
            left_gain        <= '0;
            right_gain       <= '0;
            left_full_count  <= '0;
            right_full_count <= '0;
            update_levels    <= 1'b0;
            update_gains     <= 1'b0;
            left_lag         <= '0;
            right_lag        <= '0;
            lag_done         <= 1'b0;
            average_1        <= 1'b0;
            gain_updates     <= '0;
            level_updates    <= '0;
            left_total       <= '0;
            right_total      <= '0;
            h1_total         <= '0;
            dlev_total       <= '0;
            pass             <= '0;
            pass_used        <= '0;
            searching        <= 1'b0;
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
            for (int trial = 0; trial < 3; trial++) begin
                left_lag_sum[trial]  <= '0;
                right_lag_sum[trial] <= '0;
            end
        end else begin
            update_levels <= 1'b0;
            update_gains  <= 1'b0;
            lag_done      <= 1'b0;

            if (load) begin
                h1_value         <= 7'(signed'(h1_initial));
                dlev_value       <= 7'({1'b0, dlev_initial});
                left_gain        <= left_initial[4] ? -6'(left_initial[3:0]) : 6'(left_initial[3:0]);
                right_gain       <= right_initial[4] ? -6'(right_initial[3:0]) : 6'(right_initial[3:0]);
                left_full_count  <= '0;
                right_full_count <= '0;
                level_block      <= '0;
                left_block       <= '0;
                right_block      <= '0;
                sign_high        <= '0;
                pass             <= '0;
                pass_used        <= '0;
                searching        <= lag_search;
                counting         <= 1'b0;
                updates          <= '0;
                if (lag_search) begin
                    left_index  <= 4'd4;
                    right_index <= 4'd4;
                end
                left_best        <= '0;
                right_best       <= '0;
                for (int trial = 0; trial < 3; trial++) begin
                    left_lag_sum[trial]  <= '0;
                    right_lag_sum[trial] <= '0;
                end
            end else begin
                // accumulate the used words of the block
                if (use_sums) begin
                    level_block <= level_block + 10'(level_sums);
                    left_block  <= left_block + 10'(left_sums[0]);
                    right_block <= right_block + 10'(right_sums[0]);
                    if (searching && (settled || counting)) begin
                        counting <= 1'b1;
                        for (int trial = 0; trial < 3; trial++) begin
                            left_lag_sum[trial]  <= left_lag_sum[trial] + 12'(left_sums[trial]);
                            right_lag_sum[trial] <= right_lag_sum[trial] + 12'(right_sums[trial]);
                        end
                        pass_used <= pass_used + 9'd1;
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
                        if (total > 0 && dlev_value < 7'sd63)
                            dlev_value <= dlev_value + 7'sd1;
                        if (total < 0 && dlev_value > 7'sd0)
                            dlev_value <= dlev_value - 7'sd1;
                        update_levels <= 1'b1;
                        h1_before[0]   <= h1_value;
                        dlev_before[0] <= dlev_value;
                        for (int turn = 1; turn < 3; turn++) begin
                            h1_before[turn]   <= h1_before[turn - 1];
                            dlev_before[turn] <= dlev_before[turn - 1];
                        end
                        if (updates != 2'd3)
                            updates <= updates + 2'd1;
                        if (average && level_updates != 4'd8) begin
                            level_updates <= level_updates + 4'd1;
                            h1_total      <= h1_total + 11'(h1_value);
                            dlev_total    <= dlev_total + 11'(dlev_value);
                        end
                    end

                    // A gain rises when the error sign runs against the neighbour's edges
                    if (adapt_gains) begin
                        left_gain  <= left_next_gain;
                        right_gain <= right_next_gain;
                        if (average && gain_updates != 5'd16) begin
                            gain_updates <= gain_updates + 5'd1;
                            left_total   <= left_total + 10'(left_next_gain);
                            right_total  <= right_total + 10'(right_next_gain);
                        end
                        if (left_next_gain == 6'sd15 || left_next_gain == -6'sd15) begin
                            if (left_full_count != 6'd63)
                                left_full_count <= left_full_count + 6'd1;
                        end else begin
                            left_full_count <= '0;
                        end
                        if (right_next_gain == 6'sd15 || right_next_gain == -6'sd15) begin
                            if (right_full_count != 6'd63)
                                right_full_count <= right_full_count + 6'd1;
                        end else begin
                            right_full_count <= '0;
                        end
                        update_gains <= 1'b1;
                    end
                end
            end

            // Sign-sign steps dither about the optimum, so the codes kept are the averages of
            // the last 16 gain updates and 8 level updates, rounded
            average_1 <= average;
            if (average && !average_1) begin
                gain_updates  <= '0;
                level_updates <= '0;
                left_total    <= '0;
                right_total   <= '0;
                h1_total      <= '0;
                dlev_total    <= '0;
            end
            if (apply_average) begin
                if (gain_updates == 5'd16) begin
                    left_gain    <= 6'((left_total + 10'sd8) >>> 4);
                    right_gain   <= 6'((right_total + 10'sd8) >>> 4);
                    update_gains <= 1'b1;
                end
                if (level_updates == 4'd8) begin
                    h1_value      <= 7'((h1_total + 11'sd4) >>> 3);
                    dlev_value    <= 7'((dlev_total + 11'sd4) >>> 3);
                    update_levels <= 1'b1;
                end
            end

            // A transition one bit off correlates at minus half the true value, so the lag
            // kept is the most negative sum, the sign that a positive canceller code cancels
            if (!load && searching && pass_used == 9'(PASS_WORDS)) begin
                for (int trial = 0; trial < 3; trial++) begin
                    left_lag_sum[trial]  <= '0;
                    right_lag_sum[trial] <= '0;
                end
                left_best   <= left_strongest;
                right_best  <= right_strongest;
                left_index  <= left_choice;
                right_index <= right_choice;
                pass_used   <= '0;
                if (pass == 2'd2) begin
                    searching <= 1'b0;
                    counting  <= 1'b0;
                    lag_done  <= 1'b1;
                end else begin
                    pass <= pass + 2'd1;
                end
            end

            left_lag  <= left_index - 4'd4;
            right_lag <= right_index - 4'd4;
        end
    end

    // updates at the end of a block
    always_comb begin
        level_sign      = sign_of(level_block);
        difference      = 3'(sign_high) - 3'(level_sign);
        total           = 3'(sign_high) + 3'(level_sign);
        left_next_gain  = left_gain - 6'(sign_of(left_block));
        right_next_gain = right_gain - 6'(sign_of(right_block));
        if (left_next_gain > 6'sd15)
            left_next_gain = 6'sd15;
        if (left_next_gain < -6'sd15)
            left_next_gain = -6'sd15;
        if (right_next_gain > 6'sd15)
            right_next_gain = 6'sd15;
        if (right_next_gain < -6'sd15)
            right_next_gain = -6'sd15;
    end

    // strongest cancelling lag so far, after this pass: the pass's smallest sum, the first
    // of equal ones, replaces the best when it is smaller
    always_comb begin
        logic [1:0] left_least;
        logic [1:0] right_least;
        left_least  = (left_lag_sum[0] <= left_lag_sum[1] && left_lag_sum[0] <= left_lag_sum[2]) ? 2'd0 :
                      (left_lag_sum[1] <= left_lag_sum[2]) ? 2'd1 : 2'd2;
        right_least = (right_lag_sum[0] <= right_lag_sum[1] && right_lag_sum[0] <= right_lag_sum[2]) ? 2'd0 :
                      (right_lag_sum[1] <= right_lag_sum[2]) ? 2'd1 : 2'd2;
        left_strongest  = left_best;
        right_strongest = right_best;
        left_choice     = left_index;
        right_choice    = right_index;
        if (left_lag_sum[left_least] < left_best) begin
            left_strongest = left_lag_sum[left_least];
            left_choice    = 4'(3 * pass) + 4'(left_least);
        end
        if (right_lag_sum[right_least] < right_best) begin
            right_strongest = right_lag_sum[right_least];
            right_choice    = 4'(3 * pass) + 4'(right_least);
        end
    end

    // The lag search starts once h1 and dlev have moved by at most a code over three updates
    assign h1_drift   = 8'(h1_value) - 8'(h1_before[2]);
    assign dlev_drift = 8'(dlev_value) - 8'(dlev_before[2]);
    assign settled    = updates == 2'd3 && h1_drift >= -8'sd1 && h1_drift <= 8'sd1 &&
                        dlev_drift >= -8'sd1 && dlev_drift <= 8'sd1;

    assign left_saturated  = left_full_count >= 6'd32;
    assign right_saturated = right_full_count >= 6'd32;

endmodule
