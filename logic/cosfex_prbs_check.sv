// PRBS checker and frame finder

`timescale 1ns / 1ps

module cosfex_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  select,
    input  logic        search,
    input  logic [15:0] word,
    input  logic [15:0] reference,
    output logic [4:0]  mismatches,
    output logic        steady,
    output logic [4:0]  reference_errors,
    output logic        match,
    output logic [5:0]  match_offset
);

    logic [15:0] word_1;
    logic [15:0] word_2;
    logic [15:0] word_3;
    logic [15:0] word_4;
    logic [15:0] reference_1;

    // Icarus counts an expression given to $countones wrongly, so it only ever gets a variable
    function automatic logic [4:0] ones(input logic [15:0] bits);
        return 5'($countones(bits));
    endfunction

    // each bit of the word predicted from the received bits before it
    function automatic logic [15:0] predicted(input logic [47:0] window, input logic [1:0] polynomial);
        logic [15:0] bits;
        case (polynomial)
            2'd0:    bits = window[40:25] ^ window[41:26];
            2'd1:    bits = window[32:17] ^ window[33:18];
            default: bits = window[16:1] ^ window[19:4];
        endcase
        return bits;
    endfunction

    // Candidate c is the aligned stream moved by c bits against the reference, which lines up
    // with word_1 at c = 0. The candidates are ordered nearest c = 0 first (0, -1, 1, -2, 2, ..),
    // and the first match is found in groups of eight and then across the groups, to keep the
    // path short.
    function automatic logic [7:0] first_of(input logic [7:0] bits);
        logic [7:0] earlier;
        earlier = bits << 1;
        earlier = earlier | (earlier << 1);
        earlier = earlier | (earlier << 2);
        earlier = earlier | (earlier << 4);
        return bits & ~earlier;
    endfunction

    function automatic logic [6:0] frame(input logic [79:0] window, input logic [15:0] expected);
        logic [63:0] hits;
        logic [63:0] ordered;
        logic [7:0]  group_any;
        logic [5:0]  group_offset [8];
        logic [7:0]  first;
        logic [5:0]  offset;
        for (int i = 0; i < 64; i++)
            hits[i] = window[i +: 16] == expected;
        for (int k = 0; k < 64; k++)
            ordered[k] = hits[(k % 2 == 1) ? 32 - (k + 1) / 2 : 32 + k / 2];
        for (int g = 0; g < 8; g++) begin
            group_any[g]    = |ordered[8 * g +: 8];
            first           = first_of(ordered[8 * g +: 8]);
            group_offset[g] = '0;
            for (int k = 0; k < 8; k++)
                group_offset[g] = group_offset[g] | ({6{first[k]}} &
                    6'((((8 * g + k) % 2) == 1) ? -(8 * g + k + 1) / 2 : (8 * g + k) / 2));
        end
        first  = first_of(group_any);
        offset = '0;
        for (int g = 0; g < 8; g++)
            offset = offset | ({6{first[g]}} & group_offset[g]);
        return {|hits, offset};
    endfunction

    // The frame search is registered only while the sequencer looks for a frame
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_1           <= '0;
            word_2           <= '0;
            word_3           <= '0;
            word_4           <= '0;
            reference_1      <= '0;
            mismatches       <= '0;
            steady           <= 1'b0;
            reference_errors <= '0;
            match            <= 1'b0;
            match_offset     <= '0;
        end else begin
            word_1           <= word;
            word_2           <= word_1;
            word_3           <= word_2;
            word_4           <= word_3;
            reference_1      <= reference;
            mismatches       <= ones(word ^ predicted({word, word_1, word_2}, select));
            steady           <= word == 16'h0000 || word == 16'hFFFF;
            reference_errors <= ones(word_1 ^ reference);
            if (search)
                {match, match_offset} <= frame({word, word_1, word_2, word_3, word_4}, reference_1);
            else
                match <= 1'b0;
        end
    end

endmodule
