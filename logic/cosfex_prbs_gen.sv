// PRBS word generator

`timescale 1ns / 1ps

module cosfex_prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  select,
    input  logic        load,
    input  logic        enable,
    output logic [15:0] word
);

    logic [30:0] history;
    logic [46:0] stream;

    // Bit j of the next word follows x^7+x^6+1, x^15+x^14+1 or x^31+x^28+1 on the
    // stream, history[30] being the latest bit sent. The shorter polynomials feed on bits of
    // the same word, so those words are built in pieces.
    function automatic logic [46:0] extend(input logic [30:0] past, input logic [1:0] polynomial);
        logic [15:0] next;
        case (polynomial)
            2'd0: begin
                next[5:0]   = past[29:24] ^ past[30:25];
                next[6]     = past[30] ^ next[0];
                next[12:7]  = next[5:0] ^ next[6:1];
                next[15:13] = next[8:6] ^ next[9:7];
            end
            2'd1: begin
                next[13:0]  = past[29:16] ^ past[30:17];
                next[14]    = past[30] ^ next[0];
                next[15]    = next[0] ^ next[1];
            end
            default: next = past[15:0] ^ past[18:3];
        endcase
        return {next, past};
    endfunction

    assign stream = extend(history, select);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '1;
            word    <= '0;
        end else if (load) begin
            history <= '1;
            word    <= '0;
        end else if (enable) begin
            history <= stream[46:16];
            word    <= stream[46:31];
        end
    end

endmodule
