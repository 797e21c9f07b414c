// PRBS checker and frame finder

`timescale 1ns / 1ps

module cosfex_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  select,
    input  logic [15:0] word,
    input  logic [15:0] reference,
    output logic [4:0]  mismatches,
    output logic [4:0]  reference_errors,
    output logic        match,
    output logic [5:0]  match_offset
);

    logic [15:0] word_1;
    logic [15:0] word_2;
    logic [47:0] window;
    logic [15:0] predicted;
    logic [32:0] candidate_match;
    logic        any_match;
    logic [5:0]  best_offset;

    // population count as an adder tree, to keep the path short
    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [1:0] pair [8];
        logic [2:0] quad [4];
        logic [3:0] octet [2];
        for (int k = 0; k < 8; k++)
            pair[k] = {1'b0, bits[2 * k]} + {1'b0, bits[2 * k + 1]};
        for (int k = 0; k < 4; k++)
            quad[k] = {1'b0, pair[2 * k]} + {1'b0, pair[2 * k + 1]};
        for (int k = 0; k < 2; k++)
            octet[k] = {1'b0, quad[2 * k]} + {1'b0, quad[2 * k + 1]};
        return {1'b0, octet[0]} + {1'b0, octet[1]};
    endfunction

    assign window = {word, word_1, word_2};

    // predict each bit from the received bits before it
    always_comb begin
        for (int j = 0; j < 16; j++) begin
            case (select)
                2'd0:    predicted[j] = window[25 + j] ^ window[26 + j];
                2'd1:    predicted[j] = window[17 + j] ^ window[18 + j];
                default: predicted[j] = window[1 + j] ^ window[4 + j];
            endcase
        end
    end

    // Candidate c (index c + 16) is the aligned stream moved by c bits against the
    // reference word, which lines up with word_1 at c = 0
    always_comb begin
        for (int index = 0; index <= 32; index++)
            candidate_match[index] = window[index +: 16] == reference;
    end

    // take the match nearest c = 0
    always_comb begin
        any_match   = |candidate_match;
        best_offset = '0;
        for (int shift = 16; shift >= 1; shift--) begin
            if (candidate_match[16 + shift])
                best_offset = 6'(shift);
            if (candidate_match[16 - shift])
                best_offset = 6'(-shift);
        end
        if (candidate_match[16])
            best_offset = '0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_1           <= '0;
            word_2           <= '0;
            mismatches       <= '0;
            reference_errors <= '0;
            match            <= 1'b0;
            match_offset     <= '0;
        end else begin
            word_1           <= word;
            word_2           <= word_1;
            mismatches       <= ones(word ^ predicted);
            reference_errors <= ones(word_1 ^ reference);
            match            <= any_match;
            match_offset     <= best_offset;
        end
    end

endmodule
